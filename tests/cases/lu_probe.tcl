# LU.b probe: an NMOS with its own substrate ring and three without, near, across and beyond 20 um
# Run from the top of the tree; it writes build/probe/lu_probe.gds.
drc off
snap internal
load lu_probe -silent

proc place {name x y guard} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name w 1.7 l 0.3 nf 2 guard $guard
}

place tied 0 0 1
place near 10 0 0
place across 0 21.5 0
place beyond 30 0 0

file mkdir build/probe
gds write build/probe/lu_probe.gds
quit -noprompt
