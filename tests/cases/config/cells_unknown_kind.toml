[[cell]]
name = "DFFHQNx1_ASAP7_75t_R"
kind = "flip-flop-latch"
clock = "CLK"
metastable_edge = "rise"
data = "D"
output = "QN"
output_inverted = true
master = ["N_M6_g", "N_M5_g"]
feedback_devices = ["M5", "M17"]
side_inputs = {}
tr_reference = { rise = "clock", fall = "clock" }

[cell.master_subnodes]
N_M6_g = ["N_M18_g", "N_M3_d", "N_M4_s", "N_M15_d", "N_M16_s", "N_8_1", "N_8_3", "N_8_4", "N_8_9", "N_8_10",
          "N_8_11", "N_8_12", "N_8_13", "N_8_14", "N_8_15", "N_8_16", "N_8_17", "N_8_18", "N_8_19", "N_8_20"]
N_M5_g = ["N_M17_g", "N_M6_d", "N_M7_s", "N_M18_d", "N_M19_s", "N_7_1", "N_7_3", "N_7_4", "N_7_10", "N_7_11",
          "N_7_12", "N_7_13", "N_7_14", "N_7_16", "N_7_17", "N_7_18", "N_7_19"]
