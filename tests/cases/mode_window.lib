library (case) {
  cell (case) {
    pin (MC) {
      direction : "input";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.020");
        }
        fall_constraint (scalar) {
          values ("0.150");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("-0.005");
        }
        fall_constraint (scalar) {
          values ("-0.090");
        }
      }
    }
  }
}
