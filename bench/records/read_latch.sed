# read bench that also prints the least level of the higher latch node after SAE_N rises
s#^\.include \.\./spice/#.include ../../spice/#
s#^\.save v(VDD) v(CLK) #.save v(xk.DL0) v(xk.DL1) v(xk.DL2) v(xk.DL3) v(xk.DL4) v(xk.DL5) v(xk.DL6) v(xk.DL7)\
+ v(xk.DLB0) v(xk.DLB1) v(xk.DLB2) v(xk.DLB3) v(xk.DLB4) v(xk.DLB5) v(xk.DLB6) v(xk.DLB7)\
+ v(VDD) v(CLK) #
/^run$/a\
\
* higher of DL and DLB, least over the eight bits, from the first SAE_N rise on\
* Points with SAE_N low or WLEN high are lifted by 10 V, so the minimum sees only the stretch\
* from each SAE_N rise to the next wordline.\
let half = vecmax(v(vdd)) / 2\
let least_high = 0 * v(vdd) + 10\
foreach n 0 1 2 3 4 5 6 7\
  let node = v(xk.dl$n)\
  let other = v(xk.dlb$n)\
  let high = node * (node ge other) + other * (node lt other)\
  let least_high = high * (high lt least_high) + least_high * (high ge least_high)\
end\
let idle_high = least_high + 10 * (v(xk.sae_n) lt half) + 10 * (v(xk.wlen) gt half)\
meas tran t_first_restore when v(xk.sae_n)=$&half rise=1\
meas tran latch_least min idle_high from=$&t_first_restore\
meas tran t_latch_least min_at idle_high from=$&t_first_restore\
let latch_least_mv = latch_least * 1000\
let latch_least_at_ns = t_latch_least * 1e9\
echo "latch_least_mv = $&latch_least_mv"\
echo "latch_least_at_ns = $&latch_least_at_ns"
