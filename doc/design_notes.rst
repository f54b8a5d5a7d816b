Design notes
============

Each note records a failure met during design, with its cause and the fix.

Second Icarus simulation in one ngspice run
-------------------------------------------

The first top bench drove D, RST_N and CAL_EN from a stimulus module in a second d_cosim instance on Icarus. ngspice printed "This VVP simulation has already run and can not be reused" and the stimulus instance came up with no ports. Icarus's simulation library holds one simulation a process, and the calibration logic already uses it. The stimulus is now a vector file for a d_source, written by ``benches/top_stimulus.py`` at build time.

Shared unit cell in several schematics
--------------------------------------

The bias, the fine section and the reference replica all use the fine unit. With the unit inside ``fine_dac.spice``, signoff refused the bias schematic, which used a subcircuit it did not define. The unit now has its own file and is listed as a cell of its own.

One wide MSB source against 64 fine units
-----------------------------------------

An MSB cell whose source and cascode were single devices of 64 units' area came out 12% (tt), 19% (ss_cold) and 8% (ff_hot) away from 64 fine units, far outside the 32 LSB correction range. The kit's corner shift of threshold depends on the device width. The MSB source and cascode are now 64 fingers of the fine unit's own geometry, which matched 64 fine units within 0.01% at every corner. Both comparisons come from operating-point decks run while sizing, which are not kept in the project.

Clock kick-through at the switch gates
--------------------------------------

The first switch driver drove the switch gates straight from its slave latch. The slave's clock edges coupled to the gates and gave differential spikes of about 0.7 mV at every clock edge, so the output never settled to half an LSB. Two skewed inverters now buffer each latch output.

Slave latch writing back into the master
----------------------------------------

With the slave's transmission gates fed from the master's storage node, the cross-coupled slave overwrote the master whenever the two disagreed. The slave is now fed from the master's inverters.

Leakage of standard-threshold PMOS
----------------------------------

In power-down at ff_hot the standard pfet_01v8 at L = 0.15 um leaked about 52 nA/um, which gave 10.3 uA in the drivers and the clock tree alone (a power-down deck run while sizing, not kept in the project). Their PMOS devices are now pfet_01v8_hvt.

Balanced driver latches after the operating point
-------------------------------------------------

At ss_cold the operating point of the array bench left some slave latches balanced with both switches off. The cells' first turn-on then pulled about 10 pC of channel charge through VBN, which recovered over microseconds. The array bench now sets each slave latch's starting state with .nodeset.

Sample-and-hold gain
--------------------

With 100 fF hold capacitors the comparator's input capacitance of about 80 fF gave a sample-and-hold gain near 0.45, which refers the comparator's offset to the output at more than twice its size. The hold capacitors are 200 fF a side, and the gain is 0.55 to 0.62 over the corners (sense-chain bench).

Comparator state stuck by the SR latch
--------------------------------------

The StrongARM outputs drove the NOR set-reset latch directly, and the latch's state-dependent load unbalanced the regeneration so that DEC stuck. Two small inverters now separate them.

Preamplifier overload from kickback capacitors
----------------------------------------------

With 50 fF kickback capacitors at the second preamplifier's outputs, the overload at the start of each hold left the preamplifier slow to recover, and DEC was wrong at ss_cold. They are now 20 fF, which is correct at all three corners with little margin.

Time reversal in the Icarus shim
--------------------------------

In the power bench, ngspice rejected analog steps just after the logic's outputs moved, and the Icarus shim reported 151 time reversals of 1 to 36 ps, each an error that voids a run. The shim reports a step-back only when it is longer than one tick of the Verilog time precision. The wrapper's precision is now 100 ps, and every co-simulation deck keeps its time step at 100 ps or less.

Hold race between the logic and the drivers
-------------------------------------------

The first top bench at tt read an INL and a DNL of 8 LSB, with ramp steps of 16 codes next to steps of none. The logic's outputs moved 0.3 ns after the CLK pin's edge, while the drivers' master latches close about 0.7 ns after it, so a driver sometimes took the new code one period early. The co-simulation wrapper now delays the logic's outputs by 1.5 ns, which stands for the logic's clock insertion and clock-to-output delay. The logic flow must keep its outputs at least that late after the CLK pin's edge, as a minimum output delay in its constraints.

Output disturbed by the sampling capacitors
-------------------------------------------

The wake and top benches first judged settling on the raw output, and neither record ever settled to 1 LSB. Each time the S/H starts to track, its 200 fF capacitors, still charged to the reference, are connected to the outputs, and the differential output moves by up to about 0.5 mV in mid-period (top bench at tt, after the full-scale step). It recovers within about 0.5 ns. The benches now read each period's output as its mean over the last 1.5 ns before the next clock edge, as the ramp does. The disturbance itself is a dynamic error that the model and the SFDR rows will have to carry.

Preset check judged across a block boundary
-------------------------------------------

In the first clean-clone CI run the top bench failed at ss_cold with DEC = 0 at code 960 and every coefficient at -8 LSB. The post script had grouped the comparator strobes by time between preset pulses, and the strobe of each block's last frame lands after the next pulse, so it judged frames 1 and 2 of the block instead of 2 and 3. The strobes are now grouped by the code that each one samples.

Slow sense path after a full-range tap change
---------------------------------------------

The same run showed a real weakness. At ss_cold, after REF_A jumped from 4 to 60 with the DAC output already correct to 0.5 LSB, the first two decisions (10 and 30 ns after the jump) read the DAC as below the reference although it lay 8.5 LSB above it. The sense bench (``benches/sense.sp``) drives the reference, the S/H and the comparator through eight full-range tap changes with the DAC 2 LSB from the reference, and it showed three slow elements at ss_cold. Each track starts with the bottom plates leaving the last reference for the new DAC level, which kicked the top plates by about 95 mV, and the 2 um top-plate switches left 8.3 mV of it at the hold (10 mV at the comparator input). The preamplifier, with 30 kohm loads, recovered from that kick slowly, and its first-stage outputs fed back through the input pair's gate-drain capacitance onto the floating top plates, so the comparator still erred on inputs of the right sign. The string relaxes with a time constant of about 3 ns under the trees' capacitance, and the hold disturbed it again because the reference's common mode lay 31.5 LSB above the DAC output's. The top-plate switches are now 12 um (a 0.45 ns reset at ss_cold), the preamplifier runs 20 uA a side into 15 kohm, and two segments above tap 0 put the reference's common mode within half an LSB of the DAC output's. The sense bench now reads no wrong decision at tt, ss_cold and ff_hot, and the smallest input at the strobe is 300, 190 and 236 uV on the right side.

Three other changes were run on the sense bench at ss_cold and rejected. Four times the first preamplifier current into 7.5 kohm gave 373 uV of margin but a comparator offset sigma of 1.88 mV at tt over 30 samples. Presenting REF_A one period earlier in the logic gave 118 uV, because the tap change then kicks the floating top plates during the previous hold. Narrower switches at the tree's leaves or wider ones near its root gave two to four wrong decisions.

