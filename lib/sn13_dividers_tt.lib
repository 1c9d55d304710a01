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
  lu_table_template (mpw_CONSTRAINT_5) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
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
    cell_leakage_power : 6.1996e+06;
    leakage_power () {
      value : 4242.14;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.2395e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 4242.17;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 1.2395e+07;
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
            "0.0760484, 0.0989256, 0.124071, 0.17252, 0.26844, 0.36412", \
            "0.0810905, 0.104022, 0.129218, 0.177725, 0.273652, 0.369332", \
            "0.0900477, 0.113056, 0.138272, 0.186809, 0.282776, 0.378462", \
            "0.102388, 0.125301, 0.150499, 0.199084, 0.295105, 0.390817", \
            "0.11831, 0.141176, 0.166345, 0.214937, 0.31102, 0.406767", \
            "0.132765, 0.155868, 0.181041, 0.229629, 0.325741, 0.42151" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0240716, 0.0492826, 0.0824985, 0.150639, 0.288329, 0.426258", \
            "0.024072, 0.0495405, 0.0826368, 0.150706, 0.288405, 0.426332", \
            "0.0244573, 0.0496458, 0.0827572, 0.150796, 0.288459, 0.426384", \
            "0.0244119, 0.049841, 0.0828457, 0.150837, 0.288494, 0.426421", \
            "0.0248325, 0.0499146, 0.0828981, 0.150856, 0.288493, 0.426418", \
            "0.0262124, 0.0504023, 0.0830541, 0.15089, 0.288493, 0.426419" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0797881, 0.0993536, 0.120536, 0.160917, 0.240975, 0.32085", \
            "0.0832082, 0.102718, 0.123857, 0.164215, 0.244265, 0.324138", \
            "0.0905846, 0.110041, 0.131125, 0.17145, 0.251484, 0.331355", \
            "0.101524, 0.120968, 0.14202, 0.182305, 0.262315, 0.342181", \
            "0.11353, 0.133033, 0.154057, 0.19431, 0.274297, 0.354157", \
            "0.123181, 0.142609, 0.163687, 0.203946, 0.283923, 0.363781" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0191637, 0.0402229, 0.066035, 0.119025, 0.227478, 0.336311", \
            "0.0191557, 0.0402102, 0.0660227, 0.119021, 0.227478, 0.336285", \
            "0.0190986, 0.0401594, 0.06602, 0.11903, 0.227486, 0.336315", \
            "0.0191925, 0.0402209, 0.0660284, 0.11904, 0.227494, 0.336319", \
            "0.019248, 0.0401858, 0.0659933, 0.119016, 0.227493, 0.336326", \
            "0.0190479, 0.0402041, 0.0661117, 0.119114, 0.227549, 0.336368" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00233208, 0.00254188, 0.00264337, 0.00271474, 0.00275031, 0.00257383", \
            "0.00215549, 0.00234562, 0.00244694, 0.00252187, 0.00255981, 0.00236913", \
            "0.00204214, 0.0022208, 0.00232066, 0.00240035, 0.00244248, 0.00222131", \
            "0.00196538, 0.00207616, 0.00216341, 0.00224543, 0.00229572, 0.00202465", \
            "0.00184492, 0.00195661, 0.00203963, 0.00212601, 0.00218618, 0.00183029", \
            "0.00177422, 0.00187646, 0.00195483, 0.00204133, 0.00210568, 0.00163805" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00957618, 0.00984473, 0.00997646, 0.010079, 0.010147, 0.0101727", \
            "0.00928593, 0.0095599, 0.00968901, 0.00978836, 0.00985456, 0.00987927", \
            "0.0096912, 0.00969009, 0.00966984, 0.00966447, 0.00967197, 0.00967787", \
            "0.00878738, 0.00894995, 0.00904076, 0.00911921, 0.0091798, 0.00920622", \
            "0.00904715, 0.00910906, 0.00913035, 0.00914904, 0.00917013, 0.00918209", \
            "0.00889191, 0.00901149, 0.00905435, 0.00908302, 0.00910781, 0.00912128" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00516263;
      rise_capacitance : 0.00516085;
      rise_capacitance_range (0.00466532, 0.00562688);
      fall_capacitance : 0.00516442;
      fall_capacitance_range (0.00459692, 0.00567344);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0509076, 0.0691186, 0.0905279, 0.116455, 0.147136" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0342695, 0.0527725, 0.0716506, 0.0921711, 0.114379" \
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
            "0.0083122, 0.00885353, 0.00865787, 0.00870483, 0.0086092, 0.00847666" \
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
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0598543, 0.0756236, 0.097282, 0.125143, 0.158114" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0330585, 0.0518316, 0.0716506, 0.0905279, 0.114379" \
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
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0440842, 0.0620469, 0.0827409, 0.10454, 0.132082" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0456991, 0.0620469, 0.0812657, 0.100846, 0.125143" \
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
  cell (sn_tspcdiv2_gr) {
    area : 47.1744;
    cell_leakage_power : 5.64322e+06;
    leakage_power () {
      value : 957.341;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.12855e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 957.336;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 1.12855e+07;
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
            "0.0824306, 0.106695, 0.132287, 0.180816, 0.276684, 0.372336", \
            "0.0875302, 0.111949, 0.137616, 0.186215, 0.282091, 0.37774", \
            "0.0964273, 0.120916, 0.146646, 0.195303, 0.291216, 0.386875", \
            "0.108392, 0.132826, 0.158529, 0.207221, 0.303177, 0.398851", \
            "0.123921, 0.148192, 0.17384, 0.222549, 0.318556, 0.414258", \
            "0.138709, 0.163082, 0.188721, 0.237412, 0.333453, 0.429177" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0251016, 0.0501576, 0.0825816, 0.1499, 0.287221, 0.425116", \
            "0.0253621, 0.0502859, 0.0827381, 0.150042, 0.287312, 0.425177", \
            "0.025644, 0.0506003, 0.0829342, 0.150125, 0.287371, 0.425249", \
            "0.0254699, 0.050639, 0.0829723, 0.15017, 0.287386, 0.425257", \
            "0.0257319, 0.0506076, 0.0829374, 0.150144, 0.287375, 0.425251", \
            "0.0264809, 0.0509451, 0.0830412, 0.150115, 0.287342, 0.425227" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0912342, 0.111452, 0.133174, 0.173699, 0.253819, 0.333732", \
            "0.0947569, 0.114942, 0.136623, 0.177127, 0.257239, 0.337151", \
            "0.102251, 0.122403, 0.144026, 0.184496, 0.264597, 0.344507", \
            "0.113847, 0.134006, 0.155583, 0.196015, 0.2761, 0.356005", \
            "0.127999, 0.148193, 0.16976, 0.210162, 0.290219, 0.370116", \
            "0.139514, 0.159811, 0.181396, 0.221791, 0.301833, 0.381728" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0189929, 0.0403798, 0.065961, 0.118462, 0.226531, 0.335357", \
            "0.0190148, 0.0403722, 0.065945, 0.118452, 0.226584, 0.335393", \
            "0.019193, 0.040369, 0.0659222, 0.118432, 0.226585, 0.335394", \
            "0.0192629, 0.0403, 0.0658593, 0.118404, 0.226578, 0.335392", \
            "0.0192209, 0.0402253, 0.0658346, 0.1184, 0.226573, 0.33539", \
            "0.01945, 0.0404676, 0.0659472, 0.118445, 0.226609, 0.335418" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0026693, 0.00278791, 0.00286528, 0.00291862, 0.00294265, 0.00275696", \
            "0.00243279, 0.00255501, 0.00263558, 0.00269353, 0.00271946, 0.00251834", \
            "0.0023847, 0.00249715, 0.00257449, 0.00263609, 0.00266509, 0.0024321", \
            "0.00220427, 0.00233159, 0.00240533, 0.00247145, 0.00250786, 0.00222287", \
            "0.00205681, 0.00215055, 0.00221944, 0.00228922, 0.00233398, 0.00196177", \
            "0.0019722, 0.00205148, 0.00211469, 0.00218445, 0.00223317, 0.00174535" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0113869, 0.0115653, 0.0116474, 0.0117225, 0.0117817, 0.0118071", \
            "0.0110264, 0.0112048, 0.0112823, 0.0113529, 0.0114093, 0.0114338", \
            "0.0106986, 0.0107698, 0.0108134, 0.0108542, 0.010889, 0.0109045", \
            "0.0104709, 0.0105817, 0.0106061, 0.010633, 0.0106629, 0.0106789", \
            "0.0100303, 0.010157, 0.0102305, 0.010287, 0.0103311, 0.0103517", \
            "0.0101293, 0.010244, 0.01029, 0.0103225, 0.0103503, 0.0103653" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.0061383;
      rise_capacitance : 0.00613639;
      rise_capacitance_range (0.00568649, 0.00655871);
      fall_capacitance : 0.00614021;
      fall_capacitance_range (0.00562302, 0.00659759);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0587872, 0.0769963, 0.097282, 0.125143, 0.158114" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0417681, 0.0609407, 0.0827409, 0.106438, 0.136921" \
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
            "0.00977806, 0.010357, 0.0100399, 0.0100631, 0.010141, 0.010017" \
          );
        }
      }
    }
  }
}
