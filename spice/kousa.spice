* kousa: 16 x 8 differential mask ROM read path, top level

.subckt kousa CLK RST_N A0 A1 A2 A3 SPEED
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS

* control
Xctrl CLK RST_N A0 A1 A2 A3 SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3
+ FAST RESET_N VDD VSS rom_ctrl

* decoder and array
Xdec ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
Xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 VDD VSS rom_array

* self-timing
Xrt CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD VSS replica_timing
Xrc RWL1 RWL2 RBL PCH_N VDD VSS rt_column

* sense amplifiers and outputs
Xsa BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SAE_N
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD VSS sa_row
Xout DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 RESET_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS out_row

* routing between blocks, estimated
* PCH_N runs from the replica logic past rt_column to the drawn array, and the address lines cross the
* decoder. SAE_N across the amplifiers is in the extraction of sa_row (25 fF), so only its run from the
* replica is here.
Xw_sae SAE_N VSS cparasitic C=5f
Xw_pch PCH_N VSS cparasitic C=3f
Xw_wlen WLEN VSS cparasitic C=5f
Xw_rst RESET_N VSS cparasitic C=10f
Xw_fast FAST VSS cparasitic C=3f
Xw_a0 ADDR0 VSS cparasitic C=3f
Xw_a1 ADDR1 VSS cparasitic C=3f
Xw_a2 ADDR2 VSS cparasitic C=3f
Xw_a3 ADDR3 VSS cparasitic C=3f
Xw_an0 ADDR_N0 VSS cparasitic C=3f
Xw_an1 ADDR_N1 VSS cparasitic C=3f
Xw_an2 ADDR_N2 VSS cparasitic C=3f
Xw_an3 ADDR_N3 VSS cparasitic C=3f

.ends kousa
