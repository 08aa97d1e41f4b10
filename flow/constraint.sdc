# SAR control constraints

# Clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads of the interface cells
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports comp]
set_load 0.01 [all_outputs]

# Comparator decision
# comp leaves the comparator's latch a few ns after strobe rises and is registered at the falling edge.
set_input_delay -clock clk -max 10.0 [get_ports comp]
set_input_delay -clock clk -min 1.0 [get_ports comp]

# Power-down and reset
# Both are asynchronous. The sequencer sees their release through the synchroniser, and every other
# register holds its reset value at the release, so only their recovery is bounded.
set_input_delay -clock clk 0.0 [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# Outputs to the plate drivers, the sampler, the comparator and the code register
# Every output must settle within 5 ns of the edge that moves it, so each one is held against both edges.
set output_budget 5.0
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$period / 2 - $output_budget}] $outputs
set_output_delay -clock clk -max [expr {$period / 2 - $output_budget}] -clock_fall -add_delay $outputs
set_output_delay -clock clk -min 0.0 -add_delay $outputs
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $outputs

# Clock gate of strobe
# OpenSTA infers no gating check where a gated clock reaches only a port, so the gate gets data checks instead.
# The enable must settle before clk rises at the gate and must hold until clk has fallen there.

# Find the gate behind the output buffers
set gate_pin [get_pins -of_objects [get_nets strobe] -filter "direction == output"]
for {set step 0} {$step < 8} {incr step} {
    set gate_inputs [get_pins -of_objects [get_cells -of_objects $gate_pin] -filter "direction == input"]
    if {[llength $gate_inputs] != 1} {
        break
    }
    set gate_pin [get_pins -of_objects [get_nets -of_objects $gate_inputs] -filter "direction == output"]
}

# Tell the clock input from the enable
set gate_clock {}
set gate_enable {}
foreach pin $gate_inputs {
    if {[llength [get_property $pin clocks]] > 0} {
        lappend gate_clock $pin
    } else {
        lappend gate_enable $pin
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "no clock gate found behind strobe"
}

# Check the enable against both clock edges at the gate
# The multicycle settings pair the enable, launched at a falling edge, with the next rise and the same fall.
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0.0
set_multicycle_path -setup 1 -to $gate_enable
set_multicycle_path -hold -1 -to $gate_enable