A shift remains. At ss_cold a decision just after a change from tap 60 to tap 4 is shifted by +0.3 mV at the comparator input (+1.2 LSB at the DAC output), and after a change from 4 to 60 by -0.1 mV (-0.4 LSB). It depends on the previous sampled code, so it biases each level's coefficient by the mean of that shift over the code history. The model must carry it.

The top bench's ramp INL at ss_cold also moved from 0.29 LSB (sign-off run of the first revision) to 0.08 LSB (clean-clone CI run of the second), with the same ramp after the same reset. That change is not explained by these runs.

Leakage of standard-threshold PMOS in the sense path
-----------------------------------------------------

The pd bench at ff_hot, with a separate supply for each block in a scratch copy of the deck, put 0.88 uA of the analog power-down current in the reference, 0.54 uA in the S/H and 0.85 uA in the comparator. Their address buffers and logic gates used standard-threshold PMOS devices, one of which is off in every state, like the drivers before them. The reference's address buffers and the comparator's gates are now pfet_01v8_hvt, and the analog power-down current at ff_hot fell from 2.065 to 0.709 uA (pd bench). The S/H's phase gates keep standard devices, because its hold instant must stay two fast gates after the CLK edge.

Wake bench over the default time limit
--------------------------------------

In the third clean-clone CI run the wake bench at tt had not finished after signoff's default 30 minutes, with the three corners of the top bench running beside it; in the two runs before it had finished in just under that. The wake bench was then given 40 minutes, which did not hold either (next note).

Whole-circuit benches past their time limit
-------------------------------------------

A clean-clone CI run on 8 cores ended with the wake and top benches unfinished at all three corners after 40 minutes. ``rusage all`` on 400 ns of the top deck at tt showed 7425 accepted and 989 rejected time points, 34810 Newton iterations and 262 s of the 335 s analysis in device load, about 7.5 ms a load for about 1550 MOSFETs. The time points cluster at the clock's two edges and the logic's output edges, about 46 a period, so the co-simulation's 100 ps step limit was not the main cost. With the wrapper's precision at 1 ns and the step limit at 1 ns, the same 400 ns took 14% less.

The time now goes only where a check reads it. The loop checks have two benches of their own (``loop`` for the idle phase, ``preset`` for the preset coefficients), and the top bench holds only the ramp and the step after a two-period reset. The wrapper's precision is 1 ns. In the top, wake and power benches abstol, vntol and chgtol are loosened to 1e-10, 1e-5 and 1e-13, which cut a third of the time points on 150 ns of the top deck and moved the settled output by less than 1 uV. The loop and preset benches keep the default tolerances (next notes). The wake bench drives the logic's pins with the static levels of code 1023 and SAMPLE once in four periods, so it runs without the co-simulation, and power-down lasts 10 ns, which is enough because the operating point is solved in power-down. The array bench caps its step at 25 ps, not 5 ps, which took 70% less time and gave the same settling time within 1 ps (40 ns of the array deck at tt). In the clean-clone CI run of revision 54d95e6, on 8 cores with every core busy, each loop bench took 739 to 783 CPU-seconds, each top bench 317 to 339, each wake bench 307 to 326 and each preset bench 210 to 230, and the whole of ``.ci/run`` took 107.7 CPU-minutes and 19.7 minutes. The next clean-clone run, on revision a27e915 with the same benches, took 8 to 10% longer in every bench (loop 780 to 860 CPU-seconds) and 118.6 CPU-minutes in all, so the whole run sits near 110 CPU-minutes and the loop bench near its 15-minute bound.

Wake-up set by the IREF diode
-----------------------------

The vector-driven wake bench at tt, with the first bias, gave wake_ns = 1600. When PD falls, the cells' sources leave triode as VCASN rises, and the channel charge that they give up lifts VBN by about half an overdrive, which doubles the cell current. Only the IREF diode's gm, about 0.5 mS, restored VBN across about 100 pF of gate. VBN is now driven, while awake, by a diode of 64 units fed with four times IREF through a PMOS mirror, at the IREF diode's current density. In power-down the mirror stops and a switch holds VBN on the IREF node, so the cells wake at the right bias. The wake bench gave 435 ns at tt, 485 ns at ss_cold and 470 ns at ff_hot in the clean-clone CI run of revision 54d95e6, and at most 490 ns at the six crossings of ``make crossings``. The bias draws 0.31 mA more, and analog power at tt rose from 8.789 to 9.614 mW (power bench, with the comparator's changes of the same revision).

Bias mirror out of headroom at ss_cold
--------------------------------------

The first version of that mirror had a cascoded NMOS copy of IREF under a standard-threshold PMOS diode. At ss_cold the PMOS needed 1.35 V of VSG at 2 uA/um, the copy sat in triode, and VBN came out 18 mV below the IREF node (operating point of the bias alone), 37 mV below once the cells loaded it (mismatch bench), with 2.87 uA a unit instead of 3.9 uA. The mirror is now low-threshold PMOS at L = 4 um, which leaves the copy's cascode 0.24 V at ss_cold. VBN lies within 0.5 mV (tt), 1.2 mV (ss_cold) and 2.1 mV (ff_hot) of the IREF node in the same operating point. At L = 2 um the mirror's PMOS spread the full-scale current against IREF by 0.78% over 30 samples at ss_cold (mismatch bench), and at L = 4 um by 0.43%.

Bias resting at zero current
----------------------------

With the mirror in place, the array bench at ss_cold started from an operating point with every cell off, reached by gmin stepping, and the output drifted for tens of nanoseconds, so the record never settled. The VCASN branch took its gate from VBN, and the new VBN diode's cascode takes VCASN, so the pair could rest at zero. The VCASN branch now copies the IREF node instead, and the same bench settled in 2.435 ns.

Mismatch of devices written with m
----------------------------------

The kit divides a device's mismatch by the square root of l, w and mult. A device written with m alone draws one unit's spread for all its fingers. The first mirror's devices had m without mult, and the mean fine unit current for a fixed IREF spread by 1.41% over 30 samples at tt, against 0.13% with the first bias (mismatch bench). Every bias device whose m stands for separate fingers now carries mult equal to m, as the MSB cells already did.

Preset check out of step with the sampling frame
------------------------------------------------

The first loop bench shortened the reset and the idle phase, and the presets then began two periods into the logic's sampling frame. The logic sampled the opposite code in every block, and the check read 15 decisions of the wrong sign (loop bench at tt). The idle phase is again a whole number of frames, and the post script now requires each block's sampled code to be the block's first code.

Unused switch gate contact below minimum metal area
---------------------------------------------------

The first drawn core failed DRC with 30 first-metal area errors in KLayout (m1.6) and 90 in Magic (met1.6), all at the switches. The kit's generator draws a gate contact at both ends of a single-finger device, and the unused lower one holds 0.067 um2 of metal 1 against the 0.083 um2 minimum. The layout script now widens that pad to 0.4 um, and both decks pass (``signoff run signoff/msb_core.toml --only drc,lvs``).

Estimated wire loads in a drawn block
-------------------------------------

LVS refused ``circuits/msb_core.spice`` while it still held CWP and CWN, the 30 fF estimated wire loads, which have no drawn counterpart. They are removed, and the extracted netlist carries the drawn wiring instead, 2.0 pF over the core.

