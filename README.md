# Sylca

Sylca is a 10-bit, 200 MS/s current-steering transmit DAC hard macro for the I/Q baseband of a short-range radio, on SKY130 at 1.8 V. Fifteen unary MSB cells of 64 LSB and a 7-bit binary fine section steer 4 mA of full-scale current into two on-chip 50 ohm loads, which gives 0.4 V peak-to-peak differential and a 0.39 mV LSB. A background calibration compares each MSB level with a 64-segment resistor string through a sample-and-hold and a comparator, and a multipath sign-error LMS filter subtracts the error in the digital domain (A. Fenaroli, "Techniques for High Speed and Low Power Digital-to-Analog Converters", doctoral dissertation, Politecnico di Milano, 2014, sections 4.4 and 4.5). The current cells can therefore stay small and fast.

```
 D[9:0] CLK RST_N PD CAL_EN
        |
 +------v--------------------------------------------+
 | cal_logic (SystemVerilog)                          |
 |  m = D[9:6] -> T[14:0] thermometer                 |
 |  F = D[5:0] + 32 - c[m]        (7 bits, 0..127)    |
 |  h[0..15] += mu * DEC on grid codes (D[3:0] = 0)   |
 +---+-----------+--------------+-----------+--------+
     | T, F      | SAMPLE       | REF_A[5:0] ^ DEC
     v           v              v           |
 switch_driver  sample_hold <-- ref_dac     comparator <-- COMP_CLK
   x22 (CLK)     ^    |  VREFP/N   ^          ^
     |           |    +------------|----------+
     v           |                 | 62.5 uA replica (VBN, VCASN)
 msb_core + fine_dac ==> OUTP/OUTN ==> loads (2 x 50 ohm to VDDA), 1 pF per side
     ^
   bias <-- IREF 62.5 uA
```

## Results

The figures below come from the clean-clone run of `bash .ci/run` on revision 6fb76ec (2026-12-22, 41.3 minutes on 8 cores, 212.6 CPU-minutes, exit 0 with SIGNOFF OPEN), which runs `signoff run` on `signoff/msb_core.toml` and `signoff/sylca.toml`, unless a row names another run. Each transistor figure is the worst over the corners that its row names: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The MSB core is drawn, and every bench that holds it (array_step, wake, pd, power, top, loop, preset) simulates its extracted netlist, capacitance only. The other blocks are schematics with estimated wire loads. The model rows take their parameters from block simulations at the same corner and mismatch seed (`benches/model_blocks.py`), and the calibrated SFDR rows also take each line's current, rise and fall charge and switching instants from the charge deck at that corner and seed (`benches/agreement_charges.py`, run by `benches/model_sfdr.py`). The array's tone, the charge deck and the agreement drive T and F at the logic's routed output delay that the whole-circuit benches use (`benches/logic_delays.spice`): the latest change at ss_cold (4.482 ns after the CLK edge) and tt (3.409 ns), and the earliest at ff_hot (2.942 ns, where the latest is 3.119 ns). The datasheet, `doc/datasheet.rst`, gives every figure with its conditions and plots.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Calibrated INL at most 1.0 LSB | 95% of 200 seeds | 100% (worst 0.88 LSB) | ss_cold | model |
| Calibrated SFDR, 17/128 fs, with every line's rise and fall charge | at least 60 dB | 66.88 dB (69.65 dB without the charges) | ss_cold, seed 11 | model with the charge deck, T and F at the routed delay, 20 seeds a corner |
| Calibrated SFDR, 57/128 fs, with the charges (stretch) | at least 55 dB | 63.88 dB | ss_cold, seed 5 | model with the charge deck, T and F at the routed delay, 20 seeds a corner |
| Coefficients within 0.25 LSB of final | at most 65536 decisions | 37572 | ss_cold, seed 165 | model, 200 seeds |
| Uncalibrated SFDR, model against extracted array | at most 3 dB | met outside CI with T and F at the routed delay, 0.03 to 2.45 dB apart over three seeds a corner (array 65.10 to 73.51 dB), and open in CI because the nine runs take about 175 CPU-minutes (`make agreement` on revision 9094b02, whose drivers had neither the input buffer nor the clocked keepers of the present ones, not rerun since; 1100 to 1284 CPU-seconds a run with nine side by side) | | extracted array and model |
| Ramp INL, whole circuit with the logic in the loop | at most 1.0 LSB | 0.0272 LSB | tt | transistors, extracted core |
| Ramp DNL of an 8-code step, whole circuit | at most 1.0 LSB | 0.2736 LSB (from 0.0282) | all three | transistors, extracted core |
| Full-scale step settling to 0.5 LSB, array | at most 4 ns | 1.477 ns (from 0.832) | all three | transistors, extracted core |
| Full-scale step settling to 0.5 LSB, core alone | at most 4 ns | 1.14 ns (from 0.903) | all three | extracted core |
| Wake-up to 1 LSB after PD falls | at most 2 us | 485 ns (from 435) | all three | transistors, extracted core |
| Power-down current with the logic's leakage | at most 10 uA | 7.963 uA (analog 0.556 uA, logic 1.15 x 6.441 uA) | ff_hot | transistors and OpenSTA |
| Analog power at 200 MS/s | at most 24 mW | 11.200 mW | tt | transistors, extracted core |
| Comparator offset sigma, 30 mismatch samples | at most 2 mV | 1.602 mV (from 1.343) | all three | transistors |
| Logic against the model, every period | 0 mismatches | 0 | | Icarus |
| Unknown output bits after reset, RTL and synthesised netlist | 0 | 0 | | Icarus |
| Routing violations, stock OpenROAD flow | 0 | 0 | | OpenROAD, flow bench |
| Worst slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.000 ns slow (REF_A at ss_n40C_1v60), 0.072 ns fast | | OpenSTA on the routed netlist |

