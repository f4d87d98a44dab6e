# the read bench cut to words 1 and 3 of the walking-bit image, whose only ones are bits 1 and 3
1,4c\
* kousa short read of the walking-bit image: words 1 and 3, whose only ones are bits 1 and 3\
* The timing is the read bench's. The CLK rises at (k + 0.5) T, RST_N is released at 0.2 T, the\
* synchroniser lets go at the second falling edge, and read r takes the edge k = r + 2. Each address\
* changes on the falling edge half a period ahead of its read.
s/^\.param tstop = {23\.5\*T}$/.param tstop = {4.5*T}/
s#^\.include \.\./spice/kousa\.spice$#.include kousa_walking.spice#
/^Va0 a0_s 0 PWL(0 0$/,/^\* every pin driven by a kit buffer$/c\
Va0 a0_s 0 PWL(0 0 {2*T} 0 {2*T+tr} {vsup})\
Va1 a1_s 0 PWL(0 0 {3*T} 0 {3*T+tr} {vsup})\
Va2 a2_s 0 0\
Va3 a3_s 0 0\
\
* every pin driven by a kit buffer
s/ VDD 0 kousa$/ VDD 0 kousa_walking/
