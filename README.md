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

All figures below come from one run of `signoff run signoff/sylca.toml` on the schematics (the sign-off run of `make check`, clean-clone run of `bash .ci/run` on revision b8e2b86, 2026-12-19). Each transistor figure is the worst over the corners that its row names: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). No layout is drawn yet, so nothing here is from an extracted netlist.

| Row | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Ramp INL, whole circuit with the logic in the loop | at most 1.0 LSB | 0.0216 LSB | tt | transistors |
| Ramp DNL of an 8-code step, whole circuit | at most 1.0 LSB | 0.0503 LSB (from 0.0095 to 0.0503) | all three | transistors |
| Full-scale step settling to 0.5 LSB, array | at most 4 ns | 2.464 ns (from 1.4 to 2.464) | all three | transistors, schematic core |
| Wake-up to 1 LSB after PD falls | at most 2 us | 1730 ns (from 1525 to 1730) | all three | transistors |
| Power-down current with the logic's leakage | at most 10 uA | 9.205 uA (analog 2.052 uA, logic 1.15 x 6.22 uA) | ff_hot | transistors and OpenSTA |
| Analog power at 200 MS/s | at most 24 mW | 8.789 mW | tt | transistors |
| Comparator offset sigma, 30 mismatch samples | at most 2 mV | 1.345 mV (from 1.235 to 1.345) | all three | transistors |
| Calibrated INL, SFDR, convergence, model agreement | see the specification | not built yet | | model |
| Logic bench, reset test, flow | see the specification | not built yet | | logic |

The top bench also checks the calibration loop's sign on transistors. It idles at D = 512 with calibration on and fails unless DEC takes both values in the last 16 of 64 decisions. It then presets every coefficient to -8 LSB and then +8 LSB, samples D = 64 and then D = 960 with the opposite code in the other three periods, and fails unless DEC is 1 and then 0. The open items are listed in `signoff/pending`, which `make check` prints.

Note these weak points of this revision. The power-down current has 0.8 uA of margin, and most of it is the logic's leakage (6.22 uA by OpenSTA at ff_100C_1v95 against a 5.65 uA budget). Wake-up takes 1.5 to 1.7 us against the plan's 1 us, because VBN carries about 100 pF of cell gate. At ss_cold the sense path needs more than 10 ns to settle after a full-range change of the reference tap, which is listed as open.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.8 V analog supply for the cells, loads, drivers, bias, reference, S/H and comparator |
| VDDD, VSSD | supply | 1.8 V logic supply |
| CLK | input | 200 MHz sample clock; hold it low in power-down |
| D[9:0] | input | offset-binary code, registered on the rising edge of CLK |
| RST_N | input | asynchronous reset, active low; clears every coefficient |
| PD | input | power-down, active high, asynchronous |
| CAL_EN | input | coefficient updates on (1) or frozen (0); the correction is always applied |
| IREF | input | 62.5 uA reference current, sunk by the bias diode (about 0.85 V at the pin, also in power-down) |
| OUTP, OUTN | output | differential output across the on-chip 50 ohm loads, V(OUTP) - V(OUTN) = 0.391 mV x (D - 511.5) |

The analog output follows D by three clock periods plus the drivers' delay (about 0.7 ns at tt, read off the top bench's output). In power-down the bias keeps IREF flowing and holds VBN, the cascode line goes to VSSA, the clocks stop, and the coefficients are kept. The output is back within 1 LSB within 2 us of PD falling. After PD falls, coefficient updates stay blocked for about 512 clocks while the cell currents return. With CAL_EN = 0 after a reset, every coefficient is zero and you measure the uncalibrated DAC.

## Blocks

| Block | File | Design |
|---|---|---|
| bias | circuits/bias.spice | IREF into 16 fine units with cascodes; VCASN from a mirrored branch that switches off in power-down |
| fine unit | circuits/fine_unit.spice | 2.4/6.5 um source (about 0.64% current sigma at ss_cold, estimated from gm/I; no Monte Carlo run yet) and a short cascode |
| fine_dac | circuits/fine_dac.spice | 127 separate fine units in 7 binary bits, one switch pair a bit |
| msb_core | circuits/msb_core.spice | 15 cells of 64 fingers of the fine unit's geometry, in centre-out order |
| switch_driver | circuits/switch_driver.spice | master-slave latch, outputs crossing high at the switch gates (the dissertation's section 5.2.2) |
| clock_tree | circuits/clock_tree.spice | gated root and four leaves for the 22 drivers |
| loads | circuits/loads.spice | two 20 x 21 um res_generic_po resistors of 50 ohm nominal |
| ref_dac | circuits/ref_dac.spice | 64 segments of the loads' geometry, a 16-unit replica, two PMOS tap trees |
| sample_hold | circuits/sample_hold.spice | bottom-plate sampling on 200 fF MIM capacitors, CLK-timed hold (the dissertation's section 5.4) |
| comparator | circuits/comparator.spice | two-stage resistor-loaded NMOS preamplifier, StrongARM latch, SR latch |
| cal_logic | logic/*.sv | pipeline, dithered correction, sign-error LMS with a two-step gear, latch coefficient file |

## Running it

You need the tools of this machine's chip image on the PATH: ngspice 45 with its XSPICE code models and the Icarus co-simulation library, Icarus Verilog, Yosys, OpenSTA (`sta`), the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. Python packages are listed in `requirements.txt`.

Run the whole circuit at the typical corner, which prints its figures:

```
make top
```

Run the tests, which build everything from source, run pytest, then `signoff run` on every configuration in `signoff/`, and print the open items:

```
make check
```

While you design, run one bench at one corner, for example `signoff sim signoff/sylca.toml array_step --corner tt`. Two developer decks stay outside the sign-off configuration, because no row reads them: `benches/sense_chain.sp` (reference, S/H and comparator at grid codes, with the S/H gain) and `benches/logic_smoke.sp` (the logic in co-simulation). `make -C logic check` runs the logic's own Icarus testbench, which pytest also runs.

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`, with its best figure and reason, and the check passes while that holds. `SIGNOFF FAIL` fails the check.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the parents `array` and `sylca` |
| benches/ | ngspice decks, their post scripts and the command benches |
| logic/ | the calibration logic in SystemVerilog, its d_cosim wrapper, synthesis and leakage scripts |
| model/ | measurement code (and, later, the Python model) |
| signoff/ | the configuration, the copy of the locked limits, and the open items |
| tests/ | pytest |
| doc/ | design review, design notes |
