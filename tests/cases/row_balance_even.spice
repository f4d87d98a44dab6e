* two amplifiers within the balance tolerances, for tests/test_row_balance.py
.subckt sa_row BL0 BL1 BLB0 BLB1 SAE_N DL0 DL1 DLB0 DLB1 VDD VSS
X0 DL0 DLB0 xsa0_vs VSS sg13_lv_nmos ad=0.578p pd=4.08u as=0.578p ps=4.08u w=1.7u l=0.3u
X1 DLB1 DL1 xsa1_vs VSS sg13_lv_nmos ad=0.578p pd=4.08u
+ as=0.578p ps=4.08u w=1.7u l=0.3u
Cw0 DL0 DLB0 4.6e-15
Cw1 DL0 VSS 3.0e-15
Cw2 DL0 xsa0_vs 1.2e-15
Cw3 DLB0 VSS 3.01e-15
Cw4 DLB0 xsa0_vs 1.21e-15
Cw5 xsa0_ensai xsa0_vs 2.0e-15
Cw6 xsa0_ensai xsa0_ensaii 1.6e-15
Cw7 xsa0_ensaii VSS 3.4e-15
Cw8 xsa0_vs VSS 3.3e-15
Cw9 DL1 DLB1 4.6e-15
Cw10 DL1 VSS 3.01f
Cw11 DL1 xsa1_vs 1.19e-15
Cw12 DLB1 VSS 3.0e-15
Cw13 DLB1 xsa1_vs 1.2e-15
Cw14 xsa1_ensai xsa1_vs 2.1e-15
Cw15 xsa1_ensai xsa1_ensaii 1.5e-15
Cw16 xsa1_ensaii VSS 3.4e-15
Cw17 xsa1_vs VSS 3300a
Cw18 DL0 VDD 1.0e-15
Cw19 DLB0 VDD 1.01e-15
Cw20 DL1 VDD 1.0e-15
Cw21 DLB1 VDD 0.99e-15
Cw22 BL0 VSS 8e-15
Cw23 BLB0 VSS 8e-15
Cw24 BL1 VSS 8e-15
Cw25 BLB1 VSS 8e-15
.ends sa_row
