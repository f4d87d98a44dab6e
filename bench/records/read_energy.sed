# read bench with an ammeter on each block's supply, for the energy of a read split by block
s#^\.include \.\./spice/kousa\.spice$#.include ../../spice/kousa.spice\
.include kousa_blocks.spice#
/^Vdd VDD 0 /a\
Vi_ctrl VDD VDD_CTRL 0\
Vi_dec VDD VDD_DEC 0\
Vi_arr VDD VDD_ARR 0\
Vi_rt VDD VDD_RT 0\
Vi_sa VDD VDD_SA 0\
Vi_out VDD VDD_OUT 0
s#^\(Xk CLK .* DOUT7\) VDD 0 kousa$#\1 VDD_CTRL VDD_DEC VDD_ARR VDD_RT VDD_SA VDD_OUT 0 kousa_blocks#
s#^\.save v(VDD) v(CLK) #.save i(Vi_ctrl) i(Vi_dec) i(Vi_arr) i(Vi_rt) i(Vi_sa) i(Vi_out)\
+ v(VDD) v(CLK) #
/^run$/a\
\
* energy of each block over the 16 in-order reads, from the CLK edge of read 0 to that of read 16,\
* as the post takes the total\
let half = vecmax(v(vdd)) / 2\
meas tran t_first when v(clk)=$&half rise=3\
meas tran t_last when v(clk)=$&half rise=19\
foreach block ctrl dec arr rt sa out\
  meas tran q_$block integ i(vi_$block) from=$&t_first to=$&t_last\
end\
let scale = vecmax(v(vdd)) / 16 * 1e12\
let rom_ctrl_pj = q_ctrl * scale\
let row_decoder_pj = q_dec * scale\
let rom_array_pj = q_arr * scale\
let replica_timing_pj = q_rt * scale\
let sa_row_pj = q_sa * scale\
let out_row_pj = q_out * scale\
let blocks_pj = rom_ctrl_pj + row_decoder_pj + rom_array_pj + replica_timing_pj + sa_row_pj + out_row_pj\
echo "rom_ctrl_pj = $&rom_ctrl_pj"\
echo "row_decoder_pj = $&row_decoder_pj"\
echo "rom_array_pj = $&rom_array_pj"\
echo "replica_timing_pj = $&replica_timing_pj"\
echo "sa_row_pj = $&sa_row_pj"\
echo "out_row_pj = $&out_row_pj"\
echo "blocks_pj = $&blocks_pj"
