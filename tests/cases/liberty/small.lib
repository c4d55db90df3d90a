/* A draft-like library in which the delay tables differ in their two
   dimensions, and one template gives the load first. */
library (isr_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  comment : "braces { and ; inside a string";
  voltage_map (vdd, 1.2);
  voltage_map (vdd33, 3.3);
  voltage_map (iovss, 0);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.02, 0.05");
  }
  // the fall tables give the load first
  lu_table_template (load_first_3x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.02, 0.05");
    index_2 ("0.1, 0.4");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.02, 0.05");
  }
  cell (isr_rx_lvds) {
    area : 10414.2;
    pg_pin (vdd) { pg_type : primary_power; voltage_name : vdd; }
    pg_pin (vdd33) { pg_type : primary_power; voltage_name : vdd33; }
    pg_pin (iovss) { pg_type : primary_ground; voltage_name : iovss; }
    leakage_power () { when : "inp & !inn"; value : 4000; }
    leakage_power () { when : "!inp & inn"; value : 4000; }
    pin (inp) { direction : input; capacitance : 0.125; }
    pin (inn) { direction : input; capacitance : 0.125; }
    pin (ibias) { direction : input; capacitance : 0.0; }
    pin (out) {
      direction : output;
      function : "inp & !inn";
      max_capacitance : 0.05;
      timing () {
        related_pin : "inp";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "0.50, 0.52, 0.60", \
            "0.56, 0.59, 0.70" \
          );
        }
        cell_fall (load_first_3x2) {
          values ("0.40, 0.46", "0.42, 0.49", "0.50, 0.60");
        }
        /* its own index, which the template's gives way to */
        rise_transition (delay_2x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.05");
          values ("0.03, 0.10", "0.04, 0.11", "0.05, 0.12");
        }
        fall_transition (delay_2x3) { values ("0.03, 0.04, 0.10", "0.04, 0.05, 0.11"); }
      }
      timing () {
        related_pin : "inn";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) { values ("0.51, 0.53, 0.61", "0.57, 0.60, 0.71"); }
        cell_fall (delay_2x3) { values ("0.41, 0.43, 0.51", "0.47, 0.50, 0.61"); }
        rise_transition (delay_2x3) { values ("0.03, 0.04, 0.10", "0.04, 0.05, 0.11"); }
        fall_transition (delay_2x3) { values ("0.03, 0.04, 0.10", "0.04, 0.05, 0.11"); }
      }
      internal_power () {
        related_pin : "inp";
        rise_power (power_2x3) { values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1"); }
        fall_power (power_2x3) { values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1"); }
      }
    }
  }
}
