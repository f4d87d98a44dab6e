* two amplifiers that lean, amplifier 1 the further on both counts, for tests/test_row_balance.py
.subckt sa_row BL0 BL1 BLB0 BLB1 SAE_N DL0 DL1 DLB0 DLB1 VDD VSS
Cw0 DL0 DLB0 4.6e-15
Cw1 DL0 VSS 4.0e-15
Cw2 DL0 xsa0_vs 1.2e-15
Cw3 DLB0 VSS 4.045e-15
Cw4 DLB0 xsa0_vs 1.215e-15
Cw5 xsa0_ensai xsa0_vs 2.0e-15
Cw6 xsa0_ensai xsa0_ensaii 1.6e-15
Cw7 DL1 DLB1 4.6e-15
Cw8 DL1 VSS 4.1e-15
Cw9 DL1 xsa1_vs 1.225e-15
Cw10 DLB1 VSS 4.035e-15
Cw11 DLB1 xsa1_vs 1.2e-15
Cw12 xsa1_ensai xsa1_vs 2.0e-15
Cw13 xsa1_ensai xsa1_ensaii 1.6e-15
Cw14 BL0 VSS 8e-15
Cw15 BLB0 VSS 8e-15
Cw16 BL1 VSS 8e-15
Cw17 BLB1 VSS 8e-15
.ends sa_row
