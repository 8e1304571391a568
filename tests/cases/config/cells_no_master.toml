[[cell]]
name = "DFFHQNx1_ASAP7_75t_R"
kind = "flip-flop"
clock = "CLK"
metastable_edge = "rise"
data = "D"
output = "QN"