Every finger extracted as a device
----------------------------------

Magic extracts each finger of a multi-finger generator device as a transistor of its own, and signoff does not merge parallel devices, so the drawn core came out with 1990 MOSFETs in place of the schematic's 60 (``signoff extract signoff/msb_core.toml msb_core``). The array bench at tt took 304.7 s of CPU against 59.9 s with the schematic core, and its operating point needed dynamic gmin stepping. The project now extracts the core itself. ``layout/extract.tcl`` runs Magic with the same settings, capacitance only, and ``layout/merge_fingers.py`` merges each cell's parallel fingers into one device with m and mult equal to the finger count and the junction areas summed, so mismatch scales as in the schematic. ``signoff/msb_core.toml`` names this netlist as the cell's ``extracted``, and signoff checks that it matches the schematic and holds Magic's capacitance. With 60 MOSFETs the array bench took 79.9 s and settled in 1.609 ns, with the schematic's swing to 1 uV.

Unequal output buses
--------------------

In the first drawn core the two output buses ran side by side along the whole row. The lower bus, OUTN, lay next to the VCASN bus and over denser metal, and extraction gave 124.2 fF on OUTN against 112.7 fF on OUTP. The buses now exchange tracks at the centre of the row, with OUTN crossing on metal 4, so each runs half its length on each track. Extraction gives 119.3 fF on OUTP and 119.1 fF on OUTN.

Loads too small for a 30-sample check
-------------------------------------

The kit gives a 20 x 21 um res_generic_po a sigma of 0.586%, 2.4% under the 0.6% budget, while a 30-sample estimate of a sigma is good to about 13%. The load on OUTP read 0.604% over 30 samples at every corner (mismatch bench), and at 22 x 23.1 um (0.532%) it read 0.642% at ss_cold, because the draws follow the netlist order and change whenever a device is added. Loads and string segments are now 26 x 27.3 um, a sigma of 0.450%, and the load read 0.543% at ss_cold.

Bias chain at the fine units' budget
------------------------------------

The mismatch bench's figure for the bias is the mean fine unit current for a fixed IREF. With the VBN mirror it spreads by the mirror's PMOS and NMOS as well as by the 16 diode units. It scales the cells, the fine section and the replica alike, so it moves the full-scale swing and not the calibrated linearity, and its row holds it to the units' budget of 0.75%. It read 0.43% at ss_cold.

Comparator decisions under loosened tolerances
----------------------------------------------

The first loop bench ran with chgtol at 1e-13, as the top bench does, and at tt every decision of the preset check had the wrong sign (15 of 16), although the comparator's input was 2 mV on the right side and its preamplifier's output 30 mV. The StrongARM latch's nodes hold a few femtocoulombs, far under that charge tolerance, so the step control let the regeneration pass in three time points, 85 to 160 ps apart, and the integration error reversed it. The same comparator, driven alone by the recorded inputs, decided right. The loop and preset benches keep the default tolerances, which put a time point every 50 ps through the regeneration, and the decision was right (a 245 ns deck of the same stimulus at tt). The top, wake and power benches judge no decision, so they keep the loosened tolerances.

The loop, preset and top benches now set xtrtol to 28 and the wake bench trtol to 28, and the co-simulation wrapper breaks the step every 100 ps for 500 ps after each rise of COMP_CLK, so the regeneration still runs in steps of 50 ps or less. Without those breakpoints, trtol at 14 put all 16 preset decisions wrong against inputs of 1.3 to 2.2 mV. With them, the comparator's input at the 16 judged strobes moved by at most 50 uV from the default settings (ff_hot), and at tt and ss_cold it lay within 18 and 39 uV of a run with trtol at 3.5, against 15 and 45 uV for the default settings. The wrapper's output delay is 10 ps, not 1 ps, because the step restarted near 0.1 ps after each logic edge. Newton iterations fell by 23 to 30% in the loop and preset benches and by 7 to 20% in the top and wake benches, and every figure stayed within 0.003 LSB (runs of ``signoff sim`` at each corner with other jobs beside them, load average 3.5 to 5.5). Bypass, which saved a quarter of each iteration, moved the comparator's input by 476 uV at tt, and trtol at 56 by 269 uV at ss_cold, so neither is used.

Driver latches and the bias at the start of the whole-circuit benches
---------------------------------------------------------------------

The shortened top bench read a ramp INL of 106 LSB at ss_cold. In the operating point every slave latch of the drivers sat balanced at 0.78 V, both switch gates of each cell were low and no cell conducted, so the first clock edge woke the array like a power-down release, 30 ns before the ramp. The old top bench had hidden this behind its long idle phase. A .nodeset on the slave latches, as the array bench had, did not hold, because the operating point needed gmin stepping and the result came out the same. The top, loop and preset benches now hold the slave latches at the starting code with .ic, which acts through the whole operating point, and the top bench at ss_cold read 0.0203 LSB of INL. The array bench with the extracted core then failed the same way at ss_cold in the clean-clone CI run of revision 7ddaeb9 (its record had not settled by its end), and it now uses .ic as well (2.307 ns in the next clean-clone run). PD also comes from an analog source, since a bridge's output is undefined in the operating point.

Step check of the array benches at low resistance
-------------------------------------------------

At the crossings ff_cold and ss_cold_rlow the array and core benches failed in their post scripts, which required each side of the full-scale step to pass 0.18 V and 0.15 V. With the loads' poly low the output swings about 0.16 V a side. The check only guards against a stimulus that did not step, so it is now 0.12 V, and both benches pass there (``make crossings``). The failure at the crossings that is not mended, in the sense bench, is described in ``doc/crossings.rst`` and listed in ``signoff/pending``.

Off current of the drivers' latch PMOS at the ss corners
--------------------------------------------------------

The pd bench read 15.88 uA at ss_hot and 17.76 uA at ss_cold_high (``make crossings``), against 7.86 uA at ff_hot. The analog share, 0.48 uA in each of the 22 switch drivers, came from the off PMOS of the slave latch's cross-coupled pair, a pfet_01v8_hvt of 0.42/0.5 um. That device alone, off with 1.98 V across it, conducted 483 nA at ss and -40 C, where lengths of 0.35, 0.6 and 1 um conduct a few picoamperes; ngspice reports a negative Dsub and Pclm for its model bin at ss. Holding the latches in the operating point did not change the figure, which first read as an unsettled transient. The latch PMOS are now 0.6 um long, and the pd bench reads 7.166 and 7.157 uA at the two crossings.

Comparator offset search outside signoff's simulator set-up
-----------------------------------------------------------

The first comparator offset bench drove ngspice through its shared library from Python, and that library never read signoff's ``.spiceinit``. Its log said "No compatibility mode selected", and the same seed then gave the devices other mismatch draws than a deck run by signoff. Run in that same mode, the plain deck ``benches/comp_offset.sp`` returned the script's offsets exactly for five seeds at tt. Under signoff it gives other values (0.06, 1.70, 3.57, -0.64 and -1.46 mV for seeds 1 to 5, against 0.76, 1.11, 1.93, -0.06 and -0.29 mV), and over 30 samples at tt a sigma of 1.457 mV against the script's 1.274 mV, within the 2 mV limit. The plain deck is now the bench, and the README's offset figures come from it.

