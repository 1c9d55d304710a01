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
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0671451, 0.187042" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0357164, 0.121111" \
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
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0825844, 0.207435" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.02701, 0.139992" \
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
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0593039, 0.137124" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0534739, 0.161816" \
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
    area : 43.5456;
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
            "0.137115, 0.175675, 0.215986, 0.29225, 0.442623, 0.592662", \
            "0.143026, 0.181842, 0.222284, 0.298636, 0.449028, 0.599071", \
            "0.153504, 0.192617, 0.233219, 0.309695, 0.460129, 0.610178", \
            "0.167265, 0.206529, 0.247222, 0.323788, 0.474278, 0.624341", \
            "0.183995, 0.223192, 0.263858, 0.340471, 0.491029, 0.641117", \
            "0.200236, 0.239288, 0.279912, 0.356525, 0.50713, 0.657245" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0404101, 0.0792277, 0.129312, 0.23346, 0.446072, 0.659753", \
            "0.0407874, 0.0795393, 0.129589, 0.233642, 0.446204, 0.659851", \
            "0.0413213, 0.0800832, 0.130002, 0.233879, 0.446357, 0.659998", \
            "0.0416121, 0.0804746, 0.130306, 0.234064, 0.446457, 0.660099", \
            "0.0416466, 0.0805877, 0.130385, 0.234133, 0.446496, 0.66013", \
            "0.0416693, 0.0805494, 0.130369, 0.234092, 0.446484, 0.660123" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.147289, 0.180582, 0.216803, 0.285224, 0.420845, 0.556118", \
            "0.150826, 0.184087, 0.220266, 0.288665, 0.42428, 0.559552", \
            "0.158291, 0.191502, 0.227612, 0.295972, 0.431577, 0.566846", \
            "0.170137, 0.203309, 0.239348, 0.307667, 0.443252, 0.578517", \
            "0.186528, 0.219684, 0.255678, 0.323944, 0.459501, 0.594759", \
            "0.202476, 0.235653, 0.271623, 0.339859, 0.475383, 0.61063" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0309324, 0.0667058, 0.110058, 0.198809, 0.380895, 0.563813", \
            "0.0309438, 0.0666827, 0.110035, 0.198805, 0.380918, 0.563814", \
            "0.0309583, 0.06665, 0.10999, 0.198791, 0.380925, 0.56383", \
            "0.0308546, 0.0666573, 0.109991, 0.198765, 0.38092, 0.56383", \
            "0.0309903, 0.0665918, 0.109939, 0.198768, 0.38093, 0.563838", \
            "0.0309068, 0.0666253, 0.109946, 0.198742, 0.380923, 0.563834" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00239026, 0.00249713, 0.00255616, 0.00259547, 0.00245032, -0.00164096", \
            "0.00215748, 0.00226118, 0.00232238, 0.00236399, 0.00220534, -0.0021161", \
            "0.00213787, 0.00224062, 0.00230309, 0.00234808, 0.00216079, -0.00262821", \
            "0.00203783, 0.00213557, 0.00219634, 0.00224417, 0.00200862, -0.00352108", \
            "0.00192885, 0.00201684, 0.00207377, 0.00212352, 0.00180803, -0.00482922", \
            "0.00186556, 0.00194514, 0.00199919, 0.00205053, 0.00162942, -0.00630735" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00920464, 0.00929493, 0.00933965, 0.00938325, 0.00941889, 0.00942367", \
            "0.00891506, 0.00900844, 0.00905275, 0.00909563, 0.00913101, 0.00913482", \
            "0.0087662, 0.00886078, 0.00890202, 0.00894124, 0.00897479, 0.00897675", \
            "0.00853936, 0.00862178, 0.00865682, 0.00869155, 0.0087234, 0.00872256", \
            "0.00832783, 0.00840537, 0.00843866, 0.00846992, 0.00849929, 0.00849316", \
            "0.00821236, 0.00829897, 0.00833337, 0.00836177, 0.008388, 0.00837459" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00600046;
      rise_capacitance : 0.00599855;
      rise_capacitance_range (0.00553965, 0.00643957);
      fall_capacitance : 0.00600236;
      fall_capacitance_range (0.00548954, 0.00645597);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0792358, 0.203186" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.044386, 0.137124" \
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
            "0.00781507, 0.00818643, 0.00801359, 0.0080402, 0.00809192, 0.00804395" \
          );
        }
      }
    }
  }
}
