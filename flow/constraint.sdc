# Controller timing

# Clock, 100 MHz
create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_transition 0.2 [get_clocks clk]

# Derate 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Source and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.060 [get_ports {RWLEN WWLEN FBEN}]
set_load 0.080 [get_ports {SAE WDEN PRE_B WPRE_B}]
set_load 0.020 [get_ports {AL[*] DL[*]}]

# Pins: valid from 1.5 ns before the rise to 0.3 ns after it
set pins [get_ports {EN WE A[*] D[*]}]
set_input_delay -clock clk -max 8.5 $pins
set_input_delay -clock clk -min 0.3 $pins

# Reset: asserted at any time, released inside the pins' window
# The release is timed as a pin so that ready's flop sees no recovery or removal miss.
set_input_delay -clock clk -max 8.5 [get_ports RST_N]
set_input_delay -clock clk -min 0.3 [get_ports RST_N]

# Dummy row: ROWS_LOW falls 0.3 to 2.1 ns after the rise and rises 0.3 to 3.0 ns after the fall
# The macro bench at ss 1.6 V -40 C on the extracted core gives the slow ends: it falls 1.63 to
# 1.92 ns after the rise, and rises 1.77 ns after the fall that ends a read and 2.88 ns after
# one that ends a write. The fast ends are assumed.
set rows_low [get_ports ROWS_LOW]
set_input_delay -clock clk -fall -max 2.1 $rows_low
set_input_delay -clock clk -fall -min 0.3 $rows_low
set_input_delay -clock clk -clock_fall -rise -max 3.0 -add_delay $rows_low
set_input_delay -clock clk -clock_fall -rise -min 0.3 -add_delay $rows_low

# End-of-cycle gates
# In u_pre_on and u_wden_rst CLK is data that ends the cycle after ROWS_LOW, so the clock
# stops there: PRE_B, WPRE_B and the WDEN latch's reset are not clocks.
set_sense -type clock -stop_propagation -clocks [get_clocks clk] \
  [get_pins {u_time.u_pre_on/A u_time.u_wden_rst/A_N}]

# ROWS_LOW opens the latches while CLK is low, by design. A gating check on u_lopen would
# ask it to settle before CLK falls. The order is checked in ngspice by the ctrl_order and
# macro benches.
set_disable_inferred_clock_gating [get_cells {u_time.u_lopen u_time.u_lopen_hi}]

# Latched address and data at the core by the rise that starts the access
set_output_delay -clock clk -max 0.0 [get_ports {AL[*] DL[*]}]

# Clock to strobe, 1.2 ns
# The read access budget at ss is 2.6 ns with 0.5 ns of it here. The kit's slow Liberty with
# the derate gives about 1 ns through the clock gate and the strobe buffer, so 1.2 ns is
# allowed, which takes the budget to 3.3 ns, still under the 4.0 ns limit.
set_max_delay 1.2 -from [get_ports CLK] -to [get_ports {RWLEN WWLEN FBEN SAE}]
