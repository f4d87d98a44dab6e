v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RBL}
C {opin.sym} -400 40 0 0 {name=p2 lab=R}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0S lab=VDD}
C {lab_pin.sym} -20 0 2 0 {name=l0G lab=RBL}
C {lab_pin.sym} 20 30 0 0 {name=l0D lab=DB}
C {lab_pin.sym} 20 0 0 0 {name=l0B lab=VDD}
T {strong pull-up against a weak, long pull-down gives a high trip} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1D lab=DB}
C {lab_pin.sym} 380 0 2 0 {name=l1G lab=RBL}
C {lab_pin.sym} 420 30 0 0 {name=l1S lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l1B lab=VSS}
T {weak and long, and a small load on the replica} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2D lab=D1}
C {lab_pin.sym} 780 0 2 0 {name=l2G lab=DB}
C {lab_pin.sym} 820 30 0 0 {name=l2S lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l2B lab=VSS}
T {two stages cover the recharge from the trip to above 0.9 VDD} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3S lab=VDD}
C {lab_pin.sym} 1180 0 2 0 {name=l3G lab=DB}
C {lab_pin.sym} 1220 30 0 0 {name=l3D lab=D1}
C {lab_pin.sym} 1220 0 0 0 {name=l3B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MND2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l4D lab=DD}
C {lab_pin.sym} 1580 0 2 0 {name=l4G lab=D1}
C {lab_pin.sym} 1620 30 0 0 {name=l4S lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l4B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l5S lab=VDD}
C {lab_pin.sym} 1980 0 2 0 {name=l5G lab=D1}
C {lab_pin.sym} 2020 30 0 0 {name=l5D lab=DD}
C {lab_pin.sym} 2020 0 0 0 {name=l5B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l6D lab=R}
C {lab_pin.sym} -20 300 2 0 {name=l6G lab=DB}
C {lab_pin.sym} 20 330 0 0 {name=l6S lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l6B lab=VSS}
T {NOR2, so R falls at once and rises only after the delay} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l7D lab=R}
C {lab_pin.sym} 380 300 2 0 {name=l7G lab=DD}
C {lab_pin.sym} 420 330 0 0 {name=l7S lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l7B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l8S lab=VDD}
C {lab_pin.sym} 780 300 2 0 {name=l8G lab=DB}
C {lab_pin.sym} 820 330 0 0 {name=l8D lab=RH}
C {lab_pin.sym} 820 300 0 0 {name=l8B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l9S lab=RH}
C {lab_pin.sym} 1180 300 2 0 {name=l9G lab=DD}
C {lab_pin.sym} 1220 330 0 0 {name=l9D lab=R}
C {lab_pin.sym} 1220 300 0 0 {name=l9B lab=VDD}
