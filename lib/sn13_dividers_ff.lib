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
}
