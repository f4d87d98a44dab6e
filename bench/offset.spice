* offset: input offset of one amplifier of sa_row, seven-step bisection

.param input=0

Vdd vdd 0 {vdd}

* bitline levels; the higher line sits at VDD and the other is the input below it
Vbl_level bl_level 0 {input < 0 ? vdd+input : vdd}
Vblb_level blb_level 0 {input > 0 ? vdd-input : vdd}

* stimulus through kit buffers
Vpch pch_in 0 pwl(0 0 2.1n 0 2.15n {vdd})
Vsae sae_in 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0)
Xbpch pch_n pch_in vdd 0 sg13g2_buf_1
* out_row reset at the start, so its input load does not hang on an arbitrary stored state
Vrst rst_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xbrst rst_n rst_in vdd 0 sg13g2_buf_1
Xbsae sae_n sae_in vdd 0 sg13g2_buf_2

* Bit 0 is charged to the two levels and floats from 2.1 ns. Small switches keep their
* mismatch out of the input.
XPbl bl pch_n bl_level vdd sg13_lv_pmos w=0.5u l=0.13u
XPblb blb pch_n blb_level vdd sg13_lv_pmos w=0.5u l=0.13u
XCbl bl 0 cparasitic C=8f
XCblb blb 0 cparasitic C=8f

* bits 1 to 7 idle on precharged lines
Xrow bl vdd vdd vdd vdd vdd vdd vdd blb vdd vdd vdd vdd vdd vdd vdd sae_n
+ dl dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7 vdd 0 sa_row

* out_latch inputs as the load of bit 0
Xout dl vdd vdd vdd vdd vdd vdd vdd dlb vdd vdd vdd vdd vdd vdd vdd rst_n dout nc1 nc2 nc3 nc4 nc5 nc6 nc7 vdd 0 out_row

.save v(vdd) v(bl) v(blb) v(dl) v(dlb) v(sae_n)
.option method=gear reltol=1e-4

.control
set num_threads=1
op
let supply = v(vdd)
set vdd_value = "$&supply"

* Bisection over +-64 mV in seven steps leaves a 1 mV bracket. A run that reads BL higher
* moves the upper bound down. The levels are set by alter, so the netlist is parsed once, and
* the 50 ps largest step gave the offsets of a 10 ps step within 0.01 mV.
set low = -0.064
set high = 0.064
set split_low = 9
set split_high = 9
repeat 7
  let middle = ($low + $high) / 2
  set middle_value = "$&middle"
  let bl_value = $vdd_value + middle * (middle lt 0)
  let blb_value = $vdd_value - middle * (middle gt 0)
  alter Vbl_level dc = $&bl_value
  alter Vblb_level dc = $&blb_value
  tran 10p 4.2n 0 50p
  meas tran t_sae when v(sae_n)=$vdd_value/2 fall=1
  let split = v(bl) - v(blb)
  meas tran split_at_sae find split at=t_sae
  let latch = v(dl) - v(dlb)
  meas tran decision find latch at=4.1n
  set split_value = "$&split_at_sae"
  if decision gt 0
    set high = $middle_value
    set split_high = $split_value
  else
    set low = $middle_value
    set split_low = $split_value
  end
end

* offset from the last bracket of measured inputs; 9 marks a side never reached
if $split_low gt 8
  let offset = $split_high
else
  if $split_high gt 8
    let offset = $split_low
  else
    let offset = ($split_low + $split_high) / 2
  end
end
let offset_mv = offset * 1000
let resolved_mv = abs(decision) * 1000
echo "offset_mv = $&offset_mv"
echo "last_latch_mv = $&resolved_mv"
.endc
.end
