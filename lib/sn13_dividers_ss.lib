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
    cell_leakage_power : 2.63281e+06;
    leakage_power () {
      value : 903.986;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 5.26471e+06;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 903.986;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 5.26471e+06;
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
            "0.121912, 0.157664, 0.196999, 0.272976, 0.423389, 0.573458", \
            "0.127514, 0.1634, 0.202824, 0.278842, 0.429267, 0.579339", \
            "0.137605, 0.173646, 0.213146, 0.289239, 0.439696, 0.589766", \
            "0.151261, 0.187361, 0.226885, 0.303038, 0.453552, 0.603641", \
            "0.168251, 0.204275, 0.243788, 0.319982, 0.47057, 0.620691", \
            "0.184973, 0.220927, 0.260414, 0.336635, 0.487287, 0.637444" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.037525, 0.0770454, 0.128495, 0.234127, 0.447528, 0.661308", \
            "0.037811, 0.077269, 0.128642, 0.234244, 0.447643, 0.661381", \
            "0.0382072, 0.0775517, 0.128876, 0.234377, 0.447751, 0.661505", \
            "0.038401, 0.0778543, 0.129091, 0.2345, 0.447831, 0.661589", \
            "0.0386158, 0.0780536, 0.129217, 0.234577, 0.44788, 0.661631", \
            "0.0388378, 0.0781368, 0.12924, 0.234595, 0.447899, 0.661649" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.127426, 0.159705, 0.19512, 0.263365, 0.39887, 0.534061", \
            "0.130769, 0.162985, 0.198352, 0.266573, 0.402068, 0.537257", \
            "0.137989, 0.170112, 0.205405, 0.27359, 0.409071, 0.544258", \
            "0.149582, 0.18165, 0.216878, 0.285008, 0.42047, 0.555654", \
            "0.165069, 0.197135, 0.232317, 0.300392, 0.435824, 0.570999", \
            "0.178955, 0.211046, 0.246208, 0.314247, 0.449647, 0.584812" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0311513, 0.0666449, 0.11038, 0.199879, 0.382382, 0.565307", \
            "0.0311579, 0.0666319, 0.110365, 0.19988, 0.382404, 0.565308", \
            "0.0311682, 0.0666043, 0.110341, 0.199882, 0.382415, 0.565328", \
            "0.0310956, 0.0665665, 0.110291, 0.199882, 0.382418, 0.565332", \
            "0.0311915, 0.0665789, 0.110301, 0.199858, 0.38241, 0.565329", \
            "0.0312546, 0.0665721, 0.110291, 0.19986, 0.382414, 0.565331" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00214705, 0.00228373, 0.00235668, 0.00240672, 0.00228204, -0.00156377", \
            "0.00191316, 0.00204798, 0.00212303, 0.0021759, 0.0020397, -0.00201408", \
            "0.00188225, 0.00201307, 0.0020889, 0.00214494, 0.00198371, -0.00249671", \
            "0.00179049, 0.00191188, 0.00198501, 0.00204419, 0.00184058, -0.00332643", \
            "0.00169816, 0.00180565, 0.00187442, 0.00193643, 0.00166162, -0.00454633", \
            "0.00164432, 0.00174324, 0.00180952, 0.00187369, 0.00150254, -0.00593882" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00816188, 0.00826937, 0.00832214, 0.00836932, 0.00840448, 0.00840787", \
            "0.00786648, 0.00797566, 0.00802702, 0.00807279, 0.0081073, 0.00810951", \
            "0.00771301, 0.00780378, 0.00783917, 0.00787232, 0.00790015, 0.00789844", \
            "0.00748603, 0.00757041, 0.00760634, 0.00764155, 0.00767238, 0.0076699", \
            "0.00731311, 0.00740604, 0.00744273, 0.00747393, 0.0075011, 0.00749214", \
            "0.00722536, 0.0073167, 0.00734869, 0.00737382, 0.00739692, 0.00738063" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00502294;
      rise_capacitance : 0.00502142;
      rise_capacitance_range (0.0045117, 0.00550285);
      fall_capacitance : 0.00502447;
      fall_capacitance_range (0.00445053, 0.00552722);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0857719, 0.106438, 0.129728, 0.160984, 0.207089" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.05, 0.0691186, 0.0921711, 0.120721, 0.160984" \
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
            "0.00665139, 0.00701856, 0.00684018, 0.00687023, 0.00691555, 0.00685348" \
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
            "0.12368, 0.145928, 0.208424, 0.284673, 0.435149, 0.585232", \
            "0.129667, 0.152037, 0.214725, 0.291056, 0.44156, 0.591644", \
            "0.140073, 0.162625, 0.225533, 0.30196, 0.452512, 0.602603", \
            "0.153817, 0.176506, 0.239535, 0.31602, 0.46663, 0.616737", \
            "0.170819, 0.193526, 0.256544, 0.333066, 0.483732, 0.633866", \
            "0.187559, 0.210202, 0.273159, 0.349711, 0.500435, 0.650599" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0320378, 0.0515794, 0.126769, 0.231632, 0.444683, 0.658381", \
            "0.0323293, 0.0518811, 0.126985, 0.231793, 0.444806, 0.658505", \
            "0.032681, 0.0523439, 0.127293, 0.232, 0.444957, 0.658651", \
            "0.0330058, 0.052689, 0.127586, 0.232169, 0.44508, 0.658768", \
            "0.0331972, 0.0529469, 0.12777, 0.232282, 0.445149, 0.658836", \
            "0.033349, 0.0530135, 0.127849, 0.232332, 0.445176, 0.658855" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.132467, 0.152454, 0.210018, 0.278713, 0.414387, 0.549637", \
            "0.135735, 0.155692, 0.213165, 0.281835, 0.4175, 0.552748", \
            "0.142811, 0.162719, 0.220052, 0.28868, 0.424332, 0.559577", \
            "0.154217, 0.174088, 0.231299, 0.299872, 0.435505, 0.570747", \
            "0.16963, 0.18948, 0.246622, 0.315132, 0.450736, 0.585971", \
            "0.183597, 0.203464, 0.260573, 0.329042, 0.464614, 0.599839" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0268171, 0.045178, 0.11013, 0.198452, 0.3803, 0.563147", \
            "0.026819, 0.045183, 0.110096, 0.198436, 0.380305, 0.563165", \
            "0.0268135, 0.0451521, 0.110054, 0.198418, 0.380308, 0.563172", \
            "0.026859, 0.0452336, 0.110008, 0.198412, 0.380314, 0.563178", \
            "0.0269017, 0.0452526, 0.109941, 0.198392, 0.380314, 0.563181", \
            "0.0269084, 0.0452359, 0.109934, 0.198381, 0.380312, 0.563181" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.00336794, 0.00351375, 0.00377146, 0.00386185, 0.00360738, -0.00421817", \
            "0.00312729, 0.00327894, 0.00354284, 0.00363985, 0.00336248, -0.00490611", \
            "0.00310261, 0.00324693, 0.00350915, 0.00361346, 0.00328498, -0.00587864", \
            "0.00300854, 0.0031467, 0.00339651, 0.00350547, 0.00308902, -0.00750095", \
            "0.00291082, 0.00303832, 0.00326613, 0.00337731, 0.0028131, -0.00993156", \
            "0.00285865, 0.00297437, 0.00318585, 0.00329939, 0.00253722, -0.0127572" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.02, 0.04, 0.08, 0.12");
          values ( \
            "0.0103623, 0.0105038, 0.0107089, 0.0108114, 0.0108903, 0.0109046", \
            "0.00997623, 0.0101254, 0.0103305, 0.0104301, 0.0105076, 0.0105202", \
            "0.00976128, 0.00993589, 0.0101118, 0.0101983, 0.01027, 0.0102783", \
            "0.00952296, 0.00965439, 0.009823, 0.00990537, 0.00997638, 0.00998112", \
            "0.00927129, 0.00943141, 0.0095968, 0.00966723, 0.00973085, 0.00972528", \
            "0.00917484, 0.00932555, 0.0094862, 0.00954953, 0.00960763, 0.00959035" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00588227;
      rise_capacitance : 0.00588072;
      rise_capacitance_range (0.00464784, 0.00705973);
      fall_capacitance : 0.00588382;
      fall_capacitance_range (0.00530394, 0.00637095);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.10454, 0.116455, 0.139406, 0.16991, 0.22254" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.05, 0.0691186, 0.0938442, 0.122912, 0.160984" \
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
            "0.00750802, 0.00795874, 0.0077359, 0.00774947, 0.00778916, 0.00773956" \
          );
        }
      }
    }
  }
  cell (sn_presc23_x1) {
    area : 43.5456;
    cell_leakage_power : 5.30572e+06;
    leakage_power () {
      value : 2150.25;
      when : "!CLK&!MC&!Q";
    }
    leakage_power () {
      value : 1.06096e+07;
      when : "CLK&!MC&!Q";
    }
    leakage_power () {
      value : 1.06095e+07;
      when : "CLK&!MC&Q";
    }
    leakage_power () {
      value : 2150.25;
      when : "!CLK&!MC&Q";
    }
    leakage_power () {
      value : 1814.28;
      when : "!CLK&MC&!Q";
    }
    leakage_power () {
      value : 1.06094e+07;
      when : "CLK&MC&!Q";
    }
    leakage_power () {
      value : 1.06094e+07;
      when : "CLK&MC&Q";
    }
    leakage_power () {
      value : 1814.28;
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
            "0.182855, 0.216088, 0.254426, 0.329813, 0.479863, 0.629791", \
            "0.18665, 0.219889, 0.258222, 0.333616, 0.483671, 0.633604", \
            "0.19457, 0.227825, 0.266154, 0.341553, 0.491622, 0.641557", \
            "0.206895, 0.240137, 0.278484, 0.353885, 0.503963, 0.653902", \
            "0.22301, 0.256269, 0.294601, 0.370009, 0.520099, 0.670044", \
            "0.237426, 0.270691, 0.309033, 0.384439, 0.534534, 0.684481" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.032705, 0.0726784, 0.12515, 0.231665, 0.445359, 0.659152", \
            "0.0326796, 0.0726956, 0.125143, 0.231667, 0.445361, 0.659153", \
            "0.0327387, 0.0727082, 0.125156, 0.231683, 0.4454, 0.65916", \
            "0.0327401, 0.0726795, 0.125176, 0.231682, 0.445396, 0.659168", \
            "0.0327549, 0.0727164, 0.125164, 0.231686, 0.445403, 0.659176", \
            "0.0327686, 0.0727138, 0.125181, 0.231687, 0.445402, 0.659174" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.165137, 0.197525, 0.232769, 0.300868, 0.436071, 0.571111", \
            "0.17035, 0.202741, 0.237989, 0.306097, 0.441297, 0.576338", \
            "0.180031, 0.212434, 0.247688, 0.315794, 0.450999, 0.586041", \
            "0.193547, 0.225947, 0.261208, 0.329328, 0.464536, 0.599579", \
            "0.210611, 0.243009, 0.278277, 0.346406, 0.481621, 0.616666", \
            "0.226953, 0.259352, 0.294633, 0.36277, 0.497995, 0.633044" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0333941, 0.0670785, 0.110771, 0.200781, 0.383218, 0.566099", \
            "0.0334182, 0.0671022, 0.110793, 0.200785, 0.383222, 0.566109", \
            "0.0334431, 0.0671185, 0.110793, 0.200792, 0.383229, 0.566119", \
            "0.0334215, 0.0671098, 0.110791, 0.200803, 0.383233, 0.566121", \
            "0.0334757, 0.0671504, 0.110821, 0.200799, 0.383231, 0.56612", \
            "0.0335178, 0.0671545, 0.110817, 0.200796, 0.38323, 0.56612" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0161359, 0.0162506, 0.0162966, 0.0163192, 0.0161201, 0.0114209", \
            "0.0156632, 0.0157781, 0.0158245, 0.0158477, 0.015635, 0.0107223", \
            "0.015396, 0.0155159, 0.0155624, 0.015586, 0.0153422, 0.00996659", \
            "0.0149874, 0.0151052, 0.0151513, 0.0151753, 0.0148741, 0.00871499", \
            "0.0147132, 0.0148273, 0.0148734, 0.0148977, 0.0144985, 0.00712986", \
            "0.0145569, 0.0146736, 0.01472, 0.0147444, 0.0142203, 0.00547011" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00824269, 0.00834069, 0.00837569, 0.00839199, 0.0083969, 0.00838578", \
            "0.00773991, 0.00784105, 0.00787673, 0.00789384, 0.00789919, 0.00788731", \
            "0.00774329, 0.0078398, 0.00787427, 0.00789089, 0.00789618, 0.00788231", \
            "0.00756182, 0.00765467, 0.00768865, 0.00770562, 0.00771132, 0.0076941", \
            "0.00736614, 0.00745797, 0.00749275, 0.00751098, 0.0075174, 0.00749436", \
            "0.00726308, 0.00735753, 0.00739427, 0.00741409, 0.00742103, 0.00739014" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00852367;
      rise_capacitance : 0.00852261;
      rise_capacitance_range (0.00747879, 0.00952217);
      fall_capacitance : 0.00852472;
      fall_capacitance_range (0.00811877, 0.00886558);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0678864, 0.0857719, 0.10837, 0.139406, 0.179332" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0703732, 0.0873288, 0.106438, 0.136921, 0.172995" \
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
            "0.0133136, 0.0141402, 0.0136909, 0.0137348, 0.0138628, 0.0137695" \
          );
        }
      }
    }
    pin (MC) {
      direction : "input";
      capacitance : 0.00291738;
      rise_capacitance : 0.00290939;
      fall_capacitance : 0.00292537;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.179375, 0.241875", \
            "0.2325, 0.295" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "0.091875, 0.154375", \
            "0.06375, 0.123125" \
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
            "-0.17625, -0.23875", \
            "-0.229375, -0.291875" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.01, 0.15");
          index_2 ("0.01, 0.15");
          values ( \
            "-0.08875, -0.15125", \
            "-0.0575, -0.12" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("6.52823e-05");
        }
        fall_power (scalar) {
          values ("0.00388847");
        }
      }
    }
  }
  cell (sn_tspcdiv2_gr) {
    area : 47.1744;
    cell_leakage_power : 2.35475e+06;
    leakage_power () {
      value : 775.896;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 4.70873e+06;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 775.896;
      when : "!CLK&Q";
    }
    leakage_power () {
      value : 4.70873e+06;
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
            "0.137121, 0.175682, 0.215993, 0.292257, 0.442631, 0.59267", \
            "0.143033, 0.181849, 0.222291, 0.298644, 0.449036, 0.599079", \
            "0.15351, 0.192624, 0.233227, 0.309703, 0.460138, 0.610186", \
            "0.167272, 0.206536, 0.24723, 0.323796, 0.474287, 0.624349", \
            "0.184002, 0.2232, 0.263866, 0.340479, 0.491038, 0.641125", \
            "0.200242, 0.239296, 0.27992, 0.356533, 0.507138, 0.657253" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.040412, 0.0792291, 0.129313, 0.233461, 0.446072, 0.659753", \
            "0.0407884, 0.0795404, 0.12959, 0.233642, 0.446204, 0.659851", \
            "0.0413226, 0.0800842, 0.130003, 0.23388, 0.446357, 0.659998", \
            "0.041614, 0.0804759, 0.130307, 0.234065, 0.446458, 0.660099", \
            "0.0416485, 0.0805893, 0.130386, 0.234134, 0.446497, 0.66013", \
            "0.0416706, 0.0805504, 0.13037, 0.234093, 0.446484, 0.660123" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.147292, 0.180586, 0.216807, 0.285227, 0.420849, 0.556122", \
            "0.150829, 0.184091, 0.22027, 0.288669, 0.424284, 0.559556", \
            "0.158294, 0.191506, 0.227616, 0.295976, 0.431581, 0.56685", \
            "0.17014, 0.203312, 0.239352, 0.307671, 0.443256, 0.578521", \
            "0.186531, 0.219688, 0.255682, 0.323948, 0.459505, 0.594763", \
            "0.202479, 0.235657, 0.271626, 0.339862, 0.475387, 0.610634" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0309331, 0.0667062, 0.110058, 0.19881, 0.380895, 0.563813", \
            "0.0309445, 0.066683, 0.110035, 0.198805, 0.380918, 0.563814", \
            "0.0309588, 0.0666506, 0.10999, 0.198791, 0.380925, 0.56383", \
            "0.0308548, 0.0666579, 0.109991, 0.198765, 0.38092, 0.56383", \
            "0.0309908, 0.0665925, 0.109939, 0.198768, 0.380931, 0.563839", \
            "0.0309076, 0.0666257, 0.109946, 0.198742, 0.380924, 0.563834" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00238394, 0.00249081, 0.00254984, 0.00258915, 0.00244401, -0.0016472", \
            "0.00215145, 0.00225515, 0.00231635, 0.00235796, 0.00219931, -0.00212205", \
            "0.00213192, 0.00223466, 0.00229713, 0.00234213, 0.00215484, -0.00263408", \
            "0.00203189, 0.00212964, 0.00219041, 0.00223824, 0.00200269, -0.00352692", \
            "0.00192282, 0.00201081, 0.00206774, 0.00211749, 0.00180202, -0.00483513", \
            "0.00185942, 0.00193901, 0.00199305, 0.00204439, 0.00162329, -0.00631335" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00919386, 0.00928413, 0.00932886, 0.00937245, 0.00940809, 0.00941285", \
            "0.00890447, 0.00899788, 0.0090422, 0.00908508, 0.00912046, 0.00912424", \
            "0.00875572, 0.00885028, 0.00889153, 0.00893074, 0.00896429, 0.00896622", \
            "0.00852905, 0.00861149, 0.00864654, 0.00868127, 0.00871312, 0.00871224", \
            "0.00831768, 0.00839523, 0.00842853, 0.00845978, 0.00848915, 0.00848297", \
            "0.0082023, 0.00828891, 0.00832332, 0.00835172, 0.00837795, 0.00836447" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00600119;
      rise_capacitance : 0.00599929;
      rise_capacitance_range (0.00554039, 0.0064403);
      fall_capacitance : 0.0060031;
      fall_capacitance_range (0.00549028, 0.00645671);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.10454, 0.125143, 0.147136, 0.179332, 0.226579" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_5) {
          index_1 ("0.01, 0.03, 0.055, 0.09, 0.15");
          values ( \
            "0.0643198, 0.0842427, 0.106438, 0.139406, 0.185901" \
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
            "0.00782359, 0.0081951, 0.00802198, 0.00804854, 0.00810029, 0.00805232" \
          );
        }
      }
    }
  }
}
