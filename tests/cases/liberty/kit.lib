/* Hand-written Liberty in the form of the kit's, with cells named as the kit's.
   Some tables have a third slew point, and the xor2 arcs come with and without
   when, the conditional ones first. */
library (nokit_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }

  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 50;
    leakage_power () {
      value : 70;
      when : "A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.02, 0.08", \
            "0.04, 0.12", \
            "0.05, 0.16" \
          );
        }
        rise_transition (TIMING_DELAY_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.012, 0.10", \
            "0.029, 0.11", \
            "0.040, 0.13" \
          );
        }
        cell_fall (TIMING_DELAY_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.02, 0.07", \
            "0.04, 0.125", \
            "0.05, 0.15" \
          );
        }
        fall_transition (TIMING_DELAY_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.010, 0.075", \
            "0.025, 0.09", \
            "0.036, 0.11" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (TIMING_DELAY_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.0015, 0.0019", "0.0015, 0.0016", "0.0017, 0.0016");
        }
        fall_power (TIMING_DELAY_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.0015, 0.0020", "0.0014, 0.0016", "0.0016, 0.0017");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0024;
    }
  }

  cell (sg13g2_buf_2) {
    area : 9.072;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.06, 0.13", "0.08, 0.175");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.02, 0.07", "0.03, 0.08");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.05, 0.11", "0.07, 0.128");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.02, 0.09", "0.03, 0.10");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.003, 0.003", "0.003, 0.003");
        }
        fall_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0468");
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }

  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_leakage_power : 175;
    pin (X) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.30, 0.30", "0.30, 0.30");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.30, 0.30", "0.30, 0.30");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.20", "0.12, 0.25");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.11", "0.03, 0.13");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.18", "0.12, 0.20");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.10", "0.03, 0.125");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.35, 0.35", "0.35, 0.35");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.35, 0.35", "0.35, 0.35");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.18", "0.12, 0.20");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.12", "0.03, 0.14");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.10, 0.20", "0.12, 0.2375");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.10", "0.03, 0.11");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.010", "0.010, 0.010");
        }
        fall_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.010", "0.010, 0.010");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.004, 0.005", "0.004, 0.005");
        }
        fall_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0035;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0028;
    }
  }
}
