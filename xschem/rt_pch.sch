v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=START}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RWL1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RWL2}
C {opin.sym} -400 80 0 0 {name=p3 lab=PCH_N}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0D lab=X}
C {lab_pin.sym} -20 0 2 0 {name=l0G lab=START}
C {lab_pin.sym} 20 30 0 0 {name=l0S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0B lab=VSS}
T {NOR3 of START and the two replica wordlines} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1D lab=X}
C {lab_pin.sym} 380 0 2 0 {name=l1G lab=RWL1}
C {lab_pin.sym} 420 30 0 0 {name=l1S lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l1B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2S lab=VDD}
C {lab_pin.sym} 780 0 2 0 {name=l2G lab=START}
C {lab_pin.sym} 820 30 0 0 {name=l2D lab=Y1}
C {lab_pin.sym} 820 0 0 0 {name=l2B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3S lab=Y1}
C {lab_pin.sym} 1180 0 2 0 {name=l3G lab=RWL1}
C {lab_pin.sym} 1220 30 0 0 {name=l3D lab=Y2}
C {lab_pin.sym} 1220 0 0 0 {name=l3B lab=VDD}
T {series pull-up, sets how soon precharge returns; three in series at 1.8 um pull as two did at 1.2 um} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l4D lab=PCH_N}
C {lab_pin.sym} 1580 0 2 0 {name=l4G lab=X}
C {lab_pin.sym} 1620 30 0 0 {name=l4S lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l4B lab=VSS}
T {24 precharge gates (about 25 fF) and 10 fF of wire} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l5S lab=VDD}
C {lab_pin.sym} 1980 0 2 0 {name=l5G lab=X}
C {lab_pin.sym} 2020 30 0 0 {name=l5D lab=PCH_N}
C {lab_pin.sym} 2020 0 0 0 {name=l5B lab=VDD}
T {PCH_N rises one stage after START} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l6D lab=X}
C {lab_pin.sym} 380 300 2 0 {name=l6G lab=RWL2}
C {lab_pin.sym} 420 330 0 0 {name=l6S lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l6B lab=VSS}
T {as MN2, for the fast mode's replica wordline} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l7S lab=Y2}
C {lab_pin.sym} 1180 300 2 0 {name=l7G lab=RWL2}
C {lab_pin.sym} 1220 330 0 0 {name=l7D lab=X}
C {lab_pin.sym} 1220 300 0 0 {name=l7B lab=VDD}
