* model offset: input offset of each of the eight amplifiers of sa_row, seven-step bisections
* All eight amplifiers are bisected at once, each on its own input. The script runs one seed per deck.
* The levels are set by alter between runs, so the netlist is parsed once.

.param supply = {speed == 1 ? vdd_fast : vdd}

Vdd vdd 0 {supply}

* stimulus through kit buffers
Vpch pch_in 0 pwl(0 0 2.1n 0 2.15n {supply})
Vsae sae_in 0 pwl(0 {supply} 2.6n {supply} 2.65n 0)
Xbpch pch_n pch_in vdd 0 sg13g2_buf_1
Vrst rst_in 0 pwl(0 0 1n 0 1.05n {supply})
Xbrst rst_n rst_in vdd 0 sg13g2_buf_1
Xbsae sae_n sae_in vdd 0 sg13g2_buf_2

* The higher line of each pair sits at VDD and the other is the input below it. Small switches
* keep their mismatch out of the input, and the lines float from 2.1 ns.
Vbl0 bl0_level 0 {supply}
Vblb0 blb0_level 0 {supply}
Vbl1 bl1_level 0 {supply}
Vblb1 blb1_level 0 {supply}
Vbl2 bl2_level 0 {supply}
Vblb2 blb2_level 0 {supply}
Vbl3 bl3_level 0 {supply}
Vblb3 blb3_level 0 {supply}
Vbl4 bl4_level 0 {supply}
Vblb4 blb4_level 0 {supply}
Vbl5 bl5_level 0 {supply}
Vblb5 blb5_level 0 {supply}
Vbl6 bl6_level 0 {supply}
Vblb6 blb6_level 0 {supply}
Vbl7 bl7_level 0 {supply}
Vblb7 blb7_level 0 {supply}
XPbl0 bl0 pch_n bl0_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb0 blb0 pch_n blb0_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl1 bl1 pch_n bl1_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb1 blb1 pch_n blb1_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl2 bl2 pch_n bl2_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb2 blb2 pch_n blb2_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl3 bl3 pch_n bl3_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb3 blb3 pch_n blb3_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl4 bl4 pch_n bl4_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb4 blb4 pch_n blb4_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl5 bl5 pch_n bl5_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb5 blb5 pch_n blb5_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl6 bl6 pch_n bl6_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb6 blb6 pch_n blb6_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl7 bl7 pch_n bl7_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb7 blb7 pch_n blb7_level vdd sg13_lv_pmos w=0.5u l=0.13u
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

Xsa bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 sae_n
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 vdd 0 sa_row
Xout dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 out_row

.save v(vdd) v(sae_n) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7)
+ v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7)
+ v(dlb0) v(dlb1) v(dlb2) v(dlb3) v(dlb4) v(dlb5) v(dlb6) v(dlb7)
* The 1 pS shunt from every node, as in the other decks, keeps the operating point of each step. Without
* it seed 8 at ss_cold in low-voltage mode lost the second step's operating point (gmin and source
* stepping failed); with it no offset of that seed moved by more than 1 uV.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* Each bisection over +-64 mV leaves a 1 mV bracket. The vectors are made before the first
* analysis, in the constant plot, so every later plot still sees them.
foreach n 0 1 2 3 4 5 6 7
  let low$n = -0.064
  let high$n = 0.064
  let middle$n = 0
  let split_low$n = 9
  let split_high$n = 9
end
let level = 0
let offset = 0
let offset_mv = 0
let latch_mv = 0
let clipped = 0

op
let supply = v(vdd)
let half = supply / 2
set supply_value = "$&supply"
set half_value = "$&half"

* A run that reads BL higher moves the upper bound down. The split of each bracket end is the
* one measured at SAE_N, and 9 marks an end never reached.
repeat 7
  foreach n 0 1 2 3 4 5 6 7
    let middle$n = (low$n + high$n) / 2
    let level = $supply_value - abs(middle$n)
    if middle$n lt 0
      alter vbl$n dc = $&level
      alter vblb$n dc = $supply_value
    else
      alter vbl$n dc = $supply_value
      alter vblb$n dc = $&level
    end
  end
  tran 10p 4.2n 0 50p
  meas tran t_sae when v(sae_n)=$half_value fall=1
  foreach n 0 1 2 3 4 5 6 7
    let input_difference$n = v(bl$n) - v(blb$n)
    let latch_difference$n = v(dl$n) - v(dlb$n)
    meas tran split$n find input_difference$n at=$&t_sae
    meas tran decision$n find latch_difference$n at=4.1n
    if decision$n gt 0
      let high$n = middle$n
      let split_high$n = split$n
    else
      let low$n = middle$n
      let split_low$n = split$n
    end
  end
end

* An offset beyond the range is kept at the end reached and flagged as clipped.
foreach n 0 1 2 3 4 5 6 7
  let clipped = 1
  if split_low$n gt 8
    let offset = split_high$n
  else
    if split_high$n gt 8
      let offset = split_low$n
    else
      let offset = (split_low$n + split_high$n) / 2
      let clipped = 0
    end
  end
  let offset_mv = offset * 1000
  let latch_mv = abs(decision$n) * 1000
  echo "offset_mv_$n = $&offset_mv"
  echo "offset_clipped_$n = $&clipped"
  echo "last_latch_mv_$n = $&latch_mv"
end
.endc

.end
