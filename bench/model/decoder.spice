* model decoder: CLK through rom_ctrl, the WLEN delay and the row driver to the selected wordline
* Words 0, 15, 10 and 5 after a reset, with the read deck's stimulus. rom_ctrl, the whole of
* replica_timing (its replica column and SAE_N driver as well as WLEN), the row decoder and the array
* run as in the read, so the selected cells develop the bitlines and SAE_N fires. Only the decision and
* DOUT are left out: sa_row is the bitlines' load with its enable held off, SAE_N drives a copy of the
* amplifiers' input inverters, and out_row sits on RESET_N with its inputs at the supply. As it reads
* the read deck's words with the same stimulus, its t_dec is the read's own CLK to wordline, taken in
* a smaller deck.

.param vsup = {speed == 1 ? vdd_fast : vdd}
.param T = {speed == 1 ? 10n : 20n}
.param tr = 50p
.param t0 = {7n + 0.5*T}
.param tstop = {t0 + 3.5*T}

.option reltol=3e-4 klu rshunt=1e12

* supplies: the blocks on VDD, the bench drivers on VDRV
Vdd VDD 0 {speed == 1 ? vdd_fast : vdd}
Vdrv VDRV 0 {speed == 1 ? vdd_fast : vdd}

* stimulus
Vclk clk_s 0 PWL(0 0 1n 0 {1n+tr} {vsup} 3n {vsup} {3n+tr} 0 5n 0 {5n+tr} {vsup} 7n {vsup} {7n+tr} 0
+ {t0} 0 {t0+tr} {vsup} {t0+0.5*T} {vsup} {t0+0.5*T+tr} 0
+ {t0+T} 0 {t0+T+tr} {vsup} {t0+1.5*T} {vsup} {t0+1.5*T+tr} 0
+ {t0+2*T} 0 {t0+2*T+tr} {vsup} {t0+2.5*T} {vsup} {t0+2.5*T+tr} 0
+ {t0+3*T} 0 {t0+3*T+tr} {vsup})
Vrst rst_s 0 PWL(0 0 0.5n 0 {0.5n+tr} {vsup})
Vspeed speed_s 0 {speed*vsup}
Va0 a0_s 0 PWL(0 0 {t0+0.5*T} 0 {t0+0.5*T+tr} {vsup} {t0+1.5*T} {vsup} {t0+1.5*T+tr} 0
+ {t0+2.5*T} 0 {t0+2.5*T+tr} {vsup})
Va1 a1_s 0 PWL(0 0 {t0+0.5*T} 0 {t0+0.5*T+tr} {vsup} {t0+2.5*T} {vsup} {t0+2.5*T+tr} 0)
Va2 a2_s 0 PWL(0 0 {t0+0.5*T} 0 {t0+0.5*T+tr} {vsup} {t0+1.5*T} {vsup} {t0+1.5*T+tr} 0
+ {t0+2.5*T} 0 {t0+2.5*T+tr} {vsup})
Va3 a3_s 0 PWL(0 0 {t0+0.5*T} 0 {t0+0.5*T+tr} {vsup} {t0+2.5*T} {vsup} {t0+2.5*T+tr} 0)

* every pin driven by a kit buffer
Xb_clk CLK clk_s VDRV 0 sg13g2_buf_1
Xb_rst RST_N rst_s VDRV 0 sg13g2_buf_1
Xb_speed SPEED speed_s VDRV 0 sg13g2_buf_1
Xb_a0 A0 a0_s VDRV 0 sg13g2_buf_1
Xb_a1 A1 a1_s VDRV 0 sg13g2_buf_1
Xb_a2 A2 a2_s VDRV 0 sg13g2_buf_1
Xb_a3 A3 a3_s VDRV 0 sg13g2_buf_1

* rom_ctrl, replica_timing, the decoder and the array, wired as in the top level
Xctrl CLK RST_N A0 A1 A2 A3 SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3
+ FAST RESET_N VDD 0 rom_ctrl
Xrt CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD 0 replica_timing
Xrc RWL1 RWL2 RBL PCH_N VDD 0 rt_column
Xdec ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 row_decoder
Xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 VDD 0 rom_array

* routing between blocks, as in the top level
Xw_sae SAE_N 0 cparasitic C=5f
Xw_pch PCH_N 0 cparasitic C=3f
Xw_wlen WLEN 0 cparasitic C=5f
Xw_rst RESET_N 0 cparasitic C=10f
Xw_fast FAST 0 cparasitic C=3f
Xw_a0 ADDR0 0 cparasitic C=3f
Xw_a1 ADDR1 0 cparasitic C=3f
Xw_a2 ADDR2 0 cparasitic C=3f
Xw_a3 ADDR3 0 cparasitic C=3f
Xw_an0 ADDR_N0 0 cparasitic C=3f
Xw_an1 ADDR_N1 0 cparasitic C=3f
Xw_an2 ADDR_N2 0 cparasitic C=3f
Xw_an3 ADDR_N3 0 cparasitic C=3f

* bitline load: sa_row held idle, so its pass-gates stay open and its tail stays off
Vidle idle_s 0 {vsup}
Xb_idle SAE_IDLE idle_s VDRV 0 sg13g2_buf_1
Xsa BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SAE_IDLE
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD 0 sa_row

* SAE_N load: the eight amplifier input inverters at their schematic sizes, ENSAI at its schematic
* estimate and the 25 fF that SAE_N carries across the extracted row
Xe_p0 EN0 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n0 EN0 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_p1 EN1 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n1 EN1 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_p2 EN2 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n2 EN2 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_p3 EN3 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n3 EN3 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_p4 EN4 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n4 EN4 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_p5 EN5 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n5 EN5 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_p6 EN6 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n6 EN6 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_p7 EN7 SAE_N VDD VDD sg13_lv_pmos w=6u l=0.13u
Xe_n7 EN7 SAE_N 0 0 sg13_lv_nmos w=1u l=0.13u
Xe_c0 EN0 0 cparasitic C=20f
Xe_c1 EN1 0 cparasitic C=20f
Xe_c2 EN2 0 cparasitic C=20f
Xe_c3 EN3 0 cparasitic C=20f
Xe_c4 EN4 0 cparasitic C=20f
Xe_c5 EN5 0 cparasitic C=20f
Xe_c6 EN6 0 cparasitic C=20f
Xe_c7 EN7 0 cparasitic C=20f
Xw_sae_row SAE_N 0 cparasitic C=25f

* RESET_N load: out_row with its latch inputs at their precharged level, so it holds its reset state
Xout VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD RESET_N
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD 0 out_row
Xl0 DOUT0 0 cap_cmim w=3.65u l=3.65u
Xl1 DOUT1 0 cap_cmim w=3.65u l=3.65u
Xl2 DOUT2 0 cap_cmim w=3.65u l=3.65u
Xl3 DOUT3 0 cap_cmim w=3.65u l=3.65u
Xl4 DOUT4 0 cap_cmim w=3.65u l=3.65u
Xl5 DOUT5 0 cap_cmim w=3.65u l=3.65u
Xl6 DOUT6 0 cap_cmim w=3.65u l=3.65u
Xl7 DOUT7 0 cap_cmim w=3.65u l=3.65u

.save v(VDD) v(CLK) v(WLEN) v(SAE_N)
+ v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7)
+ v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15)
.tran 10p {tstop} 0 100p

.control
set num_threads=1
run
let supply = v(vdd)
let clk = v(clk)
let wlen = v(wlen)
let sae_n = v(sae_n)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl$n = v(wl$n)
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt supply clk wlen sae_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc

.end
