[[corner]]
name = "tt_0p60v_25c"
card = "tt"
vdd = 0.50
temp = 25
