kousa replica timing testbench

.param speed = 1
.param supply = {speed == 1 ? vdd_fast : vdd}
.param period = {speed == 1 ? 10n : 20n}

* supply ramp from zero: the tie cells and the start flop have no reliable DC solution at ss_cold
Vdd VDD 0 PWL(0 0 0.2n {speed == 1 ? vdd_fast : vdd})
Vss VSS 0 0

* inputs through kit buffers; RESET_N is released 2 ns before the first edge
Vclk CLK_SRC 0 PULSE(0 {supply} 4n 50p 50p {period / 2 - 50p} {period})
Vrst RST_SRC 0 PWL(0 0 2n 0 2.05n {supply})
Vfast FAST_SRC 0 {speed * supply}
Xbclk CLK CLK_SRC VDD VSS sg13g2_buf_2
Xbrst RESET_N RST_SRC VDD VSS sg13g2_buf_1
Xbfast FAST FAST_SRC VDD VSS sg13g2_buf_1

Xdut CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD VSS replica_timing
Xcol RWL1 RWL2 RBL PCH_N VDD VSS rt_column

* PCH_N from the replica logic past rt_column to the array, whose drawn line carries the rest
Xw_pch PCH_N VSS cparasitic C=3f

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

* address path: a kit flop that toggles on every edge, four predecode inputs and wire on each output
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

* one kit buf_1 delay, buf_1 into buf_1
Xbuf1 T1 CLK VDD VSS sg13g2_buf_1
Xbuf2 T2 T1 VDD VSS sg13g2_buf_1
Xbuf3 T3 T2 VDD VSS sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 5p {4n + 2 * period} 0 20p uic
.save v(clk) v(pch_n) v(wlen) v(sae_n) v(ay) v(wl) v(bl) v(blb) v(dout) v(t1) v(t2) v(vdd) v(xsa.ensaii)
+ v(rwl1) v(rwl2) v(rbl) v(xdut.rst_b) v(xdut.start)

.control
set num_threads=1
run
let vd = vecmax(v(vdd))
let half = vd / 2

* edges of the first read, from the CLK pin
meas tran t_clk1 when v(clk)=$&half rise=1 td=3n
meas tran t_clk2 when v(clk)=$&half rise=2 td=3n
meas tran t_pch when v(pch_n)=$&half rise=1 td=$&t_clk1
meas tran t_wlen when v(wlen)=$&half rise=1 td=$&t_clk1
meas tran t_ay1 when v(ay)=$&half rise=1 td=$&t_clk1
meas tran t_ay2 when v(ay)=$&half fall=1 td=$&t_clk2
* only the mode's replica wordline rises
let rwl = v(rwl1) + v(rwl2)
meas tran t_rwl when rwl=$&half rise=1 td=$&t_clk1
meas tran t_wl when v(wl)=$&half rise=1 td=$&t_clk1
meas tran t_sae when v(sae_n)=$&half fall=1 td=$&t_clk1
meas tran t_saer when v(sae_n)=$&half rise=1 td=$&t_clk1
meas tran t_pchf when v(pch_n)=$&half fall=1 td=$&t_clk1
meas tran t_ens when v(xsa.ensaii)=$&half rise=1 td=$&t_clk1
meas tran t_ready when v(xdut.rst_b)=$&half rise=1 td=$&t_clk1
meas tran t_sae2 when v(sae_n)=$&half fall=2 td=$&t_clk1
meas tran t_b1r when v(t1)=$&half rise=1 td=$&t_clk1
meas tran t_b2r when v(t2)=$&half rise=1 td=$&t_clk1
meas tran t_b1f when v(t1)=$&half fall=1 td=$&t_clk1
meas tran t_b2f when v(t2)=$&half fall=1 td=$&t_clk1
meas tran v_rbl find v(rbl) at=$&t_sae
meas tran v_bl find v(bl) at=$&t_sae
meas tran v_blb find v(blb) at=$&t_sae
meas tran v_restore find v(rbl) at=$&t_saer
let t_hold = t_clk2 - 0.1e-9
meas tran v_dout find v(dout) at=$&t_hold

let clk_to_pch_ns = (t_pch - t_clk1) * 1e9
let clk_to_wlen_ns = (t_wlen - t_clk1) * 1e9
let ap1 = t_ay1 - t_clk1
let ap2 = t_ay2 - t_clk2
let address_path_ns = 1e9 * (ap1 * (ap1 ge ap2) + ap2 * (ap1 lt ap2))
let buf1_ns = 1e9 * (t_b2r - t_b1r + t_b2f - t_b1f) / 2
let wlen_margin_pct = 100 * (clk_to_wlen_ns / address_path_ns - 1)
let wlen_slack_ns = clk_to_wlen_ns - 1.3 * address_path_ns - 3 * buf1_ns
let wlen_to_rwl_ns = (t_rwl - t_wlen) * 1e9
let rwl_skew_ps = (t_rwl - t_wl) * 1e12
let rwl_to_sae_ns = (t_sae - t_rwl) * 1e9
let replica_swing_mv = (vd - v_rbl) * 1000
let split_mv = (v_bl - v_blb) * 1000
let restore_pct = 100 * v_restore / vd
let sae_to_pch_ns = (t_pchf - t_sae) * 1e9
let sae_width_ns = (t_saer - t_sae) * 1e9
let ensaii_to_pch_ns = (t_pchf - t_ens) * 1e9
let cycle_ns = (t_ready - t_clk1) * 1e9
let dout_read_one = v_dout gt half
let second_read = t_sae2 gt t_clk2

print clk_to_pch_ns
print clk_to_wlen_ns
print address_path_ns
print buf1_ns
print wlen_margin_pct
print wlen_slack_ns
print wlen_to_rwl_ns
print rwl_skew_ps
print rwl_to_sae_ns
print replica_swing_mv
print split_mv
print restore_pct
print sae_to_pch_ns
print sae_width_ns
print ensaii_to_pch_ns
print cycle_ns
print dout_read_one
print second_read
.endc

.end
