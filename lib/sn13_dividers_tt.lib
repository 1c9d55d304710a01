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
  cell (sn_tspcdiv2_x2) {
    area : 29.0304;
    cell_leakage_power : 7.0402e+06;
    leakage_power () {
      value : 44724.6;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.40357e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 44724;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 1.40357e+07;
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
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0705299, 0.0843127, 0.123781, 0.17234, 0.268294, 0.36399", \
            "0.0755751, 0.0894213, 0.12898, 0.177594, 0.273566, 0.369262", \
            "0.0845429, 0.098487, 0.138118, 0.18676, 0.282765, 0.378472", \
            "0.0970168, 0.110919, 0.150519, 0.199204, 0.295257, 0.390985", \
            "0.113149, 0.127019, 0.166569, 0.215255, 0.311363, 0.40712", \
            "0.127794, 0.141982, 0.181597, 0.230284, 0.326408, 0.422181" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0196494, 0.0323415, 0.0811335, 0.148981, 0.286563, 0.424452", \
            "0.0200766, 0.0325714, 0.0812228, 0.149086, 0.286646, 0.424554", \
            "0.0202258, 0.0327362, 0.0814354, 0.149171, 0.286706, 0.424623", \
            "0.0203478, 0.0329609, 0.0814914, 0.14925, 0.286764, 0.424667", \
            "0.0205734, 0.0330517, 0.0816019, 0.149254, 0.28676, 0.424671", \
            "0.0222858, 0.0340598, 0.0817652, 0.149307, 0.286769, 0.424668" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0812784, 0.0933746, 0.127781, 0.168393, 0.248484, 0.328369", \
            "0.0847693, 0.0968377, 0.131174, 0.171765, 0.251848, 0.331733", \
            "0.0921959, 0.104237, 0.138495, 0.179055, 0.259127, 0.339009", \
            "0.103206, 0.115245, 0.149463, 0.189989, 0.270048, 0.349925", \
            "0.115541, 0.127597, 0.161807, 0.202308, 0.282344, 0.362215", \
            "0.12534, 0.137355, 0.171645, 0.212152, 0.292184, 0.372054" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0166574, 0.027583, 0.0661081, 0.11846, 0.226456, 0.335238", \
            "0.0166442, 0.0275784, 0.0660836, 0.118445, 0.226463, 0.335245", \
            "0.0165665, 0.027537, 0.0660594, 0.118426, 0.226467, 0.335251", \
            "0.0165894, 0.0275559, 0.0660261, 0.1184, 0.226467, 0.335254", \
            "0.0166569, 0.02758, 0.0660205, 0.118407, 0.226471, 0.335256", \
            "0.0165141, 0.0275438, 0.0660859, 0.118443, 0.2265, 0.335284" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.00387833, 0.00416682, 0.00451595, 0.00463845, 0.00470219, 0.00436676", \
            "0.00361561, 0.0039086, 0.00424446, 0.00437225, 0.00443949, 0.00407702", \
            "0.00359138, 0.00379498, 0.0041272, 0.00426488, 0.00434047, 0.00392005", \
            "0.00360584, 0.00364884, 0.00392448, 0.00406682, 0.00415566, 0.00363777", \
            "0.00339908, 0.00351867, 0.0037689, 0.00391716, 0.00402142, 0.00333799", \
            "0.00334221, 0.00344165, 0.00367382, 0.00382196, 0.00393308, 0.00303146" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0123981, 0.0125586, 0.012672, 0.01274, 0.0127944, 0.0128168", \
            "0.0120186, 0.0122044, 0.0123216, 0.0123861, 0.0124377, 0.0124587", \
            "0.0114575, 0.0116988, 0.0120102, 0.0121161, 0.0121965, 0.0122304", \
            "0.0114767, 0.0115762, 0.0117023, 0.0117621, 0.0118118, 0.0118339", \
            "0.0111637, 0.011322, 0.0115745, 0.0116474, 0.0117043, 0.0117308", \
            "0.0111706, 0.0113599, 0.0115656, 0.0116248, 0.0116692, 0.011691" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00549129;
      rise_capacitance : 0.00548953;
      rise_capacitance_range (0.00490185, 0.00604267);
      fall_capacitance : 0.00549304;
      fall_capacitance_range (0.00500582, 0.00592224);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0518393, 0.150509" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0186094, 0.0534739" \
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
            "0.00877186, 0.00940642, 0.00910138, 0.00920068, 0.00910131, 0.00899567" \
          );
        }
      }
    }
  }
}
