/* A Liberty case for tests/verilog.test: the attribute direction of pin A
   has no semicolon. */
library ("ag_ss_025C_0v50") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("20.0000, 50.0000");
        index_2("0.0015, 0.0050");
    }
    cell ("ag_inv_1") {
        pin ("A") {
            direction : "input"
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    values("30.3000, 63.2000", \
                           "36.6000, 69.5000");
                }
            }
        }
    }
}
