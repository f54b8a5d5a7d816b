Sylca datasheet
===============

Sylca is a 10-bit, 200 MS/s current-steering transmit DAC hard macro on SKY130 at 1.8 V. It steers 4 mA of full-scale current into two on-chip 50 ohm loads, so you get a differential output of 0.4 V peak to peak with a 0.39 mV LSB and no external termination. Fifteen unary MSB cells of 64 LSB carry the coarse code and a 7-bit binary fine section the rest. A background calibration compares each MSB level with a 64-segment resistor string and corrects its static error in the digital domain with a multipath sign-error LMS filter (A. Fenaroli, "Techniques for High Speed and Low Power Digital-to-Analog Converters", doctoral dissertation, Politecnico di Milano, 2014, sections 4.4 and 4.5). You feed it a code on every clock edge, a 62.5 uA reference current and a clock, and it calibrates itself while it converts.

Every figure below names the run that made it. Unless a row says otherwise, it comes from the clean-clone CI run of revision 6fb76ec, in which ``bash .ci/run`` ran ``signoff run`` on ``signoff/sylca.toml`` and ``signoff/msb_core.toml`` in 41.3 minutes on 8 cores and exited 0 with SIGNOFF OPEN. Every figure of the array's switching (its tone, the charges, the instants, and the calibrated SFDR and agreement that take them) was read with T and F at the routed logic's output delay of the table under Timing.

Default conditions
------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supplies VDDA and VDDD
     - 1.8 V (1.62 to 1.98 V)
   * - Temperature
     - 27 C (-40 to 85 C)
   * - Process corner
     - tt, and ss and ff with the passives following them
   * - Clock
     - 200 MHz, 50 ps edges, 50 ohm source
   * - Load
     - on-chip 50 ohm a side to VDDA, 1 pF a side outside
   * - Reference current
     - 62.5 uA into IREF

The corners named below are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 20 46

   * - Pin
     - Type
     - Direction
     - Voltage
     - Function
   * - VDDA, VSSA
     - supply
     -
     - 1.62 to 1.98 V
     - Analog supply of the cells, loads, drivers, bias, reference, S/H and comparator
   * - VDDD, VSSD
     - supply
     -
     - 1.62 to 1.98 V
     - Logic supply
   * - CLK
     - digital
     - input
     - 0 to VDDD
     - Sample clock, 200 MHz, which needs edges of 50 ps or faster: the SFDR figures were read with 50 ps edges and hold only for such a clock; hold it low in power-down
   * - D[9:0]
     - digital
     - input
     - 0 to VDDD
     - Offset-binary code, registered on the rising edge of CLK
   * - RST_N
     - digital
     - input
     - 0 to VDDD
     - Asynchronous reset, active low; clears every coefficient
   * - PD
     - digital
     - input
     - 0 to VDDD
     - Power-down, active high, asynchronous
   * - CAL_EN
     - digital
     - input
     - 0 to VDDD
     - Coefficient updates on (1) or frozen (0); the correction is always applied
   * - IREF
     - analog
     - input
     - about 0.85 V
     - 62.5 uA reference current, sunk by the bias diode, also in power-down
   * - OUTP, OUTN
     - analog
     - output
     - VDDA - 0.25 V to VDDA
     - Differential output, V(OUTP) - V(OUTN) = 0.391 mV x (D - 511.5) at nominal resistance

Timing
------

D is registered on the rising edge of CLK. The analog output follows D by three clock periods plus the switch drivers' delay: the lines switch 0.41 ns (ff_hot), 0.48 ns (tt) and 0.75 ns (ss_cold) after the CLK edge on average. The logic's outputs T, F, REF_A and COMP_CLK must change no earlier than 1.5 ns after the CLK pin's edge, because the drivers retime T and F on that same edge, and a change of T or F must settle in the drivers' master before the next edge closes it. Each driver loads its line with one inverter of 2/3 um, and its master's keepers are off while the master is open, so the line is never fought. Driven through the T0 and T14 wires from the routed logic's output latch (sky130_fd_sc_hd__dlrtn_1), the drivers take every change on the next edge at tt, ss_cold and ff_hot; a change at the routed delay settles in the master 1.429, 0.175 and 1.929 ns before the driver's clock closes it, and switches within 0.00, 1.10 and 0.00 ps of a change made as the latch opens (driver_input bench). The routed logic passes them through latches that open when CLK falls, and SAMPLE leaves a flop of its own, which must settle within 1.5 ns of the edge, because the sample-and-hold tracks from SAMPLE's edge to the next CLK edge and SAMPLE must fall before CLK does. The table gives the routed delays after the CLK edge that the whole-circuit benches, the array's tone and the charge deck use at each corner (flow bench, the latest change at ss_n40C_1v60 and tt_025C_1v80, the earliest at ff_100C_1v95).

