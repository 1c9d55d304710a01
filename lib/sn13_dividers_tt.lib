library (sn13_dividers_tt) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sn13_dividers_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sn13_dividers_tt;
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
    cell_leakage_power : 6.34921e+06;
    leakage_power () {
      value : 5145.77;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.26933e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 5145.77;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 1.26933e+07;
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
            "0.0767654, 0.0996733, 0.124834, 0.173291, 0.269209, 0.364887", \
            "0.0818012, 0.104793, 0.130004, 0.178502, 0.274432, 0.370114", \
            "0.090772, 0.11383, 0.13906, 0.187602, 0.283569, 0.379254", \
            "0.103121, 0.126089, 0.151305, 0.199889, 0.295907, 0.391622", \
            "0.119092, 0.142008, 0.167191, 0.215787, 0.311866, 0.407611", \
            "0.133675, 0.156806, 0.18199, 0.230591, 0.326696, 0.422463" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0240971, 0.0494005, 0.0825228, 0.150634, 0.288305, 0.426252", \
            "0.0241375, 0.0496041, 0.082668, 0.150693, 0.288388, 0.426314", \
            "0.0245615, 0.0496834, 0.0827686, 0.150799, 0.288453, 0.426379", \
            "0.0244366, 0.0499223, 0.0828883, 0.150826, 0.288478, 0.42641", \
            "0.0249262, 0.0499125, 0.0829134, 0.150863, 0.288489, 0.426415", \
            "0.0261864, 0.0505114, 0.0831125, 0.150888, 0.288484, 0.42641" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.079894, 0.0996392, 0.121027, 0.16142, 0.241458, 0.321325", \
            "0.0833367, 0.103023, 0.124357, 0.164727, 0.244758, 0.324623", \
            "0.090754, 0.110382, 0.131656, 0.171987, 0.252002, 0.331866", \
            "0.101739, 0.121359, 0.142588, 0.182878, 0.262871, 0.342729", \
            "0.113782, 0.133462, 0.154664, 0.194922, 0.27489, 0.354742", \
            "0.123458, 0.143075, 0.164326, 0.204592, 0.284553, 0.364402" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0193704, 0.0406376, 0.0664358, 0.119195, 0.227492, 0.336315", \
            "0.0193537, 0.0406152, 0.0664088, 0.119182, 0.22749, 0.336292", \
            "0.0192879, 0.0406203, 0.0663929, 0.11918, 0.227506, 0.336325", \
            "0.0194522, 0.0406507, 0.0663818, 0.119177, 0.227513, 0.336333", \
            "0.0194254, 0.0406014, 0.0663557, 0.119159, 0.227504, 0.336328", \
            "0.0193191, 0.0406249, 0.0664566, 0.119244, 0.227563, 0.336378" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00218754, 0.00239308, 0.0024948, 0.00256661, 0.00260266, 0.0024258", \
            "0.00195509, 0.00213264, 0.00223257, 0.0023075, 0.00234592, 0.00215468", \
            "0.00184866, 0.00203349, 0.00213381, 0.00221397, 0.00225661, 0.00203469", \
            "0.00175426, 0.00187229, 0.00196023, 0.00204233, 0.00209285, 0.00182066", \
            "0.00164182, 0.00175151, 0.00183401, 0.00192014, 0.00198037, 0.00162289", \
            "0.0015741, 0.00167566, 0.00175376, 0.00184, 0.00190446, 0.00143442" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00986685, 0.0100308, 0.0101278, 0.0102066, 0.0102602, 0.0102806", \
            "0.0094802, 0.00965655, 0.00975476, 0.0098334, 0.00988691, 0.00990698", \
            "0.00977699, 0.00985322, 0.00985369, 0.00985966, 0.0098721, 0.00987936", \
            "0.0090237, 0.00910664, 0.00916906, 0.00922774, 0.00927575, 0.00929728", \
            "0.00921292, 0.00933888, 0.00937114, 0.00939349, 0.00941486, 0.00942632", \
            "0.00902441, 0.00913976, 0.00917901, 0.00920363, 0.00922463, 0.0092362" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00538434;
      rise_capacitance : 0.00538227;
      rise_capacitance_range (0.00487727, 0.00585791);
      fall_capacitance : 0.0053864;
      fall_capacitance_range (0.00486016, 0.00585542);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.046743, 0.142919" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0184179, 0.0534739" \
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
            "0.00860757, 0.00925272, 0.00895191, 0.00902331, 0.00893878, 0.00881371" \
          );
        }
      }
    }
  }
}
