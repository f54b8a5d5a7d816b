* Unary MSB core

.subckt msb_cell OUTP OUTN DP DN VBN VCASN VSSA

* Build the source and cascode from 64 fingers of the fine unit's geometry, so the kit's
* width-dependent corner shift of threshold stays equal to the unit's. One wide device of the
* same area drifts 8% to 19% from 64 units across the corners.
XS Y VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=6.5 as=0.70 ad=0.70 ps=5.38 pd=5.38 m=64 mult=64
XC CS VCASN Y VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26 m=64 mult=64

* switch pair, 1 V of gate drive keeps the common source at 0.6 V at ss_cold
XSP OUTP DP CS VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XSN OUTN DN CS VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

.ends msb_cell

.subckt msb_core OUTP OUTN DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 VBN VCASN VSSA

* Place the cells in a row, positions 0 to 14 from the left. Thermometer line T[i] turns on
* the cell at position 7, 8, 6, 9, 5, 10, 4, 11, 3, 12, 2, 13, 1, 14, 0 for i = 0 to 14, so
* every code grows from the centre outward and a linear gradient stays near its centroid.
XM0 OUTP OUTN DP14 DN14 VBN VCASN VSSA msb_cell
XM1 OUTP OUTN DP12 DN12 VBN VCASN VSSA msb_cell
XM2 OUTP OUTN DP10 DN10 VBN VCASN VSSA msb_cell
XM3 OUTP OUTN DP8 DN8 VBN VCASN VSSA msb_cell
XM4 OUTP OUTN DP6 DN6 VBN VCASN VSSA msb_cell
XM5 OUTP OUTN DP4 DN4 VBN VCASN VSSA msb_cell
XM6 OUTP OUTN DP2 DN2 VBN VCASN VSSA msb_cell
XM7 OUTP OUTN DP0 DN0 VBN VCASN VSSA msb_cell
XM8 OUTP OUTN DP1 DN1 VBN VCASN VSSA msb_cell
XM9 OUTP OUTN DP3 DN3 VBN VCASN VSSA msb_cell
XM10 OUTP OUTN DP5 DN5 VBN VCASN VSSA msb_cell
XM11 OUTP OUTN DP7 DN7 VBN VCASN VSSA msb_cell
XM12 OUTP OUTN DP9 DN9 VBN VCASN VSSA msb_cell
XM13 OUTP OUTN DP11 DN11 VBN VCASN VSSA msb_cell
XM14 OUTP OUTN DP13 DN13 VBN VCASN VSSA msb_cell

.ends msb_core
