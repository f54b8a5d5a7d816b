* Preamplified StrongARM comparator

.subckt comparator CMPP CMPN COMP_CLK DEC PD VDDA VSSA

* Bias current
* The bias resistor is the same poly as the preamplifier loads, so the load
* drop stays near 0.3 V over the corners and the input pair, whose gates sit at
* VDDA, never leaves saturation.
XMBS BIAS_TOP PD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; switch, 30 mV at 20 uA, high threshold for power-down
XRB BIAS_TOP NBIAS sky130_fd_pr__res_generic_po w=0.5 l=563 ; 54 kohm for 20 uA
XMBD NBIAS NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; long channel for a steady mirror
XMBO NBIAS PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; pulls the mirror off in power-down

* First preamplifier stage
* The inputs take a kick of several mV at the start of every track. The
* preamplifier must recover within the hold, because its outputs feed back
* through the input pair's gate-drain capacitance onto the floating top plates,
* so the loads are 15 kohm at 20 uA a side.
XMT1 TAIL1 NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 40 uA, twice the diode
XM1P S1N CMPP TAIL1 VSSA sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; 24 um2 for 1 mV pair sigma
XM1N S1P CMPN TAIL1 VSSA sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; 24 um2 for 1 mV pair sigma
XR1P VDDA S1N sky130_fd_pr__res_generic_po w=1.4 l=437 ; 15 kohm, 612 um2 for 0.5% sigma
XR1N VDDA S1P sky130_fd_pr__res_generic_po w=1.4 l=437 ; 15 kohm, 612 um2 for 0.5% sigma

* Second preamplifier stage
XMT2 TAIL2 NBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 40 uA, twice the diode
XM2P S2N S1P TAIL2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; offset divided by the first gain
XM2N S2P S1N TAIL2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; offset divided by the first gain
XR2P VDDA S2N sky130_fd_pr__res_generic_po w=0.7 l=218 ; 15 kohm
XR2N VDDA S2P sky130_fd_pr__res_generic_po w=0.7 l=218 ; 15 kohm

* Kickback capacitors
* The latch kicks its input nodes by tens of mV and would reverse a small
* decision through the loads, so each output carries 20 fF.
XCKP S2P VSSA sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 20 fF, 0.3 ns with the load
XCKN S2N VSSA sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; 20 fF, 0.3 ns with the load

* Gate the latch clock
XG1 PDB PD VDDA VSSA compare_inverter
XG2 CLOCKB COMP_CLK PDB VDDA VSSA compare_nand
XG3N CLOCK CLOCKB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives tail and four precharge gates
XG3P CLOCK CLOCKB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS for equal edges

* StrongARM latch
XMLT XTAIL CLOCK VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fast discharge
XMLP XA S2P XTAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; offset divided by the preamplifier gain
XMLN XB S2N XTAIL VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; offset divided by the preamplifier gain
XMCA LATA LATB XA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration
XMCB LATB LATA XB VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration
XMPA LATA LATB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration
XMPB LATB LATA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration
XMRA LATA CLOCK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge
XMRB LATB CLOCK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge
XMRC XA CLOCK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge
XMRD XB CLOCK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; precharge

* Buffer the latch outputs
* The set-reset latch loads its inputs by its own state, which would leave a
* millivolt of hysteresis at the latch, so small inverters stand between.
XO1 DROPA LATA VDDA VSSA compare_inverter
XO2 DROPB LATB VDDA VSSA compare_inverter

* Hold the decision
* LATB falls when CMPN lies above CMPP, which sets DEC.
XS1 HOLD DROPA HOLDB VDDA VSSA compare_nor
XS2 HOLDB DROPB HOLD VDDA VSSA compare_nor
XS3 DEC HOLDB VDDA VSSA compare_inverter
XS4 HOLD_SPARE HOLD VDDA VSSA compare_inverter

.ends comparator

* Comparator logic gates
* Every PMOS in these gates is high-threshold, since one device of each gate is off
* in power-down and a standard one leaks about 50 nA/um at ff_hot.
.subckt compare_inverter Y A VDDA VSSA
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives the output pin
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice the NMOS, high threshold for power-down
.ends compare_inverter

.subckt compare_nand Y A B VDDA VSSA
XMN1 Y A MID VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
XMN2 MID B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
XMPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as strong as the stack
XMPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as strong as the stack
.ends compare_nand

.subckt compare_nor Y A B VDDA VSSA
XMP1 MID A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
XMP2 Y B MID VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; two in series
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; as strong as the stack
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; as strong as the stack
.ends compare_nor
