* Routed output delays of the calibration logic

* Delays after the CLK pin's edge
* T, F, REF_A and COMP_CLK leave through latches that open when CLK falls, and SAMPLE
* leaves its own flop on CLK. Each corner takes the Liberty nearest in temperature,
* the latest change of each group at ss_n40C_1v60 and tt_025C_1v80 and the earliest at
* ff_100C_1v95. The figures are the output_delay (T and F), address_delay, strobe_delay
* and sample_delay figures that the flow bench prints for the logic as committed with
* this file. Update them whenever the flow's figures move. The deck picks the corner
* from the logic supply, and benches/cosim_delay.sp measures the delays at the pins.
.param logic_output_delay = {vddd < 1.71 ? 4.482n : vddd > 1.89 ? 2.942n : 3.409n}
.param logic_address_delay = {vddd < 1.71 ? 3.743n : vddd > 1.89 ? 2.761n : 3.086n}
.param logic_strobe_delay = {vddd < 1.71 ? 4.311n : vddd > 1.89 ? 2.943n : 3.385n}
.param logic_sample_delay = {vddd < 1.71 ? 1.245n : vddd > 1.89 ? 0.331n : 0.580n}
