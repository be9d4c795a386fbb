* power_20: supply power of each block at 20 MS/s, on a slow ramp across the full scale

.param period=50n speed=1 ibias=10u
.include ../build/power/converter.spice

* Held at -0.45 V while the pipeline fills, then one ramp to +0.45 V over the 16 measured
* periods, so the stage decisions are spread over the range as in the 64-level test.
VINP vinp_src 0 pwl(0 0.325 {6*period} 0.325 {22*period} 0.775)
VINN vinn_src 0 pwl(0 0.775 {6*period} 0.775 {22*period} 0.325)

* IBIAS term of the bench power, as BPOWER takes it
BPIB ibias_power 0 v=v(ibias)*{ibias}

.control
save v(vdd_src) v(vrp_src) v(vrn_src) v(vcm_src) i(vvdd) i(vvrp) i(vvrn) i(vvcm)
+ v(power) v(ibias_power) i(v.xdut.vpwr_clock) i(v.xdut.vpwr_bias) i(v.xdut.vpwr_stage1)
+ i(v.xdut.xs1.vpwr_sampler) i(v.xdut.vpwr_stage2) i(v.xdut.vpwr_stages3_6)
+ i(v.xdut.vpwr_flash) i(v.xdut.vpwr_ladderp) i(v.xdut.vpwr_laddern)
tran 50n 1.1u 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata supplies.txt v(vdd_src) v(vrp_src) v(vrn_src) v(vcm_src) i(vvdd) i(vvrp) i(vvrn)
+ i(vvcm) v(power) v(ibias_power) i(v.xdut.vpwr_clock) i(v.xdut.vpwr_bias)
+ i(v.xdut.vpwr_stage1) i(v.xdut.xs1.vpwr_sampler) i(v.xdut.vpwr_stage2)
+ i(v.xdut.vpwr_stages3_6) i(v.xdut.vpwr_flash) i(v.xdut.vpwr_ladderp) i(v.xdut.vpwr_laddern)
rusage traniter tranpoints accept rejected time
.endc