Wrong decisions at the hot crossings
------------------------------------

The sense bench read 2 wrong decisions of 8 at the crossings ss_hot and ff_hot_rhigh (``make crossings``), both times DEC = 1 where the DAC lay 2 LSB below the reference, with the comparator's inputs 0.46 to 0.47 mV (ss_hot) and 0.34 mV (ff_hot_rhigh) on the right side at the strobe. A probe of the same deck at ss_hot showed the input still moving by about 0.2 mV/ns at the strobe and both preamplifier stages a few nanoseconds behind it, so the decision followed the input's earlier, wrong-side value. Three changes were run:

- COMP_CLK one period later (phase 1 in place of phase 0, DEC still 3.5 ns ahead of the write latch) removed the errors at ss_hot, but at ss_cold the held input had drifted to 139 uV on the wrong side by the later strobe, and 2 decisions were wrong there. Reverted.
- Tap tree switches of 8 um in place of 4 um gave 2 wrong decisions at each of the five corners run (tt, ss_cold, ff_hot, ss_hot and ff_hot_rhigh), with margins of -32 to -555 uV.
- Tap tree switches of 3 um gave no wrong decision at the three corners and the six crossings, with margins of 78 uV (ff_hot_low) to 441 uV (ff_hot_rhigh), against 95 to 458 uV before. This is the design now.

The runs were made on copies of the project with ``signoff sim`` on the sense bench and are not kept. The crossing table in ``doc/crossings.rst`` comes from ``make crossings`` after the change.

Looser Newton tolerances in the loop bench
------------------------------------------

With abstol at 1e-10 and vntol at 1e-5 and chgtol left at its default, the loop bench at tt took 19125 accepted time points and 717 s of analysis, against 15244 and 674 s with the defaults, and the preset bench at tt and ss_cold took 226 and 217 s with 5.2 iterations a time point as before. The decisions were right, but nothing was saved, so both benches keep the default tolerances.

Model and array apart on the uncalibrated spectrum
--------------------------------------------------

The agreement bench (``make agreement``, run on revision 3d436a2 with ``benches/agreement.py`` as in the next commit) read the extracted array's uncalibrated SFDR for the 17/128 fs tone over 128 samples at 48.5 to 70.2 dB over three seeds at each corner, and the model's at 72.7 to 73.7 dB, which is the codes' own limit. The difference was 3.5 to 24.3 dB against the 3 dB allowed, with sample 2 the worst at every corner (24.3 dB at ss_cold). The array's largest spur is the second or fourth harmonic in every run, and it moves with the seed by about 6 dB (sigma), while the model's barely moves. A nominal array run at tt showed the second harmonic matching about 6.6 ps of difference between rising and falling steps. The model carries static cell currents, switched capacitance and code-dependent output impedance, but no dynamic mismatch, so it misses the even harmonics that the switching's mismatch makes. The next step is the dissertation's dynamic current model (section 3.3.1, eqs. 3.5 to 3.7), with each cell's charge error for a rising and for a falling step taken from a transient of the array at the run's seed. The array transient also costs 8 to 10 CPU-minutes a run (121k Newton iterations at tt with a 25 ps step cap), which puts the nine runs of the row at 80 to 90 CPU-minutes, so the bench runs outside CI until it is cheaper, and the row stays in ``signoff/pending``.

The second attempt added the dynamic current model (eqs. 3.4 to 3.7) to ``model/dac.py``, with one charge for a rising and one for a falling switching of each line, because a single gain a line (eq. 3.6) left residuals of -60 to -70 dBc at the third to fifth harmonics in a fit to the nine array records, and separate charges left none above -94 dBc. The charges come from ``benches/agreement_charges.py``, which switches every line of the array away from mid-scale and back within four periods and reads each line from its own two switch currents, at the run's corner and seed. Its deck instantiates the array in the same order as the tone deck, so both get the same mismatch draws, and the bench fails unless six devices' threshold offsets print the same in both. Over three seeds at each corner (``signoff sim benches/agreement.toml agreement --samples 3`` at each corner, outside CI, on the work tree of this change) the model read within 0.01 to 1.14 dB of the array, against 3 dB (array 48.55 to 70.28 dB). The spread of the charges comes mostly from the drivers' delay mismatch: by estimate, the switch pairs' threshold mismatch accounts for only 0.1 to 0.5 fC of the 1.7 to 19 fC spread a line. The tone transient still takes 387 to 489 CPU-seconds a run (402 to 516 with the charges and the block simulations), because every device charge is under ngspice's 10 fC charge tolerance, the step is set by the small driver devices at each edge, and only trtol at 1 keeps the figure within 0.3 dB of a run with a 5 ps cap and reltol at 1e-4 (trtol 2 read 0.40 dB off, 7 read 0.58 dB off). Device bypass put a spur at -52 dBc. Nine runs take about 70 CPU-minutes, which CI's 180 can't hold with the rest, so the row stays in ``signoff/pending`` until the transient is cheaper. The calibrated SFDR rows run the model without these charges, because the charge deck takes 11 to 30 CPU-seconds, more than a model run may take. Calibration corrects static errors only, and at ss_cold seed 2 the array's second harmonic alone sits at -48.6 dBc, so the calibrated SFDR rows read high by the dynamic part until the model's calibrated runs carry it.

Logic timing and leakage in the stock flow
------------------------------------------

The first routed run of cal_logic through the stock OpenROAD flow (a first flow script, not yet in the repository, sky130hd, corners slow and fast, 5% derate, outside CI) routed with no violation but missed setup at ss_n40C_1v60 by 1.862 ns (ss_100C_1v60 by 0.972 ns) and hold at ff_n40C_1v95 by 0.190 ns, and the earliest output changed 1.31 ns after the CLK pin's edge against the 1.5 ns the drivers need. The read stage, a 16:1 AND-OR read of the coefficient latches followed by the 9-bit carry of the fraction and the dither, took about 5.9 ns at the slow corner, so the plan's estimate that the carry fits after the read does not hold there. The flow's timing repair then added about 252 buffers and 110 clock buffers, most of them clkbuf_16, and the routed netlist leaked 11.90 uA at ff_100C_1v95 against 6.22 uA for the synthesised one. The run took 853 CPU-seconds, 648 of them in detailed routing. Three more attempts followed, each a whole run of ``logic/flow.py`` outside CI, with every output and coefficient kept cycle-identical (``make -C logic check``, the logic bench and the reset test after each RTL change):

