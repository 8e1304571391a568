clock_slew_ps = 20
data_slew_ps = 20
load_ff = 2.88

[default
phase_ps = 300
