/* muster_typ_1p20V_25C.lib  written by muster.views.liberty from the characterisation results */
library (muster_typ_1p20V_25C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (muster_typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : muster_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 78.5143;
    leakage_power () {
      when : "!A";
      value : 37.4813;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 78.5143;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00336865;
      rise_capacitance : 0.00337078;
      fall_capacitance : 0.00336652;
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
            "0.0190714, 0.0447134, 0.12769, 0.347985, 0.843399", \
            "0.0400939, 0.079341, 0.162741, 0.383276, 0.878814", \
            "0.0645746, 0.144373, 0.270566, 0.492237, 0.987766", \
            "0.0896915, 0.224515, 0.454688, 0.773808, 1.27219", \
            "0.108592, 0.31298, 0.682267, 1.22516, 1.92109" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0117001, 0.0472807, 0.167164, 0.486867, 1.2062", \
            "0.0297854, 0.0560696, 0.167187, 0.486863, 1.20619", \
            "0.0645787, 0.114006, 0.200169, 0.487198, 1.20623", \
            "0.123628, 0.213315, 0.355892, 0.580089, 1.21176", \
            "0.229842, 0.371687, 0.61392, 0.94746, 1.44313" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0176819, 0.0381116, 0.104102, 0.279431, 0.673769", \
            "0.0394053, 0.0739459, 0.141004, 0.31648, 0.710877", \
            "0.0681086, 0.140619, 0.251856, 0.43078, 0.825077", \
            "0.10463, 0.230931, 0.438698, 0.71995, 1.12327", \
            "0.149249, 0.345104, 0.68757, 1.17489, 1.78781" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.00892636, 0.0351164, 0.124152, 0.361597, 0.895846", \
            "0.0257862, 0.045096, 0.124184, 0.361605, 0.895839", \
            "0.0593848, 0.0996894, 0.162299, 0.363669, 0.895895", \
            "0.118255, 0.195403, 0.309477, 0.469473, 0.909705", \
            "0.225678, 0.353512, 0.555717, 0.819501, 1.16994" \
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
            "0.00393868, 0.0042789, 0.00427688, 0.00439678, 0.0043839", \
            "0.00398369, 0.00402607, 0.00419229, 0.00430666, 0.00435877", \
            "0.00476266, 0.00440779, 0.00421809, 0.00423437, 0.00429918", \
            "0.00730031, 0.00628713, 0.00532796, 0.00472004, 0.00448161", \
            "0.013779, 0.0118061, 0.0093504, 0.00726924, 0.00588803" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "-0.000817911, -0.000512999, -0.000482178, -0.000411388, -0.000416347", \
            "-0.00083937, -0.000745737, -0.00056583, -0.000471212, -0.000432174", \
            "-9.51231e-05, -0.000432209, -0.000552677, -0.000504014, -0.000458104", \
            "0.0024278, 0.00138483, 0.000446163, -7.96886e-05, -0.000280687", \
            "0.00888693, 0.00684627, 0.00432856, 0.00229362, 0.00101819" \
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
