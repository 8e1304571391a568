kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.7
temp = 25
lib = ["libs/tt_0p70v_25c/*.lib"]

[library]
cells = ["DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_SL"]
