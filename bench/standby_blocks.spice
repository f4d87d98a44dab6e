* standby by block: leakage of each block's supply at the operating point, RST_N low, clock low

.include ../spice/kousa.spice
.option klu

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}

* one ammeter per block supply
Vi_ctrl VDD VDD_CTRL 0
Vi_dec VDD VDD_DEC 0
Vi_arr VDD VDD_ARR 0
Vi_rt VDD VDD_RT 0
Vi_sa VDD VDD_SA 0
Vi_out VDD VDD_OUT 0

* inputs through kit buffers, all low but SPEED, as the standby bench leaves them after its read
Vclk clk_s 0 0
Vrst rst_s 0 0
Vspeed speed_s 0 {vdd}
Vaddr addr_s 0 0
Xb_clk CLK clk_s VDRV 0 sg13g2_buf_1
Xb_rst RST_N rst_s VDRV 0 sg13g2_buf_1
Xb_speed SPEED speed_s VDRV 0 sg13g2_buf_1
Xb_a0 A0 addr_s VDRV 0 sg13g2_buf_1
Xb_a1 A1 addr_s VDRV 0 sg13g2_buf_1
Xb_a2 A2 addr_s VDRV 0 sg13g2_buf_1
Xb_a3 A3 addr_s VDRV 0 sg13g2_buf_1

* the blocks of kousa, each on its own supply
Xctrl CLK RST_N A0 A1 A2 A3 SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3
+ FAST RESET_N VDD_CTRL 0 rom_ctrl
Xdec ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_DEC 0 row_decoder
Xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 VDD_ARR 0 rom_array
Xrt CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD_RT 0 replica_timing
Xrc RWL1 RWL2 RBL PCH_N VDD_RT 0 rt_column
Xsa BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SAE_N
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD_SA 0 sa_row
Xout DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 RESET_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD_OUT 0 out_row

.control
set num_threads=1
op
let ctrl_ua = i(vi_ctrl) * 1e6
let decoder_ua = i(vi_dec) * 1e6
let array_ua = i(vi_arr) * 1e6
let replica_ua = i(vi_rt) * 1e6
let amplifiers_ua = i(vi_sa) * 1e6
let outputs_ua = i(vi_out) * 1e6
let total_ua = ctrl_ua + decoder_ua + array_ua + replica_ua + amplifiers_ua + outputs_ua
let reset_n_v = v(reset_n)
let pch_n_v = v(pch_n)
let sae_n_v = v(sae_n)
echo "rom_ctrl_ua = $&ctrl_ua"
echo "row_decoder_ua = $&decoder_ua"
echo "rom_array_ua = $&array_ua"
echo "replica_timing_ua = $&replica_ua"
echo "sa_row_ua = $&amplifiers_ua"
echo "out_row_ua = $&outputs_ua"
echo "total_ua = $&total_ua"
echo "reset_n_v = $&reset_n_v"
echo "pch_n_v = $&pch_n_v"
echo "sae_n_v = $&sae_n_v"
.endc
.end
