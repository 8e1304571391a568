read_liberty $::env(SYNC2_LIBERTY)
read_verilog $::env(SYNC2_NETLIST)
link_design sync2

# the clock stays ideal, so its only edge shape is the transition set here
create_clock -name clk -period $::env(SYNC2_PERIOD) [get_ports clk]
set_clock_transition $::env(SYNC2_CLOCK_SLEW) [get_clocks clk]

foreach transition {rise fall} {
  puts "sync2 arrival $transition"
  report_checks -unconstrained -${transition}_to [get_pins $::env(SYNC2_ENDPOINT)] \
    -format full -digits 4 -fields {slew cap}
}
