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

RESULTS_TABLE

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
