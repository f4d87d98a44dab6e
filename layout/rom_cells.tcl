# Cells, columns and rails shared by rom_array.tcl and rt_column.tcl

# Device sizes in um, as in rom_cell and arr_pre
set cell_w 0.15    ;# rom_cell: narrow and long, for a slow enough bitline slew at ff
set cell_l 1.5     ;# rom_cell: as above, and it sets the row pitch
set pre_w 0.6      ;# MP1, MP2 and the replica's precharge: restore a discharged column within 1 ns at ss
set equal_w 0.4    ;# MP3: equaliser, shares charge at once so the pair ends level
set pre_l 0.13     ;# precharge and equaliser: minimum length, for the most current per width

# Rows and columns
# Two rows share a source, so a pair is drain, gate, source, gate, drain from the bottom up. Each
# cell keeps a drain of its own, because an uncontacted drain must not join its neighbour's. A pair
# is 4.18 um of active, and 0.22 um separates the facing drains of the next pair.
set pair_pitch 4.4
set column_pitch 4.0
set first_pair 1.0  ;# bottom of the first pair's active, clear of the bitline via stacks
set pairs 8
set line 0.3        ;# bitline width, Metal2 over the cells and Metal4 at the pin
set wordline_width 0.3 ;# wordline poly between cells: holds a poly contact, and fringe dominates below it
set endcap 0.18         ;# gate poly past the active at each side of a cell (Gat.c)

# Heights within a pair, from the bottom of its active: the wide contact parts of the active keep
# 0.07 um from the gate (Gat.d), which puts the contacts 0.14 um from it.
set gate_low 0.37
set gate_high [expr {$gate_low + $cell_l}]
set cell_contact 0.15
set source_contact 2.09
set pair_top 4.18

# Precharge band over the last pair: drain contacts, the PCH_N gate line with its Metal2 strap,
# source contacts, then the VDD rail with its well ties
set y_pre_drain 37.2
set y_pre_gate [expr {$y_pre_drain + 0.55}]  ;# clears the bitline via pads under the PCH_N strap
set y_pre_source [expr {$y_pre_gate + 0.26}]
set y_vdd 38.8
set rail 0.8
set y_top [expr {$y_vdd + $rail / 2.0 + 0.3}]
set bitline_stack 0.6

# Drawing helpers
source [file join [file dirname [info script]] paint.tcl]

