* Driver clock tree

.subckt clock_tree CLK PD CK0 CK1 CK2 CK3 VDDA VSSA

* PMOS are high-threshold to keep the power-down leakage low. The buffers sit
* together beside the row's centre, and each leaf reaches its six loads through
* stubs of equal length in the array, so every driver sees the same stages,
* loads and wires. Only the branch and leaf buffers differ between drivers, so
* they are the widest stages, and the leaves' arrival spreads by 0.9 ps sigma
* at ss_cold.

* Close the input gate while PD is high, so every output sits low
XIP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; static
XIN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; static
XGPA G0 CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 14 fF on CLK
XGPB G0 PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 14 fF on CLK
XGNA G0 CLK GS VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; stacked, twice the inverter's
XGNB GS PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; stacked, twice the inverter's

* trunk
XT1P G1 G0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; fanout 4 into two branches
XT1N G1 G0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fanout 4 into two branches

* two branches
XB0P G2A G1A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; fanout 3, wide for matching
XB0N G2A G1A VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; fanout 3, wide for matching
XB1P G2B G1B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; fanout 3, wide for matching
XB1N G2B G1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; fanout 3, wide for matching

* four leaves of six loads each
XL0P CK0 G2A0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; fanout 3.4 into 200 fF of stubs and inputs
XL0N CK0 G2A0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; fanout 3.4 into 200 fF of stubs and inputs
XL1P CK1 G2A1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; fanout 3.4 into 200 fF of stubs and inputs
XL1N CK1 G2A1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; fanout 3.4 into 200 fF of stubs and inputs
XL2P CK2 G2B2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; fanout 3.4 into 200 fF of stubs and inputs
XL2N CK2 G2B2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; fanout 3.4 into 200 fF of stubs and inputs
XL3P CK3 G2B3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; fanout 3.4 into 200 fF of stubs and inputs
XL3N CK3 G2B3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; fanout 3.4 into 200 fF of stubs and inputs

* Estimate each wire between buffers as 30 um of met2, 0.42 um wide, at
* 0.3 ohm and 0.1 fF a um, half its capacitance at either end.
RWG1A G1 G1A 9
CWG1AA G1 VSSA 1.5f
CWG1AB G1A VSSA 1.5f
RWG1B G1 G1B 9
CWG1BA G1 VSSA 1.5f
CWG1BB G1B VSSA 1.5f
RWG2A0 G2A G2A0 9
CWG2A0A G2A VSSA 1.5f
CWG2A0B G2A0 VSSA 1.5f
RWG2A1 G2A G2A1 9
CWG2A1A G2A VSSA 1.5f
CWG2A1B G2A1 VSSA 1.5f
RWG2B2 G2B G2B2 9
CWG2B2A G2B VSSA 1.5f
CWG2B2B G2B2 VSSA 1.5f
RWG2B3 G2B G2B3 9
CWG2B3A G2B VSSA 1.5f
CWG2B3B G2B3 VSSA 1.5f

.ends clock_tree

