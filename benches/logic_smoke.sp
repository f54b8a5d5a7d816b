Calibration logic smoke test
.include $ROOT/benches/cal_logic_cosim.spice

Vddd VDDD 0 {vddd}
Vssd VSSD 0 0

* Clock and controls through 50 ohm
Vclk clk_source 0 PULSE(0 {vddd} 0 100p 100p 2.4n 5n)
Rclk clk_source CLK 50
Vrst rst_source 0 PWL(0 0 12.45n 0 12.55n {vddd})
Rrst rst_source RST_N 50
Vpd pd_source 0 0
Rpd pd_source PD 50
Vcal cal_source 0 0
Rcal cal_source CAL_EN 50
Vdec dec_source 0 0
Rdec dec_source DEC 50
Rpreset PRESET 0 50
Rsign PRESET_SIGN 0 50

* Codes 512, then 1023 from 102.5 ns, then 513 from 202.5 ns
Vd0 d0_source 0 PWL(0 0 102.45n 0 102.55n {vddd})
Vd1 d1_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd2 d2_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd3 d3_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd4 d4_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd5 d5_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd6 d6_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd7 d7_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd8 d8_source 0 PWL(0 0 102.45n 0 102.55n {vddd} 202.45n {vddd} 202.55n 0)
Vd9 d9_source 0 {vddd}
Rd0 d0_source D0 50
Rd1 d1_source D1 50
Rd2 d2_source D2 50
Rd3 d3_source D3 50
Rd4 d4_source D4 50
Rd5 d5_source D5 50
Rd6 d6_source D6 50
Rd7 d7_source D7 50
Rd8 d8_source D8 50
Rd9 d9_source D9 50

Xlogic CLK RST_N PD CAL_EN DEC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 F0 F1 F2 F3 F4 F5 F6
+ SAMPLE COMP_CLK A0 A1 A2 A3 A4 A5 PRESET PRESET_SIGN VDDD VSSD cal_logic_cosim

* Load each output like a driver input
Ct14 T14 0 10f
Cf0 F0 0 10f
Cf6 F6 0 10f
Csample SAMPLE 0 10f
Ccomp COMP_CLK 0 10f

.control
set num_threads=1
save v(vddd) v(t0) v(t7) v(t8) v(t14) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)
+ v(sample) v(comp_clk) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
tran 10p 300n
echo "logic_smoke: transient done"

* Read the logic threshold
meas tran supply find v(vddd) at=50n
let half = supply / 2

* Decode F, T and REF_A in steady code 512 and code 1023
let f_512 = 0
let f_1023 = 0
let weight = 1
foreach bit f0 f1 f2 f3 f4 f5 f6
  meas tran early find v($bit) at=95n
  meas tran late find v($bit) at=195n
  let f_512 = f_512 + weight * (early gt half)
  let f_1023 = f_1023 + weight * (late gt half)
  let weight = weight * 2
end
let ref_512 = 0
let weight = 1
foreach bit a0 a1 a2 a3 a4 a5
  meas tran early find v($bit) at=95n
  let ref_512 = ref_512 + weight * (early gt half)
  let weight = weight * 2
end
meas tran t7_early find v(t7) at=95n
meas tran t8_early find v(t8) at=95n
meas tran t0_late find v(t0) at=195n
meas tran t14_late find v(t14) at=195n
let t_512 = (t7_early gt half) + (t8_early gt half)
let t_1023 = (t0_late gt half) + (t14_late gt half)

* Time the pipeline from the edge at 105 ns that takes code 1023
meas tran t14_rise when v(t14)=half rise=1 from=100n
let pipeline_clocks = floor((t14_rise - 105n) / 5n)
let clock_to_out_ns = (t14_rise - 105n - 2 * 5n) * 1e9

* Time SAMPLE and COMP_CLK
meas tran sample_first when v(sample)=half rise=1
meas tran sample_second when v(sample)=half rise=2
meas tran comp_first when v(comp_clk)=half rise=1
let sample_period_ns = (sample_second - sample_first) * 1e9
let comp_after_sample_ns = (comp_first - sample_first) * 1e9
let sample_after_code_clocks = floor((sample_first - 15n) / 5n)
meas tran comp_offgrid max v(comp_clk) from=240n to=300n

echo "smoke_f_at_512 = $&f_512"
echo "smoke_f_at_1023 = $&f_1023"
echo "smoke_ref_a_at_512 = $&ref_512"
echo "smoke_t7_t8_at_512 = $&t_512"
echo "smoke_t0_t14_at_1023 = $&t_1023"
echo "smoke_pipeline_clocks = $&pipeline_clocks"
echo "smoke_clock_to_out_ns = $&clock_to_out_ns"
echo "smoke_sample_after_code_clocks = $&sample_after_code_clocks"
echo "smoke_sample_period_ns = $&sample_period_ns"
echo "smoke_comp_after_sample_ns = $&comp_after_sample_ns"
echo "smoke_comp_clk_offgrid_v = $&comp_offgrid"
.endc
.end
