Sylca MSB core full-scale step
.include $ROOT/circuits/fine_unit.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/loads.spice

Xbias iref vbn vcasn pd vdda 0 bias
Xcore outp outn dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 vbn vcasn 0 msb_core
Xloads outp outn vdda loads

* supply
VDDA vdda 0 {vdd}

* reference current, 1 Mohm and 0.5 pF at the source
IIREF 0 iref 62.5u
RIREF iref 0 1meg
CIREF iref 0 0.5p

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

* external load, 1 pF a side
COUTP outp 0 1p
COUTN outn 0 1p

* Step every cell from OUTN to OUTP at 2 ns with 100 ps edges through 1.5 kohm, the output
* resistance of the drivers' last stage. DP leads DN by 40 ps, so the gates cross near 70% of
* the supply and one switch of each pair always conducts.
VUP up 0 pwl(0 0 2n 0 2.1n {vdd})
VDOWN down 0 pwl(0 {vdd} 2.04n {vdd} 2.14n 0)
RDP0 up dp0 1.5k
RDP1 up dp1 1.5k
RDP2 up dp2 1.5k
RDP3 up dp3 1.5k
RDP4 up dp4 1.5k
RDP5 up dp5 1.5k
RDP6 up dp6 1.5k
RDP7 up dp7 1.5k
RDP8 up dp8 1.5k
RDP9 up dp9 1.5k
RDP10 up dp10 1.5k
RDP11 up dp11 1.5k
RDP12 up dp12 1.5k
RDP13 up dp13 1.5k
RDP14 up dp14 1.5k
RDN0 down dn0 1.5k
RDN1 down dn1 1.5k
RDN2 down dn2 1.5k
RDN3 down dn3 1.5k
RDN4 down dn4 1.5k
RDN5 down dn5 1.5k
RDN6 down dn6 1.5k
RDN7 down dn7 1.5k
RDN8 down dn8 1.5k
RDN9 down dn9 1.5k
RDN10 down dn10 1.5k
RDN11 down dn11 1.5k
RDN12 down dn12 1.5k
RDN13 down dn13 1.5k
RDN14 down dn14 1.5k

.options reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(dp0) v(dn0) v(dp14) v(vbn) v(vcasn)
tran 5p 12n
wrdata core_step.txt v(dp0) v(dn0) v(outp,outn)
rusage all
.endc
.end
