# ------------------------------------------------------------------------------------------------------------
# checks.tcl  Setup and hold checks at u2/D of two_flop
# ------------------------------------------------------------------------------------------------------------

set case_dir [file dirname [file normalize [info script]]]
read_liberty $::env(UCHARGE_LIB)
read_verilog [file join $case_dir two_flop.v]
link_design two_flop

# clock, drivers and load
# An ideal clock's pins take the clock's own slew (set_clock_transition, 0 when unset) in delay and check
# calculation, not the input transition of its port, so both are set to one value.
set transition 0.08
create_clock -name clk -period 2 [get_ports clk]
set_clock_transition $transition [get_clocks clk]
set_input_transition $transition [get_ports {clk d}]
set_input_delay  0.3 -clock clk [get_ports d]
set_output_delay 0.3 -clock clk [get_ports q]
set_load 0.005 [get_ports q]

# one report and one record per check
# The reports end at u2/D because the worst setup path of the design ends at q. Each record holds OpenSTA's values
# in seconds at full precision, the margin being the library setup or hold time.
foreach {check min_max} {setup max hold min} {
  puts "UCHARGE_REPORT $check"
  report_checks -path_delay $min_max -to [get_pins u2/D] -format full_clock_expanded -fields {slew cap} -digits 4

  foreach path_end [find_timing_paths -path_delay $min_max -to [get_pins u2/D]] {
    if {![$path_end is_check]} {
      continue
    }
    set clock    [$path_end target_clk]
    set clk_edge [expr {[[$path_end target_clk_path] edge] eq "^" ? "rise" : "fall"}]
    set d_edge   [expr {[$path_end end_transition] eq "^" ? "rise" : "fall"}]

    # The check takes the ideal clock's own slew (the min one under the default single analysis) and the slew
    # of D of its own path delay.
    set clk_slew [$clock slew $clk_edge min]
    set d_slew   [[$path_end vertex] slew $d_edge $min_max]

    puts [format "UCHARGE_CHECK %s role %s pin %s clock %s clk_edge %s d_edge %s %s %s %s %s %s %s" \
            $check [$path_end check_role] [get_full_name [$path_end pin]] [get_name $clock] $clk_edge $d_edge \
            margin_s [$path_end margin] clk_slew_s $clk_slew d_slew_s $d_slew]
  }
}
