# sa_row: eight sense amplifiers in Magic, written to build/layout/sa_row.gds

# Device sizes in um, as in the sense_amp schematic
set pass    {w 2.0  l 0.25} ;# MP1, MP2: pass-gates, 0.5 um2 each for low mismatch
set latch_p {w 0.85 l 0.3}  ;# MP3A/B, MP4A/B: latch PMOS halves
set latch_n {w 1.7  l 0.3}  ;# MN2A/B, MN3A/B: latch NMOS halves, 1 um2 per side
set tail    {w 5.0  l 0.13} ;# MN1: tail, two halves of two fingers, room up to 6 um
set inv1_p  {w 6.0  l 0.13} ;# MPI1: wide, for one fast ENSAI edge
set inv1_n  {w 1.0  l 0.13} ;# MNI1: holds ENSAI low while SAE_N is high
set inv2_p  {w 0.3  l 0.13} ;# MPI2: small second inverter
set inv2_n  {w 0.3  l 0.13} ;# MNI2: fast, so MN6 lets go before MP5 charges ENSAII
set delay_p {w 0.7  l 0.13} ;# MP5: always-on delay to ENSAII, narrow for the order margin at ff and -40 C
set hold_n  {w 0.3  l 0.13} ;# MN6: holds ENSAII low while idle

# Floorplan
# The amplifiers sit at the pitch of one bit pair, 8 um: the latch rows need six 1.3 um
# slots (7.5 um) and keep clear of the next amplifier's. With the planned 4:1 column mux
# the same amplifier takes four pairs of 1 um columns, wide enough for the one-NMOS cell
# and its Metal2 bitline.
set pitch 8.0
set count 8
set finger_max 3.0  ;# tallest finger the tail and inverter rows are drawn for
set track 0.55      ;# Metal3 track pitch in the channels
set line 0.3        ;# Metal3 and Metal4 signal width
set rail 0.8        ;# supply rail width, Metal1 and Metal2
set row_left  -2.0
set row_right [expr {$count * $pitch + 2.0}]

set out_file build/layout/sa_row.gds

# Drawing helpers
source [file join [file dirname [info script]] paint.tcl]

proc vline {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    # short bars grow to the minimum metal area
    set short [expr {0.5 - ($x2 - $x1)}]
    if {$short > 0} {
        set x1 [expr {$x1 - $short / 2.0}]
        set x2 [expr {$x2 + $short / 2.0}]
    }
    rect $layer [expr {$x1 - 0.15}] [expr {$y - $half}] [expr {$x2 + 0.15}] [expr {$y + $half}]
}

# Place a kit device with its diffusion edge on the strip side at y and its centre at x.
# Gates face up or down, and the source and drain strips leave on the other side. The
# contact and gate positions come back in a dict, read from the generated cell's labels.
proc device {name type size fingers x y face} {
    set w [dict get $size w]
    set l [dict get $size l]
    set finger_w [grid [expr {$w / $fingers}]]
    set params [list w $finger_w l $l nf $fingers guard 0 viasrc 0 viadrn 0 viagate 0]
    if {$face eq "up"} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    if {$fingers > 1} {lappend params conn_gates 1}
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params

    set top $::top_cell
    set def [instance list celldef $name]
    load $def
    select top cell
    set bbox [box values]
    select area labels
    set found {}
    foreach text [setlabel text] place [setlabel box] {
        set point [lrange $place 0 1]
        if {![dict exists $found $text] || [lindex $point 0] < [lindex [dict get $found $text] 0]} {
            dict set found $text $point
        }
    }
    select clear
    load $top

    if {$fingers == 1} {
        set first [dict get $found D]
        set gate [dict get $found G]
        set step [expr {[lindex [dict get $found S] 0] - [lindex $first 0]}]
    } else {
        set first [dict get $found D0]
        set gate [dict get $found [expr {[dict exists $found G0] ? "G0" : "G"}]]
        set step [expr {2 * ([lindex $gate 0] - [lindex $first 0])}]
    }
    set centre [expr {[lindex $first 0] + $fingers * $step / 2.0}]
    set half [expr {max($finger_w, 0.3) / 2.0}]
    set contact_y [expr {$face eq "up" ? $y + $half : $y - $half}]
    set dx [expr {$x - $centre}]
    set dy [expr {$contact_y - [lindex $first 1]}]

    select cell $name
    move to [grid [expr {[lindex $bbox 0] + $dx}]]um [grid [expr {[lindex $bbox 1] + $dy}]]um
    select clear

    # Metal1 legs from each contact to a via beyond the device, away from the gate contacts
    set side [expr {$face eq "up" ? -1 : 1}]
    set strip_y [expr {$y + $side * 0.35}]
    set gate_y [expr {[lindex $gate 1] + $dy}]
    set gate_via_y [expr {$gate_y - $side * 0.35}]
    set contacts {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x_contact [grid [expr {[lindex $first 0] + $dx + $k * $step}]]
        lappend contacts $x_contact
        vline m1 $x_contact $contact_y $strip_y 0.26
        via 1 $x_contact $strip_y
    }
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [grid [expr {[lindex $gate 0] + $dx + $k * $step}]]
    }
    return [dict create contacts $contacts contact_y [grid $strip_y] \
        gates $gates gate_contact_y [grid $gate_y] gate_y [grid $gate_via_y]]
}