The project's own rows hold these checks, each met in that run:

| Row | What it checks | Bench |
|---|---|---|
| loop_sign | idle at D = 512 with calibration on from reset, DEC takes both values in decisions 49 to 64, so a loop of the wrong sign would run away | loop, whole circuit with the logic, three corners |
| preset_sign | every coefficient preset to -8 and then +8 LSB, D = 64 and then 960 sampled with the opposite code in the other three periods, and every one of the 16 decisions has the right sign | preset, whole circuit with the logic, three corners |
| sense_errors | eight full-range tap changes (taps 4 and 60) with the DAC 2 LSB above or below the reference, no wrong decision | sense, reference, S/H and comparator, three corners |
| inl_cal_seeds | calibrated INL at most 1.0 LSB on each of two seeds at ss_cold (0.32 and 0.53 LSB), the short run that the fine section's planted fault aims at | model_seed |
| array_sfdr | uncalibrated 17/128 fs SFDR over 128 samples of the array with the extracted core, nominal devices and T and F at the routed delay, at least 60 dB: 73.682, 73.516 and 73.300 dB at tt, ss_cold and ff_hot | array_tone, three corners |
| tone_sfdr | uncalibrated 17/128 fs SFDR over 128 samples of the whole circuit, the logic in co-simulation at its routed delays with CAL_EN low, the sample-and-hold and comparator running, extracted core and nominal devices, at least 60 dB: 73.128, 72.051 and 73.247 dB at tt, ss_cold and ff_hot | tone, three corners |
| timing_spread | spread (sigma) of the switching instants of the lines of 16 LSB or more (T0 to T14, F4 to F6), the worse of the two directions, at most 8 ps: worst 6.625 ps (ss_cold, seed 19) | model_sfdr's charge deck, T and F at the routed delay, 20 seeds at three corners |
| timing_direction | mean instant of a line steered to OUTN less that of one steered to OUTP over the same lines, at most 5 ps: worst 3.705 ps (ss_cold, seed 5) | model_sfdr's charge deck, T and F at the routed delay, 20 seeds at three corners |
| driver_input | T0's and T14's drivers, each line driven through its wire from the routed logic's output latch (sky130_fd_sc_hd__dlrtn_1), changing 0.1 ns after CLK falls and at the routed output delay, take every one of 52 bits on the next CLK edge and hold it to the edge after: 0 missed at tt, ss_cold and ff_hot; a change at the routed delay settles in the master 1.429, 0.175 and 1.929 ns before the driver's clock closes it, and switches within 0.00, 1.10 and 0.00 ps of an early change | driver_input, nominal devices, three corners |

