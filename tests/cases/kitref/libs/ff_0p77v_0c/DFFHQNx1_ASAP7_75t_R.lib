library (stand_in_DFFHQNx1_ASAP7_75t_R_ff_0p77v_0c) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (ivs_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 40, 320");
    index_2 ("0.72, 2.88, 11.52, 46.08");
  }

  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (ivs_delay) {
          index_1 ("5, 40, 320");
          index_2 ("0.72, 2.88, 11.52, 46.08");
          values ( \
            "33.1, 36.9, 45.2, 78.4", \
            "38.6, 42.3, 50.8, 84.1", \
            "61.7, 65.5, 74.0, 107.3" \
          );
        }
      }
    }
  }
}
