library (sn13_constraint_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.15");
    index_2 ("0.02, 0.12");
  }
  cell (sn_presc23_x1) {
    area : 43.5456;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0042;
    }
    pin (MC) {
      direction : "input";
      capacitance : 0.0011;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.02, 0.12");
          values ( \
            "0.101, 0.102", \
            "0.103, 0.104" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.02, 0.12");
          values ( \
            "0.051, 0.052", \
            "0.053, 0.054" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.02, 0.12");
          values ( \
            "-0.091, -0.092", \
            "-0.093, -0.094" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.02, 0.12");
          values ( \
            "-0.041, -0.042", \
            "-0.043, -0.044" \
          );
        }
      }
    }
  }
}
