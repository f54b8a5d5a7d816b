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

Slow sense path after a full-range tap change (open)
----------------------------------------------------

The same run shows a real weakness that is not fixed yet. At ss_cold, after REF_A jumped from 4 to 60 with the DAC output already correct to 0.5 LSB, the first two decisions (10 and 30 ns after the jump) read the DAC as below the reference although it lay 8.5 LSB above it. The third and fourth decisions were right. The reference trees or the sample-and-hold settle too slowly after a large tap change, and in use REF_A moves on every sampled code. The top bench's ramp INL at ss_cold also moved from 0.29 LSB (sign-off run of the first revision) to 0.08 LSB (clean-clone CI run of the second), with the same ramp after the same reset and only the code history before the reset changed, which points to a slow bias or reference tail as well. Both wait for the model's block benches, which will measure the reference's settling at each corner.

Wake bench over the default time limit
--------------------------------------

In the third clean-clone CI run the wake bench at tt had not finished after signoff's default 30 minutes, with the three corners of the top bench running beside it; in the two runs before it had finished in just under that. The wake bench now has 40 minutes, as the top bench has.
