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
    cell_leakage_power : 668.063;
    leakage_power () {
      when : "!A & !B & !CLK & !RN";
      value : 562.218;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & !CLK & RN";
      value : 653.521;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & !RN";
      value : 563.779;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & RN";
      value : 658.056;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & !RN";
      value : 562.65;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & RN";
      value : 654.965;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & !RN";
      value : 564.296;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & RN";
      value : 668.063;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117282;
      rise_capacitance : 0.00114955;
      fall_capacitance : 0.00119608;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.05, -0.15", \
            "0.1125, -0.0125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1125, -0.2125", \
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
            "0.2125, 0.3125", \
            "0.1, 0.1875" \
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
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000910938;
      rise_capacitance : 0.0008988;
      fall_capacitance : 0.000923075;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0375, -0.125", \
            "0.1125, 1.29247e-17" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1125, -0.2125", \
            "-0.2375, -0.325" \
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
            "0.2125, 0.3", \
            "0.0875, 0.1875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.1375, 0.2375", \
            "0.3, 0.375" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0115848;
      rise_capacitance : 0.0121906;
      fall_capacitance : 0.0109791;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.5125");
        }
        fall_constraint (scalar) {
          values ("0.41875");
        }
      }
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0108911;
      rise_capacitance : 0.010386;
      fall_capacitance : 0.0113962;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.3375, 0.2375", \
            "0.4, 0.3125" \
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
            "-0.234375, -0.171875", \
            "-0.296875, -0.234375" \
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
            "0.681337, 0.711204, 0.795399, 1.01611, 1.51164", \
            "0.690203, 0.720049, 0.804239, 1.02495, 1.52049", \
            "0.706425, 0.736263, 0.82046, 1.04117, 1.53671", \
            "0.739072, 0.768908, 0.853112, 1.07382, 1.56935", \
            "0.778129, 0.807989, 0.892186, 1.11289, 1.60843" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0252905, 0.0565033, 0.173279, 0.492569, 1.21186", \
            "0.0254199, 0.0564824, 0.17328, 0.492576, 1.21186", \
            "0.0254492, 0.0564723, 0.173284, 0.492575, 1.21187", \
            "0.0254574, 0.0564647, 0.173287, 0.492572, 1.21187", \
            "0.0253897, 0.0564738, 0.173284, 0.492567, 1.21187" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.365807, 0.392472, 0.461081, 0.637106, 1.03179", \
            "0.37656, 0.403225, 0.471829, 0.647852, 1.04253", \
            "0.391911, 0.418562, 0.487165, 0.663192, 1.05787", \
            "0.423025, 0.449687, 0.518293, 0.694321, 1.089", \
            "0.469878, 0.496524, 0.565109, 0.741126, 1.13581" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0228209, 0.0467752, 0.131742, 0.368151, 0.902344", \
            "0.0228174, 0.0467767, 0.13175, 0.368154, 0.90233", \
            "0.0228888, 0.0467391, 0.131756, 0.368162, 0.902343", \
            "0.0227918, 0.0467474, 0.131735, 0.368157, 0.902348", \
            "0.0229045, 0.0467521, 0.131759, 0.368162, 0.902345" \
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
            "0.567556, 0.59704, 0.681085, 0.901587, 1.39705", \
            "0.601578, 0.631044, 0.715096, 0.935598, 1.43106", \
            "0.709997, 0.739465, 0.823515, 1.04402, 1.53948", \
            "0.992886, 1.02237, 1.10641, 1.32692, 1.82238", \
            "1.4684, 1.49793, 1.58196, 1.80239, 2.29776" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.024128, 0.0558411, 0.173185, 0.492532, 1.21186", \
            "0.0241137, 0.0558406, 0.173195, 0.492551, 1.21186", \
            "0.0241071, 0.0558462, 0.173194, 0.492569, 1.21187", \
            "0.0239464, 0.0559032, 0.173182, 0.492572, 1.21187", \
            "0.0242866, 0.0559273, 0.173149, 0.492404, 1.21176" \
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
            "0.0435046, 0.043717, 0.0439741, 0.0441159, 0.0440793", \
            "0.0431082, 0.043307, 0.043561, 0.0437018, 0.0436706", \
            "0.0426877, 0.0428867, 0.0431409, 0.0432819, 0.0432588", \
            "0.0426752, 0.0428863, 0.0431432, 0.0432845, 0.0432776", \
            "0.0428329, 0.0430311, 0.0432845, 0.0434263, 0.043435" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0490116, 0.0492538, 0.0494992, 0.0496805, 0.0497811", \
            "0.0481954, 0.0484236, 0.0486642, 0.0488446, 0.0489455", \
            "0.0477681, 0.0480008, 0.0482431, 0.0484249, 0.0485263", \
            "0.0479679, 0.0482095, 0.0484565, 0.0486399, 0.0487415", \
            "0.0486914, 0.0489206, 0.0491548, 0.049332, 0.0494344" \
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
            "0.056683, 0.0566071, 0.0568828, 0.0569803, 0.0570053", \
            "0.0562691, 0.0558463, 0.0561645, 0.0562803, 0.0563114", \
            "0.0565339, 0.0567855, 0.0570215, 0.0571026, 0.0571218", \
            "0.0564237, 0.0557889, 0.0561317, 0.0562579, 0.0562926", \
            "0.0586074, 0.0576195, 0.0580052, 0.0581536, 0.0581966" \
          );
        }
      }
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
    cell_leakage_power : 576.585;
    leakage_power () {
      when : "!A & !B & !CLK";
      value : 562.045;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK";
      value : 566.58;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK";
      value : 563.489;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK";
      value : 576.585;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00102625;
      rise_capacitance : 0.00100263;
      fall_capacitance : 0.00104986;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.05, -0.15", \
            "0.125, -0.0125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.125, -0.225", \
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
            "0.2125, 0.3", \
            "0.1, 0.1875" \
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
      capacitance : 0.00092655;
      rise_capacitance : 0.000914875;
      fall_capacitance : 0.000938225;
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
            "-0.1125, -0.225", \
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
            "0.2, 0.3", \
            "0.0875, 0.1875" \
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
      capacitance : 0.0104088;
      rise_capacitance : 0.0104682;
      fall_capacitance : 0.0103494;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.5125");
        }
        fall_constraint (scalar) {
          values ("0.325");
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
            "0.713521, 0.742573, 0.82639, 1.04696, 1.54249", \
            "0.722093, 0.751178, 0.834977, 1.05556, 1.55108", \
            "0.738257, 0.767337, 0.851136, 1.07171, 1.56724", \
            "0.771491, 0.800569, 0.884368, 1.10495, 1.60047", \
            "0.811391, 0.840468, 0.924267, 1.14485, 1.64037" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0238145, 0.0551484, 0.17255, 0.491947, 1.21128", \
            "0.0236271, 0.0552546, 0.172539, 0.491957, 1.21128", \
            "0.0236419, 0.0552427, 0.172546, 0.491957, 1.21128", \
            "0.023643, 0.0552388, 0.172547, 0.491956, 1.21128", \
            "0.0236433, 0.0552348, 0.172548, 0.491956, 1.21128" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.337503, 0.363255, 0.43134, 0.60746, 1.00223", \
            "0.347776, 0.373543, 0.441625, 0.617741, 1.0125", \
            "0.363262, 0.389031, 0.457106, 0.633221, 1.02798", \
            "0.395433, 0.42119, 0.489257, 0.665373, 1.06013", \
            "0.442746, 0.468511, 0.536582, 0.712687, 1.10745" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0209503, 0.0450441, 0.13078, 0.367512, 0.90174", \
            "0.0210469, 0.0450641, 0.13079, 0.367538, 0.901738", \
            "0.0210803, 0.0450345, 0.130794, 0.367542, 0.901738", \
            "0.0209811, 0.0449371, 0.130782, 0.36755, 0.901741", \
            "0.0210499, 0.0450643, 0.130788, 0.367538, 0.901738" \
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
            "0.0514049, 0.0515648, 0.0517587, 0.0518618, 0.0518139", \
            "0.0507181, 0.0508724, 0.0510649, 0.0511673, 0.0511265", \
            "0.0500241, 0.0501732, 0.0503643, 0.0504669, 0.0504356", \
            "0.0501027, 0.0502555, 0.0504473, 0.0505497, 0.050534", \
            "0.0499171, 0.0500695, 0.0502616, 0.0503644, 0.0503655" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0490329, 0.0493011, 0.0495582, 0.0497858, 0.0499206", \
            "0.0469551, 0.0472074, 0.0474596, 0.047685, 0.0478184", \
            "0.0454593, 0.0457045, 0.0459528, 0.0461762, 0.0463089", \
            "0.046873, 0.0471239, 0.0473747, 0.0475977, 0.0477299", \
            "0.0472747, 0.0475271, 0.0477762, 0.0479977, 0.04813" \
          );
        }
      }
    }
  }
}
