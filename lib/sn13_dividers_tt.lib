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
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.15");
    index_2 ("0.01, 0.15");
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
      value : 44723.1;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.40357e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 44723.5;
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
            "0.0773662, 0.0915592, 0.131515, 0.180173, 0.276132, 0.371821", \
            "0.0826245, 0.0969192, 0.137005, 0.185716, 0.2817, 0.377389", \
            "0.0917618, 0.106125, 0.146293, 0.195064, 0.291082, 0.386784", \
            "0.104107, 0.118504, 0.158648, 0.207437, 0.303505, 0.399224", \
            "0.120279, 0.134576, 0.174645, 0.223455, 0.319575, 0.415327", \
            "0.135549, 0.150021, 0.190109, 0.238902, 0.335054, 0.430825" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0206173, 0.0331013, 0.0815209, 0.149143, 0.286599, 0.424492", \
            "0.0207897, 0.0332502, 0.0816993, 0.149248, 0.286667, 0.424557", \
            "0.0209499, 0.0336078, 0.0818646, 0.149367, 0.286754, 0.42464", \
            "0.0211273, 0.0336434, 0.0820021, 0.149437, 0.286794, 0.424673", \
            "0.0212021, 0.0338895, 0.0820493, 0.149461, 0.28681, 0.424692", \
            "0.0223628, 0.0343477, 0.0821969, 0.149482, 0.2868, 0.424678" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.083302, 0.0956924, 0.130509, 0.171277, 0.251452, 0.331372", \
            "0.0866346, 0.0989927, 0.133729, 0.174473, 0.25464, 0.334559", \
            "0.0938584, 0.10619, 0.140819, 0.181527, 0.261682, 0.341598", \
            "0.104732, 0.117055, 0.151624, 0.192286, 0.272421, 0.352334", \
            "0.116952, 0.129295, 0.163839, 0.20446, 0.284569, 0.364476", \
            "0.126768, 0.139039, 0.173635, 0.214255, 0.294349, 0.374253" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0170832, 0.027987, 0.0664004, 0.118583, 0.226475, 0.335247", \
            "0.0170787, 0.0279863, 0.0663767, 0.118568, 0.226478, 0.335249", \
            "0.0170884, 0.0279651, 0.0663237, 0.118542, 0.226476, 0.335251", \
            "0.0170901, 0.0279895, 0.0663032, 0.118546, 0.226483, 0.335251", \
            "0.0171783, 0.0280089, 0.0662912, 0.118526, 0.226485, 0.335259", \
            "0.0169097, 0.0279062, 0.0663527, 0.118586, 0.226514, 0.335278" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0039859, 0.00405186, 0.00438328, 0.00451048, 0.00457233, 0.00421856", \
            "0.00368553, 0.00384043, 0.00419214, 0.00433068, 0.00439793, 0.00401466", \
            "0.00369349, 0.00376062, 0.00407413, 0.00421666, 0.00428989, 0.00384441", \
            "0.00346576, 0.00366092, 0.00394722, 0.00409434, 0.00418081, 0.00363242", \
            "0.00329328, 0.00349866, 0.00376708, 0.00391947, 0.00402235, 0.00330083", \
            "0.00332628, 0.00342377, 0.00365626, 0.00380658, 0.00391652, 0.00296445" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0128505, 0.0129931, 0.0131047, 0.0131983, 0.0132788, 0.0133122", \
            "0.0123975, 0.0125238, 0.01263, 0.0127221, 0.0128012, 0.0128343", \
            "0.011767, 0.0120564, 0.0123867, 0.0125118, 0.0126129, 0.0126569", \
            "0.011677, 0.0117396, 0.0118985, 0.0119869, 0.0120678, 0.0121055", \
            "0.0113289, 0.0116028, 0.0118854, 0.0119717, 0.0120486, 0.0120869", \
            "0.0113607, 0.0115455, 0.0117558, 0.0118284, 0.0118936, 0.0119279" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.0060414;
      rise_capacitance : 0.00603953;
      rise_capacitance_range (0.0048157, 0.0072014);
      fall_capacitance : 0.00604328;
      fall_capacitance_range (0.0054741, 0.00652523);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0557338, 0.156869" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0184179, 0.05516" \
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
            "0.0093121, 0.0099691, 0.00967156, 0.00977527, 0.00964826, 0.00952765" \
          );
        }
      }
    }
  }
  cell (sn_presc23_x1) {
    area : 43.5456;
    cell_leakage_power : 1.29288e+07;
    leakage_power () {
      value : 4347.35;
      when : "!CLK&!MC&!Q";
    }
    leakage_power () {
      value : 2.58549e+07;
      when : "CLK&!MC&!Q";
    }
    leakage_power () {
      value : 2.58549e+07;
      when : "CLK&!MC&Q";
    }
    leakage_power () {
      value : 4347.31;
      when : "!CLK&!MC&Q";
    }
    leakage_power () {
      value : 1235.7;
      when : "!CLK&MC&!Q";
    }
    leakage_power () {
      value : 2.58549e+07;
      when : "CLK&MC&!Q";
    }
    leakage_power () {
      value : 2.58549e+07;
      when : "CLK&MC&Q";
    }
    leakage_power () {
      value : 1235.71;
      when : "!CLK&MC&Q";
    }
    ff (IQ1,IQN1) {
      clocked_on : "CLK";
      next_state : "!(IQ1 | (Q & MC))";
    }
    ff (IQ2,IQN2) {
      clocked_on : "CLK";
      next_state : "IQ1";
    }
    pin (Q) {
      direction : "output";
      function : "IQ2";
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
            "0.113815, 0.135043, 0.159515, 0.207588, 0.303257, 0.398842", \
            "0.117598, 0.138824, 0.1633, 0.211384, 0.307057, 0.402644", \
            "0.125457, 0.14671, 0.17117, 0.219264, 0.314948, 0.410536", \
            "0.136861, 0.158101, 0.182562, 0.23064, 0.326343, 0.421937", \
            "0.149267, 0.170524, 0.194985, 0.243078, 0.338776, 0.434372", \
            "0.159065, 0.180303, 0.204768, 0.252849, 0.34856, 0.444161" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0209533, 0.0465216, 0.0803756, 0.149097, 0.286944, 0.424905", \
            "0.0208938, 0.0465487, 0.0803609, 0.149103, 0.286996, 0.424908", \
            "0.0208388, 0.0465839, 0.080382, 0.149104, 0.287004, 0.424913", \
            "0.0210136, 0.0465991, 0.0804078, 0.149087, 0.287004, 0.424949", \
            "0.0209185, 0.0466036, 0.0803982, 0.149103, 0.287006, 0.424948", \
            "0.021054, 0.0465967, 0.0804129, 0.149084, 0.287, 0.424951" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.103003, 0.122813, 0.143906, 0.184267, 0.264176, 0.343961", \
            "0.107781, 0.127597, 0.14869, 0.189054, 0.268967, 0.348754", \
            "0.116624, 0.136424, 0.15753, 0.197898, 0.277809, 0.357595", \
            "0.128924, 0.148742, 0.169847, 0.210222, 0.290139, 0.369929", \
            "0.143757, 0.163564, 0.184689, 0.225084, 0.305013, 0.384802", \
            "0.156151, 0.175999, 0.197136, 0.237544, 0.317481, 0.397277" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0208576, 0.040725, 0.0664438, 0.119683, 0.228058, 0.336846", \
            "0.0208106, 0.0406624, 0.0664079, 0.119662, 0.228042, 0.336835", \
            "0.0207705, 0.0407348, 0.0664638, 0.119699, 0.22806, 0.33685", \
            "0.0208828, 0.040722, 0.0664362, 0.119673, 0.228051, 0.336846", \
            "0.0207422, 0.0406815, 0.0664519, 0.119691, 0.228055, 0.336844", \
            "0.0209587, 0.0407424, 0.0664536, 0.119679, 0.228046, 0.336844" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0189846, 0.0191984, 0.0192707, 0.019309, 0.0193181, 0.0190939", \
            "0.0187158, 0.0189215, 0.0189937, 0.0190335, 0.0190444, 0.018805", \
            "0.0189219, 0.0190593, 0.0191175, 0.0191491, 0.0191556, 0.0188791", \
            "0.0180038, 0.0181156, 0.0181758, 0.0182118, 0.0182212, 0.0178849", \
            "0.0180099, 0.0181739, 0.0182369, 0.0182716, 0.0182793, 0.0178452", \
            "0.0178816, 0.0180322, 0.0180955, 0.0181319, 0.018139, 0.0175878" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00984041, 0.0100105, 0.0100718, 0.0101072, 0.0101247, 0.0101303", \
            "0.00937141, 0.00952721, 0.00956892, 0.00959003, 0.00959918, 0.00960175", \
            "0.00926709, 0.00941759, 0.00948713, 0.00952873, 0.00954894, 0.00955525", \
            "0.00908425, 0.00916536, 0.00920794, 0.009231, 0.00923912, 0.00924066", \
            "0.00885077, 0.0089769, 0.00901096, 0.00902808, 0.0090344, 0.00903603", \
            "0.00869759, 0.00881741, 0.00886951, 0.00890146, 0.00891599, 0.00892007" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00877858;
      rise_capacitance : 0.00877703;
      rise_capacitance_range (0.00769882, 0.00983479);
      fall_capacitance : 0.00878014;
      fall_capacitance_range (0.00840703, 0.00911413);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0376131, 0.128869" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0364633, 0.11863" \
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
            "0.0165113, 0.0177201, 0.01722, 0.0173219, 0.0173174, 0.0170924" \
          );
        }
      }
    }
    pin (MC) {
      direction : "input";
      capacitance : 0.00298676;
      rise_capacitance : 0.00297857;
      fall_capacitance : 0.00299494;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.11375, 0.16375", \
            "0.16375, 0.21375" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.0575, 0.110625", \
            "0.03875, 0.091875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "-0.110625, -0.160625", \
            "-0.1575, -0.210625" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "-0.054375, -0.1075", \
            "-0.035625, -0.08875" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("-5.08496e-05");
        }
        fall_power (scalar) {
          values ("0.00477819");
        }
      }
    }
  }
}
