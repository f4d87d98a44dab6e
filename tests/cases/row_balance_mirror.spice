* three amplifiers whose couplings to DL match their mirrors' couplings to DLB within the tolerance,
* with neighbours on both sides of amplifier 1, for tests/test_row_balance.py
.subckt sa_row BL0 BL1 BL2 BLB0 BLB1 BLB2 SAE_N DL0 DL1 DL2 DLB0 DLB1 DLB2 VDD VSS
* amplifier 0
C0 DL0 DLB0 4.4e-15
C1 DL0 VDD 2e-15
C2 DLB0 VDD 2.005e-15
C3 DL0 VSS 1.2e-15
C4 DLB0 VSS 1.19e-15
C5 DL0 xsa0_vs 1.18e-15
C6 DLB0 xsa0_vs 1.18e-15
C7 DL0 xsa0_ensai 0.77e-15
C8 DLB0 xsa0_ensai 0.77e-15
C9 DL0 xsa0_ensaii 0.06e-15
C10 DLB0 xsa0_ensaii 0.05e-15
C11 BL0 DL0 0.4e-15
C12 BLB0 DLB0 0.41e-15
C13 BLB0 DL0 0.05e-15
C14 BL0 DLB0 0.05e-15
C15 DL0 SAE_N 0.07e-15
C16 DLB0 SAE_N 0.07e-15
C17 xsa0_ensai xsa0_vs 2e-15
C18 xsa0_ensai xsa0_ensaii 1.6e-15
C19 BL0 VSS 8e-15
C20 BLB0 VSS 8e-15
* amplifier 1
C21 DL1 DLB1 4.4e-15
C22 DL1 VDD 2e-15
C23 DLB1 VDD 2.005e-15
C24 DL1 VSS 1.2e-15
C25 DLB1 VSS 1.19e-15
C26 DL1 xsa1_vs 1.18e-15
C27 DLB1 xsa1_vs 1.18e-15
C28 DL1 xsa1_ensai 0.77e-15
C29 DLB1 xsa1_ensai 0.77e-15
C30 DL1 xsa1_ensaii 0.06e-15
C31 DLB1 xsa1_ensaii 0.05e-15
C32 BL1 DL1 0.4e-15
C33 BLB1 DLB1 0.41e-15
C34 BLB1 DL1 0.05e-15
C35 BL1 DLB1 0.05e-15
C36 DL1 SAE_N 0.07e-15
C37 DLB1 SAE_N 0.07e-15
C38 xsa1_ensai xsa1_vs 2e-15
C39 xsa1_ensai xsa1_ensaii 1.6e-15
C40 BL1 VSS 8e-15
C41 BLB1 VSS 8e-15
* amplifier 2
C42 DL2 DLB2 4.4e-15
C43 DL2 VDD 2e-15
C44 DLB2 VDD 2.005e-15
C45 DL2 VSS 1.2e-15
C46 DLB2 VSS 1.19e-15
C47 DL2 xsa2_vs 1.18e-15
C48 DLB2 xsa2_vs 1.18e-15
C49 DL2 xsa2_ensai 0.77e-15
C50 DLB2 xsa2_ensai 0.77e-15
C51 DL2 xsa2_ensaii 0.06e-15
C52 DLB2 xsa2_ensaii 0.05e-15
C53 BL2 DL2 0.4e-15
C54 BLB2 DLB2 0.41e-15
C55 BLB2 DL2 0.05e-15
C56 BL2 DLB2 0.05e-15
C57 DL2 SAE_N 0.07e-15
C58 DLB2 SAE_N 0.07e-15
C59 xsa2_ensai xsa2_vs 2e-15
C60 xsa2_ensai xsa2_ensaii 1.6e-15
C61 BL2 VSS 8e-15
C62 BLB2 VSS 8e-15
* amplifiers 0 and 1
C63 DL0 DL1 0.01e-15
C64 DLB0 DLB1 0.016e-15
C65 DLB0 DL1 0.012e-15
C66 DLB0 xsa1_ensai 0.002e-15
C67 DL1 xsa0_ensai 0.002e-15
* amplifiers 1 and 2
C68 DL1 DL2 0.01e-15
C69 DLB1 DLB2 0.016e-15
C70 DLB1 DL2 0.012e-15
C71 DLB1 xsa2_ensai 0.002e-15
C72 DL2 xsa1_ensai 0.002e-15
.ends sa_row