proc contact {layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc pair_base {pair} {
    return [expr {$::first_pair + $pair * $::pair_pitch}]
}

# Gate of a row: the lower row of a pair is even
proc gate_span {row} {
    set base [pair_base [expr {$row / 2}]]
    if {$row % 2 == 0} {
        return [list [expr {$base + $::gate_low}] [expr {$base + $::gate_high}]]
    }
    return [list [expr {$base + $::pair_top - $::gate_high}] [expr {$base + $::pair_top - $::gate_low}]]
}

proc gate_centre {row} {
    lassign [gate_span $row] low high
    return [expr {($low + $high) / 2.0}]
}

proc drain_centre {row} {
    set base [pair_base [expr {$row / 2}]]
    return [expr {$row % 2 == 0 ? $base + $::cell_contact : $base + $::pair_top - $::cell_contact}]
}

proc source_centre {pair} {
    return [expr {[pair_base $pair] + $::source_contact}]
}

# One cell: its half of the active, its gate with the full length over the channel and its end
# caps, and, when contacted, a drain contact stacked under a Via1 to the bitline. The row's narrow
# gate line joins the gates.
proc rom_cell {x row contacted} {
    global cell_w endcap
    set half [expr {$cell_w / 2.0}]
    set base [pair_base [expr {$row / 2}]]
    set mid [expr {$base + $::pair_top / 2.0}]
    set drain_y [drain_centre $row]
    lassign [gate_span $row] gate_low gate_high
    rect ndiff [expr {$x - $half}] [expr {min($drain_y, $mid) - 0.15}] [expr {$x + $half}] \
        [expr {max($drain_y, $mid) + 0.15}]
    rect ndiff [expr {$x - 0.15}] [expr {$drain_y - 0.15}] [expr {$x + 0.15}] [expr {$drain_y + 0.15}]
    rect nmos [expr {$x - $half}] $gate_low [expr {$x + $half}] $gate_high
    rect poly [expr {$x - $half - $endcap}] $gate_low [expr {$x + $half + $endcap}] $gate_high
    if {$contacted} {
        contact ndiffc $x $drain_y
        rect m1 [expr {$x - 0.17}] [expr {$drain_y - 0.15}] [expr {$x + 0.17}] [expr {$drain_y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$drain_y - 0.1}] [expr {$x + 0.1}] [expr {$drain_y + 0.1}]
    }
}

# Shared source of a pair, under the pair's VSS line
proc cell_source {x pair} {
    set y [source_centre $pair]
    rect ndiff [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    contact ndiffc $x $y
}

# A tie 0.8 um long along its VSS line, for the least active and pSD areas
proc substrate_tie {x y} {
    rect psd [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
    contact psc $x $y
}

# Gate line of a row: narrow poly on the gates' centre line, from x1 to x2
proc gate_line {row x1 x2} {
    set y [gate_centre $row]
    set half [expr {$::wordline_width / 2.0}]
    rect poly $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Poly contact in its own poly square, with a Metal1 pad reaching from x1 to x2
proc gate_tap {row x x1 x2} {
    set y [gate_centre $row]
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    contact polycont $x $y
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Bitline: Metal2 over the cells up to the precharge drain, and a via stack at the bottom to the
# Metal4 pin at the edge
proc bitline {name x} {
    global line bitline_stack y_pre_drain
    set half [expr {$line / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$bitline_stack - 0.15}] [expr {$x + $half}] [expr {$y_pre_drain + 0.15}]
    via 2 $x $bitline_stack
    via 3 $x $bitline_stack
    rect m3 [expr {$x - 0.15}] [expr {$bitline_stack - 0.3}] [expr {$x + 0.15}] [expr {$bitline_stack + 0.3}]
    rect m4 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$bitline_stack + 0.15}]
    label_on $name m4 $x 0.15
}

# Precharge PMOS with its drain on the bitline below the gate line and its source on the VDD rail
proc precharge {x} {
    global pre_w pre_l y_pre_drain y_pre_gate y_pre_source y_vdd
    set half [expr {$pre_w / 2.0}]
    set gate_low [expr {$y_pre_gate - $pre_l / 2.0}]
    set gate_high [expr {$y_pre_gate + $pre_l / 2.0}]
    rect pdiff [expr {$x - $half}] [expr {$y_pre_drain - 0.15}] [expr {$x + $half}] [expr {$y_pre_source + 0.15}]
    rect pmos [expr {$x - $half}] $gate_low [expr {$x + $half}] $gate_high
    contact pdiffc $x $y_pre_drain
    contact pdiffc $x $y_pre_source
    via 1 $x $y_pre_drain
    rect m1 [expr {$x - 0.13}] [expr {$y_pre_source - 0.15}] [expr {$x + 0.13}] $y_vdd
}

# PCH_N gate line from x1 to x2 with a poly contact and a via to the Metal2 strap at each x in taps
proc precharge_gate {x1 x2 taps} {
    global pre_l y_pre_gate
    rect poly $x1 [expr {$y_pre_gate - $pre_l / 2.0}] $x2 [expr {$y_pre_gate + $pre_l / 2.0}]
    foreach x $taps {
        rect poly [expr {$x - 0.15}] [expr {$y_pre_gate - 0.15}] [expr {$x + 0.15}] [expr {$y_pre_gate + 0.15}]
        contact polycont $x $y_pre_gate
        via 1 $x $y_pre_gate
        rect m1 [expr {$x - 0.2}] [expr {$y_pre_gate - 0.15}] [expr {$x + 0.2}] [expr {$y_pre_gate + 0.15}]
    }
}

proc pch_strap {x1 x2} {
    rect m2 $x1 [expr {$::y_pre_gate - 0.15}] $x2 [expr {$::y_pre_gate + 0.15}]
}

# VDD rail in Metal1 and Metal2 with its well ties, and the well of the precharge band
proc vdd_rail {x1 x2} {
    global y_vdd rail y_pre_drain y_top
    set half [expr {$rail / 2.0}]
    rect m1 $x1 [expr {$y_vdd - $half}] $x2 [expr {$y_vdd + $half}]
    rect m2 $x1 [expr {$y_vdd - $half}] $x2 [expr {$y_vdd + $half}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y_vdd - 0.1}] [expr {$x2 - 0.2}] [expr {$y_vdd + 0.1}]
    rect nsd [expr {$x1 + 0.4}] [expr {$y_vdd - 0.15}] [expr {$x2 - 0.4}] [expr {$y_vdd + 0.15}]
    rect nsc [expr {$x1 + 0.5}] [expr {$y_vdd - 0.08}] [expr {$x2 - 0.5}] [expr {$y_vdd + 0.08}]
    rect nwell $x1 [expr {$y_pre_drain - 0.6}] $x2 $y_top
}

# Source line of a pair in Metal1, from x1 to x2, with substrate ties at each x in ties
proc vss_line {pair x1 x2 ties} {
    set y [source_centre $pair]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach x $ties {substrate_tie $x $y}
}

# Metal2 strap joining the VSS lines of every pair at x
proc vss_strap {x} {
    set low [source_centre 0]
    set high [source_centre [expr {$::pairs - 1}]]
    rect m2 [expr {$x - 0.3}] [expr {$low - 0.15}] [expr {$x + 0.3}] [expr {$high + 0.15}]
    for {set pair 0} {$pair < $::pairs} {incr pair} {
        rect via1 [expr {$x - 0.1}] [expr {[source_centre $pair] - 0.1}] [expr {$x + 0.1}] \
            [expr {[source_centre $pair] + 0.1}]
    }
}
