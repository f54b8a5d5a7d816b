* Calibration sense path

.subckt sense_path OUTP OUTN SAMPLE CLK COMP_CLK A0 A1 A2 A3 A4 A5 DEC VBN VCASN PD VDDA VSSA

* Reference taps
Xref A0 A1 A2 A3 A4 A5 VREFP VREFN VBN VCASN PD VDDA VSSA ref_dac

* Sample-and-hold, reference in series
Xsh OUTP OUTN VREFP VREFN SAMPLE CLK CMPP CMPN VDDA VSSA sample_hold

* Comparator
Xcomp CMPP CMPN COMP_CLK DEC PD VDDA VSSA comparator

* Estimated wire loads
Cw_vrefp VREFP VSSA 20f
Cw_vrefn VREFN VSSA 20f

.ends sense_path
