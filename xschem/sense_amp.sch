v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=BL}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=BLB}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=SAE_N}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=DL}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=DLB}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l14 lab=BL}
C {lab_pin.sym} -20 -600 0 0 {name=l15 lab=ENSAII}
C {lab_pin.sym} 20 -570 0 0 {name=l16 lab=DL}
C {lab_pin.sym} 20 -600 2 0 {name=l17 lab=VDD}
T {pass-gate. Its size sets how fast DL is restored through BL, its share of the bitline load,
and most of the ENSAII load, which times MP5. At 0.5 um2 its mismatch stays small while VS falls} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l20 lab=BLB}
C {lab_pin.sym} 380 -600 0 0 {name=l21 lab=ENSAII}
C {lab_pin.sym} 420 -570 0 0 {name=l22 lab=DLB}
C {lab_pin.sym} 420 -600 2 0 {name=l23 lab=VDD}
T {matches MP1} 460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP3A l=0.3u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l27 lab=DLB}
C {lab_pin.sym} 20 -370 0 0 {name=l28 lab=DL}
C {lab_pin.sym} 20 -400 2 0 {name=l29 lab=VDD}
T {latch PMOS half. Two halves give 0.5 um2 a side, about 2 mV of pair offset, which counts for less
than the NMOS pair because the PMOS stay off until DL and DLB have fallen by a threshold.
Long for the fixed length draw} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP3B l=0.3u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l33 lab=DLB}
C {lab_pin.sym} 220 -370 0 0 {name=l34 lab=DL}
C {lab_pin.sym} 220 -400 2 0 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP4A l=0.3u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l38 lab=DL}
C {lab_pin.sym} 420 -370 0 0 {name=l39 lab=DLB}
C {lab_pin.sym} 420 -400 2 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP4B l=0.3u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l43 lab=DL}
C {lab_pin.sym} 620 -370 0 0 {name=l44 lab=DLB}
C {lab_pin.sym} 620 -400 2 0 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN2A l=0.3u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l47 lab=DL}
C {lab_pin.sym} -20 -200 0 0 {name=l48 lab=DLB}
C {lab_pin.sym} 20 -170 0 0 {name=l49 lab=VS}
C {lab_pin.sym} 20 -200 2 0 {name=l50 lab=VSS}
T {latch NMOS half, two halves give 1 um2 for about 5.5 mV pair offset} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN2B l=0.3u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l53 lab=DL}
C {lab_pin.sym} 180 -200 0 0 {name=l54 lab=DLB}
C {lab_pin.sym} 220 -170 0 0 {name=l55 lab=VS}
C {lab_pin.sym} 220 -200 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN3A l=0.3u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l58 lab=DLB}
C {lab_pin.sym} 380 -200 0 0 {name=l59 lab=DL}
C {lab_pin.sym} 420 -170 0 0 {name=l60 lab=VS}
C {lab_pin.sym} 420 -200 2 0 {name=l61 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MN3B l=0.3u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l63 lab=DLB}
C {lab_pin.sym} 580 -200 0 0 {name=l64 lab=DL}
C {lab_pin.sym} 620 -170 0 0 {name=l65 lab=VS}
C {lab_pin.sym} 620 -200 2 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l68 lab=VS}
C {lab_pin.sym} -20 0 0 0 {name=l69 lab=ENSAI}
C {lab_pin.sym} 20 30 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l71 lab=VSS}
T {tail, drawn as two mirrored halves of two fingers. Wide so VS is down well before MP5 has
charged ENSAII; at 2.5 um the pass-gates let go only 16 ps after VS fell at sf_cold} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPI1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l75 lab=SAE_N}
C {lab_pin.sym} 20 230 0 0 {name=l76 lab=ENSAI}
C {lab_pin.sym} 20 200 2 0 {name=l77 lab=VDD}
T {first inverter, wide PMOS gives the tail and MP5 one fast ENSAI edge, so their different thresholds add little skew} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNI1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l80 lab=ENSAI}
C {lab_pin.sym} -20 300 0 0 {name=l81 lab=SAE_N}
C {lab_pin.sym} 20 330 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 20 300 2 0 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l86 lab=ENSAI}
C {lab_pin.sym} 420 230 0 0 {name=l87 lab=ENSAIB}
C {lab_pin.sym} 420 200 2 0 {name=l88 lab=VDD}
T {second inverter, minimum size. It raises ENSAIB once ENSAI has fallen, so MN6 grounds ENSAII
and the pass-gates reopen only after the tail is off} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l91 lab=ENSAIB}
C {lab_pin.sym} 380 300 0 0 {name=l92 lab=ENSAI}
C {lab_pin.sym} 420 330 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 420 300 2 0 {name=l94 lab=VSS}
T {pulls ENSAIB down fast as ENSAI rises, so MN6 lets go before MP5 has charged ENSAII} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l96 lab=ENSAI}
C {lab_pin.sym} -20 500 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 530 0 0 {name=l98 lab=ENSAII}
C {lab_pin.sym} 20 500 2 0 {name=l99 lab=VDD}
T {charges the pass-gate gates. Narrow, so the pass-gates turn off at least 56 ps after VS falls
below 10% of VDD at ff, 1.32 V, -40 C, where MP5 is fastest against the tail, on every one of 16
mismatch samples. Any weaker keeps the latch on the bitlines longer and drops them further} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l102 lab=ENSAII}
C {lab_pin.sym} 380 500 0 0 {name=l103 lab=ENSAIB}
C {lab_pin.sym} 420 530 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 420 500 2 0 {name=l105 lab=VSS}
T {holds ENSAII low while idle, small so it barely delays the MP5 edge} 460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -600 0 0 {name=CDL model=cparasitic C=5.70f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 -630 0 0 {name=l108 lab=DL}
C {lab_pin.sym} 800 -570 0 0 {name=l109 lab=VSS}
T {wire loads of amplifier 0 in the extracted row. ENSAI to VS, ENSAI to ENSAII and DL to DLB
are coupling capacitors, and the rest of each net goes to VSS} 860 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -600 0 0 {name=CDLB model=cparasitic C=5.71f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 -630 0 0 {name=l112 lab=DLB}
C {lab_pin.sym} 900 -570 0 0 {name=l113 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=CVS model=cparasitic C=5.77f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 -230 0 0 {name=l115 lab=VS}
C {lab_pin.sym} 800 -170 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=CEI model=cparasitic C=15.96f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 800 170 0 0 {name=l118 lab=ENSAI}
C {lab_pin.sym} 800 230 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=CEII model=cparasitic C=3.41f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 170 0 0 {name=l121 lab=ENSAII}
C {lab_pin.sym} 900 230 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -600 0 0 {name=CDL_DLB model=cparasitic C=4.41f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1000 -630 0 0 {name=l124 lab=DL}
C {lab_pin.sym} 1000 -570 0 0 {name=l125 lab=DLB}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=CEI_VS model=cparasitic C=2.05f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 -230 0 0 {name=l126 lab=ENSAI}
C {lab_pin.sym} 900 -170 0 0 {name=l127 lab=VS}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CEI_EII model=cparasitic C=1.61f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1000 170 0 0 {name=l128 lab=ENSAI}
C {lab_pin.sym} 1000 230 0 0 {name=l129 lab=ENSAII}
