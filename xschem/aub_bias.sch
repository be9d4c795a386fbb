v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IBIAS sim_pinnumber=3}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=SPEED sim_pinnumber=4}
C {opin.sym} -400 -180 0 0 {name=p5 lab=IB1 sim_pinnumber=5}
C {opin.sym} -400 -150 0 0 {name=p6 lab=IB2 sim_pinnumber=6}
C {opin.sym} -400 -120 0 0 {name=p7 lab=IB3 sim_pinnumber=7}
C {opin.sym} -400 -90 0 0 {name=p8 lab=VCB sim_pinnumber=8}
C {opin.sym} -400 -60 0 0 {name=p9 lab=VCMI sim_pinnumber=9}
T {Reference} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -300 0 0 {name=MR
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 60 -330 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -300 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 60 -270 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {takes the 10 uA bench current} -20 -250 0 0 0.2 0.2 {}
T {Tail bias IB1, a quarter always on} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP1
l=0.5u
w=0.75u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 420 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {tail finger density, four copies so the line settles within 12 ns of a SPEED change} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MA1
l=1u
w=0.45u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l17 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 380 -150 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 420 -120 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {always-on leg, four copies of 1.1 uA} 340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MB1
l=1u
w=0.9u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l21 sig_type=std_logic lab=S1}
C {lab_pin.sym} 580 -150 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 -120 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {switched leg, three times the other: at 20 MS/s stage 1 runs four times its 5 MS/s current, so that it finishes the full-scale step at ss_cold with all of stage 2 as its load} 540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS1
l=0.13u
w=2u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=S1}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {off at SPEED low. On the drain side, the leg holds S at VSS and its gate charge stays put, so IBIAS takes no kick} 540 50 0 0 0.2 0.2 {}
T {Tail bias IB2, a third always on} 820 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -300 0 0 {name=MP2
l=0.5u
w=0.75u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 840 -330 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -300 0 0 {name=l34 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 840 -270 0 1 {name=l35 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 840 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {tail finger density, four copies so the line settles within 12 ns of a SPEED change} 760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -150 0 0 {name=MA2
l=1u
w=0.45u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 840 -180 0 1 {name=l37 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 800 -150 0 0 {name=l38 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 840 -120 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -150 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {always-on leg, four copies of 1.1 uA} 760 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -150 0 0 {name=MB2
l=1u
w=0.9u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 -180 0 1 {name=l41 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1000 -150 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1040 -120 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -150 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {switched leg, twice the other: 20 MS/s runs three times the 5 MS/s current} 960 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MS2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l45 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1000 0 0 0 {name=l46 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 1040 30 0 1 {name=l47 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1040 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {off at SPEED low. On the drain side, the leg holds S at VSS and its gate charge stays put, so IBIAS takes no kick} 960 50 0 0 0.2 0.2 {}
T {Tail bias IB3, a third always on} 1240 -420 0 0 0.3 0.3 {}
T {Every device of this branch is four copies of its IB1 twin, because IB3 drives four tail gates (about 1.2 pF).} 1240 -390 0 0 0.2 0.2 {}
T {At 4.5 uA it slewed for 150 ns after power-up and after SPEED rose at ss_cold.} 1240 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=MP3
l=0.5u
w=0.75u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=l54 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1260 -270 0 1 {name=l55 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1260 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {four copies of MP1, so IB3 equals IB1} 1180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -150 0 0 {name=MA3
l=1u
w=0.45u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1260 -180 0 1 {name=l57 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1220 -150 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1260 -120 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -150 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {always-on leg, four copies of MA1} 1180 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -150 0 0 {name=MB3
l=1u
w=0.9u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1460 -180 0 1 {name=l61 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1420 -150 0 0 {name=l62 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1460 -120 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {switched leg, twice the other: 20 MS/s runs three times the 5 MS/s current} 1380 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MS3
l=0.13u
w=2u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l65 sig_type=std_logic lab=IB3}
C {lab_pin.sym} 1420 0 0 0 {name=l66 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 1460 30 0 1 {name=l67 sig_type=std_logic lab=S3}
C {lab_pin.sym} 1460 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {off at SPEED low. On the drain side, the leg holds S at VSS and its gate charge stays put, so IBIAS takes no kick} 1380 50 0 0 0.2 0.2 {}
T {VA: one tail finger of stages 2 to 6 into one diode load, as AP at balance (stage 1 has its own replica)} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 380 0 0 {name=MRA
l=0.5u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 60 350 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=l74 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 60 410 0 1 {name=l75 sig_type=std_logic lab=VA}
C {lab_pin.sym} 60 380 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {one amplifier tail finger, 22 uA at tt} -20 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 540 0 0 {name=MRL
l=0.6u
w=3.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 60 510 0 1 {name=l77 sig_type=std_logic lab=VA}
C {lab_pin.sym} 20 540 0 0 {name=l78 sig_type=std_logic lab=VA}
C {lab_pin.sym} 60 570 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 540 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {two fingers of MD1, at the density of MD1 and MX1} -20 590 0 0 0.2 0.2 {}
T {VCB: two amplifier output halves with the PMOS as a diode} 400 260 0 0 0.3 0.3 {}
T {The replica PMOS is 1.2 times two halves, so VCB sits 18 to 27 mV above the gate voltage that the} 400 200 0 0 0.2 0.2 {}
T {output stage needs. That cancels the net charge that the ENB-to-VFB capacitor and the turn-on of the} 400 220 0 0 0.2 0.2 {}
T {output PMOS leave on VFB, which otherwise holds every stage common mode 20 to 30 mV high.} 400 240 0 0 0.2 0.2 {}
T {Every replica device is four copies, so VCB settles in about 25 ns at ss_cold. With one copy it took} 400 140 0 0 0.2 0.2 {}
T {six cycles to fall the 100 mV between the SPEED-low and SPEED-high levels.} 400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 380 0 0 {name=MRPS
l=0.13u
w=9.6u
ng=4
m=4
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 350 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 380 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 410 0 1 {name=l83 sig_type=std_logic lab=RX}
C {lab_pin.sym} 460 380 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {power switches, held on} 380 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=MRPA
l=0.25u
w=1.8u
ng=4
m=4
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 490 0 1 {name=l85 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 520 0 0 {name=l86 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 460 550 0 1 {name=l87 sig_type=std_logic lab=RW}
C {lab_pin.sym} 460 520 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {rail-side self-cascode} 380 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 660 0 0 {name=MRPB
l=0.25u
w=10.8u
ng=12
m=4
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=l89 sig_type=std_logic lab=RW}
C {lab_pin.sym} 420 660 0 0 {name=l90 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 460 690 0 1 {name=l91 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 460 660 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {CMFB source fingers, 1.2 times two halves} 380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 380 0 0 {name=MRN
l=0.5u
w=16u
ng=8
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l93 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 820 380 0 0 {name=l94 sig_type=std_logic lab=VA}
C {lab_pin.sym} 860 410 0 1 {name=l95 sig_type=std_logic lab=RY}
C {lab_pin.sym} 860 380 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {output top fingers} 780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MRB
l=0.5u
w=3.2u
ng=8
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l97 sig_type=std_logic lab=RY}
C {lab_pin.sym} 820 520 0 0 {name=l98 sig_type=std_logic lab=VA}
C {lab_pin.sym} 860 550 0 1 {name=l99 sig_type=std_logic lab=RZ}
C {lab_pin.sym} 860 520 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {output bottom fingers} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MRNS
l=0.13u
w=4u
ng=2
m=4
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l101 sig_type=std_logic lab=RZ}
C {lab_pin.sym} 820 660 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 690 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 660 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {power switches, held on} 780 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CB
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 490 0 1 {name=l105 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1200 550 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {5 pF: a reset of six CMFB nodes moves VCB under 1 mV} 1140 570 0 0 0.2 0.2 {}
T {Summing-node reset level} 1500 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 380 0 0 {name=MNC
l=1u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1560 350 0 1 {name=l107 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1520 380 0 0 {name=l108 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1560 410 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 380 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {2 uA, not switched by SPEED} 1480 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 540 0 0 {name=MPC
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1560 510 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 540 0 0 {name=l112 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1560 570 0 1 {name=l113 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1560 540 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {mirror input} 1480 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 380 0 0 {name=MPM
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1860 350 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 380 0 0 {name=l116 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1860 410 0 1 {name=l117 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1860 380 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {about 28 uA into RC} 1780 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 560 0 0 {name=RC
w=0.5e-6
l=17e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1840 530 0 1 {name=l119 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1840 590 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {9 kOhm, VCMI 0.25 V at tt, 18 ns with CC} 1780 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 560 0 0 {name=CC
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 530 0 1 {name=l121 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 2100 590 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {2 pF for the reset charge of twelve summing nodes} 2040 610 0 0 0.2 0.2 {}
C {capa.sym} 2300 560 0 0 {name=CWVCB
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2300 530 0 1 {name=l123 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 2300 590 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {wiring estimate, VCB to six amplifiers} 2240 610 0 0 0.2 0.2 {}
C {capa.sym} 2500 560 0 0 {name=CWVA
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2500 530 0 1 {name=l125 sig_type=std_logic lab=VA}
C {lab_pin.sym} 2500 590 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {wiring estimate} 2440 610 0 0 0.2 0.2 {}
T {SPEED step onto VCB} 1740 -420 0 0 0.3 0.3 {}
T {The output stages need a VCB 90 to 130 mV lower at 20 MS/s than at 5 MS/s. The replica takes 50 ns to get there,} 1740 -390 0 0 0.2 0.2 {}
T {and every CMFB reset in between sets the stage outputs' common mode low. KB steps VCB with SPEED instead.} 1740 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MKP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l128 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 1820 -270 0 1 {name=l129 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1820 -300 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MKN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l131 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1780 -150 0 0 {name=l132 sig_type=std_logic lab=SPEED}
C {lab_pin.sym} 1820 -120 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -150 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2040 -220 0 0 {name=CK
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2040 -250 0 1 {name=l135 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 2040 -190 0 1 {name=l136 sig_type=std_logic lab=KB}
T {0.6 pF against CB: 9 % of VDD, the mean of the steps at the four corners. Scale it with CB.} 1980 -170 0 0 0.2 0.2 {}
