/* ==============================================================================
   sg13g2_stdcell_typ_1p20V_25C.lib  one-cell library for the logic view tests
   ============================================================================== */

library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.05, 0.40", "0.20, 0.55");
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.03, 0.60", "0.10, 0.65");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.30", "0.15, 0.45");
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.1, 1.0");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.45", "0.08, 0.50");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
