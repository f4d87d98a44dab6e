* model replica: replica column and a real column with sa_row and out_row, one read
* The script sets mode (1 fast, 0 low-voltage) and runs both modes at the supply of the run's mode.

.param mode = {speed}
.param supply = {speed == 1 ? vdd_fast : vdd}

.option reltol=3e-4 klu rshunt=1e12

* supply ramp from zero, as in the replica bench, and RESET_N released 4 ns before the edge
* The read ends within 20 ns in either mode at 0.9 V and ss_cold, so one edge serves both modes.
Vdd VDD 0 PWL(0 0 0.2n {supply})
Vss VSS 0 0

* stimulus through kit buffers
Vclk CLK_SRC 0 PWL(0 0 6n 0 6.05n {supply} 11n {supply} 11.05n 0)
Vrst RST_SRC 0 PWL(0 0 2n 0 2.05n {supply})
Vfast FAST_SRC 0 {mode * supply}
Xbclk CLK CLK_SRC VDD VSS sg13g2_buf_1
Xbrst RESET_N RST_SRC VDD VSS sg13g2_buf_1
Xbfast FAST FAST_SRC VDD VSS sg13g2_buf_1

Xdut CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD VSS replica_timing
Xcol RWL1 RWL2 RBL PCH_N VDD VSS rt_column

* clock load: rom_ctrl itself, with its outputs on nodes of their own
Xctrl CLK RESET_N VSS VSS VSS VSS FAST CA0 CA1 CA2 CA3 CAN0 CAN1 CAN2 CAN3 CFAST CRESET_N VDD VSS rom_ctrl

* routing as in the top level
Xw_sae SAE_N VSS cparasitic C=5f
Xw_pch PCH_N VSS cparasitic C=3f
Xw_wlen WLEN VSS cparasitic C=5f
Xw_rst RESET_N VSS cparasitic C=10f

* WLEN: the four ADDR[3:2] predecode gates; line 0 is selected
Xphi0 VDD VDD WLEN PHI0 VDD VSS dec_pre3
Xphi1 VSS VDD WLEN PHI1 VDD VSS dec_pre3
Xphi2 VDD VSS WLEN PHI2 VDD VSS dec_pre3
Xphi3 VSS VSS WLEN PHI3 VDD VSS dec_pre3
Xw_phi0 PHI0 VSS cparasitic C=4f

* selected row and its three neighbours on line 0
Xrow0 VDD PHI0 WL VDD VSS dec_row
Xrow1 VSS PHI0 WLX1 VDD VSS dec_row
Xrow2 VSS PHI0 WLX2 VDD VSS dec_row
Xrow3 VSS PHI0 WLX3 VDD VSS dec_row

* the array with row 0 selected; word 0 (0x55) discharges BLB in even bits and BL in odd bits
Xarr WL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS PCH_N
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 VDD VSS rom_array

Xsa BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SAE_N
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD VSS sa_row
Xout DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 RESET_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS out_row
Xl0 DOUT0 VSS cap_cmim w=3.65u l=3.65u
Xl1 DOUT1 VSS cap_cmim w=3.65u l=3.65u
Xl2 DOUT2 VSS cap_cmim w=3.65u l=3.65u
Xl3 DOUT3 VSS cap_cmim w=3.65u l=3.65u
Xl4 DOUT4 VSS cap_cmim w=3.65u l=3.65u
Xl5 DOUT5 VSS cap_cmim w=3.65u l=3.65u
Xl6 DOUT6 VSS cap_cmim w=3.65u l=3.65u
Xl7 DOUT7 VSS cap_cmim w=3.65u l=3.65u

.save v(vdd) v(clk) v(wl) v(sae_n) v(xdut.rst_b)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7)
.tran 10p 26n 0 50p uic

.control
set num_threads=1
run
let supply = v(vdd)
let clk = v(clk)
let wl = v(wl)
let sae_n = v(sae_n)
let rst_b = v(xdut.rst_b)
foreach n 0 1 2 3 4 5 6 7
  let bl$n = v(bl$n)
  let blb$n = v(blb$n)
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt supply clk wl sae_n rst_b bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
.endc

.end
