* dc64_5: 64 DC levels and two over-range levels at 5 MS/s, low-speed currents

.param period=200n speed=0 ibias=10u
.include converter.spice
.include ../tests/cases/dc64_5_input.spice

* The largest step is period/100; the fixture's breakpoints cover the supply ramp.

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