- The coefficient's fraction and the dither are registered after the read and the carry is formed with F in the next stage, the clock tree takes only clkbuf_2 and clkbuf_4, and chains of delay cells hold the outputs after the edge (491 CPU-seconds). Setup missed by 0.940 ns into F[5] at ss_n40C_1v60, 12 of the 15 T outputs changed 0.09 to 0.23 ns before the 1.5 ns hold at ff_n40C_1v95, and the routed netlist leaked 1.232 times the synthesised one. A chain of delay cells grows 3.3 times from the fast corner to the slow one, more than the window between the hold and the latest settling of REF_A and SAMPLE.
- The carry in groups of three bits, a decoded read select, explicit reset trees, and a latch open while CLK is low on each of the 30 outputs, inserted by the flow after the floorplan, so each output changes half a period after its edge at every corner (417 CPU-seconds). Every figure was met but one. The sense deck had been run with COMP_CLK and REF_A at the latest settling that the constraints then allowed, and each alone gave wrong decisions at ss_cold (REF_A 5 ns after its edge, 4 of 8; COMP_CLK 1 ns after the next edge, 2 of 8), so their constraints were tightened to what the sense deck passes (REF_A 1.25 ns before the next edge, COMP_CLK by the next edge), and REF_A then missed by 0.083 ns at ss_n40C_1v60.
- SAMPLE had the same gap. The sense deck at ss_cold gave 4 wrong decisions of 8 with SAMPLE 3.75 ns after its edge, where the latch put it, because SAMPLE still stood high when CLK fell in the period after the hold and the hold capacitors tracked again (S/H gain 0.06), and 2 of 8 with SAMPLE at 2.15 ns. It passed at 0.35 ns (ss_cold and ff_hot) and at 1.5 ns. The constraint now asks SAMPLE to settle within 1.5 ns of the edge, with no hold, and SAMPLE leaves its flop on CLK directly, without a latch. The run (366 CPU-seconds) routed with no violation, met every hold and every other setup, kept the outputs that the drivers take at least 2.79 ns after the edge, and leaked 7.255 uA, 1.125 times the synthesised 6.451 uA. SAMPLE settles 1.72 ns after the edge at ss_n40C_1v60, which misses by 0.224 ns. Its flop is a dfrtp_4 whose output also feeds the update logic.

The next step is a flop of its own for the SAMPLE pin, or SAMPLE registered inside the sample-and-hold on the edge that starts the sampled period, which would give it the drivers' window. The routed outputs other than SAMPLE now change 2.8 to 3.8 ns after the edge, while the whole-circuit benches drive them 1.5 ns after it. The sense deck covers REF_A and COMP_CLK at those times, but no bench has run the drivers with T and F that late. The flow bench is in CI, and slack_slow stays in ``signoff/pending``.

Power-down margin after the logic's timing closure
--------------------------------------------------

The power-down current rose from 7.86 to 8.126 uA (ff_hot, clean-clone CI run of revision 7310123), an 18.7% margin against the 20% aimed at. The analog share stayed at 0.707 uA. The synthesised logic's leakage rose from 6.22 to 6.451 uA because the read port's select lines are mapped as size-4 gates and the carry is formed in groups, both for setup at ss_n40C_1v60. The routed netlist leaks 1.125 times that figure, within the row's allowance of 1.15, so the row still takes 1.15 times the synthesised figure. Getting back to 20% needs about 0.13 uA less leakage, which the logic can give only by losing setup slack that it does not have yet.

Planted logic fault out of step with the reworked RTL
-----------------------------------------------------

