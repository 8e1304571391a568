[[corner]]
name = "tt_0p50v_25c"
card = "tt"
vdd = 0.50
temp = 25

[[corner]]
card = "tt"
vdd = 0.50
temp = 25
