# offset bench on the copies of sa_row, out_row and the kit buffers
s/ \(sa_row\|out_row\)$/ \1_copy/
s/ sg13g2_\(buf_[12]\)$/ \1_copy/
