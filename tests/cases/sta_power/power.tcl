# ------------------------------------------------------------------------------------------------------------
# power.tcl  OpenSTA power of one uc_dff instance per case
# ------------------------------------------------------------------------------------------------------------

read_liberty uc_power.lib
read_verilog top.v
link_design top

proc uc_power_case { period clk_slew d_rise d_fall load density } {
  create_clock -name clk -period $period [get_ports CLK]
  set_clock_transition $clk_slew [get_clocks clk]
  set_input_transition -rise $d_rise [get_ports D]
  set_input_transition -fall $d_fall [get_ports D]
  set_load $load [get_ports Q]
  set_power_activity -input_ports D -density $density -duty 0.5
  puts "CASE $period $clk_slew $d_rise $d_fall $load $density"
  report_power -instances u1 -digits 8
}

# tests/test_sta_power.py puts one "uc_power_case PERIOD CLK_SLEW D_RISE D_FALL LOAD DENSITY" line per case here
@CASES@
