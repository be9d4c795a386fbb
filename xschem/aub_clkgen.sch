v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -370 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -200 -340 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -200 -310 0 0 {name=p3 lab=CLK sim_pinnumber=3}
C {opin.sym} -200 -280 0 0 {name=p4 lab=P1 sim_pinnumber=4}
C {opin.sym} -200 -250 0 0 {name=p5 lab=P1B sim_pinnumber=5}
C {opin.sym} -200 -220 0 0 {name=p6 lab=P1E sim_pinnumber=6}
C {opin.sym} -200 -190 0 0 {name=p7 lab=P1EB sim_pinnumber=7}
C {opin.sym} -200 -160 0 0 {name=p8 lab=P2 sim_pinnumber=8}
C {opin.sym} -200 -130 0 0 {name=p9 lab=P2B sim_pinnumber=9}
C {opin.sym} -200 -100 0 0 {name=p10 lab=P2E sim_pinnumber=10}
C {opin.sym} -200 -70 0 0 {name=p11 lab=P2EB sim_pinnumber=11}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=MCKn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 100 60 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 90 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {clock complement for phase 2} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 0 {name=MCKp
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 90 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 60 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=MS1a
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 700 60 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 90 0 1 {name=l11 sig_type=std_logic lab=SM1}
C {lab_pin.sym} 740 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {drives both chains and the lead RC, PE rises 0.1 ns ahead of P} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 60 0 0 {name=MS1b
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l13 sig_type=std_logic lab=SM1}
C {lab_pin.sym} 1000 60 0 0 {name=l14 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1040 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {series with MS1a, same width} 960 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 60 0 0 {name=MS1c
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1340 90 0 1 {name=l17 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 1300 60 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1340 30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 60 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {pull-up, matches the series NMOS pair} 1260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 60 0 0 {name=MS1d
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1640 90 0 1 {name=l21 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 1600 60 0 0 {name=l22 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1640 30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 60 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {pull-up, matches the series NMOS pair} 1560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=ME11n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 30 0 1 {name=l25 sig_type=std_logic lab=E11}
C {lab_pin.sym} 1900 60 0 0 {name=l26 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 1940 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 1860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 60 0 0 {name=ME11p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2240 90 0 1 {name=l29 sig_type=std_logic lab=E11}
C {lab_pin.sym} 2200 60 0 0 {name=l30 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 2240 30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 60 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 2160 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 280 0 0 {name=ME12n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 250 0 1 {name=l33 sig_type=std_logic lab=E12}
C {lab_pin.sym} 100 280 0 0 {name=l34 sig_type=std_logic lab=E11}
C {lab_pin.sym} 140 310 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 280 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {same as E11, since the driver after it is small} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=ME12p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l37 sig_type=std_logic lab=E12}
C {lab_pin.sym} 400 280 0 0 {name=l38 sig_type=std_logic lab=E11}
C {lab_pin.sym} 440 250 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 280 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 280 0 0 {name=ME13n
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 250 0 1 {name=l41 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 700 280 0 0 {name=l42 sig_type=std_logic lab=E12}
C {lab_pin.sym} 740 310 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 280 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {40 fF of reset gates and wiring and the 8 um of stage-1 resets, 105 ps at ss_cold} 660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 280 0 0 {name=ME13p
l=0.13u
w=7u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=l45 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1000 280 0 0 {name=l46 sig_type=std_logic lab=E12}
C {lab_pin.sym} 1040 250 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 280 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 280 0 0 {name=MF11n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1340 250 0 1 {name=l49 sig_type=std_logic lab=F11}
C {lab_pin.sym} 1300 280 0 0 {name=l50 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 1340 310 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 280 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 1260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 280 0 0 {name=MF11p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1640 310 0 1 {name=l53 sig_type=std_logic lab=F11}
C {lab_pin.sym} 1600 280 0 0 {name=l54 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 1640 250 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 280 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 280 0 0 {name=MF12n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 250 0 1 {name=l57 sig_type=std_logic lab=F12}
C {lab_pin.sym} 1900 280 0 0 {name=l58 sig_type=std_logic lab=F11}
C {lab_pin.sym} 1940 310 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 280 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {taper 2} 1860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 280 0 0 {name=MF12p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2240 310 0 1 {name=l61 sig_type=std_logic lab=F12}
C {lab_pin.sym} 2200 280 0 0 {name=l62 sig_type=std_logic lab=F11}
C {lab_pin.sym} 2240 250 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 280 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 2160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 500 0 0 {name=MF13n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 470 0 1 {name=l65 sig_type=std_logic lab=F13}
C {lab_pin.sym} 100 500 0 0 {name=l66 sig_type=std_logic lab=F12}
C {lab_pin.sym} 140 530 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {taper 2} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 500 0 0 {name=MF13p
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l69 sig_type=std_logic lab=F13}
C {lab_pin.sym} 400 500 0 0 {name=l70 sig_type=std_logic lab=F12}
C {lab_pin.sym} 440 470 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 500 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=MF14n
l=0.13u
w=4.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l73 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 700 500 0 0 {name=l74 sig_type=std_logic lab=F13}
C {lab_pin.sym} 740 530 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 500 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {85 fF of nine comparator clocks and wiring, 105 ps at ss_cold} 660 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 500 0 0 {name=MF14p
l=0.13u
w=10.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 530 0 1 {name=l77 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1000 500 0 0 {name=l78 sig_type=std_logic lab=F13}
C {lab_pin.sym} 1040 470 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 500 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 960 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 500 0 0 {name=RL1
w=0.5u
l=0.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1320 470 0 1 {name=l81 sig_type=std_logic lab=AB1}
C {lab_pin.sym} 1320 530 0 1 {name=l82 sig_type=std_logic lab=LR1}
T {with the reader gate: 0.40..0.70 ns lead} 1260 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 500 0 0 {name=ML1n
l=1u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1640 470 0 1 {name=l83 sig_type=std_logic lab=ABD1}
C {lab_pin.sym} 1600 500 0 0 {name=l84 sig_type=std_logic lab=LR1}
C {lab_pin.sym} 1640 530 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 500 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {L = 1 um: low Vth keeps the delay flat over corners} 1560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 500 0 0 {name=ML1p
l=1u
w=6.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 530 0 1 {name=l87 sig_type=std_logic lab=ABD1}
C {lab_pin.sym} 1900 500 0 0 {name=l88 sig_type=std_logic lab=LR1}
C {lab_pin.sym} 1940 470 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 500 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {2.5x NMOS: threshold near VDD/2} 1860 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 500 0 0 {name=MA1a
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2240 470 0 1 {name=l91 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 2200 500 0 0 {name=l92 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2240 530 0 1 {name=l93 sig_type=std_logic lab=AM1}
C {lab_pin.sym} 2240 500 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {drives P and PB first stages} 2160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 720 0 0 {name=MA1b
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 690 0 1 {name=l95 sig_type=std_logic lab=AM1}
C {lab_pin.sym} 100 720 0 0 {name=l96 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 750 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 720 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {under MA1a, same width} 60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 720 0 0 {name=MA1c
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 690 0 1 {name=l99 sig_type=std_logic lab=AM1}
C {lab_pin.sym} 400 720 0 0 {name=l100 sig_type=std_logic lab=ABD1}
C {lab_pin.sym} 440 750 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 720 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {under MA1a, same width} 360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 720 0 0 {name=MA1d
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l103 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 700 720 0 0 {name=l104 sig_type=std_logic lab=G2}
C {lab_pin.sym} 740 690 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 720 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {2x NMOS} 660 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 720 0 0 {name=MA1e
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l107 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 1000 720 0 0 {name=l108 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1040 690 0 1 {name=l109 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 1040 720 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {series pair sets the lead, 2x NMOS} 960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 720 0 0 {name=MA1f
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1340 750 0 1 {name=l111 sig_type=std_logic lab=AP1}
C {lab_pin.sym} 1300 720 0 0 {name=l112 sig_type=std_logic lab=ABD1}
C {lab_pin.sym} 1340 690 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 720 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {series pair sets the lead, 2x NMOS} 1260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 720 0 0 {name=MP11n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1640 690 0 1 {name=l115 sig_type=std_logic lab=P11}
C {lab_pin.sym} 1600 720 0 0 {name=l116 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 1640 750 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 720 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 1560 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 720 0 0 {name=MP11p
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 750 0 1 {name=l119 sig_type=std_logic lab=P11}
C {lab_pin.sym} 1900 720 0 0 {name=l120 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 1940 690 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 720 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1860 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 720 0 0 {name=MP12n
l=0.13u
w=9.8u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2240 690 0 1 {name=l123 sig_type=std_logic lab=P12}
C {lab_pin.sym} 2200 720 0 0 {name=l124 sig_type=std_logic lab=P11}
C {lab_pin.sym} 2240 750 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 720 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {taper 7 towards the load} 2160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 940 0 0 {name=MP12p
l=0.13u
w=24.5u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 970 0 1 {name=l127 sig_type=std_logic lab=P12}
C {lab_pin.sym} 100 940 0 0 {name=l128 sig_type=std_logic lab=P11}
C {lab_pin.sym} 140 910 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 940 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 940 0 0 {name=MP13n
l=0.13u
w=68.6u
ng=27
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 910 0 1 {name=l131 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400 940 0 0 {name=l132 sig_type=std_logic lab=P12}
C {lab_pin.sym} 440 970 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 940 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {1.5 pF, 140 ps at ss_cold} 360 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 940 0 0 {name=MP13p
l=0.13u
w=172u
ng=68
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l135 sig_type=std_logic lab=P1}
C {lab_pin.sym} 700 940 0 0 {name=l136 sig_type=std_logic lab=P12}
C {lab_pin.sym} 740 910 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 940 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 660 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 940 0 0 {name=MB11n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 910 0 1 {name=l139 sig_type=std_logic lab=B11}
C {lab_pin.sym} 1000 940 0 0 {name=l140 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 1040 970 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 940 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 960 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 940 0 0 {name=MB11p
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1340 970 0 1 {name=l143 sig_type=std_logic lab=B11}
C {lab_pin.sym} 1300 940 0 0 {name=l144 sig_type=std_logic lab=QN1}
C {lab_pin.sym} 1340 910 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 940 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1260 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 940 0 0 {name=MB12n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1640 910 0 1 {name=l147 sig_type=std_logic lab=B12}
C {lab_pin.sym} 1600 940 0 0 {name=l148 sig_type=std_logic lab=B11}
C {lab_pin.sym} 1640 970 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 940 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {taper 4 towards the load} 1560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 940 0 0 {name=MB12p
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l151 sig_type=std_logic lab=B12}
C {lab_pin.sym} 1900 940 0 0 {name=l152 sig_type=std_logic lab=B11}
C {lab_pin.sym} 1940 910 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 940 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 940 0 0 {name=MB13n
l=0.13u
w=16u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2240 910 0 1 {name=l155 sig_type=std_logic lab=B13}
C {lab_pin.sym} 2200 940 0 0 {name=l156 sig_type=std_logic lab=B12}
C {lab_pin.sym} 2240 970 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 940 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {taper 4 towards the load} 2160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1160 0 0 {name=MB13p
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 1190 0 1 {name=l159 sig_type=std_logic lab=B13}
C {lab_pin.sym} 100 1160 0 0 {name=l160 sig_type=std_logic lab=B12}
C {lab_pin.sym} 140 1130 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1160 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 60 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1160 0 0 {name=MB14n
l=0.13u
w=64u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1130 0 1 {name=l163 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 400 1160 0 0 {name=l164 sig_type=std_logic lab=B13}
C {lab_pin.sym} 440 1190 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1160 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {1.5 pF, matched to P1} 360 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1160 0 0 {name=MB14p
l=0.13u
w=160u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 1190 0 1 {name=l167 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 700 1160 0 0 {name=l168 sig_type=std_logic lab=B13}
C {lab_pin.sym} 740 1130 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1160 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 660 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1160 0 0 {name=RG1
w=0.5u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1020 1130 0 1 {name=l171 sig_type=std_logic lab=ABD1}
C {lab_pin.sym} 1020 1190 0 1 {name=l172 sig_type=std_logic lab=GR1}
T {with the reader gate: 0.72..0.86 ns gap} 960 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1160 0 0 {name=MG1n
l=1u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1340 1130 0 1 {name=l173 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1300 1160 0 0 {name=l174 sig_type=std_logic lab=GR1}
C {lab_pin.sym} 1340 1190 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1160 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {L = 1 um: low Vth keeps the gap flat over corners} 1260 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1160 0 0 {name=MG1p
l=1u
w=6.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1640 1190 0 1 {name=l177 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1600 1160 0 0 {name=l178 sig_type=std_logic lab=GR1}
C {lab_pin.sym} 1640 1130 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 1160 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {2.5x NMOS: threshold near VDD/2} 1560 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1160 0 0 {name=MS2a
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 1130 0 1 {name=l181 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 1900 1160 0 0 {name=l182 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1940 1190 0 1 {name=l183 sig_type=std_logic lab=SM2}
C {lab_pin.sym} 1940 1160 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {drives both chains and the lead RC, PE rises 0.1 ns ahead of P} 1860 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 1160 0 0 {name=MS2b
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2240 1130 0 1 {name=l185 sig_type=std_logic lab=SM2}
C {lab_pin.sym} 2200 1160 0 0 {name=l186 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2240 1190 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 1160 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {series with MS2a, same width} 2160 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1380 0 0 {name=MS2c
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 1410 0 1 {name=l189 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 100 1380 0 0 {name=l190 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 140 1350 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 1380 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {pull-up, matches the series NMOS pair} 60 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1380 0 0 {name=MS2d
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1410 0 1 {name=l193 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 400 1380 0 0 {name=l194 sig_type=std_logic lab=G1}
C {lab_pin.sym} 440 1350 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1380 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {pull-up, matches the series NMOS pair} 360 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1380 0 0 {name=ME21n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 1350 0 1 {name=l197 sig_type=std_logic lab=E21}
C {lab_pin.sym} 700 1380 0 0 {name=l198 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 740 1410 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1380 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 660 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1380 0 0 {name=ME21p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 1410 0 1 {name=l201 sig_type=std_logic lab=E21}
C {lab_pin.sym} 1000 1380 0 0 {name=l202 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 1040 1350 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1380 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 960 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1380 0 0 {name=ME22n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1340 1350 0 1 {name=l205 sig_type=std_logic lab=E22}
C {lab_pin.sym} 1300 1380 0 0 {name=l206 sig_type=std_logic lab=E21}
C {lab_pin.sym} 1340 1410 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1380 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {same as E21, since the driver after it is small} 1260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1380 0 0 {name=ME22p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1640 1410 0 1 {name=l209 sig_type=std_logic lab=E22}
C {lab_pin.sym} 1600 1380 0 0 {name=l210 sig_type=std_logic lab=E21}
C {lab_pin.sym} 1640 1350 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 1380 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1560 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1380 0 0 {name=ME23n
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 1350 0 1 {name=l213 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 1900 1380 0 0 {name=l214 sig_type=std_logic lab=E22}
C {lab_pin.sym} 1940 1410 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1380 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {40 fF of reset gates and wiring, 90 ps at ss_cold} 1860 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1380 0 0 {name=ME23p
l=0.13u
w=7u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2240 1410 0 1 {name=l217 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 2200 1380 0 0 {name=l218 sig_type=std_logic lab=E22}
C {lab_pin.sym} 2240 1350 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 1380 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 2160 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1600 0 0 {name=MF21n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 1570 0 1 {name=l221 sig_type=std_logic lab=F21}
C {lab_pin.sym} 100 1600 0 0 {name=l222 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 140 1630 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1600 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MF21p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l225 sig_type=std_logic lab=F21}
C {lab_pin.sym} 400 1600 0 0 {name=l226 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 440 1570 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1600 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 360 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MF22n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l229 sig_type=std_logic lab=F22}
C {lab_pin.sym} 700 1600 0 0 {name=l230 sig_type=std_logic lab=F21}
C {lab_pin.sym} 740 1630 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1600 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {taper 2} 660 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1600 0 0 {name=MF22p
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1040 1630 0 1 {name=l233 sig_type=std_logic lab=F22}
C {lab_pin.sym} 1000 1600 0 0 {name=l234 sig_type=std_logic lab=F21}
C {lab_pin.sym} 1040 1570 0 1 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1600 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 960 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1600 0 0 {name=MF23n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1340 1570 0 1 {name=l237 sig_type=std_logic lab=F23}
C {lab_pin.sym} 1300 1600 0 0 {name=l238 sig_type=std_logic lab=F22}
C {lab_pin.sym} 1340 1630 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1600 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {taper 2} 1260 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1600 0 0 {name=MF23p
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1640 1630 0 1 {name=l241 sig_type=std_logic lab=F23}
C {lab_pin.sym} 1600 1600 0 0 {name=l242 sig_type=std_logic lab=F22}
C {lab_pin.sym} 1640 1570 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 1600 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1560 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1600 0 0 {name=MF24n
l=0.13u
w=4.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l245 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 1900 1600 0 0 {name=l246 sig_type=std_logic lab=F23}
C {lab_pin.sym} 1940 1630 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1600 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {65 fF of six comparator clocks and wiring, 90 ps at ss_cold} 1860 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1600 0 0 {name=MF24p
l=0.13u
w=10.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2240 1630 0 1 {name=l249 sig_type=std_logic lab=P2EB}
C {lab_pin.sym} 2200 1600 0 0 {name=l250 sig_type=std_logic lab=F23}
C {lab_pin.sym} 2240 1570 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 1600 0 1 {name=l252 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 2160 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1820 0 0 {name=RL2
w=0.5u
l=0.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 120 1790 0 1 {name=l253 sig_type=std_logic lab=AB2}
C {lab_pin.sym} 120 1850 0 1 {name=l254 sig_type=std_logic lab=LR2}
T {with the reader gate: 0.40..0.70 ns lead} 60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=ML2n
l=1u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l255 sig_type=std_logic lab=ABD2}
C {lab_pin.sym} 400 1820 0 0 {name=l256 sig_type=std_logic lab=LR2}
C {lab_pin.sym} 440 1850 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1820 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {L = 1 um: low Vth keeps the delay flat over corners} 360 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1820 0 0 {name=ML2p
l=1u
w=6.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 1850 0 1 {name=l259 sig_type=std_logic lab=ABD2}
C {lab_pin.sym} 700 1820 0 0 {name=l260 sig_type=std_logic lab=LR2}
C {lab_pin.sym} 740 1790 0 1 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1820 0 1 {name=l262 sig_type=std_logic lab=VDD}
T {2.5x NMOS: threshold near VDD/2} 660 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1820 0 0 {name=MA2a
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l263 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 1000 1820 0 0 {name=l264 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1040 1850 0 1 {name=l265 sig_type=std_logic lab=AM2}
C {lab_pin.sym} 1040 1820 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {drives P and PB first stages} 960 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1820 0 0 {name=MA2b
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1340 1790 0 1 {name=l267 sig_type=std_logic lab=AM2}
C {lab_pin.sym} 1300 1820 0 0 {name=l268 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1340 1850 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1820 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {under MA2a, same width} 1260 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1820 0 0 {name=MA2c
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1640 1790 0 1 {name=l271 sig_type=std_logic lab=AM2}
C {lab_pin.sym} 1600 1820 0 0 {name=l272 sig_type=std_logic lab=ABD2}
C {lab_pin.sym} 1640 1850 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 1820 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {under MA2a, same width} 1560 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1820 0 0 {name=MA2d
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 1850 0 1 {name=l275 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 1900 1820 0 0 {name=l276 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1940 1790 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 1820 0 1 {name=l278 sig_type=std_logic lab=VDD}
T {2x NMOS} 1860 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 1820 0 0 {name=MA2e
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2240 1850 0 1 {name=l279 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 2200 1820 0 0 {name=l280 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2240 1790 0 1 {name=l281 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 2240 1820 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {series pair sets the lead, 2x NMOS} 2160 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2040 0 0 {name=MA2f
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 2070 0 1 {name=l283 sig_type=std_logic lab=AP2}
C {lab_pin.sym} 100 2040 0 0 {name=l284 sig_type=std_logic lab=ABD2}
C {lab_pin.sym} 140 2010 0 1 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2040 0 1 {name=l286 sig_type=std_logic lab=VDD}
T {series pair sets the lead, 2x NMOS} 60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2040 0 0 {name=MP21n
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 2010 0 1 {name=l287 sig_type=std_logic lab=P21}
C {lab_pin.sym} 400 2040 0 0 {name=l288 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 440 2070 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2040 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 360 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2040 0 0 {name=MP21p
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 2070 0 1 {name=l291 sig_type=std_logic lab=P21}
C {lab_pin.sym} 700 2040 0 0 {name=l292 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 740 2010 0 1 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 2040 0 1 {name=l294 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 660 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2040 0 0 {name=MP22n
l=0.13u
w=9.8u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 2010 0 1 {name=l295 sig_type=std_logic lab=P22}
C {lab_pin.sym} 1000 2040 0 0 {name=l296 sig_type=std_logic lab=P21}
C {lab_pin.sym} 1040 2070 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 2040 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {taper 7 towards the load} 960 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2040 0 0 {name=MP22p
l=0.13u
w=24.5u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1340 2070 0 1 {name=l299 sig_type=std_logic lab=P22}
C {lab_pin.sym} 1300 2040 0 0 {name=l300 sig_type=std_logic lab=P21}
C {lab_pin.sym} 1340 2010 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 2040 0 1 {name=l302 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1260 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2040 0 0 {name=MP23n
l=0.13u
w=68.6u
ng=27
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1640 2010 0 1 {name=l303 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1600 2040 0 0 {name=l304 sig_type=std_logic lab=P22}
C {lab_pin.sym} 1640 2070 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 2040 0 1 {name=l306 sig_type=std_logic lab=VSS}
T {1.5 pF, 140 ps at ss_cold} 1560 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2040 0 0 {name=MP23p
l=0.13u
w=172u
ng=68
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 2070 0 1 {name=l307 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1900 2040 0 0 {name=l308 sig_type=std_logic lab=P22}
C {lab_pin.sym} 1940 2010 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 2040 0 1 {name=l310 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1860 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 2040 0 0 {name=MB21n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2240 2010 0 1 {name=l311 sig_type=std_logic lab=B21}
C {lab_pin.sym} 2200 2040 0 0 {name=l312 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 2240 2070 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 2040 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {small: light load on the gate before} 2160 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2260 0 0 {name=MB21p
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 2290 0 1 {name=l315 sig_type=std_logic lab=B21}
C {lab_pin.sym} 100 2260 0 0 {name=l316 sig_type=std_logic lab=QN2}
C {lab_pin.sym} 140 2230 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 2260 0 1 {name=l318 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 60 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2260 0 0 {name=MB22n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 2230 0 1 {name=l319 sig_type=std_logic lab=B22}
C {lab_pin.sym} 400 2260 0 0 {name=l320 sig_type=std_logic lab=B21}
C {lab_pin.sym} 440 2290 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2260 0 1 {name=l322 sig_type=std_logic lab=VSS}
T {taper 4 towards the load} 360 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2260 0 0 {name=MB22p
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 2290 0 1 {name=l323 sig_type=std_logic lab=B22}
C {lab_pin.sym} 700 2260 0 0 {name=l324 sig_type=std_logic lab=B21}
C {lab_pin.sym} 740 2230 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 2260 0 1 {name=l326 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 660 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2260 0 0 {name=MB23n
l=0.13u
w=16u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 2230 0 1 {name=l327 sig_type=std_logic lab=B23}
C {lab_pin.sym} 1000 2260 0 0 {name=l328 sig_type=std_logic lab=B22}
C {lab_pin.sym} 1040 2290 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 2260 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {taper 4 towards the load} 960 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2260 0 0 {name=MB23p
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1340 2290 0 1 {name=l331 sig_type=std_logic lab=B23}
C {lab_pin.sym} 1300 2260 0 0 {name=l332 sig_type=std_logic lab=B22}
C {lab_pin.sym} 1340 2230 0 1 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 2260 0 1 {name=l334 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1260 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 2260 0 0 {name=MB24n
l=0.13u
w=64u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1640 2230 0 1 {name=l335 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1600 2260 0 0 {name=l336 sig_type=std_logic lab=B23}
C {lab_pin.sym} 1640 2290 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 2260 0 1 {name=l338 sig_type=std_logic lab=VSS}
T {1.5 pF, matched to P2} 1560 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2260 0 0 {name=MB24p
l=0.13u
w=160u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1940 2290 0 1 {name=l339 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1900 2260 0 0 {name=l340 sig_type=std_logic lab=B23}
C {lab_pin.sym} 1940 2230 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 2260 0 1 {name=l342 sig_type=std_logic lab=VDD}
T {2.5x NMOS: balanced edges} 1860 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 2260 0 0 {name=RG2
w=0.5u
l=7u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2220 2230 0 1 {name=l343 sig_type=std_logic lab=ABD2}
C {lab_pin.sym} 2220 2290 0 1 {name=l344 sig_type=std_logic lab=GR2}
T {with the reader gate: 0.72..0.86 ns gap} 2160 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2480 0 0 {name=MG2n
l=1u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 2450 0 1 {name=l345 sig_type=std_logic lab=G2}
C {lab_pin.sym} 100 2480 0 0 {name=l346 sig_type=std_logic lab=GR2}
C {lab_pin.sym} 140 2510 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 2480 0 1 {name=l348 sig_type=std_logic lab=VSS}
T {L = 1 um: low Vth keeps the gap flat over corners} 60 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2480 0 0 {name=MG2p
l=1u
w=6.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 2510 0 1 {name=l349 sig_type=std_logic lab=G2}
C {lab_pin.sym} 400 2480 0 0 {name=l350 sig_type=std_logic lab=GR2}
C {lab_pin.sym} 440 2450 0 1 {name=l351 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2480 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {2.5x NMOS: threshold near VDD/2} 360 2530 0 0 0.2 0.2 {}
T {Two-phase clock generator with early phases} -200 -420 0 0 0.3 0.3 {}
T {A phase starts when its clock level is present and the other phase has ended (G1, G2).
Its early phase rises about 0.1 ns ahead of the main phase and falls one lead delay before it.
The lead and gap delays are rppd resistors into the gates of 1 um long inverters. Their
low threshold holds the gap within 10 % and the lead within 30 % over the corners.} -200 -390 0 0 0.3 0.3 {}
