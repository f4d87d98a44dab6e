# rom_array: the 16 x 16 cells of a ROM image with the column precharge, written to build/layout/CELL.gds
# ROM_IMAGE and ROM_CELL choose the image and the cell name (default rom/image.hex and rom_array).

source [file join [file dirname [info script]] rom_cells.tcl]

set words 16
set bits 8
set bit_pitch 8.0
set row_left -2.0
set row_right [expr {$bits * $bit_pitch + 2.0}]

set image_file [expr {[info exists env(ROM_IMAGE)] ? $env(ROM_IMAGE) : "rom/image.hex"}]
set top_cell [expr {[info exists env(ROM_CELL)] ? $env(ROM_CELL) : "rom_array"}]
set out_file build/layout/$top_cell.gds

# Image, read as scripts/gen_array.py reads it: '#' starts a comment, blank lines are skipped,
# and word w sits in row w.
proc read_image {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} continue
        if {![regexp {^[0-9A-Fa-f]{2}$} $line]} {
            error "$path:$number: '$line' is not one hex byte"
        }
        lappend values [scan $line %x]
    }
    if {[llength $values] != $::words} {
        error "$path: [llength $values] words, expected $::words"
    }
    return $values
}

set image [read_image $image_file]

load $top_cell
box values 0 0 0 0

# Columns: BL of bit b at 8b + 2 and BLB at 8b + 6, over sa_row's pins. A 1 bit contacts BLB,
# a 0 bit BL, and the other cell keeps its drain unconnected.
for {set bit 0} {$bit < $bits} {incr bit} {
    set x_bl [expr {$bit * $bit_pitch + 2.0}]
    set x_blb [expr {$x_bl + $column_pitch}]
    for {set row 0} {$row < $words} {incr row} {
        set one [expr {([lindex $image $row] >> $bit) & 1}]
        rom_cell $x_bl $row [expr {!$one}]
        rom_cell $x_blb $row $one
    }
    for {set pair 0} {$pair < $pairs} {incr pair} {
        cell_source $x_bl $pair
        cell_source $x_blb $pair
    }
    bitline BL$bit $x_bl
    bitline BLB$bit $x_blb
}

# Wordlines in poly across the array, each with its pin on Metal1 at the left edge
set x_wordline_tap [expr {$row_left + 0.6}]
set x_last_column [expr {($bits - 1) * $bit_pitch + 2.0 + $column_pitch}]
for {set row 0} {$row < $words} {incr row} {
    gate_line $row $x_wordline_tap $x_last_column
    gate_tap $row $x_wordline_tap $row_left [expr {$x_wordline_tap + 0.3}]
    label_on WL$row m1 [expr {$row_left + 0.15}] [gate_centre $row]
}

# Source lines with substrate ties midway between the columns, and a strap at each end
set ties {}
for {set k 0} {$k <= 2 * $bits} {incr k} {lappend ties [expr {$k * $column_pitch}]}
set x_strap_left [expr {$row_left + 1.4}]
set x_strap_right [expr {$row_right - 1.4}]
for {set pair 0} {$pair < $pairs} {incr pair} {
    vss_line $pair [expr {$x_strap_left - 0.3}] $row_right $ties
}
vss_strap $x_strap_left
vss_strap $x_strap_right
label_on VSS m2 $x_strap_left [expr {[source_centre 0] + $pair_pitch / 2.0}]

# Precharge and equaliser of each bit. MP3 lies across the middle of the pair with one contact
# towards each bitline, so BL and BLB see mirrored wiring, and its gate joins the PCH_N line at
# the pair's centre, where the line meets its strap.
set equal_contact 0.255  ;# contact centre from the gate centre: half the gate, 0.11 um, half the cut
set x_taps {}
for {set bit 0} {$bit < $bits} {incr bit} {
    set x_bl [expr {$bit * $bit_pitch + 2.0}]
    set x_blb [expr {$x_bl + $column_pitch}]
    set xc [expr {$x_bl + $column_pitch / 2.0}]
    precharge $x_bl
    precharge $x_blb
    lappend x_taps $xc

    set half [expr {$equal_w / 2.0}]
    set reach [expr {$equal_contact + 0.15}]
    rect pdiff [expr {$xc - $reach}] [expr {$y_pre_drain - $half}] [expr {$xc + $reach}] [expr {$y_pre_drain + $half}]
    rect pmos [expr {$xc - $pre_l / 2.0}] [expr {$y_pre_drain - $half}] [expr {$xc + $pre_l / 2.0}] \
        [expr {$y_pre_drain + $half}]
    rect poly [expr {$xc - $pre_l / 2.0}] [expr {$y_pre_drain - $half - 0.18}] [expr {$xc + $pre_l / 2.0}] $y_pre_gate
    foreach side {-1 1} x_line [list $x_bl $x_blb] {
        set x_contact [expr {$xc + $side * $equal_contact}]
        contact pdiffc $x_contact $y_pre_drain
        set inner [expr {$x_contact - $side * 0.13}]
        set outer [expr {$x_line + $side * 0.17}]
        rect m1 [expr {min($inner, $outer)}] [expr {$y_pre_drain - 0.15}] [expr {max($inner, $outer)}] \
            [expr {$y_pre_drain + 0.15}]
    }
    precharge_gate [expr {$x_bl - $pre_w / 2.0 - 0.18}] [expr {$x_blb + $pre_w / 2.0 + 0.18}] [list $xc]
}
pch_strap $row_left $row_right
label_on PCH_N m2 [expr {$row_left + 0.15}] $y_pre_gate

vdd_rail $row_left $row_right
label_on VDD m1 [expr {$row_left + 0.3}] [expr {$y_vdd + 0.25}]

file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
