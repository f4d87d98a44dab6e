* model sense: SAE_N to DOUT of sa_row and out_row at two input splits, both output directions
* Each amplifier reads twice. The first read leaves its output opposite to the second, so every
* DOUT toggles in the second read, which is measured. Bits 0 to 3 and their copies 4 to 7 take
* +80 mV, -80 mV, +320 mV and -320 mV (positive reads a 1, BL above BLB).

.param supply = {speed == 1 ? vdd_fast : vdd}
.param small = 0.08
.param large = 0.32
.param preset = 0.2

.option reltol=3e-4 klu rshunt=1e12

Vdd vdd 0 {supply}

* stimulus through kit buffers: precharge to the levels until 2.1 ns and again from 4.8 to 11 ns
* After the first read the losing latch node pulls its bitline down through the reopened pass-gate
* until VS has recharged, which takes about 3.5 ns at ss_cold and 0.9 V, so the second precharge is long.
Vrst rst_in 0 pwl(0 0 1n 0 1.05n {supply})
Vpch pch_in 0 pwl(0 0 2.1n 0 2.15n {supply} 4.8n {supply} 4.85n 0 11n 0 11.05n {supply})
Vsae sae_in 0 pwl(0 {supply} 2.6n {supply} 2.65n 0 4.6n 0 4.65n {supply} 11.5n {supply} 11.55n 0)
Xbrst rst_n rst_in vdd 0 sg13g2_buf_1
Xbpch pch_n pch_in vdd 0 sg13g2_buf_1
Xbsae sae_n sae_in vdd 0 sg13g2_buf_2

* bitline levels, first read then second read; the levels move while the precharge is on
Vbl0 bl0_level 0 pwl(0 {supply-preset} 6n {supply-preset} 6.05n {supply})
Vblb0 blb0_level 0 pwl(0 {supply} 6n {supply} 6.05n {supply-small})
Vbl1 bl1_level 0 pwl(0 {supply} 6n {supply} 6.05n {supply-small})
Vblb1 blb1_level 0 pwl(0 {supply-preset} 6n {supply-preset} 6.05n {supply})
Vbl2 bl2_level 0 pwl(0 {supply-preset} 6n {supply-preset} 6.05n {supply})
Vblb2 blb2_level 0 pwl(0 {supply} 6n {supply} 6.05n {supply-large})
Vbl3 bl3_level 0 pwl(0 {supply} 6n {supply} 6.05n {supply-large})
Vblb3 blb3_level 0 pwl(0 {supply-preset} 6n {supply-preset} 6.05n {supply})

* bitlines: small switches to the levels and the estimated bitline wire, as in the offset bench
XPbl0 bl0 pch_n bl0_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb0 blb0 pch_n blb0_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl1 bl1 pch_n bl1_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb1 blb1 pch_n blb1_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl2 bl2 pch_n bl2_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb2 blb2 pch_n blb2_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl3 bl3 pch_n bl3_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb3 blb3 pch_n blb3_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl4 bl4 pch_n bl0_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb4 blb4 pch_n blb0_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl5 bl5 pch_n bl1_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb5 blb5 pch_n blb1_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl6 bl6 pch_n bl2_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb6 blb6 pch_n blb2_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPbl7 bl7 pch_n bl3_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb7 blb7 pch_n blb3_level vdd sg13_lv_pmos w=0.5u l=0.13u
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

* 20 fF kit MIM on each output, and the SAE_N wire from the replica
Xl0 dout0 0 cap_cmim w=3.65u l=3.65u
Xl1 dout1 0 cap_cmim w=3.65u l=3.65u
Xl2 dout2 0 cap_cmim w=3.65u l=3.65u
Xl3 dout3 0 cap_cmim w=3.65u l=3.65u
Xl4 dout4 0 cap_cmim w=3.65u l=3.65u
Xl5 dout5 0 cap_cmim w=3.65u l=3.65u
Xl6 dout6 0 cap_cmim w=3.65u l=3.65u
Xl7 dout7 0 cap_cmim w=3.65u l=3.65u
Xw_sae sae_n 0 cparasitic C=5f

.save v(vdd) v(sae_n)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.tran 10p 15n 0 50p

.control
set num_threads=1
run
let supply = v(vdd)
let sae_n = v(sae_n)
foreach n 0 1 2 3 4 5 6 7
  let bl$n = v(bl$n)
  let blb$n = v(blb$n)
  let dout$n = v(dout$n)
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt supply sae_n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
.endc

.end
