/* Hand-written Liberty of a few SNARL cells on 2x2 tables. The delay at
   the second slew and load point of every arc differs from the others. */
library (snarl_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }

  cell (snarl_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.021, 0.085", \
                  "0.040, 0.15");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.020, 0.072", \
                  "0.039, 0.10");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.013, 0.100", \
                  "0.029, 0.12");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.075", \
                  "0.025, 0.09");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0015, 0.0019", "0.0015, 0.0020");
        }
        fall_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0015, 0.0019", "0.0014, 0.0018");
        }
      }
    }
  }

  /* drive 2, so the loads are doubled */
  cell (snarl_buf_2) {
    area : 9.072;
    cell_leakage_power : 90;
    pin (A) {
      direction : input;
      capacitance : 0.0022;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.05, 0.11", "0.07, 0.14");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.06, 0.12", "0.08, 0.16");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.02, 0.09", "0.03, 0.10");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.02, 0.07", "0.03, 0.08");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.003, 0.004", "0.003, 0.004");
        }
        fall_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.002, 0.0468");
          values ("0.004, 0.005", "0.004, 0.005");
        }
      }
    }
  }

  cell (snarl_dxor2_1) {
    area : 14.5152;
    cell_leakage_power : 210;
    pin (A) {
      direction : input;
      capacitance : 0.0042;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Z) {
      direction : output;
      function : "(B & !A) | (!B & !A_N)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.09, 0.17", "0.11, 0.20");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.15", "0.10, 0.18");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.11", "0.03, 0.13");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.09", "0.03, 0.10");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.09, 0.17", "0.11, 0.123456");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.15", "0.10, 0.187649");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.19", "0.12, 0.22");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.09, 0.16", "0.11, 0.19");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.12", "0.03, 0.14");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.10", "0.03, 0.11");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.004, 0.005", "0.004, 0.006");
        }
        fall_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.004, 0.005", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.004, 0.005", "0.004, 0.007");
        }
        fall_power (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.004, 0.005", "0.004, 0.005");
        }
      }
    }
    pin (Z_N) {
      direction : output;
      function : "(B_N & !A) | (!B_N & !A_N)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.09, 0.17", "0.11, 0.21");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.15", "0.10, 0.185");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.09, 0.17", "0.11, 0.205");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.08, 0.15", "0.10, 0.175");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.19", "0.12, 0.225");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.09, 0.16", "0.11, 0.195");
        }
      }
    }
  }

  cell (snarl_tiehi) {
    area : 3.6288;
    cell_leakage_power : 20;
    pin (HI) {
      direction : output;
      function : "1";
    }
  }
}
