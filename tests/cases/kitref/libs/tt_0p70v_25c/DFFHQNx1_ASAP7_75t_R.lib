library (stand_in_DFFHQNx1_ASAP7_75t_R_tt_0p70v_25c) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (ivs_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 80");
    index_2 ("1.44, 23.04");
  }

  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (ivs_delay) {
          index_1 ("10, 80");
          index_2 ("1.44, 23.04");
          values ( \
            "51.2, 74.8", \
            "66.3, 90.1" \
          );
        }
        cell_fall (ivs_delay) {
          index_1 ("10, 80");
          index_2 ("1.44, 23.04");
          values ( \
            "49.7, 70.4", \
            "63.5, 85.9" \
          );
        }
        rise_transition (ivs_delay) {
          index_1 ("10, 80");
          index_2 ("1.44, 23.04");
          values ( \
            "9.8, 61.5", \
            "14.2, 66.7" \
          );
        }
        fall_transition (ivs_delay) {
          values ( \
            "8.9, 55.3", \
            "13.1, 60.2" \
          );
        }
      }
    }
  }
}
