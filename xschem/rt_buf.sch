v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0D lab=X}
C {lab_pin.sym} -20 0 2 0 {name=l0G lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l0S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0B lab=VSS}
T {kit sg13g2_buf_1 sizes, so a stage is one buf_1 delay} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1S lab=VDD}
C {lab_pin.sym} 380 0 2 0 {name=l1G lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l1D lab=X}
C {lab_pin.sym} 420 0 0 0 {name=l1B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2D lab=Y}
C {lab_pin.sym} 780 0 2 0 {name=l2G lab=X}
C {lab_pin.sym} 820 30 0 0 {name=l2S lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l2B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3S lab=VDD}
C {lab_pin.sym} 1180 0 2 0 {name=l3G lab=X}
C {lab_pin.sym} 1220 30 0 0 {name=l3D lab=Y}
C {lab_pin.sym} 1220 0 0 0 {name=l3B lab=VDD}
