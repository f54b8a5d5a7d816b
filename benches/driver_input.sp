Switch driver inputs from the logic's output latch
.include $ROOT/circuits/switch_driver.spice
.include $ROOT/benches/logic_delays.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* clock through 50 ohm with 100 ps edges, rising at 5 ns and every 5 ns after
VCLK clk_source 0 pulse(0 {vddd} 4.95n 100p 100p 2.4n 5n)
RCLK clk_source clk 50

* Present each bit in the half period before the edge that must take it
* The early lines change 0.1 ns after CLK falls, as soon as the latch opens. The late lines
* change so that the latch's output crosses half the swing at the routed output delay; the
* lead is the latch's own delay from D to Q into the T14 wire at that corner.
.param latch_lead = {vddd < 1.71 ? 0.82n : vddd > 1.89 ? 0.38n : 0.48n}
.param early = 2.6n
.param late = {logic_output_delay - latch_lead}
.param bit_period = 5n
.param pattern_end = 80n
VEARLY early_d 0 pwl(0 0 10n 0 10.05n {vddd} 15n {vddd} 15.05n 0 25n 0 25.05n {vddd}
+ 40n {vddd} 40.05n 0 45n 0 45.05n {vddd} 50n {vddd} 50.05n 0 55n 0 55.05n {vddd}
+ 65n {vddd} 65.05n 0 {pattern_end} 0) td={early}
VLATE late_d 0 pwl(0 0 10n 0 10.05n {vddd} 15n {vddd} 15.05n 0 25n 0 25.05n {vddd}
+ 40n {vddd} 40.05n 0 45n 0 45.05n {vddd} 50n {vddd} 50.05n 0 55n 0 55.05n {vddd}
+ 65n {vddd} 65.05n 0 {pattern_end} 0) td={late}

* output latches, open while CLK is low
XLT0E early_d clk vddd 0 0 vddd vddd t0e sky130_fd_sc_hd__dlrtn_1
XLT0L late_d clk vddd 0 0 vddd vddd t0l sky130_fd_sc_hd__dlrtn_1
XLT14E early_d clk vddd 0 0 vddd vddd t14e sky130_fd_sc_hd__dlrtn_1
XLT14L late_d clk vddd 0 0 vddd vddd t14l sky130_fd_sc_hd__dlrtn_1

* T0 and T14 wires of the array, the shortest and the longest
RWT0E t0e t0ew 44.6
CWT0EA t0e 0 2.5f
CWT0EB t0ew 0 2.5f
RWT0L t0l t0lw 44.6
CWT0LA t0l 0 2.5f
CWT0LB t0lw 0 2.5f
RWT14E t14e t14ew 232
CWT14EA t14e 0 13f
CWT14EB t14ew 0 13f
RWT14L t14l t14lw 232
CWT14LA t14l 0 13f
CWT14LB t14lw 0 13f

* drivers, each with 16 fF of switch gate and wire on either output
XT0E t0ew clk dpt0e dnt0e vdda 0 switch_driver
XT0L t0lw clk dpt0l dnt0l vdda 0 switch_driver
XT14E t14ew clk dpt14e dnt14e vdda 0 switch_driver
XT14L t14lw clk dpt14l dnt14l vdda 0 switch_driver
CDPT0E dpt0e 0 16f
CDNT0E dnt0e 0 16f
CDPT0L dpt0l 0 16f
CDNT0L dnt0l 0 16f
CDPT14E dpt14e 0 16f
CDNT14E dnt14e 0 16f
CDPT14L dpt14l 0 16f
CDNT14L dnt14l 0 16f

.options reltol=1e-4
.control
set num_threads=1
save v(clk) v(t0l) v(t14l) v(dpt0e) v(dnt0e) v(dpt0l) v(dnt0l) v(dpt14e) v(dnt14e) v(dpt14l) v(dnt14l)
+ v(xt14l.qp) v(xt14l.qn) v(xt14l.ckb) v(xt0l.qp) v(xt0l.qn) v(xt0l.ckb)
tran 5p 85n 0 20p
wrdata driver_input.txt v(clk) v(t0l) v(t14l) v(dpt0e) v(dnt0e) v(dpt0l) v(dnt0l) v(dpt14e) v(dnt14e)
+ v(dpt14l) v(dnt14l) v(xt0l.qp) v(xt0l.qn) v(xt0l.ckb) v(xt14l.qp) v(xt14l.qn) v(xt14l.ckb)
echo "driver_input: transient done"
.endc
.end
