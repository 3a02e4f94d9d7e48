/* ==============================================================================
   readback_nand2.lib  Hand-written 2 x 2 checks of ELFF_NAND2
   ============================================================================== */
library (readback_nand2) {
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
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  default_max_transition : 2.5;
  lu_table_template (hand_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.35");
    index_2 ("0.0186, 0.35");
  }
  cell (ELFF_NAND2) {
    area : 45;
    ff (IQ, IQN) {
      next_state : "!(A&B)";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (hand_2x2) {
          values ("-0.04, -0.14", "0.12, 0.0");
        }
        fall_constraint (hand_2x2) {
          values ("-0.1, -0.2", "-0.05, -0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hand_2x2) {
          values ("0.26, 0.35", "0.14, 0.24");
        }
        fall_constraint (hand_2x2) {
          values ("0.15, 0.25", "0.2, 0.3");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (hand_2x2) {
          values ("-0.04, -0.13", "0.12, 0.0");
        }
        fall_constraint (hand_2x2) {
          values ("-0.1, -0.2", "-0.05, -0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hand_2x2) {
          values ("0.25, 0.35", "0.14, 0.24");
        }
        fall_constraint (hand_2x2) {
          values ("0.15, 0.25", "0.2, 0.3");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      max_transition : 0.35;
    }
    pin (RN) {
      direction : input;
      capacitance : 0.002;
      max_transition : 2.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (hand_2x2) {
          values ("0.21, 0.14", "0.31, 0.25");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (hand_2x2) {
          values ("-0.12, -0.09", "-0.25, -0.19");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
}
