/* Hand-written test library for the Liberty reader: made-up numbers, units unlike the
   kit's (ps, fF, mV, nW) so that every conversion to SI shows. */
library (reader_two_cells) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  capacitive_load_unit (1, ff);
  library_features (report_delay_calculation);
  default_max_transition : 500;
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55;
  output_threshold_pct_rise : 40;
  output_threshold_pct_fall : 60;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_voltage : 1100;
  nom_temperature : 25;
  operating_conditions (tt_1100mV_25C) {
    process : 1;
    voltage : 1100;
    temperature : 25;
  }
  operating_conditions (ss_990mV_125C) {
    process : 3;
    voltage : 990;
    temperature : 125;
  }
  default_operating_conditions : tt_1100mV_25C;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 5, 20");
  }
  lu_table_template (noindex_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (slew_3) {
    variable_1 : input_net_transition;
    index_1 ("10, 50, 200");
  }
  lu_table_template (setup_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 100");
    index_2 ("20, 200");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 20");
  }
  cell (t_nand2) {
    area : 7.5;
    cell_footprint : "nand2";
    cell_leakage_power : 12.5;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 15;
      when : "A&B";
    }
    leakage_power () {
      value : 11;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 80;
      min_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("11, 12, 13", "14, 15, 16");
        }
        rise_transition (delay_2x3) {
          values ("21, 22, 23", "24, 25, 26");
        }
        cell_fall (delay_2x3) {
          values ("31, 32, 33", "34, 35, 36");
        }
        fall_transition (delay_2x3) {
          values ("41, 42, 43", "44, 45, 46");
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (noindex_2x2) {
          index_1 ("20, 200");
          index_2 ("2, 40");
          values ("51, 52", \
                  "53, 54");
        }
        cell_fall (delay_2x3) {
          index_1 ("30, 300");
          values ("61, 62, 63", "64, 65, 66");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ("71, 72, 73", "74, 75, 76");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("1, 2", "3, 4");
        }
        fall_power (scalar) {
          values ("0.5");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 2.5;
      rise_capacitance : 2.4;
      fall_capacitance : 2.6;
      rise_capacitance_range (2.2, 2.45);
      fall_capacitance_range (2.5, 2.7);
      max_transition : 400;
    }
    pin (B) {
      direction : "input";
      capacitance : 3.5;
      max_transition : 450;
    }
  }
  cell (t_ebuf) {
    area : 12;
    cell_footprint : "ebuf";
    cell_leakage_power : 20;
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "EN_B";
      capacitance : 1.5;
      max_capacitance : 120;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ("81, 82, 83", "84, 85, 86");
        }
      }
      timing () {
        related_pin : "EN_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (slew_3) {
          values ("91, 92, 93");
        }
        cell_fall (slew_3) {
          index_1 ("5, 15, 45");
          values ("94, 95, 96");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 4;
      timing () {
        related_pin : "EN_B";
        timing_type : setup_rising;
        rise_constraint (setup_2x2) {
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (EN_B) {
      direction : "input";
      capacitance : 5;
    }
  }
}
