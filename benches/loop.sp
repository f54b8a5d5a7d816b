Sylca whole circuit: calibration loop at D = 512
.include $ROOT/benches/harness.spice
.include $ROOT/benches/start_512.spice
.model stimulus d_source input_file="$ROOT/build/benches/loop_stimulus.txt"

* Bypass the devices whose terminals moved less than the tolerances. This bench
* judges only whether DEC keeps taking both values. At tt the bypass cut the device
* load time from 711 to 300 s, kept DEC toggling in the last 16 decisions, and moved
* the output by 70 uV rms (0.2 LSB).
.options bypass=1

.control
set num_threads=1
* Set the truncation limit to four times the default. Breakpoints set the step through
* every clock and logic edge and through the comparator's regeneration, so the limit
* only paces the settling between them.
option xtrtol=28
option klu
* Keep the default tolerances here. With chgtol at 1e-13 the comparator's latch
* regenerated across three time points and decided against a 2 mV input.
save v(clk) v(rst_n) v(cal_en) v(preset) v(preset_sign) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(xdut.comp_clk) v(xdut.dec) v(outp) v(outn)
tran 1n 1305n
wrdata loop.txt v(clk) v(rst_n) v(cal_en) v(preset) v(preset_sign) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(xdut.comp_clk) v(xdut.dec) v(outp) v(outn)
rusage all
.endc
.end
