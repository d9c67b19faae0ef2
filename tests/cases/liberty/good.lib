/* Well-formed case for tests/test_liberty.py */
library (good) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_2x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    /* before the cell */
    cell (good_inv) {
        area : 5.0;
        pin (A) {
            /* inside the pin */
            direction : input;
            capacitance : /* inside a statement */ 0.0025;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise (delay_2x2) {
                    values ("0.020, 0.030", \
                            "0.050, 0.060");
                }
            }
            /* closing the pin */
        }
    }
}
