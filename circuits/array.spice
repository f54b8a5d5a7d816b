* Current-steering array

.subckt array T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 F0 F1 F2 F3 F4 F5 F6 CLK PD OUTP OUTN VBN VCASN VDDA VSSA

XCLOCK CLK PD CK0 CK1 CK2 CK3 VDDA VSSA clock_tree

* thermometer drivers
XDT0 T0 CK0 DPT0 DNT0 VDDA VSSA switch_driver
XDT1 T1 CK0 DPT1 DNT1 VDDA VSSA switch_driver
XDT2 T2 CK0 DPT2 DNT2 VDDA VSSA switch_driver
XDT3 T3 CK0 DPT3 DNT3 VDDA VSSA switch_driver
XDT4 T4 CK0 DPT4 DNT4 VDDA VSSA switch_driver
XDT5 T5 CK0 DPT5 DNT5 VDDA VSSA switch_driver
XDT6 T6 CK1 DPT6 DNT6 VDDA VSSA switch_driver
XDT7 T7 CK1 DPT7 DNT7 VDDA VSSA switch_driver
XDT8 T8 CK1 DPT8 DNT8 VDDA VSSA switch_driver
XDT9 T9 CK1 DPT9 DNT9 VDDA VSSA switch_driver
XDT10 T10 CK1 DPT10 DNT10 VDDA VSSA switch_driver
XDT11 T11 CK1 DPT11 DNT11 VDDA VSSA switch_driver
XDT12 T12 CK2 DPT12 DNT12 VDDA VSSA switch_driver
XDT13 T13 CK2 DPT13 DNT13 VDDA VSSA switch_driver
XDT14 T14 CK2 DPT14 DNT14 VDDA VSSA switch_driver

* fine drivers
XDF0 F0 CK2 DPF0 DNF0 VDDA VSSA switch_driver
XDF1 F1 CK2 DPF1 DNF1 VDDA VSSA switch_driver
XDF2 F2 CK3 DPF2 DNF2 VDDA VSSA switch_driver
XDF3 F3 CK3 DPF3 DNF3 VDDA VSSA switch_driver
XDF4 F4 CK3 DPF4 DNF4 VDDA VSSA switch_driver
XDF5 F5 CK3 DPF5 DNF5 VDDA VSSA switch_driver
XDF6 F6 CK3 DPF6 DNF6 VDDA VSSA switch_driver

XCORE OUTP OUTN DPT0 DPT1 DPT2 DPT3 DPT4 DPT5 DPT6 DPT7 DPT8 DPT9 DPT10 DPT11 DPT12 DPT13 DPT14 DNT0 DNT1 DNT2 DNT3 DNT4 DNT5 DNT6 DNT7 DNT8 DNT9 DNT10 DNT11 DNT12 DNT13 DNT14 VBN VCASN VSSA msb_core
XFINE OUTP OUTN DPF0 DPF1 DPF2 DPF3 DPF4 DPF5 DPF6 DNF0 DNF1 DNF2 DNF3 DNF4 DNF5 DNF6 VBN VCASN VSSA fine_dac

* estimated wire load
CWP OUTP VSSA 50f
CWN OUTN VSSA 50f

.ends array
