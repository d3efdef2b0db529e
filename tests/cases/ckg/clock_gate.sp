* CKG_X1 gates CLK with GATE, extracted layout at tt

* Load the kit models through the kit's .spiceinit search path
.lib cornerMOSlv.lib mos_tt
.temp 25

* Read the netlist that signoff extract writes
.include ../extracted/CKG_X1.spice

XCKG clk gate gclk vdd 0 CKG_X1

* supply
VVDD vdd 0 1.2

* Run CLK at 500 MHz, low first, rising at 1 ns and every 2 ns after
VCLK clk 0 PULSE(0 1.2 1n 50p 50p 950p 2n)

* Hold GATE high for two cycles, drop it while CLK is low at 4.5 ns,
* raise it while CLK is high at 7.5 ns, drop it while CLK is high at 11.5 ns
VGATE gate 0 PWL(0 1.2 4.5n 1.2 4.55n 0 7.5n 0 7.55n 1.2 11.5n 1.2 11.55n 0)

* output load
CGCLK gclk 0 5f

.control
pre_set num_threads=1

tran 1p 15n

* Time GCLK against the first CLK edges
meas tran clk_rise_to_gclk trig v(clk) val=0.6 rise=1 targ v(gclk) val=0.6 rise=1
meas tran clk_fall_to_gclk trig v(clk) val=0.6 fall=1 targ v(gclk) val=0.6 fall=1

* Check the two enabled pulses and the pulse after GATE returns
meas tran gclk_first_high find v(gclk) at=1.9n
meas tran gclk_second_high find v(gclk) at=3.9n
meas tran gclk_after_return find v(gclk) at=9.9n

* Check that GCLK stays low from the drop of GATE to the CLK rise after its return
meas tran gclk_max_disabled max v(gclk) from=4.5n to=8.95n

* Check that GCLK holds high after GATE falls while CLK is high, and falls with CLK
meas tran gclk_after_late_drop find v(gclk) at=11.95n
meas tran gclk_min_late_drop min v(gclk) from=11.5n to=11.95n
meas tran late_drop_clk_fall_to_gclk trig v(clk) val=0.6 fall=6 targ v(gclk) val=0.6 fall=4
meas tran gclk_max_after_drop max v(gclk) from=12.5n to=15n

* Watch the latch output while CLK is high and GATE moves, and after CLK falls
meas tran q_max_late_rise max v(xckg.q) from=7.5n to=7.95n
meas tran q_after_late_rise find v(xckg.q) at=8.9n
meas tran q_min_late_drop min v(xckg.q) from=11.5n to=11.95n
meas tran q_after_late_drop find v(xckg.q) at=12.9n
.endc

.end
