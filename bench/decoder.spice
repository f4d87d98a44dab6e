kousa row decoder and array block bench

.param speed=0
.param vsup={speed == 1 ? vdd_fast : vdd}
.param tper=10n tedge=50p
.param tpch_off=1n twl_on=1.5n twl_off=5.5n tpch_on=6n

vdd vdd 0 {speed == 1 ? vdd_fast : vdd}
vss vss 0 0

* words 5, 10, 3: every address bit toggles, and ADDR[3:2] changes at each step
.param t1={tper} t1e={tper+tedge} t2={2*tper} t2e={2*tper+tedge}
va0 a0 0 pwl(0 {vsup} {t1} {vsup} {t1e} 0 {t2} 0 {t2e} {vsup})
va1 a1 0 pwl(0 0 {t1} 0 {t1e} {vsup})
va2 a2 0 pwl(0 {vsup} {t1} {vsup} {t1e} 0)
va3 a3 0 pwl(0 0 {t1} 0 {t1e} {vsup} {t2} {vsup} {t2e} 0)
van0 an0 0 pwl(0 0 {t1} 0 {t1e} {vsup} {t2} {vsup} {t2e} 0)
van1 an1 0 pwl(0 {vsup} {t1} {vsup} {t1e} 0)
van2 an2 0 pwl(0 0 {t1} 0 {t1e} {vsup})
van3 an3 0 pwl(0 {vsup} {t1} {vsup} {t1e} 0 {t2} 0 {t2e} {vsup})

* one read per period: precharge off, wordline window, precharge on
vpch pch 0 pulse(0 {vsup} {tpch_off} {tedge} {tedge} {tpch_on-tpch_off} {tper})
vwlen wlen 0 pulse(0 {vsup} {twl_on} {tedge} {tedge} {twl_off-twl_on} {tper})

* input buffers
xba0 addr0 a0 vdd vss sg13g2_buf_1
xba1 addr1 a1 vdd vss sg13g2_buf_1
xba2 addr2 a2 vdd vss sg13g2_buf_1
xba3 addr3 a3 vdd vss sg13g2_buf_1
xbn0 addr_n0 an0 vdd vss sg13g2_buf_1
xbn1 addr_n1 an1 vdd vss sg13g2_buf_1
xbn2 addr_n2 an2 vdd vss sg13g2_buf_1
xbn3 addr_n3 an3 vdd vss sg13g2_buf_1
xbwlen wlen_b wlen vdd vss sg13g2_buf_1
xbpch pch_n pch vdd vss sg13g2_buf_1

xdec addr0 addr1 addr2 addr3 addr_n0 addr_n1 addr_n2 addr_n3 wlen_b
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd vss rom_array

* amplifier input behind the open pass-gates
xcin0 bl0 vss cparasitic C=10f
xcin1 bl1 vss cparasitic C=10f
xcin2 bl2 vss cparasitic C=10f
xcin3 bl3 vss cparasitic C=10f
xcin4 bl4 vss cparasitic C=10f
xcin5 bl5 vss cparasitic C=10f
xcin6 bl6 vss cparasitic C=10f
xcin7 bl7 vss cparasitic C=10f
xcinb0 blb0 vss cparasitic C=10f
xcinb1 blb1 vss cparasitic C=10f
xcinb2 blb2 vss cparasitic C=10f
xcinb3 blb3 vss cparasitic C=10f
xcinb4 blb4 vss cparasitic C=10f
xcinb5 blb5 vss cparasitic C=10f
xcinb6 blb6 vss cparasitic C=10f
xcinb7 blb7 vss cparasitic C=10f

.save v(vdd) v(wlen_b) v(pch_n) v(bl0) v(blb0)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.option method=gear reltol=1e-4
.tran 10p 30n 0 20p

.control
set num_threads=1
run
let v = v(vdd)[0]
let half = 0.5*v
let quarter = 0.25*v
let tper = 10e-9

* selected row and bit 0 of each period, from the row map (word w on row w) and the image
compose rows values 5 10 3
compose bits values 0 1 0

* wordlines: the addressed one above VDD/2, every other below VDD/4
let wrong = 0
let wrongbits = 0
let glitch = 0
let delay = 0
let k = 0
while k lt 3
  let tfrom = k*tper
  let tto = tfrom + tper
  let sel = rows[k]
  let r = 0
  while r lt 16
    meas tran peak max v(wl$&r) from=$&tfrom to=$&tto
    if r eq sel
      let selpeak = peak
      if peak lt half
        let wrong = wrong + 1
      end
    else
      if peak gt quarter
        let wrong = wrong + 1
      end
      if peak gt glitch
        let glitch = peak
      end
    end
    let r = r + 1
  end
  let tsample = tfrom + 5e-9
  meas tran vbl find v(bl0) at=$&tsample
  meas tran vblb find v(blb0) at=$&tsample
  let one = vbl gt vblb
  if one ne bits[k]
    let wrongbits = wrongbits + 1
  end
  if selpeak gt half
    meas tran ton when v(wlen_b)=$&half rise=1 from=$&tfrom
    meas tran tsel when v(wl$&sel)=$&half rise=1 from=$&tfrom
    let d = tsel - ton
    if d gt delay
      let delay = d
    end
  end
  let k = k + 1
end

* bitline slew of word 5 (0xAA clears bit 0, so BL0 falls), from 50 to 150 mV below VDD
let vt1 = v - 0.05
let vt2 = v - 0.15
meas tran tb1 when v(bl0)=$&vt1 fall=1
meas tran tb2 when v(bl0)=$&vt2 fall=1
let slew = 0.1/(tb2 - tb1)*1e-6

* restore after the first read, to 98% of VDD on the lower line of the pair
let lowline = (v(bl0) + v(blb0) - abs(v(bl0) - v(blb0)))/2
let vrest = 0.98*v
let tpch = 6e-9
meas tran tpchon when v(pch_n)=$&half fall=1 from=$&tpch
meas tran trest when lowline=$&vrest rise=1 from=$&tpchon
let restore = trest - tpchon
meas tran bl0min min v(bl0) from=$&tpch to=$&tpchon

let wlen_to_wl_ns = delay*1e9
let wl_glitch_max_mv = glitch*1e3
let slew_mv_per_ns = slew
let precharge_restore_ns = restore*1e9
let bl_before_restore_mv = bl0min*1e3
let wrong_wordlines = wrong
let wrong_bit0 = wrongbits
print wlen_to_wl_ns wl_glitch_max_mv slew_mv_per_ns precharge_restore_ns bl_before_restore_mv wrong_wordlines wrong_bit0
.endc
.end
