# rom_ctrl to sg13g2 cells, for the transistor read
yosys -import

set lib $::env(STDCELL_LIB)
read_liberty -lib $lib
read_slang rtl/rom_ctrl.sv --top rom_ctrl
synth -top rom_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
stat -liberty $lib
write_json $::env(OUT)
