/* intact.lib: breaks nothing; it holds every group and attribute the reader
   must take without complaint: keyed repeats of define, voltage_map and
   fanout_length, default_max_transition, max_transition in input pins, a
   power_lut_template of input_transition_time with a one-row table, sdf_cond
   beside when, and a normalized_driver_waveform of 2 transitions by 3
   voltages whose template gives 2 by 2 */
library (case_ss_025C_0v50) {
  define (driver_model, library, string);
  define (sim_opt, library, string);
  define (sim_opt, timing, string);
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  default_max_transition : 1199;
  voltage_map ("VPWR", 0.5);
  voltage_map ("VPB", 0.5);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  default_operating_conditions : "ss_025C_0v50";
  operating_conditions ("ss_025C_0v50") {
    process : 1;
    voltage : 0.5;
    temperature : 25;
  }
  wire_load ("small") {
    resistance : 0;
    capacitance : 0;
    slope : 1;
    fanout_length (1, 10.5);
    fanout_length (2, 21.5);
    fanout_length (3, 30.5);
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 50, 100");
    index_2 ("0.0031, 0.0062, 0.0124");
  }
  power_lut_template (input_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("20, 50, 100");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ("0.05, 0.1");
    index_2 ("0, 0.5, 1");
    values ("0, 0.1, 0.3", "0, 0.05, 0.15");
  }
  cell (ag_inv_1) {
    area : 7.5072;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
      max_transition : 1199;
      internal_power () {
        rise_power (input_energy_template) {
          values ("0.0011, 0.0012, 0.0015");
        }
        fall_power (input_energy_template) {
          values ("0.0009, 0.001, 0.0013");
        }
      }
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
                  "47.5, 80.5, 150.5");
        }
        cell_fall (delay_template) {
          values ("37.5, 78.5, 165.5", \
                  "42.5, 84.5, 171.5", \
                  "52.5, 93.5, 180.5");
        }
      }
    }
  }
  cell (ag_xor2_1) {
    area : 32.5312;
    pin (A) {
      direction : input;
      capacitance : 0.0045;
      max_transition : 1199;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
      max_transition : 1199;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "!B";
        cell_rise (delay_template) {
          values ("150, 160, 170", "151, 161, 171", "152, 162, 172.5");
        }
        cell_fall (delay_template) {
          values ("170, 180, 190", "171, 181, 191", "172, 182, 192.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template) {
          values ("160, 170, 180", "161, 171, 181", "162, 172, 182.5");
        }
        cell_fall (delay_template) {
          values ("148, 158, 168", "149, 159, 169", "150, 160, 170.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        sdf_cond : "!A";
        cell_rise (delay_template) {
          values ("144, 154, 164", "145, 155, 165", "146, 156, 166.5");
        }
        cell_fall (delay_template) {
          values ("173, 183, 193", "174, 184, 194", "175, 185, 195.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template) {
          values ("158, 168, 178", "159, 169, 179", "160, 170, 180.5");
        }
        cell_fall (delay_template) {
          values ("152, 162, 172", "153, 163, 173", "154, 164, 174.5");
        }
      }
    }
  }
}
