* speed_toggle: SPEED and the clock go from 20 to 5 MS/s and back on a DC input

.param period=50n speed=1 ibias=10u
.include converter.spice

* Sixteen fast cycles (the start-up limit), eight slow ones, twelve fast ones again. The
* slow stretch has room for the four cycles allowed and the four steady ones that the
* measurement asks for. The codes of the last slow samples come out in the fifth and
* sixth fast cycles, so the fast stretch is longer, to give a figure when they are off.
.param slow_from=800n slow_until=2400n slow_period=200n slow_speed=0

* 0.1 V differential, rising with the supplies
VINP vinp_src 0 pwl(0 0 {ramp} 0.6)
VINN vinn_src 0 pwl(0 0 {ramp} 0.5)

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid)

* Rows every fast period, half a nanosecond before CLK falls; every fourth row of the slow
* stretch ends a slow cycle. The step cap suits the fast clock.
tran 50n 3u 49.5n 0.5n uic
linearize v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid)
set wr_singlescale
set wr_vecnames
wrdata toggle.txt c0 c1 c2 c3 c4 c5 c6 c7 valid
rusage traniter tranpoints accept rejected time
.endc
