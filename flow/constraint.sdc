# ==============================================================================
# constraint.sdc: carrier clock and port budgets of rd_sequencer
# ==============================================================================

# ------------------------------------------------------------------------------
# Carrier clock
# ------------------------------------------------------------------------------
# The carrier runs at 460 kHz at most (2.17 us). The clock is constrained at
# 1 us, so every path keeps more than half a period in hand.
set period 1000.0
create_clock -name carrier -period $period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks carrier]
set_clock_uncertainty -hold  0.1 [get_clocks carrier]

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------
# The carrier latch and the pads drive slow edges. The views stop at 1.5 ns,
# and 1 ns is timed to leave the input buffers some of that range.
set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# EN and TEST enter two-flop synchronisers and CLKBAD clears the reset
# synchroniser, so none of them has a clock relation. Their wires keep a
# 20 ns bound and no hold check. The input delay only makes them startpoints.
set asynchronous [get_ports {EN TEST CLKBAD}]
set_input_delay 0.0 -clock carrier $asynchronous
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The register outputs must settle within a tenth of the period after a
# valley. ON has no output delay, because a max delay to a port subtracts it:
# ON keeps a 20 ns bound from EN and from its register instead.
set registered [get_ports {BEN RST MUTE SEN}]
set_output_delay -max [expr {0.9 * $period}] -clock carrier $registered
set_output_delay -min 0.0 -clock carrier $registered
set_max_delay 20.0 -to [get_ports ON]
