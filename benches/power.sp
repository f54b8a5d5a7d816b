Sylca analog power at 200 MS/s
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

* Clock at 200 MHz through 50 ohm
VCLK clk_source 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
RCLK clk_source clk 50

* Codes alternating 0 and 1023, changed on the falling edge
VCODE code_source 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
RD0 code_source d0 50
RD1 code_source d1 50
RD2 code_source d2 50
RD3 code_source d3 50
RD4 code_source d4 50
RD5 code_source d5 50
RD6 code_source d6 50
RD7 code_source d7 50
RD8 code_source d8 50
RD9 code_source d9 50

* Reset pulse, calibration on, awake
VRST rst_source 0 pwl(0 0 20n 0 20.05n {vddd})
RRST rst_source rst_n 50
VHIGH high 0 {vddd}
RCAL high cal_en 50
RPD pd 0 50

* Coefficient preset hook unused
RPRESET preset 0 50
RSIGN preset_sign 0 50

.control
set num_threads=1
* XSPICE cuts trtol to 1, which nearly doubles the time points of this deck;
* the digital edges here come through bridges with 100 ps edges, so keep the default
option xtrtol=7
option klu
* Loosen the absolute tolerances, which cuts a third of the time points
option abstol=1e-10 vntol=1e-5 chgtol=1e-13
save i(VDDA)
tran 1n 300n
wrdata power.txt i(VDDA)
rusage all
.endc
.end
