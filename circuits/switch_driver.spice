* Current switch driver

.subckt switch_driver D CLK DP DN VDDA VSSA

* Every PMOS here is high-threshold. The standard pfet_01v8 at L = 0.15 leaks 52 nA/um at ff_hot,
* which in 22 drivers would exceed the power-down budget alone.

* The two halves from the master to DP and DN are mirror images with equal loads, so a rise
* and a fall of the line pass through the same stages and switch at the same instant. Only
* the clock buffer and the slave and output stages set that instant, so they carry the width.

* local clock buffer
XB1P CKB CLK VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1.7 ps sigma at ss_cold
XB1N CKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; its fall opens the slave
XB2P CKI CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; fanout 1.5 into the gates
XB2N CKI CKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; fanout 1.5 into the gates

* Buffer the line twice, so it sees gates only, and latch both phases side by side, so M
* and MB are equally driven and loaded when the slave opens. The master must settle well
* before the slave opens, because the routed logic's output latch, a single-strength cell,
* sets T and F only about 0.5 ns before the CLK pin's edge at ss_cold.
XDIP DB D VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 5 um of gate on the line
XDIN DB D VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; low threshold for the latch's slow rise
XDDP DD DB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; lifts M through the pass gate
XDDN DD DB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; pulls M through the pass gate
XMTN DD CKB M VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; light on CKB, which opens the slave
XMTP DD CKI M VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; light on CKI, which opens the slave
XMBN DB CKB MB VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; equal to the DD side
XMBP DB CKI MB VDDA sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; equal to the DD side

* Switch the keepers off while the master is open, so nothing fights the pass gates. Keep
* them short, so their gates add little to the load of M and MB. The PMOS are 0.6 um long
* for the same off-state leakage as the slave's.
XMKP M MB MKP VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only
XMKPC MKP CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; off while CLK is low
XMKN M MB MKN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only
XMKNC MKN CKI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; off while CLK is low
XMBKP MB M MBKP VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only
XMBKPC MBKP CKB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; off while CLK is low
XMBKN MB M MBKN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only
XMBKNC MBKN CKI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; off while CLK is low

* Feed the slave from inverters, never from M and MB themselves, because the slave pair
* would overwrite the master through its transmission gates.
XQPP QP MB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; rise near the fall, so DP and DN cross at 65 to 85%
XQPN QP MB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; leads, sets the early edge
XQNP QN M VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; rise near the fall, so DP and DN cross at 65 to 85%
XQNN QN M VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; leads, sets the early edge

* slave latch, transparent while CLK is high
XSTNP QP CKI SP VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; steep fall of SP
XSTPP QP CKB SP VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; steep rise of SP
XSTNN QN CKI SN VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; steep fall of SN
XSTPN QN CKB SN VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; steep rise of SN

* The cross-coupled pair only holds the state while CLK is low, so it is far weaker than the
* feed and leaves both edges to the matched devices. The PMOS are 0.6 um long, because the
* kit's pfet_01v8_hvt at 0.42/0.5 um conducts about 0.45 uA while off at the ss corners.
XSKPP SP SN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only
XSKNP SP SN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only
XSKPN SN SP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only
XSKNN SN SP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; holds only

* Buffer the latch outputs three times, tapered by two to three, so the slave's clock kick
* never reaches the switch gates and 16 fF of gate and wire sees edges of 14 to 52 ps.
XAPP AP SP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 1 to 2 ps sigma at ss_cold
XANP AP SP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; 1 to 2 ps sigma at ss_cold
XAPN AN SN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 1 to 2 ps sigma at ss_cold
XANN AN SN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; 1 to 2 ps sigma at ss_cold
XBPP BP AP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fanout 2.5
XBNP BP AP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fanout 2.5
XBPN BN AN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fanout 2.5
XBNN BN AN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fanout 2.5
XODP DP BP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 6 um switch and 20 um of wire
XODN DP BP VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; slower fall keeps the crossing high
XONP DN BN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 6 um switch and 20 um of wire
XONN DN BN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; slower fall keeps the crossing high

.ends switch_driver
