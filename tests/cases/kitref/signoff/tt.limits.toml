kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p70v_25c"
process = "tt"
vdd = 0.7
temp = 25
lib = ["libs/tt_0p70v_25c/*.lib"]

[[corner]]
name = "tt_0p50v_25c"
process = "tt"
vdd = 0.5
temp = 25
lib = ["libs/tt_0p50v_25c/*.lib"]
unlike_kit = "no kit table at 0.50 V"
