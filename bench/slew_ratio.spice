* slew_ratio: a real column pair with sa_row beside the replica column, bitline slews against N

.param speed = 1
.param supply = {speed == 1 ? vdd_fast : vdd}
.param period = {speed == 1 ? 10n : 20n}
.param n_pull = {speed == 1 ? 7 : 4}

* supply ramp from zero as in the replica bench, and RESET_N released 4 ns before the first edge
* RESET_N carries all eight output latches here, so at ss_cold in low-voltage mode it needs more
* than the 2 ns that the replica bench leaves before the start flop is out of reset.
Vdd VDD 0 PWL(0 0 0.2n {speed == 1 ? vdd_fast : vdd})
Vss VSS 0 0

Vclk CLK_SRC 0 PULSE(0 {supply} 6n 50p 50p {period / 2 - 50p} {period})
Vrst RST_SRC 0 PWL(0 0 2n 0 2.05n {supply})
Vfast FAST_SRC 0 {speed * supply}
Xbclk CLK CLK_SRC VDD VSS sg13g2_buf_2
Xbrst RESET_N RST_SRC VDD VSS sg13g2_buf_1
Xbfast FAST FAST_SRC VDD VSS sg13g2_buf_1

* N as a level, so the measures can read it
Vn n_level 0 {n_pull}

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

* all eight amplifiers and output latches on their column pairs
Xsa BL BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 SAE_N
+ DL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD VSS sa_row
Xout DL DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 RESET_N
+ DOUT DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS out_row
Xl0 DOUT VSS cap_cmim w=3.65u l=3.65u
Xw_sae SAE_N VSS cparasitic C=15f

.option method=gear reltol=1e-4
.tran 5p {6n + period} 0 20p uic
.save v(n_level) v(clk) v(wl) v(bl) v(blb) v(sae_n) v(vdd) v(rwl1) v(rwl2) v(rbl)

.control
set num_threads=1
run
let half = vecmax(v(vdd)) / 2

* Each slew is the mean over the development, from its own wordline at VDD/2 to SAE_N at VDD/2.
meas tran t_wl when v(wl)=$&half rise=1 td=5n
* only the mode's replica wordline rises
let rwl = v(rwl1) + v(rwl2)
meas tran t_rwl when rwl=$&half rise=1 td=5n
meas tran t_sae when v(sae_n)=$&half fall=1 td=5n
meas tran blb_at_wl find v(blb) at=$&t_wl
meas tran blb_at_sae find v(blb) at=$&t_sae
meas tran bl_at_sae find v(bl) at=$&t_sae
meas tran rbl_at_rwl find v(rbl) at=$&t_rwl
meas tran rbl_at_sae find v(rbl) at=$&t_sae
meas tran pull_downs find v(n_level) at=1n

* The same up to the replica's VDD/2 crossing, before its cells leave saturation.
meas tran t_rbl_half when v(rbl)=$&half fall=1 td=5n
meas tran blb_at_half find v(blb) at=$&t_rbl_half

let bitline_slew_mv_per_ns = (blb_at_wl - blb_at_sae) / (t_sae - t_wl) * 1e-6
let replica_slew_mv_per_ns = (rbl_at_rwl - rbl_at_sae) / (t_sae - t_rwl) * 1e-6
let slew_ratio = replica_slew_mv_per_ns / bitline_slew_mv_per_ns
let ratio_error_pct = 100 * (slew_ratio / pull_downs - 1)
let bitline_early_mv_per_ns = (blb_at_wl - blb_at_half) / (t_rbl_half - t_wl) * 1e-6
let replica_early_mv_per_ns = (rbl_at_rwl - half) / (t_rbl_half - t_rwl) * 1e-6
let early_ratio = replica_early_mv_per_ns / bitline_early_mv_per_ns
let early_ratio_error_pct = 100 * (early_ratio / pull_downs - 1)
let split_mv = (bl_at_sae - blb_at_sae) * 1000
let replica_swing_mv = (rbl_at_rwl - rbl_at_sae) * 1000
let wordline_skew_ps = (t_rwl - t_wl) * 1e12
print bitline_slew_mv_per_ns replica_slew_mv_per_ns slew_ratio pull_downs ratio_error_pct
print bitline_early_mv_per_ns replica_early_mv_per_ns early_ratio early_ratio_error_pct
print split_mv replica_swing_mv wordline_skew_ps
.endc

.end
