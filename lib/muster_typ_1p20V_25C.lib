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
      value : 766.91;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & !RN";
      value : 635.829;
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
      capacitance : 0.00109722;
      rise_capacitance : 0.0010732;
      fall_capacitance : 0.00112123;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.05, -0.15", \
            "0.1125, 1.29247e-17" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.125, -0.2375", \
            "-0.275, -0.3625" \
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
            "0.1125, 0.2125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.1625, 0.2625", \
            "0.3375, 0.425" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00106673;
      rise_capacitance : 0.00105068;
      fall_capacitance : 0.00108278;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0375, -0.1375", \
            "0.1125, 1.29247e-17" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.125, -0.225", \
            "-0.25, -0.35" \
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
            "0.225, 0.325", \
            "0.1125, 0.2125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.15, 0.25", \
            "0.3125, 0.4" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0115313;
      rise_capacitance : 0.0115999;
      fall_capacitance : 0.0114628;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.56875");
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
      capacitance : 0.015801;
      rise_capacitance : 0.0156447;
      fall_capacitance : 0.0159573;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3625, 0.2625", \
            "0.4125, 0.3125" \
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
            "-0.296875, -0.234375" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.45625");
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
            "0.719605, 0.74881, 0.832796, 1.05356, 1.54928", \
            "0.72772, 0.756944, 0.840929, 1.06169, 1.55741", \
            "0.74331, 0.772528, 0.85651, 1.07727, 1.573", \
            "0.776503, 0.805719, 0.8897, 1.11046, 1.60619", \
            "0.819269, 0.848467, 0.932461, 1.15322, 1.64894" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0249503, 0.0566537, 0.173999, 0.493432, 1.21273", \
            "0.0249698, 0.056667, 0.173997, 0.493427, 1.21273", \
            "0.0247835, 0.0566767, 0.173984, 0.493432, 1.21273", \
            "0.0248063, 0.0566747, 0.173987, 0.493432, 1.21273", \
            "0.0250823, 0.0566265, 0.174007, 0.493428, 1.21272" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.343634, 0.36975, 0.438362, 0.614743, 1.0097", \
            "0.353008, 0.379132, 0.447743, 0.624108, 1.01906", \
            "0.367907, 0.394032, 0.462633, 0.638988, 1.03394", \
            "0.399894, 0.426003, 0.494595, 0.670942, 1.06588", \
            "0.446883, 0.47301, 0.541607, 0.717938, 1.11287" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0226044, 0.0467657, 0.132313, 0.368894, 0.903109", \
            "0.0225129, 0.0467883, 0.132293, 0.368891, 0.903112", \
            "0.0225519, 0.0467876, 0.132312, 0.368888, 0.90311", \
            "0.0226027, 0.0467694, 0.132315, 0.368893, 0.903108", \
            "0.0225592, 0.0468025, 0.132304, 0.368884, 0.903112" \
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
            "0.603601, 0.632682, 0.716788, 0.937776, 1.4337", \
            "0.63423, 0.66334, 0.747436, 0.968422, 1.46433", \
            "0.73892, 0.768019, 0.852126, 1.07311, 1.56902", \
            "1.0214, 1.05048, 1.13459, 1.35556, 1.85148", \
            "1.51087, 1.53998, 1.62396, 1.84469, 2.34044" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0240768, 0.0562151, 0.173922, 0.493398, 1.21272", \
            "0.0239676, 0.0562624, 0.173958, 0.493423, 1.21272", \
            "0.0241027, 0.0561992, 0.173972, 0.493427, 1.21273", \
            "0.0240777, 0.0562142, 0.173973, 0.49343, 1.21272", \
            "0.0240544, 0.0563016, 0.173849, 0.493159, 1.21257" \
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
            "0.0415463, 0.0417582, 0.0419855, 0.0421341, 0.0421413", \
            "0.0410381, 0.0412501, 0.0414774, 0.0416262, 0.0416406", \
            "0.0406253, 0.0408377, 0.0410651, 0.0412143, 0.0412383", \
            "0.0405841, 0.0407954, 0.0410225, 0.0411705, 0.0412113", \
            "0.0406836, 0.0408952, 0.0411224, 0.0412709, 0.0413284" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.05079, 0.0510742, 0.0513954, 0.0516997, 0.051896", \
            "0.0500255, 0.0503088, 0.0506265, 0.0509271, 0.0511209", \
            "0.0495875, 0.0498684, 0.050184, 0.0504809, 0.0506731", \
            "0.0497648, 0.0500466, 0.0503606, 0.0506533, 0.0508432", \
            "0.0505469, 0.050827, 0.0511406, 0.0514292, 0.0516158" \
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
            "0.058293, 0.0584914, 0.0588628, 0.059098, 0.0592515", \
            "0.0571865, 0.0572914, 0.0577671, 0.0580274, 0.0581896", \
            "0.0580795, 0.0583669, 0.0586409, 0.0588516, 0.0589956", \
            "0.0566328, 0.056678, 0.0572139, 0.0574859, 0.057652", \
            "0.0574797, 0.0574209, 0.0580377, 0.0583046, 0.0584768" \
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
      capacitance : 0.00110411;
      rise_capacitance : 0.00108007;
      fall_capacitance : 0.00112815;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0375, -0.1375", \
            "0.125, 1.29247e-17" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1, -0.2125", \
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
            "0.1375, 0.225" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.1375, 0.2375", \
            "0.3125, 0.4" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0009895;
      rise_capacitance : 0.000973567;
      fall_capacitance : 0.00100543;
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
            "0.2875, 0.375" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0103495;
      rise_capacitance : 0.0104091;
      fall_capacitance : 0.0102898;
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
            "0.717506, 0.746074, 0.829548, 1.04988, 1.54525", \
            "0.72566, 0.754201, 0.837698, 1.05803, 1.55339", \
            "0.741291, 0.769838, 0.853325, 1.07365, 1.56902", \
            "0.774778, 0.803324, 0.886808, 1.10714, 1.60251", \
            "0.818292, 0.846867, 0.930338, 1.15067, 1.64604" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0225568, 0.054257, 0.171914, 0.491425, 1.21075", \
            "0.0225433, 0.0541639, 0.171934, 0.491418, 1.21076", \
            "0.0226041, 0.0542057, 0.171922, 0.491423, 1.21075", \
            "0.0225985, 0.0541938, 0.17192, 0.491423, 1.21075", \
            "0.0224962, 0.0542658, 0.17192, 0.49143, 1.21076" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.291552, 0.316675, 0.384072, 0.559783, 0.95434", \
            "0.301881, 0.327005, 0.394392, 0.5701, 0.964656", \
            "0.317509, 0.342623, 0.410008, 0.585706, 0.980262", \
            "0.349716, 0.374809, 0.442198, 0.617888, 1.01244", \
            "0.394981, 0.420078, 0.487464, 0.663148, 1.0577" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.019986, 0.0439816, 0.130016, 0.366912, 0.901134", \
            "0.0200225, 0.0439314, 0.130004, 0.36691, 0.901134", \
            "0.0199496, 0.0439034, 0.129992, 0.366904, 0.901134", \
            "0.0196971, 0.0439553, 0.130013, 0.366912, 0.901131", \
            "0.0197645, 0.0439364, 0.130009, 0.366911, 0.901132" \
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
            "0.0457926, 0.0459139, 0.046048, 0.0460817, 0.0459905", \
            "0.0459465, 0.0460694, 0.0462041, 0.0462378, 0.046155", \
            "0.0459383, 0.0460676, 0.0462034, 0.0462379, 0.0461636", \
            "0.0454368, 0.0455617, 0.0456971, 0.0457304, 0.0456728", \
            "0.0451287, 0.0452499, 0.0453839, 0.0454169, 0.0453761" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0421576, 0.0423425, 0.0424565, 0.0425521, 0.0426192", \
            "0.0424185, 0.0426096, 0.0427238, 0.0428179, 0.0428845", \
            "0.0421369, 0.0423346, 0.0424482, 0.0425405, 0.0426064", \
            "0.0415271, 0.0417153, 0.0418267, 0.0419162, 0.0419812", \
            "0.043149, 0.0433508, 0.0434642, 0.0435519, 0.0436154" \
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
      value : 897.105;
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
      capacitance : 0.00111736;
      rise_capacitance : 0.00111738;
      fall_capacitance : 0.00111734;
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
            "-0.1375, -0.25", \
            "-0.275, -0.3875" \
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
            "0.275, 0.3875", \
            "0.1625, 0.2625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.175, 0.2875", \
            "0.35, 0.4375" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00120464;
      rise_capacitance : 0.00116977;
      fall_capacitance : 0.00123951;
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
            "0.275, 0.3875", \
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
      capacitance : 0.00399789;
      rise_capacitance : 0.00399063;
      fall_capacitance : 0.00400514;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.075, -0.1875", \
            "0.0625, -0.05" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.0125, -0.0875", \
            "0.1375, 0.05" \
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
            "0.2875, 0.3875", \
            "0.1625, 0.275" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.1875, 0.3", \
            "0.3125, 0.4" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0123132;
      rise_capacitance : 0.0124455;
      fall_capacitance : 0.0121808;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.625");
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
      capacitance : 0.0133132;
      rise_capacitance : 0.0133652;
      fall_capacitance : 0.0132613;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3875, 0.2875", \
            "0.45, 0.3375" \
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
            "-0.328125, -0.25" \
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
            "0.423479, 0.497144, 0.688101, 1.18865, 2.3145", \
            "0.435472, 0.509179, 0.70015, 1.20072, 2.32659", \
            "0.452006, 0.525727, 0.716715, 1.21731, 2.34319", \
            "0.483067, 0.55678, 0.747793, 1.2484, 2.37431", \
            "0.529153, 0.60284, 0.793858, 1.29448, 2.42041" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0727573, 0.128115, 0.381255, 1.08019, 2.65479", \
            "0.0727307, 0.128108, 0.381229, 1.08018, 2.6548", \
            "0.0727332, 0.128107, 0.381222, 1.08018, 2.6548", \
            "0.0727481, 0.128109, 0.381247, 1.08019, 2.6548", \
            "0.0727443, 0.128107, 0.381248, 1.08018, 2.6548" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.752248, 0.788003, 0.859908, 1.03565, 1.43024", \
            "0.76019, 0.795932, 0.867852, 1.04359, 1.43818", \
            "0.775595, 0.811328, 0.883239, 1.05898, 1.45356", \
            "0.809438, 0.845166, 0.917081, 1.09282, 1.48739", \
            "0.856506, 0.892265, 0.96418, 1.13992, 1.53447" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0332084, 0.0559701, 0.133486, 0.367665, 0.901789", \
            "0.0332685, 0.0560239, 0.133473, 0.36764, 0.901791", \
            "0.0332041, 0.055999, 0.133474, 0.367657, 0.901788", \
            "0.033193, 0.056017, 0.133476, 0.367652, 0.901789", \
            "0.0332744, 0.0559811, 0.133494, 0.36766, 0.901792" \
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
            "0.643055, 0.674452, 0.745127, 0.92081, 1.31519", \
            "0.673492, 0.704903, 0.775573, 0.951266, 1.34569", \
            "0.776246, 0.807651, 0.878341, 1.05405, 1.44853", \
            "1.05903, 1.09048, 1.1612, 1.33688, 1.73138", \
            "1.59026, 1.62247, 1.69349, 1.86919, 2.2638" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0243977, 0.05202, 0.132377, 0.367101, 0.901281", \
            "0.0242073, 0.0520063, 0.132388, 0.367114, 0.901288", \
            "0.0242633, 0.052024, 0.132377, 0.367119, 0.901288", \
            "0.024177, 0.0519466, 0.132374, 0.367126, 0.901288", \
            "0.0251197, 0.0525303, 0.132666, 0.367428, 0.901494" \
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
            "0.0573732, 0.0574126, 0.0575219, 0.0574696, 0.041452", \
            "0.0569638, 0.0570058, 0.0571188, 0.0570703, 0.0415879", \
            "0.0566666, 0.0567113, 0.0568275, 0.0567825, 0.0421461", \
            "0.0566536, 0.0566982, 0.0568159, 0.0567735, 0.04372", \
            "0.0569469, 0.0569907, 0.0571085, 0.0570689, 0.0460829" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0423954, 0.0425892, 0.0427897, 0.04287, 0.0425131", \
            "0.0420863, 0.0422797, 0.0424802, 0.0425603, 0.042238", \
            "0.0418175, 0.042015, 0.0422165, 0.0422962, 0.0420235", \
            "0.0417486, 0.0419421, 0.0421425, 0.0422215, 0.0420283", \
            "0.0416128, 0.0418075, 0.0420081, 0.0420868, 0.0419757" \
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
            "0.0582851, 0.0583753, 0.0584393, 0.058509, 0.057671", \
            "0.057749, 0.0577168, 0.0577911, 0.0578666, 0.0572382", \
            "0.057336, 0.0575425, 0.0576058, 0.0576797, 0.0574366", \
            "0.0574346, 0.0573295, 0.0574299, 0.0575054, 0.0575155", \
            "0.0591817, 0.0590181, 0.059163, 0.0591981, 0.0592148" \
          );
        }
      }
    }
  }
}
