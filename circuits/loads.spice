* Output loads

.subckt loads OUTP OUTN VDDA

* 26 x 27.3 um for 0.45% resistance sigma, so 30 samples read it under 0.6%; 50.7 ohm at tt
XRP VDDA OUTP sky130_fd_pr__res_generic_po w=26 l=27.3
XRN VDDA OUTN sky130_fd_pr__res_generic_po w=26 l=27.3

.ends loads
