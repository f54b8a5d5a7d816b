* Binary fine section

.subckt fine_dac OUTP OUTN DP0 DP1 DP2 DP3 DP4 DP5 DP6 DN0 DN1 DN2 DN3 DN4 DN5 DN6 VBN VCASN VSSA

* Size each bit's switches to the MSB cell's current density, down to minimum width
* for bits 0 to 2.

* bit 0, 1 unit
XSP0 OUTP DP0 TAIL0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSN0 OUTN DN0 TAIL0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU0_0 TAIL0 VBN VCASN VSSA fine_unit

* bit 1, 2 units
XSP1 OUTP DP1 TAIL1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSN1 OUTN DN1 TAIL1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU1_0 TAIL1 VBN VCASN VSSA fine_unit
XU1_1 TAIL1 VBN VCASN VSSA fine_unit

* bit 2, 4 units
XSP2 OUTP DP2 TAIL2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XSN2 OUTN DN2 TAIL2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XU2_0 TAIL2 VBN VCASN VSSA fine_unit
XU2_1 TAIL2 VBN VCASN VSSA fine_unit
XU2_2 TAIL2 VBN VCASN VSSA fine_unit
XU2_3 TAIL2 VBN VCASN VSSA fine_unit

* bit 3, 8 units
XSP3 OUTP DP3 TAIL3 VSSA sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.22 ad=0.22 ps=2.08 pd=2.08
XSN3 OUTN DN3 TAIL3 VSSA sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.22 ad=0.22 ps=2.08 pd=2.08
XU3_0 TAIL3 VBN VCASN VSSA fine_unit
XU3_1 TAIL3 VBN VCASN VSSA fine_unit
XU3_2 TAIL3 VBN VCASN VSSA fine_unit
XU3_3 TAIL3 VBN VCASN VSSA fine_unit
XU3_4 TAIL3 VBN VCASN VSSA fine_unit
XU3_5 TAIL3 VBN VCASN VSSA fine_unit
XU3_6 TAIL3 VBN VCASN VSSA fine_unit
XU3_7 TAIL3 VBN VCASN VSSA fine_unit
* estimated wire load
CW3 TAIL3 VSSA 16f

* bit 4, 16 units
XSP4 OUTP DP4 TAIL4 VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58
XSN4 OUTN DN4 TAIL4 VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58
XU4_0 TAIL4 VBN VCASN VSSA fine_unit
XU4_1 TAIL4 VBN VCASN VSSA fine_unit
XU4_2 TAIL4 VBN VCASN VSSA fine_unit
XU4_3 TAIL4 VBN VCASN VSSA fine_unit
XU4_4 TAIL4 VBN VCASN VSSA fine_unit
XU4_5 TAIL4 VBN VCASN VSSA fine_unit
XU4_6 TAIL4 VBN VCASN VSSA fine_unit
XU4_7 TAIL4 VBN VCASN VSSA fine_unit
XU4_8 TAIL4 VBN VCASN VSSA fine_unit
XU4_9 TAIL4 VBN VCASN VSSA fine_unit
XU4_10 TAIL4 VBN VCASN VSSA fine_unit
XU4_11 TAIL4 VBN VCASN VSSA fine_unit
XU4_12 TAIL4 VBN VCASN VSSA fine_unit
XU4_13 TAIL4 VBN VCASN VSSA fine_unit
XU4_14 TAIL4 VBN VCASN VSSA fine_unit
XU4_15 TAIL4 VBN VCASN VSSA fine_unit
* estimated wire load
CW4 TAIL4 VSSA 32f

* bit 5, 32 units
XSP5 OUTP DP5 TAIL5 VSSA sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XSN5 OUTN DN5 TAIL5 VSSA sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XU5_0 TAIL5 VBN VCASN VSSA fine_unit
XU5_1 TAIL5 VBN VCASN VSSA fine_unit
XU5_2 TAIL5 VBN VCASN VSSA fine_unit
XU5_3 TAIL5 VBN VCASN VSSA fine_unit
XU5_4 TAIL5 VBN VCASN VSSA fine_unit
XU5_5 TAIL5 VBN VCASN VSSA fine_unit
XU5_6 TAIL5 VBN VCASN VSSA fine_unit
XU5_7 TAIL5 VBN VCASN VSSA fine_unit
XU5_8 TAIL5 VBN VCASN VSSA fine_unit
XU5_9 TAIL5 VBN VCASN VSSA fine_unit
XU5_10 TAIL5 VBN VCASN VSSA fine_unit
XU5_11 TAIL5 VBN VCASN VSSA fine_unit
XU5_12 TAIL5 VBN VCASN VSSA fine_unit
XU5_13 TAIL5 VBN VCASN VSSA fine_unit
XU5_14 TAIL5 VBN VCASN VSSA fine_unit
XU5_15 TAIL5 VBN VCASN VSSA fine_unit
XU5_16 TAIL5 VBN VCASN VSSA fine_unit
XU5_17 TAIL5 VBN VCASN VSSA fine_unit
XU5_18 TAIL5 VBN VCASN VSSA fine_unit
XU5_19 TAIL5 VBN VCASN VSSA fine_unit
XU5_20 TAIL5 VBN VCASN VSSA fine_unit
XU5_21 TAIL5 VBN VCASN VSSA fine_unit
XU5_22 TAIL5 VBN VCASN VSSA fine_unit
XU5_23 TAIL5 VBN VCASN VSSA fine_unit
XU5_24 TAIL5 VBN VCASN VSSA fine_unit
XU5_25 TAIL5 VBN VCASN VSSA fine_unit
XU5_26 TAIL5 VBN VCASN VSSA fine_unit
XU5_27 TAIL5 VBN VCASN VSSA fine_unit
XU5_28 TAIL5 VBN VCASN VSSA fine_unit
XU5_29 TAIL5 VBN VCASN VSSA fine_unit
XU5_30 TAIL5 VBN VCASN VSSA fine_unit
XU5_31 TAIL5 VBN VCASN VSSA fine_unit
* estimated wire load
CW5 TAIL5 VSSA 64f

