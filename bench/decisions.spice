* decisions: eight amplifiers of sa_row at 25 mV of alternating sign

.param input=0.025

Vdd vdd 0 {vdd}

* bitline levels; the pair differs by exactly the input
Vhigh high 0 {vdd}
Vlow low 0 {vdd-input}

* stimulus through kit buffers
Vpch pch_in 0 pwl(0 0 2.1n 0 2.15n {vdd})
Vsae sae_in 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0)
Xbpch pch_n pch_in vdd 0 sg13g2_buf_2
* out_row reset at the start, so its input load does not hang on an arbitrary stored state
Vrst rst_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xbrst rst_n rst_in vdd 0 sg13g2_buf_1
Xbsae sae_n sae_in vdd 0 sg13g2_buf_2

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

.save v(vdd) v(sae_n) v(bl0) v(blb0) v(dl0) v(dlb0) v(bl1) v(blb1) v(dl1) v(dlb1) v(bl2) v(blb2) v(dl2) v(dlb2) v(bl3) v(blb3) v(dl3) v(dlb3) v(bl4) v(blb4) v(dl4) v(dlb4) v(bl5) v(blb5) v(dl5) v(dlb5) v(bl6) v(blb6) v(dl6) v(dlb6) v(bl7) v(blb7) v(dl7) v(dlb7)
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10p 4.2n 0 50p
let supply = v(vdd)[0]
meas tran t_sae when v(sae_n)=supply/2 fall=1

* Read 1 ns after SAE_N, the resolve budget at 0.9 V. A correct latch has the sign of its input.
let t_read = t_sae + 1n
let wrong = 0
let least = 1
let least_input = 1
foreach bit 0 1 2 3 4 5 6 7
  let latch = v(dl$bit) - v(dlb$bit)
  meas tran latch_now find latch at=t_read
  let input = v(bl$bit) - v(blb$bit)
  meas tran input_now find input at=t_sae
  if latch_now * input_now lt 0
    let wrong = wrong + 1
  end
  if abs(latch_now) lt least
    let least = abs(latch_now)
  end
  if abs(input_now) lt least_input
    let least_input = abs(input_now)
  end
end
let least_differential_mv = least * 1000
let input_min_mv = least_input * 1000
echo "wrong = $&wrong"
echo "least_differential_mv = $&least_differential_mv"
echo "input_min_mv = $&input_min_mv"
.endc
.end
