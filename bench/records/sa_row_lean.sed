# the extracted sa_row under a name of its own, with a capacitor from DL0 to each net of amplifier 0
# that make balance weighs, each sized by a parameter of the deck
s/^\.subckt sa_row /.subckt sa_row_lean /
/^\.ends sa_row$/{
i\
Clean_ensaii DL0 xsa0_ensaii {lean_ensaii}\
Clean_ensai DL0 xsa0_ensai {lean_ensai}\
Clean_vs DL0 xsa0_vs {lean_vs}\
Clean_sae_n DL0 SAE_N {lean_sae_n}\
Clean_bl DL0 BL0 {lean_bl}\
Clean_blb DL0 BLB0 {lean_blb}\
Clean_vdd DL0 VDD {lean_vdd}\
Clean_vss DL0 VSS {lean_vss}
s/.*/.ends sa_row_lean/
}
