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
    cell_leakage_power : 3068.15;
    leakage_power () {
      when : "!A & !B & !CLK & !RN";
      value : 2846.08;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & !CLK & RN";
      value : 2968.97;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & !RN";
      value : 2852.02;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK & RN";
      value : 2983.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & !RN";
      value : 2852;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK & RN";
      value : 2982.71;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & !RN";
      value : 2865.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK & RN";
      value : 3068.15;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00116621;
      rise_capacitance : 0.00114651;
      fall_capacitance : 0.00118591;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.075, -0.2", \
            "0.0625, -0.0625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.1875, -0.3", \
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
            "0.3375, 0.45", \
            "0.2125, 0.325" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.2375, 0.35", \
            "0.4, 0.5" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000913144;
      rise_capacitance : 0.000898788;
      fall_capacitance : 0.0009275;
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
            "0.325, 0.4375", \
            "0.2, 0.3125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.225, 0.3375", \
            "0.375, 0.4875" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0112232;
      rise_capacitance : 0.0118293;
      fall_capacitance : 0.0106171;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.83125");
        }
        fall_constraint (scalar) {
          values ("0.68125");
        }
      }
    }
    pin (RN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0104677;
      rise_capacitance : 0.0099637;
      fall_capacitance : 0.0109717;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.5625, 0.45", \
            "0.625, 0.5125" \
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
            "-0.421875, -0.3125", \
            "-0.484375, -0.390625" \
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
            "1.10938, 1.15586, 1.28765, 1.63345, 2.40996", \
            "1.11772, 1.1642, 1.29601, 1.6418, 2.41831", \
            "1.13363, 1.18012, 1.31191, 1.65771, 2.43421", \
            "1.16914, 1.21562, 1.34741, 1.69321, 2.46971", \
            "1.22227, 1.26876, 1.40055, 1.74635, 2.52285" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0392927, 0.0877845, 0.268561, 0.762133, 1.87387", \
            "0.0393679, 0.0877957, 0.268563, 0.76213, 1.87387", \
            "0.0393799, 0.0878073, 0.268565, 0.762132, 1.87387", \
            "0.0392461, 0.0877935, 0.26855, 0.762129, 1.87388", \
            "0.0393797, 0.0878046, 0.268565, 0.762131, 1.87387" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.609346, 0.652334, 0.766051, 1.06032, 1.72052", \
            "0.621577, 0.664572, 0.77828, 1.07255, 1.73274", \
            "0.638899, 0.681896, 0.795599, 1.08987, 1.75006", \
            "0.671747, 0.714743, 0.828454, 1.12272, 1.78292", \
            "0.723226, 0.766215, 0.879929, 1.1742, 1.8344" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0365858, 0.0761492, 0.217932, 0.610582, 1.49667", \
            "0.0365346, 0.0761344, 0.21794, 0.610581, 1.49667", \
            "0.0365283, 0.0761096, 0.217942, 0.610578, 1.49667", \
            "0.036521, 0.0761266, 0.217939, 0.61058, 1.49667", \
            "0.0365315, 0.0761072, 0.217935, 0.610581, 1.49668" \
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
            "0.915253, 0.961254, 1.09281, 1.43831, 2.2147", \
            "0.950029, 0.99602, 1.1276, 1.47309, 2.24947", \
            "1.06078, 1.10678, 1.23834, 1.58384, 2.36022", \
            "1.35477, 1.40076, 1.53234, 1.87784, 2.65422", \
            "1.97082, 2.01684, 2.14837, 2.49387, 3.27026" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.1, 0.35, 1, 2.5");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0376309, 0.0869954, 0.268436, 0.762103, 1.87386", \
            "0.0376185, 0.0870124, 0.268446, 0.762103, 1.87386", \
            "0.0375832, 0.0869772, 0.26844, 0.762125, 1.87387", \
            "0.0376088, 0.0870082, 0.268447, 0.762126, 1.87387", \
            "0.0376957, 0.0869933, 0.268418, 0.762123, 1.87387" \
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
            "0.0342687, 0.0344402, 0.0346359, 0.0347386, 0.0313885", \
            "0.0340554, 0.0342266, 0.0344221, 0.0345249, 0.0313637", \
            "0.0338301, 0.0340025, 0.0341984, 0.0343016, 0.0314094", \
            "0.0337262, 0.033897, 0.0340925, 0.0341952, 0.0317652", \
            "0.0335637, 0.0337332, 0.0339282, 0.0340308, 0.0321613" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0394979, 0.0396766, 0.0398542, 0.0399937, 0.0400792", \
            "0.0392088, 0.0393869, 0.0395626, 0.0397008, 0.0397862", \
            "0.038913, 0.0390928, 0.0392683, 0.0394062, 0.0394918", \
            "0.0386768, 0.0388539, 0.0390303, 0.0391692, 0.0392546", \
            "0.0386254, 0.0388014, 0.0389782, 0.0391176, 0.0392032" \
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
            "0.0451638, 0.0453702, 0.045549, 0.0456072, 0.0456181", \
            "0.0449359, 0.0451473, 0.045327, 0.0453857, 0.0453967", \
            "0.0449387, 0.0451413, 0.0453196, 0.0453784, 0.0453892", \
            "0.0448605, 0.045075, 0.045255, 0.0453142, 0.0453264", \
            "0.0453043, 0.0455221, 0.0457032, 0.0457633, 0.0457768" \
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
    cell_leakage_power : 2774.58;
    leakage_power () {
      when : "!A & !B & !CLK";
      value : 2675.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !CLK";
      value : 2690.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !CLK";
      value : 2689.15;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !CLK";
      value : 2774.58;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00101969;
      rise_capacitance : 0.000999657;
      fall_capacitance : 0.00103971;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.075, -0.2", \
            "0.0625, -0.0625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "-0.2, -0.3125", \
            "-0.35, -0.4625" \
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
            "0.325, 0.4375", \
            "0.2, 0.3125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.35");
          index_2 ("0.0186, 0.35");
          values ( \
            "0.25, 0.3625", \
            "0.425, 0.525" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.000928712;
      rise_capacitance : 0.000914794;
      fall_capacitance : 0.00094263;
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
            "-0.1875, -0.3125", \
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
            "0.3125, 0.425", \
            "0.1875, 0.3" \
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
      capacitance : 0.0100463;
      rise_capacitance : 0.0101057;
      fall_capacitance : 0.00998694;
      max_transition : 0.35;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.8125");
        }
        fall_constraint (scalar) {
          values ("0.5125");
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
            "1.14208, 1.18739, 1.31862, 1.6642, 2.44064", \
            "1.15, 1.19531, 1.32654, 1.67211, 2.44856", \
            "1.16564, 1.21094, 1.34217, 1.68775, 2.46419", \
            "1.20124, 1.24656, 1.37778, 1.72336, 2.4998", \
            "1.25545, 1.30076, 1.43199, 1.77757, 2.55401" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0367332, 0.0858081, 0.267392, 0.761173, 1.87294", \
            "0.036747, 0.0858419, 0.267392, 0.76117, 1.87294", \
            "0.0367619, 0.0858312, 0.267393, 0.761172, 1.87294", \
            "0.0366598, 0.085819, 0.267381, 0.761168, 1.87294", \
            "0.0367208, 0.0858382, 0.267392, 0.761169, 1.87294" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.561837, 0.603464, 0.716522, 1.01101, 1.67136", \
            "0.573255, 0.614879, 0.727931, 1.02241, 1.68276", \
            "0.590194, 0.631815, 0.744861, 1.03933, 1.69968", \
            "0.623791, 0.665408, 0.77845, 1.07292, 1.73326", \
            "0.676571, 0.718199, 0.831242, 1.1257, 1.78605" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0334718, 0.0734102, 0.216512, 0.609593, 1.4957", \
            "0.0334706, 0.0734056, 0.216516, 0.609593, 1.4957", \
            "0.0335055, 0.0734061, 0.216518, 0.609592, 1.4957", \
            "0.0335314, 0.0734053, 0.216521, 0.609592, 1.4957", \
            "0.0334827, 0.0734387, 0.216522, 0.609594, 1.4957" \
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
            "0.0391847, 0.0393217, 0.0394707, 0.0395382, 0.0360455", \
            "0.0389531, 0.0390901, 0.039239, 0.0393071, 0.036012", \
            "0.038719, 0.0388564, 0.0390055, 0.0390731, 0.0360599", \
            "0.0385637, 0.0387006, 0.0388495, 0.0389179, 0.0363831", \
            "0.0384013, 0.038538, 0.0386867, 0.0387553, 0.0367994" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.1, 0.2, 0.35");
          index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
          values ( \
            "0.0386253, 0.038823, 0.0390096, 0.0391877, 0.0393012", \
            "0.038244, 0.0384414, 0.0386274, 0.0388045, 0.0389175", \
            "0.0379153, 0.0381125, 0.038298, 0.0384743, 0.0385869", \
            "0.0377503, 0.0379473, 0.0381322, 0.0383074, 0.0384195", \
            "0.0378305, 0.0380269, 0.0382111, 0.0383855, 0.0384973" \
          );
        }
      }
    }
  }
}
