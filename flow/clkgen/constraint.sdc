# ==============================================================================
# constraint.sdc  timing constraints of the clock generator
# ==============================================================================

# Times are in ns and loads in pF, the units of the kit's Liberty. The block
# has no clock, and its one register takes an asynchronous input, so every
# check below is a path delay.

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n pd}]

set_load 0.100 [get_ports phi_int]
set_load 0.030 [get_ports {phi_rst phi_rst_b}]
set_load 0.020 [get_ports phi_int_b]
set_load 0.045 [get_ports {sleep sleep_b}]

# ------------------------------------------------------------------------------
# Loop break
# ------------------------------------------------------------------------------

# The cross-coupled NOR gates form a loop, which OpenSTA would otherwise cut
# at an arc of its own choosing and leave the paths behind it untimed without
# a warning. Cutting both feedback arcs turns each delay chain into a path of
# its own, timed below up to the feedback pin.
set_disable_timing -from B -to Y [get_cells {xrst_nor xint_nor}]

# ------------------------------------------------------------------------------
# Delay chains
# ------------------------------------------------------------------------------

# Each chain starts at its first delay cell, not at the driver of the phase,
# because a path delay from an internal pin stops every path through that pin
# and would leave clk to the phase output untimed. OpenSTA warns that these
# pins are no start or end points and times them as internal path ends.

# The ADC needs phi_int low 2 ns before phi_rst rises. The NOR gate and the
# phi_rst driver after the chain only add to the gap.
set_min_delay 2.0 -from [get_pins xdelay_int1/A] -to [get_pins xrst_nor/B]

# 8 ns is 0.4% of the 2 us half period, so the reset phase keeps nearly all
# of it, and holds the chain to about a dozen delay cells at the slow corner,
# each of which adds to the supply current.
set_max_delay 8.0 -from [get_pins xdelay_int1/A] -to [get_pins xrst_nor/B]

# phi_int may rise only once phi_rst is low. 0.15 ns is more than the slew of
# phi_rst at 30 fF at the fast corner (about 0.09 ns), and a buffer or a plain wire
# in place of the delay cell fails it.
set_min_delay 0.15 -from [get_pins xdelay_rst/A] -to [get_pins xint_nor/B]

# One delay cell at the slow corner with room for its wiring.
set_max_delay 1.5 -from [get_pins xdelay_rst/A] -to [get_pins xint_nor/B]

# ------------------------------------------------------------------------------
# Inputs to phases
# ------------------------------------------------------------------------------

# Each phase follows clk and rst_n within 2 ns, so the switches open well
# ahead of the excitation edge, which needs a 10 ns margin.
set_max_delay 2.0 -from [get_ports {clk rst_n}] \
  -to [get_ports {phi_rst phi_rst_b phi_int phi_int_b}]

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

# pd has no setup or hold bound. The flip-flop takes it at the rise of the
# request, which then holds the reset phase for the rest of the clk-high half
# period, so a late or metastable sample moves sleep only inside that phase.

# The paths below start at the clock pin and pass the clear arc, which
# OpenSTA times only with sta_preset_clear_arcs_enabled set (timing.tcl).
set_max_delay 1.5 -from [get_pins xsleep/CLK] -to [get_ports {sleep sleep_b}]
set_max_delay 2.0 -from [get_ports rst_n] -to [get_ports {sleep sleep_b}]

# rst_n falling must raise the request before it clears sleep, or request_b
# pulses high and phi_rst glitches. The request gate takes about 0.06 ns at
# the fast corner.
set_min_delay 0.15 -from [get_ports rst_n] -to [get_ports sleep]
