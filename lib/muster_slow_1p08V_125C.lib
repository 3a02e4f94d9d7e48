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