The planted faults are caught in the same run: VREFP and VREFN exchanged between the reference and the S/H (row sense_errors), one cell's OUTP and OUTN straps exchanged in the drawn core (LVS), bit 3 of the fine section built from sixteen units (row inl_cal_seeds, 9.75 and 10.58 LSB) and the update's sign reversed for level 11 (row logic_bench, 98849 periods of 98888 wrong). The core row comes from `signoff run signoff/msb_core.toml`, which also passes DRC in KLayout and Magic and LVS in netgen, and ends in SIGNOFF PASS. The open items are listed in `signoff/pending`, which `make check` prints. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI (see `doc/crossings.rst`), and every block passes there.

Note these weak points of this revision. The whole CI run is above the project's 180 CPU-minutes (next section), and the agreement of the model with the extracted array is not run in CI, because its nine array transients take about 175 CPU-minutes on the same machine (`signoff/pending`). The tone figures move by up to about 0.6 dB with the order in which Magic lists the extracted core's capacitors, which changes from one extraction to the next: at ss_cold the array alone read 73.826 and 73.673 dB and the whole circuit 73.126 and 72.672 dB in the clean-clone runs of revisions 43b5a7a and 9a409f9, which hold the same circuits and benches. With the present drivers the whole circuit read 72.051 and 71.447 dB at ss_cold in the runs of revisions 6fb76ec and 67dcc02, which also hold the same circuits and benches. The fine unit's spread reads 0.73% at ss_cold against 0.75%, and the replica's 0.169% against 0.2%, close enough that other mismatch draws read 0.227% once (`doc/design_notes.rst`). REF_A settles 3.743 ns after the CLK edge at ss_n40C_1v60 against its 3.75 ns bound, which leaves the slow slack at 0.000 ns. The switching instants carry about 2 ps rms of numerical noise from the placement of the simulator's time points, and the timing rows read it as spread. After a full-range tap change at ss_cold a decision is still shifted by about +0.78 or -0.61 LSB at the DAC output, depending on the direction of the change (sense bench), and the model carries that shift. The calibrated INL is above the uncalibrated INL on most seeds (datasheet, calibration). The sense bench drives REF_A, SAMPLE and COMP_CLK 1.5 ns after the edge, not at the routed delays, which only the whole-circuit benches use. Every period of the whole circuit holds a track of the sample-and-hold or of its dummies, which the outputs recover from within the period: the top bench reads a full-scale step of the whole circuit settled to 0.5 LSB after 4.139 ns at ss_cold, past the 4 ns of the specification's step row, which the project reads on the array alone (1.477 ns), and after 2.434 ns at tt and 2.488 ns at ff_hot. Its time points at the end of that period lie 0.4 to 0.7 ns apart, and against the level at the end of the following period the output enters the band between 3.83 and 4.21 ns (same run's waveform). The top bench, which reads the last 1.5 ns of each period, reads 0.3035 LSB of ramp INL at ss_cold. Both come from SAMPLE's edge, which starts the tracks: with SAMPLE driven like its flop's output stage, in place of an ideal source through 1 kohm, the ramp INL at ss_cold went from 0.1366 to 0.3038 LSB (`signoff sim` on the work tree, design notes). The whole-circuit tone took 1088 to 1321 seconds a corner by ngspice's count, the costliest bench of CI, above the project's bound of 15 CPU-minutes for one run at all three corners.

## Matching and correction range

The mismatch bench reads every spread in one operating point, 30 fixed-seed samples at each corner (same CI run).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| unit_match, fine unit sigma over mean, spread of 16 units a sample | at most 0.75% | 0.607% | 0.729% | 0.539% |
| cell_match, MSB cell over 64 fine units | at most 1.07% | 0.070% | 0.083% | 0.062% |
| bias_match, full-scale current against IREF | at most 0.75% | 0.340% | 0.428% | 0.291% |
| replica_match, replica over 16 fine units | at most 0.20% | 0.141% | 0.169% | 0.125% |
| load_match, output load | at most 0.60% | 0.543% | 0.543% | 0.543% |
| segment_match, string segment, spread of 64 a sample | at most 0.60% | 0.445% | 0.445% | 0.445% |

The coefficients saturate at plus and minus 32 LSB. The table below refers the comparator's offset to the DAC output through the S/H gain of the sense bench, and takes the static terms (loads, replica and string against the fine section, the sum of 15 MSB cells) from the coefficient that the mismatch bench computes at level 0 in each sample, without the comparator.

| Term | Sigma (LSB) | 3 sigma (LSB) | Source |
|---|---|---|---|
| Comparator offset, 1.602 mV over the S/H gain 0.517 and the 0.3705 mV LSB (ff_hot) | 8.36 | 25.1 | comp_offset and sense rows |
| Static error at level 0, mean +0.66 LSB (ff_hot) | 3.02 | 9.1 | mismatch bench |
| Root sum of squares plus the mean | 8.89 | 27.3 of 32 |  |
| Linear sum plus the mean |  | 34.8 of 32 |  |

The worst corner is ff_hot, where the S/H gain is lowest and the offset largest. At tt the two totals are 22.7 and 29.8 LSB, and at ss_cold 20.2 and 27.1 LSB. The root sum of squares stays inside the range at every corner, but at ff_hot it exceeds the plan's 26 LSB, and the linear sum exceeds the range by 2.8 LSB. Two figures moved against the plan: the S/H gain is 0.52 to 0.56 rather than 0.8, and the comparator's offset sigma reads 1.34 to 1.60 mV from the plain deck that signoff now runs, rather than the plan's 1.2 mV (the earlier Python search read 1.20 to 1.40 mV with other mismatch draws, see `doc/design_notes.rst`). In the model, the largest offset over the 200 seeds at ss_cold is 12.8 LSB at the output, and every seed converges. Note that with m=64 and mult=64 the kit scales a cell's mismatch as 64 separate fingers, so the schematic and the extracted core give the MSB cells the spread of 64 units.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.8 V analog supply for the cells, loads, drivers, bias, reference, S/H and comparator |
| VDDD, VSSD | supply | 1.8 V logic supply |
| CLK | input | 200 MHz sample clock, which needs edges of 50 ps or faster: the SFDR figures were read with 50 ps edges and hold only for such a clock; hold it low in power-down |
| D[9:0] | input | offset-binary code, registered on the rising edge of CLK |
| RST_N | input | asynchronous reset, active low; clears every coefficient |
| PD | input | power-down, active high, asynchronous |
| CAL_EN | input | coefficient updates on (1) or frozen (0); the correction is always applied |
| IREF | input | 62.5 uA reference current, sunk by the bias diode (about 0.85 V at the pin, also in power-down) |
| OUTP, OUTN | output | differential output across the on-chip 50 ohm loads, V(OUTP) - V(OUTN) = 0.391 mV x (D - 511.5) |

The analog output follows D by three clock periods plus the drivers' delay. The lines switch 0.41 ns (ff_hot), 0.48 ns (tt) and 0.75 ns (ss_cold) after the CLK edge on average (model_sfdr bench's charge deck). T and F must change no earlier than 1.5 ns after a CLK edge, and a change must settle in the drivers' master before the next edge closes it: driven from the routed logic's output latch, a change at the routed output delay settles there 0.175 ns (ss_cold), 1.429 ns (tt) and 1.929 ns (ff_hot) before the driver's clock closes the master, and switches within 1.10 ps of a change made as the latch opens (driver_input bench). Each driver loads its line with one inverter of 2/3 um. In power-down the bias keeps IREF flowing and holds VBN, the cascode line goes to VSSA, the clocks stop, and the coefficients are kept. The output is back within 1 LSB 435 to 485 ns after PD falls (wake bench, same run). While awake, VBN is driven by its own diode at four times IREF, which is why the wake-up is short. After PD falls, coefficient updates stay blocked for about 512 clocks while the cell currents return. With CAL_EN = 0 after a reset, every coefficient is zero and you measure the uncalibrated DAC.

