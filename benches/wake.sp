Sylca wake-up from power-down at code 1023
.include $ROOT/benches/macro.spice

Xdut d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ clk rst_n pd cal_en iref outp outn vdda 0 vddd 0 preset preset_sign sylca_macro

* Supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* Reference current from its own bench supply, 10 Mohm and 1 pF at the pin
VREFSUP iref_supply 0 3.3
IIREF iref_supply iref 62.5u
RIREF iref_supply iref 10meg
CIREF iref 0 1p

* External load, 1 pF a side
COUTP outp 0 1p
COUTN outn 0 1p

* Clock held low in power-down, running from PD's fall at 200 ns
VCLK clk_source 0 pulse(0 {vddd} 200n 50p 50p 2.45n 5n)
RCLK clk_source clk 50

* PD falls at 200 ns, reset pulse while asleep, code 1023
VPD pd_source 0 pwl(0 {vddd} 199.95n {vddd} 200n 0)
RPD pd_source pd 50
VRST rst_source 0 pwl(0 0 50n 0 50.05n {vddd})
RRST rst_source rst_n 50
VHIGH high 0 {vddd}
RCAL high cal_en 50
RD0 high d0 50
RD1 high d1 50
RD2 high d2 50
RD3 high d3 50
RD4 high d4 50
RD5 high d5 50
RD6 high d6 50
RD7 high d7 50
RD8 high d8 50
RD9 high d9 50

* Coefficient preset hook unused
RPRESET preset 0 50
RSIGN preset_sign 0 50

.control
set num_threads=1
* XSPICE cuts trtol to 1, which nearly doubles the time points of this deck;
* the digital edges here come through bridges with 100 ps edges, so keep the default
option xtrtol=7
option klu
save v(outp) v(outn) v(iref) v(clk)
tran 100p 2.8u
wrdata wake.txt v(outp) v(outn) v(iref) v(clk)
.endc
.end
