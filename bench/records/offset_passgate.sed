# offset bench on the _pg copies of sa_row, out_row and the kit buffers
1a\
.include passgate_cells.spice
s/ \(sa_row\|out_row\)$/ \1_pg/
s/ sg13g2_\(buf_[12]\)$/ \1_pg/
/^XP\(bl\|blb\) .* sg13_lv_pmos /s/$/ mm_ok=0/
