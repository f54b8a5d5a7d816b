* Sylca macro with its calibration logic
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/sylca.spice
.include $ROOT/benches/cal_logic_cosim.spice

.subckt sylca_macro D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ CLK RST_N PD CAL_EN IREF OUTP OUTN VDDA VSSA VDDD VSSD PRESET PRESET_SIGN

* Logic in Icarus, behind its bridges
* PRESET and PRESET_SIGN reach only the co-simulation wrapper's test hook.
Xlogic CLK RST_N PD CAL_EN DEC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ F0 F1 F2 F3 F4 F5 F6 SAMPLE COMP_CLK A0 A1 A2 A3 A4 A5 PRESET PRESET_SIGN VDDD VSSD cal_logic_cosim

* Analog blocks
Xanalog IREF PD CLK T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ F0 F1 F2 F3 F4 F5 F6 SAMPLE COMP_CLK A0 A1 A2 A3 A4 A5 DEC OUTP OUTN VDDA VSSA sylca

.ends sylca_macro
