[[corner]]
card = "tt"
vdd = 0.70
temp = 125.1
