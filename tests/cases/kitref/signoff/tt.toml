include = "signoff/tt.limits.toml"

[library]
cells = ["DFFHQNx1_ASAP7_75t_R"]
