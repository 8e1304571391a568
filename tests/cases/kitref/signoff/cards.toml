kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.7
temp = 25
lib = ["libs/tt_0p70v_25c/*.lib"]

[[corner]]
name = "ff_0p77v_0c"
process = "ff"
vdd = 0.77
temp = 0
lib = ["libs/ff_0p77v_0c/*.lib"]

[library]
cells = ["DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_SL"]
