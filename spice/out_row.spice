* Eight output latches
.subckt out_row DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 RESET_N DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS
Xol0 DL0 DLB0 RESET_N DOUT0 VDD VSS out_latch
Xol1 DL1 DLB1 RESET_N DOUT1 VDD VSS out_latch
Xol2 DL2 DLB2 RESET_N DOUT2 VDD VSS out_latch
Xol3 DL3 DLB3 RESET_N DOUT3 VDD VSS out_latch
Xol4 DL4 DLB4 RESET_N DOUT4 VDD VSS out_latch
Xol5 DL5 DLB5 RESET_N DOUT5 VDD VSS out_latch
Xol6 DL6 DLB6 RESET_N DOUT6 VDD VSS out_latch
Xol7 DL7 DLB7 RESET_N DOUT7 VDD VSS out_latch
.ends out_row
