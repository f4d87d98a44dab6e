* kousa standby: one read of word 5 in fast mode, then the clock stopped

.param T = 10n
.param tr = 50p

.include ../spice/kousa.spice

* A relative tolerance of 3e-4 with KLU runs the read 1.6 times faster than 1e-4. At ss_cold in
* fast mode it moved CLK to WLEN by 2.6% and the access by 1.5%. 1e-3 moved them by 9% and 5%.
.option reltol=3e-4 klu

Vdd VDD 0 {vdd}
Vdrv VDRV 0 {vdd}

* three rising edges: two while the synchroniser releases, then the read; CLK then stays low
Vclk clk_s 0 PWL(0 0 {0.5*T} 0 {0.5*T+tr} {vdd} {T} {vdd} {T+tr} 0 {1.5*T} 0 {1.5*T+tr} {vdd}
+ {2*T} {vdd} {2*T+tr} 0 {2.5*T} 0 {2.5*T+tr} {vdd} {3*T} {vdd} {3*T+tr} 0)
Vrst rst_s 0 PWL(0 0 {0.2*T} 0 {0.2*T+tr} {vdd})
Vspeed speed_s 0 {vdd}
Va0 a0_s 0 {vdd}
Va1 a1_s 0 0
Va2 a2_s 0 {vdd}
Va3 a3_s 0 0

Xb_clk CLK clk_s VDRV 0 sg13g2_buf_1
Xb_rst RST_N rst_s VDRV 0 sg13g2_buf_1
Xb_speed SPEED speed_s VDRV 0 sg13g2_buf_1
Xb_a0 A0 a0_s VDRV 0 sg13g2_buf_1
Xb_a1 A1 a1_s VDRV 0 sg13g2_buf_1
Xb_a2 A2 a2_s VDRV 0 sg13g2_buf_1
Xb_a3 A3 a3_s VDRV 0 sg13g2_buf_1

Xk CLK RST_N A0 A1 A2 A3 SPEED DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD 0 kousa

Xl0 DOUT0 0 cap_cmim w=3.65u l=3.65u
Xl1 DOUT1 0 cap_cmim w=3.65u l=3.65u
Xl2 DOUT2 0 cap_cmim w=3.65u l=3.65u
Xl3 DOUT3 0 cap_cmim w=3.65u l=3.65u
Xl4 DOUT4 0 cap_cmim w=3.65u l=3.65u
Xl5 DOUT5 0 cap_cmim w=3.65u l=3.65u
Xl6 DOUT6 0 cap_cmim w=3.65u l=3.65u
Xl7 DOUT7 0 cap_cmim w=3.65u l=3.65u

.save i(Vdd) v(VDD) v(DOUT0) v(DOUT1)

* The idle tail runs with steps up to 5 ns; the read itself is resolved by the error control.
.tran 10p 1.1u 0 5n

.control
set num_threads=1
run
meas tran idle_avg avg i(vdd) from=1u to=1.1u
meas tran dout0_end find v(dout0) at=1.1u
meas tran dout1_end find v(dout1) at=1.1u
let leakage_ua = -idle_avg*1e6
* word 5 is 0xAA: DOUT0 low, DOUT1 high
let half = v(vdd)[0]/2
let word_held = (dout0_end lt half) * (dout1_end gt half)
echo "leakage_ua = $&leakage_ua"
echo "word_held = $&word_held"
.endc

.end
