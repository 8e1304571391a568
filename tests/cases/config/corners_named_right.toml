[[corner]]
name = "tt_0p45v_m40c"
card = "tt"
vdd = 0.45
temp = -40

[[corner]]
card = "ff"
vdd = 0.45
temp = 125
