# rt_column: the replica column and the dummy loads of its wordlines, written to build/layout/rt_column.gds
# Its origin sits on the array's lower right corner, in the array's row grid.

source [file join [file dirname [info script]] rom_cells.tcl]

set rows 16
set width 14.0
set top_cell rt_column
set out_file build/layout/rt_column.gds

# Columns: RBL over the replica column, then a column of dummy loads
set x_rbl 2.0
set x_load [expr {$x_rbl + $column_pitch}]
set x_vss 0.6
set x_tap 11.6
set x_strap(RWL1) 10.6
set x_strap(RWL2) 12.6

# Even rows are on RWL1 and odd rows on RWL2, and each row holds a replica cell and a load, for 16
# gates on each wordline. RBL has drain contacts on rows 2, 6, 10 and 14 of RWL1 and on every odd
# row but 13 of RWL2. Both groups spread over the whole column, so that each mode sees the same
# stretch of RBL between its cells and the precharge: their mean distances to it differ by 0.1 um.
proc wordline_of {row} {
    return [expr {$row % 2 ? "RWL2" : "RWL1"}]
}

set contacted_rows {1 2 3 5 6 7 9 10 11 14 15}

load $top_cell
box values 0 0 0 0

for {set row 0} {$row < $rows} {incr row} {
    rom_cell $x_rbl $row [expr {$row in $contacted_rows}]
    rom_cell $x_load $row 0
}
for {set pair 0} {$pair < $pairs} {incr pair} {
    cell_source $x_rbl $pair
    cell_source $x_load $pair
}
bitline RBL $x_rbl

# Wordlines: each row's poly runs from the replica column to its tap on the right, as a real
# row's runs from its cells to the driver. The Metal1 pad of each tap reaches its wordline's
# Metal2 strap, which holds the pin. The straps lie on either side of the taps, so that no pad
# passes under the other wordline's strap.
for {set row 0} {$row < $rows} {incr row} {
    set x_strap_row $x_strap([wordline_of $row])
    gate_line $row $x_rbl $x_tap
    gate_tap $row $x_tap [expr {min($x_tap - 0.18, $x_strap_row - 0.25)}] \
        [expr {max($x_tap + 0.18, $x_strap_row + 0.25)}]
    via 1 $x_strap_row [gate_centre $row]
}
foreach name {RWL1 RWL2} first {0 1} {
    set last [expr {$first + $rows - 2}]
    set x $x_strap($name)
    rect m2 [expr {$x - 0.15}] [expr {[gate_centre $first] - 0.15}] [expr {$x + 0.15}] \
        [expr {[gate_centre $last] + 0.15}]
    label_on $name m2 $x [source_centre [expr {$pairs / 2}]]
}

# Source lines with substrate ties between the columns, on a strap at the left edge
for {set pair 0} {$pair < $pairs} {incr pair} {
    vss_line $pair 0 [expr {$x_load + 2.5}] [list [expr {$x_rbl + 2.0}] [expr {$x_load + 2.0}]]
}
vss_strap $x_vss
label_on VSS m2 $x_vss [expr {[source_centre 0] + $pair_pitch / 2.0}]

# Precharge where a column's sits in the array, with the same gate line and tap as the BL half of
# a bit, and the same Metal1 run towards the equaliser, which the replica has none of
precharge $x_rbl
rect m1 [expr {$x_rbl - 0.17}] [expr {$y_pre_drain - 0.15}] [expr {$x_rbl + 1.875}] [expr {$y_pre_drain + 0.15}]
set x_pch [expr {$x_rbl + $column_pitch / 2.0}]
precharge_gate [expr {$x_rbl - $pre_w / 2.0 - 0.18}] [expr {$x_pch + 0.15}] [list $x_pch]
pch_strap 0 $width
label_on PCH_N m2 0.15 $y_pre_gate

vdd_rail 0 $width
label_on VDD m1 0.3 [expr {$y_vdd + 0.25}]

file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
