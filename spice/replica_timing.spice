* kousa replica timing

.subckt replica_timing CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD VSS

* start flop, the same kit flop as the address registers so clock to Q tracks
* Unused inputs go straight to the rails. The kit tie cells bias themselves only from leakage and
* take about 10 ns after a supply ramp at ss_cold, 0.9 V, which would hold D low at the first edge.
Xstart START START_N CLK VDD RST_B VDD VSS sg13g2_dfrbp_1
* START carries about the load of an address line
Xw_start START VSS cparasitic C=3f

* precharge off at once, on again only after the replica wordline is low
Xpch START RWL1 PCH_N VDD VSS rt_pch

* WLEN delay
* The first predecode copy matches the address path's predecode, and five buf_1 copies give the 30%
* margin plus three buffer delays with about 40 ps left at ff_hot. The last predecode copy gates the
* delayed edge with START, so WLEN falls as soon as the start flop is reset.
Xdel0 START VDD VDD DEL0 VDD VSS dec_pre3
Xdel1 DEL0 DEL1 VDD VSS rt_buf
Xdel2 DEL1 DEL2 VDD VSS rt_buf
Xdel3 DEL2 DEL3 VDD VSS rt_buf
Xdel4 DEL3 DEL4 VDD VSS rt_buf
Xdel5 DEL4 DEL5 VDD VSS rt_buf
Xwlen START VDD DEL5 WLEN VDD VSS dec_pre3

* replica wordlines, each with a real row's predecode line, driver and load
* The predecoded line carries four row inputs as in the decoder, two of them idle rows.
Xrpre VDD VDD WLEN RPRE VDD VSS dec_pre3
Xw_rpre RPRE VSS cparasitic C=4f
Xrow1 VDD RPRE RWL1 VDD VSS dec_row
Xrow2 FAST RPRE RWL2 VDD VSS dec_row
Xidle1 VSS RPRE IDLE1 VDD VSS dec_row
Xidle2 VSS RPRE IDLE2 VDD VSS dec_row
Xw_rwl1 RWL1 VSS cparasitic C=5f
Xw_rwl2 RWL2 VSS cparasitic C=5f

* N_LV = 4 and N_FAST = 7 keep the split at enable between 140 and 260 mV at tt, ss_cold, sf_cold
* and ff_hot in both modes. The pull-downs, the replica bitline and the wordlines' cell loads are drawn
* in rt_column.

* idle amplifier input and output latch, as a column sees them during a read
Xsa RBL VDD VDD SA_DL SA_DLB VDD VSS sense_amp
Xol SA_DL SA_DLB RESET_N SA_DOUT VDD VSS out_latch

* enable, restore and done
Xen RBL R SAE_N VDD VSS rt_enable
Xrs RBL R VDD VSS rt_restore
Xdone SAE_N RESET_N RST_B VDD VSS rt_done

.ends replica_timing
