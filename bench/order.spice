* order: tail fall against pass-gate turn-off on amplifier 0 of sa_row, 25 mV input

.param input=0.025
.param vsup = {speed == 1 ? vdd_fast : vdd}

Vdd vdd 0 {speed == 1 ? vdd_fast : vdd}

* bitline levels; the pair differs by exactly the input
Vhigh high 0 {vsup}
Vlow low 0 {vsup-input}

* stimulus through kit buffers
Vpch pch_in 0 pwl(0 0 2.1n 0 2.15n {vsup})
Vsae sae_in 0 pwl(0 {vsup} 2.6n {vsup} 2.65n 0)
Xbpch pch_n pch_in vdd 0 sg13g2_buf_2
* RESET_N is low for the operating point and the threshold sweep, so every output latch has one
* state there, and high from the start of the transient, whose initial state the .ic lines set.
Vrst rst_in 0 dc 0 pwl(0 {vsup} 1n {vsup})
Xbrst rst_n rst_in vdd 0 sg13g2_buf_1
* The buffer's SAE_N edge into the row is within 10 ps of the read's at ff, 1.32 V, -40 C (0.19 ns,
* 90 to 10%), where the order gap is least, and slower than the read's at ss_cold.
Xbsae sae_n sae_in vdd 0 sg13g2_buf_2

* Stored bits before the read. Bits 0 and 1 flip, as after reset for bit 0, so amplifier 0 sees the
* load it has after reset. Bits 2 to 7 already hold what they read, the held outputs.
.ic v(xout.xol0.q)=0 v(xout.xol0.qb)={vsup}
.ic v(xout.xol1.q)={vsup} v(xout.xol1.qb)=0
.ic v(xout.xol2.q)={vsup} v(xout.xol2.qb)=0
.ic v(xout.xol3.q)=0 v(xout.xol3.qb)={vsup}
.ic v(xout.xol4.q)={vsup} v(xout.xol4.qb)=0
.ic v(xout.xol5.q)=0 v(xout.xol5.qb)={vsup}
.ic v(xout.xol6.q)={vsup} v(xout.xol6.qb)=0
.ic v(xout.xol7.q)=0 v(xout.xol7.qb)={vsup}

* The bitlines are charged to the two levels and float from 2.1 ns. Small switches keep their
* mismatch out of the input. Even bits hold BLB low and read 1, odd bits hold BL low and read 0.
XPbl0 bl0 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb0 blb0 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl1 bl1 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb1 blb1 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl2 bl2 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb2 blb2 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl3 bl3 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb3 blb3 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl4 bl4 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb4 blb4 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl5 bl5 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb5 blb5 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl6 bl6 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb6 blb6 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl7 bl7 pch_n low vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb7 blb7 pch_n high vdd sg13_lv_pmos w=0.5u l=0.13u

* bitline wire
XCbl0 bl0 0 cparasitic C=8f
XCblb0 blb0 0 cparasitic C=8f
XCbl1 bl1 0 cparasitic C=8f
XCblb1 blb1 0 cparasitic C=8f
XCbl2 bl2 0 cparasitic C=8f
XCblb2 blb2 0 cparasitic C=8f
XCbl3 bl3 0 cparasitic C=8f
XCblb3 blb3 0 cparasitic C=8f
XCbl4 bl4 0 cparasitic C=8f
XCblb4 blb4 0 cparasitic C=8f
XCbl5 bl5 0 cparasitic C=8f
XCblb5 blb5 0 cparasitic C=8f
XCbl6 bl6 0 cparasitic C=8f
XCblb6 blb6 0 cparasitic C=8f
XCbl7 bl7 0 cparasitic C=8f
XCblb7 blb7 0 cparasitic C=8f

Xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 sae_n
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 vdd 0 sa_row
Xout dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 out_row

* output loads
Xl0 dout0 0 cap_cmim w=3.65u l=3.65u
Xl1 dout1 0 cap_cmim w=3.65u l=3.65u
Xl2 dout2 0 cap_cmim w=3.65u l=3.65u
Xl3 dout3 0 cap_cmim w=3.65u l=3.65u
Xl4 dout4 0 cap_cmim w=3.65u l=3.65u
Xl5 dout5 0 cap_cmim w=3.65u l=3.65u
Xl6 dout6 0 cap_cmim w=3.65u l=3.65u
Xl7 dout7 0 cap_cmim w=3.65u l=3.65u

* spare pass-gate for the turn-off threshold
XPspare spare_d spare_g spare_s vdd sg13_lv_pmos w=2u l=0.25u
Vspare_s spare_s 0 {vsup}
Vspare_d spare_d 0 {vsup-0.05}
Vspare_g spare_g 0 0

.save v(vdd) v(sae_n) v(bl0) v(blb0) v(dl0) v(dlb0) v(xrow.xsa0.vs) v(xrow.xsa0.ensai) v(xrow.xsa0.ensaii) i(Vspare_s)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xout.xol2.q) v(xout.xol3.q) v(dl2) v(dlb2)
.option method=gear reltol=1e-4

.control
set num_threads=1
op
let supply = v(vdd)
set vdd_value = "$&supply"

* pass-gate threshold at 100 nA times W/L, |Vds| 50 mV
dc Vspare_g 0 $vdd_value 0.002
let spare_current = abs(i(Vspare_s))
meas dc gate_at_criterion when spare_current=8e-7 fall=1
let threshold = $vdd_value - gate_at_criterion
set threshold_value = "$&threshold"

