library (sn13_dividers_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sn13_dividers_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sn13_dividers_ss;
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
    cell_leakage_power : 2.67811e+06;
    leakage_power () {
      value : 1054.6;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 5.35516e+06;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 1054.6;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 5.35516e+06;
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
            "0.123087, 0.158911, 0.198263, 0.274246, 0.424657, 0.574724", \
            "0.128698, 0.164659, 0.204098, 0.280129, 0.430554, 0.580621", \
            "0.1388, 0.174918, 0.21444, 0.290537, 0.440992, 0.591063", \
            "0.152471, 0.188656, 0.228202, 0.304358, 0.454866, 0.604953", \
            "0.169477, 0.205597, 0.245123, 0.32132, 0.471904, 0.622024", \
            "0.186213, 0.222253, 0.261769, 0.337988, 0.48864, 0.638794" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0377208, 0.0770947, 0.128508, 0.23411, 0.447516, 0.661292", \
            "0.0379517, 0.0773638, 0.128704, 0.23424, 0.447616, 0.661358", \
            "0.0383527, 0.0776885, 0.128911, 0.234386, 0.447733, 0.661483", \
            "0.038659, 0.0779274, 0.129115, 0.234497, 0.447817, 0.661571", \
            "0.0387403, 0.0781447, 0.129267, 0.234568, 0.44786, 0.661617", \
            "0.038927, 0.0782675, 0.129317, 0.2346, 0.447876, 0.661625" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.127545, 0.160106, 0.195813, 0.264055, 0.39953, 0.53471", \
            "0.130917, 0.163411, 0.199058, 0.267275, 0.402742, 0.53792", \
            "0.138185, 0.170581, 0.206144, 0.274321, 0.409776, 0.544952", \
            "0.149838, 0.18218, 0.217663, 0.285784, 0.421222, 0.556394", \
            "0.165376, 0.197714, 0.23314, 0.301213, 0.436618, 0.571779", \
            "0.179292, 0.21166, 0.247059, 0.315096, 0.450469, 0.585622" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0314628, 0.0672998, 0.110943, 0.20008, 0.38241, 0.56533", \
            "0.0314658, 0.0672724, 0.110913, 0.200076, 0.38243, 0.56533", \
            "0.0314653, 0.0672194, 0.110866, 0.200066, 0.382441, 0.565348", \
            "0.031381, 0.0672125, 0.110821, 0.200048, 0.382439, 0.565349", \
            "0.0314993, 0.0671801, 0.110806, 0.200028, 0.382437, 0.565349", \
            "0.0315496, 0.0671568, 0.110783, 0.200029, 0.38244, 0.565353" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00204469, 0.00218115, 0.00225435, 0.00230465, 0.00217919, -0.00168442", \
            "0.00175957, 0.0018933, 0.00196846, 0.00202154, 0.00188451, -0.00218815", \
            "0.00174303, 0.00187354, 0.00194939, 0.0020057, 0.00184347, -0.00265802", \
            "0.00164558, 0.00176687, 0.00183995, 0.00189922, 0.00169418, -0.0034974", \
            "0.00154668, 0.00165382, 0.00172244, 0.00178435, 0.00150731, -0.00473047", \
            "0.00149465, 0.00159312, 0.00165913, 0.00172325, 0.001349, -0.00612831" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00835065, 0.00843509, 0.0084795, 0.00851998, 0.00855031, 0.00855141", \
            "0.00800452, 0.00809221, 0.00813652, 0.00817658, 0.00820689, 0.00820707", \
            "0.00784828, 0.00795128, 0.00798718, 0.00801903, 0.00804508, 0.0080421", \
            "0.0076065, 0.00767013, 0.00769841, 0.00772775, 0.00775426, 0.00774929", \
            "0.00739775, 0.00748957, 0.00752596, 0.00755589, 0.00758132, 0.00757136", \
            "0.00732499, 0.00741255, 0.00744167, 0.00746384, 0.00748418, 0.007466" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00523378;
      rise_capacitance : 0.00523203;
      rise_capacitance_range (0.00471321, 0.00572315);
      fall_capacitance : 0.00523553;
      fall_capacitance_range (0.00470035, 0.00570062);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0699827, 0.190954" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.02701, 0.098469" \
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
            "0.00688753, 0.00730025, 0.00710001, 0.00712627, 0.00716294, 0.00710554" \
          );
        }
      }
    }
  }
  cell (sn_tspcdiv2_x2) {
    area : 29.0304;
    cell_leakage_power : 2.96257e+06;
    leakage_power () {
      value : 1816.21;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 5.92332e+06;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 1816.21;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 5.92332e+06;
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
            "0.112461, 0.134037, 0.195747, 0.271873, 0.42235, 0.572444", \
            "0.11804, 0.139733, 0.201618, 0.277791, 0.428283, 0.578378", \
            "0.128074, 0.149917, 0.211978, 0.28823, 0.438756, 0.588858", \
            "0.14171, 0.163655, 0.225789, 0.302105, 0.452681, 0.6028", \
            "0.158829, 0.180766, 0.242888, 0.319234, 0.469879, 0.620026", \
            "0.175691, 0.19757, 0.259659, 0.336038, 0.486732, 0.636909" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0309069, 0.0503909, 0.126117, 0.2314, 0.444644, 0.658378", \
            "0.0311057, 0.0507316, 0.126344, 0.23154, 0.444759, 0.658489", \
            "0.0315343, 0.0510517, 0.126608, 0.23173, 0.444906, 0.658629", \
            "0.0317557, 0.0514014, 0.126832, 0.231883, 0.445024, 0.658745", \
            "0.0319169, 0.0516628, 0.127007, 0.231965, 0.445091, 0.658812", \
            "0.032078, 0.0517684, 0.127076, 0.232007, 0.445106, 0.658831" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.129062, 0.14863, 0.205608, 0.274089, 0.409632, 0.544827", \
            "0.1325, 0.152043, 0.208944, 0.277404, 0.412939, 0.548132", \
            "0.139828, 0.159326, 0.216113, 0.28454, 0.420062, 0.555251", \
            "0.151492, 0.170948, 0.227643, 0.296022, 0.43153, 0.566715", \
            "0.167064, 0.186523, 0.243162, 0.311505, 0.446985, 0.582161", \
            "0.181142, 0.20061, 0.257238, 0.325555, 0.461012, 0.596179" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0261392, 0.0445362, 0.109716, 0.198277, 0.380277, 0.563143", \
            "0.026148, 0.0445385, 0.109686, 0.198267, 0.380284, 0.563158", \
            "0.0261971, 0.0445694, 0.109643, 0.198257, 0.38029, 0.563169", \
            "0.0261983, 0.044578, 0.109576, 0.198242, 0.380294, 0.563174", \
            "0.0261399, 0.0444951, 0.109569, 0.198217, 0.380287, 0.563171", \
            "0.0262327, 0.0445683, 0.109553, 0.198211, 0.38029, 0.563172" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.00340249, 0.00355995, 0.00381177, 0.00389853, 0.00366786, -0.00379082", \
            "0.0031143, 0.00327283, 0.00352857, 0.0036198, 0.00336778, -0.0044999", \
            "0.00310854, 0.00325949, 0.00351317, 0.00360998, 0.00331083, -0.00539443", \
            "0.00301269, 0.00315433, 0.00339457, 0.00349643, 0.00311685, -0.00693835", \
            "0.00291365, 0.00304096, 0.00326186, 0.00336857, 0.0028535, -0.00925598", \
            "0.00286156, 0.00297753, 0.00318586, 0.00329624, 0.002598, -0.0119485" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.00997453, 0.0101663, 0.0103534, 0.0104278, 0.0104818, 0.0104857", \
            "0.00963047, 0.00982665, 0.0100087, 0.0100804, 0.0101331, 0.0101354", \
            "0.00952413, 0.00966752, 0.00983293, 0.00990116, 0.00995367, 0.00995408", \
            "0.00927892, 0.00943599, 0.0095881, 0.00964776, 0.00969598, 0.00969062", \
            "0.00906607, 0.0092324, 0.00938457, 0.00943871, 0.00948275, 0.00946832", \
            "0.00899658, 0.00915163, 0.00930578, 0.00935489, 0.00939424, 0.00936806" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00533685;
      rise_capacitance : 0.00533541;
      rise_capacitance_range (0.0047422, 0.00590198);
      fall_capacitance : 0.0053383;
      fall_capacitance_range (0.00484422, 0.00576785);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0768137, 0.199024" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0275748, 0.13855" \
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
            "0.00704961, 0.0074516, 0.00725748, 0.00728758, 0.007327, 0.00728158" \
          );
        }
      }
    }
  }
}
