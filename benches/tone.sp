Sylca whole circuit: 17/128 fs tone
.include $ROOT/benches/harness.spice
.model stimulus d_source input_file="$ROOT/build/benches/tone_stimulus.txt"

* Start every driver's slave latch in the state of code 0 (F = 32). Without this the
* operating point can leave latches balanced with both switches off, and the cells'
* first turn-on kicks VBN while the ramp or the idle phase is already running. .ic holds
* the nodes through the whole operating point, where a .nodeset was lost in gmin stepping.
.ic v(xdut.xanalog.xarray.xdt0.sp)=0 v(xdut.xanalog.xarray.xdt0.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt1.sp)=0 v(xdut.xanalog.xarray.xdt1.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt2.sp)=0 v(xdut.xanalog.xarray.xdt2.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt3.sp)=0 v(xdut.xanalog.xarray.xdt3.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt4.sp)=0 v(xdut.xanalog.xarray.xdt4.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt5.sp)=0 v(xdut.xanalog.xarray.xdt5.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt6.sp)=0 v(xdut.xanalog.xarray.xdt6.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt7.sp)=0 v(xdut.xanalog.xarray.xdt7.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt8.sp)=0 v(xdut.xanalog.xarray.xdt8.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt9.sp)=0 v(xdut.xanalog.xarray.xdt9.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt10.sp)=0 v(xdut.xanalog.xarray.xdt10.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt11.sp)=0 v(xdut.xanalog.xarray.xdt11.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt12.sp)=0 v(xdut.xanalog.xarray.xdt12.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt13.sp)=0 v(xdut.xanalog.xarray.xdt13.sn)=1.6
.ic v(xdut.xanalog.xarray.xdt14.sp)=0 v(xdut.xanalog.xarray.xdt14.sn)=1.6
.ic v(xdut.xanalog.xarray.xdf0.sp)=0 v(xdut.xanalog.xarray.xdf0.sn)=1.6
.ic v(xdut.xanalog.xarray.xdf1.sp)=0 v(xdut.xanalog.xarray.xdf1.sn)=1.6
.ic v(xdut.xanalog.xarray.xdf2.sp)=0 v(xdut.xanalog.xarray.xdf2.sn)=1.6
.ic v(xdut.xanalog.xarray.xdf3.sp)=0 v(xdut.xanalog.xarray.xdf3.sn)=1.6
.ic v(xdut.xanalog.xarray.xdf4.sp)=0 v(xdut.xanalog.xarray.xdf4.sn)=1.6
.ic v(xdut.xanalog.xarray.xdf5.sp)=1.6 v(xdut.xanalog.xarray.xdf5.sn)=0
.ic v(xdut.xanalog.xarray.xdf6.sp)=0 v(xdut.xanalog.xarray.xdf6.sn)=1.6

.control
set num_threads=1
* Keep the truncation limit that the logic's event sources set (trtol = 1) and cap
* the step at 100 ps, as the array's tone does, with the default tolerances.
option klu
save v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(outp) v(outn)
tran 10p 715n 0 100p
wrdata tone.txt v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(outp,outn)
rusage all
.endc
.end
