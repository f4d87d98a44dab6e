* latch_threshold: switching threshold of each out_latch input, by a DC sweep with the other input low

.param vsup = {speed == 1 ? vdd_fast : vdd}
.param speed = 0

Vdd vdd 0 {speed == 1 ? vdd_fast : vdd}
Vrst reset_n 0 {vsup}
Vdl dl 0 {vsup}
Vdlb dlb 0 0

* bit 0 is swept, the other seven hold
Xout dl vdd vdd vdd vdd vdd vdd vdd dlb vdd vdd vdd vdd vdd vdd vdd reset_n dout nc1 nc2 nc3 nc4 nc5 nc6 nc7 vdd 0 out_row

.control
set num_threads=1
op
let supply = v(vdd)
set supply_value = "$&supply"

* DL falls with DLB low: Q is held at 1 and QB rises where DL trips the three-input NAND
dc vdl $supply_value 0 -1m
let half = $supply_value / 2
meas dc dl_trip when v(xout.xol0.qb)=$&half rise=1
let dl_threshold_mv = dl_trip * 1000
echo "dl_threshold_mv = $&dl_threshold_mv"

* DLB falls with DL low: QB is held at 1 and Q rises where DLB trips the two-input NAND
alter vdl dc = 0
alter vdlb dc = $supply_value
dc vdlb $supply_value 0 -1m
let half = $supply_value / 2
meas dc dlb_trip when v(xout.xol0.q)=$&half rise=1
let dlb_threshold_mv = dlb_trip * 1000
echo "dlb_threshold_mv = $&dlb_threshold_mv"
.endc
.end
