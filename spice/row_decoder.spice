* kousa row decoder

.subckt row_decoder ADDR0 ADDR1 ADDR2 ADDR3 ADDR_N0 ADDR_N1 ADDR_N2 ADDR_N3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ADDR[1:0] predecode, active high
* ADDR and ADDR_N come straight from the rom_ctrl flops, so there are no local inverters.
XPRE_LO0 ADDR_N0 ADDR_N1 PLO0 VDD VSS dec_pre2
XPRE_LO1 ADDR0 ADDR_N1 PLO1 VDD VSS dec_pre2
XPRE_LO2 ADDR_N0 ADDR1 PLO2 VDD VSS dec_pre2
XPRE_LO3 ADDR0 ADDR1 PLO3 VDD VSS dec_pre2

* ADDR[3:2] predecode, gated by WLEN
XPRE_HI0 ADDR_N2 ADDR_N3 WLEN PHI0 VDD VSS dec_pre3
XPRE_HI1 ADDR2 ADDR_N3 WLEN PHI1 VDD VSS dec_pre3
XPRE_HI2 ADDR_N2 ADDR3 WLEN PHI2 VDD VSS dec_pre3
XPRE_HI3 ADDR2 ADDR3 WLEN PHI3 VDD VSS dec_pre3

* row drivers, row = 4 * ADDR[3:2] + ADDR[1:0]
* The WLEN-gated line goes to input B, the upper device of the row NAND2 stack.
XROW0 PLO0 PHI0 WL0 VDD VSS dec_row
XROW1 PLO1 PHI0 WL1 VDD VSS dec_row
XROW2 PLO2 PHI0 WL2 VDD VSS dec_row
XROW3 PLO3 PHI0 WL3 VDD VSS dec_row
XROW4 PLO0 PHI1 WL4 VDD VSS dec_row
XROW5 PLO1 PHI1 WL5 VDD VSS dec_row
XROW6 PLO2 PHI1 WL6 VDD VSS dec_row
XROW7 PLO3 PHI1 WL7 VDD VSS dec_row
XROW8 PLO0 PHI2 WL8 VDD VSS dec_row
XROW9 PLO1 PHI2 WL9 VDD VSS dec_row
XROW10 PLO2 PHI2 WL10 VDD VSS dec_row
XROW11 PLO3 PHI2 WL11 VDD VSS dec_row
XROW12 PLO0 PHI3 WL12 VDD VSS dec_row
XROW13 PLO1 PHI3 WL13 VDD VSS dec_row
XROW14 PLO2 PHI3 WL14 VDD VSS dec_row
XROW15 PLO3 PHI3 WL15 VDD VSS dec_row

* predecoded line wire, about 50 um along the 16 rows
XCPLO0 PLO0 VSS cparasitic C=4f
XCPLO1 PLO1 VSS cparasitic C=4f
XCPLO2 PLO2 VSS cparasitic C=4f
XCPLO3 PLO3 VSS cparasitic C=4f
XCPHI0 PHI0 VSS cparasitic C=4f
XCPHI1 PHI1 VSS cparasitic C=4f
XCPHI2 PHI2 VSS cparasitic C=4f
XCPHI3 PHI3 VSS cparasitic C=4f

.ends
