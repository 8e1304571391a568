# the kit's gate libraries hold timing groups on output pins (warning 1212); only they are quieted
suppress_msg 1212
foreach liberty $::env(SYNC2_KIT_LIBERTY) {
  read_liberty $liberty
}
unsuppress_msg 1212
read_liberty $::env(SYNC2_LIBERTY)
read_verilog $::env(SYNC2_NETLIST)
link_design $::env(SYNC2_TOP)

# the clock stays ideal, so its only edge shape is the transition set here
create_clock -name clk -period $::env(SYNC2_PERIOD) [get_ports clk]
set_clock_transition $::env(SYNC2_CLOCK_SLEW) [get_clocks clk]

# min paths take the lower end of each capacitance range, max paths the upper
foreach path_type {max min} {
  foreach transition {rise fall} {
    puts "sync2 arrival $path_type $transition"
    report_checks -unconstrained -path_delay $path_type -from [get_pins $::env(SYNC2_FROM)] \
      -${transition}_to [get_pins $::env(SYNC2_ENDPOINT)] -format full -digits 4 -fields {slew cap}
  }
}
