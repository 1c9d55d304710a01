library (sn13_dividers_ff) {
  comment : "written by char/char.tcl from ngspice runs of the extracted cells";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  default_max_capacitance : 0.06;
  default_max_transition : 0.15;
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sn13_dividers_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : sn13_dividers_ff;
  lu_table_template (TIMING_DELAY_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
  }
  power_lut_template (POWER_6x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.15");
  }
  power_lut_template (passive_POWER_6) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
  }
  cell (sn_tspcdiv2_x1) {
    area : 25.4016;
    cell_leakage_power : 1.75402e+07;
    leakage_power () {
      value : 5.21671e+06;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 2.98636e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 5.21677e+06;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 2.98636e+07;
      when : "CLK&!Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0560844, 0.0708729, 0.0869155, 0.117503, 0.178002, 0.238449", \
            "0.0604957, 0.0753468, 0.0914246, 0.122052, 0.182582, 0.243031", \
            "0.0683542, 0.0832061, 0.0992983, 0.12999, 0.19057, 0.251038", \
            "0.0793223, 0.0941172, 0.110202, 0.140939, 0.2016, 0.262098", \
            "0.0917317, 0.107041, 0.123223, 0.153995, 0.214698, 0.275224", \
            "0.100797, 0.116681, 0.13335, 0.164308, 0.225019, 0.285554" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0181592, 0.0341285, 0.0549765, 0.0980613, 0.185738, 0.273831", \
            "0.0183679, 0.0341663, 0.0550721, 0.0980983, 0.185757, 0.27386", \
            "0.018589, 0.0343824, 0.0551127, 0.0981223, 0.185793, 0.273887", \
            "0.0186939, 0.0345621, 0.055126, 0.0981669, 0.185801, 0.273888", \
            "0.0202616, 0.0354194, 0.0555514, 0.0982686, 0.185807, 0.273882", \
            "0.0216759, 0.0368335, 0.0567279, 0.0988637, 0.185856, 0.273862" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0586578, 0.0713381, 0.0855221, 0.11214, 0.164878, 0.217536", \
            "0.0619764, 0.0746181, 0.0887573, 0.11535, 0.168084, 0.220742", \
            "0.0689102, 0.0815652, 0.0956537, 0.122211, 0.174922, 0.227578", \
            "0.0780047, 0.0907123, 0.104799, 0.131299, 0.183985, 0.236622", \
            "0.0870465, 0.0997095, 0.113811, 0.140312, 0.19296, 0.245588", \
            "0.0944124, 0.107174, 0.121191, 0.147558, 0.200213, 0.252831" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0148952, 0.0293016, 0.0465597, 0.0820363, 0.154885, 0.2285", \
            "0.0148929, 0.0292743, 0.0465391, 0.0820157, 0.154878, 0.228503", \
            "0.0149967, 0.029273, 0.0464944, 0.0819959, 0.154873, 0.228488", \
            "0.0148978, 0.0291735, 0.0465241, 0.0819746, 0.15488, 0.22848", \
            "0.0149087, 0.0291605, 0.0464768, 0.0820353, 0.154901, 0.228502", \
            "0.0151111, 0.0290887, 0.0463587, 0.0818565, 0.154951, 0.228559" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00271377, 0.00295996, 0.00305218, 0.00308629, 0.00307784, 0.00306493", \
            "0.00237417, 0.00266304, 0.00276076, 0.00280478, 0.00280275, 0.00279128", \
            "0.00249158, 0.00247785, 0.00253813, 0.00258571, 0.00259456, 0.00258479", \
            "0.00212615, 0.00228667, 0.00236153, 0.0024258, 0.00245669, 0.00245578", \
            "0.00209654, 0.00215001, 0.00220257, 0.0022676, 0.00231317, 0.0023196", \
            "0.00204333, 0.00208385, 0.00213365, 0.00219903, 0.00225317, 0.00226382" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0131487, 0.0133244, 0.0133326, 0.0133415, 0.013353, 0.0133587", \
            "0.0126633, 0.0128653, 0.0128806, 0.0128928, 0.0129061, 0.0129122", \
            "0.0121993, 0.0120906, 0.0120989, 0.0121271, 0.0121675, 0.0121921", \
            "0.0123373, 0.0126184, 0.0126484, 0.0126504, 0.0126581, 0.0126665", \
            "0.0125121, 0.0125523, 0.0125399, 0.0125157, 0.012505, 0.0125084", \
            "0.0123012, 0.0123795, 0.0123886, 0.0123733, 0.0123593, 0.0123604" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00602061;
      rise_capacitance : 0.00601806;
      rise_capacitance_range (0.00570556, 0.00625845);
      fall_capacitance : 0.00602317;
      fall_capacitance_range (0.00536123, 0.00667387);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0335662, 0.0974552" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0140731, 0.0124297" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          values ( \
            "0.0114455, 0.0123911, 0.0123005, 0.0121282, 0.0120587, 0.0118274" \
          );
        }
      }
    }
  }
}
