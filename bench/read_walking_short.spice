* kousa short read of the walking-bit image: words 1 and 3, whose only ones are bits 1 and 3
* The timing is the read bench's. The CLK rises at (k + 0.5) T, RST_N is released at 0.2 T, the
* synchroniser lets go at the second falling edge, and read r takes the edge k = r + 2. Each address
* changes on the falling edge half a period ahead of its read.

.param vsup = {speed == 1 ? vdd_fast : vdd}
.param T = {speed == 1 ? 10n : 20n}
.param tr = 50p
.param tstop = {4.5*T}

.include ../build/walking/kousa_walking.spice

* A relative tolerance of 3e-4 with KLU runs the read 1.6 times faster than 1e-4. At ss_cold in
* fast mode it moved CLK to WLEN by 2.6% and the access by 1.5%. 1e-3 moved them by 9% and 5%.
* Without a shunt, KLU lost the solution as the amplifiers fired for some ROM images (timestep too
* small); 1 pS from every node to ground keeps the matrix well conditioned and adds about 3 nA.
.option reltol=3e-4 klu rshunt=1e12

* supplies: the IP alone on VDD, the bench drivers on VDRV
Vdd VDD 0 {speed == 1 ? vdd_fast : vdd}
Vdrv VDRV 0 {speed == 1 ? vdd_fast : vdd}

* stimulus
Vclk clk_s 0 PULSE(0 {vsup} {0.5*T} {tr} {tr} {0.5*T-tr} {T})
Vrst rst_s 0 PWL(0 0 {0.2*T} 0 {0.2*T+tr} {vsup})
Vspeed speed_s 0 {speed*vsup}
Va0 a0_s 0 PWL(0 0 {2*T} 0 {2*T+tr} {vsup})
Va1 a1_s 0 PWL(0 0 {3*T} 0 {3*T+tr} {vsup})
Va2 a2_s 0 0
Va3 a3_s 0 0

* every pin driven by a kit buffer
Xb_clk CLK clk_s VDRV 0 sg13g2_buf_1
Xb_rst RST_N rst_s VDRV 0 sg13g2_buf_1
Xb_speed SPEED speed_s VDRV 0 sg13g2_buf_1
Xb_a0 A0 a0_s VDRV 0 sg13g2_buf_1
Xb_a1 A1 a1_s VDRV 0 sg13g2_buf_1
Xb_a2 A2 a2_s VDRV 0 sg13g2_buf_1
Xb_a3 A3 a3_s VDRV 0 sg13g2_buf_1

Xk CLK RST_N A0 A1 A2 A3 SPEED DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD 0 kousa_walking

* 20 fF kit MIM on each output
Xl0 DOUT0 0 cap_cmim w=3.65u l=3.65u
Xl1 DOUT1 0 cap_cmim w=3.65u l=3.65u
Xl2 DOUT2 0 cap_cmim w=3.65u l=3.65u
Xl3 DOUT3 0 cap_cmim w=3.65u l=3.65u
Xl4 DOUT4 0 cap_cmim w=3.65u l=3.65u
Xl5 DOUT5 0 cap_cmim w=3.65u l=3.65u
Xl6 DOUT6 0 cap_cmim w=3.65u l=3.65u
Xl7 DOUT7 0 cap_cmim w=3.65u l=3.65u

.save v(VDD) v(CLK) v(xk.WLEN) v(xk.SAE_N) i(Vdd)
+ v(xk.WL0) v(xk.WL1) v(xk.WL2) v(xk.WL3) v(xk.WL4) v(xk.WL5) v(xk.WL6) v(xk.WL7)
+ v(xk.WL8) v(xk.WL9) v(xk.WL10) v(xk.WL11) v(xk.WL12) v(xk.WL13) v(xk.WL14) v(xk.WL15)
+ v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7)
+ v(xk.BL0) v(xk.BL1) v(xk.BL2) v(xk.BL3) v(xk.BL4) v(xk.BL5) v(xk.BL6) v(xk.BL7)
+ v(xk.BLB0) v(xk.BLB1) v(xk.BLB2) v(xk.BLB3) v(xk.BLB4) v(xk.BLB5) v(xk.BLB6) v(xk.BLB7)
+ v(xk.ADDR0) v(xk.ADDR1) v(xk.ADDR2) v(xk.ADDR3)
+ v(xk.ADDR_N0) v(xk.ADDR_N1) v(xk.ADDR_N2) v(xk.ADDR_N3)
+ v(xk.xdec.PLO0) v(xk.xdec.PLO1) v(xk.xdec.PLO2) v(xk.xdec.PLO3)

* The largest step is held to 100 ps on idle stretches; edges are resolved by the error control.
.tran 10p {tstop} 0 100p

.control
set num_threads=1
run

* canonical names for the post
let clk = v(clk)
let wlen = v(xk.wlen)
let sae_n = v(xk.sae_n)
let ivdd = -i(vdd)
let supply = v(vdd)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl$n = v(xk.wl$n)
end
foreach n 0 1 2 3 4 5 6 7
  let dout$n = v(dout$n)
  let bl$n = v(xk.bl$n)
  let blb$n = v(xk.blb$n)
end
foreach n 0 1 2 3
  let addr$n = v(xk.addr$n)
  let addrn$n = v(xk.addr_n$n)
  let pre$n = v(xk.xdec.plo$n)
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata read_waves.txt supply clk wlen sae_n ivdd
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ addr0 addr1 addr2 addr3 addrn0 addrn1 addrn2 addrn3 pre0 pre1 pre2 pre3
.endc

.end
