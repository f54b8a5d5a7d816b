Sylca sense path after full-range reference tap changes
.include $ROOT/circuits/sense_path.spice

Xbias iref vbn vcasn pd vdda 0 bias
Xsense outp outn sample clk comp_clk a0 a1 a2 a3 a4 a5 dec vbn vcasn pd vdda 0 sense_path

* Supply
VDDA vdda 0 {vdd}

* Reference current from its own bench supply, 10 Mohm and 1 pF at the pin
VREFSUP iref_supply 0 3.3
IIREF iref_supply iref 62.5u
RIREF iref_supply iref 10meg
CIREF iref 0 1p

* Gate load of the array on the bias lines
* An AC deck of the array at tt and ss_cold, not kept in the project,
* gave 107 to 112 pF on VBN and 1.6 to 2.0 pF on VCASN with the bias.
CVBN vbn 0 100p
CVCASN vcasn 0 1.5p

* Power-down held low
VPD pd_source 0 0
RPD pd_source pd 1k

* DAC output
* Each side is a bench source behind a load resistor of the product's geometry,
* with 1 pF outside, 0.4 pF of array drains (0.32 to 0.40 pF in the same AC
* deck) and 60 fF of output bus. The other three periods of each sample carry
* the opposite code, so every track starts with a full-scale step.
XRDP dacp_source outp sky130_fd_pr__res_generic_po w=26 l=27.3
XRDN dacn_source outn sky130_fd_pr__res_generic_po w=26 l=27.3
COUTP outp 0 1.46p
COUTN outn 0 1.46p

* Levels
* Set from the string's own taps after the operating point, so each sampled
* code lies 2 LSB above or below its reference at every corner.
.param cm=1.69 hi=0.0875 dd=0.00039
VDACP dacp_source 0 pwl(0 {cm-hi}
+ 18.15n {cm-hi} 18.25n {cm+hi+dd} 23.15n {cm+hi+dd} 23.25n {cm+hi}
+ 38.15n {cm+hi} 38.25n {cm-hi+dd} 43.15n {cm-hi+dd} 43.25n {cm-hi}
+ 58.15n {cm-hi} 58.25n {cm+hi+dd} 63.15n {cm+hi+dd} 63.25n {cm+hi}
+ 78.15n {cm+hi} 78.25n {cm-hi-dd} 83.15n {cm-hi-dd} 83.25n {cm-hi}
+ 98.15n {cm-hi} 98.25n {cm+hi-dd} 103.15n {cm+hi-dd} 103.25n {cm+hi}
+ 118.15n {cm+hi} 118.25n {cm-hi+dd} 123.15n {cm-hi+dd} 123.25n {cm-hi}
+ 138.15n {cm-hi} 138.25n {cm+hi-dd} 143.15n {cm+hi-dd} 143.25n {cm+hi}
+ 158.15n {cm+hi} 158.25n {cm-hi-dd} 163.15n {cm-hi-dd} 163.25n {cm-hi}
+ 178.15n {cm-hi} 178.25n {cm+hi+dd} 183.15n {cm+hi+dd} 183.25n {cm+hi}
+ )
VDACN dacn_source 0 pwl(0 {cm+hi}
+ 18.15n {cm+hi} 18.25n {cm-hi-dd} 23.15n {cm-hi-dd} 23.25n {cm-hi}
+ 38.15n {cm-hi} 38.25n {cm+hi-dd} 43.15n {cm+hi-dd} 43.25n {cm+hi}
+ 58.15n {cm+hi} 58.25n {cm-hi-dd} 63.15n {cm-hi-dd} 63.25n {cm-hi}
+ 78.15n {cm-hi} 78.25n {cm+hi+dd} 83.15n {cm+hi+dd} 83.25n {cm+hi}
+ 98.15n {cm+hi} 98.25n {cm-hi+dd} 103.15n {cm-hi+dd} 103.25n {cm-hi}
+ 118.15n {cm-hi} 118.25n {cm+hi-dd} 123.15n {cm+hi-dd} 123.25n {cm+hi}
+ 138.15n {cm+hi} 138.25n {cm-hi+dd} 143.15n {cm-hi+dd} 143.25n {cm-hi}
+ 158.15n {cm-hi} 158.25n {cm+hi+dd} 163.15n {cm+hi+dd} 163.25n {cm+hi}
+ 178.15n {cm+hi} 178.25n {cm-hi-dd} 183.15n {cm-hi-dd} 183.25n {cm-hi}
+ )

