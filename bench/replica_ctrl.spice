kousa replica timing testbench with rom_ctrl ahead of it

* The replica bench with rom_ctrl wired ahead of replica_timing as in the top level, and the replica
* bench's kit flop beside it as the reference address path

.param speed = 1
.param supply = {speed == 1 ? vdd_fast : vdd}
.param period = {speed == 1 ? 10n : 20n}
.param tr = 50p

* the synchroniser lets go at the second falling edge, so the reads take the third and fourth rising edges
.param t_first = 2n

Vdd VDD 0 PWL(0 0 0.2n {speed == 1 ? vdd_fast : vdd})
Vss VSS 0 0

* inputs through kit buffers
* A alternates between words 15 and 0 on the falling edge ahead of each read, so every ADDR and ADDR_N
* line rises on one read and falls on the other.
Vclk CLK_SRC 0 PULSE(0 {supply} {t_first} {tr} {tr} {period / 2 - tr} {period})
Vrst RST_SRC 0 PWL(0 0 1n 0 {1n + tr} {supply})
Vspeed SPEED_SRC 0 {speed * supply}
Va A_SRC 0 PULSE(0 {supply} {t_first + 1.5 * period} {tr} {tr} {period - tr} {2 * period})
Xbclk CLK CLK_SRC VDD VSS sg13g2_buf_2
Xbrst RST_N RST_SRC VDD VSS sg13g2_buf_1
Xbspeed SPEED SPEED_SRC VDD VSS sg13g2_buf_1
Xba A A_SRC VDD VSS sg13g2_buf_2

Xctrl CLK RST_N A A A A SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3 FAST RESET_N
+ VDD VSS rom_ctrl
Xdut CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD VSS replica_timing
Xcol RWL1 RWL2 RBL PCH_N VDD VSS rt_column

* RESET_N and FAST wires as in the top level. RESET_N reaches one output latch here instead of eight.
Xw_rst RESET_N VSS cparasitic C=10f
Xw_fast FAST VSS cparasitic C=3f
Xw_pch PCH_N VSS cparasitic C=3f

* address lines: each drives a predecode probe and a second predecode input, as in the decoder, and wire
Xp0 ADDR0 VDD VDD P0 VDD VSS dec_pre3
Xp1 ADDR1 VDD VDD P1 VDD VSS dec_pre3
Xp2 ADDR2 VDD VDD P2 VDD VSS dec_pre3
Xp3 ADDR3 VDD VDD P3 VDD VSS dec_pre3
Xpn0 ADDR_N0 VDD VDD PN0 VDD VSS dec_pre3
Xpn1 ADDR_N1 VDD VDD PN1 VDD VSS dec_pre3
Xpn2 ADDR_N2 VDD VDD PN2 VDD VSS dec_pre3
Xpn3 ADDR_N3 VDD VDD PN3 VDD VSS dec_pre3
Xq0 ADDR0 VDD VSS QX0 VDD VSS dec_pre3
Xq1 ADDR1 VDD VSS QX1 VDD VSS dec_pre3
Xq2 ADDR2 VDD VSS QX2 VDD VSS dec_pre3
Xq3 ADDR3 VDD VSS QX3 VDD VSS dec_pre3
Xqn0 ADDR_N0 VDD VSS QNX0 VDD VSS dec_pre3
Xqn1 ADDR_N1 VDD VSS QNX1 VDD VSS dec_pre3
Xqn2 ADDR_N2 VDD VSS QNX2 VDD VSS dec_pre3
Xqn3 ADDR_N3 VDD VSS QNX3 VDD VSS dec_pre3
Xw_a0 ADDR0 VSS cparasitic C=3f
Xw_a1 ADDR1 VSS cparasitic C=3f
Xw_a2 ADDR2 VSS cparasitic C=3f
Xw_a3 ADDR3 VSS cparasitic C=3f
Xw_an0 ADDR_N0 VSS cparasitic C=3f
Xw_an1 ADDR_N1 VSS cparasitic C=3f
Xw_an2 ADDR_N2 VSS cparasitic C=3f
Xw_an3 ADDR_N3 VSS cparasitic C=3f

