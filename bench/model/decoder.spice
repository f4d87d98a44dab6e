* model decoder: CLK to the selected wordline, words 15 then 0 after a reset
* Two 4 ns clock cycles release the reset synchroniser, then the reads take the edges at t0 and t0 + T.
* The address changes on the falling edge half a period ahead of its read, so every bit rises, then falls.

.param vsup = {speed == 1 ? vdd_fast : vdd}
.param T = {speed == 1 ? 10n : 20n}
.param tr = 50p
.param t0 = {7n + 0.5*T}
.param tstop = {t0 + 1.3*T}

.include ../../spice/kousa.spice

.option reltol=3e-4 klu rshunt=1e12

Vdd VDD 0 {speed == 1 ? vdd_fast : vdd}
Vdrv VDRV 0 {speed == 1 ? vdd_fast : vdd}

* stimulus
Vclk clk_s 0 PWL(0 0 1n 0 {1n+tr} {vsup} 3n {vsup} {3n+tr} 0 5n 0 {5n+tr} {vsup} 7n {vsup} {7n+tr} 0
+ {t0} 0 {t0+tr} {vsup} {t0+0.5*T} {vsup} {t0+0.5*T+tr} 0 {t0+T} 0 {t0+T+tr} {vsup})
Vrst rst_s 0 PWL(0 0 0.5n 0 {0.5n+tr} {vsup})
Vspeed speed_s 0 {speed*vsup}
Vaddr addr_s 0 PWL(0 0 7n 0 {7n+tr} {vsup} {t0+0.5*T} {vsup} {t0+0.5*T+tr} 0)

* every pin driven by a kit buffer
Xb_clk CLK clk_s VDRV 0 sg13g2_buf_1
Xb_rst RST_N rst_s VDRV 0 sg13g2_buf_1
Xb_speed SPEED speed_s VDRV 0 sg13g2_buf_1
Xb_a0 A0 addr_s VDRV 0 sg13g2_buf_1
Xb_a1 A1 addr_s VDRV 0 sg13g2_buf_1
Xb_a2 A2 addr_s VDRV 0 sg13g2_buf_1
Xb_a3 A3 addr_s VDRV 0 sg13g2_buf_1

Xk CLK RST_N A0 A1 A2 A3 SPEED DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD 0 kousa

* 20 fF kit MIM on each output
Xl0 DOUT0 0 cap_cmim w=3.65u l=3.65u
Xl1 DOUT1 0 cap_cmim w=3.65u l=3.65u
Xl2 DOUT2 0 cap_cmim w=3.65u l=3.65u
Xl3 DOUT3 0 cap_cmim w=3.65u l=3.65u
Xl4 DOUT4 0 cap_cmim w=3.65u l=3.65u
Xl5 DOUT5 0 cap_cmim w=3.65u l=3.65u
Xl6 DOUT6 0 cap_cmim w=3.65u l=3.65u
Xl7 DOUT7 0 cap_cmim w=3.65u l=3.65u

.save v(VDD) v(CLK) v(xk.WLEN)
+ v(xk.WL0) v(xk.WL1) v(xk.WL2) v(xk.WL3) v(xk.WL4) v(xk.WL5) v(xk.WL6) v(xk.WL7)
+ v(xk.WL8) v(xk.WL9) v(xk.WL10) v(xk.WL11) v(xk.WL12) v(xk.WL13) v(xk.WL14) v(xk.WL15)
.tran 10p {tstop} 0 100p

.control
set num_threads=1
run
let supply = v(vdd)
let clk = v(clk)
let wlen = v(xk.wlen)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wl$n = v(xk.wl$n)
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt supply clk wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
.endc

.end
