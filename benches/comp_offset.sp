Sylca comparator offset by trim search

Xcomp cmpp cmpn comp_clk dec pd vdda 0 comparator

* supply
VDDA vdda 0 {vdd}

* power-down held low
VPD pd_source 0 0
RPD pd_source pd 200

* Inputs 20 mV above VDDA, where the sample-and-hold leaves them (14 to 25 mV
* over the corners, sense bench), through 2 kohm into the 200 fF of a hold
* capacitor. The search sets each side half the difference away from COMMON.
VCOMMON common 0 {vdd + 0.02}
VHALFP inp_source common 0
VHALFN inn_source common 0
RINP inp_source cmpp 2k
RINN inn_source cmpn 2k
CINP cmpp 0 200f
CINN cmpn 0 200f

* COMP_CLK at 50 MHz with 100 ps edges, rising at 5 and 25 ns
VCOMP comp_source 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 20n)
RCOMP comp_source comp_clk 200

.control
set num_threads=1
save v(dec) v(vdda)

* Bisect the threshold over 15 mV either side, CMPN above CMPP
* The first two runs check that the range brackets the threshold, so a stuck or
* inverted comparator fails instead of returning an end of the range. DEC is
* judged 7 ns after the second strobe, since the first resolves the start-up state.
setplot const
let low = -15e-3
let high = 15e-3
let steps = 8
let bracket_errors = 0
let index = 0
while index lt steps + 2
  if index eq 0
    let difference = low
  else
    if index eq 1
      let difference = high
    else
      let difference = (low + high) / 2
    end
  end
  let half_p = -difference / 2
  let half_n = difference / 2
  alter vhalfp dc = $&half_p
  alter vhalfn dc = $&half_n
  tran 20p 32n

  * Judge DEC at the end of the run
  * Plots are destroyed after each run, so every run is tran1. A meas would
  * print its value as a figure, so the last points are read instead.
  setplot const
  let last = length(tran1.time) - 1
  let decision = tran1.v(dec)[last] gt tran1.v(vdda)[last] / 2
  let difference_mv = 1e3 * difference
  echo input $&difference_mv mV: DEC $&decision
  if index eq 0
    let bracket_errors = bracket_errors + decision
  else
    if index eq 1
      let bracket_errors = bracket_errors + 1 - decision
    else
      if decision
        let high = difference
      else
        let low = difference
      end
    end
  end
  destroy all
  let index = index + 1
  if bracket_errors gt 0
    break
  end
end

* Report the threshold only when the range holds it
if bracket_errors eq 0
  let vos_mv = 1e3 * (low + high) / 2
  echo vos_mv = $&vos_mv
else
  echo comparator offset search failed: the decisions at the ends of the range do not bracket a threshold
end
.endc
.end
