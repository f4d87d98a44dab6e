* sense_path: one amplifier and its output latch into 20 fF, a 1 then a 0

Vdd vdd 0 {vdd}

* stimulus through kit buffers
Vrst rst_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vpch pch_in 0 pwl(0 0 1n 0 1.05n {vdd} 6.2n {vdd} 6.25n 0 9n 0 9.05n {vdd})
Vsink_b sinkb_in 0 pwl(0 0 1.3n 0 1.35n {vdd} 2.1n {vdd} 2.15n 0)
Vsink_a sinka_in 0 pwl(0 0 9.3n 0 9.35n {vdd} 10.1n {vdd} 10.15n 0)
Vsae sae_in 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 6n 0 6.05n {vdd} 10.6n {vdd} 10.65n 0)
Xbrst reset_n rst_in vdd 0 sg13g2_buf_1
Xbpch pch_n pch_in vdd 0 sg13g2_buf_1
Xbsinkb sinkb sinkb_in vdd 0 sg13g2_buf_1
Xbsinka sinka sinka_in vdd 0 sg13g2_buf_1
Xbsae sae_n sae_in vdd 0 sg13g2_buf_1

* precharge, equaliser and bitline wire
XPbl bl pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XPblb blb pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XPeq bl pch_n blb vdd sg13_lv_pmos w=0.5u l=0.13u
XCbl bl 0 cparasitic C=8f
XCblb blb 0 cparasitic C=8f

* first read discharges BLB (a 1), the second BL (a 0)
* DLB needs about 1.5 ns to recover through MP2 and the VS tail at ss, 0.9 V, -40 C, so precharge is long
XNsink_blb blb sinkb 0 0 sg13_lv_nmos w=0.15u l=2u
XNsink_bl bl sinka 0 0 sg13_lv_nmos w=0.15u l=2u

Xsa bl blb sae_n dl dlb vdd 0 sense_amp
Xout dl vdd vdd vdd vdd vdd vdd vdd dlb vdd vdd vdd vdd vdd vdd vdd reset_n dout nc1 nc2 nc3 nc4 nc5 nc6 nc7 vdd 0 out_row
XCout dout 0 cap_cmim w=3.6u l=3.6u

.save v(vdd) v(bl) v(blb) v(dl) v(dlb) v(sae_n) v(dout)
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10p 14n 0 10p
let supply = v(vdd)[0]
let half = supply / 2
let latch = abs(v(dl) - v(dlb))
let split = v(bl) - v(blb)

* read of a 1
meas tran t_sae1 when v(sae_n)=half fall=1
meas tran split1 find split at=t_sae1
meas tran t_res1 when latch=half rise=1 from=t_sae1
meas tran t_dout1 when v(dout)=half rise=1 from=t_sae1
meas tran dout1 find v(dout) at=5.9n

* read of a 0
meas tran t_sae2 when v(sae_n)=half fall=2
meas tran split2 find split at=t_sae2
meas tran t_res2 when latch=half rise=1 from=t_sae2
meas tran t_dout2 when v(dout)=half fall=1 from=t_sae2
meas tran dout2 find v(dout) at=13.9n

let resolve1 = (t_res1 - t_sae1) * 1e9
let resolve2 = (t_res2 - t_sae2) * 1e9
let dout_delay1 = (t_dout1 - t_sae1) * 1e9
let dout_delay2 = (t_dout2 - t_sae2) * 1e9
let sae_to_resolve_ns = resolve1
if resolve2 gt resolve1
  let sae_to_resolve_ns = resolve2
end
let sae_to_dout_ns = dout_delay1
if dout_delay2 gt dout_delay1
  let sae_to_dout_ns = dout_delay2
end
let latch_to_dout_ns = dout_delay1 - resolve1
if dout_delay2 - resolve2 gt latch_to_dout_ns
  let latch_to_dout_ns = dout_delay2 - resolve2
end
let split_mv = 1000 * split1
if -split2 lt split1
  let split_mv = -1000 * split2
end
let dout_errors = 0
if dout1 lt 0.9 * supply
  let dout_errors = dout_errors + 1
end
if dout2 gt 0.1 * supply
  let dout_errors = dout_errors + 1
end
echo "split_mv = $&split_mv"
echo "sae_to_resolve_ns = $&sae_to_resolve_ns"
echo "sae_to_dout_ns = $&sae_to_dout_ns"
echo "latch_to_dout_ns = $&latch_to_dout_ns"
echo "dout_errors = $&dout_errors"
.endc
.end
