Sylca analog power-down current
.include $ROOT/circuits/array.spice
.include $ROOT/circuits/sylca.spice

Xdut iref pd clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ f0 f1 f2 f3 f4 f5 f6 sample comp_clk a0 a1 a2 a3 a4 a5 dec outp outn vdda 0 sylca

* Supplies
VDDA vdda 0 {vdd}

* Reference current from its own bench supply, so it is not counted
VREFSUP iref_supply 0 3.3
IIREF iref_supply iref 62.5u
RIREF iref_supply iref 10meg
CIREF iref 0 1p

* External load, 1 pF a side
COUTP outp 0 1p
COUTN outn 0 1p

* Power-down, clock held low, logic outputs static and low
VPD pd_source 0 {vddd}
RPD pd_source pd 50
RCLK clk 0 50
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
Rt6 t6 0 1k
Rt7 t7 0 1k
Rt8 t8 0 1k
Rt9 t9 0 1k
Rt10 t10 0 1k
Rt11 t11 0 1k
Rt12 t12 0 1k
Rt13 t13 0 1k
Rt14 t14 0 1k
Rf0 f0 0 1k
Rf1 f1 0 1k
Rf2 f2 0 1k
Rf3 f3 0 1k
Rf4 f4 0 1k
Rf5 f5 0 1k
Rf6 f6 0 1k
Rsample sample 0 1k
Rcomp_clk comp_clk 0 1k
Ra0 a0 0 1k
Ra1 a1 0 1k
Ra2 a2 0 1k
Ra3 a3 0 1k
Ra4 a4 0 1k
Ra5 a5 0 1k

* Hold every driver's slave latch and the comparator's set-reset latch in a settled
* state through the operating point. A latch left balanced there draws crowbar
* current, and at ss corners the comparator's took a microsecond to resolve and read
* as 10 uA in the averaging window.
.ic v(xdut.xsense.xcomp.hold)=0 v(xdut.xsense.xcomp.holdb)=1.6
.ic v(xdut.xarray.xdt0.sp)=0 v(xdut.xarray.xdt0.sn)=1.6
.ic v(xdut.xarray.xdt1.sp)=0 v(xdut.xarray.xdt1.sn)=1.6
.ic v(xdut.xarray.xdt2.sp)=0 v(xdut.xarray.xdt2.sn)=1.6
.ic v(xdut.xarray.xdt3.sp)=0 v(xdut.xarray.xdt3.sn)=1.6
.ic v(xdut.xarray.xdt4.sp)=0 v(xdut.xarray.xdt4.sn)=1.6
.ic v(xdut.xarray.xdt5.sp)=0 v(xdut.xarray.xdt5.sn)=1.6
.ic v(xdut.xarray.xdt6.sp)=0 v(xdut.xarray.xdt6.sn)=1.6
.ic v(xdut.xarray.xdt7.sp)=0 v(xdut.xarray.xdt7.sn)=1.6
.ic v(xdut.xarray.xdt8.sp)=0 v(xdut.xarray.xdt8.sn)=1.6
.ic v(xdut.xarray.xdt9.sp)=0 v(xdut.xarray.xdt9.sn)=1.6
.ic v(xdut.xarray.xdt10.sp)=0 v(xdut.xarray.xdt10.sn)=1.6
.ic v(xdut.xarray.xdt11.sp)=0 v(xdut.xarray.xdt11.sn)=1.6
.ic v(xdut.xarray.xdt12.sp)=0 v(xdut.xarray.xdt12.sn)=1.6
.ic v(xdut.xarray.xdt13.sp)=0 v(xdut.xarray.xdt13.sn)=1.6
.ic v(xdut.xarray.xdt14.sp)=0 v(xdut.xarray.xdt14.sn)=1.6
.ic v(xdut.xarray.xdf0.sp)=0 v(xdut.xarray.xdf0.sn)=1.6
.ic v(xdut.xarray.xdf1.sp)=0 v(xdut.xarray.xdf1.sn)=1.6
.ic v(xdut.xarray.xdf2.sp)=0 v(xdut.xarray.xdf2.sn)=1.6
.ic v(xdut.xarray.xdf3.sp)=0 v(xdut.xarray.xdf3.sn)=1.6
.ic v(xdut.xarray.xdf4.sp)=0 v(xdut.xarray.xdf4.sn)=1.6
.ic v(xdut.xarray.xdf5.sp)=0 v(xdut.xarray.xdf5.sn)=1.6
.ic v(xdut.xarray.xdf6.sp)=0 v(xdut.xarray.xdf6.sn)=1.6

.control
set num_threads=1
save i(VDDA) v(iref)
tran 1n 2u
wrdata pd.txt i(VDDA) v(iref)
.endc
.end
