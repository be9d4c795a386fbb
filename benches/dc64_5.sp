* dc64_5: 64 DC levels and two over-range levels at 5 MS/s, low-speed currents

.param period=200n speed=0 ibias=10u
.include converter.spice
.include ../tests/cases/dc64_5_input.spice

* The largest step is period/100, but the supply ramp needs 0.5 ns steps: PSP returned
* NaN in the ramp at ss_cold with 2 ns. This pulse train sets a breakpoint every 0.25 ns
* until the ramp ends and drives nothing but its own resistor.
VSTEP step 0 pulse(0 1 0 10p 10p 0.24n 0.5n {ramp/0.5n})
RSTEP step 0 1k

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(power)
tran 200n 15.8u 0 2n uic
* power over the whole conversions of the levels, from sample 6 on
meas tran power_avg avg v(power) from=1.2u to=14.4u
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
linearize v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid)
set wr_singlescale
set wr_vecnames
wrdata codes.txt c0 c1 c2 c3 c4 c5 c6 c7 valid
rusage traniter tranpoints accept rejected time
.endc
