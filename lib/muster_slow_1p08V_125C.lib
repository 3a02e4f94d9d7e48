/* muster_slow_1p08V_125C.lib  written by muster.views.liberty from the characterisation results */
library (muster_slow_1p08V_125C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (muster_slow_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : muster_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
    index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
    index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
  }
  cell (INV_1) {
    area : 4.8384;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 474.996;
    leakage_power () {
      when : "!A";
      value : 131.914;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 474.996;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00325043;
      rise_capacitance : 0.00325264;
      fall_capacitance : 0.00324821;
      max_transition : 2.5;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.026153, 0.0662027, 0.196007, 0.541136, 1.31744", \
            "0.055498, 0.102517, 0.232789, 0.578223, 1.35465", \
            "0.0958127, 0.194714, 0.347009, 0.692474, 1.46905", \
            "0.140492, 0.321124, 0.602909, 0.991147, 1.76736", \
            "0.182021, 0.468759, 0.953213, 1.60933, 2.45762" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0178623, 0.0734434, 0.258736, 0.752864, 1.86465", \
            "0.0347411, 0.0760507, 0.258752, 0.752853, 1.86464", \
            "0.079615, 0.134354, 0.270751, 0.752909, 1.86463", \
            "0.154938, 0.262347, 0.41897, 0.787064, 1.86466", \
            "0.282834, 0.466538, 0.746377, 1.11337, 1.95382" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0243194, 0.0583153, 0.168556, 0.461791, 1.12141", \
            "0.0538377, 0.0957935, 0.206397, 0.499849, 1.15954", \
            "0.0975456, 0.188033, 0.323922, 0.617109, 1.27681", \
            "0.153636, 0.321555, 0.579406, 0.924271, 1.58278", \
            "0.221533, 0.493205, 0.941486, 1.54102, 2.29283" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0141988, 0.0585011, 0.206189, 0.600032, 1.48618", \
            "0.0305229, 0.0619031, 0.2062, 0.600029, 1.48617", \
            "0.0739815, 0.119595, 0.221497, 0.600081, 1.48621", \
            "0.148769, 0.242226, 0.371723, 0.64394, 1.48623", \
            "0.27713, 0.444615, 0.683175, 0.984299, 1.60005" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0032255, 0.00343647, 0.00344561, 0.00349292, 0.00348711", \
            "0.00312206, 0.0032426, 0.00338445, 0.0034497, 0.00347247", \
            "0.00333442, 0.00326, 0.00328905, 0.00337588, 0.00343039", \
            "0.00424054, 0.00381174, 0.00351287, 0.00341197, 0.00342274", \
            "0.00674672, 0.0057142, 0.00471395, 0.00403176, 0.00369343" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "-0.000479995, -0.000295117, -0.000269179, -0.00023973, -0.000237663", \
            "-0.00061467, -0.000465041, -0.000326758, -0.000269912, -0.000246518", \
            "-0.000392748, -0.000466117, -0.00040493, -0.000314342, -0.000270426", \
            "0.000552112, 0.000126665, -0.000176785, -0.00026558, -0.000261013", \
            "0.00311003, 0.00213904, 0.00111707, 0.000403684, 5.18443e-05" \
          );
        }
      }
    }
  }
  cell (TAP) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
