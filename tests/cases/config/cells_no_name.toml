[[cell]]
name = "DFFHQNx1_ASAP7_75t_R"
kind = "flip-flop"
clock = "CLK"
metastable_edge = "rise"
data = "D"
output = "QN"
master = ["N_M6_g", "N_M5_g"]

[[cell]]
kind = "flip-flop"
clock = "CLK"
metastable_edge = "fall"
data = "D"
output = "QN"
master = ["N_M6_g", "N_M5_g"]