proc fingers {size least} {
    return [expr {max($least, int(ceil([dict get $size w] / $::finger_max - 1e-6)))}]
}

# Source and drain strips: even contacts go to the first target, odd ones to the second.
# A target is a y to end on with a via to Metal3, or "rail Y" to run into a rail's Metal2.
proc strips {dev even odd} {
    set k 0
    foreach x [dict get $dev contacts] {
        set target [expr {$k % 2 ? $odd : $even}]
        if {[lindex $target 0] eq "rail"} {
            vline m2 $x [dict get $dev contact_y] [lindex $target 1]
        } else {
            vline m2 $x [dict get $dev contact_y] $target
            via 2 $x $target
        }
        incr k
    }
}

# Metal2 of a latch strip or gate stub carried on past its via to the far track of its
# channel, ending as a via pad would, so that DL and DLB run equally deep and each
# crosses the other's bar.
proc carry {dev key index y} {
    set x [lindex [dict get $dev $key] $index]
    set start [dict get $dev [expr {$key eq "gates" ? "gate_y" : "contact_y"}]]
    set end [expr {$y > $start ? $y + 0.15 : $y - 0.15}]
    vline m2 $x $start $end
}

proc gate_leg {dev x} {
    vline m1 $x [dict get $dev gate_contact_y] [dict get $dev gate_y] 0.26
    via 1 $x [dict get $dev gate_y]
}

proc gate_stub {dev y {which 0}} {
    set x [lindex [dict get $dev gates] $which]
    gate_leg $dev $x
    vline m2 $x [dict get $dev gate_y] $y
    via 2 $x $y
    return $x
}

# A dummy ties gate, source and drain to the rail its strips run into. Its gate reaches
# the outer strip through Metal3 over the device.
proc dummy {dev rail_y outer reach} {
    set contacts [dict get $dev contacts]
    set x_out [lindex $contacts [expr {$outer eq "left" ? 0 : 1}]]
    foreach x $contacts {vline m2 $x [dict get $dev contact_y] $rail_y}
    set x_gate [lindex [dict get $dev gates] 0]
    gate_leg $dev $x_gate
    set y_stub [expr {[dict get $dev gate_y] + $reach}]
    vline m2 $x_gate [dict get $dev gate_y] $y_stub
    via 2 $x_gate $y_stub
    hline m3 $y_stub $x_gate $x_out
    vline m3 $x_out $y_stub [dict get $dev contact_y] $::line
    via 2 $x_out [dict get $dev contact_y]
}

# Supply rail with its tap row under it
proc supply_rail {y tap} {
    global row_left row_right rail
    set half [expr {$rail / 2.0}]
    rect m1 $row_left [expr {$y - $half}] $row_right [expr {$y + $half}]
    rect m2 $row_left [expr {$y - $half}] $row_right [expr {$y + $half}]
    rect via1 [expr {$row_left + 0.2}] [expr {$y - 0.1}] [expr {$row_right - 0.2}] [expr {$y + 0.1}]
    if {$tap eq "ptap"} {
        rect psd [expr {$row_left + 0.4}] [expr {$y - 0.15}] [expr {$row_right - 0.4}] [expr {$y + 0.15}]
        rect psc [expr {$row_left + 0.5}] [expr {$y - 0.08}] [expr {$row_right - 0.5}] [expr {$y + 0.08}]
    } else {
        rect nsd [expr {$row_left + 0.4}] [expr {$y - 0.15}] [expr {$row_right - 0.4}] [expr {$y + 0.15}]
        rect nsc [expr {$row_left + 0.5}] [expr {$y - 0.08}] [expr {$row_right - 0.5}] [expr {$y + 0.08}]
    }
}

