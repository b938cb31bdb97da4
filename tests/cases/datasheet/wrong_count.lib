/* ------------------------------------------------------------------------------
   wrong_count.lib    inv_1 with a short row in cell_fall
   ------------------------------------------------------------------------------ */
library (irpec_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0034;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (irpec_delay_sg13g2_inv_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.022, 0.04, 0.12", \
            "0.062, 0.08, 0.16", \
            "0.262, 0.28, 0.36" \
          );
        }
        rise_transition (irpec_delay_sg13g2_inv_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.014, 0.05, 0.21", \
            "0.038, 0.074, 0.234", \
            "0.158, 0.194, 0.354" \
          );
        }
        cell_fall (irpec_delay_sg13g2_inv_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0145, 0.028, 0.088", \
            "0.0465, 0.06", \
            "0.2065, 0.22, 0.28" \
          );
        }
        fall_transition (irpec_delay_sg13g2_inv_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01, 0.037, 0.157", \
            "0.026, 0.053, 0.173", \
            "0.106, 0.133, 0.253" \
          );
        }
      }
    }
  }
}
