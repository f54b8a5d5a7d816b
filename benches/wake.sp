Sylca wake-up from power-down at code 1023
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/sylca.spice
.include $ROOT/benches/logic_delays.spice

Xdut iref pd clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ f0 f1 f2 f3 f4 f5 f6 sample comp_clk a0 a1 a2 a3 a4 a5 dec outp outn vdda 0 sylca

* Supplies
VDDA vdda 0 {vdd}

* Reference current from its own bench supply, 10 Mohm and 1 pF at the pin
VREFSUP iref_supply 0 3.3
IIREF iref_supply iref 62.5u
RIREF iref_supply iref 10meg
CIREF iref 0 1p

* External load, 1 pF a side
COUTP outp 0 1p
COUTN outn 0 1p

* PD falls at 10 ns and the clock starts with it
VPD pd_source 0 pwl(0 {vddd} 9.95n {vddd} 10n 0)
RPD pd_source pd 50
VCLK clk_source 0 pulse(0 {vddd} 10n 50p 50p 2.45n 5n)
RCLK clk_source clk 50

* Logic outputs at code 1023 after a reset: T all high, F = 95
* The logic's clock gate opens two edges after PD falls, and SAMPLE and
* REF_A = 63 follow three edges later, each at its routed delay after the edge
* at 30.025 ns, SAMPLE once in four periods.
VHIGH high 0 {vddd}
VLOW low 0 0
Rt0 high t0 1k
Rt1 high t1 1k
Rt2 high t2 1k
Rt3 high t3 1k
Rt4 high t4 1k
Rt5 high t5 1k
Rt6 high t6 1k
Rt7 high t7 1k
Rt8 high t8 1k
Rt9 high t9 1k
Rt10 high t10 1k
Rt11 high t11 1k
Rt12 high t12 1k
Rt13 high t13 1k
Rt14 high t14 1k
Rf0 high f0 1k
Rf1 high f1 1k
Rf2 high f2 1k
Rf3 high f3 1k
Rf4 high f4 1k
Rf5 low f5 1k
Rf6 high f6 1k
VSAMPLE sample_source 0 pulse(0 {vddd} {30.025n + logic_sample_delay - 50p} 100p 100p 4.9n 20n)
Rsample sample_source sample 1k
Rcomp_clk low comp_clk 1k
VADDRESS address 0 pwl(0 0 {30.025n + logic_address_delay - 50p} 0 {30.025n + logic_address_delay + 50p} {vddd})
Ra0 address a0 1k
Ra1 address a1 1k
Ra2 address a2 1k
Ra3 address a3 1k
Ra4 address a4 1k
Ra5 address a5 1k

* Start every driver's slave latch in the state of code 1023 (F5 low)
.nodeset v(xdut.xarray.xdt0.sp)=1.6 v(xdut.xarray.xdt0.sn)=0
.nodeset v(xdut.xarray.xdt1.sp)=1.6 v(xdut.xarray.xdt1.sn)=0
.nodeset v(xdut.xarray.xdt2.sp)=1.6 v(xdut.xarray.xdt2.sn)=0
.nodeset v(xdut.xarray.xdt3.sp)=1.6 v(xdut.xarray.xdt3.sn)=0
.nodeset v(xdut.xarray.xdt4.sp)=1.6 v(xdut.xarray.xdt4.sn)=0
.nodeset v(xdut.xarray.xdt5.sp)=1.6 v(xdut.xarray.xdt5.sn)=0
.nodeset v(xdut.xarray.xdt6.sp)=1.6 v(xdut.xarray.xdt6.sn)=0
.nodeset v(xdut.xarray.xdt7.sp)=1.6 v(xdut.xarray.xdt7.sn)=0
.nodeset v(xdut.xarray.xdt8.sp)=1.6 v(xdut.xarray.xdt8.sn)=0
.nodeset v(xdut.xarray.xdt9.sp)=1.6 v(xdut.xarray.xdt9.sn)=0
.nodeset v(xdut.xarray.xdt10.sp)=1.6 v(xdut.xarray.xdt10.sn)=0
.nodeset v(xdut.xarray.xdt11.sp)=1.6 v(xdut.xarray.xdt11.sn)=0
.nodeset v(xdut.xarray.xdt12.sp)=1.6 v(xdut.xarray.xdt12.sn)=0
.nodeset v(xdut.xarray.xdt13.sp)=1.6 v(xdut.xarray.xdt13.sn)=0
.nodeset v(xdut.xarray.xdt14.sp)=1.6 v(xdut.xarray.xdt14.sn)=0
.nodeset v(xdut.xarray.xdf0.sp)=1.6 v(xdut.xarray.xdf0.sn)=0
.nodeset v(xdut.xarray.xdf1.sp)=1.6 v(xdut.xarray.xdf1.sn)=0
.nodeset v(xdut.xarray.xdf2.sp)=1.6 v(xdut.xarray.xdf2.sn)=0
.nodeset v(xdut.xarray.xdf3.sp)=1.6 v(xdut.xarray.xdf3.sn)=0
.nodeset v(xdut.xarray.xdf4.sp)=1.6 v(xdut.xarray.xdf4.sn)=0
.nodeset v(xdut.xarray.xdf5.sp)=0 v(xdut.xarray.xdf5.sn)=1.6
.nodeset v(xdut.xarray.xdf6.sp)=1.6 v(xdut.xarray.xdf6.sn)=0

.control
set num_threads=1
option klu
* Set the truncation limit to four times the default. The pulse sources' corners set
* the step through every edge, so the limit only paces the settling between them.
option trtol=28
* Loosen the absolute tolerances, which cuts a third of the time points
option abstol=1e-10 vntol=1e-5 chgtol=1e-13
save v(outp) v(outn) v(iref) v(clk)
tran 100p 850n 0 500p
wrdata wake.txt v(outp) v(outn) v(iref) v(clk)
rusage all
.endc
.end
