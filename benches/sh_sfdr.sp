* sh_sfdr: held samples of a near-Nyquist input in stage 1

.param period=50n speed=1 ibias=10u
.param fin={31/(64*period)} amplitude={0.25*pow(10, -0.5/20)}
.param shift=0 over=0
.include ../spice/aub_stage.spice
.include ../spice/aub_flash2.spice

* The bench sources of the converter benches; the run starts from zero (uic) while they rise
.include fixture.spice

* -0.5 dBFS at VCM. A run may move the common mode by shift and, with over=1, put the
* peaks 2 LSB (7.8 mV differential) over the full scale (signoff sim --at).
VINP vinp_src 0 sin({0.55+shift} {amplitude*(1-over) + over*(0.25+1/256)} {fin} 0 0 20)
VINN vinn_src 0 sin({0.55+shift} {-amplitude*(1-over) - over*(0.25+1/256)} {fin} 0 0 20)

XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb aub_clkgen
XBIAS vdd 0 ibias speed ib1 ib2 ib3 vcb vcmi aub_bias
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 aub_ladder

* the whole stage 1: samplers, comparators behind their input RC, amp1 on the summing nodes
XS1 vdd 0 p1 p1b p1e p1eb p2 p2b vinp vinn vrefp vrefn vcm t5 t3 vcmi ib1
+ o1fp o1fn o1sp o1sn hi lo aub_stage_s1

* The flash and its termination stand in for stage 2, as they do for a stage 7, so amp1
* keeps its load and its CMFB reference at a fraction of stage 2's devices.
XFL vdd 0 p2eb p1 p1b o1fp o1fn o1sp o1sn vrefp vrefn t2 t4 t6 f0 f1 f2 aub_flash2

* The held sample is read from the charge that the samplers left on the summing nodes.
* With Cs = Cf it is the mean of the two plate voltages less the summing-node voltage,
* whatever the decision (bench probe). amp1's input capacitance is about as large as 2C,
* so part of the amplifier's own error stays in this reading, which can only make it low
* (at ff_hot the held error follows the summing-node voltage).
BHELD held 0 v=(v(xs1.csp)-v(xs1.csn)+v(xs1.cfp)-v(xs1.cfn))/2 - (v(xs1.xp)-v(xs1.xn))

.control
save v(held)
set wr_singlescale
set wr_vecnames

* one row a period from the fifth sample, read late in its amplify half period
tran 50n 3.424u 0.274u 0.5n uic
linearize v(held)
wrdata held.txt held
rusage traniter tranpoints accept rejected time
.endc
