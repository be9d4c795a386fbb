* Bench sources of the converter, stage and sampler benches, each through its impedance
* The including deck sets period, speed, ibias and the input sources vinp_src and vinn_src.
* It may override the defaults below after the include (the last .param wins).

* Supplies rise over ramp. A run may slow the clock to slow_period and set SPEED to
* slow_speed from slow_from to slow_until (under 1 s). Both must be cycle boundaries of
* the clock before them, so the switch falls in a low half of both pulse trains.
.param ramp=40n
.param slow_from=1 slow_until=2 slow_period={4*period} slow_speed=0

* supply, references and bench current
VVDD vdd_src 0 pwl(0 0 {ramp} {vdd})
RVDD vdd_src vdd 0.2
VVRP vrp_src 0 pwl(0 0 {ramp} 0.8)
RVRP vrp_src vrefp 5
VVRN vrn_src 0 pwl(0 0 {ramp} 0.3)
RVRN vrn_src vrefn 5
VVCM vcm_src 0 pwl(0 0 {ramp} 0.55)
RVCM vcm_src vcm 5
IIB 0 ibias pwl(0 0 {ramp} {ibias})
RIB ibias 0 10meg
CIB ibias 0 1p

* Clock: rises half a period in, so codes are read mid-period at multiples of it. A run
* with a slow stretch builds it from three pulse trains chosen by time, so that every edge
* stays a breakpoint with its 100 ps ramp; a run without one keeps the single pulse train.
.if (slow_from < 1)
VCKF clk_fast 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
VCKS clk_slow 0 pulse(0 {vdd} {slow_from+slow_period/2} 100p 100p {slow_period/2-100p} {slow_period})
VCKR clk_back 0 pulse(0 {vdd} {slow_until+period/2} 100p 100p {period/2-100p} {period})
BCLK clk_src 0 v=time < {slow_from} ? v(clk_fast) : (time < {slow_until} ? v(clk_slow) : v(clk_back))
RCLK clk_src clk 50
VSPD speed_src 0 pwl(0 0 {ramp} {speed*vdd} {slow_from} {speed*vdd} {slow_from+1n} {slow_speed*vdd}
+ {slow_until} {slow_speed*vdd} {slow_until+1n} {speed*vdd})
RSPD speed_src speed 1k
.else
VCLK clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
RCLK clk_src clk 50
VSPD speed_src 0 pwl(0 0 {ramp} {speed*vdd})
RSPD speed_src speed 1k
.endif

.include edges.spice

* PSP returned NaN in the supply ramp at ss_cold with 2 ns steps (dc64_5) and in a model
* block run with 0.5 ns steps. This pulse train sets a breakpoint every 0.25 ns until the
* ramp ends and drives nothing but its own resistor.
VRAMPBRK rampbrk 0 pulse(0 1 0 10p 10p 0.24n 0.5n {ramp/0.5n})
RRAMPBRK rampbrk 0 1k

RINP vinp_src vinp 25
RINN vinn_src vinn 25

* power into the circuit from every bench source
BPOWER power 0 v=-(v(vdd_src)*i(vvdd) + v(vrp_src)*i(vvrp) + v(vrn_src)*i(vvrn) + v(vcm_src)*i(vvcm)) + v(ibias)*{ibias}