.. list-table::
   :header-rows: 1

   * - Output
     - ss_cold
     - tt
     - ff_hot
   * - T, F
     - 4.482 ns
     - 3.409 ns
     - 2.942 ns
   * - REF_A
     - 3.743 ns
     - 3.086 ns
     - 2.761 ns
   * - COMP_CLK
     - 4.311 ns
     - 3.385 ns
     - 2.943 ns
   * - SAMPLE
     - 1.245 ns
     - 0.580 ns
     - 0.331 ns

Calibration samples the output in one period of every four. When the sampled code lies on the string's 16-LSB grid (D[3:0] = 0), the comparator judges the held output against the reference two periods later, and the coefficient of level D[9:6] moves by one step. With uniformly distributed codes one sample in sixteen is on the grid, so the loop makes 3.1 million decisions a second at 200 MS/s.

Power-down is asynchronous. PD high stops the logic's clock and the drivers' clock tree, cuts the cells and the reference, and keeps IREF flowing in its diode, so the pin never floats. The coefficients and the gear are kept. After PD falls, coefficient updates stay blocked for 512 clocks while the cell currents return, and the output is within 1 LSB of its final value after the wake-up time of the table. RST_N clears the coefficients, the gear and every pipeline register, and seeds the dither. Drive RST_N from high to low: the gear register resets on its falling edge.

Electrical characteristics
--------------------------

