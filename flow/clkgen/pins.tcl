# ==============================================================================
# pins.tcl  fixed pin places on the top and bottom edges
# ==============================================================================

# Every pin sits on a Metal2 track, so the level above meets it with a
# straight vertical wire.

# ------------------------------------------------------------------------------
# Top edge
# ------------------------------------------------------------------------------

foreach {pin x} {clk 4.80  rst_n 8.64  pd 12.48  phi_int 20.16} {
  place_pin -pin_name $pin -layer Metal2 -location [list $x 22.68] \
    -pin_size {0.20 0.80} -force_to_die_boundary
}

# ------------------------------------------------------------------------------
# Bottom edge
# ------------------------------------------------------------------------------

foreach {pin x} {phi_rst 4.80  phi_rst_b 8.64  sleep 12.48  sleep_b 16.32  phi_int_b 20.16} {
  place_pin -pin_name $pin -layer Metal2 -location [list $x 0.00] \
    -pin_size {0.20 0.80} -force_to_die_boundary
}
