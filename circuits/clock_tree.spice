* Driver clock tree

.subckt clock_tree CLK PD CK0 CK1 CK2 CK3 VDDA VSSA

* PMOS are high-threshold to keep the power-down leakage low

* Close the input gate while PD is high, so every output sits low.
XIP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XIN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XGPA G0 CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XGPB G0 PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XGNA G0 CLK GS VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XGNB GS PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94

* trunk
XT1P G1 G0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XT1N G1 G0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* two branches
XB0P G2A G1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XB0N G2A G1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
XB1P G2B G1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XB1N G2B G1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* Drive four leaves of five or six driver inputs each (CK0 and CK1 six, CK2 and CK3 five).
XL0P CK0 G2A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XL0N CK0 G2A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
XL1P CK1 G2A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XL1N CK1 G2A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
XL2P CK2 G2B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XL2N CK2 G2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
XL3P CK3 G2B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XL3N CK3 G2B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* estimated wire load
CW1 G1 VSSA 20f
CW2A G2A VSSA 20f
CW2B G2B VSSA 20f
CWL0 CK0 VSSA 15f
CWL1 CK1 VSSA 15f
CWL2 CK2 VSSA 15f
CWL3 CK3 VSSA 15f

.ends clock_tree
