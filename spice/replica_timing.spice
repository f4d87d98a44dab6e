* kousa replica timing

.subckt replica_timing CLK RESET_N FAST PCH_N WLEN SAE_N RWL1 RWL2 RBL VDD VSS

* start flop, the same kit flop as the address registers so clock to Q tracks
* Unused inputs go straight to the rails. The kit tie cells bias themselves only from leakage and
* take about 10 ns after a supply ramp at ss_cold, 0.9 V, which would hold D low at the first edge.
Xstart START START_N CLK VDD RST_B VDD VSS sg13g2_dfrbp_1
* START carries about the load of an address line
Xw_start START VSS cparasitic C=3f

* precharge off at once, on again only after the replica wordline of the mode is low
Xpch START RWL1 RWL2 PCH_N VDD VSS rt_pch

* WLEN delay
* The first predecode copy matches the address path's predecode, and five buf_1 copies give the 30%
* margin plus three buffer delays with about 40 ps left at ff_hot. The last predecode copy gates the
* delayed edge with START and SAE_N, so the wordlines fall once the amplifiers are enabled and the
* losing bitline stops near the split instead of swinging on towards VSS.
Xdel0 START VDD VDD DEL0 VDD VSS dec_pre3
Xdel1 DEL0 DEL1 VDD VSS rt_buf
Xdel2 DEL1 DEL2 VDD VSS rt_buf
Xdel3 DEL2 DEL3 VDD VSS rt_buf
Xdel4 DEL3 DEL4 VDD VSS rt_buf
Xdel5 DEL4 DEL5 VDD VSS rt_buf
Xwlen START SAE_N DEL5 WLEN VDD VSS dec_pre3

* replica wordlines, each with a real row's predecode line and driver
* The predecoded line carries four row inputs as in the decoder, two of them the row NAND2s of idle rows,
* which need no driver. Only the mode's own wordline rises, so a fast read switches one replica wordline,
* not two.
Xrpre VDD VDD WLEN RPRE VDD VSS dec_pre3
Xw_rpre RPRE VSS cparasitic C=4f
Xfast_n FAST_N FAST VDD VSS sg13g2_inv_1
Xrow1 FAST_N RPRE RWL1 VDD VSS dec_row
Xrow2 FAST RPRE RWL2 VDD VSS dec_row
Xidle1 VSS RPRE IDLE1 VDD VSS rt_idle
Xidle2 VSS RPRE IDLE2 VDD VSS rt_idle

* RWL1 pulls RBL down with N_LV = 4 cells and RWL2 with N_FAST = 7. Both keep the split at enable
* above 140 mV at tt, ss_cold, sf_cold and ff_hot. The cells, the replica bitline and the wordlines'
* loads are drawn in rt_column.

* idle amplifier input and output latch, as a column sees them during a read
Xsa RBL VDD VDD SA_DL SA_DLB VDD VSS sense_amp
Xol SA_DL SA_DLB RESET_N SA_DOUT VDD VSS out_latch

* enable, restore and done
Xen RBL R SAE_N VDD VSS rt_enable
Xrs RBL R VDD VSS rt_restore
Xdone SAE_N RESET_N RST_B VDD VSS rt_done

.ends replica_timing
