/* Test input derived from lib/sn13_dividers_tt.lib at commit 83350f6: its library header and templates (lines 1 to 61) and its cell sn_presc23_x1 (lines 358 to 579) and its closing brace, unchanged. */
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
