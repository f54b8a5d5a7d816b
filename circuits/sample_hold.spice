* Bottom-plate sample-and-hold

.subckt sample_hold OUTP OUTN VREFP VREFN SAMPLE CLK CMPP CMPN VDDA VSSA

* Sampling capacitors
* The top plates face the comparator and the bottom plates the switches.
XCP CMPP BOTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, four times the preamplifier input
XCN CMPN BOTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, four times the preamplifier input

* Dummy capacitors
* Every track takes the charge C (V(OUT) - V0) from each output. The hold's
* capacitors track one period in four and the dummies each of the other three,
* from the same V0, so each output gives up the same share of its level every
* period: a gain, not a spur at fs/4 +- f. Their top plates sit at VDDA, where
* the hold's top plates are held while they track.
XCDP VDDA BOTDP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; the hold capacitor's geometry
XCDN VDDA BOTDN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; the hold capacitor's geometry

* Top-plate switches to VDDA
* They hold the top plates at VDDA while idle and through the track. The bottom
* plates move by up to half the output swing at the track start, which kicks
* the top plates by tens of mV, and the switches pull them back before the hold.
XMTP CMPP GATE_TOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; 0.45 ns reset at ss_cold
XMTN CMPN GATE_TOP VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; 0.45 ns reset at ss_cold

* Bottom-plate switches to the DAC output
XMDP BOTP GATE_DAC OUTP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 500 ohm for 0.1 ns tracking
XMDN BOTN GATE_DAC OUTN VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 500 ohm for 0.1 ns tracking
XMDDP BOTDP GATE_DUMMY OUTP VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as the hold's
XMDDN BOTDN GATE_DUMMY OUTN VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as the hold's

* Bottom-plate switches to the reference
XMRP BOTP GATE_REF VREFP VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small beside the tree, small gate kick
XMRN BOTN GATE_REF VREFN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small beside the tree, small gate kick
XMRDP BOTDP VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; always off, the same junction on the dummy
XMRDN BOTDN VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; always off, the same junction on the dummy

* Bottom-plate shorts
* Shorting a pair puts both plates at its common mode, which for the hold is the
* string's and for the dummy the output's, within half an LSB of each other, so
* every track starts from the same V0 and carries no history of the last
* sample or reference.
XMSH BOTP GATE_SHORT BOTN VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 0.1 ns into 100 fF, short for a period
XMSD BOTDP GATE_DUMMY_SHORT BOTDN VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 60 ps into 100 fF, short for about 0.4 ns

* Clock and sample inverses
XICN CLKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; drives eight gates, 5 fF on CLK
XICP CLKB CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; twice the NMOS for equal edges
XISN SAMPLEB SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; starts the track
XISP SAMPLEB SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice the NMOS for equal edges

* Latch SAMPLE while CLK is low
* HELD rises at the CLK falling edge inside the sampling period and stays high
* through the next rising edge, which marks the hold instant.
XL1 SETB SAMPLE CLKB VDDA VSSA hold_nand
XL2 RESETB SAMPLEB CLKB VDDA VSSA hold_nand
XL3 HELD SETB HELDB VDDA VSSA hold_nand
XL4 HELDB RESETB HELD VDDA VSSA hold_nand

* Count the periods after the sample
* Five more half-period latches carry HELD on. BUSY is high from the hold
* instant to the middle of the third period after it. The strobe comes in the
* second period after the hold instant, at most 4.31 ns after its edge, so the
* reference stays on the bottom plates for at least 3 ns after the strobe, and
* the top plates reset only once the latch has long decided. OTHER is high
* through each of the three periods after the sampled one, the periods in
* which the dummies track.
XL5 SET2B HELD CLK VDDA VSSA hold_nand
XL6 RESET2B HELDB CLK VDDA VSSA hold_nand
XL7 H2 SET2B H2B VDDA VSSA hold_nand
XL8 H2B RESET2B H2 VDDA VSSA hold_nand
XL9 SET3B H2 CLKB VDDA VSSA hold_nand
XL10 RESET3B H2B CLKB VDDA VSSA hold_nand
XL11 H3 SET3B H3B VDDA VSSA hold_nand
XL12 H3B RESET3B H3 VDDA VSSA hold_nand
XL13 SET4B H3 CLK VDDA VSSA hold_nand
XL14 RESET4B H3B CLK VDDA VSSA hold_nand
XL15 H4 SET4B H4B VDDA VSSA hold_nand
XL16 H4B RESET4B H4 VDDA VSSA hold_nand
XL17 SET5B H4 CLKB VDDA VSSA hold_nand
XL18 RESET5B H4B CLKB VDDA VSSA hold_nand
XL19 H5 SET5B H5B VDDA VSSA hold_nand
XL20 H5B RESET5B H5 VDDA VSSA hold_nand
XL21 SET6B H5 CLK VDDA VSSA hold_nand
XL22 RESET6B H5B CLK VDDA VSSA hold_nand
XL23 H6 SET6B H6B VDDA VSSA hold_nand
XL24 H6B RESET6B H6 VDDA VSSA hold_nand
XK1 EARLY_FREE H2 H3 VDDA VSSA hold_nor
XK2 LATE_FREE H4 H5 VDDA VSSA hold_nor
XK5 BUSY EARLY_FREE LATE_FREE VDDA VSSA hold_nand
XK3 IDLE SAMPLE BUSY VDDA VSSA hold_nor
XK4 IDLEB IDLE VDDA VSSA hold_inverter

