v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=SAE_N}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RESET_N}
C {opin.sym} -400 80 0 0 {name=p3 lab=RST_B}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MND1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0D lab=D1}
C {lab_pin.sym} -20 0 2 0 {name=l0G lab=SAE_N}
C {lab_pin.sym} 20 30 0 0 {name=l0S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0B lab=VSS}
T {long devices, so the amplifier pass-gates close before precharge returns} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPD1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1S lab=VDD}
C {lab_pin.sym} 380 0 2 0 {name=l1G lab=SAE_N}
C {lab_pin.sym} 420 30 0 0 {name=l1D lab=D1}
C {lab_pin.sym} 420 0 0 0 {name=l1B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MND2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2D lab=D2}
C {lab_pin.sym} 780 0 2 0 {name=l2G lab=D1}
C {lab_pin.sym} 820 30 0 0 {name=l2S lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l2B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPD2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3S lab=VDD}
C {lab_pin.sym} 1180 0 2 0 {name=l3G lab=D1}
C {lab_pin.sym} 1220 30 0 0 {name=l3D lab=D2}
C {lab_pin.sym} 1220 0 0 0 {name=l3B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MND3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l4D lab=D3}
C {lab_pin.sym} 1580 0 2 0 {name=l4G lab=D2}
C {lab_pin.sym} 1620 30 0 0 {name=l4S lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l4B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPD3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l5S lab=VDD}
C {lab_pin.sym} 1980 0 2 0 {name=l5G lab=D2}
C {lab_pin.sym} 2020 30 0 0 {name=l5D lab=D3}
C {lab_pin.sym} 2020 0 0 0 {name=l5B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MND4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l6D lab=SD}
C {lab_pin.sym} -20 300 2 0 {name=l6G lab=D3}
C {lab_pin.sym} 20 330 0 0 {name=l6S lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l6B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPD4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l7S lab=VDD}
C {lab_pin.sym} 380 300 2 0 {name=l7G lab=D3}
C {lab_pin.sym} 420 330 0 0 {name=l7D lab=SD}
C {lab_pin.sym} 420 300 0 0 {name=l7B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l8D lab=Y}
C {lab_pin.sym} 780 300 2 0 {name=l8G lab=RESET_N}
C {lab_pin.sym} 820 330 0 0 {name=l8S lab=M}
C {lab_pin.sym} 820 300 0 0 {name=l8B lab=VSS}
T {OAI21, Y = !(RESET_N & (SAE_N | SD))} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l9D lab=M}
C {lab_pin.sym} 1180 300 2 0 {name=l9G lab=SAE_N}
C {lab_pin.sym} 1220 330 0 0 {name=l9S lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l9B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l10D lab=M}
C {lab_pin.sym} 1580 300 2 0 {name=l10G lab=SD}
C {lab_pin.sym} 1620 330 0 0 {name=l10S lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l10B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l11S lab=VDD}
C {lab_pin.sym} 1980 300 2 0 {name=l11G lab=RESET_N}
C {lab_pin.sym} 2020 330 0 0 {name=l11D lab=Y}
C {lab_pin.sym} 2020 300 0 0 {name=l11B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l12S lab=VDD}
C {lab_pin.sym} -20 600 2 0 {name=l12G lab=SAE_N}
C {lab_pin.sym} 20 630 0 0 {name=l12D lab=H}
C {lab_pin.sym} 20 600 0 0 {name=l12B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l13S lab=H}
C {lab_pin.sym} 380 600 2 0 {name=l13G lab=SD}
C {lab_pin.sym} 420 630 0 0 {name=l13D lab=Y}
C {lab_pin.sym} 420 600 0 0 {name=l13B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l14D lab=RST_B}
C {lab_pin.sym} 780 600 2 0 {name=l14G lab=Y}
C {lab_pin.sym} 820 630 0 0 {name=l14S lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l14B lab=VSS}
T {drives the start flop's six reset gates} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l15S lab=VDD}
C {lab_pin.sym} 1180 600 2 0 {name=l15G lab=Y}
C {lab_pin.sym} 1220 630 0 0 {name=l15D lab=RST_B}
C {lab_pin.sym} 1220 600 0 0 {name=l15B lab=VDD}
