Sylca matching of units, cells, loads and string

* Every figure comes from one operating point, since a run's cost is the model load.
* Each block's outputs reach a load through a 0 V ammeter, and the switch gates are tied
* to the rails that the drivers give them for a static code.

* supply
VDDA vdda 0 {vdd}

* reference current, 1 Mohm at the source
IIREF 0 iref 62.5u
RIREF iref 0 1meg

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

Xbias iref vbn vcasn pd vdda 0 bias

* MSB core under test, T[0] cell to OUTP alone, the other fourteen to OUTN
* Each cell's source is one instance with m=64, so its 64 fingers share one mismatch draw.
* The kit divides that draw by sqrt(mult), which gives the cell the spread of 64 separate
* units as long as mult=64 stays on the instance.
XCORE core_p core_n vdda 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vbn vcasn 0 msb_core
VCOREP out_p core_p 0
VCOREN out_n core_n 0

* fine section, bit 0 alone on one ammeter
XFINE fine_p fine_n vdda 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vbn vcasn 0 fine_dac
VFINEP out_p fine_p 0
VFINEN out_p fine_n 0

* Sixteen separate units, each through a copy of the bit-0 switch
* A run's spread over these is the unit's sigma, because one run holds a single sample.
XU0 unit_tail0 vbn vcasn 0 fine_unit
XSU0 unit_drain0 vdda unit_tail0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU0 out_p unit_drain0 0
XU1 unit_tail1 vbn vcasn 0 fine_unit
XSU1 unit_drain1 vdda unit_tail1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU1 out_p unit_drain1 0
XU2 unit_tail2 vbn vcasn 0 fine_unit
XSU2 unit_drain2 vdda unit_tail2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU2 out_p unit_drain2 0
XU3 unit_tail3 vbn vcasn 0 fine_unit
XSU3 unit_drain3 vdda unit_tail3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU3 out_p unit_drain3 0
XU4 unit_tail4 vbn vcasn 0 fine_unit
XSU4 unit_drain4 vdda unit_tail4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU4 out_p unit_drain4 0
XU5 unit_tail5 vbn vcasn 0 fine_unit
XSU5 unit_drain5 vdda unit_tail5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU5 out_p unit_drain5 0
XU6 unit_tail6 vbn vcasn 0 fine_unit
XSU6 unit_drain6 vdda unit_tail6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU6 out_p unit_drain6 0
XU7 unit_tail7 vbn vcasn 0 fine_unit
XSU7 unit_drain7 vdda unit_tail7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU7 out_p unit_drain7 0
XU8 unit_tail8 vbn vcasn 0 fine_unit
XSU8 unit_drain8 vdda unit_tail8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU8 out_p unit_drain8 0
XU9 unit_tail9 vbn vcasn 0 fine_unit
XSU9 unit_drain9 vdda unit_tail9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU9 out_p unit_drain9 0
XU10 unit_tail10 vbn vcasn 0 fine_unit
XSU10 unit_drain10 vdda unit_tail10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU10 out_p unit_drain10 0
XU11 unit_tail11 vbn vcasn 0 fine_unit
XSU11 unit_drain11 vdda unit_tail11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU11 out_p unit_drain11 0
XU12 unit_tail12 vbn vcasn 0 fine_unit
XSU12 unit_drain12 vdda unit_tail12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU12 out_p unit_drain12 0
XU13 unit_tail13 vbn vcasn 0 fine_unit
XSU13 unit_drain13 vdda unit_tail13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU13 out_p unit_drain13 0
XU14 unit_tail14 vbn vcasn 0 fine_unit
XSU14 unit_drain14 vdda unit_tail14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU14 out_p unit_drain14 0
XU15 unit_tail15 vbn vcasn 0 fine_unit
XSU15 unit_drain15 vdda unit_tail15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
VU15 out_p unit_drain15 0

* Steer five cells of a second core to OUTP, so that OUTP sits near VDDA - 0.1 V
XFILL fill_p fill_n vdda vdda vdda vdda vdda 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ vbn vcasn 0 msb_core
VFILLP out_p fill_p 0

