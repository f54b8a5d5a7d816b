Crossed corners
===============

The locked corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat. ``make crossings`` runs each block's shortest bench once at the crossings that the specification's ranges also allow, outside CI, and writes ``build/crossings/table.md``. The passives follow the transistors (high with ss, low with ff) except in the last two crossings, which put them against the transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_cold_rlow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rhigh
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

The array_step and wake rows come from ``python benches/crossings.py array_step pd wake`` on revision 9094b02, with the switch drivers whose master latches settle ahead of the routed T and F, and the wake bench with the logic's routed output delays. The sense row comes from ``python benches/crossings.py sense pd`` on revision d9b88a8, and the pd row from ``python benches/crossings.py pd`` on revision 43b5a7a, both with the sample-and-hold whose bottom plates are shorted before each track and whose dummies track in the other three periods. The comp_offset and core_step rows come from ``make crossings`` on revision f48a5ae of the schematics with the extracted MSB core, with the core bench rerun after its post script's step check was lowered from 0.15 V to 0.12 V, and those blocks have not changed since. Each row is judged against its limit from the specification.

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - Bench
     - Crossing
     - Figure
     - Verdict
   * - array_step
     - ss_hot, ff_hot_low, ff_cold, ss_cold_high, ss_cold_rlow, ff_hot_rhigh
     - settle_ns = 1.847, 1.017, 0.834, 0.963, 1.082, 1.067
     - pass (at most 4 ns)
   * - core_step
     - the same six
     - settle_ns = 1.288, 1.054, 0.909, 0.929, 1.118, 0.914
     - pass (at most 4 ns)
   * - wake
     - the same six
     - wake_ns = 460, 235, 415, 425, 470, 490
     - pass (at most 2000 ns; the worst is 24.5% of it)
   * - sense
     - the same six
     - sense_errors = 0 at each, smallest input 326, 189, 205, 361, 213 and 422 uV (S/H gain 0.577, 0.527, 0.498, 0.559, 0.505 and 0.575)
     - pass
   * - comp_offset
     - the same six, nominal sample
     - vos_mv = -0.0586 or +0.0586
     - ran; the row judges 30 samples at the locked corners
   * - pd
     - the same six
     - ipd_ua = 7.421, 7.59, 7.412, 7.414, 7.41, 7.749 (analog share 0.014, 0.183, 0.005, 0.007, 0.003, 0.341)
     - pass (at most 10 uA; the row itself is at ff_hot)

Failures
--------

The first array and core runs at ff_cold and ss_cold_rlow failed in their post scripts, which required each side of a full-scale step to pass 0.18 V (array) or 0.15 V (core). With resistors low and the supply high the full-scale output is about 0.16 V a side, because the loads are on-chip poly. The check is a guard against a stimulus that did not step, not a limit, and it is now 0.12 V, where both benches pass.

The sense bench read two wrong decisions of eight at ss_hot and ff_hot_rhigh, both hot with the passives high, with the comparator's inputs 0.46 to 0.47 mV (ss_hot) and 0.34 mV (ff_hot_rhigh) on the right side at the strobe. The input was still moving at the strobe, and the preamplifier followed it a few nanoseconds late. With the reference's tap tree switches at 3 um in place of 4 um, the sense bench reads no wrong decision at any of the six crossings (``make crossings`` on revision 4819025, and the table's sense row on revision d9b88a8) or at the three locked corners. The two changes tried before it are in ``doc/design_notes.rst``.

The pd bench at ss_hot and ss_cold_high read 15.88 and 17.76 uA. A separate supply for each block, in a scratch copy of the deck, put the whole analog share in the 22 switch drivers, 0.48 uA each. In each driver the cross-coupled latch's off PMOS, a pfet_01v8_hvt of 0.42/0.5 um, carried it. An operating point of that device alone, off with 1.98 V across it, gave 483 nA at ss and -40 C and 397 nA at ss, 85 C and 1.62 V, against 2 to 10 pA at lengths of 0.35, 0.6 and 1 um. ngspice flags that model bin at ss with a negative Dsub and Pclm. The latch PMOS are now 0.6 um long, and the pd bench reads 7.166 uA at ss_hot and 7.157 uA at ss_cold_high. The array bench with the longer PMOS settled in 1.623, 2.459 and 1.345 ns at tt, ss_cold and ff_hot.
