* Current bias

.subckt bias IREF VBN VCASN PD VDDA VSSA

* power-down inverter
XPDP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPDN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Sink IREF in 16 fine units with their cascodes, so the IREF node gives one LSB a unit. Their
* cascode gates (VCASB) follow VCASN in operation and go to VDDA in power-down, which keeps IREF
* flowing and the pin near 0.85 V while the cells' VCASN is at VSSA.
XD0 IREF IREF VCASB VSSA fine_unit
XD1 IREF IREF VCASB VSSA fine_unit
XD2 IREF IREF VCASB VSSA fine_unit
XD3 IREF IREF VCASB VSSA fine_unit
XD4 IREF IREF VCASB VSSA fine_unit
XD5 IREF IREF VCASB VSSA fine_unit
XD6 IREF IREF VCASB VSSA fine_unit
XD7 IREF IREF VCASB VSSA fine_unit
XD8 IREF IREF VCASB VSSA fine_unit
XD9 IREF IREF VCASB VSSA fine_unit
XD10 IREF IREF VCASB VSSA fine_unit
XD11 IREF IREF VCASB VSSA fine_unit
XD12 IREF IREF VCASB VSSA fine_unit
XD13 IREF IREF VCASB VSSA fine_unit
XD14 IREF IREF VCASB VSSA fine_unit
XD15 IREF IREF VCASB VSSA fine_unit
* Pass VCASN to VCASB with a standard-threshold PMOS, since a high-threshold one is off at
* ss_cold with its source near 1.2 V.
XCBN VCASN PDB VCASB VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCBP VCASN PD VCASB VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
XCBU VCASB PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Hold the cell line on the IREF node in power-down
* The cells keep about 100 pF of gate charged on VBN, so they start at the right bias.
XHN VBN PD IREF VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XHP VBN PDB IREF VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* Drive VBN from its own diode of 64 units at four times IREF while awake. As the cells'
* sources leave triode at wake-up their channel charge lifts VBN by about half an overdrive,
* and this diode restores it four times faster than the IREF diode alone could. It runs at
* the IREF diode's current density, so VBN moves only by the mirror's error when the hold
* switch opens. Each m here stands for separate fingers, so mult matches it for mismatch.
XPS2 SUPPLY2 PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; 0.3 mA with little drop
XN2S N2D IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=6.5 as=0.70 ad=0.70 ps=5.38 pd=5.38 m=16 mult=16 ; 16 units copy IREF
XN2C VPD2 VCASN N2D VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=16 mult=16 ; off with the cells in power-down
XP3 VPD2 VPD2 SUPPLY2 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 m=8 mult=8 ; low threshold leaves the copy its headroom at ss_cold
XP4 VBN VPD2 SUPPLY2 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 m=32 mult=32 ; four times IREF into the diode
* Hold the PMOS gates high in power-down, or VBN would leak back through them to the mirror
XPU VPD2 PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XBS YB VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=6.5 as=0.70 ad=0.70 ps=5.38 pd=5.38 m=64 mult=64 ; the cells' unit geometry
* The diode's cascode takes the cells' VCASN, so it stops sinking with them in power-down
XBC VBN VCASN YB VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=64 mult=64

* cascode branch supply, open in power-down
XPS SUPPLY PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Mirror 4 units of current up through a PMOS diode. The copy takes its gate from the IREF
* node, not VBN, because VBN's diode needs VCASN and the pair could otherwise rest at zero.
XN1 VPB IREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=9.6 l=6.5 as=2.78 ad=2.78 ps=19.78 pd=19.78
XP1 VPB VPB SUPPLY VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP2A VCASN VPB SUPPLY VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP2B VCASN VPB SUPPLY VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Set VCASN with one long diode at 31 uA. Its overdrive tracks the sources' saturation
* voltage, leaving the sources' drains at 0.34 V (ss_cold) to 0.47 V (ff_hot).
XA VCASN VCASN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 as=0.24 ad=0.24 ps=2.26 pd=2.26

* cut the cells in power-down
XPDC VCASN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends bias
