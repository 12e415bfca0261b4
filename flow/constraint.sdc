# ==============================================================================
# constraint.sdc -- sequencer timing at 50 MHz
# ==============================================================================

current_design mobilekey_sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name CLK -period 20.0 [get_ports CLK]
set_input_transition 0.15 [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set sense_inputs [get_ports Q*]
set soc_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[lsearch -exact $sense_inputs $port] < 0} {
        lappend soc_inputs $port
    }
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# The SoC's flops and wiring take up to 6 ns after the rising edge
set_input_delay -clock CLK -max 6.0 $soc_inputs

# The SoC's own clock tree and one flop give at least 0.5 ns at the fast corner
set_input_delay -clock CLK -min 0.5 $soc_inputs

# Q comes from the sense amplifiers, which the strobe fires at mid-cycle. SAE
# leaves the port within 4 ns of the falling edge (see the outputs), its driver
# takes up to 1.22 ns and the sense amplifier 1.61 ns, so Q is timed from the
# falling edge.
set_input_delay -clock CLK -clock_fall -max 7.0 $sense_inputs

# Isolation pulls Q low after a rising edge, through ISO's flop and gate
set_input_delay -clock CLK -min 0.5 -add_delay $sense_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# One sky130_fd_sc_hd__buf_1 input (2.2 fF) and the wire to it
set_load 0.005 [all_outputs]

# The SoC keeps 6 ns for RESPONSE and the flags, which also brings a control
# from a falling-edge flop (SAE, DIS, PRE_B, LINE) to the port within 4 ns
set_output_delay -clock CLK -max 6.0 [all_outputs]

# The macro's output buffers delay every change by more than the SoC's hold time
set_output_delay -clock CLK -min 0.0 [all_outputs]
