# kousa with a supply pin of its own for each block, for the energy split
s/^\.subckt kousa /.subckt kousa_blocks /
s/^+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS$/+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD_CTRL VDD_DEC VDD_ARR VDD_RT VDD_SA VDD_OUT VSS/
s/ VDD VSS rom_ctrl$/ VDD_CTRL VSS rom_ctrl/
s/ VDD VSS row_decoder$/ VDD_DEC VSS row_decoder/
s/ VDD VSS rom_array$/ VDD_ARR VSS rom_array/
s/ VDD VSS replica_timing$/ VDD_RT VSS replica_timing/
s/ VDD VSS rt_column$/ VDD_RT VSS rt_column/
s/ VDD VSS sa_row$/ VDD_SA VSS sa_row/
s/ VDD VSS out_row$/ VDD_OUT VSS out_row/
s/^\.ends kousa$/.ends kousa_blocks/
