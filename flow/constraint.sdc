# rom_ctrl constraints, fast-mode read
current_design rom_ctrl

# The read benches clock at 10 ns in fast mode and 20 ns in low-voltage mode. The Liberty stops at
# 1.08 V, so the fast-mode period is the one timed.
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# environment
# The read bench drives every pin through a kit buf_1. An address line carries two predecode inputs
# (about 3 fF each) and 3 fF of wire, FAST one row driver and wire. RESET_N reaches the start flop, the
# nine output latches and the done logic over 10 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {RST_N A[*] SPEED}]

# The WLEN budget below is measured from CLK at the pin, so the clock is timed from the pin too, with
# the 0.24 ns edge that a buf_1 gives the pin's 37 fF at the slow corner.
set_input_transition 0.24 [get_ports CLK]
set_load 0.010 [get_ports {ADDR[*] ADDR_N[*] FAST}]
set_load 0.030 [get_ports RESET_N]

# address and mode inputs
# The read bench changes A and SPEED on the falling edge, half a period ahead of the read. For hold
# we take a source that may change right at the rising edge.
set_input_delay -max [expr {$clk_period / 2}] -clock CLK [get_ports {A[*] SPEED}]
set_input_delay -min 0.0 -clock CLK [get_ports {A[*] SPEED}]

# RST_N is asynchronous and is released through the two synchroniser flops on the falling edge. The
# read bench releases it 0.2 of a period after a falling edge, and the delay below times its recovery
# and removal at the synchroniser from there.
set_input_delay [expr {0.2 * $clk_period}] -clock CLK -clock_fall [get_ports RST_N]

# ADDR, ADDR_N and FAST race WLEN into the decoder and the replica rows
# WLEN must come ahead of the address path (CLK to a predecoded line) by 30%. In the replica_ctrl bench at ss,
# 1.08 V and 125 C, the slow Liberty's point, WLEN rose 1.178 ns after CLK and a predecode gate took
# 0.255 ns behind its address line (signoff sim bench/records.toml replica_ctrl --corner ss_cold
# --at speed=1 --at temp=125, on the routed rom_ctrl). That leaves 1.178 / 1.3 - 0.255 = 0.651 ns from
# CLK to every address line. FAST selects the second replica row behind the same WLEN edge.
set wlen_ns 1.178
set predecode_ns 0.255
set address_budget [expr {$wlen_ns / 1.3 - $predecode_ns}]
set_output_delay -max [expr {$clk_period - $address_budget}] -clock CLK [get_ports {ADDR[*] ADDR_N[*] FAST}]
set_output_delay -min 0.0 -clock CLK [get_ports {ADDR[*] ADDR_N[*] FAST}]

# RESET_N leaves on the falling edge and must release the start flop and the output latches before the
# next rising edge. The 1 ns covers their recovery and the wire.
set_output_delay -max 1.0 -clock CLK [get_ports RESET_N]
set_output_delay -min 0.0 -clock CLK [get_ports RESET_N]
