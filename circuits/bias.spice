* Current bias

.subckt bias IREF VBN VCASN PD VDDA VSSA

* power-down inverter
XPDP PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPDN PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Sink IREF in 16 fine units with their cascodes, so VBN gives one LSB a unit. Their cascode
* gates (VCASB) follow VCASN in operation and go to VDDA in power-down, which keeps IREF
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

* VBN stays connected and charged in power-down. The cells hold about 100 pF of source gate
* on VBN, which IREF alone would need over 1 us to charge from VSSA, so only VCASN is cut.
XRB IREF VBN sky130_fd_pr__res_generic_po w=2 l=4

* cascode branch supply, open in power-down
XPS SUPPLY PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* mirror 4 units of current up through a PMOS diode
XN1 VPB VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=9.6 l=6.5 as=2.78 ad=2.78 ps=19.78 pd=19.78
XP1 VPB VPB SUPPLY VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP2A VCASN VPB SUPPLY VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP2B VCASN VPB SUPPLY VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Set VCASN with one long diode at 31 uA. Its overdrive tracks the sources' saturation
* voltage, leaving the sources' drains at 0.34 V (ss_cold) to 0.47 V (ff_hot).
XA VCASN VCASN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=1.25 as=0.24 ad=0.24 ps=2.26 pd=2.26

* cut the cells in power-down
XPDC VCASN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends bias