* Clock at 200 MHz, rising at 2.5 ns and every 5 ns after
VCLK clk_source 0 pulse(0 {vddd} 2.45n 100p 100p 2.4n 5n)
RCLK clk_source clk 1k

* Logic outputs, 1.5 ns after the clock edge
* SAMPLE rises with the sampled period at 19 ns and every 20 ns after, COMP_CLK
* two periods later. REF_A moves with SAMPLE and alternates between taps 60 and
* 4 (only A3 to A5 change), so every decision follows a full-range tap change.
VSAMPLE sample_source 0 pulse(0 {vddd} 18.95n 100p 100p 4.9n 20n)
RSAMPLE sample_source sample 1k
VCOMP comp_source 0 pulse(0 {vddd} 28.95n 100p 100p 4.9n 20n)
RCOMP comp_source comp_clk 1k
VAHIGH a_high_source 0 {vddd}
VALOW a_low_source 0 0
VATOGGLE a_toggle_source 0 pulse({vddd} 0 38.95n 100p 100p 19.9n 40n)
RA0 a_low_source a0 1k
RA1 a_low_source a1 1k
RA2 a_high_source a2 1k
RA3 a_toggle_source a3 1k
RA4 a_toggle_source a4 1k
RA5 a_toggle_source a5 1k

.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.control
set num_threads=1
save v(vdda) v(xsense.xref.tap0) v(xsense.xref.tap4) v(xsense.xref.tap60) v(xsense.xref.tap64) v(xsense.cmpp) v(xsense.cmpn) v(dec)

* Set the DAC levels from the string
op
let supply = v(vdda)
let top_tap = v(xsense.xref.tap0)
let low_tap = v(xsense.xref.tap4)
let high_tap = v(xsense.xref.tap60)
let bottom = v(xsense.xref.tap64)
setplot const
let lsb_side = (op1.top_tap - op1.bottom) / 1024
let rail = op1.supply
let level_cm = op1.supply - 543.5 * lsb_side
let level_hi = (op1.low_tap - op1.high_tap) / 2
let level_dd = 2 * lsb_side
let lsb_uv = 2e6 * lsb_side
echo lsb_uv = $&lsb_uv
alterparam cm = $&level_cm
alterparam hi = $&level_hi
alterparam dd = $&level_dd
reset

* Run eight tap changes after one sample of warm-up
echo running eight full-range tap changes
tran 20p 198n 0 50p

* Judge each decision
* Samples 1 to 8 put the DAC 2 LSB above (DEC = 1) or below (DEC = 0) the
* reference. The input is read 50 ps ahead of the strobe and DEC 5 ns after it,
* 3.5 ns before the logic takes it.
compose expected values 1 1 0 0 1 0 0 1
let margins = vector(8)
let decisions = 0
let sense_errors = 0
let index = 0
while index < 8
  let strobe = 48.95e-9 + 20e-9 * index
  let taken = 54e-9 + 20e-9 * index
  meas tran cmpp_at find v(xsense.cmpp) at=$&strobe
  meas tran cmpn_at find v(xsense.cmpn) at=$&strobe
  meas tran dec_at find v(dec) at=$&taken
  let sign = 2 * expected[index] - 1
  let margin = sign * (cmpn_at - cmpp_at)
  let margins[index] = margin
  let high = dec_at gt 0.8 * rail
  let low = dec_at lt 0.2 * rail
  let decisions = decisions + high + low
  let right = (high and expected[index]) or (low and not expected[index])
  let sense_errors = sense_errors + 1 - right
  echo sample $&index: input $&margin V toward the expected side, DEC $&dec_at V
  let index = index + 1
end

* Report the figures
* The samples balance both signs at each tap, so the mean input over the 2 LSB
* offset is the S/H gain.
let margin_uv = 1e6 * minimum(margins)
let sh_gain = mean(margins) / (4 * lsb_side)
echo decisions = $&decisions
echo sense_errors = $&sense_errors
echo sense_margin_uv = $&margin_uv
echo sh_gain = $&sh_gain
rusage all
.endc
.end
