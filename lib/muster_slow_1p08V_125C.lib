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
      value : 3273.76;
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
      capacitance : 0.00147923;
      rise_capacitance : 0.00145878;
      fall_capacitance : 0.00149968;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.075, -0.2", \
            "0.075, -0.0625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1875, -0.3125", \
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
            "0.3875, 0.4875", \
            "0.25, 0.3625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2375, 0.35", \
            "0.4, 0.5125" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000986861;
      rise_capacitance : 0.000968213;
      fall_capacitance : 0.00100551;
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
            "-0.1875, -0.3", \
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
            "0.375, 0.4875", \
            "0.25, 0.35" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2375, 0.3375", \
            "0.3875, 0.4875" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0107158;
      rise_capacitance : 0.0107686;
      fall_capacitance : 0.0106631;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.8875");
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
      capacitance : 0.0122578;
      rise_capacitance : 0.0118232;
      fall_capacitance : 0.0126923;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.625, 0.5", \
            "0.675, 0.55" \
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
            "-0.453125, -0.34375", \
            "-0.5, -0.40625" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.68125");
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
            "1.12152, 1.16573, 1.29651, 1.64186, 2.41837", \
            "1.1288, 1.173, 1.30378, 1.64914, 2.42564", \
            "1.14364, 1.18785, 1.31863, 1.66398, 2.44049", \
            "1.17809, 1.22229, 1.35308, 1.69843, 2.47494", \
            "1.23225, 1.27645, 1.40724, 1.75258, 2.52909" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.038268, 0.0879788, 0.270174, 0.764014, 1.87579", \
            "0.0382273, 0.087987, 0.270179, 0.764015, 1.87579", \
            "0.0382942, 0.087956, 0.270169, 0.764012, 1.87579", \
            "0.0382369, 0.0879856, 0.270189, 0.764014, 1.87579", \
            "0.0382889, 0.0879661, 0.270181, 0.764013, 1.87579" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.545699, 0.586156, 0.698982, 0.993784, 1.65444", \
            "0.556474, 0.596927, 0.709742, 1.00453, 1.66518", \
            "0.572815, 0.613265, 0.72607, 1.02085, 1.68149", \
            "0.606001, 0.646448, 0.759243, 1.05401, 1.71465", \
            "0.658808, 0.699241, 0.81204, 1.1068, 1.76743" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0350828, 0.0752902, 0.218634, 0.611762, 1.49789", \
            "0.0351259, 0.0752834, 0.218636, 0.611762, 1.49789", \
            "0.0351546, 0.0752747, 0.218638, 0.611761, 1.49789", \
            "0.0351665, 0.0752693, 0.218639, 0.611761, 1.49789", \
            "0.0351905, 0.0752713, 0.218635, 0.611759, 1.49789" \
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
            "0.890206, 0.9343, 1.06543, 1.41156, 2.18877", \
            "0.924083, 0.968176, 1.09929, 1.44542, 2.22263", \
            "1.0331, 1.0772, 1.20831, 1.55444, 2.33163", \
            "1.32553, 1.36962, 1.50073, 1.84687, 2.62403", \
            "1.93575, 1.97985, 2.11088, 2.45689, 3.23402" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0368459, 0.0874409, 0.270089, 0.764017, 1.87579", \
            "0.0368535, 0.0874426, 0.270115, 0.76403, 1.87579", \
            "0.0368869, 0.0874571, 0.270098, 0.764019, 1.87578", \
            "0.0368918, 0.0874587, 0.270099, 0.764018, 1.87579", \
            "0.0369012, 0.0875065, 0.270093, 0.764022, 1.87579" \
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
            "0.0310826, 0.0312199, 0.0313248, 0.0313612, 0.0279516", \
            "0.0308612, 0.0309985, 0.0311035, 0.0311403, 0.0279273", \
            "0.0306375, 0.0307752, 0.0308803, 0.0309175, 0.0279821", \
            "0.030547, 0.0306844, 0.0307893, 0.030826, 0.0283625", \
            "0.0303818, 0.0305192, 0.0306242, 0.0306612, 0.0287614" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0385817, 0.0387441, 0.0389215, 0.0391581, 0.0393232", \
            "0.0382109, 0.0383727, 0.0385486, 0.0387831, 0.0389471", \
            "0.0378939, 0.0380551, 0.0382295, 0.038462, 0.0386249", \
            "0.0377443, 0.0379054, 0.0380786, 0.0383089, 0.0384708", \
            "0.0378306, 0.0379915, 0.0381639, 0.0383926, 0.0385534" \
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
            "0.0426993, 0.0429003, 0.0430604, 0.0432088, 0.0433406", \
            "0.0424212, 0.04263, 0.0427903, 0.0429386, 0.0430694", \
            "0.04235, 0.0425435, 0.042704, 0.0428525, 0.042981", \
            "0.0422287, 0.0424424, 0.0426023, 0.0427508, 0.0428763", \
            "0.0424296, 0.0426495, 0.0427979, 0.0429292, 0.0430516" \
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
      capacitance : 0.00123511;
      rise_capacitance : 0.00121466;
      fall_capacitance : 0.00125556;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.075, -0.1875", \
            "0.0875, -0.05" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.175, -0.2875", \
            "-0.3125, -0.425" \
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
      capacitance : 0.00113422;
      rise_capacitance : 0.00111584;
      fall_capacitance : 0.00115259;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.0625, -0.175", \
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
            "0.375, 0.4875", \
            "0.25, 0.3625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2, 0.3125", \
            "0.35, 0.4625" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.01002;
      rise_capacitance : 0.0100798;
      fall_capacitance : 0.00996009;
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
            "1.1921, 1.2371, 1.36831, 1.7141, 2.49092", \
            "1.19934, 1.24433, 1.37555, 1.72133, 2.49816", \
            "1.21409, 1.25909, 1.3903, 1.73609, 2.51291", \
            "1.24855, 1.29355, 1.42476, 1.77055, 2.54738", \
            "1.30331, 1.34831, 1.47952, 1.82531, 2.60214" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0367744, 0.0860988, 0.267954, 0.761757, 1.87352", \
            "0.0367972, 0.0861306, 0.267954, 0.761756, 1.87352", \
            "0.0367394, 0.0860881, 0.267948, 0.761757, 1.87353", \
            "0.0367873, 0.0861098, 0.267955, 0.761757, 1.87352", \
            "0.0367766, 0.0861006, 0.267957, 0.761757, 1.87352" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.490653, 0.531958, 0.645116, 0.939876, 1.60037", \
            "0.502155, 0.543456, 0.656609, 0.951353, 1.61184", \
            "0.519101, 0.560397, 0.673541, 0.96827, 1.62875", \
            "0.552895, 0.594185, 0.707319, 1.00203, 1.6625", \
            "0.605823, 0.647115, 0.760238, 1.05494, 1.7154" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0335198, 0.0735842, 0.217032, 0.610148, 1.4962", \
            "0.0335209, 0.0735847, 0.217028, 0.610144, 1.4962", \
            "0.0335184, 0.0735824, 0.217023, 0.610143, 1.4962", \
            "0.033508, 0.0735723, 0.217027, 0.610142, 1.4962", \
            "0.0335844, 0.0735725, 0.217038, 0.610144, 1.4962" \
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
            "0.0369637, 0.0371033, 0.0372526, 0.0373519, 0.0336702", \
            "0.036745, 0.0368848, 0.0370341, 0.0371331, 0.0336674", \
            "0.0365215, 0.0366614, 0.0368106, 0.0369096, 0.0337484", \
            "0.036384, 0.0365236, 0.036673, 0.0367727, 0.0341256", \
            "0.0362383, 0.036378, 0.0365273, 0.036627, 0.0345956" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.035991, 0.0362014, 0.0364271, 0.0366426, 0.0367793", \
            "0.035631, 0.0358407, 0.0360647, 0.0362782, 0.036414", \
            "0.0353086, 0.0355182, 0.0357402, 0.0359513, 0.0360863", \
            "0.0351442, 0.0353531, 0.0355734, 0.0357815, 0.0359152", \
            "0.0352353, 0.035444, 0.0356637, 0.0358692, 0.0360014" \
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
    cell_leakage_power : 4471.45;
    leakage_power () {
      when : "!D0 & !D1 & !S & !CLK & !RN";
      value : 4349.98;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & !S & !CLK & RN";
      value : 4318.44;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & S & !CLK & !RN";
      value : 4419.01;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & !D1 & S & !CLK & RN";
      value : 4387.45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & !S & !CLK & !RN";
      value : 4351.33;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & !S & !CLK & RN";
      value : 4321.76;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & S & !CLK & !RN";
      value : 4432.88;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D0 & D1 & S & !CLK & RN";
      value : 4470.96;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & !S & !CLK & !RN";
      value : 4363.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & !S & !CLK & RN";
      value : 4401.94;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & S & !CLK & !RN";
      value : 4420.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & !D1 & S & !CLK & RN";
      value : 4390.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & !S & !CLK & !RN";
      value : 4364.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & !S & !CLK & RN";
      value : 4402.43;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & S & !CLK & !RN";
      value : 4433.37;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D0 & D1 & S & !CLK & RN";
      value : 4471.45;
      related_pg_pin : VDD;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131429;
      rise_capacitance : 0.0013143;
      fall_capacitance : 0.00131429;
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
            "0.45, 0.55", \
            "0.325, 0.425" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.275, 0.3875", \
            "0.4375, 0.55" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00149796;
      rise_capacitance : 0.00146629;
      fall_capacitance : 0.00152964;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1125, -0.25", \
            "0.0125, -0.1125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.2125, -0.3375", \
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
            "0.45, 0.55", \
            "0.325, 0.425" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.275, 0.3875", \
            "0.4375, 0.55" \
          );
        }
      }
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00365361;
      rise_capacitance : 0.00360306;
      fall_capacitance : 0.00370416;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1125, -0.2375", \
            "0.0125, -0.1125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0, -0.125", \
            "0.1375, 0.025" \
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
            "0.4375, 0.55", \
            "0.3125, 0.425" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.325, 0.4375", \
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
      capacitance : 0.0106594;
      rise_capacitance : 0.0106606;
      fall_capacitance : 0.0106582;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("1");
        }
        fall_constraint (scalar) {
          values ("0.775");
        }
      }
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0115289;
      rise_capacitance : 0.011545;
      fall_capacitance : 0.0115128;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.65, 0.525", \
            "0.7, 0.575" \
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
            "-0.46875, -0.359375", \
            "-0.515625, -0.40625" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.85");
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
            "0.770626, 0.877549, 1.16849, 1.93215, 3.65125", \
            "0.782795, 0.889732, 1.1807, 1.94441, 3.66355", \
            "0.800848, 0.907784, 1.19878, 1.96255, 3.68173", \
            "0.834423, 0.94137, 1.2324, 1.99622, 3.71547", \
            "0.885501, 0.992455, 1.2835, 2.04735, 3.7667" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.134968, 0.213729, 0.593839, 1.64903, 4.0253", \
            "0.135002, 0.213711, 0.593828, 1.64903, 4.0253", \
            "0.135002, 0.213684, 0.593816, 1.64903, 4.02531", \
            "0.13499, 0.213678, 0.593815, 1.64903, 4.02531", \
            "0.134934, 0.213687, 0.593825, 1.64903, 4.02531" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "1.21133, 1.26393, 1.38126, 1.67537, 2.33211", \
            "1.21857, 1.27116, 1.3885, 1.6826, 2.3398", \
            "1.2332, 1.28581, 1.40313, 1.69722, 2.35506", \
            "1.2673, 1.3199, 1.43723, 1.7313, 2.39012", \
            "1.32221, 1.37481, 1.49214, 1.78619, 2.44591" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.057968, 0.0955379, 0.227247, 0.617127, 1.50316", \
            "0.0579942, 0.0955609, 0.227248, 0.617128, 1.50316", \
            "0.0579772, 0.0955053, 0.22726, 0.617125, 1.50316", \
            "0.0579718, 0.0955306, 0.22726, 0.617127, 1.50316", \
            "0.0579732, 0.095527, 0.22726, 0.617127, 1.50316" \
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
            "1.03386, 1.08214, 1.19791, 1.49133, 2.14288", \
            "1.06539, 1.11363, 1.22942, 1.52287, 2.17625", \
            "1.16903, 1.21728, 1.33308, 1.62659, 2.2834", \
            "1.45584, 1.5041, 1.61995, 1.91356, 2.57278", \
            "2.10805, 2.15656, 2.27238, 2.56583, 3.22538" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0476144, 0.0913524, 0.225951, 0.616127, 1.50215", \
            "0.0476118, 0.0913508, 0.225959, 0.616115, 1.50215", \
            "0.0476142, 0.0913513, 0.22595, 0.616116, 1.50215", \
            "0.0475976, 0.0913315, 0.225932, 0.616116, 1.50215", \
            "0.047501, 0.0910964, 0.225934, 0.616122, 1.50215" \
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
            "0.0455486, 0.0455908, 0.0456555, 0.0451288, -0.0243033", \
            "0.045239, 0.0452812, 0.0453483, 0.0448476, -0.0232464", \
            "0.044932, 0.0449748, 0.0450441, 0.0445793, -0.0213752", \
            "0.0447585, 0.0448019, 0.044873, 0.0444703, -0.017283", \
            "0.0447642, 0.0448076, 0.0448793, 0.0445463, -0.0113156" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0332805, 0.0334781, 0.0336196, 0.0336941, 0.0268715", \
            "0.0330878, 0.0332851, 0.0334264, 0.0335006, 0.0270685", \
            "0.0328819, 0.0330793, 0.0332204, 0.0332939, 0.0274442", \
            "0.0327572, 0.0329543, 0.033095, 0.033167, 0.0283425", \
            "0.0326159, 0.0328129, 0.0329533, 0.0330231, 0.0294187" \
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
            "0.0484115, 0.0484984, 0.0484642, 0.0484322, 0.0328741", \
            "0.0480483, 0.0481357, 0.0481032, 0.0480752, 0.0350371", \
            "0.0477783, 0.047864, 0.0478352, 0.0478184, 0.040269", \
            "0.0475437, 0.0476345, 0.0476159, 0.0476145, 0.0458174", \
            "0.0480635, 0.0481997, 0.048192, 0.0481674, 0.0480818" \
          );
        }
      }
    }
  }
}
