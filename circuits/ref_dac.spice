* Reference string DAC

.subckt ref_dac A0 A1 A2 A3 A4 A5 VREFP VREFN VBN VCASN PD VDDA VSSA

* Address buffers
XMAN0 AC0 A0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMAP0 AC0 A0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMBN0 AT0 AC0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMBP0 AT0 AC0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMAN1 AC1 A1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMAP1 AC1 A1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMBN1 AT1 AC1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMBP1 AT1 AC1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMAN2 AC2 A2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMAP2 AC2 A2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMBN2 AT2 AC2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMBP2 AT2 AC2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMAN3 AC3 A3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMAP3 AC3 A3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMBN3 AT3 AC3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMBP3 AT3 AC3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMAN4 AC4 A4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMAP4 AC4 A4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMBN4 AT4 AC4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMBP4 AT4 AC4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMAN5 AC5 A5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMAP5 AC5 A5 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down
XMBN5 AT5 AC5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 64 switch gates a line
XMBP5 AT5 AC5 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice the NMOS, high threshold for power-down

* String
* Every segment has the geometry of an output load, 26 x 27.3 um for a 0.45% sigma,
* so tap voltages track the DAC output scale.
* Two segments above tap 0 put the mean of VREFP and VREFN 544 LSB below VDDA,
* within half an LSB of the DAC output's common mode. The bottom plates then
* barely move when the hold connects them to the reference, and the string,
* which settles slowly under the trees' capacitance, is not disturbed.
XRT1 VDDA TOP1 sky130_fd_pr__res_generic_po w=26 l=27.3
XRT2 TOP1 TAP0 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS1 TAP0 TAP1 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS2 TAP1 TAP2 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS3 TAP2 TAP3 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS4 TAP3 TAP4 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS5 TAP4 TAP5 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS6 TAP5 TAP6 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS7 TAP6 TAP7 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS8 TAP7 TAP8 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS9 TAP8 TAP9 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS10 TAP9 TAP10 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS11 TAP10 TAP11 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS12 TAP11 TAP12 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS13 TAP12 TAP13 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS14 TAP13 TAP14 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS15 TAP14 TAP15 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS16 TAP15 TAP16 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS17 TAP16 TAP17 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS18 TAP17 TAP18 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS19 TAP18 TAP19 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS20 TAP19 TAP20 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS21 TAP20 TAP21 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS22 TAP21 TAP22 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS23 TAP22 TAP23 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS24 TAP23 TAP24 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS25 TAP24 TAP25 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS26 TAP25 TAP26 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS27 TAP26 TAP27 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS28 TAP27 TAP28 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS29 TAP28 TAP29 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS30 TAP29 TAP30 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS31 TAP30 TAP31 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS32 TAP31 TAP32 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS33 TAP32 TAP33 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS34 TAP33 TAP34 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS35 TAP34 TAP35 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS36 TAP35 TAP36 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS37 TAP36 TAP37 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS38 TAP37 TAP38 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS39 TAP38 TAP39 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS40 TAP39 TAP40 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS41 TAP40 TAP41 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS42 TAP41 TAP42 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS43 TAP42 TAP43 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS44 TAP43 TAP44 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS45 TAP44 TAP45 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS46 TAP45 TAP46 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS47 TAP46 TAP47 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS48 TAP47 TAP48 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS49 TAP48 TAP49 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS50 TAP49 TAP50 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS51 TAP50 TAP51 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS52 TAP51 TAP52 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS53 TAP52 TAP53 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS54 TAP53 TAP54 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS55 TAP54 TAP55 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS56 TAP55 TAP56 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS57 TAP56 TAP57 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS58 TAP57 TAP58 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS59 TAP58 TAP59 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS60 TAP59 TAP60 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS61 TAP60 TAP61 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS62 TAP61 TAP62 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS63 TAP62 TAP63 sky130_fd_pr__res_generic_po w=26 l=27.3
XRS64 TAP63 TAP64 sky130_fd_pr__res_generic_po w=26 l=27.3

