# no clock for the tree builder; post_cts.tcl reads the SDC again
delete_clock [all_clocks]
