v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=A}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=B}
C {opin.sym} -300 -120 0 0 {name=p2 lab=N1}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l_MP1_20_-30 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l_MP1_-20_0 lab=A}
C {lab_pin.sym} 20 -170 2 0 {name=l_MP1_20_30 lab=N1}
C {lab_pin.sym} 20 -200 2 0 {name=l_MP1_20_0 lab=VDD}
T {the row NAND2 of dec_row alone: an idle row loads the predecoded line only through it} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l_MP2_20_-30 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP2_-20_0 lab=B}
C {lab_pin.sym} 20 -70 2 0 {name=l_MP2_20_30 lab=N1}
C {lab_pin.sym} 20 -100 2 0 {name=l_MP2_20_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_MN1_20_-30 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l_MN1_-20_0 lab=B}
C {lab_pin.sym} 20 30 2 0 {name=l_MN1_20_30 lab=S1}
C {lab_pin.sym} 20 0 2 0 {name=l_MN1_20_0 lab=VSS}
T {B (the WLEN-gated line) on top, as the late input} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l_MN2_20_-30 lab=S1}
C {lab_pin.sym} -20 100 0 0 {name=l_MN2_-20_0 lab=A}
C {lab_pin.sym} 20 130 2 0 {name=l_MN2_20_30 lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l_MN2_20_0 lab=VSS}