* bit 6, 64 units
XSP6 OUTP DP6 TAIL6 VSSA sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XSN6 OUTN DN6 TAIL6 VSSA sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XU6_0 TAIL6 VBN VCASN VSSA fine_unit
XU6_1 TAIL6 VBN VCASN VSSA fine_unit
XU6_2 TAIL6 VBN VCASN VSSA fine_unit
XU6_3 TAIL6 VBN VCASN VSSA fine_unit
XU6_4 TAIL6 VBN VCASN VSSA fine_unit
XU6_5 TAIL6 VBN VCASN VSSA fine_unit
XU6_6 TAIL6 VBN VCASN VSSA fine_unit
XU6_7 TAIL6 VBN VCASN VSSA fine_unit
XU6_8 TAIL6 VBN VCASN VSSA fine_unit
XU6_9 TAIL6 VBN VCASN VSSA fine_unit
XU6_10 TAIL6 VBN VCASN VSSA fine_unit
XU6_11 TAIL6 VBN VCASN VSSA fine_unit
XU6_12 TAIL6 VBN VCASN VSSA fine_unit
XU6_13 TAIL6 VBN VCASN VSSA fine_unit
XU6_14 TAIL6 VBN VCASN VSSA fine_unit
XU6_15 TAIL6 VBN VCASN VSSA fine_unit
XU6_16 TAIL6 VBN VCASN VSSA fine_unit
XU6_17 TAIL6 VBN VCASN VSSA fine_unit
XU6_18 TAIL6 VBN VCASN VSSA fine_unit
XU6_19 TAIL6 VBN VCASN VSSA fine_unit
XU6_20 TAIL6 VBN VCASN VSSA fine_unit
XU6_21 TAIL6 VBN VCASN VSSA fine_unit
XU6_22 TAIL6 VBN VCASN VSSA fine_unit
XU6_23 TAIL6 VBN VCASN VSSA fine_unit
XU6_24 TAIL6 VBN VCASN VSSA fine_unit
XU6_25 TAIL6 VBN VCASN VSSA fine_unit
XU6_26 TAIL6 VBN VCASN VSSA fine_unit
XU6_27 TAIL6 VBN VCASN VSSA fine_unit
XU6_28 TAIL6 VBN VCASN VSSA fine_unit
XU6_29 TAIL6 VBN VCASN VSSA fine_unit
XU6_30 TAIL6 VBN VCASN VSSA fine_unit
XU6_31 TAIL6 VBN VCASN VSSA fine_unit
XU6_32 TAIL6 VBN VCASN VSSA fine_unit
XU6_33 TAIL6 VBN VCASN VSSA fine_unit
XU6_34 TAIL6 VBN VCASN VSSA fine_unit
XU6_35 TAIL6 VBN VCASN VSSA fine_unit
XU6_36 TAIL6 VBN VCASN VSSA fine_unit
XU6_37 TAIL6 VBN VCASN VSSA fine_unit
XU6_38 TAIL6 VBN VCASN VSSA fine_unit
XU6_39 TAIL6 VBN VCASN VSSA fine_unit
XU6_40 TAIL6 VBN VCASN VSSA fine_unit
XU6_41 TAIL6 VBN VCASN VSSA fine_unit
XU6_42 TAIL6 VBN VCASN VSSA fine_unit
XU6_43 TAIL6 VBN VCASN VSSA fine_unit
XU6_44 TAIL6 VBN VCASN VSSA fine_unit
XU6_45 TAIL6 VBN VCASN VSSA fine_unit
XU6_46 TAIL6 VBN VCASN VSSA fine_unit
XU6_47 TAIL6 VBN VCASN VSSA fine_unit
XU6_48 TAIL6 VBN VCASN VSSA fine_unit
XU6_49 TAIL6 VBN VCASN VSSA fine_unit
XU6_50 TAIL6 VBN VCASN VSSA fine_unit
XU6_51 TAIL6 VBN VCASN VSSA fine_unit
XU6_52 TAIL6 VBN VCASN VSSA fine_unit
XU6_53 TAIL6 VBN VCASN VSSA fine_unit
XU6_54 TAIL6 VBN VCASN VSSA fine_unit
XU6_55 TAIL6 VBN VCASN VSSA fine_unit
XU6_56 TAIL6 VBN VCASN VSSA fine_unit
XU6_57 TAIL6 VBN VCASN VSSA fine_unit
XU6_58 TAIL6 VBN VCASN VSSA fine_unit
XU6_59 TAIL6 VBN VCASN VSSA fine_unit
XU6_60 TAIL6 VBN VCASN VSSA fine_unit
XU6_61 TAIL6 VBN VCASN VSSA fine_unit
XU6_62 TAIL6 VBN VCASN VSSA fine_unit
XU6_63 TAIL6 VBN VCASN VSSA fine_unit
* estimated wire load
CW6 TAIL6 VSSA 128f
.ends fine_dac
