# offset bench on the copy of the extracted row with wiring added from DL0, bisected to an 8 uV bracket
1s/.*/* offset_lean: input offset of amplifier 0 with wiring added from DL0, fourteen-step bisection/
1a\
.include sa_row_lean.spice\
.param lean_ensaii=0 lean_ensai=0 lean_vs=0 lean_sae_n=0 lean_bl=0 lean_blb=0 lean_vdd=0 lean_vss=0
s/ sa_row$/ sa_row_lean/
s/^repeat 7$/repeat 14/
