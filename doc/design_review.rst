Design review
=============

The plan was reviewed before design work by reading and arithmetic, with small replays of the loop and of the static transfer. No circuit was simulated in the review. The table keeps each finding with the fix that went into the plan and the run that covers it.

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
     - Model bench, row ``converge`` at ss_cold over 200 seeds. Logic bench against the model, bit for bit, row ``logic_bench``.
   * - Rounding residuals at the end levels, a fine-to-reference gain sawtooth and the string's own mismatch took calibrated INL past 1 LSB on 10% to 66% of seeds.
     - Fatal
     - Dithered correction in normal operation with INL on each code's mean output, fine, replica and diode units at 0.75% current sigma, loads and string segments of one geometry of at least 20 x 21 um.
     - Model bench, row ``inl_cal`` at ss_cold over 200 seeds. ``mismatch`` bench, rows ``unit_match``, ``load_match`` and ``segment_match``.
   * - 320 flip-flops and 1500 gates at ff_100C_1v95 leak about 10.7 uA, above the whole 10 uA power-down limit.
     - Fatal
     - Coefficients in resettable latches with a clock gate a word, AND-OR read trees, at most 70 flip-flops outside the coefficient file.
     - ``pd`` bench, row ``pd_current`` at ff_hot, which adds 1.15 times OpenSTA's leakage of the synthesised logic.
   * - The one-cycle read, round and subtract path took 5.0 to 7.9 ns at ss_n40C_1v60 against a 5 ns period.
     - Serious
     - A register after the coefficient read, so the output lags D by three periods and SAMPLE moves with it.
     - Flow bench, rows ``slack_slow`` (open, -0.225 ns on SAMPLE) and ``slack_fast``. The ``top`` and ``loop`` benches run the three-stage pipeline at every corner.
   * - Opening the IREF path in power-down let the bench source charge the pin to volts, which then dumped onto VBN at wake-up.
     - Serious
     - IREF keeps flowing in its diode in power-down.
     - ``wake`` bench, which also prints the IREF pin's highest voltage in power-down.
   * - A ramp from reset moves no coefficient, so an inverted DEC, swapped reference lines or a tap tree numbered from the wrong end all passed every transistor bench.
     - Serious
     - A whole-circuit bench first idles at D = 512 with CAL_EN = 1 for 64 decisions and fails unless DEC takes both values in the last 16.
     - ``loop`` bench at every corner, row ``loop_sign``. The planted fault ``swapped_reference_lines``, caught by the ``sense`` bench.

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
     - Logic developer testbench (``make -C logic check``). Every model run idles at D = 512 for 16384 decisions in a second calibration and prints ``idle_settle_decisions``.
   * - At D = 512 both reference lines come from tap 32, so swapped reference lines or a SAMPLE pulse one period off still let DEC toggle.
     - Serious
     - Checks at D = 64 and 960 in the sampled period, with the opposite code in the other three and every coefficient preset to -8 and then +8 LSB through a test hook of the co-simulation wrapper. DEC must be 1 and then 0.
     - ``preset`` bench at every corner, row ``preset_sign``.
   * - Until the cell currents return after power-down, the comparator sees only its offset, and about 30 wrong updates a wake-up build up in the retained coefficients.
     - Serious
     - Updates are blocked from the asynchronous assertion of PD until 512 clocks after it falls.
     - Logic developer testbench (``make -C logic check``). Logic bench, row ``logic_bench``, which wakes at D = 512 with DEC stuck at 1 and fails its own stimulus if the model moves a coefficient in the 512 clocks after PD falls.

Review of the first cut
-----------------------

The first cut converted at every corner on nominal schematics. Its review found the cases below. Each names the run that covers it in ``signoff run signoff/sylca.toml`` or ``signoff run signoff/msb_core.toml``, which CI runs whole.

