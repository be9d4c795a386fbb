* Whole-converter fixture: the bench sources, aubpipe, and the correction logic in the
* loop through d_cosim. The including deck sets period, speed, ibias and the input
* sources vinp_src and vinn_src.

.include ../spice/aubpipe.spice

* The run starts from zero (uic) while the sources rise: the whole converter has no DC
* operating point that ngspice can find, because every switched-capacitor node floats
* in one phase or the other.
.include fixture.spice

XDUT vdd 0 vinp vinn vcm vrefp vrefn ibias clk speed
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 aubpipe

* logic in the loop; the cosim input vector lists its top bit first
VRST rst_src 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})
ABIN [clk rst_src d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14]
+ [dclk drst r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14] logic_in
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
ACOR [r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 drst dclk]
+ [lvalid l7 l6 l5 l4 l3 l2 l1 l0] correct
.model correct d_cosim simulation="$ROOT/build/cosim/aub_cosim.so"
ABOUT [l0 l1 l2 l3 l4 l5 l6 l7 lvalid] [c0 c1 c2 c3 c4 c5 c6 c7 valid] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
CL0 c0 0 1f
CL1 c1 0 1f
CL2 c2 0 1f
CL3 c3 0 1f
CL4 c4 0 1f
CL5 c5 0 1f
CL6 c6 0 1f
CL7 c7 0 1f
CLV valid 0 1f
