Design review
=============

The plan was reviewed before design work by reading and arithmetic, with small replays of the loop and of the static transfer. No circuit was simulated in the review. The table keeps each finding with the fix that went into the plan and the run that covers it. A run marked *not built* does not exist yet, and its row stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 10 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A fixed step of 2^-6 LSB with 1.3 LSB rms of comparator noise, and rounding inside the loop, kept every coefficient wandering out of the 0.25 LSB band; every seed missed 65536 decisions.
     - Fatal
     - Dithered correction c = floor(h + u) with a fresh 9-bit fraction every sample, a coarse and a fine step, and 16-bit coefficients with 9 fraction bits.
     - Model row ``converge`` at ss_cold over 200 seeds (*not built*). Logic bench against the model, bit for bit (*not built*).
   * - Rounding residuals at the end levels, a fine-to-reference gain sawtooth and the string's own mismatch took calibrated INL past 1 LSB on 10% to 66% of seeds.
     - Fatal
     - Dithered correction in normal operation with INL on each code's mean output, fine, replica and diode units at 0.75% current sigma, loads and string segments of one geometry of at least 20 x 21 um.
     - Model row ``inl_cal`` at ss_cold over 200 seeds (*not built*). Unit and segment Monte Carlo benches (*not built*).
   * - 320 flip-flops and 1500 gates at ff_100C_1v95 leak about 10.7 uA, above the whole 10 uA power-down limit.
     - Fatal
     - Coefficients in resettable latches with a clock gate a word, AND-OR read trees, at most 70 flip-flops outside the coefficient file.
     - ``pd`` bench, row ``pd_current`` at ff_hot, which adds 1.15 times OpenSTA's leakage of the synthesised logic.
   * - The one-cycle read, round and subtract path took 5.0 to 7.9 ns at ss_n40C_1v60 against a 5 ns period.
     - Serious
     - A register after the coefficient read, so the output lags D by three periods and SAMPLE moves with it.
     - Flow rows ``slack_slow`` and ``slack_fast`` (*not built*). The ``top`` bench runs the three-stage pipeline at every corner.
   * - Opening the IREF path in power-down let the bench source charge the pin to volts, which then dumped onto VBN at wake-up.
     - Serious
     - IREF keeps flowing in its diode in power-down.
     - ``wake`` bench, which also prints the IREF pin's highest voltage in power-down.
   * - A ramp from reset moves no coefficient, so an inverted DEC, swapped reference lines or a tap tree numbered from the wrong end all passed every transistor bench.
     - Serious
     - The ``top`` bench first idles at D = 512 with CAL_EN = 1 for 64 decisions and fails unless DEC takes both values in the last 16.
     - ``top`` bench at every corner. A planted fault that swaps VREFP and VREFN (*not built*).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 10 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The VCASN branch of the bias runs from VDDA on current mirrored from IREF and stayed on in power-down. The ``pd`` bench removed IREF, so it read about 9 uA while a system with IREF present would draw far more.
     - Fatal
     - The VCASN branch switches off in power-down. The ``pd`` bench keeps IREF flowing from its own source and counts only the currents drawn from the supplies.
     - ``pd`` bench, row ``pd_current``.
   * - Idling at D = 512 after reset spends the whole coarse gear on level 8, which leaves the other fifteen levels to converge at 2^-9 LSB a step, far beyond 65536 decisions.
     - Serious
     - The gear changes only after 128 updates of level 0, then 128 of level 1, and so on to level 15.
     - Logic developer testbench (``make -C logic check``). Model run that idles at 512 first (*not built*).
   * - At D = 512 both reference lines come from tap 32, so swapped reference lines or a SAMPLE pulse one period off still let DEC toggle.
     - Serious
     - Checks at D = 64 and 960 in the sampled period, with the opposite code in the other three and every coefficient preset to -8 and then +8 LSB through a test hook of the co-simulation wrapper. DEC must be 1 and then 0.
     - ``top`` bench at every corner, ahead of the ramp.
   * - Until the cell currents return after power-down, the comparator sees only its offset, and about 30 wrong updates a wake-up build up in the retained coefficients.
     - Serious
     - Updates are blocked from the asynchronous assertion of PD until 512 clocks after it falls.
     - Logic developer testbench (``make -C logic check``). Logic bench waking at D = 512 with DEC stuck (*not built*).