.. list-table::
   :header-rows: 1
   :widths: 26 10 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A clean-clone CI run on 8 cores timed out the top and wake benches at all three corners after 40 minutes, and a machine of this kind may have 2 cores.
     - Fatal
     - The loop checks have their own bench, the top bench holds only the ramp and the step, the co-simulation's precision is 1 ns, the absolute tolerances are loosened, the wake bench runs without the co-simulation and with 10 ns of power-down, and the array bench's step limit is 25 ps. The README states the measured CPU time of the whole run.
     - Every bench of ``signoff/sylca.toml`` runs with signoff's default 30-minute limit. The CPU time is printed at the end of ``.ci/run``.
   * - The preset check judged only the last two decisions of each block, which hid wrong first decisions after a full-range tap change at ss_cold.
     - Serious
     - The preset bench judges every decision of every block and requires each block to sample its own first code. The sense path was mended at its cause (top-plate switches, preamplifier recovery, the reference's common mode).
     - ``preset`` bench, row ``preset_sign`` at every corner. ``sense`` bench, row ``sense_errors`` at every corner, with the planted fault ``swapped_reference_lines``.
   * - ``make check`` in a fresh clone stopped at once, because pytest was installed only by ``.ci/run``.
     - Minor
     - The Makefile builds its own Python environment from ``requirements.txt`` and puts it first on the PATH, so ``make top`` and ``make check`` work from a fresh clone. ``.ci/run`` calls ``make check``.
     - ``.ci/run`` on a clean clone.
   * - Wake-up took 1730 ns of 2000 and power-down current was 9.205 uA of 10, margins of 13% and 8%.
     - Serious
     - VBN is driven while awake by a 64-unit diode at four times IREF, and held on the IREF node in power-down. The reference's address buffers and the comparator's gates use high-threshold PMOS.
     - ``wake`` bench at every corner (row ``wake``), ``pd`` bench at ff_hot (row ``pd_current``), and both at the crossings of ``make crossings``.
   * - The spreads that calibration relies on had no bench, and the correction range rested on the plan's estimates.
     - Serious
     - A Monte Carlo bench reads units, cells, bias, replica, loads and segments in one operating point, 30 samples a corner.
     - ``mismatch`` bench, rows ``unit_match``, ``cell_match``, ``bias_match``, ``replica_match``, ``load_match`` and ``segment_match``.

Review of the model and the logic
---------------------------------

The model, the logic's bench, reset test and flow, and the last two planted faults were added after the core was drawn. Their review worked the cases below through the built design.

.. list-table::
   :header-rows: 1
   :widths: 26 10 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The S/H gain is 0.52 to 0.59, not the plan's 0.8, so the comparator's offset and noise reach the DAC output at 1.7 to 1.9 times their input size, and a sign-error loop's coarse gear slows as the referred noise grows.
     - Serious
     - The model takes the S/H gain, the offset and the noise estimate of each seed from block simulations, prints them referred to the output with every run, and the datasheet names the worst seed of the convergence row.
     - Model bench, rows ``converge`` and ``inl_cal`` at ss_cold over 200 seeds, figures ``referred_offset_lsb`` and ``referred_noise_lsb``.
   * - The comparator's offset search ran outside signoff's simulator set-up, so its mismatch draws were not those of the other benches.
     - Minor
     - A plain deck runs the same bisection under signoff.
     - ``comp_offset`` bench, row ``comp_offset``.
   * - The sense bench read wrong decisions at the hot crossings with the passives high.
     - Serious
     - Reference tap trees of 3 um switches.
     - ``sense`` bench at the three corners (row ``sense_errors``) and at the six crossings of ``make crossings``.
   * - A planted fault of the fine section reruns its whole row, and the calibrated INL row has 200 samples.
     - Minor
     - The row ``inl_cal_seeds`` holds the calibrated INL of two seeds at ss_cold, and the fault aims at it.
     - Fault ``fine_bit_units``, row ``inl_cal_seeds``.
   * - The logic has no bench of its own beyond the developer testbench, so a wrong update for one level would pass every transistor bench.
     - Serious
     - The logic bench compares every output and every coefficient with the model's cycle model at every period, over random codes, the gear's walk through its levels and a power-down with DEC stuck.
     - Logic bench, row ``logic_bench``, with the fault ``inverted_update_level``.
   * - The model's uncalibrated spectrum sat 3.5 to 24.3 dB above the extracted array's, whose even harmonics come from the switching's mismatch, which the model does not carry.
     - Serious
     - The model carries the dissertation's dynamic current model (section 3.3.1) with a rising and a falling charge for each line, measured on the array's own mismatch draws, and reads within 0.01 to 1.14 dB of the array. The array transient still takes 387 to 489 CPU-seconds a run, too long for CI.
     - ``make agreement`` outside CI, row ``agreement`` in ``signoff/pending``.
   * - The stock flow's routed logic missed setup at ss_n40C_1v60 by 1.862 ns and hold at ff_n40C_1v95 by 0.190 ns, and its timing repair added buffers that raised the logic's leakage from 6.22 to 11.90 uA.
     - Fatal
     - The carry forms in the stage after the read, the read select is decoded, the outputs other than SAMPLE leave through latches that open when CLK falls, and the clock tree and repair use small cells. Hold and leakage are met (1.125 times the synthesised figure). SAMPLE misses its 1.5 ns by 0.225 ns at the slow corner.
     - Flow bench in CI, rows ``route``, ``slack_fast``, ``slack_slow`` (in ``signoff/pending``) and ``pd_current``.
   * - Output constraints that no analog bench had seen. The sense deck gave wrong decisions with REF_A 5 ns after its edge, COMP_CLK 1 ns after the next edge or SAMPLE 2.15 ns or more after its edge, all within the constraints of the time.
     - Serious
     - REF_A settles 1.25 ns before the next edge, COMP_CLK by it and SAMPLE within 1.5 ns of its own edge, each the latest the sense deck passed at ss_cold.
     - Sense deck runs with the pins delayed, outside CI (``doc/design_notes.rst``), and the flow bench's row ``slack_slow``.

Review of the dynamic linearity work
------------------------------------

The redesign of the drivers and the clock tree for matched timing, and the move of the calibrated SFDR rows onto the model with switching charges, were reviewed by reading and arithmetic against the measured figures. Each case names the run that covers it in ``signoff run signoff/sylca.toml``, which CI runs whole, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 26 10 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The calibrated SFDR rows read 67.6 dB from a model without switching charges, while with the charges measured at ss_cold the first drivers gave 48.1 to 59.8 dB over three seeds. Calibration does not correct timing.
     - Fatal
     - The rows come from the ``model_sfdr`` bench, which measures every line's rise and fall charge on the array's own mismatch draws at its corner and seed, and prints the charge-free figure of each seed beside the charged one.
     - ``model_sfdr`` bench, rows ``sfdr_cal`` and ``sfdr_cal_57``, 20 seeds at each corner.
   * - The calibrated record sampled each oversampled step at its end, which counts almost none of a charge that settles within the step (67.96 dB read where the exact period means read 60.00 dB on a test record with one raised charge).
     - Serious
     - Each period of the calibrated record is integrated exactly, after a run-in of three periods.
     - pytest ``tests/test_model_sfdr.py``: the grid and the exact means agree without charges, and one raised fall charge gives the second harmonic of eq. 3.6 within 0.5 dB.
   * - A line switched 45 to 105 ps later towards OUTP than towards OUTN at ss_cold, because the slave latch was fed asymmetrically and its weak pull-ups set one edge.
     - Fatal
     - The master latches D and its complement through equal gates, the slave is fed from two equal inverters, and three tapered buffers drive the switch gates. The two directions pass through the same stages.
     - Row ``timing_direction`` (at most 5 ps) on ``model_sfdr``'s printed instants, 20 seeds at each corner.
   * - The lines' instants spread by 33 to 119 ps at ss_cold, and the thermometer lines were grouped by clock leaf in code order, so a leaf's offset followed the code.
     - Fatal
     - A binary tree with equal stages and six loads on every leaf, the thermometer lines spread over the leaves in turn, and a clock buffer in each driver wide enough for matching.
     - Row ``timing_spread`` (at most 8 ps) on ``model_sfdr``'s printed instants, 20 seeds at each corner.
   * - Lumped schematics show no skew between drivers on one leaf, while a driver at the end of the drawn row sits about 210 um from its centre.
     - Serious
     - The tree's stubs, the T and F wires and the DP and DN wires carry estimated resistance and capacitance from the row's floorplan, and every stub has the length of the longest.
     - ``circuits/array.spice`` and ``circuits/clock_tree.spice``, simulated in every array and whole-circuit bench.
   * - Timing rows on the MSB lines alone would miss the skew between the T and F lines at a level change, the largest glitch of the DAC.
     - Minor
     - The timing rows cover every line of 16 LSB or more (T0 to T14, F4 to F6), with limits written before the design.
     - Rows ``timing_spread`` and ``timing_direction``.
   * - The agreement bench and ``model_sfdr`` would take CI past its 180 CPU-minutes.
     - Serious
     - The loop and preset benches, which judge only the sign of decisions, bypass the devices that do not move, and the charge deck runs in for one period in place of two. CI then took 156.3 CPU-minutes with ``model_sfdr`` in it. The agreement's array transient still takes about 105 CPU-minutes for its nine runs, looser step control moves its figure by several dB, and merging the fine section's units moved the mismatch draws of the replica row past its limit, so the agreement stays outside CI.
     - ``.ci/run`` prints its CPU total, stated in the README. Row ``agreement`` in ``signoff/pending``.
   * - SAMPLE settled 1.72 ns after the CLK edge at ss_n40C_1v60 against 1.5 ns, and REF_A 0.089 ns past its bound behind it.
     - Serious
     - SAMPLE's flop drives only its pin, and the input flops and the core gate take CLK through a buffer of their own, so the CLK port's net is light.
     - Flow bench, rows ``slack_slow`` and ``slack_fast``.
   * - The routed logic's outputs change 2.8 to 4.5 ns after the CLK edge, while the whole-circuit benches drove them 1.5 ns after it.
     - Serious
     - The co-simulation delays each output group to its routed figure at each corner, and the flow bench prints those figures.
     - ``loop``, ``preset``, ``top`` and ``power`` benches at their corners. The ``sense`` bench keeps its pins 1.5 ns after the edge.
   * - With T and F 0.52 ns before the latching edge (ss_cold), the drivers' masters were still settling and the array read 58.0 dB.
     - Fatal
     - Faster master latches, T and F settled by the edge.
     - Row ``array_sfdr`` at the routed delay.
   * - Tracks took C (V - V0) from the outputs once in four periods, V0 following the last reference: 57.0 dB at ss_cold.
     - Fatal
     - Bottom plates shorted before each track; dummies track the other periods.
     - Row ``tone_sfdr``; model tracks in ``sfdr_cal``.
   * - Masters held a rising T or F line from the logic's output latch below threshold, so changes came late or never.
     - Fatal
     - Line buffered, keepers off while the master is open.
     - Row ``driver_input``, co-simulation pins driven like the cells.
