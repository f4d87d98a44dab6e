* coupling: latch differential at pass-gate turn-off, 25 mV on floating bitlines

.param tsink=0.6n
.param sae_fall=3n

Vdd vdd 0 {vdd}

* stimulus through kit buffers
Vpch pch_in 0 pwl(0 0 1n 0 1.05n {vdd})
Vsink sink_in 0 pwl(0 0 1.3n 0 1.35n {vdd} {1.3n+tsink} {vdd} {1.35n+tsink} 0)
Vsae sae_in 0 pwl(0 {vdd} {sae_fall} {vdd} {sae_fall+50p} 0)
Xbpch pch_n pch_in vdd 0 sg13g2_buf_1
Xbsink sink sink_in vdd 0 sg13g2_buf_1
Xbsae sae_n sae_in vdd 0 sg13g2_buf_2
* the seven other amplifiers of the row and the SAE_N wire, for a true enable slope
XCsae sae_n 0 cap_cmim w=8u l=8u

* precharge, equaliser and bitline wire
XPbl bl pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XPblb blb pch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XPeq bl pch_n blb vdd sg13_lv_pmos w=0.5u l=0.13u
XCbl bl 0 cparasitic C=8f
XCblb blb 0 cparasitic C=8f

* weak sink, off before SAE_N falls
XNsink blb sink 0 0 sg13_lv_nmos w=0.15u l=8u

Xsa bl blb sae_n dl dlb vdd 0 sense_amp
* out_row as the next stage, seven of its latches idle
Xout dl vdd vdd vdd vdd vdd vdd vdd dlb vdd vdd vdd vdd vdd vdd vdd vdd dout nc1 nc2 nc3 nc4 nc5 nc6 nc7 vdd 0 out_row
XCout dout 0 cap_cmim w=3.6u l=3.6u

* spare pass-gate for the turn-off threshold
XPspare spare_d spare_g spare_s vdd sg13_lv_pmos w=2u l=0.25u
Vspare_s spare_s 0 {vdd}
Vspare_d spare_d 0 {vdd-0.05}
Vspare_g spare_g 0 0

.save v(vdd) v(bl) v(blb) v(dl) v(dlb) v(sae_n) v(xsa.ensaii) v(xsa.vs) v(xsa.ensai) i(Vspare_s) @n.xsa.xmp1.nsg13_lv_pmos[vgs]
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

* trim the sink pulse to 25 mV at SAE_N: a proportional step, then two secant steps
set pulse_value = 0.6e-9
tran 5p 6n 0 5p
meas tran t_sae when v(sae_n)=$vdd_value/2 fall=1
let split = v(bl) - v(blb)
meas tran split_at_sae find split at=t_sae
let pulse = $pulse_value * 0.025 / split_at_sae
set last_pulse = $pulse_value
set last_split = "$&split_at_sae"
repeat 3
  let pulse = pulse gt 0.1e-9 ? pulse : 0.1e-9
  let pulse = pulse lt 1.6e-9 ? pulse : 1.6e-9
  set pulse_value = "$&pulse"
  alterparam tsink = $pulse_value
  reset
  tran 5p 6n 0 5p
  meas tran t_sae when v(sae_n)=$vdd_value/2 fall=1
  let split = v(bl) - v(blb)
  meas tran split_at_sae find split at=t_sae
  let step = split_at_sae - $last_split
  if abs(step) gt 1e-6
    let pulse = $pulse_value + (0.025 - split_at_sae) * ($pulse_value - $last_pulse) / step
  end
  set last_pulse = $pulse_value
  set last_split = "$&split_at_sae"
end

* turn-off instant: the source-gate voltage of MP1 falls to |Vtp|
* The pass-gate's own bias is read, so a gate wired to another net is timed as it really turns off.
meas tran t_off when @n.xsa.xmp1.nsg13_lv_pmos[vgs]=$threshold_value fall=1
let latch = v(dl) - v(dlb)
meas tran latch_at_off find latch at=t_off
meas tran vs_at_off find v(xsa.vs) at=t_off
let vs_limit = 0.1 * $vdd_value
meas tran t_vs when v(xsa.vs)=vs_limit fall=1
meas tran t_08 when v(xsa.ensaii)=$vdd_value*0.8 rise=1
meas tran latch_at_08 find latch at=t_08
let latch_mag = abs(latch)
meas tran t_res when latch_mag=$vdd_value/2 rise=1
let sae_to_res_ps = (t_res - t_sae) * 1e12
echo "sae_to_res_ps = $&sae_to_res_ps"

* A design whose pass-gates close before VS has fallen reads zero. Below 10% of VDD the tail is
* in triode and most of the VS swing is over, so what is left couples only a few mV into DL and DLB.
let split_mv = split_at_sae * 1000
let vs_at_turnoff_pct = 100 * vs_at_off / $vdd_value
let fraction_raw = 100 * latch_at_off / split_at_sae
if vs_at_turnoff_pct lt 10
  let fraction_pct = fraction_raw
else
  let fraction_pct = 0
end
let fraction_08vdd_pct = 100 * latch_at_08 / split_at_sae
let threshold_mv = $threshold_value * 1000
let sae_to_off_ps = (t_off - t_sae) * 1e12
let sae_to_vs_ps = (t_vs - t_sae) * 1e12
let sink_pulse_ns = $pulse_value * 1e9
echo "split_mv = $&split_mv"
echo "sink_pulse_ns = $&sink_pulse_ns"
echo "threshold_mv = $&threshold_mv"
echo "sae_to_vs_ps = $&sae_to_vs_ps"
echo "sae_to_off_ps = $&sae_to_off_ps"
echo "vs_at_turnoff_pct = $&vs_at_turnoff_pct"
echo "fraction_raw_pct = $&fraction_raw"
echo "fraction_pct = $&fraction_pct"
echo "fraction_08vdd_pct = $&fraction_08vdd_pct"
.endc
.end
