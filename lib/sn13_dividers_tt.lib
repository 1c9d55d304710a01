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
      value : 5145.68;
      when : "!CLK&!Q";
    }
    leakage_power () {
      value : 1.26933e+07;
      when : "CLK&Q";
    }
    leakage_power () {
      value : 5145.88;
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
            "0.0815667, 0.103947, 0.128829, 0.176932, 0.272521, 0.368044", \
            "0.0866095, 0.109063, 0.134019, 0.182212, 0.277818, 0.37334", \
            "0.0957321, 0.11827, 0.143277, 0.191535, 0.287211, 0.382748", \
            "0.108277, 0.130739, 0.155757, 0.204108, 0.299878, 0.395451", \
            "0.124297, 0.14674, 0.171758, 0.220151, 0.316024, 0.411646", \
            "0.139269, 0.161887, 0.186931, 0.23536, 0.331291, 0.426949" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0265674, 0.0518583, 0.0849344, 0.152956, 0.290619, 0.428554", \
            "0.0267577, 0.052035, 0.0850796, 0.152999, 0.290657, 0.428599", \
            "0.0270105, 0.0522112, 0.0851547, 0.153097, 0.290705, 0.428634", \
            "0.0271544, 0.052381, 0.0853201, 0.153116, 0.290723, 0.428662", \
            "0.0273901, 0.0525158, 0.0853329, 0.153164, 0.290746, 0.428665", \
            "0.0284387, 0.052907, 0.0855496, 0.153176, 0.290741, 0.42866" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0871905, 0.106498, 0.12799, 0.16828, 0.248223, 0.328061", \
            "0.0905413, 0.10979, 0.131225, 0.171496, 0.25144, 0.331282", \
            "0.097875, 0.117078, 0.138434, 0.178669, 0.258605, 0.338449", \
            "0.109092, 0.128334, 0.149626, 0.189807, 0.269715, 0.349554", \
            "0.122156, 0.141477, 0.162734, 0.202855, 0.282712, 0.362536", \
            "0.132575, 0.151994, 0.173268, 0.213364, 0.293184, 0.372994" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0220736, 0.0435504, 0.0691616, 0.121466, 0.229341, 0.33816", \
            "0.0220814, 0.0435272, 0.0691304, 0.121443, 0.22934, 0.33816", \
            "0.0221037, 0.0434708, 0.0690685, 0.12141, 0.229337, 0.338161", \
            "0.0220709, 0.0433888, 0.0689983, 0.121362, 0.229328, 0.338156", \
            "0.0221428, 0.0433788, 0.0689669, 0.121354, 0.229331, 0.338159", \
            "0.0221054, 0.043525, 0.0690869, 0.121399, 0.229353, 0.338171" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00264846, 0.00277653, 0.0028336, 0.00285057, 0.00283426, 0.00261995", \
            "0.00237245, 0.00247394, 0.00253341, 0.00255705, 0.00254414, 0.00231404", \
            "0.00225585, 0.00238915, 0.00245427, 0.00249044, 0.00248604, 0.0022236", \
            "0.00208719, 0.00220649, 0.00226965, 0.00231695, 0.00232699, 0.00201192", \
            "0.00196793, 0.00203859, 0.00209574, 0.00215046, 0.00217508, 0.00177063", \
            "0.00188386, 0.00195614, 0.00201158, 0.00207003, 0.00210256, 0.00157892" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0113774, 0.0113921, 0.0113884, 0.0113983, 0.0114141, 0.0114225", \
            "0.0109746, 0.0109901, 0.0109868, 0.0109982, 0.0110158, 0.0110251", \
            "0.01036, 0.0104373, 0.0104637, 0.0104903, 0.0105188, 0.0105331", \
            "0.00999576, 0.010019, 0.0100009, 0.00999338, 0.0100013, 0.0100086", \
            "0.00992453, 0.0099769, 0.00998489, 0.00998591, 0.00999567, 0.0100046", \
            "0.00982434, 0.00988076, 0.00987788, 0.00986424, 0.00986111, 0.00986519" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00587691;
      rise_capacitance : 0.00587447;
      rise_capacitance_range (0.00559059, 0.0061102);
      fall_capacitance : 0.00587936;
      fall_capacitance_range (0.00518455, 0.00650533);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0453142, 0.137124" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.020853, 0.0631028" \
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
            "0.00955512, 0.01023, 0.00979044, 0.00966581, 0.00984734, 0.00973251" \
          );
        }
      }
    }
  }
}
