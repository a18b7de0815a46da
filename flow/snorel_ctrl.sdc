# Snorel start-up logic (snorel_ctrl): timing constraints
# Times in ns, loads in pF. Read once before the clock tree and again after it (::clock_tree_built set).

current_design snorel_ctrl

# Clocks
# REFCLK: the 100 MHz reference
create_clock -name REFCLK -period 10.0 [get_ports REFCLK]
# CLKDIV: the divider output. Its fastest cycle is modulus 20 at 2.46 GHz (8.13 ns), bounded here by 125 MHz.
# It is high for 8 + 8 P3 oscillator cycles, so the shortest high phase is 8 cycles at 2.46 GHz (3.25 ns);
# the waveform gives the rising-to-falling half-cycle (code to P) slightly less than that.
create_clock -name CLKDIV -period 8.0 -waveform {0.0 3.2} [get_ports CLKDIV]

# Reference and divider jitter with the tree's own variation beyond the derate
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Ports: every input driven by a kit buffer, every output loaded by its receiver and the wire to it
set inputs_all [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs_all
# The bank switches, the DAC's gates, the pump's switches and the divider cells' P inputs: 20 fF each with their wire
set_load 0.020 [all_outputs]

# Register interface, on REFCLK: the host's register launches its word up to 4 ns after the edge
# (40% of the period) and no sooner than 0.5 ns (its clock-to-output and wire)
set register_inputs [get_ports {reg_address[*] reg_write reg_write_data[*]}]
set_input_delay -clock REFCLK -max 4.0 $register_inputs
set_input_delay -clock REFCLK -min 0.5 $register_inputs
# The host captures reg_read_data and LOCK with 4 ns of the period for its wire and setup, and a hold of 0.1 ns
set status_outputs [get_ports {reg_read_data[*] LOCK}]
set_output_delay -clock REFCLK -max 4.0 $status_outputs
set_output_delay -clock REFCLK -min -0.1 $status_outputs

# Analog controls, on REFCLK: band, code, pump current, pump offset, VTUNE force and power-down must reach their
# blocks within 3 ns of the edge (7 ns of the period left outside), well inside the settling time that the
# sequencer allows
set analog_outputs [get_ports {B[*] D[*] ICP[*] OFS FORCE PD}]
set_output_delay -clock REFCLK -max 7.0 $analog_outputs
set_output_delay -clock REFCLK -min 0.0 $analog_outputs

# Modulus word P, launched on the falling edge of CLKDIV (the datasheet, "Modulus timing"): every bit must
# reach the divider's pins between 0.2 and 2.0 ns after that same falling edge, at every corner. Output
# delays of -2.0 (max) and -0.2 (min), checked against the launching edge itself, give both ends.
set modulus_outputs [get_ports {P[*]}]
set_output_delay -clock CLKDIV -clock_fall -max -2.0 $modulus_outputs
set_output_delay -clock CLKDIV -clock_fall -min -0.2 $modulus_outputs
# The divider reads P on the same falling edge that launches it: setup on that edge (0), hold on it too (-1)
set_multicycle_path -setup 0 -fall_from [get_clocks CLKDIV] -to $modulus_outputs
# The hold check of the same window, moved onto the launching edge
set_multicycle_path -hold -1 -fall_from [get_clocks CLKDIV] -to $modulus_outputs

# Asynchronous inputs: the comparators' AMP_HI and PHS, each into a two-flop synchroniser on REFCLK
set async_inputs [get_ports {AMP_HI PHS}]
set_input_delay -clock REFCLK 0.0 $async_inputs
# Bound them to one REFCLK period from the port to every register, so that a synchroniser gets a whole cycle
set_max_delay -ignore_clock_latency -from $async_inputs 10.0
# No hold check for an input that has no relation to any clock edge
set_false_path -hold -from $async_inputs

# Reset: rst_n reaches only the reset synchronisers of REFCLK, CLKDIV and the CLKDIV counter, which assert at
# once and release on their own clock's second edge, so the port has no timing of its own. Every other register
# takes a synchronised reset, whose recovery and removal are timed against its clock like any other path.
set_input_delay -clock REFCLK 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Clock-domain crossings. REFCLK to CLKDIV: load_request, ref_toggle and gate through two-flop synchronisers,
# count_clear into the counter's reset synchroniser, and the settings words, held from one load request
# until its acknowledge. Bound to one CLKDIV period, less than the two cycles of the synchroniser.
set_max_delay -ignore_clock_latency -from [get_clocks REFCLK] -to [get_clocks CLKDIV] 8.0
# The crossing into CLKDIV keeps its bound and has no hold relation between the two clocks
set_false_path -hold -from [get_clocks REFCLK] -to [get_clocks CLKDIV]
# CLKDIV to REFCLK: load_ack, count_done and ref_lost through two-flop synchronisers, the count word held
# while count_done is set, and ref_lost straight into the LOCK output, which it clears while REFCLK is stopped.
# Bound to one REFCLK period.
set_max_delay -ignore_clock_latency -from [get_clocks CLKDIV] -to [get_clocks REFCLK] 10.0
# The crossing into REFCLK keeps its bound and has no hold relation between the two clocks
set_false_path -hold -from [get_clocks CLKDIV] -to [get_clocks REFCLK]
