yosys -import

# the cells under test come last, so a kit file that holds the same cell name is overridden
foreach liberty $::env(MAP_KIT_LIBERTY) {
  read_liberty -lib $liberty
}
read_liberty -lib -overwrite $::env(MAP_LIBERTY)
read_verilog -sv $::env(MAP_RTL)

synth -top $::env(MAP_TOP) -noabc
dfflibmap -liberty $::env(MAP_FLOPS)
abc -script $::env(MAP_ABC)
opt_clean

check -assert
tee -q -o $::env(MAP_STAT) stat -json
write_verilog -noattr -noexpr $::env(MAP_NETLIST)
