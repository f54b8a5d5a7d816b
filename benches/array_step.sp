Sylca array full-scale step
.include $ROOT/circuits/array.spice

Xbias iref vbn vcasn pd vdda 0 bias
Xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 f0 f1 f2 f3 f4 f5 f6 clk pd outp outn vbn vcasn vdda 0 array
Xloads outp outn vdda loads

* supply
VDDA vdda 0 {vdd}

* reference current, 1 Mohm and 0.5 pF at the source
IIREF 0 iref 62.5u
RIREF iref 0 1meg
CIREF iref 0 0.5p

* external load, 1 pF a side
COUTP outp 0 1p
COUTN outn 0 1p

* clock through 50 ohm with 50 ps edges, rising at 5 ns and every 5 ns after
VCLK clk_source 0 pulse(0 {vddd} 4.975n 50p 50p 2.45n 5n)
RCLK clk_source clk 50

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

* Step the register outputs from code 0 to 1023 at 20.5 ns, so the drivers latch it on the edge at 25 ns.
* F steps from 32 to 95, so F5 falls while every other line rises.
VUP up 0 pwl(0 0 20.45n 0 20.55n {vddd})
VDOWN down 0 pwl(0 {vddd} 20.45n {vddd} 20.55n 0)
RT0 up t0 200
RT1 up t1 200
RT2 up t2 200
RT3 up t3 200
RT4 up t4 200
RT5 up t5 200
RT6 up t6 200
RT7 up t7 200
RT8 up t8 200
RT9 up t9 200
RT10 up t10 200
RT11 up t11 200
RT12 up t12 200
RT13 up t13 200
RT14 up t14 200
RF0 up f0 200
RF1 up f1 200
RF2 up f2 200
RF3 up f3 200
RF4 up f4 200
RF5 down f5 200
RF6 up f6 200

* Start every driver's slave latch in the state of code 0. Without this the operating point can
* leave a latch balanced with both switches off, and the cells' first turn-on then kicks VBN
* by about 0.1 V, which takes microseconds to recover. .ic holds the nodes through the whole
* operating point, where a .nodeset was lost in gmin stepping with the extracted core.
.ic v(xarray.xdt0.sp)=0 v(xarray.xdt0.sn)=1.6
.ic v(xarray.xdt1.sp)=0 v(xarray.xdt1.sn)=1.6
.ic v(xarray.xdt2.sp)=0 v(xarray.xdt2.sn)=1.6
.ic v(xarray.xdt3.sp)=0 v(xarray.xdt3.sn)=1.6
.ic v(xarray.xdt4.sp)=0 v(xarray.xdt4.sn)=1.6
.ic v(xarray.xdt5.sp)=0 v(xarray.xdt5.sn)=1.6
.ic v(xarray.xdt6.sp)=0 v(xarray.xdt6.sn)=1.6
.ic v(xarray.xdt7.sp)=0 v(xarray.xdt7.sn)=1.6
.ic v(xarray.xdt8.sp)=0 v(xarray.xdt8.sn)=1.6
.ic v(xarray.xdt9.sp)=0 v(xarray.xdt9.sn)=1.6
.ic v(xarray.xdt10.sp)=0 v(xarray.xdt10.sn)=1.6
.ic v(xarray.xdt11.sp)=0 v(xarray.xdt11.sn)=1.6
.ic v(xarray.xdt12.sp)=0 v(xarray.xdt12.sn)=1.6
.ic v(xarray.xdt13.sp)=0 v(xarray.xdt13.sn)=1.6
.ic v(xarray.xdt14.sp)=0 v(xarray.xdt14.sn)=1.6
.ic v(xarray.xdf0.sp)=0 v(xarray.xdf0.sn)=1.6
.ic v(xarray.xdf1.sp)=0 v(xarray.xdf1.sn)=1.6
.ic v(xarray.xdf2.sp)=0 v(xarray.xdf2.sn)=1.6
.ic v(xarray.xdf3.sp)=0 v(xarray.xdf3.sn)=1.6
.ic v(xarray.xdf4.sp)=0 v(xarray.xdf4.sn)=1.6
.ic v(xarray.xdf5.sp)=1.6 v(xarray.xdf5.sn)=0
.ic v(xarray.xdf6.sp)=0 v(xarray.xdf6.sn)=1.6

.options reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(clk)
* Cap the step at 25 ps, which gave the same settling time as 5 ps within 1 ps
tran 5p 60n 0 25p
wrdata array_step.txt v(clk) v(outp,outn)
.endc
.end
