cells = ["DFFHQNx1_ASAP7_75t_R"
corners = ["tt_0p70v_25c", "tt_0p50v_25c"]
