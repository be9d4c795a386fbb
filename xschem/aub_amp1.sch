v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN sim_pinnumber=4}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OFP sim_pinnumber=5}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=OFN sim_pinnumber=6}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=OSP sim_pinnumber=7}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=OSN sim_pinnumber=8}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=EN sim_pinnumber=9}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=ENB sim_pinnumber=10}
C {ipin.sym} -400 0 0 0 {name=p11 lab=VCB sim_pinnumber=11}
C {ipin.sym} -400 30 0 0 {name=p12 lab=IB sim_pinnumber=12}
C {iopin.sym} -400 60 0 0 {name=p13 lab=VFB sim_pinnumber=13}
C {iopin.sym} -400 90 0 0 {name=p14 lab=VFBG sim_pinnumber=14}
T {Switched opamp: every stage of the pipe, drives the next stage on two split output halves} -400 -460 0 0 0.3 0.3 {}
T {Power switches at the rails, so each held output is a device drain; all halves alike} -400 -420 0 0 0.2 0.2 {}
T {First stage} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 0 {name=MT
l=0.5u
w=72u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 60 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 60 -270 0 1 {name=l3 sig_type=std_logic lab=T}
C {lab_pin.sym} 60 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {tail, 270 uA at tt: first-stage pole above the slewing crossover} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=M1
l=0.25u
w=84u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l5 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 -130 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -100 0 1 {name=l7 sig_type=std_logic lab=AP}
C {lab_pin.sym} 20 -130 0 1 {name=l8 sig_type=std_logic lab=T}
T {0.25u: half the pair gds of 0.13u for little gate load} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -130 0 0 {name=M2
l=0.25u
w=84u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 -160 0 1 {name=l9 sig_type=std_logic lab=T}
C {lab_pin.sym} 280 -130 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 -100 0 1 {name=l11 sig_type=std_logic lab=AN}
C {lab_pin.sym} 320 -130 0 1 {name=l12 sig_type=std_logic lab=T}
T {bulk to T keeps Vth low at VCMI} 240 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MD1
l=0.6u
w=10.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 60 0 0 {name=l14 sig_type=std_logic lab=AP}
C {lab_pin.sym} 20 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {narrow diode lifts AP to bias the output halves} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MD2
l=0.6u
w=10.8u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=AN}
C {lab_pin.sym} 280 60 0 0 {name=l18 sig_type=std_logic lab=AN}
C {lab_pin.sym} 320 90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {0.6u for load gds, first-stage gain 12} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MX1
l=0.6u
w=10.2u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=AP}
C {lab_pin.sym} 580 60 0 0 {name=l22 sig_type=std_logic lab=AN}
C {lab_pin.sym} 620 90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cross-coupled at 94 % of the diode} 540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MX2
l=0.6u
w=10.2u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=AN}
C {lab_pin.sym} 880 60 0 0 {name=l26 sig_type=std_logic lab=AP}
C {lab_pin.sym} 920 90 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wider than the diode would latch the stage} 840 110 0 0 0.2 0.2 {}
T {Output half FP} 1260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MPSFP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 -270 0 1 {name=l31 sig_type=std_logic lab=XFP}
C {lab_pin.sym} 1320 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {power switch at VDD, 6 mV at 7 uA} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MPAFP
l=0.25u
w=0.75u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l33 sig_type=std_logic lab=XFP}
C {lab_pin.sym} 1280 -160 0 0 {name=l34 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 1320 -130 0 1 {name=l35 sig_type=std_logic lab=WFP}
C {lab_pin.sym} 1320 -160 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {self-cascode rail side, 1/6 of MPB} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -20 0 0 {name=MPBFP
l=0.25u
w=4.5u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -50 0 1 {name=l37 sig_type=std_logic lab=WFP}
C {lab_pin.sym} 1280 -20 0 0 {name=l38 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 1320 10 0 1 {name=l39 sig_type=std_logic lab=OFP}
C {lab_pin.sym} 1320 -20 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {CMFB source, 0.25u: a quarter of the gate charge on VFB} 1240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MNFP
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=l41 sig_type=std_logic lab=OFP}
C {lab_pin.sym} 1280 120 0 0 {name=l42 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1320 150 0 1 {name=l43 sig_type=std_logic lab=YFP}
C {lab_pin.sym} 1320 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {self-cascode top, 5 times the bottom W/L} 1240 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MBFP
l=0.5u
w=1.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=YFP}
C {lab_pin.sym} 1280 260 0 0 {name=l46 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1320 290 0 1 {name=l47 sig_type=std_logic lab=ZFP}
C {lab_pin.sym} 1320 260 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {bottom sets 9 uA at tt, 5 at ss_cold for slewing} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNSFP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l49 sig_type=std_logic lab=ZFP}
C {lab_pin.sym} 1280 400 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1320 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {power switch at VSS, 4 mV at 7 uA} 1240 450 0 0 0.2 0.2 {}
T {Output half SP} 1680 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -300 0 0 {name=MPSSP
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1740 -330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -300 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1740 -270 0 1 {name=l55 sig_type=std_logic lab=XSP}
C {lab_pin.sym} 1740 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {power switch at VDD, 6 mV at 7 uA} 1660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -160 0 0 {name=MPASP
l=0.25u
w=0.75u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1740 -190 0 1 {name=l57 sig_type=std_logic lab=XSP}
C {lab_pin.sym} 1700 -160 0 0 {name=l58 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 1740 -130 0 1 {name=l59 sig_type=std_logic lab=WSP}
C {lab_pin.sym} 1740 -160 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {self-cascode rail side, 1/6 of MPB} 1660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -20 0 0 {name=MPBSP
l=0.25u
w=4.5u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1740 -50 0 1 {name=l61 sig_type=std_logic lab=WSP}
C {lab_pin.sym} 1700 -20 0 0 {name=l62 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 1740 10 0 1 {name=l63 sig_type=std_logic lab=OSP}
C {lab_pin.sym} 1740 -20 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {CMFB source, 0.25u: a quarter of the gate charge on VFB} 1660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 120 0 0 {name=MNSP
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1740 90 0 1 {name=l65 sig_type=std_logic lab=OSP}
C {lab_pin.sym} 1700 120 0 0 {name=l66 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1740 150 0 1 {name=l67 sig_type=std_logic lab=YSP}
C {lab_pin.sym} 1740 120 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {self-cascode top, 5 times the bottom W/L} 1660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 260 0 0 {name=MBSP
l=0.5u
w=1.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1740 230 0 1 {name=l69 sig_type=std_logic lab=YSP}
C {lab_pin.sym} 1700 260 0 0 {name=l70 sig_type=std_logic lab=AP}
C {lab_pin.sym} 1740 290 0 1 {name=l71 sig_type=std_logic lab=ZSP}
C {lab_pin.sym} 1740 260 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {bottom sets 9 uA at tt, 5 at ss_cold for slewing} 1660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=MNSSP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1740 370 0 1 {name=l73 sig_type=std_logic lab=ZSP}
C {lab_pin.sym} 1700 400 0 0 {name=l74 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1740 430 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 400 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {power switch at VSS, 4 mV at 7 uA} 1660 450 0 0 0.2 0.2 {}
T {Output half FN} 2100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -300 0 0 {name=MPSFN
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2160 -330 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -300 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2160 -270 0 1 {name=l79 sig_type=std_logic lab=XFN}
C {lab_pin.sym} 2160 -300 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {power switch at VDD, 6 mV at 7 uA} 2080 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -160 0 0 {name=MPAFN
l=0.25u
w=0.75u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2160 -190 0 1 {name=l81 sig_type=std_logic lab=XFN}
C {lab_pin.sym} 2120 -160 0 0 {name=l82 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 2160 -130 0 1 {name=l83 sig_type=std_logic lab=WFN}
C {lab_pin.sym} 2160 -160 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {self-cascode rail side, 1/6 of MPB} 2080 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -20 0 0 {name=MPBFN
l=0.25u
w=4.5u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2160 -50 0 1 {name=l85 sig_type=std_logic lab=WFN}
C {lab_pin.sym} 2120 -20 0 0 {name=l86 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 2160 10 0 1 {name=l87 sig_type=std_logic lab=OFN}
C {lab_pin.sym} 2160 -20 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {CMFB source, 0.25u: a quarter of the gate charge on VFB} 2080 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 120 0 0 {name=MNFN
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2160 90 0 1 {name=l89 sig_type=std_logic lab=OFN}
C {lab_pin.sym} 2120 120 0 0 {name=l90 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2160 150 0 1 {name=l91 sig_type=std_logic lab=YFN}
C {lab_pin.sym} 2160 120 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {self-cascode top, 5 times the bottom W/L} 2080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 260 0 0 {name=MBFN
l=0.5u
w=1.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2160 230 0 1 {name=l93 sig_type=std_logic lab=YFN}
C {lab_pin.sym} 2120 260 0 0 {name=l94 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2160 290 0 1 {name=l95 sig_type=std_logic lab=ZFN}
C {lab_pin.sym} 2160 260 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {bottom sets 9 uA at tt, 5 at ss_cold for slewing} 2080 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 400 0 0 {name=MNSFN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2160 370 0 1 {name=l97 sig_type=std_logic lab=ZFN}
C {lab_pin.sym} 2120 400 0 0 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2160 430 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 400 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {power switch at VSS, 4 mV at 7 uA} 2080 450 0 0 0.2 0.2 {}
T {Output half SN} 2520 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -300 0 0 {name=MPSSN
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2580 -330 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 -300 0 0 {name=l102 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2580 -270 0 1 {name=l103 sig_type=std_logic lab=XSN}
C {lab_pin.sym} 2580 -300 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {power switch at VDD, 6 mV at 7 uA} 2500 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -160 0 0 {name=MPASN
l=0.25u
w=0.75u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2580 -190 0 1 {name=l105 sig_type=std_logic lab=XSN}
C {lab_pin.sym} 2540 -160 0 0 {name=l106 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 2580 -130 0 1 {name=l107 sig_type=std_logic lab=WSN}
C {lab_pin.sym} 2580 -160 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {self-cascode rail side, 1/6 of MPB} 2500 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -20 0 0 {name=MPBSN
l=0.25u
w=4.5u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2580 -50 0 1 {name=l109 sig_type=std_logic lab=WSN}
C {lab_pin.sym} 2540 -20 0 0 {name=l110 sig_type=std_logic lab=VFBG}
C {lab_pin.sym} 2580 10 0 1 {name=l111 sig_type=std_logic lab=OSN}
C {lab_pin.sym} 2580 -20 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {CMFB source, 0.25u: a quarter of the gate charge on VFB} 2500 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 120 0 0 {name=MNSN
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2580 90 0 1 {name=l113 sig_type=std_logic lab=OSN}
C {lab_pin.sym} 2540 120 0 0 {name=l114 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2580 150 0 1 {name=l115 sig_type=std_logic lab=YSN}
C {lab_pin.sym} 2580 120 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {self-cascode top, 5 times the bottom W/L} 2500 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 260 0 0 {name=MBSN
l=0.5u
w=1.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2580 230 0 1 {name=l117 sig_type=std_logic lab=YSN}
C {lab_pin.sym} 2540 260 0 0 {name=l118 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2580 290 0 1 {name=l119 sig_type=std_logic lab=ZSN}
C {lab_pin.sym} 2580 260 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {bottom sets 9 uA at tt, 5 at ss_cold for slewing} 2500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 400 0 0 {name=MNSSN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2580 370 0 1 {name=l121 sig_type=std_logic lab=ZSN}
C {lab_pin.sym} 2540 400 0 0 {name=l122 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2580 430 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {power switch at VSS, 4 mV at 7 uA} 2500 450 0 0 0.2 0.2 {}
T {Join halves} 0 560 0 0 0.3 0.3 {}
C {aub_fsw.sym} 80 620 0 0 {name=XJP}
C {lab_pin.sym} 0 630 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 650 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 670 0 0 {name=l127 sig_type=std_logic lab=EN}
C {lab_pin.sym} 0 690 0 0 {name=l128 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 160 630 0 1 {name=l129 sig_type=std_logic lab=OFP}
C {lab_pin.sym} 160 650 0 1 {name=l130 sig_type=std_logic lab=OSP}
T {closed while amplifying} 20 730 0 0 0.2 0.2 {}
C {aub_fsw.sym} 380 620 0 0 {name=XJN}
C {lab_pin.sym} 300 630 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 650 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 670 0 0 {name=l133 sig_type=std_logic lab=EN}
C {lab_pin.sym} 300 690 0 0 {name=l134 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 460 630 0 1 {name=l135 sig_type=std_logic lab=OFN}
C {lab_pin.sym} 460 650 0 1 {name=l136 sig_type=std_logic lab=OSN}
T {Split-capacitor CMFB} 700 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 670 0 0 {name=CFP
model=cap_cmim
w=5.89u
l=5.89u
m=1
spiceprefix=X}
C {lab_pin.sym} 760 640 0 1 {name=l137 sig_type=std_logic lab=OFP}
C {lab_pin.sym} 760 700 0 1 {name=l138 sig_type=std_logic lab=VFB}
T {52 fF, 4x the PMOS gates} 700 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 670 0 0 {name=CSP
model=cap_cmim
w=5.89u
l=5.89u
m=1
spiceprefix=X}
C {lab_pin.sym} 960 640 0 1 {name=l139 sig_type=std_logic lab=OSP}
C {lab_pin.sym} 960 700 0 1 {name=l140 sig_type=std_logic lab=VFB}
T {52 fF} 900 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 670 0 0 {name=CFN
model=cap_cmim
w=5.89u
l=5.89u
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 640 0 1 {name=l141 sig_type=std_logic lab=OFN}
C {lab_pin.sym} 1160 700 0 1 {name=l142 sig_type=std_logic lab=VFB}
T {52 fF} 1100 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 670 0 0 {name=CSN
model=cap_cmim
w=5.89u
l=5.89u
m=1
spiceprefix=X}
C {lab_pin.sym} 1360 640 0 1 {name=l143 sig_type=std_logic lab=OSN}
C {lab_pin.sym} 1360 700 0 1 {name=l144 sig_type=std_logic lab=VFB}
T {52 fF} 1300 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 670 0 0 {name=MCB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 640 0 1 {name=l145 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1680 670 0 0 {name=l146 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1720 700 0 1 {name=l147 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1720 670 0 1 {name=l148 sig_type=std_logic lab=VCB}
T {reset to VCB while off, bulk on VCB for 23 kohm} 1640 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 670 0 0 {name=MCD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1980 640 0 1 {name=l149 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1940 670 0 0 {name=l150 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1980 700 0 1 {name=l151 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1980 670 0 1 {name=l152 sig_type=std_logic lab=VCB}
T {half-size dummy takes the reset charge back} 1900 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 670 0 0 {name=CKICK
model=cap_cmim
w=1.915u
l=1.915u
m=1
spiceprefix=X}
C {lab_pin.sym} 2200 640 0 1 {name=l153 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 2200 700 0 1 {name=l154 sig_type=std_logic lab=ENB}
T {5.5 fF: cancels the PMOS sources rising at turn-on} 2140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 830 0 0 {name=MCN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 800 0 1 {name=l155 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1680 830 0 0 {name=l156 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1720 860 0 1 {name=l157 sig_type=std_logic lab=VCB}
C {lab_pin.sym} 1720 830 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {NMOS half of the reset: VCB is 0.44 V at ss_cold, where the PMOS alone is 130 kohm} 1640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 830 0 0 {name=MCE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1980 800 0 1 {name=l159 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1940 830 0 0 {name=l160 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1980 860 0 1 {name=l161 sig_type=std_logic lab=VFB}
C {lab_pin.sym} 1980 830 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {its half-size dummy} 1900 880 0 0 0.2 0.2 {}
