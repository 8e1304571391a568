[[corner]]
name = "tt_0p70v_25c"
card = "tt"
vdd = 0.70 V
temp = 25
