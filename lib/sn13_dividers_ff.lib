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
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.15");
    index_2 ("0.01, 0.15");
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
      value : 5.21672e+06;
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
            "0.0528145, 0.0679937, 0.0841929, 0.114974, 0.175691, 0.236238", \
            "0.0571424, 0.0723806, 0.0886033, 0.119427, 0.180163, 0.240708", \
            "0.0648509, 0.0800606, 0.096295, 0.127161, 0.187924, 0.248477", \
            "0.0757904, 0.0908881, 0.107114, 0.137987, 0.198787, 0.25936", \
            "0.0876729, 0.103396, 0.119689, 0.150571, 0.21139, 0.27198", \
            "0.0961908, 0.112511, 0.129304, 0.160375, 0.221179, 0.28177" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0165335, 0.032481, 0.0533823, 0.0965292, 0.18427, 0.272367", \
            "0.0166991, 0.032667, 0.0534467, 0.0965748, 0.184353, 0.272445", \
            "0.0168867, 0.0327943, 0.0535243, 0.0966471, 0.184387, 0.272467", \
            "0.0170772, 0.0328673, 0.0536228, 0.0966723, 0.18439, 0.272464", \
            "0.018819, 0.0339953, 0.0540475, 0.096772, 0.184391, 0.272461", \
            "0.0203603, 0.0354032, 0.0553347, 0.0974179, 0.184433, 0.272445" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0538825, 0.0668503, 0.0809852, 0.107659, 0.160443, 0.213129", \
            "0.0572766, 0.0702078, 0.084298, 0.110947, 0.163726, 0.216401", \
            "0.0640998, 0.0770291, 0.0910816, 0.117699, 0.170463, 0.223138", \
            "0.0725122, 0.0854594, 0.0995198, 0.126089, 0.178847, 0.231503", \
            "0.0808699, 0.0937097, 0.107761, 0.134355, 0.187114, 0.239771", \
            "0.0877195, 0.100657, 0.114598, 0.140996, 0.193759, 0.246424" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0131647, 0.0273896, 0.0447628, 0.0804884, 0.153578, 0.227192", \
            "0.0131623, 0.0273719, 0.0447421, 0.0804752, 0.153642, 0.227236", \
            "0.0131688, 0.02737, 0.0447133, 0.0804662, 0.153649, 0.227246", \
            "0.0133877, 0.0273965, 0.0447884, 0.0804282, 0.153667, 0.227248", \
            "0.0135123, 0.0271854, 0.0447125, 0.0804909, 0.153725, 0.227299", \
            "0.0136427, 0.0272504, 0.0444121, 0.0802651, 0.153712, 0.227343" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00245412, 0.00256073, 0.00268269, 0.0027746, 0.00282351, 0.00283738", \
            "0.00209583, 0.00230497, 0.00243793, 0.00253735, 0.00259236, 0.00260814", \
            "0.00205002, 0.00209605, 0.00219274, 0.00228909, 0.00235181, 0.00237068", \
            "0.00178276, 0.00194076, 0.00205196, 0.00216096, 0.00223897, 0.00226407", \
            "0.00179215, 0.0018214, 0.00189949, 0.00199841, 0.00208356, 0.00211353", \
            "0.00171039, 0.00177161, 0.00184392, 0.00193972, 0.00202942, 0.00206213" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0128036, 0.0126568, 0.0126926, 0.0127482, 0.0128041, 0.0128326", \
            "0.0115786, 0.0114543, 0.0114893, 0.0115411, 0.0115921, 0.0116179", \
            "0.0114399, 0.0118199, 0.0119075, 0.0119663, 0.0120051, 0.0120199", \
            "0.0109968, 0.0109165, 0.0109573, 0.011002, 0.0110407, 0.0110603", \
            "0.0113171, 0.011454, 0.0114929, 0.0115189, 0.0115417, 0.0115555", \
            "0.011317, 0.0114594, 0.0115196, 0.0115566, 0.011581, 0.0115947" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00552772;
      rise_capacitance : 0.00552547;
      rise_capacitance_range (0.00498059, 0.00600556);
      fall_capacitance : 0.00552997;
      fall_capacitance_range (0.00503382, 0.00602646);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0360879, 0.10263" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.012559, 0.005" \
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
            "0.0108539, 0.0116229, 0.0112293, 0.0110518, 0.0109527, 0.0107518" \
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
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0425862, 0.115004" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.012559, 0.00566109" \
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
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.027291, 0.0714462" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.025384, 0.0707107" \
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
}
