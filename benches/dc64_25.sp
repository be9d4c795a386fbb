* dc64_25: 64 DC levels and two over-range levels at 25 MS/s, bench current scaled with the clock

.param period=40n speed=1 ibias=12.5u
.include converter.spice
.include ../tests/cases/dc64_25_input.spice

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(power)
tran 40n 3.16u 0 0.5n uic
* power over the whole conversions of the levels, from sample 6 on
meas tran power_avg avg v(power) from=240n to=2.88u
let power_mw = power_avg*1e3
echo "power_mw = $&power_mw"
linearize v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid)
set wr_singlescale
set wr_vecnames
wrdata codes.txt c0 c1 c2 c3 c4 c5 c6 c7 valid
rusage traniter tranpoints accept rejected time
.endc
