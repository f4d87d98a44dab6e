# sa_row, out_row and the kit buffers under names of their own, without the kit prefix, so signoff
# keeps these copies in the deck
s/^\.subckt \(sense_amp\|sa_row\|out_latch\|out_row\) /.subckt \1_copy /
s/^\.subckt sg13g2_\(buf_[12]\) /.subckt \1_copy /
s/^\.ends \(sa_row\|out_row\)$/.ends \1_copy/
s/ \(sense_amp\|out_latch\)$/ \1_copy/
