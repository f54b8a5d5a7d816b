* Sylca analog top
.include sense_path.spice

.subckt sylca IREF PD CLK T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ F0 F1 F2 F3 F4 F5 F6 SAMPLE COMP_CLK A0 A1 A2 A3 A4 A5 DEC OUTP OUTN VDDA VSSA

* Bias and reference current
Xbias IREF VBN VCASN PD VDDA VSSA bias

* Drivers, clock tree and current cells
Xarray T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ F0 F1 F2 F3 F4 F5 F6 CLK PD OUTP OUTN VBN VCASN VDDA VSSA array

* On-chip loads
Xloads OUTP OUTN VDDA loads

* Calibration sense path
Xsense OUTP OUTN SAMPLE CLK COMP_CLK A0 A1 A2 A3 A4 A5 DEC VBN VCASN PD VDDA VSSA sense_path

* Estimated wire loads
* The output bus runs from the array across the loads to the S/H, the bias
* lines from the bias to the reference replica.
Cw_outp OUTP VSSA 60f
Cw_outn OUTN VSSA 60f
Cw_vbn VBN VSSA 40f
Cw_vcasn VCASN VSSA 40f
Cw_clk CLK VSSA 30f

.ends sylca
