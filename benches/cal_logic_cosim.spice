* Calibration logic in co-simulation

* d_cosim hands a vector port to its node list most significant bit first,
* so the input list runs from PRESET_SIGN down to CLK and the output list from A5 down to T0.
* The bridges take ground as their reference and {vddd} as the logic swing.

* Routed output delays of the logic
.include $ROOT/benches/logic_delays.spice

* Output stage of the flow's output cells
* Each pin is driven by a copy of its cell's last inverter, so the pins have the cells' own
* drive at every corner (mult 1 for sky130_fd_sc_hd__dlrtn_1, 2 for SAMPLE's dfrtp_2, 4 for
* REF_A's dlrtn_4).
.subckt logic_output_inverter A Y VPWR VGND mult=1
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m={mult} as=0.29 ad=0.29 ps=2.58 pd=2.58
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m={mult} as=0.19 ad=0.19 ps=1.88 pd=1.88
.ends logic_output_inverter

.subckt cal_logic_cosim CLK RST_N PD CAL_EN DEC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 F0 F1 F2 F3 F4 F5 F6
+ SAMPLE COMP_CLK A0 A1 A2 A3 A4 A5 PRESET PRESET_SIGN VDDD VSSD

* Sense the inputs at half the logic supply
Ainputs [PRESET_SIGN PRESET D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DEC CAL_EN PD RST_N CLK]
+ [preset_sign_in preset_in d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in dec_in cal_en_in pd_in rst_n_in clk_in]
+ logic_input
.model logic_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* Run the logic in Icarus
* The output delay is 10 ps, not 1 ps. The analog step after each logic edge restarts
* at a tenth of the step before it, and after a 1 ps delay it restarted near 0.1 ps.
Alogic [preset_sign_in preset_in d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in dec_in cal_en_in pd_in rst_n_in clk_in]
+ [a5_out a4_out a3_out a2_out a1_out a0_out comp_clk_out sample_next_out
+ f6_out f5_out f4_out f3_out f2_out f1_out f0_out
+ t14_out t13_out t12_out t11_out t10_out t9_out t8_out t7_out t6_out t5_out t4_out t3_out t2_out t1_out t0_out]
+ logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sylca_cosim.vvp"] delay=10p

* Delay the outputs to their routed times
* Without these stages and with an ideal pin, the outputs crossed half the swing 1.545 ns
* after CLK did. The output inverters add their own lag, which benches/cosim_delay.sp
* measured at each corner into 10 fF, so each stage adds the rest.
Adelay_t0 t0_out t0_late output_stage
Adelay_t1 t1_out t1_late output_stage
Adelay_t2 t2_out t2_late output_stage
Adelay_t3 t3_out t3_late output_stage
Adelay_t4 t4_out t4_late output_stage
Adelay_t5 t5_out t5_late output_stage
Adelay_t6 t6_out t6_late output_stage
Adelay_t7 t7_out t7_late output_stage
Adelay_t8 t8_out t8_late output_stage
Adelay_t9 t9_out t9_late output_stage
Adelay_t10 t10_out t10_late output_stage
Adelay_t11 t11_out t11_late output_stage
Adelay_t12 t12_out t12_late output_stage
Adelay_t13 t13_out t13_late output_stage
Adelay_t14 t14_out t14_late output_stage
Adelay_f0 f0_out f0_late output_stage
Adelay_f1 f1_out f1_late output_stage
Adelay_f2 f2_out f2_late output_stage
Adelay_f3 f3_out f3_late output_stage
Adelay_f4 f4_out f4_late output_stage
Adelay_f5 f5_out f5_late output_stage
Adelay_f6 f6_out f6_late output_stage
Adelay_comp_clk comp_clk_out comp_clk_late strobe_stage
Adelay_a0 a0_out a0_late address_stage
Adelay_a1 a1_out a1_late address_stage
Adelay_a2 a2_out a2_late address_stage
Adelay_a3 a3_out a3_late address_stage
Adelay_a4 a4_out a4_late address_stage
Adelay_a5 a5_out a5_late address_stage
.param pin_rise_lag = {vddd < 1.71 ? 186p : vddd > 1.89 ? 85p : 105p}
.param pin_fall_lag = {vddd < 1.71 ? 66p : vddd > 1.89 ? 42p : 53p}
.model output_stage d_inverter rise_delay={logic_output_delay - 1.545n - pin_fall_lag}
+ fall_delay={logic_output_delay - 1.545n - pin_rise_lag} input_load=1f
.model address_stage d_inverter rise_delay={logic_address_delay - 1.545n - pin_fall_lag}
+ fall_delay={logic_address_delay - 1.545n - pin_rise_lag} input_load=1f
.model strobe_stage d_inverter rise_delay={logic_strobe_delay - 1.545n - pin_fall_lag}
+ fall_delay={logic_strobe_delay - 1.545n - pin_rise_lag} input_load=1f

* Register SAMPLE on CLK
* The stage stands for SAMPLE's flop. Its delay leaves out the 61 ps that the input
* bridge and half the output bridge's edge add, and the lag of SAMPLE's output inverter.
* The inverted output rises late by the difference of the inverter's lags, so that the
* pin falls on time.
Areset_invert rst_n_in reset_high reset_invert
.model reset_invert d_inverter rise_delay=1p fall_delay=1p input_load=1f
Asample sample_next_out clk_in NULL reset_high NULL sample_late sample_flop
.param sample_rise_lag = {vddd < 1.71 ? 187p : vddd > 1.89 ? 86p : 107p}
.param sample_fall_lag = {vddd < 1.71 ? 77p : vddd > 1.89 ? 53p : 64p}
.model sample_flop d_dff clk_delay={logic_sample_delay - 61p - sample_rise_lag} set_delay=1p
+ reset_delay={logic_sample_delay - 61p - sample_rise_lag} ic=0 data_load=1f clk_load=1f set_load=1f
+ reset_load=1f rise_delay={1p + sample_rise_lag - sample_fall_lag} fall_delay=1p

* Drive the pins through the output cells' last inverters
Aoutputs [t0_late t1_late t2_late t3_late t4_late t5_late t6_late t7_late t8_late t9_late t10_late t11_late t12_late t13_late t14_late
+ f0_late f1_late f2_late f3_late f4_late f5_late f6_late sample_late comp_clk_late a0_late a1_late a2_late a3_late a4_late a5_late]
+ [t0_drive t1_drive t2_drive t3_drive t4_drive t5_drive t6_drive t7_drive t8_drive t9_drive
+ t10_drive t11_drive t12_drive t13_drive t14_drive f0_drive f1_drive f2_drive f3_drive f4_drive f5_drive f6_drive
+ sample_drive comp_clk_drive a0_drive a1_drive a2_drive a3_drive a4_drive a5_drive]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

Xout_t0 t0_drive T0 VDDD VSSD logic_output_inverter
Xout_t1 t1_drive T1 VDDD VSSD logic_output_inverter
Xout_t2 t2_drive T2 VDDD VSSD logic_output_inverter
Xout_t3 t3_drive T3 VDDD VSSD logic_output_inverter
Xout_t4 t4_drive T4 VDDD VSSD logic_output_inverter
Xout_t5 t5_drive T5 VDDD VSSD logic_output_inverter
Xout_t6 t6_drive T6 VDDD VSSD logic_output_inverter
Xout_t7 t7_drive T7 VDDD VSSD logic_output_inverter
Xout_t8 t8_drive T8 VDDD VSSD logic_output_inverter
Xout_t9 t9_drive T9 VDDD VSSD logic_output_inverter
Xout_t10 t10_drive T10 VDDD VSSD logic_output_inverter
Xout_t11 t11_drive T11 VDDD VSSD logic_output_inverter
Xout_t12 t12_drive T12 VDDD VSSD logic_output_inverter
Xout_t13 t13_drive T13 VDDD VSSD logic_output_inverter
Xout_t14 t14_drive T14 VDDD VSSD logic_output_inverter
Xout_f0 f0_drive F0 VDDD VSSD logic_output_inverter
Xout_f1 f1_drive F1 VDDD VSSD logic_output_inverter
Xout_f2 f2_drive F2 VDDD VSSD logic_output_inverter
Xout_f3 f3_drive F3 VDDD VSSD logic_output_inverter
Xout_f4 f4_drive F4 VDDD VSSD logic_output_inverter
Xout_f5 f5_drive F5 VDDD VSSD logic_output_inverter
Xout_f6 f6_drive F6 VDDD VSSD logic_output_inverter
Xout_sample sample_drive SAMPLE VDDD VSSD logic_output_inverter mult=2
Xout_comp_clk comp_clk_drive COMP_CLK VDDD VSSD logic_output_inverter
Xout_a0 a0_drive A0 VDDD VSSD logic_output_inverter mult=4
Xout_a1 a1_drive A1 VDDD VSSD logic_output_inverter mult=4
Xout_a2 a2_drive A2 VDDD VSSD logic_output_inverter mult=4
Xout_a3 a3_drive A3 VDDD VSSD logic_output_inverter mult=4
Xout_a4 a4_drive A4 VDDD VSSD logic_output_inverter mult=4
Xout_a5 a5_drive A5 VDDD VSSD logic_output_inverter mult=4

* Break the analog step every 50 ps for 450 ps after COMP_CLK rises
* The whole-circuit decks loosen the truncation limit, and with no breakpoints the
* StrongARM latch then regenerated in steps of 70 to 90 ps and every decision against
* a 2 mV input came out wrong. Each breakpoint restarts the step at 10 ps. The latch
* regenerates within 100 ps of the pin's edge (a first guard 100 ps after it left all 16
* preset decisions at tt wrong), so the guards run from the edge itself, 50 ps apart.
* They take COMP_CLK's delay stage, whose output is the pin's
* inverse: the pin crosses half the swing 60 ps plus the output inverter's rise lag
* after the stage's output falls (benches/cosim_delay.sp prints the first and last
* guards' times from that edge). Their falling edges follow the stage's own within
* 1 fs, so those breakpoints merge with it.
.param guard_start = {pin_rise_lag + 60p}
Aguard1 comp_clk_late guard1 guard_delay1
Aguard2 comp_clk_late guard2 guard_delay2
Aguard3 comp_clk_late guard3 guard_delay3
Aguard4 comp_clk_late guard4 guard_delay4
Aguard5 comp_clk_late guard5 guard_delay5
Aguard6 comp_clk_late guard6 guard_delay6
Aguard7 comp_clk_late guard7 guard_delay7
Aguard8 comp_clk_late guard8 guard_delay8
Aguard9 comp_clk_late guard9 guard_delay9
Aguard10 comp_clk_late guard10 guard_delay10
.model guard_delay1 d_inverter rise_delay={guard_start + 0p} fall_delay=1e-15
.model guard_delay2 d_inverter rise_delay={guard_start + 50p} fall_delay=1e-15
.model guard_delay3 d_inverter rise_delay={guard_start + 100p} fall_delay=1e-15
.model guard_delay4 d_inverter rise_delay={guard_start + 150p} fall_delay=1e-15
.model guard_delay5 d_inverter rise_delay={guard_start + 200p} fall_delay=1e-15
.model guard_delay6 d_inverter rise_delay={guard_start + 250p} fall_delay=1e-15
.model guard_delay7 d_inverter rise_delay={guard_start + 300p} fall_delay=1e-15
.model guard_delay8 d_inverter rise_delay={guard_start + 350p} fall_delay=1e-15
.model guard_delay9 d_inverter rise_delay={guard_start + 400p} fall_delay=1e-15
.model guard_delay10 d_inverter rise_delay={guard_start + 450p} fall_delay=1e-15
Aguard [guard1 guard2 guard3 guard4 guard5 guard6 guard7 guard8 guard9 guard10]
+ [guard_mark1 guard_mark2 guard_mark3 guard_mark4 guard_mark5 guard_mark6 guard_mark7 guard_mark8 guard_mark9 guard_mark10] guard_mark
.model guard_mark dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
Rguard1 guard_mark1 0 1meg
Rguard2 guard_mark2 0 1meg
Rguard3 guard_mark3 0 1meg
Rguard4 guard_mark4 0 1meg
Rguard5 guard_mark5 0 1meg
Rguard6 guard_mark6 0 1meg
Rguard7 guard_mark7 0 1meg
Rguard8 guard_mark8 0 1meg
Rguard9 guard_mark9 0 1meg
Rguard10 guard_mark10 0 1meg
.ends cal_logic_cosim
