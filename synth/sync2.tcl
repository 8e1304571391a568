yosys -import

read_liberty -lib $::env(SYNC2_LIBERTY)
if {$::env(SYNC2_FALLING)} {
  read_verilog -DCLOCK_FALLING $::env(SYNC2_RTL)
} else {
  read_verilog $::env(SYNC2_RTL)
}

synth -top sync2 -noabc
dfflibmap -liberty $::env(SYNC2_LIBERTY)
opt
opt_clean

check -assert
tee -q -o $::env(SYNC2_STAT) stat -json
write_verilog -noattr -noexpr $::env(SYNC2_NETLIST)
