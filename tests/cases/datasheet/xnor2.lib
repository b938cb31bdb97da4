/* ------------------------------------------------------------------------------
   xnor2.lib    one cell, A with two side states, B with one
   ------------------------------------------------------------------------------ */
library (irpec_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.2;
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (irpec_delay_sg13g2_xnor2_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }
  cell (sg13g2_xnor2_1) {
    area : 14.5152;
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
      capacitance : 0.0051;
      rise_capacitance : 0.0051;
      fall_capacitance : 0.0049;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0056;
      rise_capacitance : 0.0056;
      fall_capacitance : 0.0053;
      max_transition : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.005, 0.01, 0.03", \
            "0.015, 0.0225, 0.045", \
            "0.05, 0.065, 0.1" \
          );
        }
        rise_transition (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.006, 0.011, 0.031", \
            "0.016, 0.0235, 0.046", \
            "0.051, 0.066, 0.101" \
          );
        }
        cell_fall (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0055, 0.0105, 0.0305", \
            "0.0155, 0.023, 0.0455", \
            "0.0505, 0.0655, 0.1005" \
          );
        }
        fall_transition (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0065, 0.0115, 0.0315", \
            "0.0165, 0.024, 0.0465", \
            "0.0515, 0.0665, 0.1015" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.008, 0.016, 0.048", \
            "0.024, 0.036, 0.072", \
            "0.08, 0.104, 0.16" \
          );
        }
        rise_transition (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0096, 0.0176, 0.0496", \
            "0.0256, 0.0376, 0.0736", \
            "0.0816, 0.1056, 0.1616" \
          );
        }
        cell_fall (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0088, 0.0168, 0.0488", \
            "0.0248, 0.0368, 0.0728", \
            "0.0808, 0.1048, 0.1608" \
          );
        }
        fall_transition (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0104, 0.0184, 0.0504", \
            "0.0264, 0.0384, 0.0744", \
            "0.0824, 0.1064, 0.1624" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01, 0.02, 0.06", \
            "0.03, 0.045, 0.09", \
            "0.1, 0.13, 0.2" \
          );
        }
        rise_transition (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.012, 0.022, 0.062", \
            "0.032, 0.047, 0.092", \
            "0.102, 0.132, 0.202" \
          );
        }
        cell_fall (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.011, 0.021, 0.061", \
            "0.031, 0.046, 0.091", \
            "0.101, 0.131, 0.201" \
          );
        }
        fall_transition (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.013, 0.023, 0.063", \
            "0.033, 0.048, 0.093", \
            "0.103, 0.133, 0.203" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.022, 0.04, 0.12", \
            "0.062, 0.08, 0.16", \
            "0.262, 0.28, 0.36" \
          );
        }
        rise_transition (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.014, 0.05, 0.21", \
            "0.038, 0.074, 0.234", \
            "0.158, 0.194, 0.354" \
          );
        }
        cell_fall (irpec_delay_sg13g2_xnor2_1) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0145, 0.028, 0.088", \
            "0.0465, 0.06, 0.12", \
            "0.2065, 0.22, 0.28" \
          );
        }
        fall_transition (irpec_delay_sg13g2_xnor2_1) {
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
