library (isr_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ps";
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
        cell_rise (delay_2x2) { values ("500, 540", "600, 640"); }
        cell_fall (delay_2x2) { values ("400, 440", "500, 540"); }
        rise_transition (delay_2x2) { values ("30, 100", "30, 100"); }
        fall_transition (delay_2x2) { values ("30, 100", "30, 100"); }
      }
      timing () {
        related_pin : "inn";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("520, 560", "620, 660"); }
        cell_fall (delay_2x2) { values ("420, 460", "520, 560"); }
        rise_transition (delay_2x2) { values ("30, 100", "30, 100"); }
        fall_transition (delay_2x2) { values ("30, 100", "30, 100"); }
      }
    }
  }
}
