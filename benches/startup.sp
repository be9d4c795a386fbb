* startup: codes of a DC input from power-up, and the stage-6 common mode each cycle

.param period=50n speed=1 ibias=10u
.param start=0

* Supply, references, bench current and input rise together and reach 90 % at two periods.
* The first run starts the CMFB and stage-5 and stage-6 nodes at 0 V, the second at VDD.
.include converter.spice
.param ramp={period*2/0.9}

* 0.1 V differential
VINP vinp_src 0 pwl(0 0 {ramp} 0.6)
VINN vinn_src 0 pwl(0 0 {ramp} 0.5)

* stage-6 output common mode (bench probe)
BCM6 cm6 0 v=(v(xdut.o6fp)+v(xdut.o6fn)+v(xdut.o6sp)+v(xdut.o6sn))/4

.ic v(xdut.o6fp)={start*vdd} v(xdut.o6fn)={start*vdd} v(xdut.o6sp)={start*vdd} v(xdut.o6sn)={start*vdd}
.ic v(xdut.o5fp)={start*vdd} v(xdut.o5fn)={start*vdd} v(xdut.o5sp)={start*vdd} v(xdut.o5sn)={start*vdd}
.ic v(xdut.xs1.cmf)={start*vdd} v(xdut.xs2.cmf)={start*vdd} v(xdut.xs3.cmf)={start*vdd}
.ic v(xdut.xs4.cmf)={start*vdd} v(xdut.xs5.cmf)={start*vdd} v(xdut.xs6.cmf)={start*vdd}

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(cm6)
set wr_singlescale
set wr_vecnames

* Rows one period apart from one period after the supply reaches 90 %, half a
* nanosecond before CLK falls: codes are steady there, and stage 6 is still amplifying.
* Twenty rows are the fewest that can show 16 cycles with the four steady rows that the
* measurement asks for.
tran 50n 1.0995u 149.5n 0.5n uic
linearize v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(cm6)
wrdata startup_low.txt c0 c1 c2 c3 c4 c5 c6 c7 valid cm6
rusage traniter tranpoints accept rejected time

alterparam start=1
reset
tran 50n 1.0995u 149.5n 0.5n uic
linearize v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(cm6)
wrdata startup_high.txt c0 c1 c2 c3 c4 c5 c6 c7 valid cm6
rusage traniter tranpoints accept rejected time
.endc
