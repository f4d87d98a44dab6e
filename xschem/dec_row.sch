v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p0 lab=A}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=B}
C {opin.sym} -300 -120 0 0 {name=p2 lab=WL}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l_MP1_20_-30 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l_MP1_-20_0 lab=A}
C {lab_pin.sym} 20 -170 2 0 {name=l_MP1_20_30 lab=N1}
C {lab_pin.sym} 20 -200 2 0 {name=l_MP1_20_0 lab=VDD}
T {row NAND2, small to keep the predecoded line load low} 70 -210 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 2 0 {name=l_MP3_20_-30 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l_MP3_-20_0 lab=N1}
C {lab_pin.sym} 420 -70 2 0 {name=l_MP3_20_30 lab=N2}
C {lab_pin.sym} 420 -100 2 0 {name=l_MP3_20_0 lab=VDD}
T {taper of about 2.5 per stage up to the wordline} 470 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l_MN3_20_-30 lab=N2}
C {lab_pin.sym} 380 0 0 0 {name=l_MN3_-20_0 lab=N1}
C {lab_pin.sym} 420 30 2 0 {name=l_MN3_20_30 lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l_MN3_20_0 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 2 0 {name=l_MP4_20_-30 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l_MP4_-20_0 lab=N2}
C {lab_pin.sym} 820 -70 2 0 {name=l_MP4_20_30 lab=N3}
C {lab_pin.sym} 820 -100 2 0 {name=l_MP4_20_0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l_MN4_20_-30 lab=N3}
C {lab_pin.sym} 780 0 0 0 {name=l_MN4_-20_0 lab=N2}
C {lab_pin.sym} 820 30 2 0 {name=l_MN4_20_30 lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l_MN4_20_0 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l_MP5_20_-30 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l_MP5_-20_0 lab=N3}
C {lab_pin.sym} 1220 -70 2 0 {name=l_MP5_20_30 lab=WL}
C {lab_pin.sym} 1220 -100 2 0 {name=l_MP5_20_0 lab=VDD}
T {wordline driver: 16 cell gates of 0.15 x 1.5 um and about 11 fF of drawn poly} 1270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l_MN5_20_-30 lab=WL}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN5_-20_0 lab=N3}
C {lab_pin.sym} 1220 30 2 0 {name=l_MN5_20_30 lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l_MN5_20_0 lab=VSS}
T {holds unselected wordlines low} 1270 -10 0 0 0.2 0.2 {}
