[[corner]]
name = "ff_0p50v_25c"
card = "tt"
vdd = 0.50
temp = 25