* Replica of sixteen fine units
* PD needs no switch here, since the bias takes VCASN to VSSA in power-down and
* the replica then stops the string current.
XREP1 TAP64 VBN VCASN VSSA fine_unit
XREP2 TAP64 VBN VCASN VSSA fine_unit
XREP3 TAP64 VBN VCASN VSSA fine_unit
XREP4 TAP64 VBN VCASN VSSA fine_unit
XREP5 TAP64 VBN VCASN VSSA fine_unit
XREP6 TAP64 VBN VCASN VSSA fine_unit
XREP7 TAP64 VBN VCASN VSSA fine_unit
XREP8 TAP64 VBN VCASN VSSA fine_unit
XREP9 TAP64 VBN VCASN VSSA fine_unit
XREP10 TAP64 VBN VCASN VSSA fine_unit
XREP11 TAP64 VBN VCASN VSSA fine_unit
XREP12 TAP64 VBN VCASN VSSA fine_unit
XREP13 TAP64 VBN VCASN VSSA fine_unit
XREP14 TAP64 VBN VCASN VSSA fine_unit
XREP15 TAP64 VBN VCASN VSSA fine_unit
XREP16 TAP64 VBN VCASN VSSA fine_unit

* VREFN tree over taps 0 to 63, addressed by A
* Switches are 3 um. Wider ones reversed 2 LSB decisions after full-range tap
* changes in the sense bench, 4 um ones when hot with the passives high and
* 8 um ones at tt, ss_cold and ff_hot too.
XMN1_0 N1_0 AT0 TAP0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_1 N1_0 AC0 TAP1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_2 N1_1 AT0 TAP2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_3 N1_1 AC0 TAP3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_4 N1_2 AT0 TAP4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_5 N1_2 AC0 TAP5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_6 N1_3 AT0 TAP6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_7 N1_3 AC0 TAP7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_8 N1_4 AT0 TAP8 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_9 N1_4 AC0 TAP9 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_10 N1_5 AT0 TAP10 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_11 N1_5 AC0 TAP11 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_12 N1_6 AT0 TAP12 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_13 N1_6 AC0 TAP13 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_14 N1_7 AT0 TAP14 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_15 N1_7 AC0 TAP15 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_16 N1_8 AT0 TAP16 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_17 N1_8 AC0 TAP17 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_18 N1_9 AT0 TAP18 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_19 N1_9 AC0 TAP19 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_20 N1_10 AT0 TAP20 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_21 N1_10 AC0 TAP21 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_22 N1_11 AT0 TAP22 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_23 N1_11 AC0 TAP23 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_24 N1_12 AT0 TAP24 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_25 N1_12 AC0 TAP25 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_26 N1_13 AT0 TAP26 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_27 N1_13 AC0 TAP27 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_28 N1_14 AT0 TAP28 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_29 N1_14 AC0 TAP29 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_30 N1_15 AT0 TAP30 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_31 N1_15 AC0 TAP31 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_32 N1_16 AT0 TAP32 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_33 N1_16 AC0 TAP33 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_34 N1_17 AT0 TAP34 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_35 N1_17 AC0 TAP35 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_36 N1_18 AT0 TAP36 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_37 N1_18 AC0 TAP37 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_38 N1_19 AT0 TAP38 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_39 N1_19 AC0 TAP39 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_40 N1_20 AT0 TAP40 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_41 N1_20 AC0 TAP41 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_42 N1_21 AT0 TAP42 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_43 N1_21 AC0 TAP43 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_44 N1_22 AT0 TAP44 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_45 N1_22 AC0 TAP45 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_46 N1_23 AT0 TAP46 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_47 N1_23 AC0 TAP47 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_48 N1_24 AT0 TAP48 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_49 N1_24 AC0 TAP49 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_50 N1_25 AT0 TAP50 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_51 N1_25 AC0 TAP51 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_52 N1_26 AT0 TAP52 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_53 N1_26 AC0 TAP53 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_54 N1_27 AT0 TAP54 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_55 N1_27 AC0 TAP55 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_56 N1_28 AT0 TAP56 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_57 N1_28 AC0 TAP57 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_58 N1_29 AT0 TAP58 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_59 N1_29 AC0 TAP59 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_60 N1_30 AT0 TAP60 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_61 N1_30 AC0 TAP61 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_62 N1_31 AT0 TAP62 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN1_63 N1_31 AC0 TAP63 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMN2_0 N2_0 AT1 N1_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_1 N2_0 AC1 N1_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_2 N2_1 AT1 N1_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_3 N2_1 AC1 N1_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_4 N2_2 AT1 N1_4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_5 N2_2 AC1 N1_5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_6 N2_3 AT1 N1_6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_7 N2_3 AC1 N1_7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_8 N2_4 AT1 N1_8 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_9 N2_4 AC1 N1_9 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_10 N2_5 AT1 N1_10 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_11 N2_5 AC1 N1_11 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_12 N2_6 AT1 N1_12 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_13 N2_6 AC1 N1_13 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_14 N2_7 AT1 N1_14 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_15 N2_7 AC1 N1_15 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_16 N2_8 AT1 N1_16 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_17 N2_8 AC1 N1_17 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_18 N2_9 AT1 N1_18 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_19 N2_9 AC1 N1_19 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_20 N2_10 AT1 N1_20 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_21 N2_10 AC1 N1_21 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_22 N2_11 AT1 N1_22 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_23 N2_11 AC1 N1_23 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_24 N2_12 AT1 N1_24 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_25 N2_12 AC1 N1_25 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_26 N2_13 AT1 N1_26 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_27 N2_13 AC1 N1_27 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_28 N2_14 AT1 N1_28 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_29 N2_14 AC1 N1_29 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_30 N2_15 AT1 N1_30 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN2_31 N2_15 AC1 N1_31 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMN3_0 N3_0 AT2 N2_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_1 N3_0 AC2 N2_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_2 N3_1 AT2 N2_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_3 N3_1 AC2 N2_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_4 N3_2 AT2 N2_4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_5 N3_2 AC2 N2_5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_6 N3_3 AT2 N2_6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_7 N3_3 AC2 N2_7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_8 N3_4 AT2 N2_8 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_9 N3_4 AC2 N2_9 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_10 N3_5 AT2 N2_10 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_11 N3_5 AC2 N2_11 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_12 N3_6 AT2 N2_12 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_13 N3_6 AC2 N2_13 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_14 N3_7 AT2 N2_14 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN3_15 N3_7 AC2 N2_15 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMN4_0 N4_0 AT3 N3_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN4_1 N4_0 AC3 N3_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN4_2 N4_1 AT3 N3_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN4_3 N4_1 AC3 N3_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN4_4 N4_2 AT3 N3_4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN4_5 N4_2 AC3 N3_5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN4_6 N4_3 AT3 N3_6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN4_7 N4_3 AC3 N3_7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMN5_0 N5_0 AT4 N4_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN5_1 N5_0 AC4 N4_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN5_2 N5_1 AT4 N4_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN5_3 N5_1 AC4 N4_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMN6_0 VREFN AT5 N5_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMN6_1 VREFN AC5 N5_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* VREFP tree over taps 1 to 64, addressed by the complement of A
* Switches are 3 um, as in the VREFN tree.
XMP1_0 P1_0 AC0 TAP1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_1 P1_0 AT0 TAP2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_2 P1_1 AC0 TAP3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_3 P1_1 AT0 TAP4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_4 P1_2 AC0 TAP5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_5 P1_2 AT0 TAP6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_6 P1_3 AC0 TAP7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_7 P1_3 AT0 TAP8 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_8 P1_4 AC0 TAP9 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_9 P1_4 AT0 TAP10 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_10 P1_5 AC0 TAP11 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_11 P1_5 AT0 TAP12 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_12 P1_6 AC0 TAP13 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_13 P1_6 AT0 TAP14 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_14 P1_7 AC0 TAP15 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_15 P1_7 AT0 TAP16 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_16 P1_8 AC0 TAP17 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_17 P1_8 AT0 TAP18 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_18 P1_9 AC0 TAP19 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_19 P1_9 AT0 TAP20 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_20 P1_10 AC0 TAP21 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_21 P1_10 AT0 TAP22 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_22 P1_11 AC0 TAP23 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_23 P1_11 AT0 TAP24 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_24 P1_12 AC0 TAP25 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_25 P1_12 AT0 TAP26 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_26 P1_13 AC0 TAP27 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_27 P1_13 AT0 TAP28 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_28 P1_14 AC0 TAP29 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_29 P1_14 AT0 TAP30 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_30 P1_15 AC0 TAP31 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_31 P1_15 AT0 TAP32 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_32 P1_16 AC0 TAP33 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_33 P1_16 AT0 TAP34 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_34 P1_17 AC0 TAP35 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_35 P1_17 AT0 TAP36 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_36 P1_18 AC0 TAP37 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_37 P1_18 AT0 TAP38 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_38 P1_19 AC0 TAP39 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_39 P1_19 AT0 TAP40 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_40 P1_20 AC0 TAP41 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_41 P1_20 AT0 TAP42 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_42 P1_21 AC0 TAP43 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_43 P1_21 AT0 TAP44 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_44 P1_22 AC0 TAP45 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_45 P1_22 AT0 TAP46 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_46 P1_23 AC0 TAP47 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_47 P1_23 AT0 TAP48 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_48 P1_24 AC0 TAP49 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_49 P1_24 AT0 TAP50 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_50 P1_25 AC0 TAP51 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_51 P1_25 AT0 TAP52 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_52 P1_26 AC0 TAP53 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_53 P1_26 AT0 TAP54 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_54 P1_27 AC0 TAP55 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_55 P1_27 AT0 TAP56 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_56 P1_28 AC0 TAP57 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_57 P1_28 AT0 TAP58 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_58 P1_29 AC0 TAP59 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_59 P1_29 AT0 TAP60 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_60 P1_30 AC0 TAP61 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_61 P1_30 AT0 TAP62 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_62 P1_31 AC0 TAP63 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP1_63 P1_31 AT0 TAP64 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMP2_0 P2_0 AC1 P1_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_1 P2_0 AT1 P1_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_2 P2_1 AC1 P1_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_3 P2_1 AT1 P1_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_4 P2_2 AC1 P1_4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_5 P2_2 AT1 P1_5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_6 P2_3 AC1 P1_6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_7 P2_3 AT1 P1_7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_8 P2_4 AC1 P1_8 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_9 P2_4 AT1 P1_9 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_10 P2_5 AC1 P1_10 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_11 P2_5 AT1 P1_11 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_12 P2_6 AC1 P1_12 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_13 P2_6 AT1 P1_13 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_14 P2_7 AC1 P1_14 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_15 P2_7 AT1 P1_15 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_16 P2_8 AC1 P1_16 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_17 P2_8 AT1 P1_17 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_18 P2_9 AC1 P1_18 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_19 P2_9 AT1 P1_19 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_20 P2_10 AC1 P1_20 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_21 P2_10 AT1 P1_21 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_22 P2_11 AC1 P1_22 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_23 P2_11 AT1 P1_23 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_24 P2_12 AC1 P1_24 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_25 P2_12 AT1 P1_25 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_26 P2_13 AC1 P1_26 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_27 P2_13 AT1 P1_27 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_28 P2_14 AC1 P1_28 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_29 P2_14 AT1 P1_29 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_30 P2_15 AC1 P1_30 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP2_31 P2_15 AT1 P1_31 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMP3_0 P3_0 AC2 P2_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_1 P3_0 AT2 P2_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_2 P3_1 AC2 P2_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_3 P3_1 AT2 P2_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_4 P3_2 AC2 P2_4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_5 P3_2 AT2 P2_5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_6 P3_3 AC2 P2_6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_7 P3_3 AT2 P2_7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_8 P3_4 AC2 P2_8 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_9 P3_4 AT2 P2_9 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_10 P3_5 AC2 P2_10 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_11 P3_5 AT2 P2_11 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_12 P3_6 AC2 P2_12 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_13 P3_6 AT2 P2_13 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_14 P3_7 AC2 P2_14 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP3_15 P3_7 AT2 P2_15 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMP4_0 P4_0 AC3 P3_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP4_1 P4_0 AT3 P3_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP4_2 P4_1 AC3 P3_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP4_3 P4_1 AT3 P3_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP4_4 P4_2 AC3 P3_4 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP4_5 P4_2 AT3 P3_5 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP4_6 P4_3 AC3 P3_6 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP4_7 P4_3 AT3 P3_7 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMP5_0 P5_0 AC4 P4_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP5_1 P5_0 AT4 P4_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP5_2 P5_1 AC4 P4_2 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP5_3 P5_1 AT4 P4_3 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

XMP6_0 VREFP AC5 P5_0 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMP6_1 VREFP AT5 P5_1 VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

.ends ref_dac
