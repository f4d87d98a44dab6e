* kousa replica column and the dummy loads of its wordlines, as drawn in layout/rt_column.tcl

.subckt rt_column RWL1 RWL2 RBL PCH_N VDD VSS

* replica column: even rows on RWL1, odd rows on RWL2; four RWL1 and seven RWL2 cells on RBL
Xr0_c0 OPEN_R0_C0 RWL1 VSS rom_cell
Xr1_c0 RBL RWL2 VSS rom_cell
Xr2_c0 RBL RWL1 VSS rom_cell
Xr3_c0 RBL RWL2 VSS rom_cell
Xr4_c0 OPEN_R4_C0 RWL1 VSS rom_cell
Xr5_c0 RBL RWL2 VSS rom_cell
Xr6_c0 RBL RWL1 VSS rom_cell
Xr7_c0 RBL RWL2 VSS rom_cell
Xr8_c0 OPEN_R8_C0 RWL1 VSS rom_cell
Xr9_c0 RBL RWL2 VSS rom_cell
Xr10_c0 RBL RWL1 VSS rom_cell
Xr11_c0 RBL RWL2 VSS rom_cell
Xr12_c0 OPEN_R12_C0 RWL1 VSS rom_cell
Xr13_c0 OPEN_R13_C0 RWL2 VSS rom_cell
Xr14_c0 RBL RWL1 VSS rom_cell
Xr15_c0 RBL RWL2 VSS rom_cell

* dummy loads with open drains, for 16 gates on each wordline
Xr0_c1 OPEN_R0_C1 RWL1 VSS rom_cell
Xr1_c1 OPEN_R1_C1 RWL2 VSS rom_cell
Xr2_c1 OPEN_R2_C1 RWL1 VSS rom_cell
Xr3_c1 OPEN_R3_C1 RWL2 VSS rom_cell
Xr4_c1 OPEN_R4_C1 RWL1 VSS rom_cell
Xr5_c1 OPEN_R5_C1 RWL2 VSS rom_cell
Xr6_c1 OPEN_R6_C1 RWL1 VSS rom_cell
Xr7_c1 OPEN_R7_C1 RWL2 VSS rom_cell
Xr8_c1 OPEN_R8_C1 RWL1 VSS rom_cell
Xr9_c1 OPEN_R9_C1 RWL2 VSS rom_cell
Xr10_c1 OPEN_R10_C1 RWL1 VSS rom_cell
Xr11_c1 OPEN_R11_C1 RWL2 VSS rom_cell
Xr12_c1 OPEN_R12_C1 RWL1 VSS rom_cell
Xr13_c1 OPEN_R13_C1 RWL2 VSS rom_cell
Xr14_c1 OPEN_R14_C1 RWL1 VSS rom_cell
Xr15_c1 OPEN_R15_C1 RWL2 VSS rom_cell

* precharge, sized as MP1 of arr_pre so RBL is restored as a bitline is
XMP1 RBL PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

.ends rt_column
