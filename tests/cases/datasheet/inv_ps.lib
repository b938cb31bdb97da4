/* ------------------------------------------------------------------------------
   inv_ps.lib    inv_1 in ps and fF
   ------------------------------------------------------------------------------ */
library (irpec_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  nom_voltage : 1.2;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 3.5;
      rise_capacitance : 3.5;
      fall_capacitance : 3.4;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (irpec_delay_sg13g2_inv_1) {
          index_1 ("20, 100, 500");
          index_2 ("1, 10, 50");
          values ( \
            "22, 40, 120", \
            "62, 80, 160", \
            "262, 280, 360" \
          );
        }
        rise_transition (irpec_delay_sg13g2_inv_1) {
          index_1 ("20, 100, 500");
          index_2 ("1, 10, 50");
          values ( \
            "14, 50, 210", \
            "38, 74, 234", \
            "158, 194, 354" \
          );
        }
        cell_fall (irpec_delay_sg13g2_inv_1) {
          index_1 ("20, 100, 500");
          index_2 ("1, 10, 50");
          values ( \
            "14.5, 28, 88", \
            "46.5, 60, 120", \
            "206.5, 220, 280" \
          );
        }
        fall_transition (irpec_delay_sg13g2_inv_1) {
          index_1 ("20, 100, 500");
          index_2 ("1, 10, 50");
          values ( \
            "10, 37, 157", \
            "26, 53, 173", \
            "106, 133, 253" \
          );
        }
      }
    }
  }
}
