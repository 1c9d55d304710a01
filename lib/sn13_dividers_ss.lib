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
            "0.130775, 0.165752, 0.204673, 0.280106, 0.429995, 0.579826", \
            "0.136343, 0.171467, 0.210488, 0.285992, 0.435905, 0.585729", \
            "0.146523, 0.181809, 0.22095, 0.296578, 0.44655, 0.596379", \
            "0.160483, 0.195845, 0.235069, 0.310811, 0.460885, 0.61074", \
            "0.177788, 0.213115, 0.252356, 0.328193, 0.478396, 0.6283", \
            "0.194551, 0.229833, 0.269079, 0.344985, 0.495292, 0.645247" \
          );
        }
        rise_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0415449, 0.0808839, 0.13218, 0.237644, 0.451009, 0.664764", \
            "0.0418519, 0.0810868, 0.13232, 0.237727, 0.451077, 0.664838", \
            "0.0421899, 0.0813797, 0.132555, 0.237854, 0.451151, 0.664911", \
            "0.0425308, 0.0817103, 0.13277, 0.237992, 0.451222, 0.664972", \
            "0.0427308, 0.0819547, 0.132933, 0.23808, 0.451273, 0.665017", \
            "0.0429371, 0.0820816, 0.133, 0.238114, 0.451294, 0.665038" \
          );
        }
        cell_fall (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.139564, 0.171455, 0.207247, 0.275243, 0.410547, 0.545678", \
            "0.14284, 0.174666, 0.210393, 0.278373, 0.413681, 0.548815", \
            "0.149966, 0.181696, 0.217327, 0.285274, 0.420585, 0.555725", \
            "0.161484, 0.193159, 0.228697, 0.296593, 0.431891, 0.567033", \
            "0.177272, 0.20899, 0.244457, 0.312286, 0.447539, 0.582669", \
            "0.192025, 0.223836, 0.259271, 0.327032, 0.462231, 0.597343" \
          );
        }
        fall_transition (TIMING_DELAY_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.0357795, 0.071949, 0.115328, 0.203694, 0.385571, 0.568463", \
            "0.0357844, 0.0719156, 0.115288, 0.203641, 0.385568, 0.568472", \
            "0.0358148, 0.0718721, 0.115238, 0.203608, 0.385553, 0.568463", \
            "0.0358083, 0.0717985, 0.11518, 0.20359, 0.385556, 0.568464", \
            "0.0358064, 0.0717634, 0.115117, 0.203562, 0.385557, 0.568467", \
            "0.0358898, 0.0717315, 0.115093, 0.203537, 0.385551, 0.568463" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00239886, 0.00250405, 0.00254557, 0.0025529, 0.00236959, -0.00168774", \
            "0.00211338, 0.00221292, 0.00225774, 0.00226966, 0.00207403, -0.00220033", \
            "0.00206857, 0.00216723, 0.00221607, 0.00223577, 0.00201412, -0.00270743", \
            "0.00195509, 0.00204592, 0.00209429, 0.00212153, 0.00185554, -0.00358863", \
            "0.00184271, 0.00191987, 0.00196523, 0.001999, 0.001657, -0.00488066", \
            "0.00177729, 0.0018451, 0.00188924, 0.00192777, 0.00148195, -0.00634287" \
          );
        }
        fall_power (POWER_6x6) {
          index_1 ("0.01, 0.02, 0.04, 0.07, 0.11, 0.15");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.04, 0.06");
          values ( \
            "0.00918376, 0.00923725, 0.00924912, 0.0092632, 0.00927852, 0.00927246", \
            "0.00884499, 0.00889322, 0.00890356, 0.00891728, 0.00893313, 0.00892651", \
            "0.00856836, 0.00859217, 0.00859409, 0.00860418, 0.00861996, 0.00861229", \
            "0.00830101, 0.00832768, 0.00832901, 0.00833677, 0.00835225, 0.0083418", \
            "0.00807387, 0.0081025, 0.0080986, 0.00809847, 0.00810859, 0.00809097", \
            "0.00796473, 0.00799904, 0.00799465, 0.00798935, 0.00799448, 0.0079681" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.15;
      capacitance : 0.00572385;
      rise_capacitance : 0.00572168;
      rise_capacitance_range (0.00542678, 0.00597805);
      fall_capacitance : 0.00572601;
      fall_capacitance_range (0.00502266, 0.00635101);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0692623, 0.183211" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.01, 0.15");
          values ( \
            "0.0312207, 0.150509" \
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
            "0.00760332, 0.00801541, 0.00781914, 0.00785156, 0.00791858, 0.00784487" \
          );
        }
      }
    }
  }
}
