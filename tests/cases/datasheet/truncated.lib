/* ------------------------------------------------------------------------------
   truncated.lib    xnor2.lib cut short inside a table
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
