[[corner]]
name = "tt_0p70v_25c"
card = "tt"
temp = 25
