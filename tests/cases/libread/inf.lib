/* inf.lib: cell_rise of ag_inv_1 holds inf at (3, 3), line 35; the reader must refuse it */
library (case_ss_025C_0v50) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_map ("VPWR", 0.5);
  voltage_map ("VGND", 0);
  default_operating_conditions : "ss_025C_0v50";
  operating_conditions ("ss_025C_0v50") {
    process : 1;
    voltage : 0.5;
    temperature : 25;
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 50, 100");
    index_2 ("0.0031, 0.0062, 0.0124");
  }
  cell (ag_inv_1) {
    area : 7.5072;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("30.5, 63.5, 133.5", \
                  "37.5, 70.5, 139.5", \
                  "47.5, 80.5, inf");
        }
        cell_fall (delay_template) {
          values ("37.5, 78.5, 165.5", \
                  "42.5, 84.5, 171.5", \
                  "52.5, 93.5, 180.5");
        }
      }
    }
  }
}
