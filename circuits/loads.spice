* Output loads

.subckt loads OUTP OUTN VDDA

* 20 x 21 um for 0.59% resistance sigma, 50.8 ohm at tt
XRP VDDA OUTP sky130_fd_pr__res_generic_po w=20 l=21
XRN VDDA OUTN sky130_fd_pr__res_generic_po w=20 l=21

.ends loads
