# rt_column: the replica column and the dummy loads of its wordlines, written to build/layout/rt_column.gds
# Its origin sits on the array's lower right corner, in the array's row grid.

source [file join [file dirname [info script]] rom_cells.tcl]

set rows 16
set width 14.0
set top_cell rt_column
set out_file build/layout/rt_column.gds

# Columns: RBL over the replica column, then two columns of dummy loads
set x_rbl 2.0
set x_load1 [expr {$x_rbl + $column_pitch}]
set x_load2 [expr {$x_load1 + $column_pitch}]
set x_vss 0.6
set x_tap 11.9
set x_strap 12.6

# Rows 0 to 7 are on RWL1 and rows 8 to 15 on RWL2, except the replica column's cell in row 15,
# the off cell, whose gate is on VSS. The replica column is contacted on every odd row, as a
# column of the checkerboard: four cells on RWL1, three on RWL2 and the off cell. The loads fill
# the second column and row 15 of the third, for 16 gates on each wordline.
proc wordline_of {row} {
    return [expr {$row < 8 ? "RWL1" : "RWL2"}]
}

load $top_cell
box values 0 0 0 0

for {set row 0} {$row < $rows} {incr row} {
    rom_cell $x_rbl $row [expr {$row % 2}]
    rom_cell $x_load1 $row 0
}
rom_cell $x_load2 15 0
for {set pair 0} {$pair < $pairs} {incr pair} {
    cell_source $x_rbl $pair
    cell_source $x_load1 $pair
}
cell_source $x_load2 7
bitline RBL $x_rbl

# Wordlines: each row's poly runs from the replica column to its tap on the right, as a real
# row's runs from its cells to the driver, and the taps of each wordline meet on a Metal2 strap.
set poly_left [expr {$x_rbl - 0.6}]
for {set row 0} {$row < 15} {incr row} {
    gate_line $row $poly_left [expr {$x_tap + 0.15}]
}
gate_line 15 [expr {$x_load1 - 0.6}] [expr {$x_tap + 0.15}]
for {set row 0} {$row < $rows} {incr row} {
    gate_tap $row $x_tap [expr {$x_tap - 0.18}] [expr {$x_strap + 0.25}]
    via 1 $x_strap [gate_centre $row]
}
foreach name {RWL1 RWL2} first {0 8} {
    set last [expr {$first + 7}]
    rect m2 [expr {$x_strap - 0.15}] [expr {[gate_centre $first] - 0.15}] [expr {$x_strap + 0.15}] \
        [expr {[gate_centre $last] + 0.15}]
    label_on $name m2 $x_strap [source_centre [expr {$first / 2 + 1}]]
}

# the off cell's gate, tapped to the VSS strap
gate_line 15 [expr {$x_vss - 0.25}] [expr {$x_rbl + 0.6}]
gate_tap 15 $x_vss [expr {$x_vss - 0.2}] [expr {$x_vss + 0.2}]
via 1 $x_vss [gate_centre 15]

# Source lines with substrate ties between the columns, on a strap at the left edge
for {set pair 0} {$pair < $pairs} {incr pair} {
    vss_line $pair 0 [expr {$x_load2 + 0.5}] [list [expr {$x_rbl + 2.0}] [expr {$x_load1 + 2.0}]]
}
vss_strap $x_vss
rect m2 [expr {$x_vss - 0.3}] [source_centre [expr {$pairs - 1}]] [expr {$x_vss + 0.3}] [expr {[gate_centre 15] + 0.15}]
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