The clean-clone CI run of revision d4c7665 ended in SIGNOFF FAIL with an error in the faults check: the patch of ``inverted_update_level`` no longer applied, because the update now forms both steps ahead and lets DEC select between them. The patch was written again against the new lines, with the same bug (level 11 takes DEC's sign reversed), and the next clean-clone run (revision 7310123) caught it with 98849 of 98888 periods wrong.

Calibrated SFDR read without the switching charges
--------------------------------------------------

The model bench gave the calibrated SFDR rows 67.6 dB at the worst seed from a record that carried no switching charges and sampled each oversampled step at its end, which counts almost none of a charge that settles within a step. The first ``model_sfdr`` run at ss_cold, with the drivers of revision 7fa7c47, read 48.1 to 59.8 dB at 17/128 fs over three seeds with each line's rise and fall charge and each period integrated exactly (``signoff sim signoff/sylca.toml model_sfdr --corner ss_cold --samples 3``). On a test record with one raised charge the end-of-step grid read 67.96 dB where the exact means read 60.00 dB (``tests/test_model_sfdr.py``). The rows now come from the ``model_sfdr`` bench, which runs the charge deck at its own corner and seed, calibrates, and integrates each period of the calibrated record exactly. ``calibrated_record`` in ``model/figures.py`` is the one record of both benches and the plots.

Calibrated record without its predecessor
-----------------------------------------

The first calibrated record began with no transition into its first period, so a coherent record lost one period's switching at the wrap. On a 128-sample record that put the end-of-step grid and the exact means 0.7 dB apart (pytest while the record was written). The record now runs in the last three codes first, and the two read within 0.1 dB.

Charge deck and block deck at different full scales
---------------------------------------------------

The first ``model_sfdr`` runs took the cell currents from the charge deck, whose reference current source has 1 Mohm across it, and the string's taps from the block deck, whose source has 10 Mohm. The charge deck's cells came out 1.2% weaker than the reference they were compared with (1.0125, 1.0129 and 1.0121 measured at tt, ss_cold and ff_hot against 1.0123, 1.0127 and 1.0119 from the sources' resistance), a gain error that the chip does not have, because its cells and replica share one bias. Calibrated INL read up to 1.42 LSB and the charge-free SFDR 2.6 to 4.3 dB low over nine seeds. The bench now scales the charge deck's currents and charges to the block deck's full scale, so each line keeps its share from the charge deck's own draws, and it refuses a ratio outside 0.97 to 1.03.

Switching instants apart by direction
-------------------------------------

On the first drivers the charge deck at ss_cold (seeds 1 to 3) switched a line 65 to 105 ps earlier towards OUTN than towards OUTP, and spread the lines' instants by 36 to 98 ps. The slave latch was fed through two inverters on the SP side and straight from MB on the SN side, and MB carried the long keeper gates, so in the seed-1 deck SN fell 721 ps after the edge and SP 878 ps after it in the other direction. The weak latch pull-ups and the skewed buffers then let the slow edges set the instant. The slave is now fed from two equal inverters with equal loads, the cross-coupled pair only holds the state, and three tapered buffers drive the switch gates. That first cut read 0.3 to 2.4 ps between the directions, with a spread of 10 to 16 ps.

Without mismatch 2.1 ps remained between the directions (ss_cold, nominal charge deck), because M was held only by its closing gate and a weak keeper while MB came from an inverter, so SP rose 2.8 ps after SN. The master now latches D and its complement through equal gates with cross-coupled keepers, and the difference fell to -0.49 ps.

Switching instants spread by the clock
--------------------------------------

The old tree's leaves had small buffers and six, six, five and five loads, and the thermometer lines sat on them in code order, so the lines on CK0 and CK1 switched about 20 ps apart from those on CK2 and CK3 and the offset grew with the code (charge deck, ss_cold, seeds 1 to 3). The new tree gives every leaf six loads (two of them dummy clock buffers) through stubs of equal length with the wires' estimated resistance and capacitance, and spreads the thermometer lines over the leaves in turn. Its leaves arrive within 0.9 ps sigma, but the driver's first clock inverter at 1.5/0.75 um still added 6.0 ps sigma, for a spread of 7.0 to 9.0 ps. At 4/2 um it adds 1.7 ps, and the spread fell to 3.2 to 5.6 ps.

Switch gates crossing at the top of the swing
---------------------------------------------

With feeds of 3/1.5 um and slave gates of 2/2 um the falling latch node led by 58 ps, and the switch gates crossed at 1.46 to 1.56 V of 1.62 V (ss_cold, seed 1), so the late edge alone set the instant. Feeds of 4/1.5 um and gates of 3/2 um moved the crossing to 1.09 to 1.43 V at ss_cold, 1.17 to 1.34 V at tt and 1.51 to 1.63 V at ff_hot, and the higher gate stays at or above 1.17 V.

Window start behind the faster drivers
--------------------------------------

The array and charge decks average each sample over a period that starts 0.4 ns after the latching edge. With the new drivers the output starts to move 0.35 ns after the edge at ff_hot, so part of each switching fell into the quiet run-in window that the charge deck subtracts. The window now starts 0.2 ns after the edge.

Cost of the array transient
---------------------------

The agreement's array transient at tt took 646 s of analysis, 504 s of it in device load, for 19453 accepted time points and 87689 iterations (``signoff sim benches/agreement.toml agreement --corner tt --samples 2`` on revision 7fa7c47, two seeds side by side). Looser step control does not keep the figure. With trtol at 1 and chgtol at 1e-13 the same deck took 11374 time points, but its 128 samples moved by 0.63 mV rms and its SFDR from 56.2 to 64.2 dB. On an intermediate state of the new drivers, trtol at 7 read 1.5 dB away from trtol at 1 with a 400 ps step cap, which itself saved nothing. These decks were copied from that run and run by hand, and are not kept.

The fine section's 254 unit devices were then written as one fine_unit instance a bit, with as many fingers and mult set, so that each bit kept the mismatch of separate units. The same deck took 384 s of device load in place of 526 s with the same number of iterations. The merge also moved every later mismatch draw of the mismatch bench, and replica_match read 0.227% at ss_cold against its 0.2% limit (0.169% before), close to the 0.18% that a replica of 16 units against the mean of 127 gives at 0.64% a unit. The fine section is separate units again, one instance a unit as its design has it. With the redesigned drivers, which added 152 MOSFETs to the array, the transient at ss_cold took 632 and 658 CPU-seconds (two seeds side by side, merged fine section), With separate units again, ``make agreement`` on revision bec8f64 took 678 to 732 CPU-seconds a run, nine runs beside each other on 8 cores, and read the model within 0.03 to 2.33 dB of the array (65.74 to 73.58 dB). The nine runs of the agreement row take about 105 CPU-minutes, and the bench stays outside CI.

Whole-circuit benches slower with the matched drivers
-----------------------------------------------------

With the new drivers and their wires the loop bench at tt took 897 CPU-seconds, 711 s of it in device load at 9.3 ms a load, against 585 to 639 s before, on the edge of the 15 CPU-minute bound for a run. The loop and preset benches judge the sign of decisions only, so they now set ngspice's device bypass. On the same deck at tt the bypass cut the device load time to 300 s and the run to 492 s with the same time points and iterations, kept DEC toggling in the last 16 decisions, and moved the output by 70 uV rms (0.2 LSB). The top and wake benches, whose figures are settled levels, keep every device evaluated.

SAMPLE and REF_A late at the slow corner
----------------------------------------

The fourth routed run missed setup at ss_n40C_1v60 by 0.224 ns on SAMPLE, which settled 1.724 ns after the CLK edge. REF_A settled at 3.839 ns against its 3.75 ns bound, a miss that SAMPLE's figure hid. SAMPLE's flop had only 2 fF of other load. The CLK port's net carried 21 clock pins and 41 fF of wire, which gave it a 0.47 ns slew from the port's buffer, and with that slew the dfrtp_4 chosen for SAMPLE fell 0.18 ns later than a dfrtp_2 and the REF_A latches opened late. SAMPLE's flop now takes no enable, drives only its pin and is a dfrtp_2, and the code register, the synchroniser and the core gate take CLK through a clkbuf_4 of their own. With only the input flops moved, REF_A still missed by 0.019 ns (flow bench, 412 CPU-seconds). With the core gate moved as well, two flow bench runs gave the same figures: no routing violation, SAMPLE at 1.245 ns and REF_A at 3.743 ns, slack_slow 0.000 ns and slack_fast 0.072 ns, and routed leakage 1.131 times the synthesised 6.441 uA. Latches without reset on REF_A would give 0.10 ns of margin, and were not taken, because REF_A would then keep its old value for up to half a period after RST_N falls.

Whole-circuit benches at the routed output delays
-------------------------------------------------

The whole-circuit benches drove every logic output 1.5 ns after the CLK edge, while the routed outputs change 0.33 to 4.48 ns after it. The co-simulation now delays T and F, REF_A and COMP_CLK in XSPICE stages set to each corner's routed figures (``benches/logic_delays.spice``), and registers SAMPLE on CLK in an XSPICE flop, because Icarus hands no output over sooner than 0.54 ns after an edge. With the delays the loop and preset benches gave no wrong decision at ss_cold and ff_hot, and the top bench at ss_cold read 0.0337 LSB of ramp INL (``signoff sim`` runs on the work tree before the drivers were final). The wake bench drives SAMPLE and REF_A at the same routed delays.

Charge deck cost and the noise of the instants
----------------------------------------------

The first clean-clone CI run with ``model_sfdr`` (revision 2bf4815) took 180.7 CPU-minutes, 35.6 of them in the 60 runs of that bench, most in the charge deck. The charge deck now has one run-in period at the base code in place of two, which takes about 20% less. Over two seeds at each corner the 44 charges moved by 0.2 fC at most (0.04 to 0.11 fC rms, against a spread of the charges of about 1 fC), and the instants by up to 5.1 ps at ss_cold and 3.3 ps at tt, in both directions (``signoff sim`` of the charge deck both ways on the work tree after that run). The instants move with the placement of the time points, because each is interpolated between accepted points across a transition of a few tens of picoseconds, so each carries about 2 ps rms of numerical noise. The timing rows read a spread that contains that noise, and the mean difference between the directions averages it over 18 lines.

The unit test of the charge deck's rise and fall charges compared femtocoulombs at pytest's default absolute tolerance of 1e-12, so it passed with the charges exchanged. It now compares them at 1e-21 C, and fails when the rise and the fall are swapped.

Drivers' master latches settling at the routed arrival
------------------------------------------------------

The array and charge decks drove T and F at the falling CLK edge, while the routed logic sets them as late as 4.482 ns after the edge before the latching one (ss_cold), and no bench took a spectrum with T and F that late. With both decks at each corner's routed delay from ``benches/logic_delays.spice`` (the latest change at ss_cold and tt, the earliest at ff_hot), the array's uncalibrated 17/128 fs SFDR read 58.011 dB at ss_cold against 73.387 dB at tt, and ``model_sfdr`` at ss_cold over three seeds read sfdr_cal 55.83 to 57.77 dB, a spread of 33.3 to 77.4 ps and 88.1 to 140.4 ps between the directions (``signoff sim`` runs on revision 54eceed). The master's input inverter was 0.84/0.42 um, its transmission gates 0.42 um wide and its keepers 3 um long, which put 2.5 um2 of gate on each of M and MB. At ss_cold QP passed mid-supply 0.98 ns after D, and the driver's CKI rises 1.03 ns after D at that arrival, so the slave opened on a master still moving, and later for a falling line than for a rising one.

The input inverter is now 2/1 um, the transmission gates 1 um (NMOS) and 1.5 um (PMOS), and the keepers 0.42/0.15 um (NMOS) and 0.42/0.6 um (PMOS). In T7's driver QP and QN pass mid-supply at most 0.26 ns after D at ss_cold, and CKI rises 12 ps later than before, under the larger gates. On a deck of the whole array with every line toggling each period, run while sizing and not kept, the mean instant of each direction moved by 0.6 ps at most over the arrivals tried, from 2.5 ns after the edge to 0.1 ns after the next one (six at ss_cold, six at ff_hot), and by 24 to 33 ps with them 0.2 ns after it at ff_hot. The logic's constraints allowed T and F to settle up to 0.5 ns after the next edge, which the old drivers never tolerated, and they now ask T and F to settle by that edge. The routed logic meets that with the same delays as before (flow bench). In the clean-clone CI run of revision 9094b02 the array read 73.476, 73.548 and 73.248 dB at tt, ss_cold and ff_hot, the power-down current stayed at 8.122 uA, and every other row held.

Cost and step control of the array tone
---------------------------------------

The array tone at the routed delay took 22266 accepted time points and 97348 iterations at tt, and 23161 and 107457 at ss_cold, against 19453 and 87689 at tt with T and F at the falling edge (revision 7fa7c47, earlier drivers), because the data edges no longer share the clock's time points. In the clean-clone CI run of revision 9094b02 its three corners took 649 to 733 CPU-seconds each. A clean-clone run of the same tree earlier that day, on the same machine, took 1007 to 1094 CPU-seconds a corner for it and 351.1 CPU-minutes in all against 253.2, with every bench slower by a similar factor, so CPU times taken on different days or hours compare only roughly. Looser step control gave wrong figures. On the ss_cold deck, the default trtol read 57.93 dB against 73.80 dB with trtol at 1, and abstol, vntol and chgtol at 1e-10, 1e-5 and 1e-13, as the top bench has them, read 73.63 dB at ss_cold but 66.24 dB at tt against 73.59 dB, and 64.84 dB at ss_cold with a 200 ps step cap. Gear integration read 73.25 dB at ss_cold with 13% more iterations, and reltol at 2e-3 read 73.07 dB with 20% fewer. The figure also moves by about 0.3 dB with the order in which the extracted core lists its capacitors, which Magic changes from one extraction to the next (73.59 and 73.80 dB at tt and ss_cold in ``signoff sim`` runs on the work tree, 73.31 and 73.55 dB, 73.48 and 73.55 dB, and 73.45 and 73.73 dB in three clean-clone runs of the same circuits). These decks were copied from the ``signoff sim`` runs and run by hand, and are not kept. With the step control kept, ``make agreement`` on the same tree met the agreement row at 0.03 to 2.45 dB apart over three seeds a corner (array 65.10 to 73.51 dB), but each run took 1100 to 1284 CPU-seconds with nine side by side on 8 cores, and the runs of a corner timed out at signoff's default 30 minutes when four more decks ran beside them, so the agreement bench now allows 60 minutes a run.

The sample-and-hold's tracks folded the tone about fs/4
-------------------------------------------------------

No bench took the spectrum of the whole circuit, whose output the sample-and-hold samples. The tone bench (``benches/tone.sp``) runs the whole circuit with the logic in co-simulation at its routed delays, CAL_EN low and the coefficients zero, and on revision 9d995ec it read 58.703, 57.001 and 60.456 dB of 17/128 fs SFDR at tt, ss_cold and ff_hot, worst at bin 47 (fs/2 - f), where the array alone reads 73.2 to 73.7 dB (``signoff sim`` of the tone bench, one corner each). Each track connected bottom plates that still sat at the last reference, in series with top plates that carried the last comparison, to OUTP and OUTN while the top plates were held at VDDA, so each output gave up C (V - V0) with V0 following the last reference and the last sample, one period in four. With that charge taken at the start of every sampled period, the model read 57.91 to 58.13 dB of calibrated SFDR at ss_cold over seeds 1 to 3, against 65.62 to 72.88 dB without it (parameters and coefficients of ``model_sfdr`` runs on revision 9094b02's circuits).

Calibration cannot remove a charge that follows the signal, so the hold now takes the same share of the output in every period. Its bottom plates are shorted to their common mode, within half an LSB of the output's, from the third period after the hold until SAMPLE rises, with the top plates at VDDA, so every track starts from the same V0. A dummy pair of the same geometry, top plates at VDDA, tracks in each of the other three periods and shorts between its tracks. Each output then gives up C (V - V_cm) every period, a gain of about 0.998, and the model takes that charge in every period (``dac.hold_kicks``).

The first attempts, run on the sense bench and on a deck of the S/H alone, not kept, failed in these ways:

- Tracking only in the low half of the sampling period, after a short in its high half, left 54 uV of the step from V0 at the hold instant at tt (track time constant about 0.29 ns with the top-plate switch in series), and one sense decision had its input 33 uV on the wrong side.
- A short of fixed length after SAMPLE, with each phase locked out by the others' gate lines, raced: the DAC phase started before the short's switch had turned on, and the two phases then oscillated.
- The first version with dummies, tracking in the low half of every other period, read 73.495 dB at tt in the tone bench (1573 CPU-seconds), and its phase gates with standard PMOS raised the power-down current at ff_hot to 9.577 uA. The gates off the closing paths now take high-threshold PMOS, and the pd bench reads 7.96 uA.
- With the dummies starting about 1.3 ns after the edge at tt and the hold's track starting about 0.66 ns after SAMPLE, the top bench at ss_cold read 0.2838 LSB of ramp INL and 0.2095 LSB of DNL, against 0.0323 and 0.0232 LSB on revision 9d995ec's circuits, because the tracks of the sampled periods were still returning in the last 1.5 ns of the period, where the bench reads each level, and those of the other periods were not.
- Ending the hold's short at the edge before SAMPLE and tracking three gates after SAMPLE brought the ramp INL at ss_cold back to 0.0529 LSB, but the sense bench at ss_cold then read two wrong decisions on inputs 394 uV on the right side, with the preamplifier's output still of the other sign at the strobe. Moving the dummies' track start did not change that, so the hold keeps its short until SAMPLE rises.

- Starting the dummies' tracks later, about 1.5 ns after the edge at tt, to follow the hold's at ss_cold, read 0.1449 LSB of ramp INL at ss_cold against 0.1361 LSB, so they start about 1 ns after the edge.

The reference first stayed on the hold's bottom plates only until the start of the third period after the hold, about 0.7 ns after the strobe at ss_cold, because the strobe was taken to come in the first period after the hold, while COMP_CLK comes in the second. It now stays until the middle of the third period.

The DAC and dummy switches also opened 0.46 ns after the edge at tt, under a small NAND driving the 24 um top-plate switches and a NOR4 before the gate driver. The top-plate gate is now a strong AND-OR-invert and the switch drivers are 4 um, and both pairs open 0.31 to 0.32 ns after the edge at tt, before the drivers move the outputs.

With the final circuit, in the clean-clone CI run of revision 9a409f9, the tone bench reads 73.114, 72.672 and 73.298 dB at tt, ss_cold and ff_hot, against 73.521, 73.673 and 73.243 dB for the array alone (73.249, 73.126 and 73.240 against 73.562, 73.826 and 73.251 dB in the run of revision 43b5a7a, with another order of the extracted capacitors), and the sense bench reads no wrong decision, with the smallest input at the strobe 286, 289 and 215 uV (239, 190 and 236 uV before). A second run of the tone bench on revision 9d995ec, for the datasheet's plot, read 58.693, 57.031 and 60.459 dB; the order of the extracted core's capacitors differs between extractions. On the sense bench the decision after a full-range tap change at ss_cold is shifted by +0.78 LSB after a change from tap 60 to 4 and -0.61 LSB after 4 to 60, which the model carries. The tone bench keeps trtol at 1: with xtrtol at 7 the first version with dummies read 66.805 dB at tt, with a floor of spurs near -67 dBc over many bins, in 796 CPU-seconds.

In the first clean-clone CI run with the new sample-and-hold (revision fad8a39), the sense block deck of the model bench at ss_cold, seed 49, logged "Dynamic gmin stepping failed" and then "True gmin stepping completed" for one operating point, and ``benches/model_blocks.py`` refused the run on the word "failed", so the rows inl_cal and converge had no value for that seed and the run ended in SIGNOFF FAIL. The period latches of the new sample-and-hold hold either state while CLK is high, which that operating point, with CLK and SAMPLE low, leaves open. A ``.nodeset`` on those latches did not change Newton's path. ngspice goes on only once one of its steppings completes, so the check now takes a failed gmin stepping that a completed stepping follows as a solved point, and refuses every other failure; run by hand on that seed, the bench finished with 0.2788 LSB of calibrated INL.

Drivers' masters fighting the logic's output latch
--------------------------------------------------

The routed logic drives every T and F line from a sky130_fd_sc_hd__dlrtn_1, whose output stage is a 1 um high-threshold PMOS and a 0.65 um NMOS, while the co-simulation drove its pins from an ideal bridge through 1 kohm and the array and charge decks drive T and F through 50 ohm. The master passed the line to M through its transmission gate, and M's NMOS keeper, still held on by MB, sank the line's current until DB switched, which needed the line past the input inverter's threshold. The latch could not lift the line that far, so a rising change was taken a period late and a line high for one period never switched. The ``driver_input`` bench, which drives T0's and T14's wires from that latch, missed 16 of 56 bits at tt, ss_cold and ff_hot on revision 0a3f4bf.

The line now drives only the input inverter, and a second inverter drives M's pass gate. A first cut kept the keepers always on, and the charge deck at ss_cold then failed on 6 of 20 seeds, with T6 or F1 never switching, because MB's keeper held DB below the second inverter's threshold after the line fell. The keepers are now switched off while the master is open. Sizing was done on ``driver_input`` at ss_cold with T14's latch at the routed delay: an input inverter of 2/3 um (a low threshold for the latch's slow rise) and a second inverter of 5/2 um let the master settle 0.175 ns before CKB falls, and the late lines switch within 1.1 ps of lines that change as the latch opens. Pass gates widened to 1.5/2 um gave 0.170 ns and 0.79 ps, but the array bench at ss_cold then settled in 1.573 ns against 1.477 ns with 1/1.5 um, under the heavier load on CKB and CKI, so the pass gates keep their size. The clocked keepers themselves lengthen that settling from 1.244 ns (``signoff sim`` runs on the work tree, decks not kept).

The co-simulation now drives each pin through a copy of its cell's last inverter (dlrtn_1 for T, F and COMP_CLK, dfrtp_2 for SAMPLE, dlrtn_4 for REF_A), and its delay stages take off each corner's lag of those inverters, measured by ``benches/cosim_delay.sp`` into 10 fF, so the pins cross half the swing within 1 ps of the routed delays in both directions. With that drive the top bench at ss_cold read 0.3038 LSB of ramp INL and 0.2737 LSB of DNL, against 0.1366 and 0.1257 LSB with SAMPLE alone driven as before and 0.1424 and 0.1216 LSB with every pin driven as before (``signoff sim`` on the work tree with the present drivers), so the change comes from SAMPLE's drive, whose edge starts the sample-and-hold's tracks.

In the clean-clone CI run of revision 6fb76ec, with these drivers and this drive, the ``driver_input`` bench missed no bit at tt, ss_cold and ff_hot, the array settled a full-scale step in 1.477 ns at ss_cold, the worst calibrated SFDR read 66.88 dB (ss_cold seed 11) and the timing rows 6.625 and 3.705 ps. The top bench there read 0.3035 LSB of ramp INL and a whole-circuit step settled to 0.5 LSB after 4.139 ns at ss_cold, past 4 ns, against 3.679 ns in the run of revision 9a409f9; a track in the step's period dips the output by up to 3.9 mV about 2.5 ns after the edge, and 4 ns after the edge the output is still 0.23 mV (0.6 LSB) from its mean over the period's last 0.5 ns (that run's waveform). The specification's step row reads the array alone, which meets it, so the whole circuit's figure stands in the datasheet as a weak point of the sample-and-hold's tracks; a faster recovery of the tracks at ss_cold is the fix it asks for, not yet made.

Comparator breakpoints on the wrong edge
----------------------------------------

In the clean-clone CI run of revision 1d80da5 the preset bench read one wrong decision at two of its three corners (row preset_sign), while ``signoff sim`` of that revision here read none at tt, ss_cold and ff_hot, and six copies of the tt deck run side by side wrote identical waveforms, so the decision hung on where the simulator put its time points. That revision made the co-simulation's delay stages inverters that feed the pins' output inverters, so COMP_CLK's stage output became the pin's inverse, and the breakpoint guards, which took that output's rising edge, marked 100 to 500 ps after COMP_CLK's falling edge instead of its rising one. The StrongARM latch then regenerated in steps of 105 to 151 ps. With xtrtol at 20 in place of 28 the tt deck read 7 of 16 decisions wrong with device bypass, and 9 without it, against 1.2 to 2.4 mV at the comparator's input (about 35 mV at the latch). Guards from 40 to 440 ps after the pin's edge decided all 16 rightly at tt with xtrtol at 20 and at all three corners with 28, but guards from 100 to 500 ps after it decided all 16 wrongly at tt, since the latch regenerates within the first 100 ps. The guards now lie every 50 ps from the pin's edge to 450 ps after it, which ``tests/test_logic.py`` checks through ``benches/cosim_delay.sp`` at three corners (within 1 ps). With them the preset deck decided all 16 rightly at tt, ss_cold and ff_hot, and with xtrtol at 20 at tt and ss_cold, in steps of at most 28 ps through the regeneration (``signoff sim`` and hand reruns of its decks on the work tree, not kept); a preset run took 138 to 149 seconds by ngspice's count and the loop run at tt 443 seconds.
