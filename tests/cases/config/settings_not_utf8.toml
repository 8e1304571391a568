clock_slew_ps = 20
name = "ÿþ"