tran 5p 4.2n 0 5p
meas tran t_sae when v(sae_n)=$vdd_value/2 fall=1
meas tran sae_fall trig v(sae_n) val=0.9*$vdd_value fall=1 targ v(sae_n) val=0.1*$vdd_value fall=1

* The extracted row has no device probe, so each pass-gate turns off where its bitline less ENSAII
* falls to the spare's threshold. The lower bitline's gate lets go first; the earlier one counts.
let overdrive_bl = v(bl0) - v(xrow.xsa0.ensaii)
let overdrive_blb = v(blb0) - v(xrow.xsa0.ensaii)
meas tran t_off_bl when overdrive_bl=$threshold_value fall=1
meas tran t_off_blb when overdrive_blb=$threshold_value fall=1
let t_off = (t_off_bl + t_off_blb - abs(t_off_bl - t_off_blb)) / 2
let vs_limit = 0.1 * $vdd_value
meas tran t_vs when v(xrow.xsa0.vs)=vs_limit fall=1
meas tran vs_at_off find v(xrow.xsa0.vs) at=t_off
let latch = v(dl0) - v(dlb0)
meas tran latch_at_off find latch at=t_off
meas tran latch_at_vs find latch at=t_vs

* Enable kick: the dip of the common mode of the bitlines and of the latch nodes from SAE_N to VS
* at 10% of VDD. With the pass-gates open the bitlines take it; closed early, the latch nodes do.
let bitline_mid = (v(bl0) + v(blb0)) / 2
let latch_mid = (v(dl0) + v(dlb0)) / 2
meas tran bitline_start find bitline_mid at=t_sae
meas tran bitline_least min bitline_mid from=t_sae to=t_vs
meas tran latch_start find latch_mid at=t_sae
meas tran latch_least min latch_mid from=t_sae to=t_vs
meas tran bitline_at_off find bitline_mid at=t_off

* held outputs: bits 2, 4 and 6 stay 1, bits 3, 5 and 7 stay 0
meas tran held_low_2 min v(dout2) from=0 to=4.2n
meas tran held_low_4 min v(dout4) from=0 to=4.2n
meas tran held_low_6 min v(dout6) from=0 to=4.2n
meas tran held_high_3 max v(dout3) from=0 to=4.2n
meas tran held_high_5 max v(dout5) from=0 to=4.2n
meas tran held_high_7 max v(dout7) from=0 to=4.2n
* worst move of a held output, as a fraction of VDD
let held_drops = vector(3)
let held_drops[0] = $vdd_value - held_low_2
let held_drops[1] = $vdd_value - held_low_4
let held_drops[2] = $vdd_value - held_low_6
let held_rises = vector(3)
let held_rises[0] = held_high_3
let held_rises[1] = held_high_5
let held_rises[2] = held_high_7
let held_drop = vecmax(held_drops)
let held_rise = vecmax(held_rises)
let dout_held_pct = 100 * (held_drop + held_rise + abs(held_drop - held_rise)) / 2 / $vdd_value

* inside the held latches of bits 2 and 3, and the least of bit 2's winning latch node
meas tran held_q_low min v(xout.xol2.q) from=0 to=4.2n
meas tran held_q_high max v(xout.xol3.q) from=0 to=4.2n
meas tran winner_least min v(dl2) from=0 to=4.2n
let held_q_pct = 100 * ($vdd_value - held_q_low + held_q_high + abs($vdd_value - held_q_low - held_q_high)) / 2 / $vdd_value
let winner_least_mv = winner_least * 1000

let vs_lead_ps = (t_off - t_vs) * 1e12
let sae_fall_ps = sae_fall * 1e12
let blb_first_ps = (t_off_bl - t_off_blb) * 1e12
let bitline_drop_at_off_mv = (bitline_start - bitline_at_off) * 1000
let sae_to_vs_ps = (t_vs - t_sae) * 1e12
let sae_to_off_ps = (t_off - t_sae) * 1e12
let vs_at_off_pct = 100 * vs_at_off / $vdd_value
let threshold_mv = $threshold_value * 1000
let latch_at_off_mv = latch_at_off * 1000
let latch_at_vs_mv = latch_at_vs * 1000
let bitline_kick_mv = (bitline_start - bitline_least) * 1000
let latch_kick_mv = (latch_start - latch_least) * 1000
echo "vs_lead_ps = $&vs_lead_ps"
echo "blb_first_ps = $&blb_first_ps"
echo "bitline_drop_at_off_mv = $&bitline_drop_at_off_mv"
echo "dout_held_pct = $&dout_held_pct"
echo "held_q_pct = $&held_q_pct"
echo "winner_least_mv = $&winner_least_mv"
echo "sae_to_vs_ps = $&sae_to_vs_ps"
echo "sae_fall_ps = $&sae_fall_ps"
echo "sae_to_off_ps = $&sae_to_off_ps"
echo "vs_at_off_pct = $&vs_at_off_pct"
echo "threshold_mv = $&threshold_mv"
echo "latch_at_off_mv = $&latch_at_off_mv"
echo "latch_at_vs_mv = $&latch_at_vs_mv"
echo "bitline_kick_mv = $&bitline_kick_mv"
echo "latch_kick_mv = $&latch_kick_mv"
.endc
.end
