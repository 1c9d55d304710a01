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
      value : 1.52742e+07;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 3.33418e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 1.52745e+07;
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
            "0.0489788, 0.0583112, 0.0840766, 0.114979, 0.175747, 0.236312", \
            "0.0533414, 0.0627112, 0.0885367, 0.119481, 0.180281, 0.240842", \
            "0.0611758, 0.0705174, 0.0963484, 0.127331, 0.188153, 0.248727", \
            "0.0723012, 0.08159, 0.107348, 0.138334, 0.199188, 0.259774", \
            "0.0843702, 0.0942574, 0.120312, 0.151305, 0.212152, 0.272754", \
            "0.0932042, 0.103576, 0.130422, 0.161549, 0.222368, 0.282964" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0138554, 0.0221178, 0.0527925, 0.0957361, 0.183367, 0.271435", \
            "0.0142984, 0.0221381, 0.052889, 0.0957807, 0.183436, 0.271502", \
            "0.0144425, 0.0223693, 0.0529354, 0.0958531, 0.183481, 0.271532", \
            "0.0144251, 0.0224789, 0.0530502, 0.0958948, 0.18349, 0.271531", \
            "0.0160334, 0.0240842, 0.0534818, 0.0960111, 0.183489, 0.271524", \
            "0.0180109, 0.0257039, 0.0547602, 0.0966013, 0.18352, 0.271516" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.054757, 0.0627874, 0.0854513, 0.112278, 0.165099, 0.217791", \
            "0.0581742, 0.066184, 0.088798, 0.115603, 0.168415, 0.221104", \
            "0.0650386, 0.0730296, 0.0956048, 0.122386, 0.175184, 0.22787", \
            "0.0736595, 0.0816718, 0.104261, 0.131, 0.183802, 0.236476", \
            "0.0822059, 0.0900858, 0.112667, 0.139431, 0.192232, 0.244907", \
            "0.089175, 0.0971006, 0.119555, 0.146194, 0.199016, 0.2517" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0114653, 0.0187392, 0.0445575, 0.0799347, 0.152896, 0.226441", \
            "0.0114489, 0.0187409, 0.0445359, 0.0799214, 0.152902, 0.226466", \
            "0.0114214, 0.0187555, 0.0445081, 0.0799136, 0.152909, 0.226476", \
            "0.0117162, 0.0186316, 0.0445344, 0.0799103, 0.152936, 0.22649", \
            "0.011632, 0.0183825, 0.0445311, 0.0799802, 0.152989, 0.226536", \
            "0.0117564, 0.0185711, 0.0442248, 0.0798312, 0.153051, 0.226612" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.00520363, 0.00498124, 0.00536151, 0.00551978, 0.00560717, 0.00563229", \
            "0.00480956, 0.0046374, 0.00507041, 0.00523875, 0.00533334, 0.00536099", \
            "0.00408, 0.00438397, 0.00464273, 0.0048128, 0.0049261, 0.00496157", \
            "0.00421857, 0.00415507, 0.00450268, 0.00468705, 0.00482247, 0.00486729", \
            "0.00418264, 0.00412948, 0.00431473, 0.00448257, 0.00462942, 0.0046818", \
            "0.00408525, 0.00407531, 0.00423977, 0.00439799, 0.00455072, 0.00460727" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0152744, 0.0161403, 0.0162045, 0.016242, 0.0162844, 0.0163036", \
            "0.0142409, 0.015203, 0.0152867, 0.0153173, 0.0153517, 0.0153664", \
            "0.0139128, 0.0133731, 0.0138225, 0.0140003, 0.0141279, 0.0141841", \
            "0.0137017, 0.0147214, 0.0151823, 0.0151968, 0.0152086, 0.0152184", \
            "0.0140771, 0.0144278, 0.0145828, 0.014646, 0.014699, 0.0147269", \
            "0.0140272, 0.0142124, 0.0144767, 0.0145617, 0.0146168, 0.0146437" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00564199;
      rise_capacitance : 0.00564;
      rise_capacitance_range (0.00502777, 0.00620041);
      fall_capacitance : 0.00564398;
      fall_capacitance_range (0.00518141, 0.00609423);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0396105, 0.109205" \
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
            "0.0110669, 0.0118355, 0.0114308, 0.0112584, 0.0111978, 0.0109848" \
          );
        }
      }
    }
  }
}
