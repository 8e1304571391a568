[[corner]]
name = "xx_0p70v_25c"
card = "xx"
vdd = 0.70
temp = 25
