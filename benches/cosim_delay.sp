Co-simulation output delays
.include $ROOT/benches/cal_logic_cosim.spice

Vddd VDDD 0 {vddd}
Vssd VSSD 0 0

* Clock, reset and controls through 50 ohm, with the edges of the whole-circuit harness
Vclk clk_source 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
Rclk clk_source CLK 50
Vrst rst_source 0 pwl(0 0 12.5n 0 12.55n {vddd})
Rrst rst_source RST_N 50
Rpd PD 0 50
Rcal CAL_EN 0 50
Rdec DEC 0 50
Rpreset PRESET 0 50
Rsign PRESET_SIGN 0 50

* Code 512, then 1023 from 50 ns and 0 from 75 ns
Vlow low_source 0 pwl(0 0 50n 0 50.05n {vddd} 75n {vddd} 75.05n 0)
Vhigh high_source 0 pwl(0 {vddd} 75n {vddd} 75.05n 0)
Rd0 low_source D0 50
Rd1 low_source D1 50
Rd2 low_source D2 50
Rd3 low_source D3 50
Rd4 low_source D4 50
Rd5 low_source D5 50
Rd6 low_source D6 50
Rd7 low_source D7 50
Rd8 low_source D8 50
Rd9 high_source D9 50

Xlogic CLK RST_N PD CAL_EN DEC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 F0 F1 F2 F3 F4 F5 F6
+ SAMPLE COMP_CLK A0 A1 A2 A3 A4 A5 PRESET PRESET_SIGN VDDD VSSD cal_logic_cosim

* Load each output like the 10 fF of the run that set the hand-over time
Ct14 T14 0 10f
Cf0 F0 0 10f
Csample SAMPLE 0 10f
Ccomp COMP_CLK 0 10f
Ca5 A5 0 10f

* Print the delays that the deck chose, after the transient
.meas tran expected_output param='logic_output_delay'
.meas tran expected_address param='logic_address_delay'
.meas tran expected_strobe param='logic_strobe_delay'
.meas tran expected_sample param='logic_sample_delay'

.control
set num_threads=1
save v(vddd) v(clk) v(t14) v(f0) v(sample) v(comp_clk) v(a5) v(xlogic.guard_mark1) v(xlogic.guard_mark10)
tran 10p 100n

* Read the logic threshold
meas tran supply find v(vddd) at=50n
let half = supply / 2

* Time T14 and F0 from the edge at 62.5 ns, which shows code 1023, and the one at 87.5 ns,
* which shows code 0
meas tran clock_edge when v(clk)=half rise=13
meas tran clock_edge_low when v(clk)=half rise=18
meas tran t14_rise when v(t14)=half rise=1
meas tran f0_rise when v(f0)=half rise=1
meas tran t14_fall when v(t14)=half fall=1
meas tran f0_fall when v(f0)=half fall=1
let t14_ns = (t14_rise - clock_edge) * 1e9
let f0_ns = (f0_rise - clock_edge) * 1e9
let t14_fall_ns = (t14_fall - clock_edge_low) * 1e9
let f0_fall_ns = (f0_fall - clock_edge_low) * 1e9

* Time SAMPLE's edges and the rises of COMP_CLK and A5 from the edges before them
* The source's edges cross half the swing 25 ps after 2.5 ns and every 5 ns after.
meas tran sample_rise when v(sample)=half rise=1
meas tran sample_fall when v(sample)=half fall=1
meas tran comp_rise when v(comp_clk)=half rise=1
meas tran comp_fall when v(comp_clk)=half fall=1
meas tran a5_rise when v(a5)=half rise=1
let sample_rise_ns = (sample_rise - floor((sample_rise - 2.5n) / 5n) * 5n - 2.525n) * 1e9
let sample_fall_ns = (sample_fall - floor((sample_fall - 2.5n) / 5n) * 5n - 2.525n) * 1e9
let comp_ns = (comp_rise - floor((comp_rise - 2.5n) / 5n) * 5n - 2.525n) * 1e9
let comp_fall_ns = (comp_fall - floor((comp_fall - 2.5n) / 5n) * 5n - 2.525n) * 1e9
let a5_ns = (a5_rise - floor((a5_rise - 2.5n) / 5n) * 5n - 2.525n) * 1e9

* Time the first and last breakpoint guards from COMP_CLK's rise; their marks swing
* 0 to 1 V with 100 ps edges, so each crosses 0.5 V 50 ps after its breakpoint
meas tran guard1_rise when v(xlogic.guard_mark1)=0.5 rise=1
meas tran guard10_rise when v(xlogic.guard_mark10)=0.5 rise=1
let guard1_ns = (guard1_rise - 50p - comp_rise) * 1e9
let guard10_ns = (guard10_rise - 50p - comp_rise) * 1e9

echo "cosim_delay: transient done"
echo "t14_delay_ns = $&t14_ns"
echo "f0_delay_ns = $&f0_ns"
echo "t14_fall_delay_ns = $&t14_fall_ns"
echo "f0_fall_delay_ns = $&f0_fall_ns"
echo "comp_clk_delay_ns = $&comp_ns"
echo "comp_clk_fall_delay_ns = $&comp_fall_ns"
echo "a5_delay_ns = $&a5_ns"
echo "sample_rise_delay_ns = $&sample_rise_ns"
echo "sample_fall_delay_ns = $&sample_fall_ns"
echo "guard1_after_strobe_ns = $&guard1_ns"
echo "guard10_after_strobe_ns = $&guard10_ns"
.endc
.end