* loads under test, and a second pair for the filler's other side
XLOADS load_p load_n vdda loads
VLOADP load_p out_p 0
VLOADN load_n out_n 0
XSPARE fill_n spare vdda loads

* String at A = 63, so VREFP is tap 1 and VREFN tap 63. The sample-and-hold draws no
* DC current, so the taps are read open. The segments are read across the string's
* inner taps, xref.tap0 to xref.tap64.
VSTRING vdda string_top 0
Xref vdda vdda vdda vdda vdda vdda vrefp vrefn vbn vcasn pd string_top 0 ref_dac

.control
set num_threads=1
set numdgt=10
op

* currents
let unit_ua = i(vfinep) * 1e6
let fine_ua = (i(vfinep) + i(vfinen)) * 1e6
let fine_mean_ua = fine_ua / 127
let cell_ua = i(vcorep) * 1e6
let msb_ua = (i(vcorep) + i(vcoren)) * 1e6
let replica_ua = i(vstring) * 1e6

* ratios
let cell_ratio = cell_ua / (64 * fine_mean_ua)
let replica_ratio = replica_ua / (16 * fine_mean_ua)

* resistances
let load_p_ohm = (v(vdda) - v(load_p)) / i(vloadp)
let load_n_ohm = (v(vdda) - v(load_n)) / i(vloadn)
let segment_ohm = (v(xref.tap0) - v(xref.tap1)) / i(vstring)

* terminal voltages
let out_p_drop_mv = (v(vdda) - v(out_p)) * 1e3
let out_n_drop_mv = (v(vdda) - v(out_n)) * 1e3

print unit_ua fine_mean_ua cell_ua msb_ua replica_ua
print cell_ratio replica_ratio
print load_p_ohm load_n_ohm segment_ohm
print out_p_drop_mv out_n_drop_mv

* hand the raw figures to the post script
print unit_ua fine_mean_ua cell_ua msb_ua replica_ua load_p_ohm load_n_ohm > mismatch.txt
print i(vu0) i(vu1) i(vu2) i(vu3) i(vu4) i(vu5) i(vu6) i(vu7) i(vu8) i(vu9) i(vu10) i(vu11) i(vu12) i(vu13) i(vu14) i(vu15) >> mismatch.txt
print v(xref.tap0) v(xref.tap1) v(xref.tap2) v(xref.tap3) v(xref.tap4) v(xref.tap5) v(xref.tap6) v(xref.tap7) v(xref.tap8) >> mismatch.txt
print v(xref.tap9) v(xref.tap10) v(xref.tap11) v(xref.tap12) v(xref.tap13) v(xref.tap14) v(xref.tap15) v(xref.tap16) >> mismatch.txt
print v(xref.tap17) v(xref.tap18) v(xref.tap19) v(xref.tap20) v(xref.tap21) v(xref.tap22) v(xref.tap23) v(xref.tap24) >> mismatch.txt
print v(xref.tap25) v(xref.tap26) v(xref.tap27) v(xref.tap28) v(xref.tap29) v(xref.tap30) v(xref.tap31) v(xref.tap32) >> mismatch.txt
print v(xref.tap33) v(xref.tap34) v(xref.tap35) v(xref.tap36) v(xref.tap37) v(xref.tap38) v(xref.tap39) v(xref.tap40) >> mismatch.txt
print v(xref.tap41) v(xref.tap42) v(xref.tap43) v(xref.tap44) v(xref.tap45) v(xref.tap46) v(xref.tap47) v(xref.tap48) >> mismatch.txt
print v(xref.tap49) v(xref.tap50) v(xref.tap51) v(xref.tap52) v(xref.tap53) v(xref.tap54) v(xref.tap55) v(xref.tap56) >> mismatch.txt
print v(xref.tap57) v(xref.tap58) v(xref.tap59) v(xref.tap60) v(xref.tap61) v(xref.tap62) v(xref.tap63) v(xref.tap64) >> mismatch.txt
rusage all
.endc

.end
