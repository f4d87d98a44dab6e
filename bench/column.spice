* column: bitline discharge of the drawn rom_array, row 0, into two loads

.include ../build/sch/dec_row.spice
.include ../build/sch/sense_amp.spice
.include ../build/sch/out_latch.spice

Vdd vdd 0 {vdd}

* precharge ends at 0.5 ns, the predecoded line of row 0 rises at 1 ns
Vpch pch_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vpre pre_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xbpre pre pre_in vdd 0 sg13g2_buf_1

* The cell was sized into 10 fF a line, the decoder bench's estimate of the amplifier behind its open
* pass-gates, and the row holds its criterion on that load. A second copy of the array reads into the
* idle amplifiers and output latches themselves, whose figures are printed beside it.

* array on the estimated load
Xbpch pch_n pch_in vdd 0 sg13g2_buf_2
Xrow vdd pre wl0 vdd 0 dec_row
Xw_wl wl0 0 cparasitic C=5f
Xarr wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_n
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd 0 rom_array
Xc_bl0 bl0 0 cparasitic C=10f
Xc_blb0 blb0 0 cparasitic C=10f
Xc_bl1 bl1 0 cparasitic C=10f
Xc_blb1 blb1 0 cparasitic C=10f
Xc_bl2 bl2 0 cparasitic C=10f
Xc_blb2 blb2 0 cparasitic C=10f
Xc_bl3 bl3 0 cparasitic C=10f
Xc_blb3 blb3 0 cparasitic C=10f
Xc_bl4 bl4 0 cparasitic C=10f
Xc_blb4 blb4 0 cparasitic C=10f
Xc_bl5 bl5 0 cparasitic C=10f
Xc_blb5 blb5 0 cparasitic C=10f
Xc_bl6 bl6 0 cparasitic C=10f
Xc_blb6 blb6 0 cparasitic C=10f
Xc_bl7 bl7 0 cparasitic C=10f
Xc_blb7 blb7 0 cparasitic C=10f

* array on the idle amplifiers and output latches
Xbpch_amplifier amplifier_pch_n pch_in vdd 0 sg13g2_buf_2
Xrow_amplifier vdd pre amplifier_wl0 vdd 0 dec_row
Xw_wl_amplifier amplifier_wl0 0 cparasitic C=5f
Xarr_amplifier amplifier_wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 amplifier_pch_n
+ amplifier_bl0 amplifier_bl1 amplifier_bl2 amplifier_bl3 amplifier_bl4 amplifier_bl5 amplifier_bl6 amplifier_bl7
+ amplifier_blb0 amplifier_blb1 amplifier_blb2 amplifier_blb3 amplifier_blb4 amplifier_blb5 amplifier_blb6 amplifier_blb7
+ vdd 0 rom_array
Xsa0 amplifier_bl0 amplifier_blb0 vdd dl0 dlb0 vdd 0 sense_amp
Xsa1 amplifier_bl1 amplifier_blb1 vdd dl1 dlb1 vdd 0 sense_amp
Xsa2 amplifier_bl2 amplifier_blb2 vdd dl2 dlb2 vdd 0 sense_amp
Xsa3 amplifier_bl3 amplifier_blb3 vdd dl3 dlb3 vdd 0 sense_amp
Xsa4 amplifier_bl4 amplifier_blb4 vdd dl4 dlb4 vdd 0 sense_amp
Xsa5 amplifier_bl5 amplifier_blb5 vdd dl5 dlb5 vdd 0 sense_amp
Xsa6 amplifier_bl6 amplifier_blb6 vdd dl6 dlb6 vdd 0 sense_amp
Xsa7 amplifier_bl7 amplifier_blb7 vdd dl7 dlb7 vdd 0 sense_amp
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
+ v(amplifier_wl0) v(amplifier_bl0) v(amplifier_blb0) v(amplifier_bl1) v(amplifier_blb1)
+ v(amplifier_bl2) v(amplifier_blb2) v(amplifier_bl3) v(amplifier_blb3) v(amplifier_bl4) v(amplifier_blb4)
+ v(amplifier_bl5) v(amplifier_blb5) v(amplifier_bl6) v(amplifier_blb6) v(amplifier_bl7) v(amplifier_blb7)
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 5p 4n 0 5p
let supply = v(vdd)[0]

set wordlines = ( wl0 amplifier_wl0 )
set true_lines = ( bl amplifier_bl )
set complement_lines = ( blb amplifier_blb )
set slew_names = ( slew_mv_per_ns amplifier_slew_mv_per_ns )
set drop_names = ( other_drop_mv amplifier_other_drop_mv )

* The line of each pair that ends lower is the one the cell discharges. Its slew is taken from 50 to
* 150 mV below its level at the wordline's crossing, as the cell's sizing was, and the other line's drop
* over the same time. A line that never falls that far leaves a failed measure, which voids the run.
foreach copy 1 2
  meas tran t_wl when v($wordlines[$copy])=supply/2 rise=1
  let other_drop = -1e6
  foreach bit 0 1 2 3 4 5 6 7
    let true_line = v($true_lines[$copy]$bit)
    let complement_line = v($complement_lines[$copy]$bit)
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
    echo "$slew_names[$copy] = $&slew"
    let drop = (other_start - other_at_lower) * 1000
    if drop gt other_drop
      let other_drop = drop
    end
  end
  echo "$drop_names[$copy] = $&other_drop"
end
.endc
.end
