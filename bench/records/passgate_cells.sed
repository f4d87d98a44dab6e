# sa_row, out_row and the kit buffers renamed with a _pg suffix (and without the kit prefix), mismatch off on every device
# but the pass-gates MP1 and MP2 of each sense_amp
s/^\.subckt \(sense_amp\|sa_row\|out_latch\|out_row\) /.subckt \1_pg /
s/^\.subckt sg13g2_\(buf_[12]\) /.subckt \1_pg /
s/^\.ends \(sa_row\|out_row\)$/.ends \1_pg/
s/ \(sense_amp\|out_latch\)$/ \1_pg/
/^X.* sg13_lv_[np]mos /{
  /^XMP[12] /!s/$/ mm_ok=0/
}
