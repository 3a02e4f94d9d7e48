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
      capacitance : 0.0030352;
      rise_capacitance : 0.00303695;
      fall_capacitance : 0.00303346;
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
            "0.0191964, 0.0448136, 0.127781, 0.348073, 0.843486", \
            "0.0404299, 0.0794643, 0.162841, 0.383366, 0.878895", \
            "0.0653313, 0.144678, 0.270687, 0.492337, 0.987861", \
            "0.0908972, 0.225089, 0.454957, 0.773926, 1.27228", \
            "0.11037, 0.313898, 0.682742, 1.2254, 1.92122" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0119037, 0.0475063, 0.167388, 0.487091, 1.20642", \
            "0.0300513, 0.0562621, 0.167412, 0.487087, 1.20641", \
            "0.0650227, 0.114224, 0.200342, 0.487423, 1.20646", \
            "0.124537, 0.213738, 0.356087, 0.580273, 1.21197", \
            "0.231135, 0.372376, 0.614269, 0.947651, 1.44332" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.01778, 0.038188, 0.104173, 0.279501, 0.673838", \
            "0.0397152, 0.0740524, 0.14108, 0.316549, 0.710947", \
            "0.0687361, 0.140885, 0.251965, 0.430857, 0.825142", \
            "0.105751, 0.231471, 0.438931, 0.720059, 1.12335", \
            "0.150947, 0.345995, 0.687999, 1.1751, 1.78791" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.00907833, 0.0352829, 0.124318, 0.361763, 0.896013", \
            "0.0259758, 0.0452364, 0.12435, 0.36177, 0.896006", \
            "0.0597311, 0.0999214, 0.16242, 0.363831, 0.896061", \
            "0.118914, 0.19576, 0.309647, 0.469605, 0.909866", \
            "0.226837, 0.354102, 0.555996, 0.819656, 1.17006" \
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
            "0.0038034, 0.00413646, 0.00413232, 0.00425157, 0.0042387", \
            "0.00384625, 0.00388723, 0.00405009, 0.00416146, 0.00421357", \
            "0.00462203, 0.00426859, 0.00407805, 0.00409158, 0.00415518", \
            "0.00715214, 0.00614625, 0.005189, 0.00458084, 0.00434121", \
            "0.0136229, 0.0116606, 0.00920988, 0.00713005, 0.00574763" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "-0.000599561, -0.000302475, -0.000273439, -0.00020316, -0.000208242", \
            "-0.00062286, -0.000531297, -0.000355066, -0.000262063, -0.000223706", \
            "0.000117237, -0.000217134, -0.000339091, -0.00029306, -0.000248651", \
            "0.00263374, 0.00159788, 0.000660928, 0.000133649, -6.94878e-05", \
            "0.0090844, 0.00705482, 0.00454236, 0.00250822, 0.00123147" \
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
  cell (ELFF_NAND2) {
    area : 54.8352;
    ff (IQ, IQN) {
      next_state : "A&B";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
    }
  }
  cell (DDFF_ELM_NAND2) {
    area : 46.7712;
    ff (IQ, IQN) {
      next_state : "A&B";
      clocked_on : "CLK";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
    }
  }
}
