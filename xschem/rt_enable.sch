v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=R}
C {opin.sym} -400 80 0 0 {name=p3 lab=SAE_N}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0S lab=VDD}
C {lab_pin.sym} -20 0 2 0 {name=l0G lab=RBL}
C {lab_pin.sym} 20 30 0 0 {name=l0D lab=SAE}
C {lab_pin.sym} 20 0 0 0 {name=l0B lab=VDD}
T {wide pull-up raises the trip, small enough to keep the replica load low} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1D lab=SAE}
C {lab_pin.sym} 380 0 2 0 {name=l1G lab=RBL}
C {lab_pin.sym} 420 30 0 0 {name=l1S lab=M}
C {lab_pin.sym} 420 0 0 0 {name=l1B lab=VSS}
T {in series with the hold pair} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2D lab=M}
C {lab_pin.sym} 780 0 2 0 {name=l2G lab=SAE_N}
C {lab_pin.sym} 820 30 0 0 {name=l2S lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l2B lab=VSS}
T {opens once SAE_N falls, so SAE latches} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3D lab=M}
C {lab_pin.sym} 1180 0 2 0 {name=l3G lab=R}
C {lab_pin.sym} 1220 30 0 0 {name=l3S lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l3B lab=VSS}
T {clears SAE once the replica is restored} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l4S lab=VDD}
C {lab_pin.sym} 1580 0 2 0 {name=l4G lab=SAE_N}
C {lab_pin.sym} 1620 30 0 0 {name=l4D lab=H}
C {lab_pin.sym} 1620 0 0 0 {name=l4B lab=VDD}
T {hold pull-up, only keeps SAE high} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l5S lab=H}
C {lab_pin.sym} 1980 0 2 0 {name=l5G lab=R}
C {lab_pin.sym} 2020 30 0 0 {name=l5D lab=SAE}
C {lab_pin.sym} 2020 0 0 0 {name=l5B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l6D lab=SAE_N}
C {lab_pin.sym} -20 300 2 0 {name=l6G lab=SAE}
C {lab_pin.sym} 20 330 0 0 {name=l6S lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l6B lab=VSS}
T {drives the eight amplifier input inverters and 30 fF of wire. SAE_N falls in 0.61 to 0.69 ns
(90 to 10%) at ss_cold, 0.9 V, and the replica times that edge in. 4 um takes 2% off the access there
for 0.01 pJ more a read} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l7S lab=VDD}
C {lab_pin.sym} 380 300 2 0 {name=l7G lab=SAE}
C {lab_pin.sym} 420 330 0 0 {name=l7D lab=SAE_N}
C {lab_pin.sym} 420 300 0 0 {name=l7B lab=VDD}
T {rising edge is not critical} 440 240 0 0 0.2 0.2 {}
