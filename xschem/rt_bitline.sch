v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=PCH_N}
C {iopin.sym} -400 40 0 0 {name=p2 lab=RBL}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0S lab=VDD}
C {lab_pin.sym} -20 0 2 0 {name=l0G lab=PCH_N}
C {lab_pin.sym} 20 30 0 0 {name=l0D lab=RBL}
C {lab_pin.sym} 20 0 0 0 {name=l0B lab=VDD}
T {same as the column precharge device (arr_pre)} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l1c0 lab=RBL}
C {lab_pin.sym} 400 30 0 0 {name=l1c1 lab=VSS}
T {column wire, as in the array} 440 -60 0 0 0.2 0.2 {}
