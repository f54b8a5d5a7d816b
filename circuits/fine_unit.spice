* Fine current unit

.subckt fine_unit X VBN VCASN VSSA
* 15.6 um2 of gate for 0.64% current sigma at ss_cold; L = 6.5 sets 3.9 uA at VBN
XS Y VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=6.5 as=0.70 ad=0.70 ps=5.38 pd=5.38
* short cascode, overdrive about 0.13 V to save headroom for the switch
XC X VCASN Y VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends fine_unit
