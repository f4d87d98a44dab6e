v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {narrow and long, so a bitline with its amplifier attached falls at about 186 mV/ns at ss, 0.9 V, -40 C and 440 mV/ns at ff, 1.32 V, 125 C (column bench)} 60 -20 0 0 0.2 0.2 {}
N 20 -50 20 -30 {lab=BL}
N 20 30 20 50 {lab=VSS}
N -40 0 -20 0 {lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 20 -50 0 0 {lab=BL}
C {ipin.sym} -40 0 0 0 {lab=WL}
C {iopin.sym} 20 50 0 0 {lab=VSS}
C {lab_pin.sym} 20 0 2 0 {lab=VSS}
