library (stand_in_DFFLQNx2_ASAP7_75t_SL_tt_0p70v_25c) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (ivs_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 80");
    index_2 ("1.44, 23.04");
  }

  cell (DFFLQNx2_ASAP7_75t_SL) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (ivs_delay) {
          index_1 ("10, 80");
          index_2 ("1.44, 23.04");
          values ( \
            "47.1, 69.8", \
            "60.4, 83.2" \
          );
        }
      }
    }
  }
}