Each row gives the specification's limit, the worst figure over the corners or mismatch samples that its row names, where it occurred, and where the figure comes from. "Extracted" means the drawn MSB core's extracted netlist (capacitance only) with the other blocks as schematics with estimated wire loads. The model rows take their parameters from block simulations at the same corner and mismatch seed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 16 24

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - Resolution, sample rate
     - 10 bit, 200 MS/s
     -
     -
     - design
   * - Full-scale differential swing (peak to peak)
     -
     - 0.379, 0.408, 0.440 V
     - ff_hot, tt, ss_cold
     - top bench ramp gain (0.948, 1.021, 1.099), extracted
   * - Calibrated INL at most 1.0 LSB, share of 200 seeds
     - at least 95%
     - 100% (worst seed 0.88 LSB)
     - ss_cold, seed 16
     - model
   * - INL before calibration, 200 seeds
     -
     - 0.10 to 0.45 LSB (median 0.20)
     - ss_cold
     - model
   * - INL after calibration, 200 seeds
     -
     - 0.11 to 0.88 LSB (median 0.34, 95th percentile 0.62)
     - ss_cold
     - model
   * - Calibrated INL at most 0.5 LSB (stretch)
     - at least 95%
     - 79.5%, missed
     - ss_cold
     - model
   * - Calibrated SFDR, 17/128 fs, with every line's rise and fall charge
     - at least 60 dB
     - 66.88 dB (69.65 dB without the charges)
     - ss_cold, seed 11
     - model with the charge deck, T and F at the routed delay, 20 seeds a corner
   * - Calibrated SFDR, 57/128 fs, with the charges (stretch)
     - at least 55 dB
     - 63.88 dB
     - ss_cold, seed 5
     - model with the charge deck, T and F at the routed delay, 20 seeds a corner
   * - Spread (sigma) of the switching instants, lines of 16 LSB or more, worse direction
     - at most 8 ps (own row)
     - 6.625 ps
     - ss_cold, seed 19
     - charge deck, T and F at the routed delay, 20 seeds a corner
   * - Mean instant steered to OUTN less steered to OUTP, the same lines
     - at most 5 ps (own row)
     - 3.705 ps
     - ss_cold, seed 5
     - charge deck, T and F at the routed delay, 20 seeds a corner
   * - Decisions until every coefficient stays within 0.25 LSB of final
     - at most 65536
     - 37572
     - ss_cold, seed 165
     - model, 200 seeds
   * - The same after 16384 decisions idle at D = 512
     -
     - 38428
     - ss_cold, seed 60
     - model, 200 seeds
   * - Uncalibrated SFDR of the array, 17/128 fs over 128 samples, nominal devices, T and F at the routed delay
     - at least 60 dB (own row)
     - 73.300 dB (73.682 at tt, 73.516 at ss_cold)
     - ff_hot
     - array_tone bench, extracted
   * - Uncalibrated SFDR of the whole circuit, 17/128 fs over 128 samples, logic in co-simulation at its routed delays, CAL_EN low, nominal devices
     - at least 60 dB (own row)
     - 72.051 dB (73.128 at tt, 73.247 at ff_hot)
     - ss_cold
     - tone bench, whole circuit, extracted
   * - Uncalibrated SFDR, model against extracted array, 17/128 fs over 128 samples
     - at most 3 dB apart
     - 0.03 to 2.45 dB apart over three seeds a corner with T and F at the routed delay (array 65.10 to 73.51 dB), run outside CI because the nine runs take about 175 CPU-minutes (``make agreement`` on revision 9094b02, whose drivers had neither the input buffer nor the clocked keepers of the present ones, not rerun since; 1100 to 1284 CPU-seconds a run with nine side by side)
     -
     - extracted array and model
   * - Ramp INL, 128 points in steps of 8 codes, logic in the loop
     - at most 1.0 LSB
     - 0.0272 LSB
     - tt
     - whole circuit, extracted
   * - Largest error of an 8-code ramp step
     - at most 1.0 LSB
     - 0.2736 LSB
     - ss_cold
     - whole circuit, extracted
   * - Full-scale step settling to 0.5 LSB, the array alone (the specification's row)
     - at most 4 ns
     - 1.477 ns
     - ss_cold
     - array_step bench, array, extracted
   * - Full-scale step settling to 0.5 LSB, whole circuit, within the step's period, which holds a track of the sample-and-hold or of its dummies
     -
     - 4.139 ns, past 4 ns (2.434 at tt, 2.488 at ff_hot)
     - ss_cold
     - top bench, whole circuit, extracted
   * - Wake-up to within 1 LSB after PD falls
     - at most 2 us
     - 485 ns
     - ss_cold
     - whole circuit, extracted
   * - Power-down current, logic leakage included
     - at most 10 uA
     - 7.963 uA (analog 0.556 uA, logic 1.15 x 6.441 uA)
     - ff_hot
     - whole circuit and OpenSTA on the synthesised logic
   * - Analog power, 200 MS/s, codes alternating 0 and 1023
     - at most 24 mW
     - 11.200 mW
     - tt
     - whole circuit, extracted
   * - Comparator offset sigma, 30 mismatch samples
     - at most 2 mV
     - 1.602 mV
     - ff_hot
     - comparator with preamplifier
   * - Comparator noise at its input, estimate
     -
     - 0.21 to 0.30 mV rms (0.80 to 1.56 LSB at the output)
     - ss_cold to ff_hot
     - .noise of the preamplifier plus kT/C of the hold capacitors

Every period of the whole circuit holds one track: the sample-and-hold's in the sampled period and its dummies' in the other three. Each track connects 200 fF a side, shorted beforehand to its pair's common mode, to OUTP and OUTN, which give up C (V - V_cm), about 0.2% of their level, and return within the period. In the period means, and so in the spectrum, that is a gain, and the whole circuit's tone reads 0.55, 1.47 and 0.05 dB below the array's at tt, ss_cold and ff_hot, in the same run. The level at the end of a period comes later than in the array alone, as the settling rows show, and the top bench, which reads each ramp level over the last 1.5 ns of its period, reads 0.3035 LSB of INL at ss_cold (0.0272 at tt, the ramp INL row's corner). At ss_cold the whole circuit's full-scale step is within 0.5 LSB only after 4.139 ns by the top bench, past the 4 ns that the specification's step row sets for the array alone; the bench's time points there lie 0.4 to 0.7 ns apart, and against the level at the end of the following period the output enters the band between 3.83 and 4.21 ns. SAMPLE's edge starts the tracks, and both figures grew when the co-simulation came to drive SAMPLE like its flop's output stage, in place of an ideal source through 1 kohm: the ramp INL at ss_cold went from 0.1366 to 0.3038 LSB (``signoff sim`` on the work tree). On the sense bench the smallest input at the strobe after a full-range tap change is 286, 289 and 215 uV at tt, ss_cold and ff_hot, with the DAC 2 LSB from the reference.

The power-down row adds 1.15 times OpenSTA's leakage of the synthesised logic at ff_100C_1v95. The routed logic of the same CI run (flow bench) leaks 7.283 uA at ff_100C_1v95, 1.131 times the synthesised figure, so the row's allowance of 1.15 times covers the flow's latches, buffers and clock tree.

Calibration corrects static errors only, so the calibrated spectrum keeps the harmonics of the switching's timing. The calibrated SFDR rows therefore come from the model with a rise and a fall charge for every line, measured by the charge deck at the same corner and seed on the array's own mismatch draws, and with each period of the record integrated exactly. The model also takes each period's track of the sample-and-hold or its dummies, C (V - V_cm) from each side, which is a gain. The drivers switch every line of 16 LSB or more within 6.625 ps (sigma) of the others and within 3.705 ps between the two directions at the worst seed, so against the charge-free figure of the same seed the charges lower the calibrated SFDR by at most 5.30 dB (67.22 against 72.52 dB at ss_cold seed 12) and raise it at some seeds by up to 0.64 dB (tt seed 13). The instants carry about 2 ps rms of numerical noise from the placement of the simulator's time points, which the spread figure includes.