* each probe drives four rows, as a predecoded line does
Xr0a VDD P0 R0A VDD VSS dec_row
Xr0b VDD P0 R0B VDD VSS dec_row
Xr0c VDD P0 R0C VDD VSS dec_row
Xr0d VDD P0 R0D VDD VSS dec_row
Xr1a VDD P1 R1A VDD VSS dec_row
Xr1b VDD P1 R1B VDD VSS dec_row
Xr1c VDD P1 R1C VDD VSS dec_row
Xr1d VDD P1 R1D VDD VSS dec_row
Xr2a VDD P2 R2A VDD VSS dec_row
Xr2b VDD P2 R2B VDD VSS dec_row
Xr2c VDD P2 R2C VDD VSS dec_row
Xr2d VDD P2 R2D VDD VSS dec_row
Xr3a VDD P3 R3A VDD VSS dec_row
Xr3b VDD P3 R3B VDD VSS dec_row
Xr3c VDD P3 R3C VDD VSS dec_row
Xr3d VDD P3 R3D VDD VSS dec_row
Xrn0a VDD PN0 RN0A VDD VSS dec_row
Xrn0b VDD PN0 RN0B VDD VSS dec_row
Xrn0c VDD PN0 RN0C VDD VSS dec_row
Xrn0d VDD PN0 RN0D VDD VSS dec_row
Xrn1a VDD PN1 RN1A VDD VSS dec_row
Xrn1b VDD PN1 RN1B VDD VSS dec_row
Xrn1c VDD PN1 RN1C VDD VSS dec_row
Xrn1d VDD PN1 RN1D VDD VSS dec_row
Xrn2a VDD PN2 RN2A VDD VSS dec_row
Xrn2b VDD PN2 RN2B VDD VSS dec_row
Xrn2c VDD PN2 RN2C VDD VSS dec_row
Xrn2d VDD PN2 RN2D VDD VSS dec_row
Xrn3a VDD PN3 RN3A VDD VSS dec_row
Xrn3b VDD PN3 RN3B VDD VSS dec_row
Xrn3c VDD PN3 RN3C VDD VSS dec_row
Xrn3d VDD PN3 RN3D VDD VSS dec_row
Xw_p0 P0 VSS cparasitic C=4f
Xw_p1 P1 VSS cparasitic C=4f
Xw_p2 P2 VSS cparasitic C=4f
Xw_p3 P3 VSS cparasitic C=4f
Xw_pn0 PN0 VSS cparasitic C=4f
Xw_pn1 PN1 VSS cparasitic C=4f
Xw_pn2 PN2 VSS cparasitic C=4f
Xw_pn3 PN3 VSS cparasitic C=4f

* WLEN: the four ADDR[3:2] predecode gates and wire; line 0 is selected
Xphi0 VDD VDD WLEN PHI0 VDD VSS dec_pre3
Xphi1 VSS VDD WLEN PHI1 VDD VSS dec_pre3
Xphi2 VDD VSS WLEN PHI2 VDD VSS dec_pre3
Xphi3 VSS VSS WLEN PHI3 VDD VSS dec_pre3
Xw_wlen WLEN VSS cparasitic C=5f
Xw_phi0 PHI0 VSS cparasitic C=4f

* selected row and its three neighbours on line 0
Xrow0 VDD PHI0 WL VDD VSS dec_row
Xrow1 VSS PHI0 WLX1 VDD VSS dec_row
Xrow2 VSS PHI0 WLX2 VDD VSS dec_row
Xrow3 VSS PHI0 WLX3 VDD VSS dec_row

* the array with row 0 selected; column pair 0 is measured, and word 0 holds a 1 in bit 0, so BLB falls
Xarr WL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS PCH_N
+ BL BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 VDD VSS rom_array
Xsa BL BLB SAE_N DL DLB VDD VSS sense_amp
Xol DL DLB RESET_N DOUT VDD VSS out_latch
Xw_dout DOUT VSS cparasitic C=20f

* SAE_N: seven more amplifier input inverters with their ENSAI load, and wire
Xsp1 EI1 SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsn1 EI1 SAE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xse1 EI1 VSS cparasitic C=7f
Xsp2 EI2 SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsn2 EI2 SAE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xse2 EI2 VSS cparasitic C=7f
Xsp3 EI3 SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsn3 EI3 SAE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xse3 EI3 VSS cparasitic C=7f
Xsp4 EI4 SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsn4 EI4 SAE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xse4 EI4 VSS cparasitic C=7f
Xsp5 EI5 SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsn5 EI5 SAE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xse5 EI5 VSS cparasitic C=7f
Xsp6 EI6 SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsn6 EI6 SAE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xse6 EI6 VSS cparasitic C=7f
Xsp7 EI7 SAE_N VDD VDD sg13_lv_pmos w=1u l=0.13u
Xsn7 EI7 SAE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xse7 EI7 VSS cparasitic C=7f
Xw_sae SAE_N VSS cparasitic C=15f

* reference address path of the replica bench: a kit flop that toggles on every edge
Xaddr AQ AQN CLK AQN RESET_N VDD VSS sg13g2_dfrbp_1
Xapre AQ VDD VDD AY VDD VSS dec_pre3
Xaq1 AQ VDD VSS AQX1 VDD VSS dec_pre3
Xaq2 AQ VDD VSS AQX2 VDD VSS dec_pre3
Xaq3 AQ VDD VSS AQX3 VDD VSS dec_pre3
Xaqn0 AQN VDD VSS AQNX0 VDD VSS dec_pre3
Xaqn1 AQN VDD VSS AQNX1 VDD VSS dec_pre3
Xaqn2 AQN VDD VSS AQNX2 VDD VSS dec_pre3
Xw_aq AQ VSS cparasitic C=3f
Xw_aqn AQN VSS cparasitic C=3f
Xay0 VDD AY AYX0 VDD VSS dec_row
Xay1 VDD AY AYX1 VDD VSS dec_row
Xay2 VDD AY AYX2 VDD VSS dec_row
Xay3 VDD AY AYX3 VDD VSS dec_row
Xw_ay AY VSS cparasitic C=4f

