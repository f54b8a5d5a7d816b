* Current switch driver

.subckt switch_driver D CLK DP DN VDDA VSSA

* Every PMOS here is high-threshold. The standard pfet_01v8 at L = 0.15 leaks 52 nA/um at ff_hot,
* which in 22 drivers would exceed the power-down budget alone.

* local clock buffer
XB1P CKB CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XB1N CKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XB2P CKI CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XB2N CKI CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* master latch, transparent while CLK is low
XMTN D CKB M VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMTP D CKI M VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMIP MB M VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMIN MB M VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM2P M2 MB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XM2N M2 MB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* weak keeper, overridden by the transmission gate
XMKP M MB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKN M MB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=3 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Feed the slave from inverters, never from M itself, because the slave pair would
* overwrite the master through its transmission gate.
XSTNP M2 CKI SP VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSTPP M2 CKB SP VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSTNN MB CKI SN VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSTPN MB CKB SN VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* Make the cross-coupled pair pull down harder than up, so SP and SN cross low.
* The PMOS are 0.6 um long, because the kit's pfet_01v8_hvt at 0.42/0.5 um conducts
* about 0.45 uA while off at the ss corners.
XSKPP SP SN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSKNP SP SN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XSKPN SN SP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSKNN SN SP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Buffer the latch outputs twice, so the slave's clock kick never reaches the switch gates.
* Each stage is skewed toward the edge that leads, so the early fall of the latch outputs
* becomes an early rise of the switch gates, which cross high and keep one switch of each
* pair conducting.
XAPP AP SP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XANP AP SP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XAPN AN SN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XANN AN SN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XBPP BP AP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XBNP BP AP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XBPN BN AN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XBNN BN AN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1
XODP DP BP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XODN DP BP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XONP DN BN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XONN DN BN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends switch_driver
