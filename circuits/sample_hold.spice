* Bottom-plate sample-and-hold

.subckt sample_hold OUTP OUTN VREFP VREFN SAMPLE CLK CMPP CMPN VDDA VSSA

* Sampling capacitors
* The top plates face the comparator and the bottom plates the switches.
XCP CMPP BOTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, four times the preamplifier input
XCN CMPN BOTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, four times the preamplifier input

* Top-plate switches to VDDA
* Each track starts with the bottom plates leaving the last reference for the
* new DAC level, a full-range step that kicks the top plates by tens of mV.
* The switches must pull them back to VDDA within the 3.5 ns left before the hold.
XMTP CMPP GATE_TOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; 0.45 ns reset at ss_cold
XMTN CMPN GATE_TOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; 0.45 ns reset at ss_cold

* Bottom-plate switches to the DAC output
XMDP BOTP GATE_DAC OUTP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 500 ohm for 0.1 ns tracking
XMDN BOTN GATE_DAC OUTN VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 500 ohm for 0.1 ns tracking

* Bottom-plate switches to the reference
XMRP BOTP GATE_REF VREFP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small beside the tree, small gate kick
XMRN BOTN GATE_REF VREFN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small beside the tree, small gate kick

* Clock and sample inverses
XICN CLKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; light load on CLK
XICP CLKB CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XISN SAMPLEB SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
XISP SAMPLEB SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Latch SAMPLE while CLK is low
* HELD rises at the CLK falling edge inside the sampling period and stays high
* through the next rising edge, which marks the hold instant.
XL1 SETB SAMPLE CLKB VDDA VSSA hold_nand
XL2 RESETB SAMPLEB CLKB VDDA VSSA hold_nand
XL3 HELD SETB HELDB VDDA VSSA hold_nand
XL4 HELDB RESETB HELD VDDA VSSA hold_nand

* Open the top plates on the CLK rising edge
* This path is two gates from CLK, so the charge is frozen before the drivers
* move the DAC output, which they do at least 0.2 ns after the edge.
XT1 HOLDB HELD CLK VDDA VSSA hold_nand
XT2 GATE_TOP SAMPLE HOLDB VDDA VSSA hold_nand
XT3 TRACK GATE_TOP VDDA VSSA hold_inverter

* Non-overlapping bottom-plate phases
* The DAC phase follows TRACK, so the bottom plates leave the DAC output only
* after the top plates have opened.
XN1 PHASE_DAC GATE_TOP REF_DELAYED VDDA VSSA hold_nor
XN2 PHASE_REF TRACK DAC_DELAYED VDDA VSSA hold_nor
XN3 DAC_MID PHASE_DAC VDDA VSSA hold_inverter
XN4 DAC_DELAYED DAC_MID VDDA VSSA hold_inverter
XN5 REF_MID PHASE_REF VDDA VSSA hold_inverter
XN6 REF_DELAYED REF_MID VDDA VSSA hold_inverter

* Drive the bottom-plate switches
XB1 GATE_DAC PHASE_DAC VDDA VSSA hold_inverter
XB2 GATE_REF PHASE_REF VDDA VSSA hold_inverter

.ends sample_hold

* Phase logic gates
.subckt hold_inverter Y A VDDA VSSA
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; drives two switch gates
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; twice the NMOS for equal edges
.ends hold_inverter

.subckt hold_nand Y A B VDDA VSSA
XMN1 Y A MID VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
XMN2 MID B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
XMPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; as strong as the stack
XMPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; as strong as the stack
.ends hold_nand

.subckt hold_nor Y A B VDDA VSSA
XMP1 MID A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78 ; two in series
XMP2 Y B MID VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78 ; two in series
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
.ends hold_nor