* Top plates on while idle and from SAMPLE's rise to the hold instant
* The hold opens them two gates after the CLK edge, and the DAC switches open
* two gates after that, so the charge is frozen and the bottom plates have left
* the outputs before the drivers move them, at least 0.2 ns after the edge.
XT1 HOLDB HELD CLK VDDA VSSA hold_nand_strong
XT2 GATE_TOP SAMPLE HOLDB IDLE VDDA VSSA hold_aoi21

* Phase requests
* The hold's bottom plates short while idle, from the middle of the third
* period after the hold until SAMPLE rises, then track until the top plates open and take the
* reference after that. The dummies track in the other three periods from about 1 ns after the CLK
* edge (tt), near where the hold's track starts, and short otherwise. Where in
* the period a track starts moves only when each output gives up its charge,
* not how much, but both must be over well before the period ends, where the
* whole-circuit benches read settled levels. Each track ends four gates after
* the CLK edge.
XQ1 DAC_REQ GATE_TOP SAMPLEB VDDA VSSA hold_nor
XQ2 DAC_REQB DAC_REQ VDDA VSSA hold_inverter
XQ3 REF_REQB IDLEB DAC_REQB VDDA VSSA hold_nand
XE1 CLK_D1 CLK VDDA VSSA hold_delay
XE2 CLK_LATE CLK_D1 VDDA VSSA hold_delay
XE5 CLK_LATEB CLK_LATE VDDA VSSA hold_inverter
XE6 EARLYB CLK CLK_LATEB VDDA VSSA hold_nand
XE7 OTHERB H2 H4 H6 VDDA VSSA hold_nor3
XQ4 EARLY CLKB EARLYB VDDA VSSA hold_nor_fast
XQ5 DUMMY_REQ EARLY OTHERB VDDA VSSA hold_nor

* Lockout
* A phase starts only once every other phase has ended and its switches read
* off on their gate lines.
XU1 DAC_FREE PHASE_DAC DAC_ON VDDA VSSA hold_nor
XU2 DAC_BUSY DAC_FREE VDDA VSSA hold_inverter
XU3 SHORT_FREE PHASE_SHORT SHORT_ON VDDA VSSA hold_nor
XU4 SHORT_BUSY SHORT_FREE VDDA VSSA hold_inverter
XU5 REF_FREE PHASE_REF REF_ON VDDA VSSA hold_nor
XU6 REF_BUSY REF_FREE VDDA VSSA hold_inverter
XU11 DAC_BLOCKED SHORT_FREE REF_FREE VDDA VSSA hold_nand
XU7 DUMMY_FREE PHASE_DUMMY DUMMY_ON VDDA VSSA hold_nor
XU8 DUMMY_BUSY DUMMY_FREE VDDA VSSA hold_inverter
XU9 DUMMY_SHORT_FREE PHASE_DUMMY_SHORT DUMMY_SHORT_ON VDDA VSSA hold_nor
XU10 DUMMY_SHORT_BUSY DUMMY_SHORT_FREE VDDA VSSA hold_inverter

* Non-overlapping bottom-plate phases
XN1 PHASE_DAC GATE_TOP SAMPLEB DAC_BLOCKED VDDA VSSA hold_nor3_fast
XN2 PHASE_SHORT IDLEB DAC_BUSY REF_BUSY VDDA VSSA hold_nor3
XN3 PHASE_REF REF_REQB DAC_BUSY SHORT_BUSY VDDA VSSA hold_nor3
XN4 PHASE_DUMMY EARLY OTHERB DUMMY_SHORT_BUSY VDDA VSSA hold_nor3
XN5 PHASE_DUMMY_SHORT DUMMY_REQ DUMMY_BUSY VDDA VSSA hold_nor

