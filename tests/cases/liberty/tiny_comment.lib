library (isr_tiny) {
  time_unit : "1ns";
  cell (isr_rx_lvds) {
    area : 1;
    /* the pins follow
    pin (out) {
      direction : output;
    }
  }
}
