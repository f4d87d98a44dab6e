# read bench with RST_N released a time ahead before the first falling CLK edge
s#^\.include \.\./spice/#.include ../../spice/#
/^Vrst rst_s 0 /c\
.param ahead = 100p\
Vrst rst_s 0 PWL(0 0 {T-ahead} 0 {T-ahead+tr} {vsup})
s#^\.save v(VDD) v(CLK) #.save v(RST_N) v(xk.RESET_N) v(VDD) v(CLK) #
/^run$/a\
\
* release at the pins and the edge RESET_N follows\
let half = vecmax(v(vdd)) / 2\
meas tran t_clk_fall when v(clk)=$&half fall=1\
meas tran t_rst when v(rst_n)=$&half rise=1\
meas tran t_reset_n when v(xk.reset_n)=$&half rise=1\
let ahead_at_pins_ps = (t_clk_fall - t_rst) * 1e12\
let reset_n_rise_ns = t_reset_n * 1e9\
echo "ahead_at_pins_ps = $&ahead_at_pins_ps"\
echo "reset_n_rise_ns = $&reset_n_rise_ns"