.option method=gear reltol=1e-4
.tran 5p {t_first + 4 * period} 0 20p uic
.save v(vdd) v(clk) v(wlen) v(fast) v(reset_n) v(aq) v(ay) v(wl)
+ v(addr0) v(addr1) v(addr2) v(addr3) v(addr_n0) v(addr_n1) v(addr_n2) v(addr_n3)
+ v(p0) v(p1) v(p2) v(p3) v(pn0) v(pn1) v(pn2) v(pn3)

.control
set num_threads=1
run
let vd = vecmax(v(vdd))
let half = vd / 2

* the two reads, from the CLK pin
meas tran t_reset when v(reset_n)=$&half rise=1
meas tran t_clk1 when v(clk)=$&half rise=1 td=$&t_reset
meas tran t_clk2 when v(clk)=$&half rise=2 td=$&t_reset
meas tran t_wlen when v(wlen)=$&half rise=1 td=$&t_clk1
meas tran t_wlen2 when v(wlen)=$&half rise=1 td=$&t_clk2
meas tran t_wl when v(wl)=$&half rise=1 td=$&t_clk1
meas tran t_fast when v(fast)=$&half rise=1

* reference flop: Q and its predecode probe
meas tran t_aq1 when v(aq)=$&half cross=1 td=$&t_clk1
meas tran t_aq2 when v(aq)=$&half cross=1 td=$&t_clk2
meas tran t_ay1 when v(ay)=$&half cross=1 td=$&t_clk1
meas tran t_ay2 when v(ay)=$&half cross=1 td=$&t_clk2

* rom_ctrl: every line and its probe, on both reads
foreach line addr0 addr1 addr2 addr3 addr_n0 addr_n1 addr_n2 addr_n3 p0 p1 p2 p3 pn0 pn1 pn2 pn3
  meas tran t_{$line}_1 when v($line)=$&half cross=1 td=$&t_clk1
  meas tran t_{$line}_2 when v($line)=$&half cross=1 td=$&t_clk2
end

let clk_to_wlen_ns = 1e9 * max(t_wlen - t_clk1, t_wlen2 - t_clk2)
let clk_to_wl_ns = 1e9 * (t_wl - t_clk1)
let clk_to_fast_ns = 1e9 * (t_fast - t_clk1)
let reset_to_read_ns = 1e9 * (t_clk1 - t_reset)

let ref_clk_to_q_ns = 1e9 * max(t_aq1 - t_clk1, t_aq2 - t_clk2)
let address_path_ns = 1e9 * max(t_ay1 - t_clk1, t_ay2 - t_clk2)
let predecode_ns = 1e9 * max(t_ay1 - t_aq1, t_ay2 - t_aq2)

let ctrl_clk_to_addr_ns = 0
let ctrl_address_path_ns = 0
foreach line addr0 addr1 addr2 addr3 addr_n0 addr_n1 addr_n2 addr_n3
  let ctrl_clk_to_addr_ns = max(ctrl_clk_to_addr_ns, 1e9 * max(t_{$line}_1 - t_clk1, t_{$line}_2 - t_clk2))
end
foreach line p0 p1 p2 p3 pn0 pn1 pn2 pn3
  let ctrl_address_path_ns = max(ctrl_address_path_ns, 1e9 * max(t_{$line}_1 - t_clk1, t_{$line}_2 - t_clk2))
end

* the reference keeps three buffer delays for rom_ctrl's clock tree and port buffers; rom_ctrl has its own
let wlen_margin_pct = 100 * (clk_to_wlen_ns / address_path_ns - 1)
let ctrl_wlen_margin_pct = 100 * (clk_to_wlen_ns / ctrl_address_path_ns - 1)
let ctrl_wlen_slack_ns = clk_to_wlen_ns - 1.3 * ctrl_address_path_ns
let ctrl_extra_ns = ctrl_address_path_ns - address_path_ns
let addr_budget_ns = clk_to_wlen_ns / 1.3 - predecode_ns

print clk_to_wlen_ns
print clk_to_wl_ns
print clk_to_fast_ns
print reset_to_read_ns
print ref_clk_to_q_ns
print predecode_ns
print address_path_ns
print wlen_margin_pct
print ctrl_clk_to_addr_ns
print ctrl_address_path_ns
print ctrl_extra_ns
print ctrl_wlen_margin_pct
print ctrl_wlen_slack_ns
print addr_budget_ns
.endc

.end