* Drive the bottom-plate switches, and read them back
* The DAC and dummy switches must be off before the drivers move the outputs.
XB1 GATE_DAC PHASE_DAC VDDA VSSA hold_driver
XB2 GATE_SHORT PHASE_SHORT VDDA VSSA hold_inverter
XB3 GATE_REF PHASE_REF VDDA VSSA hold_inverter
XB4 GATE_DUMMY PHASE_DUMMY VDDA VSSA hold_driver
XB5 GATE_DUMMY_SHORT PHASE_DUMMY_SHORT VDDA VSSA hold_inverter
XR1 DAC_ON GATE_DAC VDDA VSSA hold_inverter
XR2 SHORT_ON GATE_SHORT VDDA VSSA hold_inverter
XR3 REF_ON GATE_REF VDDA VSSA hold_inverter
XR4 DUMMY_ON GATE_DUMMY VDDA VSSA hold_inverter
XR5 DUMMY_SHORT_ON GATE_DUMMY_SHORT VDDA VSSA hold_inverter

.ends sample_hold

* Phase logic gates
* The gates off the hold's and the dummies' closing paths take high-threshold
* PMOS, whose leakage sets most of the block's power-down current at ff_hot.
.subckt hold_inverter Y A VDDA VSSA
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; drives two switch gates
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; twice the NMOS for equal edges
.ends hold_inverter

.subckt hold_driver Y A VDDA VSSA
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; turns two 4 um switches on
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; turns them off within 60 ps
.ends hold_driver

.subckt hold_nand_strong Y A B VDDA VSSA
XMN1 Y A MID VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; two in series
XMN2 MID B VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; two in series
XMPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives the strong gate of GATE_TOP
XMPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; drives the strong gate of GATE_TOP
.ends hold_nand_strong

.subckt hold_nand Y A B VDDA VSSA
XMN1 Y A MID VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
XMN2 MID B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; two in series
XMPA Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; as strong as the stack
XMPB Y B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; as strong as the stack
.ends hold_nand

.subckt hold_delay Y A VDDA VSSA
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; long, about 0.2 ns a stage at tt
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.6 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; twice the NMOS for equal edges
.ends hold_delay

* Y = not (A and B or C)
.subckt hold_aoi21 Y A B C VDDA VSSA
XMN1 Y A MID VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; two in series
XMN2 MID B VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; two in series
XMNC Y C VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; as strong as the stack
XMPA UP A VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; opens 24 um of top-plate switch in about 70 ps
XMPB UP B VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; opens 24 um of top-plate switch in about 70 ps
XMPC Y C UP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; in series with A or B
.ends hold_aoi21

.subckt hold_nor Y A B VDDA VSSA
XMP1 MID A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78 ; two in series
XMP2 Y B MID VDDA sky130_fd_pr__pfet_01v8_hvt w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78 ; two in series
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
.ends hold_nor

.subckt hold_nor_fast Y A B VDDA VSSA
XMP1 MID A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78 ; two in series
XMP2 Y B MID VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.75 ad=0.75 ps=5.78 pd=5.78 ; two in series
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
.ends hold_nor_fast

.subckt hold_nor3 Y A B C VDDA VSSA
XMP1 MID1 A VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.9 l=0.15 as=1.13 ad=1.13 ps=8.48 pd=8.48 ; three in series
XMP2 MID2 B MID1 VDDA sky130_fd_pr__pfet_01v8_hvt w=3.9 l=0.15 as=1.13 ad=1.13 ps=8.48 pd=8.48 ; three in series
XMP3 Y C MID2 VDDA sky130_fd_pr__pfet_01v8_hvt w=3.9 l=0.15 as=1.13 ad=1.13 ps=8.48 pd=8.48 ; three in series
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
XMNC Y C VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88 ; as strong as the stack
.ends hold_nor3

.subckt hold_nor3_fast Y A B C VDDA VSSA
XMP1 MID1 A VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; three in series, starts the track
XMP2 MID2 B MID1 VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; three in series, starts the track
XMP3 Y C MID2 VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; three in series, starts the track
XMNA Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; a fast fall opens the DAC switches
XMNB Y B VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; a fast fall opens the DAC switches
XMNC Y C VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 ; a fast fall opens the DAC switches
.ends hold_nor3_fast
