* replica_column: enable delay of the drawn replica column, RWL1 alone in low-voltage mode, RWL2 alone in fast mode

.param speed = 1
.param supply = {speed == 1 ? vdd_fast : vdd}

* Budget of the enable delay: the replica's delay at the mode's slowest point plus the read's access
* margin there, rounded down. Fast mode at ss, 1.08 V, 125 C: 1.00 + (4 - 3.49) = 1.51 ns. Low-voltage
* mode at ss_cold, 0.9 V: 1.50 + (15 - 6.41) = 10.09 ns.
.param budget = {speed == 1 ? 1.5 : 10.0}

.include ../build/sch/dec_row.spice
.include ../build/sch/sense_amp.spice
.include ../build/sch/out_latch.spice
.include ../build/sch/rt_enable.spice
.include ../build/sch/rt_restore.spice
.include ../build/sch/rt_done.spice

Vdd vdd 0 {speed == 1 ? vdd_fast : vdd}

* the mode and its budget in ns as levels, so the measures can read them
Vspeed speed_level 0 {speed}
Vbudget budget_level 0 {budget}

* precharge ends at 0.5 ns, the predecoded replica line rises at 1 ns
Vpch pch_in 0 pwl(0 0 0.5n 0 0.55n {supply})
Vpre pre_in 0 pwl(0 0 1n 0 1.05n {supply})
Xbpch pch_n pch_in vdd 0 sg13g2_buf_2
Xbpre pre pre_in vdd 0 sg13g2_buf_1

* The two replica wordlines are exclusive: the mode selects one row driver, the other holds its line low.
Vlow_voltage select1 0 {(1 - speed) * supply}
Vfast select2 0 {speed * supply}
Xrow1 select1 pre rwl1 vdd 0 dec_row
Xrow2 select2 pre rwl2 vdd 0 dec_row

Xcol rwl1 rwl2 rbl pch_n vdd 0 rt_column

* idle amplifier input and output latch on the replica bitline, as replica_timing hangs them
Xsa rbl vdd vdd sa_dl sa_dlb vdd 0 sense_amp
Xol sa_dl sa_dlb vdd sa_dout vdd 0 out_latch

* enable, restore and done
Xen rbl restored sae_n vdd 0 rt_enable
Xrs rbl restored vdd 0 rt_restore
Xdone sae_n vdd rst_b vdd 0 rt_done

* SAE_N drives the eight amplifiers of sa_row, 25 fF of wire across them (its extraction) and 5 fF
* from the replica (kousa.spice). Their bitlines hold a 100 mV split so they resolve cleanly.
Vhigh high 0 {supply}
Vlow low 0 {supply - 0.1}
Xload0 high low sae_n load_dl0 load_dlb0 vdd 0 sense_amp
Xload1 high low sae_n load_dl1 load_dlb1 vdd 0 sense_amp
Xload2 high low sae_n load_dl2 load_dlb2 vdd 0 sense_amp
Xload3 high low sae_n load_dl3 load_dlb3 vdd 0 sense_amp
Xload4 high low sae_n load_dl4 load_dlb4 vdd 0 sense_amp
Xload5 high low sae_n load_dl5 load_dlb5 vdd 0 sense_amp
Xload6 high low sae_n load_dl6 load_dlb6 vdd 0 sense_amp
Xload7 high low sae_n load_dl7 load_dlb7 vdd 0 sense_amp
Xw_sae_row sae_n 0 cparasitic C=25f
Xw_sae sae_n 0 cparasitic C=5f

.save v(vdd) v(speed_level) v(budget_level) v(rwl1) v(rwl2) v(rbl) v(sae_n)
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 5p 6n 0 5p
let half = v(vdd)[0] / 2
let fast = v(speed_level)[0]
let budget = v(budget_level)[0]

if fast gt 0.5
  meas tran t_rwl when v(rwl2)=half rise=1
  meas tran idle_peak max v(rwl1)
else
  meas tran t_rwl when v(rwl1)=half rise=1
  meas tran idle_peak max v(rwl2)
end
meas tran t_sae when v(sae_n)=half fall=1
meas tran rbl_at_rwl find v(rbl) at=t_rwl
meas tran rbl_at_sae find v(rbl) at=t_sae

let enable_delay_ns = (t_sae - t_rwl) * 1e9
let enable_slack_ns = budget - enable_delay_ns
let replica_swing_mv = (rbl_at_rwl - rbl_at_sae) * 1000
let idle_wordline_mv = idle_peak * 1000
echo "enable_delay_ns = $&enable_delay_ns"
echo "enable_slack_ns = $&enable_slack_ns"
echo "replica_swing_mv = $&replica_swing_mv"
echo "idle_wordline_mv = $&idle_wordline_mv"
.endc
.end
