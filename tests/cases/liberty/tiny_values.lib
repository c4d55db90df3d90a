library (isr_tiny) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05");
  }
  cell (isr_rx_lvds) {
    pin (out) {
      direction : output;
      timing () {
        related_pin : "inp";
        cell_rise (delay_2x2) { values ("0.55, 0.58", "0.6, O.63"); }
        cell_fall (delay_2x2) { values ("0.55, 0.58", "0.6"); }
      }
    }
  }
}
