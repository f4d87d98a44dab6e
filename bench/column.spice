* column: bitline discharge of the drawn rom_array, row 0, with the amplifier row on its bitlines

.include ../build/sch/dec_row.spice
.include ../build/sch/sense_amp.spice
.include ../build/sch/out_latch.spice

Vdd vdd 0 {vdd}

* precharge ends at 0.5 ns, the predecoded line of row 0 rises at 1 ns
Vpch pch_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vpre pre_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xbpre pre pre_in vdd 0 sg13g2_buf_1

* array with the idle amplifiers and output latches on its bitlines, as the read has them
Xbpch pch_n pch_in vdd 0 sg13g2_buf_2
Xrow vdd pre wl0 vdd 0 dec_row
Xarr wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_n
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ vdd 0 rom_array
Xsa0 bl0 blb0 vdd dl0 dlb0 vdd 0 sense_amp
Xsa1 bl1 blb1 vdd dl1 dlb1 vdd 0 sense_amp
Xsa2 bl2 blb2 vdd dl2 dlb2 vdd 0 sense_amp
Xsa3 bl3 blb3 vdd dl3 dlb3 vdd 0 sense_amp
Xsa4 bl4 blb4 vdd dl4 dlb4 vdd 0 sense_amp
Xsa5 bl5 blb5 vdd dl5 dlb5 vdd 0 sense_amp
Xsa6 bl6 blb6 vdd dl6 dlb6 vdd 0 sense_amp
Xsa7 bl7 blb7 vdd dl7 dlb7 vdd 0 sense_amp
Xol0 dl0 dlb0 vdd dout0 vdd 0 out_latch
Xol1 dl1 dlb1 vdd dout1 vdd 0 out_latch
Xol2 dl2 dlb2 vdd dout2 vdd 0 out_latch
Xol3 dl3 dlb3 vdd dout3 vdd 0 out_latch
Xol4 dl4 dlb4 vdd dout4 vdd 0 out_latch
Xol5 dl5 dlb5 vdd dout5 vdd 0 out_latch
Xol6 dl6 dlb6 vdd dout6 vdd 0 out_latch
Xol7 dl7 dlb7 vdd dout7 vdd 0 out_latch

.save v(vdd) v(wl0) v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)
+ v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7)
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 5p 4n 0 5p
let supply = v(vdd)[0]

* The line of each pair that ends lower is the one the cell discharges. Its slew is taken from 50 to
* 150 mV below its level at the wordline's crossing, and the other line's drop over the same time. A
* line that never falls that far leaves a failed measure, which voids the run.
meas tran t_wl when v(wl0)=supply/2 rise=1
let other_drop = -1e6
let least_slew = 1e6
foreach bit 0 1 2 3 4 5 6 7
  let true_line = v(bl$bit)
  let complement_line = v(blb$bit)
  meas tran true_end find true_line at=3.9n
  meas tran complement_end find complement_line at=3.9n
  if true_end lt complement_end
    let falling = true_line
    let other = complement_line
  else
    let falling = complement_line
    let other = true_line
  end
  meas tran start_level find falling at=t_wl
  meas tran other_start find other at=t_wl
  let upper = start_level - 0.05
  let lower = start_level - 0.15
  meas tran t_upper when falling=upper fall=1
  meas tran t_lower when falling=lower fall=1
  meas tran other_at_lower find other at=t_lower
  let slew = 0.1 / (t_lower - t_upper) * 1e-6
  echo "slew_mv_per_ns = $&slew"
  let drop = (other_start - other_at_lower) * 1000
  if drop gt other_drop
    let other_drop = drop
  end
end
echo "other_drop_mv = $&other_drop"
.endc
.end
