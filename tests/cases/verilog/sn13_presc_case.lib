library (sn13_presc_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sn13_presc_case) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sn13_presc_case;
  lu_table_template (delay_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.035, 0.06, 0.1, 0.15");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.04, 0.06");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.15");
    index_2 ("0.01, 0.15");
  }
  cell (sn_presc23_x1) {
    area : 43.5456;
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "!(IQ1 | (Q & MC))";
    }
    ff (IQ2, IQN2) {
      clocked_on : "CLK";
      next_state : "IQ1";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0042;
      max_transition : 0.15;
    }
    pin (MC) {
      direction : "input";
      capacitance : 0.0011;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.0500, 0.0900", \
            "0.0400, 0.0800" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.0600, 0.1300", \
            "0.0300, 0.0700" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "-0.0200, -0.0400", \
            "0.0100, -0.0100" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "-0.0300, -0.0500", \
            "0.0200, -0.0200" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ2";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_6x6) {
          index_1 ("0.01, 0.02, 0.035, 0.06, 0.1, 0.15");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.04, 0.06");
          values ( \
            "0.0412, 0.0487, 0.0615, 0.0851, 0.1122, 0.1484", \
            "0.0436, 0.0511, 0.0640, 0.0877, 0.1149, 0.1511", \
            "0.0478, 0.0553, 0.0683, 0.0921, 0.1194, 0.1557", \
            "0.0553, 0.0629, 0.0760, 0.1000, 0.1275, 0.1640", \
            "0.0667, 0.0744, 0.0877, 0.1120, 0.1398, 0.1766", \
            "0.0802, 0.0880, 0.1015, 0.1262, 0.1543, 0.1914" \
          );
        }
        rise_transition (delay_6x6) {
          index_1 ("0.01, 0.02, 0.035, 0.06, 0.1, 0.15");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.04, 0.06");
          values ( \
            "0.0180, 0.0301, 0.0512, 0.0905, 0.1357, 0.1960", \
            "0.0185, 0.0305, 0.0515, 0.0907, 0.1358, 0.1961", \
            "0.0196, 0.0313, 0.0521, 0.0911, 0.1361, 0.1963", \
            "0.0219, 0.0331, 0.0534, 0.0920, 0.1367, 0.1967", \
            "0.0256, 0.0362, 0.0557, 0.0936, 0.1378, 0.1975", \
            "0.0301, 0.0402, 0.0589, 0.0959, 0.1395, 0.1987" \
          );
        }
        cell_fall (delay_6x6) {
          index_1 ("0.01, 0.02, 0.035, 0.06, 0.1, 0.15");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.04, 0.06");
          values ( \
            "0.0338, 0.0392, 0.0486, 0.0660, 0.0860, 0.1127", \
            "0.0361, 0.0415, 0.0510, 0.0685, 0.0886, 0.1154", \
            "0.0399, 0.0454, 0.0549, 0.0726, 0.0928, 0.1198", \
            "0.0466, 0.0522, 0.0619, 0.0798, 0.1003, 0.1276", \
            "0.0568, 0.0625, 0.0724, 0.0906, 0.1114, 0.1391", \
            "0.0690, 0.0748, 0.0849, 0.1035, 0.1247, 0.1528" \
          );
        }
        fall_transition (delay_6x6) {
          index_1 ("0.01, 0.02, 0.035, 0.06, 0.1, 0.15");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.04, 0.06");
          values ( \
            "0.0142, 0.0226, 0.0374, 0.0650, 0.0967, 0.1390", \
            "0.0146, 0.0229, 0.0376, 0.0651, 0.0968, 0.1391", \
            "0.0155, 0.0235, 0.0380, 0.0654, 0.0970, 0.1392", \
            "0.0173, 0.0249, 0.0390, 0.0660, 0.0974, 0.1395", \
            "0.0202, 0.0273, 0.0407, 0.0671, 0.0982, 0.1401", \
            "0.0238, 0.0305, 0.0432, 0.0688, 0.0994, 0.1410" \
          );
        }
      }
    }
  }
}
