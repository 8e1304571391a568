[[corner]]
name = "tt_0p50v_0c"
card = "tt"
vdd = 0.50
temp = 25
