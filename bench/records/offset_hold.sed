# offset bench with out_row holding a stored bit instead of reset: hold = 0 or 1 sets bit 0's latch
s#^\* out_row reset at the start.*#* out_row holds the bit that hold sets, with RST_N high throughout#
s#^Vrst rst_in 0 pwl(0 0 1n 0 1.05n {vdd})$#.param hold=0\
Vrst rst_in 0 {vdd}\
.ic v(xout.xol0.q)={hold*vdd} v(xout.xol0.qb)={(1-hold)*vdd}#
s#^\.save v(vdd) #.save v(xout.xol0.q) v(vdd) #
/^  meas tran decision find latch at=4.1n$/a\
  meas tran held find v(xout.xol0.q) at=2.5n
/^echo "last_latch_mv/a\
let held_v = held\
echo "held_v = $&held_v"
