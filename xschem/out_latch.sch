v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=DL}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=DLB}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=RESET_N}
C {opin.sym} -400 -280 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l14 lab=DLB}
C {lab_pin.sym} 20 -370 0 0 {name=l15 lab=Q}
C {lab_pin.sym} 20 -400 2 0 {name=l16 lab=VDD}
T {weak pull-up against a strong stack keeps the trip point at 42 to 52% of VDD (379 to 573 mV over
the corners, 598 to 600 mV at ff, 1.32 V, -40 C). Both inputs dip while the amplifier resolves, to
622 mV at ff_hot, 49 mV above the trip, and a held Q moves by at most 8.2% of VDD} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l20 lab=QB}
C {lab_pin.sym} 220 -370 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 220 -400 2 0 {name=l22 lab=VDD}
T {input at the foot of the stack: its source and drain sit at VSS whatever bit is held,
so DLB loads the amplifier the same in both states} 60 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MNS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l24 lab=S1}
C {lab_pin.sym} -20 -250 0 0 {name=l25 lab=DLB}
C {lab_pin.sym} 20 -220 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 -250 2 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l29 lab=Q}
C {lab_pin.sym} -20 -150 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 20 -120 0 0 {name=l31 lab=S1}
C {lab_pin.sym} 20 -150 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l35 lab=DL}
C {lab_pin.sym} 620 -370 0 0 {name=l36 lab=QB}
C {lab_pin.sym} 620 -400 2 0 {name=l37 lab=VDD}
T {same trip point as the set side, RESET_N forces QB high} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 820 -370 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 820 -400 2 0 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 -400 0 0 {name=l46 lab=RESET_N}
C {lab_pin.sym} 1020 -370 0 0 {name=l47 lab=QB}
C {lab_pin.sym} 1020 -400 2 0 {name=l48 lab=VDD}
T {input at the foot, as on the set side} 660 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MNR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l50 lab=R2}
C {lab_pin.sym} 580 -250 0 0 {name=l51 lab=DL}
C {lab_pin.sym} 620 -220 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 620 -250 2 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MNR2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l55 lab=QB}
C {lab_pin.sym} 580 -150 0 0 {name=l56 lab=Q}
C {lab_pin.sym} 620 -120 0 0 {name=l57 lab=R1}
C {lab_pin.sym} 620 -150 2 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=MNR3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l60 lab=R1}
C {lab_pin.sym} 580 -50 0 0 {name=l61 lab=RESET_N}
C {lab_pin.sym} 620 -20 0 0 {name=l62 lab=R2}
C {lab_pin.sym} 620 -50 2 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 20 130 0 0 {name=l67 lab=QN}
C {lab_pin.sym} 20 100 2 0 {name=l68 lab=VDD}
T {output gate, DOUT is low while RESET_N is low} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l72 lab=RESET_N}
C {lab_pin.sym} 220 130 0 0 {name=l73 lab=QN}
C {lab_pin.sym} 220 100 2 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l76 lab=QN}
C {lab_pin.sym} -20 250 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 20 280 0 0 {name=l78 lab=G1}
C {lab_pin.sym} 20 250 2 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=MNG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l81 lab=G1}
C {lab_pin.sym} -20 350 0 0 {name=l82 lab=RESET_N}
C {lab_pin.sym} 20 380 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 20 350 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l87 lab=QN}
C {lab_pin.sym} 620 130 0 0 {name=l88 lab=DOUT}
C {lab_pin.sym} 620 100 2 0 {name=l89 lab=VDD}
T {driver for the 20 fF output load} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l92 lab=DOUT}
C {lab_pin.sym} 580 250 0 0 {name=l93 lab=QN}
C {lab_pin.sym} 620 280 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 620 250 2 0 {name=l95 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=CQ model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 1200 -370 0 0 {name=l98 lab=VSS}
T {estimated wire load} 1260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=CQB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l101 lab=QB}
C {lab_pin.sym} 1300 -370 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=CQN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l104 lab=QN}
C {lab_pin.sym} 1200 130 0 0 {name=l105 lab=VSS}
