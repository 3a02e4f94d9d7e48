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
    cell_leakage_power : 780.007;
    leakage_power () {
      when : "!A & !B & !CLK & !RN";
      value : 633.751;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & !CLK & RN";
      value : 765.467;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & !RN";
      value : 635.312;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & RN";
      value : 770.002;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & !RN";
      value : 634.183;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & RN";
      value : 766.909;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & !RN";
      value : 635.828;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & RN";
      value : 780.007;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00148609;
      rise_capacitance : 0.00146205;
      fall_capacitance : 0.00151012;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0375, -0.1375", \
            "0.125, 0" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1125, -0.225", \
            "-0.2625, -0.35" \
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
            "0.2375, 0.3375", \
            "0.125, 0.2125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.15, 0.25", \
            "0.325, 0.4125" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000985088;
      rise_capacitance : 0.000968975;
      fall_capacitance : 0.0010012;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0375, -0.125", \
            "0.125, 0" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1125, -0.2125", \
            "-0.2375, -0.3375" \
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
            "0.2375, 0.3375", \
            "0.125, 0.2125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.15, 0.25", \
            "0.3, 0.3875" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0111014;
      rise_capacitance : 0.0111537;
      fall_capacitance : 0.0110491;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.55");
        }
        fall_constraint (scalar) {
          values ("0.4375");
        }
      }
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.012705;
      rise_capacitance : 0.0122695;
      fall_capacitance : 0.0131406;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3625, 0.275", \
            "0.425, 0.325" \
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
            "-0.25, -0.1875", \
            "-0.3125, -0.234375" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.4375");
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
            "0.685469, 0.713819, 0.797359, 1.01779, 1.51334", \
            "0.693591, 0.721951, 0.805484, 1.02592, 1.52147", \
            "0.709228, 0.737592, 0.821125, 1.04156, 1.53711", \
            "0.74249, 0.770853, 0.854385, 1.07482, 1.57037", \
            "0.785015, 0.813353, 0.896901, 1.11733, 1.61287" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0245567, 0.0566519, 0.174387, 0.493849, 1.21317", \
            "0.0248236, 0.0566518, 0.17438, 0.493848, 1.21317", \
            "0.024699, 0.0566687, 0.174377, 0.493849, 1.21317", \
            "0.0246837, 0.0566685, 0.174377, 0.493849, 1.21317", \
            "0.024799, 0.05662, 0.174395, 0.493843, 1.21318" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.328753, 0.353733, 0.421676, 0.597987, 0.992922", \
            "0.338567, 0.36355, 0.431489, 0.607791, 1.00272", \
            "0.35375, 0.378749, 0.446674, 0.622972, 1.01789", \
            "0.385739, 0.410727, 0.478645, 0.654936, 1.04985", \
            "0.431828, 0.456824, 0.524738, 0.701023, 1.09594" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0220723, 0.0461495, 0.132071, 0.368868, 0.903092", \
            "0.0219874, 0.0462033, 0.132082, 0.368864, 0.903091", \
            "0.0220889, 0.0461777, 0.13209, 0.368873, 0.903088", \
            "0.0220531, 0.0461297, 0.132084, 0.368876, 0.903092", \
            "0.0220933, 0.0461639, 0.132089, 0.368876, 0.903089" \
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
            "0.552461, 0.580731, 0.664471, 0.885383, 1.38136", \
            "0.585567, 0.613833, 0.697569, 0.918485, 1.41446", \
            "0.692781, 0.721048, 0.804778, 1.02569, 1.52165", \
            "0.973789, 1.00205, 1.08578, 1.30667, 1.80261", \
            "1.44381, 1.47215, 1.55582, 1.77652, 2.27237" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0237636, 0.0562553, 0.174327, 0.493847, 1.21318", \
            "0.0237722, 0.0562439, 0.174328, 0.493861, 1.21318", \
            "0.0236759, 0.0562741, 0.174309, 0.493865, 1.21318", \
            "0.0235601, 0.056275, 0.174322, 0.493864, 1.21318", \
            "0.0239736, 0.056402, 0.17437, 0.493825, 1.21313" \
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
            "0.0398638, 0.0400313, 0.0401791, 0.0402429, 0.040207", \
            "0.0391843, 0.0393493, 0.0394963, 0.0395595, 0.0395307", \
            "0.0385478, 0.0387122, 0.0388591, 0.0389219, 0.0389016", \
            "0.038445, 0.0386081, 0.0387547, 0.0388171, 0.0388122", \
            "0.0384787, 0.0386427, 0.0387892, 0.0388517, 0.0388625" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0480678, 0.0482826, 0.048534, 0.048835, 0.0490291", \
            "0.0471609, 0.0473728, 0.0476205, 0.0479181, 0.0481099", \
            "0.0465379, 0.0467451, 0.0469906, 0.0472854, 0.0474758", \
            "0.0466061, 0.0468148, 0.0470585, 0.0473506, 0.0475396", \
            "0.0474661, 0.0476726, 0.0479147, 0.0482044, 0.0483924" \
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
            "0.0536434, 0.0536871, 0.0539792, 0.0541983, 0.0543721", \
            "0.0531882, 0.0530154, 0.0533866, 0.0536307, 0.0538121", \
            "0.0532837, 0.0535302, 0.0537477, 0.0539416, 0.0541012", \
            "0.053123, 0.0528156, 0.0532301, 0.0534837, 0.0536605", \
            "0.0547716, 0.0542355, 0.0547024, 0.0549402, 0.0551135" \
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
    cell_leakage_power : 661.165;
    leakage_power () {
      when : "!A & !B & !CLK";
      value : 646.624;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK";
      value : 651.159;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK";
      value : 648.067;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK";
      value : 661.165;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00124193;
      rise_capacitance : 0.00121798;
      fall_capacitance : 0.00126587;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0375, -0.1375", \
            "0.125, 0" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1, -0.2", \
            "-0.2375, -0.3375" \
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
            "0.25, 0.35", \
            "0.125, 0.225" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.125, 0.225", \
            "0.3125, 0.3875" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00113262;
      rise_capacitance : 0.00111678;
      fall_capacitance : 0.00114847;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0375, -0.125", \
            "0.125, 0.0125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1, -0.2", \
            "-0.225, -0.3125" \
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
            "0.2375, 0.3375", \
            "0.125, 0.225" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.125, 0.225", \
            "0.2875, 0.3625" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0104057;
      rise_capacitance : 0.0104657;
      fall_capacitance : 0.0103456;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.53125");
        }
        fall_constraint (scalar) {
          values ("0.34375");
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
            "0.739907, 0.768758, 0.852549, 1.07325, 1.56902", \
            "0.747943, 0.776814, 0.860601, 1.0813, 1.57707", \
            "0.763561, 0.792426, 0.87621, 1.09692, 1.59268", \
            "0.79724, 0.82611, 0.909894, 1.1306, 1.62637", \
            "0.840781, 0.869626, 0.953423, 1.17413, 1.6699" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0237027, 0.0554457, 0.172945, 0.492377, 1.2117", \
            "0.023762, 0.0554838, 0.172921, 0.492376, 1.2117", \
            "0.0236931, 0.0554797, 0.172937, 0.492379, 1.2117", \
            "0.0236759, 0.0554859, 0.172933, 0.492382, 1.2117", \
            "0.0237537, 0.0554269, 0.172947, 0.492376, 1.2117" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.29659, 0.322145, 0.390275, 0.566553, 0.961393", \
            "0.306949, 0.332505, 0.400626, 0.576895, 0.971731", \
            "0.322518, 0.348065, 0.416172, 0.592435, 0.987268", \
            "0.354576, 0.380103, 0.448209, 0.624457, 1.01928", \
            "0.399579, 0.425105, 0.493211, 0.669446, 1.06427" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0211135, 0.0451756, 0.131123, 0.367887, 0.902077", \
            "0.0211507, 0.0451581, 0.131126, 0.367924, 0.902075", \
            "0.0211085, 0.0450833, 0.13112, 0.367902, 0.902078", \
            "0.0209786, 0.045115, 0.131101, 0.367907, 0.902079", \
            "0.0209789, 0.0451152, 0.131101, 0.367921, 0.902079" \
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
            "0.0473128, 0.0474648, 0.0476568, 0.0477957, 0.0478135", \
            "0.0479946, 0.0481543, 0.0483479, 0.0484879, 0.0485131", \
            "0.0484496, 0.0486149, 0.0488103, 0.048951, 0.0489859", \
            "0.0476186, 0.0477806, 0.0479747, 0.0481146, 0.0481674", \
            "0.0471075, 0.0472603, 0.0474525, 0.0475912, 0.0476619" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0434992, 0.0437673, 0.044069, 0.0443398, 0.044502", \
            "0.043965, 0.0442391, 0.0445396, 0.0448081, 0.0449687", \
            "0.0443252, 0.0446052, 0.0449056, 0.0451708, 0.0453308", \
            "0.0437347, 0.0440068, 0.0443039, 0.0445649, 0.0447226", \
            "0.0441079, 0.0443723, 0.0446678, 0.0449244, 0.0450793" \
          );
        }
      }
    }
  }
  cell (ELFF_MUX2) {
    area : 61.2864;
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
    cell_leakage_power : 909.734;
    leakage_power () {
      when : "!D0 & !D1 & !S & !CLK & !RN";
      value : 731.231;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & !S & !CLK & RN";
      value : 886.936;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & S & !CLK & !RN";
      value : 743.693;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & S & !CLK & RN";
      value : 899.398;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & !S & !CLK & !RN";
      value : 731.066;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & !S & !CLK & RN";
      value : 886.774;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & S & !CLK & !RN";
      value : 744.591;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & S & !CLK & RN";
      value : 909.734;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & !S & !CLK & !RN";
      value : 732.128;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & !S & !CLK & RN";
      value : 897.271;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & S & !CLK & !RN";
      value : 743.528;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & S & !CLK & RN";
      value : 899.236;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & !S & !CLK & !RN";
      value : 731.962;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & !S & !CLK & RN";
      value : 897.106;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & S & !CLK & !RN";
      value : 744.424;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & S & !CLK & RN";
      value : 909.567;
      related_pg_pin : VDD;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00132016;
      rise_capacitance : 0.00132018;
      fall_capacitance : 0.00132014;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.075, -0.1875", \
            "0.075, -0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1375, -0.2375", \
            "-0.275, -0.375" \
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
            "0.275, 0.375", \
            "0.1625, 0.2625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.175, 0.275", \
            "0.3375, 0.4375" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001505;
      rise_capacitance : 0.00147083;
      fall_capacitance : 0.00153918;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0625, -0.175", \
            "0.0875, -0.0375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1375, -0.2375", \
            "-0.275, -0.375" \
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
            "0.275, 0.375", \
            "0.1625, 0.2625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.175, 0.275", \
            "0.3375, 0.4375" \
          );
        }
      }
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00369435;
      rise_capacitance : 0.00364628;
      fall_capacitance : 0.00374243;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0625, -0.175", \
            "0.075, -0.05" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0, -0.1", \
            "0.125, 0.025" \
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
            "0.275, 0.375", \
            "0.1625, 0.2625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2, 0.3125", \
            "0.3, 0.4" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0110493;
      rise_capacitance : 0.0110509;
      fall_capacitance : 0.0110477;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.60625");
        }
        fall_constraint (scalar) {
          values ("0.475");
        }
      }
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0119856;
      rise_capacitance : 0.0120007;
      fall_capacitance : 0.0119705;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3875, 0.2875", \
            "0.4375, 0.3375" \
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
            "-0.265625, -0.1875", \
            "-0.3125, -0.234375" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.55");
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
            "0.449992, 0.517277, 0.707528, 1.20716, 2.33174", \
            "0.461143, 0.528445, 0.718726, 1.21841, 2.34302", \
            "0.47697, 0.544274, 0.734577, 1.2343, 2.35896", \
            "0.508115, 0.575417, 0.765736, 1.26548, 2.3902", \
            "0.554481, 0.621766, 0.81207, 1.31182, 2.43663" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0796725, 0.137194, 0.391984, 1.09139, 2.66598", \
            "0.0796751, 0.137189, 0.391977, 1.09139, 2.66599", \
            "0.0796728, 0.13717, 0.391975, 1.09139, 2.666", \
            "0.0795715, 0.137165, 0.391988, 1.09139, 2.66599", \
            "0.0796379, 0.137169, 0.391987, 1.09139, 2.666" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.739259, 0.772126, 0.843267, 1.01926, 1.41415", \
            "0.747304, 0.780179, 0.851324, 1.02731, 1.42219", \
            "0.762798, 0.795679, 0.866811, 1.04279, 1.43767", \
            "0.796663, 0.829544, 0.900676, 1.07665, 1.4715", \
            "0.843306, 0.876159, 0.947302, 1.12326, 1.51807" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0372611, 0.059359, 0.137782, 0.372151, 0.906266", \
            "0.0372201, 0.0592893, 0.137783, 0.372136, 0.906268", \
            "0.0372618, 0.0593494, 0.137778, 0.37213, 0.906268", \
            "0.037249, 0.059329, 0.137771, 0.372131, 0.906268", \
            "0.0372617, 0.0592619, 0.13779, 0.372139, 0.906267" \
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
            "0.645178, 0.675212, 0.745267, 0.920752, 1.31487", \
            "0.675663, 0.705684, 0.775725, 0.951231, 1.34539", \
            "0.778438, 0.808462, 0.878534, 1.05409, 1.44832", \
            "1.06145, 1.09151, 1.1616, 1.33718, 1.73145", \
            "1.59068, 1.6215, 1.69196, 1.86763, 2.26209" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0297809, 0.0562213, 0.136815, 0.371472, 0.90562", \
            "0.0296551, 0.0562577, 0.13683, 0.37148, 0.90562", \
            "0.0297142, 0.0562373, 0.136821, 0.37148, 0.905621", \
            "0.0295961, 0.0562269, 0.136807, 0.371476, 0.905617", \
            "0.0306478, 0.0567582, 0.137211, 0.371825, 0.905838" \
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
            "0.0565038, 0.0565868, 0.0566927, 0.056523, 0.039879", \
            "0.055879, 0.0559628, 0.0560724, 0.055909, 0.0398254", \
            "0.0554668, 0.0555508, 0.055663, 0.0555054, 0.0403002", \
            "0.0555631, 0.0556481, 0.0557611, 0.0556079, 0.0420263", \
            "0.0560818, 0.0561661, 0.0562776, 0.0561267, 0.0446703" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0426263, 0.0428433, 0.0430321, 0.0431482, 0.0428019", \
            "0.0421815, 0.0423958, 0.0425834, 0.0426981, 0.0423895", \
            "0.041789, 0.0420021, 0.042189, 0.042302, 0.0420471", \
            "0.0417437, 0.0419553, 0.0421409, 0.0422505, 0.0420819", \
            "0.0417192, 0.0419321, 0.0421181, 0.0422243, 0.0421447" \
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
            "0.0610067, 0.0612595, 0.0612291, 0.0611788, 0.0602018", \
            "0.0603532, 0.0607205, 0.0606875, 0.060643, 0.0598875", \
            "0.0601887, 0.0603292, 0.0603153, 0.0602897, 0.0599294", \
            "0.0599931, 0.0604553, 0.0604435, 0.0604274, 0.0603543", \
            "0.0618384, 0.0625158, 0.0625454, 0.0625036, 0.0624719" \
          );
        }
      }
    }
  }
}