## Blocks

| Block | File | Design |
|---|---|---|
| bias | circuits/bias.spice | IREF into 16 fine units with cascodes. While awake, VBN comes from a 64-unit diode fed with four times IREF through a low-threshold PMOS mirror, which restores VBN after wake-up four times faster. In power-down the mirror stops, a switch holds VBN on the IREF node, and VCASN goes to VSSA |
| fine unit | circuits/fine_unit.spice | 2.4/6.5 um source and a short cascode |
| fine_dac | circuits/fine_dac.spice | 127 separate fine units in 7 binary bits, one switch pair a bit |
| msb_core | circuits/msb_core.spice, layout/msb_core.tcl | 15 cells of 64 fingers of the fine unit's geometry, in centre-out order; drawn, and simulated from its extracted netlist |
| switch_driver | circuits/switch_driver.spice | master-slave latch whose two halves are mirror images from the master to DP and DN; the line drives one inverter, which with a second one feeds the master's two pass gates, and the master's keepers are off while it is open, so nothing fights the logic's output latch; a slave fed from equal inverters, three tapered buffers, outputs crossing high at the switch gates (the dissertation's section 5.2.2) |
| clock_tree | circuits/clock_tree.spice | gated root, trunk, two branches and four leaves of six loads each (22 drivers and two dummy loads), with the thermometer lines spread over the leaves and stubs of equal length; the wires carry resistance and capacitance estimated from the drawn row |
| loads | circuits/loads.spice | two 26 x 27.3 um res_generic_po resistors of 50.7 ohm at tt |
| ref_dac | circuits/ref_dac.spice | 66 segments of the loads' geometry, two of them above tap 0 so the reference's common mode matches the DAC output's, a 16-unit replica, two PMOS tap trees of 3 um switches |
| sample_hold | circuits/sample_hold.spice | bottom-plate sampling on 200 fF MIM capacitors, CLK-timed hold (the dissertation's section 5.4); the bottom plates are shorted to their common mode before each track, and a dummy pair tracks in the other three periods, so the outputs give up the same share of their level every period |
| comparator | circuits/comparator.spice | two-stage resistor-loaded NMOS preamplifier at 20 uA a side, StrongARM latch, SR latch |
| sense_path | circuits/sense_path.spice | wiring of ref_dac, sample_hold and comparator |
| cal_logic | logic/*.sv | pipeline, dithered correction, sign-error LMS with a two-step gear, latch coefficient file |

The drawn core is 470.1 x 71.0 um (33,376 um2, core_area of the same CI run). Each cell is a 30 um strip with its source in 16 rows of four fingers, its cascode in two rows of 32 and its switch pair on top, and the row has dummy fingers at both ends. The OUTP and OUTN buses exchange tracks at the centre of the row, which gave 119.3 and 119.1 fF in the extraction run while the core was drawn (112.7 and 124.2 fF before the exchange). `make layout` writes build/gds/msb_core.gds and the project's extracted netlist, in which each cell's fingers are merged into one device with m and mult equal to their count. Magic extracts every finger separately (1990 MOSFETs, printed by `layout/merge_fingers.py` in every build), which made the array bench at tt take 304.7 CPU-seconds against 79.9 with the merged netlist (`signoff sim` runs while the core was drawn). `signoff/msb_core.toml` checks DRC in KLayout and Magic, LVS in netgen and the row core_settle on the extracted netlist.

![MSB core layout](doc/msb_core_layout.png)

## Running it

You need the tools of this machine's chip image on the PATH: ngspice 45 with its XSPICE code models and the Icarus co-simulation library, Icarus Verilog, Yosys, OpenSTA (`sta`), OpenROAD with the stock flow in `$FLOW_HOME`, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The Makefile builds a Python environment in `build/venv` from `requirements.txt` and puts it first on the PATH, so the benches' post scripts and pytest find their packages.

Run the whole circuit at the typical corner, which prints its figures:

```
make top
```

Run the tests, which build everything from source (logic, stimuli, the drawn core and its extraction), run pytest, then `signoff run` on every configuration in `signoff/`, and print the open items:

```
make check
```

`.ci/run` calls `make check` and prints the CPU time of every process it waited for. The clean-clone run of revision 6fb76ec that gave the figures above, with an empty HOME on an 8-core machine of this kind, took 212.6 CPU-minutes and 41.3 minutes, and it includes the logic's stock flow. That is above the project's 180 CPU-minutes, and on a 2-core machine as fast it would take about 110 minutes, close to CI's whole limit of 120. By ngspice's own count of each run, the whole-circuit tone took 1234, 1321 and 1088 seconds at tt, ss_cold and ff_hot, so at every corner one run is above the project's 15 CPU-minutes, and its three corners add about 61 CPU-minutes to the run; the array_tone bench took 457 to 464 CPU-seconds a corner, the loop bench 431 to 447 seconds, the top bench 288 to 335, the wake bench 222 to 244, the preset bench 136 to 149, the 60 model_sfdr runs 19.0 CPU-minutes together (16 to 22 CPU-seconds each, 10 to 16 of them in the charge deck) and the 200 model runs 21.4 (6 to 10 each). The clean-clone runs of revisions 9a409f9 and 13f8a67, with the drivers before their input buffer and clocked keepers, took 238.9 and 208.0 CPU-minutes, with the tone at 959 to 1198 and 924 to 1172 seconds a corner; the run of revision 43b5a7a, with the same circuits and benches as 9a409f9, took 182.4 CPU-minutes, with the tone at 846 to 1030 seconds a corner, and the run of revision e76658b a day earlier, without the tone bench, took 224.9, with the array_tone bench at 653 to 725 CPU-seconds a corner, so the machine's speed varies and these totals compare only roughly. The last clean-clone run, of revision 67dcc02, which changes only a comment and documents after 6fb76ec, took 220.0 CPU-minutes and 41.7 minutes on the same machine and exited 0 with the same open item; there the whole-circuit tone took 1147, 1293 and 1031 seconds at tt, ss_cold and ff_hot and read 72.917, 71.447 and 73.253 dB, and the array alone 73.827, 73.454 and 73.291 dB, within the spread of the capacitor order. The agreement bench is not in it, because its nine runs took about 175 CPU-minutes together, run beside each other on the same machine.

While you design, run one bench at one corner, for example `signoff sim signoff/sylca.toml array_step --corner tt`. `make layout` writes the drawn core to `build/gds/msb_core.gds` and its extracted netlist to `build/layout/msb_core.spice`. `make crossings` runs each block's shortest bench at six crossings of the ranges, outside CI, and writes `build/crossings/table.md` (about 60 CPU-minutes). `make agreement` runs the agreement bench, three seeds at each corner, outside CI (18 to 21 CPU-minutes a run on the machine of the last CI run), into `build/agreement/`. Two developer decks stay outside the sign-off configuration, because no row reads them: `benches/sense_chain.sp` (reference, S/H and comparator at grid codes) and `benches/logic_smoke.sp` (the logic in co-simulation). `make -C logic check` runs the logic's own Icarus testbench, which pytest also runs.

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`, with its best figure and reason, and the check passes while that holds. `SIGNOFF FAIL` fails the check.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the parents `array`, `sense_path` and `sylca` |
| benches/ | ngspice decks, their post scripts, the command benches and the crossings run |
| layout/ | the Magic Tcl script of the drawn core, its extraction and finger merge, and the plot script |
| logic/ | the calibration logic in SystemVerilog, its d_cosim wrapper, testbenches, synthesis, leakage, reset test and the stock OpenROAD flow's script and configuration |
| model/ | the behavioural model of the DAC (`dac.py`, the dissertation's chapter 3), the calibration loop bit for bit with the RTL (`calibration.py`), the calibrated figures (`figures.py`), and measurement code |
| signoff/ | the configurations, the copies of the locked limits, and the open items |
| tests/ | pytest, its inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet and its plots (made by `doc/plots.py`), design review, design notes, crossings |
