* Integration restarts over the clock edges, for every bench driven by the bench clock.
* The including deck sets period. Stage and flash comparators fire 0.2 to 0.7 ns after
* each clock edge, as the early phases fall. The kit's PSP model has no voltage limiting:
* when ngspice stepped 60 to 90 ps across those edges, a Newton iterate could diverge until
* PSP returned NaN, and every shorter retry started from it ("timestep too small, trouble
* with node vdd"). These three pulse trains put twelve breakpoints from 0.15 to 0.70 ns
* after every clock edge, rising and falling, and ngspice restarts its step at each one.
* They drive nothing but their own resistors.
VBRK1 brk1 0 pulse(0 1 {period/2+0.15n} 50p 50p 50p {period/2})
RBRK1 brk1 0 1meg
VBRK2 brk2 0 pulse(0 1 {period/2+0.35n} 50p 50p 50p {period/2})
RBRK2 brk2 0 1meg
VBRK3 brk3 0 pulse(0 1 {period/2+0.55n} 50p 50p 50p {period/2})
RBRK3 brk3 0 1meg
