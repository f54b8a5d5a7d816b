Sylca sense chain at grid codes

* Reference, sample-and-hold and comparator behind the bias. Two loads with
* 1 pF a side stand for the DAC output, fed by bench current sources.

Xbias iref vbn vcasn pd vdda 0 bias
Xref a0 a1 a2 a3 a4 a5 vrefp vrefn vbn vcasn pd vdda 0 ref_dac
Xsh outp outn vrefp vrefn sample clk cmpp cmpn vdda 0 sample_hold
Xcomp cmpp cmpn comp_clk dec pd vdda 0 comparator
Xloads outp outn vdda loads
COUTP outp 0 1p
COUTN outn 0 1p

* supply
VDDA vdda 0 {vdd}

* reference current, 1 Mohm and 0.5 pF at the source
IIREF 0 iref 62.5u
RIREF iref 0 1meg
CIREF iref 0 0.5p

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

* clock through 50 ohm with 50 ps edges, rising at 2.5 ns and every 5 ns after
VCLK clk_source 0 pulse(0 {vddd} 2.475n 50p 50p 2.45n 5n)
RCLK clk_source clk 50

* SAMPLE 0.6 ns after the edges at 22.5, 42.5 and 62.5 ns, for one period
VSAMPLE sample_source 0 pulse(0 {vddd} 23.05n 100p 100p 4.9n 20n)
RSAMPLE sample_source sample 200

* COMP_CLK two periods later
VCOMP comp_source 0 pulse(0 {vddd} 33.05n 100p 100p 4.9n 20n)
RCOMP comp_source comp_clk 200

* Reference address from registers
.param bit0=0 bit1=0 bit2=1 bit3=0 bit4=0 bit5=0
VA0 a0_source 0 {vddd*bit0}
VA1 a1_source 0 {vddd*bit1}
VA2 a2_source 0 {vddd*bit2}
VA3 a3_source 0 {vddd*bit3}
VA4 a4_source 0 {vddd*bit4}
VA5 a5_source 0 {vddd*bit5}
RA0 a0_source a0 200
RA1 a1_source a1 200
RA2 a2_source a2 200
RA3 a3_source a3 200
RA4 a4_source a4 200
RA5 a5_source a5 200

* DAC output currents
* The tested code is at the output from 0.5 ns after the edge at 22.5 ns for
* one period in four, the opposite code in the other periods.
.param in_test=375u ip_test=3.75m in_other=3.75m ip_other=375u
IOUTN outn 0 pulse({in_other} {in_test} 22.95n 100p 100p 4.9n 20n)
IOUTP outp 0 pulse({ip_other} {ip_test} 22.95n 100p 100p 4.9n 20n)

.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.control
set num_threads=1
save v(vdda) v(xref.tap0) v(outp) v(outn) v(vrefp) v(vrefn) v(cmpp) v(cmpn) v(dec) v(xref.tap64)

* Measure the load resistance and the string scale
op
let supply = v(vdda)
let loadn = v(outn)
let loadp = v(outp)
let top_tap = v(xref.tap0)
let bottom = v(xref.tap64)
setplot const
let r_n = (op1.supply - op1.loadn) / 3.75m
let r_p = (op1.supply - op1.loadp) / 375u
let lsb_side = (op1.top_tap - op1.bottom) / 1024
let half = op1.supply / 2
let lsb_uv = 2e6 * lsb_side
echo lsb_uv = $&lsb_uv