The full-scale swing differs between corners because the loads are on-chip poly resistors. The string is the same poly and its current comes from the same bias, so the reference scales with the output and calibration is unaffected.

Calibration
-----------

Calibration runs in the background whenever CAL_EN is high. Each of the sixteen MSB levels, level zero included, has a coefficient h of 16 bits with 9 fraction bits. The correction applied to a code of level m is c = floor(h[m] + u), where u is a fresh 9-bit fraction from a 16-bit LFSR every clock, so the mean correction equals h itself. Each decision moves h by 2^-6 LSB for the first 128 updates of each level in turn, from level 0 to level 15, and by 2^-9 LSB after that. The gear survives power-down. A comparator offset shifts every coefficient alike and does not appear as INL.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Decisions to settle, 200 seeds at ss_cold
     - 26242 to 37572 (worst seed 165), about 12 ms of uniformly distributed codes
     - model
   * - Comparator offset referred to the output, 200 seeds at ss_cold
     - -11.3 to +12.8 LSB
     - model, block simulations of each seed
   * - Comparator noise referred to the output, estimate
     - 0.80 to 0.89 LSB rms at ss_cold, 1.17 at tt, 1.56 at ff_hot
     - model, block simulations
   * - Dither's cost in SNR
     - about 4.8 dB against a plain 10-bit quantiser
     - the correction's error variance, 1/12 + 1/6 LSB squared

In the model the MSB cells, each 64 fingers of the fine unit, match to about 0.08%, so the uncalibrated INL is already 0.10 to 0.45 LSB at ss_cold. Calibration ties each level to a tap of the string, and the calibrated INL then follows the string, the loads and the fine section's gain against the string, which leaves a sawtooth within each level (INL plot below). The calibrated INL is 0.11 to 0.88 LSB, inside the 1.0 LSB limit on every seed, but above the uncalibrated figure on most. The coefficients also absorb the comparator's offset, up to 12.8 LSB referred to the output over these seeds, which never appears as INL.

After a reset with CAL_EN low every coefficient is zero, and you measure the uncalibrated DAC.

Power and area
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Analog power at 200 MS/s, tt
     - 11.200 mW
     - power bench, whole circuit
   * - Power-down current, ff_hot
     - 7.963 uA
     - pd bench
   * - Drawn MSB core
     - 470.1 x 71.0 um, 33376 um2
     - layout/msb_core.tcl
   * - Logic core after the stock flow
     - 28702 um2
     - flow bench

The logic's dynamic power is not simulated.

Calibration logic
-----------------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Logic bench, every output and coefficient against the model at every period
     - 0 mismatches in 98888 periods, 3626 decisions
     - CI run of 6fb76ec
   * - Unknown output bits after reset, RTL and synthesised netlist with the kit's cell models
     - 0
     - reset test of ``logic/reset_test.py``, CI run of 6fb76ec
   * - Routing violations, stock OpenROAD flow (sky130hd)
     - 0
     - flow bench, CI run of 6fb76ec
   * - Worst slack with a 5% derate, slow and fast Liberty
     - 0.000 ns slow (REF_A at ss_n40C_1v60, which must settle 1.25 ns before the next edge), 0.072 ns fast
     - flow bench, CI run of 6fb76ec
   * - Earliest change of T, F, REF_A and COMP_CLK after the CLK edge, fast corner
     - 2.752 ns, against the 1.5 ns the drivers need
     - flow bench, CI run of 6fb76ec
   * - Latest change of T and F after the CLK edge, slow corner
     - 4.482 ns, which settles in the drivers' master 0.175 ns before the master closes (driver_input bench)
     - flow bench, CI run of 6fb76ec
   * - Routed leakage at ff_100C_1v95
     - 7.283 uA, 1.131 times the synthesised 6.441 uA
     - flow bench, CI run of 6fb76ec

Plots
-----

Each plot names its run under it. The INL and convergence plots show ss_cold seed 16, the seed with the largest calibrated INL of that run, and the spectra the model_sfdr seed with the lowest calibrated SFDR. The tone plot shows the array alone (array_tone bench) and the whole circuit (tone bench) at the three corners. The plot of the switching instants puts the charge deck of the drivers of revision 9165d63, before their input buffer and clocked keepers, with T and F at the routed delay (``signoff sim`` of the model_sfdr bench on that revision, ss_cold seed 1), beside the present ones. The plots are made by ``doc/plots.py`` from the run's folders.

.. image:: inl.png

.. image:: spectrum.png

.. image:: array_tone.png

.. image:: convergence.png

.. image:: step.png

.. image:: wake.png

.. image:: instants.png

.. image:: msb_core_layout.png
