* Eight sense amplifiers, one per bit pair
.subckt sa_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SAE_N DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD VSS
Xsa0 BL0 BLB0 SAE_N DL0 DLB0 VDD VSS sense_amp
Xsa1 BL1 BLB1 SAE_N DL1 DLB1 VDD VSS sense_amp
Xsa2 BL2 BLB2 SAE_N DL2 DLB2 VDD VSS sense_amp
Xsa3 BL3 BLB3 SAE_N DL3 DLB3 VDD VSS sense_amp
Xsa4 BL4 BLB4 SAE_N DL4 DLB4 VDD VSS sense_amp
Xsa5 BL5 BLB5 SAE_N DL5 DLB5 VDD VSS sense_amp
Xsa6 BL6 BLB6 SAE_N DL6 DLB6 VDD VSS sense_amp
Xsa7 BL7 BLB7 SAE_N DL7 DLB7 VDD VSS sense_amp
.ends sa_row
