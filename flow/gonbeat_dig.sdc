current_design gonbeat_dig

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {sleep fd[*]}]
set_load 0.35 [get_ports {trim[*]}] ;# TRIM0 gates 139 um of switches in the two main tune networks
set_load 0.35 [get_ports en]      ;# three R2 sleep switches of about 24 um and the core's inverters, taken as a TRIM line
set_load 0.02 [get_ports {cal done err dout[*]}]

# The FDC flip-flops move FD only after falling edges, so FD lands half a
# period plus the FDC and level-shifter delay after the rising edge. The
# 15 ns over the half period is an allowance for the 0.75 V clock buffer,
# the flip-flop, the XOR and lvl_up at ss_cold. The hold check takes no
# credit for the late launch.
set_input_delay -clock clk -max [expr {0.5 * $clk_period + 15.0}] [get_ports {fd[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {fd[*]}]

# rst_n and sleep are asynchronous to clk and reach only their two-flop
# synchronisers. They are timed as if launched on clk, which only keeps each
# pin's wire to its first flop short, since the synchronisers take the
# metastability. The synchronised reset and sleep leave flops on clk and are
# timed like any other path, recovery and removal included. The outputs go
# to 1.2 V registers or switches on the same clock. A fifth of the period is
# left to the far side of each.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n sleep}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n sleep}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
