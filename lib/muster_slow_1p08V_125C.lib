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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.35");
    index_2 ("0.0186, 0.35");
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
      capacitance : 0.00291697;
      rise_capacitance : 0.00291879;
      fall_capacitance : 0.00291516;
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
            "0.0263447, 0.0663529, 0.196148, 0.541274, 1.31758", \
            "0.0558885, 0.102686, 0.232939, 0.578364, 1.35479", \
            "0.0966778, 0.195064, 0.347173, 0.692624, 1.46919", \
            "0.142081, 0.321832, 0.6032, 0.991298, 1.76749", \
            "0.184567, 0.470003, 0.953782, 1.60959, 2.45778" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0182056, 0.0737898, 0.259082, 0.75321, 1.865", \
            "0.0350191, 0.0763849, 0.259098, 0.753199, 1.86499", \
            "0.0801902, 0.134594, 0.271075, 0.753258, 1.86498", \
            "0.155956, 0.262798, 0.419216, 0.787387, 1.86501", \
            "0.284534, 0.467364, 0.746782, 1.11361, 1.95414" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0244789, 0.058439, 0.168673, 0.461906, 1.12152", \
            "0.0541862, 0.0959329, 0.206521, 0.499966, 1.15966", \
            "0.0983479, 0.188344, 0.324056, 0.617233, 1.27693", \
            "0.155218, 0.322208, 0.57967, 0.9244, 1.5829", \
            "0.22399, 0.494371, 0.942014, 1.54126, 2.29296" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0144759, 0.0587764, 0.206465, 0.600309, 1.48645", \
            "0.0307596, 0.0621675, 0.206473, 0.600306, 1.48645", \
            "0.0745203, 0.119806, 0.221751, 0.600361, 1.48648", \
            "0.149835, 0.242663, 0.37194, 0.644196, 1.48651", \
            "0.278735, 0.445368, 0.683508, 0.9845, 1.6003" \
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
            "0.0031148, 0.00332026, 0.00332813, 0.0033752, 0.00336831", \
            "0.00301146, 0.00312931, 0.00326835, 0.00333198, 0.00335475", \
            "0.00322221, 0.00314733, 0.00317458, 0.00325924, 0.00331267", \
            "0.00412438, 0.00369899, 0.00340001, 0.00329857, 0.0033061", \
            "0.00662401, 0.00559907, 0.00460098, 0.00391836, 0.00357787" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "-0.000304397, -0.000125268, -0.000100324, -7.1081e-05, -6.90977e-05", \
            "-0.000438674, -0.000292277, -0.000156771, -0.000100849, -7.77596e-05", \
            "-0.000218398, -0.000291837, -0.00023286, -0.000144229, -0.000101216", \
            "0.000722763, 0.000300555, -3.06712e-06, -9.36973e-05, -9.07381e-05", \
            "0.00327553, 0.00231106, 0.00129103, 0.000577093, 0.000223669" \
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
  cell (FILL1) {
    area : 1.6128;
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
    area : 51.6096;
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
    cell_leakage_power : 3372.99;
    leakage_power () {
      when : "!A & !B & !CLK & !RN";
      value : 3273.77;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & !CLK & RN";
      value : 3273.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & !RN";
      value : 3279.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & RN";
      value : 3288.48;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & !RN";
      value : 3279.66;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & RN";
      value : 3287.57;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & !RN";
      value : 3293.44;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & RN";
      value : 3372.99;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00109036;
      rise_capacitance : 0.00106994;
      fall_capacitance : 0.00111079;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0875, -0.2", \
            "0.0625, -0.0625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.2125, -0.325", \
            "-0.3625, -0.475" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3875, 0.4875", \
            "0.25, 0.3625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2625, 0.375", \
            "0.425, 0.5375" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00106834;
      rise_capacitance : 0.00104979;
      fall_capacitance : 0.0010869;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0625, -0.1875", \
            "0.075, -0.05" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.2, -0.3125", \
            "-0.3375, -0.45" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.375, 0.475", \
            "0.2375, 0.35" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.25, 0.3625", \
            "0.4, 0.5125" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.011146;
      rise_capacitance : 0.0112148;
      fall_capacitance : 0.0110771;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.94375");
        }
        fall_constraint (scalar) {
          values ("0.71875");
        }
      }
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0153538;
      rise_capacitance : 0.0151985;
      fall_capacitance : 0.0155091;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.6125, 0.4875", \
            "0.6625, 0.5375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.4375, -0.34375", \
            "-0.484375, -0.390625" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.71875");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "1.17876, 1.22432, 1.35581, 1.70166, 2.47845", \
            "1.18606, 1.23162, 1.36311, 1.70896, 2.48575", \
            "1.20087, 1.24643, 1.37792, 1.72377, 2.50056", \
            "1.23519, 1.28075, 1.41224, 1.75809, 2.53488", \
            "1.28919, 1.33474, 1.46623, 1.81208, 2.58887" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0386623, 0.0880474, 0.269644, 0.763408, 1.87516", \
            "0.0387644, 0.088048, 0.269654, 0.76341, 1.87516", \
            "0.0386869, 0.088055, 0.269649, 0.763405, 1.87516", \
            "0.0386805, 0.088042, 0.269647, 0.763408, 1.87516", \
            "0.0386875, 0.0880551, 0.269649, 0.763405, 1.87516" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.571305, 0.613476, 0.727284, 1.02217, 1.68285", \
            "0.581536, 0.623702, 0.737501, 1.03237, 1.69305", \
            "0.59738, 0.639541, 0.753328, 1.04818, 1.70885", \
            "0.630202, 0.672356, 0.786133, 1.08097, 1.74163", \
            "0.682931, 0.725089, 0.838859, 1.13368, 1.79433" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0358888, 0.0761211, 0.218875, 0.611741, 1.49787", \
            "0.0359075, 0.0761501, 0.21887, 0.61174, 1.49788", \
            "0.0359651, 0.076158, 0.218862, 0.611743, 1.49788", \
            "0.0359856, 0.0761543, 0.218857, 0.611744, 1.49788", \
            "0.0359074, 0.0761053, 0.218875, 0.611743, 1.49788" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.9757, 1.02113, 1.15279, 1.49905, 2.27617", \
            "1.00679, 1.05221, 1.18388, 1.53013, 2.30725", \
            "1.11213, 1.15755, 1.28921, 1.63547, 2.41259", \
            "1.40175, 1.44716, 1.57883, 1.92509, 2.7022", \
            "2.02895, 2.07434, 2.20593, 2.5521, 3.32921" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0375085, 0.0875286, 0.269567, 0.763389, 1.87515", \
            "0.0374441, 0.0875186, 0.269598, 0.763404, 1.87515", \
            "0.0375052, 0.087532, 0.269609, 0.76341, 1.87515", \
            "0.0374485, 0.0875198, 0.269598, 0.76341, 1.87516", \
            "0.037518, 0.0874943, 0.26961, 0.763411, 1.87516" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.03256, 0.0327375, 0.032907, 0.0330122, 0.0293704", \
            "0.0323437, 0.0325213, 0.0326908, 0.0327964, 0.0293663", \
            "0.0321252, 0.0323028, 0.0324725, 0.0325783, 0.0294485", \
            "0.0320199, 0.0321974, 0.0323669, 0.0324725, 0.0298524", \
            "0.0318584, 0.032036, 0.0322054, 0.0323105, 0.0302995" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0409823, 0.0412009, 0.0414389, 0.0416784, 0.0418423", \
            "0.0405715, 0.0407891, 0.0410252, 0.0412624, 0.0414251", \
            "0.0402157, 0.0404329, 0.0406672, 0.0409019, 0.0410634", \
            "0.0400351, 0.0402516, 0.0404844, 0.040716, 0.0408761", \
            "0.0401237, 0.04034, 0.0405721, 0.0408014, 0.0409596" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        related_pg_pin : VDD;
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0468553, 0.0470954, 0.0473019, 0.0474641, 0.0475797", \
            "0.0464747, 0.0467285, 0.0469367, 0.047099, 0.0472137", \
            "0.0463062, 0.0465339, 0.0467398, 0.0469011, 0.0470167", \
            "0.0460606, 0.0463222, 0.0465314, 0.0466937, 0.0468096", \
            "0.0461729, 0.0464455, 0.0466479, 0.0467967, 0.0469137" \
          );
        }
      }
    }
  }
  cell (DDFF_ELM_NAND2) {
    area : 43.5456;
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
    cell_leakage_power : 3072.68;
    leakage_power () {
      when : "!A & !B & !CLK";
      value : 2973.54;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK";
      value : 2988.17;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK";
      value : 2987.26;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK";
      value : 3072.68;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0010972;
      rise_capacitance : 0.00107671;
      fall_capacitance : 0.00111769;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0625, -0.1875", \
            "0.0875, -0.05" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.175, -0.2875", \
            "-0.325, -0.4375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.4, 0.5125", \
            "0.275, 0.3875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2125, 0.325", \
            "0.375, 0.4875" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000991097;
      rise_capacitance : 0.000972639;
      fall_capacitance : 0.00100956;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.05, -0.175", \
            "0.1, -0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1625, -0.275", \
            "-0.3, -0.4125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3875, 0.5", \
            "0.2625, 0.375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2, 0.3125", \
            "0.3625, 0.4625" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00996389;
      rise_capacitance : 0.0100237;
      fall_capacitance : 0.00990407;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.86875");
        }
        fall_constraint (scalar) {
          values ("0.53125");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "1.15606, 1.20058, 1.3313, 1.67647, 2.45267", \
            "1.16342, 1.20793, 1.33865, 1.68382, 2.46002", \
            "1.17828, 1.2228, 1.35352, 1.69869, 2.47489", \
            "1.21273, 1.25725, 1.38797, 1.73313, 2.50934", \
            "1.2672, 1.31173, 1.44244, 1.78761, 2.56382" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0346647, 0.0841822, 0.266299, 0.760234, 1.87201", \
            "0.034817, 0.0841488, 0.266288, 0.760232, 1.87201", \
            "0.0346731, 0.0842016, 0.266319, 0.760235, 1.87201", \
            "0.0347433, 0.0841591, 0.2663, 0.76024, 1.87201", \
            "0.0346598, 0.0841832, 0.266299, 0.760234, 1.87201" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.482523, 0.523133, 0.635187, 0.92899, 1.58898", \
            "0.494009, 0.534613, 0.64666, 0.940457, 1.60044", \
            "0.511001, 0.551604, 0.663645, 0.957433, 1.61741", \
            "0.544931, 0.58554, 0.697575, 0.991354, 1.65133", \
            "0.598035, 0.63865, 0.750685, 1.04445, 1.70443" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0315884, 0.0716457, 0.215258, 0.608537, 1.49465", \
            "0.0315615, 0.071652, 0.215256, 0.608539, 1.49465", \
            "0.0315681, 0.071656, 0.215253, 0.60854, 1.49465", \
            "0.0315933, 0.071656, 0.215246, 0.608542, 1.49465", \
            "0.0316288, 0.0716306, 0.21526, 0.608535, 1.49465" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0353756, 0.0354855, 0.0355839, 0.0355949, 0.0320212", \
            "0.035162, 0.0352718, 0.0353703, 0.0353818, 0.0320111", \
            "0.0349398, 0.0350497, 0.0351483, 0.0351599, 0.0320776", \
            "0.0348043, 0.0349142, 0.0350128, 0.0350242, 0.0324311", \
            "0.0346531, 0.0347631, 0.0348616, 0.0348727, 0.0328639" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0347397, 0.0348932, 0.034977, 0.0350481, 0.0351025", \
            "0.0343801, 0.0345334, 0.0346162, 0.0346862, 0.0347401", \
            "0.0340679, 0.034221, 0.0343031, 0.0343717, 0.0344251", \
            "0.0339264, 0.0340794, 0.0341608, 0.0342276, 0.0342806", \
            "0.0340303, 0.0341832, 0.0342641, 0.0343295, 0.0343816" \
          );
        }
      }
    }
  }
  cell (ELFF_MUX2) {
    area : 59.6736;
    ff (IQ, IQN) {
      next_state : "(S&D1)|(!S&D0)";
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
    cell_leakage_power : 4471.42;
    leakage_power () {
      when : "!D0 & !D1 & !S & !CLK & !RN";
      value : 4349.95;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & !S & !CLK & RN";
      value : 4318.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & S & !CLK & !RN";
      value : 4418.98;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & S & !CLK & RN";
      value : 4387.43;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & !S & !CLK & !RN";
      value : 4351.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & !S & !CLK & RN";
      value : 4321.73;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & S & !CLK & !RN";
      value : 4432.84;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & S & !CLK & RN";
      value : 4470.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & !S & !CLK & !RN";
      value : 4363.82;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & !S & !CLK & RN";
      value : 4401.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & S & !CLK & !RN";
      value : 4420.31;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & S & !CLK & RN";
      value : 4390.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & !S & !CLK & !RN";
      value : 4364.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & !S & !CLK & RN";
      value : 4402.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & S & !CLK & !RN";
      value : 4433.32;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & S & !CLK & RN";
      value : 4471.42;
      related_pg_pin : VDD;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00111131;
      rise_capacitance : 0.00111132;
      fall_capacitance : 0.00111131;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.125, -0.25", \
            "0.0125, -0.1125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.225, -0.35", \
            "-0.375, -0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.45, 0.5625", \
            "0.325, 0.4375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2875, 0.4", \
            "0.45, 0.5625" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00119765;
      rise_capacitance : 0.00116533;
      fall_capacitance : 0.00122996;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1125, -0.25", \
            "0.025, -0.1125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.225, -0.3375", \
            "-0.375, -0.4875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.45, 0.5625", \
            "0.325, 0.4375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.275, 0.4", \
            "0.4375, 0.5625" \
          );
        }
      }
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00395316;
      rise_capacitance : 0.00394432;
      fall_capacitance : 0.00396199;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.125, -0.2625", \
            "1.29247e-17, -0.125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.025, -0.1", \
            "0.1625, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.45, 0.5625", \
            "0.325, 0.4375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3125, 0.425", \
            "0.4, 0.525" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0119151;
      rise_capacitance : 0.0120497;
      fall_capacitance : 0.0117805;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("1.0375");
        }
        fall_constraint (scalar) {
          values ("0.79375");
        }
      }
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0128558;
      rise_capacitance : 0.0129088;
      fall_capacitance : 0.0128029;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.6625, 0.5375", \
            "0.7125, 0.5875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.46875, -0.375", \
            "-0.515625, -0.421875" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.86875");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.723928, 0.843665, 1.13584, 1.90082, 3.62187", \
            "0.73694, 0.856738, 1.1489, 1.91391, 3.63498", \
            "0.756213, 0.876045, 1.16821, 1.93325, 3.65434", \
            "0.79068, 0.910534, 1.20273, 1.96779, 3.68891", \
            "0.84131, 0.961138, 1.25338, 2.01847, 3.73961" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.124886, 0.201083, 0.577352, 1.63176, 4.00804", \
            "0.124879, 0.20108, 0.577308, 1.63176, 4.00805", \
            "0.124934, 0.201125, 0.577266, 1.63176, 4.00804", \
            "0.124931, 0.201091, 0.577261, 1.63176, 4.00804", \
            "0.124884, 0.201055, 0.577296, 1.63176, 4.00805" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "1.23357, 1.29034, 1.4089, 1.70266, 2.35858", \
            "1.24066, 1.29744, 1.41601, 1.70976, 2.36613", \
            "1.25515, 1.31193, 1.43048, 1.72424, 2.38124", \
            "1.28907, 1.34583, 1.46439, 1.75814, 2.41614", \
            "1.34395, 1.40071, 1.51927, 1.81301, 2.47197" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0513518, 0.0899567, 0.220163, 0.609705, 1.49577", \
            "0.051321, 0.0899872, 0.220157, 0.609713, 1.49577", \
            "0.0513528, 0.0900094, 0.220171, 0.609714, 1.49577", \
            "0.0513586, 0.0899898, 0.220189, 0.609707, 1.49577", \
            "0.0513583, 0.0899945, 0.22019, 0.609718, 1.49577" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "1.03108, 1.08148, 1.19826, 1.49203, 2.14435", \
            "1.06248, 1.11287, 1.22965, 1.52342, 2.17752", \
            "1.16613, 1.21652, 1.33332, 1.62711, 2.28448", \
            "1.45277, 1.50317, 1.62002, 1.91382, 2.57347", \
            "2.10541, 2.15602, 2.27286, 2.56646, 3.2263" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0390847, 0.0844825, 0.218653, 0.608897, 1.49497", \
            "0.0390217, 0.0845273, 0.218695, 0.608911, 1.49498", \
            "0.0390442, 0.0845175, 0.218702, 0.608908, 1.49497", \
            "0.0390263, 0.084502, 0.218691, 0.608911, 1.49497", \
            "0.0388741, 0.0843024, 0.218633, 0.608909, 1.49497" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0463909, 0.0463955, 0.0464603, 0.046066, -0.0217839", \
            "0.046096, 0.0461013, 0.0461684, 0.0457954, -0.0207586", \
            "0.0458063, 0.045813, 0.0458818, 0.0455402, -0.0189401", \
            "0.0456185, 0.0456264, 0.045697, 0.0454089, -0.0149479", \
            "0.0455865, 0.0455939, 0.0456662, 0.0454412, -0.00909014" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0331641, 0.0333522, 0.033507, 0.033562, 0.0270457", \
            "0.0329574, 0.0331453, 0.0333, 0.0333548, 0.0272098", \
            "0.0327433, 0.0329312, 0.0330859, 0.0331404, 0.0275501", \
            "0.0325971, 0.0327851, 0.0329396, 0.0329938, 0.0283836", \
            "0.0324466, 0.0326346, 0.0327892, 0.0328429, 0.0294022" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        related_pg_pin : VDD;
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0461521, 0.0462904, 0.0463204, 0.0463784, 0.0314357", \
            "0.0457853, 0.0459245, 0.0459552, 0.0460147, 0.0335162", \
            "0.0455095, 0.0456479, 0.0456808, 0.0457443, 0.0385604", \
            "0.0452705, 0.0454123, 0.0454538, 0.0455195, 0.0438775", \
            "0.0457023, 0.0458857, 0.0459439, 0.045977, 0.0459551" \
          );
        }
      }
    }
  }
}
