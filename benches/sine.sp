* sine: near-Nyquist sine at 20 MS/s, 64 samples of 31/64 fs at -0.5 dBFS

.param period=50n speed=1 ibias=10u
.param fin={31/(64*period)} amplitude={0.25*pow(10, -0.5/20)}
.include converter.spice

VINP vinp_src 0 sin(0.55 {amplitude} {fin} 0 0 20)
VINN vinn_src 0 sin(0.55 {-amplitude} {fin} 0 0 20)

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid)
tran 50n 3.9u 0 0.5n uic
linearize v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid)
set wr_singlescale
set wr_vecnames
wrdata codes.txt c0 c1 c2 c3 c4 c5 c6 c7 valid
rusage traniter tranpoints accept rejected time
.endc
