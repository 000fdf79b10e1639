# ==============================================================================
# timing.tcl  path delays and supply pins of the routed database
# ==============================================================================

# ------------------------------------------------------------------------------
# Design at both corners
# ------------------------------------------------------------------------------

# The sleep flip-flop's clear arc carries the rst_n to sleep paths.
set sta_preset_clear_arcs_enabled 1

define_corners slow fast
read_liberty -corner slow $::env(CLKGEN_SLOW_LIB)
read_liberty -corner fast $::env(CLKGEN_FAST_LIB)
read_db $::env(CLKGEN_RESULTS)/6_final.odb
read_sdc $::env(CLKGEN_SDC)

# The flow extracts one set of parasitics, and both corners take it.
read_spef -corner slow $::env(CLKGEN_RESULTS)/6_final.spef
read_spef -corner fast $::env(CLKGEN_RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Worst path to each endpoint
# ------------------------------------------------------------------------------

foreach corner {slow fast} {
  foreach min_max {max min} {
    set path_ends [find_timing_paths -path_delay $min_max -corner $corner \
      -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint]
    foreach path_end $path_ends {
      set endpoint [get_full_name [[$path_end vertex] pin]]
      set slack [sta::format_time [$path_end slack] 4]
      puts "path $corner $min_max $endpoint $slack"
    }
  }
}

# ------------------------------------------------------------------------------
# Disabled arcs
# ------------------------------------------------------------------------------

sta::redirect_string_begin
report_disabled_edges
set disabled [sta::redirect_string_end]
foreach line [split $disabled "\n"] {
  if {[string trim $line] ne ""} {
    puts "disabled [string trim $line]"
  }
}

# ------------------------------------------------------------------------------
# Instances and supply pins
# ------------------------------------------------------------------------------

set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set open 0
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {($type eq "POWER" || $type eq "GROUND") && [$iterm getNet] eq "NULL"} {
      incr open
    }
  }
  puts "instance [$inst getName] [[$inst getMaster] getName] $open"
}

set die [$block getDieArea]
puts "die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
puts "done"
