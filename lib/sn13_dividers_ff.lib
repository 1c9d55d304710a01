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
    cell_leakage_power : 1.68292e+07;
    leakage_power () {
      value : 4.36595e+06;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 2.92923e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 4.36594e+06;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 2.92924e+07;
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
            "0.0523446, 0.0674776, 0.0836656, 0.114435, 0.175156, 0.2357", \
            "0.0566704, 0.0718626, 0.0880723, 0.118876, 0.179617, 0.240164", \
            "0.0643654, 0.0795354, 0.0957394, 0.126595, 0.187369, 0.247925", \
            "0.0752496, 0.0903243, 0.106522, 0.137388, 0.198199, 0.258773", \
            "0.0869982, 0.102695, 0.118966, 0.149845, 0.210671, 0.27126", \
            "0.0953853, 0.111665, 0.128428, 0.159514, 0.22032, 0.280912" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0164316, 0.0324639, 0.0533713, 0.0965261, 0.184279, 0.272368", \
            "0.0166365, 0.032564, 0.0534295, 0.0965583, 0.184354, 0.272452", \
            "0.0167803, 0.0327349, 0.0534674, 0.09662, 0.184391, 0.272477", \
            "0.0170356, 0.0328482, 0.0535617, 0.0966509, 0.184398, 0.272475", \
            "0.0187183, 0.0339237, 0.054009, 0.0967572, 0.184398, 0.272472", \
            "0.0203764, 0.0353606, 0.0552761, 0.0974254, 0.184451, 0.272453" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0538073, 0.0666561, 0.0806676, 0.107331, 0.160133, 0.21282", \
            "0.0571766, 0.0699904, 0.0839647, 0.110603, 0.163398, 0.216079", \
            "0.063962, 0.0767724, 0.0907112, 0.117322, 0.170101, 0.222775", \
            "0.0723287, 0.0851619, 0.0991111, 0.125667, 0.178438, 0.231099", \
            "0.0806296, 0.0933584, 0.107298, 0.133877, 0.186647, 0.239309", \
            "0.0874188, 0.10025, 0.114082, 0.140468, 0.193236, 0.245912" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0130328, 0.0270697, 0.0445414, 0.0803686, 0.153566, 0.227188", \
            "0.0130367, 0.0270599, 0.0445321, 0.0803616, 0.153637, 0.227242", \
            "0.0130506, 0.0270672, 0.044516, 0.0803582, 0.153639, 0.227237", \
            "0.0132615, 0.0271679, 0.0445765, 0.0803511, 0.153662, 0.22724", \
            "0.0133662, 0.0269569, 0.0444974, 0.0804154, 0.153722, 0.227296", \
            "0.0135063, 0.0270026, 0.0441794, 0.0801805, 0.153695, 0.227336" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00272475, 0.00279102, 0.00290833, 0.00299836, 0.00304548, 0.00305885", \
            "0.00243347, 0.00259414, 0.00272288, 0.00282065, 0.00287429, 0.00288951", \
            "0.00227668, 0.00236844, 0.00246799, 0.00256504, 0.00262784, 0.00264662", \
            "0.00204484, 0.00218994, 0.00229798, 0.00240651, 0.00248391, 0.00250863", \
            "0.00205542, 0.00208145, 0.00215985, 0.00225894, 0.00234383, 0.00237356", \
            "0.00196101, 0.00202325, 0.00209608, 0.00219225, 0.00228188, 0.00231441" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.012017, 0.011915, 0.0119879, 0.0120725, 0.0121473, 0.0121812", \
            "0.0109285, 0.0108836, 0.0109649, 0.0110499, 0.0111215, 0.0111547", \
            "0.0117112, 0.0120081, 0.0120556, 0.0120909, 0.0121183, 0.0121299", \
            "0.010941, 0.0110198, 0.0110959, 0.011159, 0.0112076, 0.0112307", \
            "0.0111062, 0.0112581, 0.0113029, 0.0113348, 0.0113628, 0.0113791", \
            "0.0111512, 0.0112979, 0.0113618, 0.0114035, 0.0114328, 0.0114489" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00529309;
      rise_capacitance : 0.00529117;
      rise_capacitance_range (0.00475784, 0.00576171);
      fall_capacitance : 0.00529501;
      fall_capacitance_range (0.00475588, 0.00583153);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0361697, 0.0527725, 0.0691186, 0.0842427, 0.0990478" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0239143, 0.0402921, 0.0527725, 0.0631731, 0.0666761" \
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
            "0.010432, 0.0113459, 0.010606, 0.0106314, 0.0105061, 0.0103046" \
          );
        }
      }
    }
  }
  cell (sn_tspcdiv2_x2) {
    area : 29.0304;
    cell_leakage_power : 2.43081e+07;
    leakage_power () {
      value : 1.52743e+07;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 3.33418e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 1.52744e+07;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 3.33418e+07;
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
            "0.0536732, 0.063298, 0.089473, 0.12049, 0.181282, 0.241842", \
            "0.0581517, 0.0678217, 0.0940688, 0.125146, 0.185958, 0.246517", \
            "0.065936, 0.0755954, 0.101863, 0.132961, 0.193797, 0.254366", \
            "0.0770544, 0.0866471, 0.11283, 0.14393, 0.2048, 0.265387", \
            "0.0898884, 0.0999713, 0.126321, 0.157426, 0.218303, 0.278899", \
            "0.0991859, 0.109855, 0.137173, 0.168391, 0.229256, 0.289853" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0143068, 0.0226483, 0.053167, 0.0959195, 0.183419, 0.27147", \
            "0.0147696, 0.0227624, 0.0532664, 0.0959824, 0.183487, 0.271512", \
            "0.0149551, 0.0229908, 0.0533817, 0.0960739, 0.183533, 0.271545", \
            "0.0148883, 0.0230249, 0.0534764, 0.0961042, 0.183533, 0.271543", \
            "0.0164271, 0.0243723, 0.053835, 0.0962066, 0.183534, 0.271535", \
            "0.0182034, 0.0259777, 0.0550543, 0.0966806, 0.183588, 0.271541" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0560088, 0.0641559, 0.0871096, 0.114033, 0.166909, 0.219621", \
            "0.0592987, 0.0674249, 0.0903137, 0.117211, 0.170078, 0.222787", \
            "0.0660238, 0.0741317, 0.0969684, 0.123832, 0.176684, 0.22939", \
            "0.0744979, 0.0826994, 0.105504, 0.132344, 0.185178, 0.237883", \
            "0.0831187, 0.0911467, 0.113885, 0.140739, 0.193566, 0.24627", \
            "0.0902195, 0.0983232, 0.12085, 0.147492, 0.200359, 0.253063" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0118267, 0.019004, 0.0446835, 0.0800776, 0.15293, 0.226455", \
            "0.0118263, 0.0190118, 0.0446528, 0.0800621, 0.152936, 0.226464", \
            "0.0118471, 0.0190153, 0.044631, 0.0800475, 0.152939, 0.226471", \
            "0.0118694, 0.0190978, 0.0447178, 0.0800044, 0.152937, 0.226493", \
            "0.0118552, 0.0187809, 0.0446774, 0.0800681, 0.152983, 0.226531", \
            "0.0119379, 0.0187831, 0.0443144, 0.0797858, 0.15305, 0.226622" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.00392042, 0.00450083, 0.00493421, 0.00509521, 0.00518603, 0.00521284", \
            "0.00369236, 0.00429479, 0.004664, 0.00483387, 0.00493128, 0.0049591", \
            "0.00446757, 0.00435167, 0.00478383, 0.00497004, 0.00507954, 0.00510823", \
            "0.00402853, 0.0041934, 0.00440574, 0.00458506, 0.004716, 0.00475519", \
            "0.00412014, 0.0040917, 0.00428804, 0.00445665, 0.00460059, 0.00464784", \
            "0.0040497, 0.00403493, 0.00419222, 0.00434866, 0.00449802, 0.00454919" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0157698, 0.0161871, 0.0160475, 0.0161463, 0.0162579, 0.0163089", \
            "0.0145407, 0.0151011, 0.0150296, 0.0151214, 0.0152235, 0.01527", \
            "0.0143637, 0.0141447, 0.0147267, 0.0149009, 0.0150275, 0.0150844", \
            "0.01377, 0.0149047, 0.0152073, 0.0152533, 0.0153075, 0.0153384", \
            "0.0141234, 0.0145844, 0.0149092, 0.0149964, 0.0150722, 0.015114", \
            "0.0142438, 0.0144231, 0.0146874, 0.0147824, 0.0148572, 0.014898" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00619474;
      rise_capacitance : 0.00619266;
      rise_capacitance_range (0.0049985, 0.00735398);
      fall_capacitance : 0.00619683;
      fall_capacitance_range (0.00566069, 0.00669721);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0402921, 0.0577391, 0.0756236, 0.0938442, 0.11234" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0234879, 0.0388683, 0.0518316, 0.0620469, 0.0666761" \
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
            "0.0118832, 0.0126666, 0.0120312, 0.0119133, 0.011827, 0.0115875" \
          );
        }
      }
    }
  }
  cell (sn_presc23_x1) {
    area : 43.5456;
    cell_leakage_power : 3.1934e+07;
    leakage_power () {
      value : 3.61654e+06;
      when : "!CLK&!MC&!Q";
    }
    leakage_power () {
      value : 6.1688e+07;
      when : "CLK&!MC&!Q";
    }
    leakage_power () {
      value : 6.1688e+07;
      when : "CLK&!MC&Q";
    }
    leakage_power () {
      value : 3.61659e+06;
      when : "!CLK&!MC&Q";
    }
    leakage_power () {
      value : 743610;
      when : "!CLK&MC&!Q";
    }
    leakage_power () {
      value : 6.16879e+07;
      when : "CLK&MC&!Q";
    }
    leakage_power () {
      value : 6.1688e+07;
      when : "CLK&MC&Q";
    }
    leakage_power () {
      value : 743607;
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
            "0.0762709, 0.0900542, 0.105597, 0.136031, 0.196574, 0.257053", \
            "0.0799105, 0.0936756, 0.109222, 0.139672, 0.200213, 0.260695", \
            "0.0870252, 0.10077, 0.116339, 0.146793, 0.207345, 0.267818", \
            "0.0955753, 0.109399, 0.124943, 0.155377, 0.215939, 0.276425", \
            "0.103762, 0.117597, 0.133141, 0.163583, 0.224144, 0.28463", \
            "0.110487, 0.124247, 0.139825, 0.170267, 0.230833, 0.291314" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0143792, 0.0301828, 0.0515464, 0.0952625, 0.183267, 0.271428", \
            "0.0143362, 0.0302133, 0.0515353, 0.0952608, 0.1833, 0.271428", \
            "0.0142403, 0.0302476, 0.0515133, 0.095284, 0.183359, 0.271465", \
            "0.0144374, 0.0301115, 0.0515733, 0.0952826, 0.183339, 0.271479", \
            "0.0143781, 0.0300997, 0.0515806, 0.0952952, 0.183342, 0.27148", \
            "0.0141304, 0.0302335, 0.0515609, 0.0953061, 0.183368, 0.271475" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0689817, 0.0821634, 0.0961023, 0.12276, 0.175471, 0.2281", \
            "0.0732224, 0.0864091, 0.100361, 0.127009, 0.179721, 0.23235", \
            "0.0809962, 0.0941489, 0.108116, 0.134759, 0.187481, 0.240107", \
            "0.0910097, 0.104164, 0.118144, 0.144802, 0.197534, 0.250162", \
            "0.100745, 0.113981, 0.127998, 0.154676, 0.207419, 0.26005", \
            "0.107662, 0.120928, 0.134967, 0.161678, 0.214427, 0.267058" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0140816, 0.0274835, 0.0447161, 0.0807078, 0.153862, 0.227455", \
            "0.0143533, 0.02752, 0.044744, 0.0807187, 0.153949, 0.227496", \
            "0.0144456, 0.0275029, 0.0448123, 0.0807107, 0.153956, 0.227512", \
            "0.0144831, 0.0275224, 0.0448217, 0.080712, 0.153957, 0.227512", \
            "0.014386, 0.0276292, 0.0448958, 0.0806989, 0.153952, 0.227519", \
            "0.014799, 0.0277196, 0.044982, 0.0807772, 0.153973, 0.227517" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0256268, 0.0259016, 0.0259741, 0.0260139, 0.0260225, 0.0260183", \
            "0.0235791, 0.0238167, 0.0238818, 0.0239198, 0.02393, 0.0239264", \
            "0.0213699, 0.0215466, 0.0216493, 0.0217098, 0.0217376, 0.0217433", \
            "0.0221055, 0.0224328, 0.0225177, 0.0225651, 0.0225813, 0.0225789", \
            "0.0222822, 0.0224928, 0.0225679, 0.022615, 0.0226366, 0.0226378", \
            "0.0225382, 0.0227161, 0.0227952, 0.0228444, 0.0228667, 0.0228666" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0120911, 0.0120046, 0.0119597, 0.0119397, 0.0119281, 0.0119232", \
            "0.0117895, 0.0116385, 0.0116338, 0.0116512, 0.0116633, 0.0116664", \
            "0.0108782, 0.0112904, 0.0113532, 0.0113607, 0.0113551, 0.0113521", \
            "0.0109164, 0.0107516, 0.0108033, 0.0108705, 0.0109145, 0.01093", \
            "0.0105073, 0.0106083, 0.0106741, 0.0107194, 0.0107425, 0.0107497", \
            "0.0103604, 0.0104916, 0.0105617, 0.0106121, 0.0106393, 0.010648" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00901065;
      rise_capacitance : 0.00900866;
      rise_capacitance_range (0.00789022, 0.0101531);
      fall_capacitance : 0.00901264;
      fall_capacitance_range (0.00869096, 0.00937192);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0330585, 0.0491086, 0.0643198, 0.0783939, 0.0905279" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0296761, 0.0448844, 0.0567097, 0.0691186, 0.0769963" \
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
            "0.0205296, 0.0221922, 0.0216985, 0.0213105, 0.0211327, 0.0207466" \
          );
        }
      }
    }
    pin (MC) {
      direction : "input";
      capacitance : 0.00305953;
      rise_capacitance : 0.00305112;
      fall_capacitance : 0.00306795;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.073125, 0.110625", \
            "0.110625, 0.148125" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.041875, 0.079375", \
            "0.029375, 0.066875" \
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
            "-0.066875, -0.1075", \
            "-0.1075, -0.145" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "-0.035625, -0.07625", \
            "-0.02625, -0.06375" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("-0.000285117");
        }
        fall_power (scalar) {
          values ("0.00585934");
        }
      }
    }
  }
  cell (sn_tspcdiv2_gr) {
    area : 47.1744;
    cell_leakage_power : 1.48832e+07;
    leakage_power () {
      value : 1.38148e+06;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 2.83849e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 1.38148e+06;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 2.83849e+07;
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
            "0.0549177, 0.070915, 0.0874371, 0.118325, 0.178996, 0.239516", \
            "0.0592003, 0.0752625, 0.0918163, 0.122733, 0.183428, 0.243949", \
            "0.0666092, 0.0826294, 0.0991761, 0.130128, 0.190847, 0.25138", \
            "0.0770879, 0.0929709, 0.10947, 0.140423, 0.201182, 0.261731", \
            "0.0888632, 0.105346, 0.121927, 0.152893, 0.213661, 0.274218", \
            "0.097495, 0.114624, 0.131696, 0.162849, 0.223626, 0.284185" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0171111, 0.0329161, 0.0534244, 0.0961093, 0.183547, 0.271565", \
            "0.0172362, 0.0330466, 0.0535549, 0.0961789, 0.183596, 0.271628", \
            "0.0172104, 0.0330858, 0.0535883, 0.0962028, 0.18361, 0.271655", \
            "0.0172211, 0.0330855, 0.0535625, 0.0961733, 0.183602, 0.271648", \
            "0.0188817, 0.0340792, 0.0539876, 0.0962756, 0.18359, 0.27162", \
            "0.020259, 0.0354044, 0.0551429, 0.0968238, 0.183649, 0.271613" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0608336, 0.074144, 0.0884827, 0.115229, 0.168085, 0.220782", \
            "0.064211, 0.0774951, 0.0918014, 0.118526, 0.171373, 0.224067", \
            "0.0713056, 0.084563, 0.0988399, 0.125532, 0.178366, 0.231064", \
            "0.0809215, 0.0942349, 0.108504, 0.135176, 0.187987, 0.240674", \
            "0.0904663, 0.103788, 0.118118, 0.144814, 0.197617, 0.250311", \
            "0.0982973, 0.111573, 0.125759, 0.152465, 0.205315, 0.258016" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.013318, 0.02719, 0.0444614, 0.0799916, 0.153047, 0.226609", \
            "0.0133255, 0.027181, 0.0444471, 0.0799835, 0.153055, 0.226613", \
            "0.0133227, 0.0271747, 0.0444414, 0.0799642, 0.153055, 0.226628", \
            "0.0134063, 0.0271791, 0.0444251, 0.0799683, 0.153056, 0.226621", \
            "0.0132268, 0.0271769, 0.0445568, 0.08, 0.153091, 0.226661", \
            "0.013459, 0.0269926, 0.0443817, 0.0800059, 0.153211, 0.226745" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00285886, 0.00315269, 0.00326401, 0.00333548, 0.0033701, 0.00337847", \
            "0.00257594, 0.00288405, 0.00299036, 0.00306492, 0.00310276, 0.00311215", \
            "0.00267891, 0.00265749, 0.00274012, 0.00281715, 0.0028615, 0.00287207", \
            "0.00224812, 0.00242301, 0.00250919, 0.00259242, 0.00264964, 0.00266564", \
            "0.00223615, 0.00224592, 0.00230386, 0.00238042, 0.00244464, 0.00246459", \
            "0.00211801, 0.00215023, 0.00220302, 0.0022769, 0.00234531, 0.00236756" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0130359, 0.0129027, 0.0130096, 0.0131353, 0.0132379, 0.013282", \
            "0.0128069, 0.0127015, 0.0128126, 0.0129347, 0.0130326, 0.0130747", \
            "0.0133587, 0.0137397, 0.0137423, 0.0137348, 0.0137384, 0.0137428", \
            "0.012211, 0.0120698, 0.0121734, 0.0122799, 0.0123639, 0.012402", \
            "0.0127424, 0.0126772, 0.0127027, 0.0127312, 0.012761, 0.0127784", \
            "0.0126623, 0.012793, 0.0128564, 0.0129007, 0.0129325, 0.0129494" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00627028;
      rise_capacitance : 0.00626835;
      rise_capacitance_range (0.00580502, 0.00668945);
      fall_capacitance : 0.00627222;
      fall_capacitance_range (0.00577023, 0.0067518);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0388683, 0.0556987, 0.0716506, 0.0873288, 0.102676" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0286274, 0.0456991, 0.0609407, 0.0756236, 0.0857719" \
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
            "0.0118201, 0.0127778, 0.0123717, 0.0124138, 0.0124254, 0.0122165" \
          );
        }
      }
    }
  }
}
