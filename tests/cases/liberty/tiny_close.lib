library (isr_tiny) {
  time_unit : "1ns";
  cell (isr_rx_lvds) {
    area : 1;
    pin (out) {
      direction : output;
    }
    }
  }
}
