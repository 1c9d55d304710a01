library (three_slews) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.04, 0.15");
  }
  cell (sn_tspcdiv2_x1) {
    pin (Q) {
      direction : "output";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.01, 0.04, 0.15");
          values ( \
            "0.05, 0.08, 0.15" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.01, 0.04, 0.15");
          values ( \
            "0.03, 0.05, 0.11" \
          );
        }
      }
    }
  }
}
