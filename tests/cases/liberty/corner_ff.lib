library (isr_ff) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05");
  }
  cell (isr_rx_lvds) {
    pin (inp) { direction : input; capacitance : 0.125; }
    pin (inn) { direction : input; capacitance : 0.125; }
    pin (out) {
      direction : output;
      function : "inp & !inn";
      timing () {
        related_pin : "inp";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.400, 0.440", "0.500, 0.540"); }
        cell_fall (delay_2x2) { values ("0.300, 0.340", "0.400, 0.440"); }
        rise_transition (delay_2x2) { values ("0.03, 0.1", "0.03, 0.1"); }
        fall_transition (delay_2x2) { values ("0.03, 0.1", "0.03, 0.1"); }
      }
      timing () {
        related_pin : "inn";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.420, 0.460", "0.520, 0.560"); }
        cell_fall (delay_2x2) { values ("0.320, 0.360", "0.420, 0.460"); }
        rise_transition (delay_2x2) { values ("0.03, 0.1", "0.03, 0.1"); }
        fall_transition (delay_2x2) { values ("0.03, 0.1", "0.03, 0.1"); }
      }
    }
  }
}