proc rail_stack {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# Rows and channels, from the bottom up. Each channel is a list of Metal3 track heights.
proc tracks {start n} {
    set list {}
    for {set k 0} {$k < $n} {incr k} {lappend list [grid [expr {$start + $k * $::track}]]}
    return $list
}

# A channel whose tracks are named in order from the bottom up. Each name becomes the
# global PREFIX_NAME, and PREFIX_first and PREFIX_last hold the outer tracks.
proc channel {prefix start names} {
    set y $start
    foreach name $names {
        if {$name ne "gap"} {
            upvar #0 ${prefix}_$name slot
            set slot [grid $y]
        }
        set y [expr {$y + $::track}]
    }
    upvar #0 ${prefix}_first first ${prefix}_last last
    set first [grid $start]
    set last [grid [expr {$y - $::track}]]
    return $last
}

set top_cell sa_row
load $top_cell
box values 0 0 0 0

# Latch channels, bottom up: d under the NMOS row, c between it and the middle VDD rail,
# b between that rail and the PMOS row, a between the PMOS row and the pass-gates. A bar
# takes on the coupling of whatever it lies next to (a rail, a row of gates, the pass-gate
# pads), so the orders were picked from the extraction to share that out between DL and
# DLB. Channel a keeps a spare track under the pass-gate pads, because the bar next to
# them took on more of ENSAII and the bitlines than the other node. Trims then even out
# what is left.
set order_d {dl gap dlb gap vs}
set order_c {dlb gap dl}
set order_b {dlb gap dl}
set order_a {dlb gap dl gap pass}

# Trims in um: how far each latch bar runs past the strips or gates it joins, at both ends.
# The DL bar of channel a ends just past the latch columns, short of the pass-gates above
# it, so that ENSAII and the bitlines reach DL no more than DLB. The DLB bar of channel c
# runs on towards the dummies' VSS, the DL bar of channel b towards the outer VDD strips,
# and the inner VS bar past its strips towards DLB's.
set bar_trim {d_dl 0 d_dlb 0 c_dl 0 c_dlb 0.3 b_dl 0.3 b_dlb 0 a_dl -0.7 a_dlb 0}
set vs_trim 0.15

# Heights: a row of devices leaves 0.75 um to the first track on its strip side and 1.1 um
# beyond its widest finger on its gate side; a track keeps 0.85 um from a rail's centre.
# DL and DLB bars never lie on neighbouring tracks (the gaps). That takes about 1.8 fF off
# their mutual capacitance, which counts twice in the latch's differential load, but the
# strips, stubs and columns, where the two nodes run side by side or cross, still give
# 4.4 fF, over 40% of each node's wiring.
#   enable tail: VDD rail, MPI1, SAE_N line, MNI1 and MN1, VSS rail
#   latch: NMOS row, VDD rail, PMOS row, pass-gates
#   enable head: MP5 and MPI2, VDD rail, MN6 and MNI2, VSS rail
set y_vdd_low 0.6
lassign [tracks [expr {$y_vdd_low + 0.85}] 1] g_ensai
set y_inv_p [expr {$g_ensai + 0.75}]
lassign [tracks [expr {$y_inv_p + $finger_max + 1.1}] 2] f_sae f_ensai
set y_inv_n [expr {$f_ensai + 1.1 + $finger_max}]
lassign [tracks [expr {$y_inv_n + 0.75}] 2] e_ensai e_vs
set y_vss [grid [expr {$e_vs + 0.85}]]
set y_latch_n [expr {[channel d [expr {$y_vss + 0.85}] $order_d] + 0.75}]
set y_vdd_mid [grid [expr {[channel c [expr {$y_latch_n + [dict get $latch_n w] + 1.1}] $order_c] + 0.85}]]
set y_latch_p [expr {[channel b [expr {$y_vdd_mid + 0.85}] $order_b] + 0.75}]
set y_pass [expr {[channel a [expr {$y_latch_p + [dict get $latch_p w] + 1.1}] $order_a] + 0.75}]
set head_w [expr {max([dict get $delay_p w], [dict get $inv2_p w])}]
lassign [tracks [expr {$y_pass + [dict get $pass w] + 1.1}] 3] p_ensaii p_vss p_ensai
set y_head_p [expr {$p_ensai + 1.1 + $head_w}]
lassign [tracks [expr {$y_head_p + 0.75}] 3] q_ensai q_ensaii q_ensaib
set y_vdd_high [grid [expr {$q_ensaib + 0.85}]]
lassign [tracks [expr {$y_vdd_high + 0.85}] 2] s_ensaib s_ensai
set head_n [expr {max([dict get $hold_n w], [dict get $inv2_n w])}]
set y_head_n [expr {$s_ensai + 1.1 + $head_n}]
lassign [tracks [expr {$y_head_n + 0.75}] 2] r_ensaii r_ensaib
set y_vss_high [grid [expr {$r_ensaib + 0.85}]]
set y_top [grid [expr {$y_vss_high + 0.6}]]

# Metal4 columns, relative to the amplifier centre. Every net that moves while the latch
# decides has its columns mirrored about the centre or runs on the centre line, so DL and
# DLB, and BL and BLB, see the same coupling.
array set column {
    dl -1.2  dlb 1.2  bl -2.0  blb 2.0  pass 1.515  vs 2.6  ensai 3.4
    ensaii 0.0  head_ensai -0.6  head_ensaib 0.6  head_vss 1.2
}

# Six slots of 1.3 um: a dummy, the halves A B B A, a dummy
proc abba_row {prefix type size xc y names} {
    set row {}
    set k 0
    foreach name $names {
        lappend row [device ${prefix}_$name $type $size 1 [expr {$xc + ($k - 2.5) * 1.3}] $y up]
        incr k
    }
    return $row
}

proc amplifier {index} {
    global pitch line column vs_trim bar_trim y_top y_vss y_vss_high y_vdd_low y_vdd_mid y_vdd_high
    global y_inv_p y_inv_n y_latch_n y_latch_p y_pass y_head_p y_head_n
    global pass latch_p latch_n tail inv1_p inv1_n inv2_p inv2_n delay_p hold_n
    global g_ensai f_sae f_ensai e_ensai e_vs d_dl d_vs d_dlb c_dlb c_dl b_dlb b_dl
    global d_first c_last b_first
    global a_dl a_dlb a_pass p_ensaii p_vss p_ensai q_ensai q_ensaii q_ensaib
    global s_ensaib s_ensai r_ensaii r_ensaib
    set xc [expr {$index * $pitch + $pitch / 2.0}]
    set name a$index
    foreach {net offset} [array get column] {set x($net) [expr {$xc + $offset}]}
    set x(ensai_left) [expr {$xc - $column(ensai)}]
    set x(ensai_right) [expr {$xc + $column(ensai)}]
    set x(vs_left) [expr {$xc - $column(vs)}]
    set x(vs) $xc
    set x(vs_right) [expr {$xc + $column(vs)}]
    set x(head_vss_left) [expr {$xc - $column(head_vss)}]
    set x(head_vss_right) [expr {$xc + $column(head_vss)}]

    # First inverter on the centre line, and the tail in two mirrored halves, so that the
    # enable edges reach DL and DLB alike. MPI1 keeps an even number of fingers for that.
    set count_p [fingers $inv1_p 2]
    set mpi1 [device ${name}_MPI1 sg13_lv_pmos $inv1_p [expr {$count_p + $count_p % 2}] $xc $y_inv_p up]
    strips $mpi1 [list rail $y_vdd_low] $g_ensai
    gate_stub $mpi1 $f_sae 0
    gate_stub $mpi1 $f_sae end
    hline m3 $g_ensai $x(ensai_left) $x(ensai_right)

    set mni1 [device ${name}_MNI1 sg13_lv_nmos $inv1_n 2 $xc $y_inv_n down]
    set half [dict create w [expr {[dict get $tail w] / 2.0}] l [dict get $tail l]]
    set mn1a [device ${name}_MN1A sg13_lv_nmos $half 2 [expr {$xc - 2.0}] $y_inv_n down]
    set mn1b [device ${name}_MN1B sg13_lv_nmos $half 2 [expr {$xc + 2.0}] $y_inv_n down]
    strips $mni1 [list rail $y_vss] $e_ensai
    strips $mn1a [list rail $y_vss] $e_vs
    strips $mn1b [list rail $y_vss] $e_vs
    gate_stub $mni1 $f_sae 0
    gate_stub $mni1 $f_sae end
    gate_stub $mn1a $f_ensai end
    gate_stub $mn1b $f_ensai 0
    hline m3 $e_ensai $x(ensai_left) $x(ensai_right)
    hline m3 $e_vs $x(vs_left) $x(vs_right)
    hline m3 $f_ensai $x(ensai_left) $x(ensai_right)

    # latch NMOS, ABBA with dummies: MN2A MN3A MN3B MN2B
    lassign [abba_row $name sg13_lv_nmos $latch_n $xc $y_latch_n {DN0 MN2A MN3A MN3B MN2B DN1}] \
        dn0 mn2a mn3a mn3b mn2b dn1
    strips $mn2a $d_vs $d_dl
    strips $mn3a $d_dlb $d_vs
    strips $mn3b $d_vs $d_dlb
    strips $mn2b $d_dl $d_vs
    foreach dev [list $mn2a $mn2b] {gate_stub $dev $c_dlb}
    foreach dev [list $mn3a $mn3b] {gate_stub $dev $c_dl}
    dummy $dn0 $y_vss left 0.6
    dummy $dn1 $y_vss right 0.6

    # latch PMOS, same order: MP3A MP4A MP4B MP3B
    lassign [abba_row $name sg13_lv_pmos $latch_p $xc $y_latch_p {DP0 MP3A MP4A MP4B MP3B DP1}] \
        dp0 mp3a mp4a mp4b mp3b dp1
    strips $mp3a [list rail $y_vdd_mid] $b_dl
    strips $mp4a $b_dlb [list rail $y_vdd_mid]
    strips $mp4b [list rail $y_vdd_mid] $b_dlb
    strips $mp3b $b_dl [list rail $y_vdd_mid]
    foreach dev [list $mp3a $mp3b] {gate_stub $dev $a_dlb}
    foreach dev [list $mp4a $mp4b] {gate_stub $dev $a_dl}
    dummy $dp0 $y_vdd_mid left 0.6
    dummy $dp1 $y_vdd_mid right 0.6

    # Latch bars. The contacts read VS DL | DLB VS | VS DLB | DL VS (VDD for VS in the
    # PMOS row), so DL and DLB each have one supply and one latch neighbour. DLB's contacts
    # lie inside DL's, and its bars are drawn as long as DL's before the trims.
    set latch_left [lindex [dict get $mn2a contacts] end]
    set latch_right [lindex [dict get $mn2b contacts] 0]
    set gate_left [lindex [dict get $mn2a gates] 0]
    set gate_right [lindex [dict get $mn2b gates] 0]
    foreach {dev k} [list $mn2a 1 $mn3a 0 $mn3b 1 $mn2b 0] {carry $dev contacts $k $d_first}
    foreach {dev k} [list $mp3a 1 $mp4a 0 $mp4b 1 $mp3b 0] {carry $dev contacts $k $b_first}
    foreach dev [list $mn2a $mn3a $mn3b $mn2b] {carry $dev gates 0 $c_last}
    # The PMOS gate stubs stop at their own bar. Carried on to the upper bar of channel a,
    # DLB's outer stubs coupled to the next amplifiers' DLB and to VDD.
    foreach {bar net span} {d_dl dl strips d_dlb dlb strips c_dl dl gates c_dlb dlb gates
            b_dl dl strips b_dlb dlb strips a_dl dl gates a_dlb dlb gates} {
        set trim [dict get $bar_trim $bar]
        if {$span eq "strips"} {
            set left [expr {$latch_left - $trim}]
            set right [expr {$latch_right + $trim}]
        } else {
            set left [expr {$gate_left - $trim}]
            set right [expr {$gate_right + $trim}]
        }
        if {$x($net) < $left || $x($net) > $right} {error "bar $bar is trimmed short of its column"}
        hline m3 [set ::$bar] $left $right
    }

    # VS leaves the NMOS row on short Metal3: the inner strips meet over the centre line
    # and drop on a centre column, and each outer strip steps out to its own column.
    # No VS bar then runs beside a latch bar, and VS crosses each one once, on the centre.
    set vs_inner_left [lindex [dict get $mn3a contacts] 1]
    set vs_inner_right [lindex [dict get $mn3b contacts] 0]
    hline m3 $d_vs [expr {$vs_inner_left - $vs_trim}] [expr {$vs_inner_right + $vs_trim}]
    rect m3 [expr {$x(vs_left) - 0.15}] [expr {$d_vs - 0.15}] \
        [expr {[lindex [dict get $mn2a contacts] 0] + 0.15}] [expr {$d_vs + 0.15}]
    rect m3 [expr {[lindex [dict get $mn2b contacts] 1] - 0.15}] [expr {$d_vs - 0.15}] \
        [expr {$x(vs_right) + 0.15}] [expr {$d_vs + 0.15}]

    # Pass-gates, mirrored about the centre with BL outside. Each inner contact sits right
    # over its latch column, so DL and DLB drop straight down and BL steps out on a short pad.
    set mp1 [device ${name}_MP1 sg13_lv_pmos $pass 1 [expr {$xc - $column(pass)}] $y_pass up]
    set mp2 [device ${name}_MP2 sg13_lv_pmos $pass 1 [expr {$xc + $column(pass)}] $y_pass up]
    foreach dev [list $mp1 $mp2] net {dl dlb} inner {end 0} {
        if {abs([lindex [dict get $dev contacts] $inner] - $x($net)) > 0.001} {
            error "pass-gate contact is off the $net column"
        }
    }
    strips $mp1 $a_pass $a_pass
    strips $mp2 $a_pass $a_pass
    gate_stub $mp1 $p_ensaii
    gate_stub $mp2 $p_ensaii
    # The DL and DLB via pads reach in towards the centre, and the BL pads 0.05 um past
    # their columns, for Metal3 area.
    rect m3 [expr {$x(dl) - 0.15}] [expr {$a_pass - 0.15}] [expr {$x(dl) + 0.35}] [expr {$a_pass + 0.15}]
    rect m3 [expr {$x(dlb) - 0.35}] [expr {$a_pass - 0.15}] [expr {$x(dlb) + 0.15}] [expr {$a_pass + 0.15}]
    set bl_contact [lindex [dict get $mp1 contacts] 0]
    set blb_contact [lindex [dict get $mp2 contacts] end]
    rect m3 [expr {$x(bl) - 0.2}] [expr {$a_pass - 0.15}] [expr {$bl_contact + 0.15}] [expr {$a_pass + 0.15}]
    rect m3 [expr {$blb_contact - 0.15}] [expr {$a_pass - 0.15}] [expr {$x(blb) + 0.2}] [expr {$a_pass + 0.15}]
    hline m3 $p_ensaii [lindex [dict get $mp1 gates] 0] [lindex [dict get $mp2 gates] 0]

    # enable head: MP5 and MPI2 under the top VDD rail, MN6 and MNI2 under the top VSS rail
    set mp5  [device ${name}_MP5 sg13_lv_pmos $delay_p [fingers $delay_p 1] [expr {$xc - 0.9}] $y_head_p down]
    set mpi2 [device ${name}_MPI2 sg13_lv_pmos $inv2_p 1 [expr {$xc + 0.9}] $y_head_p down]
    strips $mp5 $q_ensai $q_ensaii
    strips $mpi2 $q_ensaib [list rail $y_vdd_high]
    gate_stub $mp5 $p_vss
    gate_stub $mpi2 $p_ensai
    hline m3 $q_ensai [lindex [dict get $mp5 contacts] 0] $x(head_ensai)
    hline m3 $q_ensaii [lindex [dict get $mp5 contacts] end] $x(ensaii)
    hline m3 $q_ensaib [lindex [dict get $mpi2 contacts] 0] $x(head_ensaib)
    hline m3 $p_vss $x(head_vss_left) $x(head_vss_right)
    hline m3 $p_ensai $x(ensai_left) $x(ensai_right)

    set mn6  [device ${name}_MN6 sg13_lv_nmos $hold_n 1 [expr {$xc - 0.9}] $y_head_n down]
    set mni2 [device ${name}_MNI2 sg13_lv_nmos $inv2_n 1 [expr {$xc + 0.9}] $y_head_n down]
    strips $mn6 $r_ensaii [list rail $y_vss_high]
    strips $mni2 $r_ensaib [list rail $y_vss_high]
    gate_stub $mn6 $s_ensaib
    gate_stub $mni2 $s_ensai
    hline m3 $r_ensaii [lindex [dict get $mn6 contacts] 0] $x(ensaii)
    hline m3 $r_ensaib [lindex [dict get $mni2 contacts] 0] $x(head_ensaib)
    hline m3 $s_ensaib [lindex [dict get $mn6 gates] 0] $x(head_ensaib)
    hline m3 $s_ensai [lindex [dict get $mni2 gates] 0] $x(head_ensai)

    # Metal4 columns and their vias
    vline m4 $x(dl) 0 $a_pass $line
    vline m4 $x(dlb) 0 $a_pass $line
    foreach y [list $a_pass $a_dl $b_dl $c_dl $d_dl] {via 3 $x(dl) $y}
    foreach y [list $a_pass $a_dlb $b_dlb $c_dlb $d_dlb] {via 3 $x(dlb) $y}
    foreach net {bl blb} {
        vline m4 $x($net) $a_pass $y_top $line
        via 3 $x($net) $a_pass
    }
    foreach net {vs_left vs vs_right} {
        vline m4 $x($net) $e_vs $d_vs $line
        via 3 $x($net) $e_vs
        via 3 $x($net) $d_vs
    }
    vline m4 $x(ensai_left) $g_ensai $p_ensai $line
    foreach y [list $g_ensai $e_ensai $f_ensai $p_ensai] {via 3 $x(ensai_left) $y}
    vline m4 $x(ensai_right) $g_ensai $p_ensai $line
    foreach y [list $g_ensai $e_ensai $f_ensai $p_ensai] {via 3 $x(ensai_right) $y}
    vline m4 $x(ensaii) $p_ensaii $r_ensaii $line
    foreach y [list $p_ensaii $q_ensaii $r_ensaii] {via 3 $x(ensaii) $y}
    vline m4 $x(head_ensai) $p_ensai $s_ensai $line
    foreach y [list $p_ensai $q_ensai $s_ensai] {via 3 $x(head_ensai) $y}
    vline m4 $x(head_ensaib) $q_ensaib $r_ensaib $line
    foreach y [list $q_ensaib $s_ensaib $r_ensaib] {via 3 $x(head_ensaib) $y}
    # MP5's gate reaches the top VSS rail on two mirrored columns, which also keep the
    # moving head columns away from BL and BLB.
    foreach net {head_vss_left head_vss_right} {
        vline m4 $x($net) $p_vss $y_vss_high $line
        via 3 $x($net) $p_vss
        rail_stack $x($net) $y_vss_high
    }

    # ports of this bit
    label_on BL$index m4 $x(bl) [expr {$y_top - 0.15}]
    label_on BLB$index m4 $x(blb) [expr {$y_top - 0.15}]
    label_on DL$index m4 $x(dl) 0.15
    label_on DLB$index m4 $x(dlb) 0.15
}

# Eight amplifiers
for {set index 0} {$index < $count} {incr index} {amplifier $index}

# Rails shared by the row, each with its tap row
supply_rail $y_vdd_low ntap
supply_rail $y_vss ptap
supply_rail $y_vdd_mid ntap
supply_rail $y_vdd_high ntap
supply_rail $y_vss_high ptap

# wells, one per PMOS band across the row
rect nwell $row_left 0 $row_right [expr {$y_inv_p + $finger_max + 0.4}]
rect nwell $row_left [expr {$y_vdd_mid - 0.7}] $row_right [expr {$y_vdd_high + 0.7}]

# The rails of each supply meet in Metal4 at both ends of the row.
foreach {vdd_x vss_x} [list [expr {$row_left + 0.5}] [expr {$row_left + 1.4}] \
        [expr {$row_right - 0.5}] [expr {$row_right - 1.4}]] {
    vline m4 $vdd_x $y_vdd_low $y_vdd_high 0.6
    foreach y [list $y_vdd_low $y_vdd_mid $y_vdd_high] {rail_stack $vdd_x $y}
    vline m4 $vss_x $y_vss $y_vss_high 0.6
    foreach y [list $y_vss $y_vss_high] {rail_stack $vss_x $y}
}

# SAE_N, one Metal3 line across the row
hline m3 $f_sae [expr {$row_left + 0.15}] [expr {$row_right - 0.15}]

label_on SAE_N m3 [expr {$row_left + 0.3}] $f_sae
label_on VDD m1 [expr {$row_left + 0.3}] [expr {$y_vdd_mid + 0.25}]
label_on VSS m1 [expr {$row_left + 0.3}] [expr {$y_vss + 0.25}]

file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