* Cases: tap, offset from the reference in LSB
compose cases_tap values 4 4 4 4 60 60
compose cases_offset values 16 (-16) 1 (-1) 1 (-1)
let vcmp = vector(6)
let vdac = vector(6)
let vref = vector(6)
let decision = vector(6)
let drift = vector(6)
let index = 0
while index < 6
  let g = cases_tap[index]
  let s = cases_offset[index]
  let code = 16 * g - 0.5 + s
  let other = 1023 - code
  let bits = g
  let b0 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b1 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b2 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b3 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b4 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let b5 = bits - 2 * floor(bits / 2)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  let current = (code + 32) * lsb_side / r_n
  alterparam in_test = $&current
  let current = (1055 - code) * lsb_side / r_p
  alterparam ip_test = $&current
  let current = (other + 32) * lsb_side / r_n
  alterparam in_other = $&current
  let current = (1055 - other) * lsb_side / r_p
  alterparam ip_other = $&current
  reset
  echo running tap $&g with the DAC $&s LSB from the reference
  tran 10p 85n 0 10p

  * Read the third sample, held from the edge at 67.5 ns
  meas tran outp_held find v(outp) at=67.4n
  meas tran outn_held find v(outn) at=67.4n
  meas tran vrefp_held find v(vrefp) at=72.9n
  meas tran vrefn_held find v(vrefn) at=72.9n
  meas tran cmpp_late find v(cmpp) at=72.9n
  meas tran cmpn_late find v(cmpn) at=72.9n
  meas tran cmpp_early find v(cmpp) at=71.9n
  meas tran cmpn_early find v(cmpn) at=71.9n
  meas tran dec_at find v(dec) at=82.4n
  let vcmp[index] = cmpp_late - cmpn_late
  let vdac[index] = outp_held - outn_held
  let vref[index] = vrefp_held - vrefn_held
  let decision[index] = dec_at gt half
  let drift[index] = (cmpp_late - cmpn_late) - (cmpp_early - cmpn_early)
  let index = index + 1
end

* Report the figures
setplot const
let expected = vref - vdac
let sh_gain = (vcmp[1] - vcmp[0]) / (expected[1] - expected[0])
let residual = 1e6 * (vcmp - sh_gain * expected)
let drift_uv = 1e6 * abs(drift)
let vcmp_uv = 1e6 * vcmp
let expected_uv = 1e6 * expected
echo sh_gain = $&sh_gain
let ref_minus_dac_4_plus_uv = expected_uv[2]
echo ref_minus_dac_4_plus_uv = $&ref_minus_dac_4_plus_uv
let ref_minus_dac_4_minus_uv = expected_uv[3]
echo ref_minus_dac_4_minus_uv = $&ref_minus_dac_4_minus_uv
let vcmp_4_plus_uv = vcmp_uv[2]
echo vcmp_4_plus_uv = $&vcmp_4_plus_uv
let vcmp_4_minus_uv = vcmp_uv[3]
echo vcmp_4_minus_uv = $&vcmp_4_minus_uv
let vcmp_60_plus_uv = vcmp_uv[4]
echo vcmp_60_plus_uv = $&vcmp_60_plus_uv
let vcmp_60_minus_uv = vcmp_uv[5]
echo vcmp_60_minus_uv = $&vcmp_60_minus_uv
let offset_4_plus_uv = residual[2]
echo offset_4_plus_uv = $&offset_4_plus_uv
let offset_4_minus_uv = residual[3]
echo offset_4_minus_uv = $&offset_4_minus_uv
let offset_60_plus_uv = residual[4]
echo offset_60_plus_uv = $&offset_60_plus_uv
let offset_60_minus_uv = residual[5]
echo offset_60_minus_uv = $&offset_60_minus_uv
let ref_drift_4_uv = drift_uv[2]
echo ref_drift_4_uv = $&ref_drift_4_uv
let ref_drift_60_uv = drift_uv[4]
echo ref_drift_60_uv = $&ref_drift_60_uv
let dec_4_plus = decision[2]
echo dec_4_plus = $&dec_4_plus
let dec_4_minus = decision[3]
echo dec_4_minus = $&dec_4_minus
let dec_60_plus = decision[4]
echo dec_60_plus = $&dec_60_plus
let dec_60_minus = decision[5]
echo dec_60_minus = $&dec_60_minus
.endc
.end
