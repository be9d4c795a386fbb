v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -200 -190 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=CK sim_pinnumber=3}
C {ipin.sym} -200 -130 0 0 {name=p4 lab=CKB sim_pinnumber=4}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=A sim_pinnumber=5}
C {iopin.sym} -200 -70 0 0 {name=p6 lab=B sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=Mmain
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 30 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 60 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 140 90 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {250 to 370 ohm at ss_cold over 0.3 to 0.8 V} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=Mtrack
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 30 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 60 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 560 90 0 1 {name=l7 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 560 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {bottom plate follows A} 480 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=Mreset
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l9 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 940 60 0 0 {name=l10 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 980 90 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {weak: takes little charge from A at turn-off} 900 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 60 0 0 {name=Mcharge
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 60 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 1400 90 0 1 {name=l15 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1400 60 0 1 {name=l16 sig_type=std_logic lab=TOP}
T {recharges Cboost within a few ns} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 280 0 0 {name=Mgate
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 140 250 0 1 {name=l17 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 100 280 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 140 310 0 1 {name=l19 sig_type=std_logic lab=G}
C {lab_pin.sym} 140 280 0 1 {name=l20 sig_type=std_logic lab=TOP}
T {gate rise in 0.3 ns at ss_cold} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 280 0 0 {name=Mpull
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 560 250 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 280 0 0 {name=l22 sig_type=std_logic lab=CK}
C {lab_pin.sym} 560 310 0 1 {name=l23 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 560 280 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {starts Mgate while BOT is still low} 480 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 280 0 0 {name=Mfollow
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 280 0 0 {name=l26 sig_type=std_logic lab=G}
C {lab_pin.sym} 980 310 0 1 {name=l27 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 980 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {holds X at BOT above VDD - Vth, must lose to Mlift} 900 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 280 0 0 {name=Mlift
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1400 250 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 280 0 0 {name=l30 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1400 310 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 280 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {beats Mfollow at turn-off} 1320 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 500 0 0 {name=Mclk
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 140 470 0 1 {name=l33 sig_type=std_logic lab=CK}
C {lab_pin.sym} 100 500 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 140 530 0 1 {name=l35 sig_type=std_logic lab=G}
C {lab_pin.sym} 140 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {G to VDD - Vth at turn-on, to 0 when off; gate on X, so it is held off by VDD while G is boosted} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 720 0 0 {name=Cboost
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 120 690 0 1 {name=l37 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 120 750 0 1 {name=l38 sig_type=std_logic lab=BOT}
T {96 fF: Vgs 0.9 V or more from a 1.08 V supply} 60 770 0 0 0.2 0.2 {}
T {Bootstrapped switch, on while CK is high} -200 -320 0 0 0.3 0.3 {}
T {Mclk precharges G from the CK line and discharges it there, so no device between G and VSS
sees the boosted gate. The charge drawn through Mtrack at turn-off comes from A, so A
should be the low-impedance side where there is a choice.} -200 -290 0 0 0.3 0.3 {}
