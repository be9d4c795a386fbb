v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch on capacitor-coupled gates, for the flash} -400 -980 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -860 0 0 {name=p1000 lab=VDD}
C {devices/iopin.sym} -380 -830 0 0 {name=p1001 lab=VSS}
C {devices/ipin.sym} -380 -800 0 0 {name=p1002 lab=CK}
C {devices/ipin.sym} -380 -770 0 0 {name=p1003 lab=TPB}
C {devices/ipin.sym} -380 -740 0 0 {name=p1004 lab=VR}
C {devices/ipin.sym} -380 -710 0 0 {name=p1005 lab=INPA}
C {devices/ipin.sym} -380 -680 0 0 {name=p1006 lab=INPB}
C {devices/ipin.sym} -380 -650 0 0 {name=p1009 lab=INPC}
C {devices/ipin.sym} -380 -620 0 0 {name=p1010 lab=INNA}
C {devices/ipin.sym} -380 -590 0 0 {name=p1011 lab=INNB}
C {devices/ipin.sym} -380 -560 0 0 {name=p1012 lab=INNC}
C {devices/opin.sym} -200 -860 0 0 {name=p1007 lab=OUTP}
C {devices/opin.sym} -200 -830 0 0 {name=p1008 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -640 0 0 {name=MRSTP
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -180 -670 -180 -690 {lab=VDD}
C {devices/lab_pin.sym} -180 -690 3 1 {name=p1 sig_type=std_logic lab=VDD}
N -180 -610 -180 -590 {lab=latchp}
C {devices/lab_pin.sym} -180 -590 1 0 {name=p2 sig_type=std_logic lab=latchp}
N -240 -640 -220 -640 {lab=CK}
C {devices/lab_pin.sym} -240 -640 0 0 {name=p3 sig_type=std_logic lab=CK}
N -180 -640 -160 -640 {lab=VDD}
C {devices/lab_pin.sym} -160 -640 2 0 {name=p4 sig_type=std_logic lab=VDD}
T {reset pull-up, 24 ns of reset is plenty} -110 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -640 0 0 {name=MRSTN
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 -670 720 -690 {lab=VDD}
C {devices/lab_pin.sym} 720 -690 3 1 {name=p5 sig_type=std_logic lab=VDD}
N 720 -610 720 -590 {lab=latchn}
C {devices/lab_pin.sym} 720 -590 1 0 {name=p6 sig_type=std_logic lab=latchn}
N 660 -640 680 -640 {lab=CK}
C {devices/lab_pin.sym} 660 -640 0 0 {name=p7 sig_type=std_logic lab=CK}
N 720 -640 740 -640 {lab=VDD}
C {devices/lab_pin.sym} 740 -640 2 0 {name=p8 sig_type=std_logic lab=VDD}
T {reset pull-up, matched to MRSTP} 790 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -640 0 0 {name=MLPP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -670 120 -690 {lab=VDD}
C {devices/lab_pin.sym} 120 -690 3 1 {name=p9 sig_type=std_logic lab=VDD}
N 120 -610 120 -590 {lab=latchp}
C {devices/lab_pin.sym} 120 -590 1 0 {name=p10 sig_type=std_logic lab=latchp}
N 60 -640 80 -640 {lab=latchn}
C {devices/lab_pin.sym} 60 -640 0 0 {name=p11 sig_type=std_logic lab=latchn}
N 120 -640 140 -640 {lab=VDD}
C {devices/lab_pin.sym} 140 -640 2 0 {name=p12 sig_type=std_logic lab=VDD}
T {regeneration, little offset weight (0.1)} 190 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MLPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -670 420 -690 {lab=VDD}
C {devices/lab_pin.sym} 420 -690 3 1 {name=p13 sig_type=std_logic lab=VDD}
N 420 -610 420 -590 {lab=latchn}
C {devices/lab_pin.sym} 420 -590 1 0 {name=p14 sig_type=std_logic lab=latchn}
N 360 -640 380 -640 {lab=latchp}
C {devices/lab_pin.sym} 360 -640 0 0 {name=p15 sig_type=std_logic lab=latchp}
N 420 -640 440 -640 {lab=VDD}
C {devices/lab_pin.sym} 440 -640 2 0 {name=p16 sig_type=std_logic lab=VDD}
T {matched to MLPP} 490 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -440 0 0 {name=MLNP
l=0.2u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -470 120 -490 {lab=latchp}
C {devices/lab_pin.sym} 120 -490 3 1 {name=p17 sig_type=std_logic lab=latchp}
N 120 -410 120 -390 {lab=drainp}
C {devices/lab_pin.sym} 120 -390 1 0 {name=p18 sig_type=std_logic lab=drainp}
N 60 -440 80 -440 {lab=latchn}
C {devices/lab_pin.sym} 60 -440 0 0 {name=p19 sig_type=std_logic lab=latchn}
N 120 -440 140 -440 {lab=VSS}
C {devices/lab_pin.sym} 140 -440 2 0 {name=p20 sig_type=std_logic lab=VSS}
T {longer than minimum for matching, its offset is divided by the input gain} 190 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MLNN
l=0.2u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -470 420 -490 {lab=latchn}
C {devices/lab_pin.sym} 420 -490 3 1 {name=p21 sig_type=std_logic lab=latchn}
N 420 -410 420 -390 {lab=drainn}
C {devices/lab_pin.sym} 420 -390 1 0 {name=p22 sig_type=std_logic lab=drainn}
N 360 -440 380 -440 {lab=latchp}
C {devices/lab_pin.sym} 360 -440 0 0 {name=p23 sig_type=std_logic lab=latchp}
N 420 -440 440 -440 {lab=VSS}
C {devices/lab_pin.sym} 440 -440 2 0 {name=p24 sig_type=std_logic lab=VSS}
T {matched to MLNP} 490 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 0 {name=MINP
l=0.4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -180 -270 -180 -290 {lab=drainp}
C {devices/lab_pin.sym} -180 -290 3 1 {name=p25 sig_type=std_logic lab=drainp}
N -180 -210 -180 -190 {lab=tail}
C {devices/lab_pin.sym} -180 -190 1 0 {name=p26 sig_type=std_logic lab=tail}
N -240 -240 -220 -240 {lab=gatep}
C {devices/lab_pin.sym} -240 -240 0 0 {name=p27 sig_type=std_logic lab=gatep}
N -180 -240 -160 -240 {lab=VSS}
C {devices/lab_pin.sym} -160 -240 2 0 {name=p28 sig_type=std_logic lab=VSS}
T {as in aub_cmp; the gates sit near VR at the threshold} -110 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=MINN
l=0.4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -270 420 -290 {lab=drainn}
C {devices/lab_pin.sym} 420 -290 3 1 {name=p33 sig_type=std_logic lab=drainn}
N 420 -210 420 -190 {lab=tail}
C {devices/lab_pin.sym} 420 -190 1 0 {name=p34 sig_type=std_logic lab=tail}
N 360 -240 380 -240 {lab=gaten}
C {devices/lab_pin.sym} 360 -240 0 0 {name=p35 sig_type=std_logic lab=gaten}
N 420 -240 440 -240 {lab=VSS}
C {devices/lab_pin.sym} 440 -240 2 0 {name=p36 sig_type=std_logic lab=VSS}
T {matched to MINP} 490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -40 0 0 {name=MTAIL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 -70 270 -90 {lab=tail}
C {devices/lab_pin.sym} 270 -90 3 1 {name=p41 sig_type=std_logic lab=tail}
N 270 -10 270 10 {lab=VSS}
C {devices/lab_pin.sym} 270 10 1 0 {name=p42 sig_type=std_logic lab=VSS}
N 210 -40 230 -40 {lab=CK}
C {devices/lab_pin.sym} 210 -40 0 0 {name=p43 sig_type=std_logic lab=CK}
N 270 -40 290 -40 {lab=VSS}
C {devices/lab_pin.sym} 290 -40 2 0 {name=p44 sig_type=std_logic lab=VSS}
T {switch only, the inputs set the current} 340 -60 0 0 0.2 0.2 {}
T {Output buffers} 1050 -800 0 0 0.3 0.3 {}
T {The StrongARM holds its decision while CK is high, which covers the gate reset and the logic's read,} 1050 -770 0 0 0.2 0.2 {}
T {so there is no output latch. Every buffer stage has a twin on the other side so that latchp and latchn} 1050 -745 0 0 0.2 0.2 {}
T {carry equal loads, as in aub_cmp.} 1050 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -640 0 0 {name=MBPP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 -670 1120 -690 {lab=VDD}
C {devices/lab_pin.sym} 1120 -690 3 1 {name=p2001 sig_type=std_logic lab=VDD}
N 1120 -610 1120 -590 {lab=setp}
C {devices/lab_pin.sym} 1120 -590 1 0 {name=p2002 sig_type=std_logic lab=setp}
N 1060 -640 1080 -640 {lab=latchp}
C {devices/lab_pin.sym} 1060 -640 0 0 {name=p2003 sig_type=std_logic lab=latchp}
N 1120 -640 1140 -640 {lab=VDD}
C {devices/lab_pin.sym} 1140 -640 2 0 {name=p2004 sig_type=std_logic lab=VDD}
T {small load on latchp} 1190 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -440 0 0 {name=MBNP
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1120 -470 1120 -490 {lab=setp}
C {devices/lab_pin.sym} 1120 -490 3 1 {name=p2005 sig_type=std_logic lab=setp}
N 1120 -410 1120 -390 {lab=VSS}
C {devices/lab_pin.sym} 1120 -390 1 0 {name=p2006 sig_type=std_logic lab=VSS}
N 1060 -440 1080 -440 {lab=latchp}
C {devices/lab_pin.sym} 1060 -440 0 0 {name=p2007 sig_type=std_logic lab=latchp}
N 1120 -440 1140 -440 {lab=VSS}
C {devices/lab_pin.sym} 1140 -440 2 0 {name=p2008 sig_type=std_logic lab=VSS}
T {as MBPP} 1190 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -640 0 0 {name=MBPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 -670 1420 -690 {lab=VDD}
C {devices/lab_pin.sym} 1420 -690 3 1 {name=p2009 sig_type=std_logic lab=VDD}
N 1420 -610 1420 -590 {lab=setn}
C {devices/lab_pin.sym} 1420 -590 1 0 {name=p2010 sig_type=std_logic lab=setn}
N 1360 -640 1380 -640 {lab=latchn}
C {devices/lab_pin.sym} 1360 -640 0 0 {name=p2011 sig_type=std_logic lab=latchn}
N 1420 -640 1440 -640 {lab=VDD}
C {devices/lab_pin.sym} 1440 -640 2 0 {name=p2012 sig_type=std_logic lab=VDD}
T {matched to MBPP} 1490 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -440 0 0 {name=MBNN
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 -470 1420 -490 {lab=setn}
C {devices/lab_pin.sym} 1420 -490 3 1 {name=p2013 sig_type=std_logic lab=setn}
N 1420 -410 1420 -390 {lab=VSS}
C {devices/lab_pin.sym} 1420 -390 1 0 {name=p2014 sig_type=std_logic lab=VSS}
N 1360 -440 1380 -440 {lab=latchn}
C {devices/lab_pin.sym} 1360 -440 0 0 {name=p2015 sig_type=std_logic lab=latchn}
N 1420 -440 1440 -440 {lab=VSS}
C {devices/lab_pin.sym} 1440 -440 2 0 {name=p2016 sig_type=std_logic lab=VSS}
T {matched to MBNP} 1490 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -640 0 0 {name=MOPN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 -670 1820 -690 {lab=VDD}
C {devices/lab_pin.sym} 1820 -690 3 1 {name=p2017 sig_type=std_logic lab=VDD}
N 1820 -610 1820 -590 {lab=OUTN}
C {devices/lab_pin.sym} 1820 -590 1 0 {name=p2018 sig_type=std_logic lab=OUTN}
N 1760 -640 1780 -640 {lab=setp}
C {devices/lab_pin.sym} 1760 -640 0 0 {name=p2019 sig_type=std_logic lab=setp}
N 1820 -640 1840 -640 {lab=VDD}
C {devices/lab_pin.sym} 1840 -640 2 0 {name=p2020 sig_type=std_logic lab=VDD}
T {OUTN low for a decision above, high in reset} 1890 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -440 0 0 {name=MONN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 -470 1820 -490 {lab=OUTN}
C {devices/lab_pin.sym} 1820 -490 3 1 {name=p2021 sig_type=std_logic lab=OUTN}
N 1820 -410 1820 -390 {lab=VSS}
C {devices/lab_pin.sym} 1820 -390 1 0 {name=p2022 sig_type=std_logic lab=VSS}
N 1760 -440 1780 -440 {lab=setp}
C {devices/lab_pin.sym} 1760 -440 0 0 {name=p2023 sig_type=std_logic lab=setp}
N 1820 -440 1840 -440 {lab=VSS}
C {devices/lab_pin.sym} 1840 -440 2 0 {name=p2024 sig_type=std_logic lab=VSS}
T {drives 25 fF in 0.3 ns at ss_cold} 1890 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -640 0 0 {name=MDPN
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 -670 2120 -690 {lab=VDD}
C {devices/lab_pin.sym} 2120 -690 3 1 {name=p2025 sig_type=std_logic lab=VDD}
N 2120 -610 2120 -590 {lab=dummy}
C {devices/lab_pin.sym} 2120 -590 1 0 {name=p2026 sig_type=std_logic lab=dummy}
N 2060 -640 2080 -640 {lab=setn}
C {devices/lab_pin.sym} 2060 -640 0 0 {name=p2027 sig_type=std_logic lab=setn}
N 2120 -640 2140 -640 {lab=VDD}
C {devices/lab_pin.sym} 2140 -640 2 0 {name=p2028 sig_type=std_logic lab=VDD}
T {load twin of MOPN on setn} 2190 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -440 0 0 {name=MDNN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 -470 2120 -490 {lab=dummy}
C {devices/lab_pin.sym} 2120 -490 3 1 {name=p2029 sig_type=std_logic lab=dummy}
N 2120 -410 2120 -390 {lab=VSS}
C {devices/lab_pin.sym} 2120 -390 1 0 {name=p2030 sig_type=std_logic lab=VSS}
N 2060 -440 2080 -440 {lab=setn}
C {devices/lab_pin.sym} 2060 -440 0 0 {name=p2031 sig_type=std_logic lab=setn}
N 2120 -440 2140 -440 {lab=VSS}
C {devices/lab_pin.sym} 2140 -440 2 0 {name=p2032 sig_type=std_logic lab=VSS}
T {load twin of MONN on setn} 2190 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -640 0 0 {name=MOPP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2520 -670 2520 -690 {lab=VDD}
C {devices/lab_pin.sym} 2520 -690 3 1 {name=p2033 sig_type=std_logic lab=VDD}
N 2520 -610 2520 -590 {lab=OUTP}
C {devices/lab_pin.sym} 2520 -590 1 0 {name=p2034 sig_type=std_logic lab=OUTP}
N 2460 -640 2480 -640 {lab=OUTN}
C {devices/lab_pin.sym} 2460 -640 0 0 {name=p2035 sig_type=std_logic lab=OUTN}
N 2520 -640 2540 -640 {lab=VDD}
C {devices/lab_pin.sym} 2540 -640 2 0 {name=p2036 sig_type=std_logic lab=VDD}
T {OUTP follows as the complement} 2590 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -440 0 0 {name=MONP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2520 -470 2520 -490 {lab=OUTP}
C {devices/lab_pin.sym} 2520 -490 3 1 {name=p2037 sig_type=std_logic lab=OUTP}
N 2520 -410 2520 -390 {lab=VSS}
C {devices/lab_pin.sym} 2520 -390 1 0 {name=p2038 sig_type=std_logic lab=VSS}
N 2460 -440 2480 -440 {lab=OUTN}
C {devices/lab_pin.sym} 2460 -440 0 0 {name=p2039 sig_type=std_logic lab=OUTN}
N 2520 -440 2540 -440 {lab=VSS}
C {devices/lab_pin.sym} 2540 -440 2 0 {name=p2040 sig_type=std_logic lab=VSS}
T {as MOPP} 2590 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -240 0 0 {name=CWLP
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -270 3 1 {name=p2041 sig_type=std_logic lab=latchp}
C {devices/lab_pin.sym} 1100 -210 1 0 {name=p2042 sig_type=std_logic lab=VSS}
T {wiring estimate} 1140 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 -240 0 0 {name=CWLN
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -270 3 1 {name=p2043 sig_type=std_logic lab=latchn}
C {devices/lab_pin.sym} 1400 -210 1 0 {name=p2044 sig_type=std_logic lab=VSS}
T {wiring estimate} 1440 -260 0 0 0.2 0.2 {}
T {Input capacitors} -400 200 0 0 0.3 0.3 {}
T {Each gate holds VR while the stage-6 termination forces the outputs in its off phase (TPB low), then} -400 230 0 0 0.2 0.2 {}
T {follows the outputs through four units: one on INxA, one on INxB and two on INxC. The threshold is the} -400 255 0 0 0.2 0.2 {}
T {difference of the two sampled weighted means, so neither the output common mode nor the attenuation} -400 280 0 0 0.2 0.2 {}
T {by the gate capacitance moves it. Both gates must weight the S and F halves alike, or a step between} -400 305 0 0 0.2 0.2 {}
T {the halves as stage 6 turns off moves the threshold (28 mV at ss_cold when the middle one did not).} -400 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 420 0 0 {name=CPA
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -200 390 3 1 {name=pCPA1 sig_type=std_logic lab=INPA}
C {devices/lab_pin.sym} -200 450 1 0 {name=pCPA2 sig_type=std_logic lab=gatep}
T {10 fF unit} -160 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 420 0 0 {name=CPB
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 390 3 1 {name=pCPB1 sig_type=std_logic lab=INPB}
C {devices/lab_pin.sym} 100 450 1 0 {name=pCPB2 sig_type=std_logic lab=gatep}
T {one unit} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 420 0 0 {name=CPC
model=cap_cmim
w=2.6u
l=2.6u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 400 390 3 1 {name=pCPC1 sig_type=std_logic lab=INPC}
C {devices/lab_pin.sym} 400 450 1 0 {name=pCPC2 sig_type=std_logic lab=gatep}
T {two units} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 420 0 0 {name=CNA
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 700 390 3 1 {name=pCNA1 sig_type=std_logic lab=INNA}
C {devices/lab_pin.sym} 700 450 1 0 {name=pCNA2 sig_type=std_logic lab=gaten}
T {as CPA} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 420 0 0 {name=CNB
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 390 3 1 {name=pCNB1 sig_type=std_logic lab=INNB}
C {devices/lab_pin.sym} 1000 450 1 0 {name=pCNB2 sig_type=std_logic lab=gaten}
T {as CPB} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 420 0 0 {name=CNC
model=cap_cmim
w=2.6u
l=2.6u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 1300 390 3 1 {name=pCNC1 sig_type=std_logic lab=INNC}
C {devices/lab_pin.sym} 1300 450 1 0 {name=pCNC2 sig_type=std_logic lab=gaten}
T {as CPC} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 420 0 0 {name=MSP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 390 1720 370 {lab=VR}
C {devices/lab_pin.sym} 1720 370 3 1 {name=pMSP1 sig_type=std_logic lab=VR}
N 1720 450 1720 470 {lab=gatep}
C {devices/lab_pin.sym} 1720 470 1 0 {name=pMSP2 sig_type=std_logic lab=gatep}
N 1660 420 1680 420 {lab=TPB}
C {devices/lab_pin.sym} 1660 420 0 0 {name=pMSP3 sig_type=std_logic lab=TPB}
N 1720 420 1740 420 {lab=VDD}
C {devices/lab_pin.sym} 1740 420 2 0 {name=pMSP4 sig_type=std_logic lab=VDD}
T {gate reset, near the VREFP rail} 1790 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=MSN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 390 2120 370 {lab=VR}
C {devices/lab_pin.sym} 2120 370 3 1 {name=pMSN1 sig_type=std_logic lab=VR}
N 2120 450 2120 470 {lab=gaten}
C {devices/lab_pin.sym} 2120 470 1 0 {name=pMSN2 sig_type=std_logic lab=gaten}
N 2060 420 2080 420 {lab=TPB}
C {devices/lab_pin.sym} 2060 420 0 0 {name=pMSN3 sig_type=std_logic lab=TPB}
N 2120 420 2140 420 {lab=VDD}
C {devices/lab_pin.sym} 2140 420 2 0 {name=pMSN4 sig_type=std_logic lab=VDD}
T {matched to MSP} 2190 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 420 0 0 {name=CWGP
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 390 3 1 {name=p3001 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 2500 450 1 0 {name=p3002 sig_type=std_logic lab=VSS}
T {wiring estimate} 2540 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 420 0 0 {name=CWGN
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 390 3 1 {name=p3003 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 2800 450 1 0 {name=p3004 sig_type=std_logic lab=VSS}
T {wiring estimate} 2840 400 0 0 0.2 0.2 {}
