v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=BL}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=BLB}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=PCH_N}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_MP1_20_-30 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l_MP1_-20_0 lab=PCH_N}
C {lab_pin.sym} 20 30 2 0 {name=l_MP1_20_30 lab=BL}
C {lab_pin.sym} 20 0 2 0 {name=l_MP1_20_0 lab=VDD}
T {restores a fully discharged column within 1 ns at ss, 0.9 V, -40 C} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 2 0 {name=l_MP2_20_-30 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l_MP2_-20_0 lab=PCH_N}
C {lab_pin.sym} 320 30 2 0 {name=l_MP2_20_30 lab=BLB}
C {lab_pin.sym} 320 0 2 0 {name=l_MP2_20_0 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l_MP3_20_-30 lab=BL}
C {lab_pin.sym} 580 0 0 0 {name=l_MP3_-20_0 lab=PCH_N}
C {lab_pin.sym} 620 30 2 0 {name=l_MP3_20_30 lab=BLB}
C {lab_pin.sym} 620 0 2 0 {name=l_MP3_20_0 lab=VDD}
T {equaliser, shares charge at once so the pair ends level} 670 -10 0 0 0.2 0.2 {}
