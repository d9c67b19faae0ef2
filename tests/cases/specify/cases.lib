/* Test library for omber-specify. Entry (row r, column c) of every table ends in
   the digits r and c (a one-dimensional table in c alone), and the digits before
   them differ from table to table. */
library (specify_cases) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);

    lu_table_template (del_5x5) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
        index_2 ("0.001, 0.002, 0.004, 0.008, 0.016");
    }
    lu_table_template (load_7) {
        variable_1 : total_output_net_capacitance;
        index_1 ("0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007");
    }

    cell (spec_inv) {
        area : 1.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (del_5x5) {
                    values ("0.111, 0.112, 0.113, 0.114, 0.115", \
                            "0.121, 0.122, 0.123, 0.124, 0.125", \
                            "0.131, 0.132, 0.133, 0.134, 0.135", \
                            "0.141, 0.142, 0.143, 0.144, 0.145", \
                            "0.151, 0.152, 0.153, 0.154, 0.155");
                }
                rise_transition (del_5x5) {
                    values ("0.911, 0.912, 0.913, 0.914, 0.915", \
                            "0.921, 0.922, 0.923, 0.924, 0.925", \
                            "0.931, 0.932, 0.933, 0.934, 0.935", \
                            "0.941, 0.942, 0.943, 0.944, 0.945", \
                            "0.951, 0.952, 0.953, 0.954, 0.955");
                }
                cell_fall (del_5x5) {
                    values ("0.211, 0.212, 0.213, 0.214, 0.215", \
                            "0.221, 0.222, 0.223, 0.224, 0.225", \
                            "0.231, 0.232, 0.233, 0.234, 0.235", \
                            "0.241, 0.242, 0.243, 0.244, 0.245", \
                            "0.251, 0.252, 0.253, 0.254, 0.255");
                }
            }
        }
    }

    cell (spec_xor) {
        area : 2.0;
        pin (A, B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "A ^ B";
            timing () {
                related_pin : "A B";
                timing_sense : non_unate;
                cell_rise (del_5x5) {
                    index_1 ("0.01, 0.03, 0.09");
                    index_2 ("0.001, 0.002, 0.003, 0.004, 0.005, 0.006");
                    values ("1.511, 1.512, 1.513, 1.514, 1.515, 1.516", \
                            "1.521, 1.522, 1.523, 1.524, 1.525, 1.526", \
                            "1.531, 1.532, 1.533, 1.534, 1.535, 1.536");
                }
                cell_fall (load_7) {
                    values ("1.601, 1.602, 1.603, 1.604, 1.605, 1.606, 1.607");
                }
            }
        }
    }

    cell (spec_latch) {
        area : 3.0;
        latch (IQ, IQN) {
            data_in : "D";
            enable : "GATE";
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (scalar) { values ("0.081"); }
                fall_constraint (scalar) { values ("0.082"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (scalar) { values ("-0.031"); }
                fall_constraint (scalar) { values ("-0.032"); }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                cell_rise (del_5x5) {
                    values ("0.311, 0.312, 0.313, 0.314, 0.315", \
                            "0.321, 0.322, 0.323, 0.324, 0.325", \
                            "0.331, 0.332, 0.333, 0.334, 0.335", \
                            "0.341, 0.342, 0.343, 0.344, 0.345", \
                            "0.351, 0.352, 0.353, 0.354, 0.355");
                }
                cell_fall (del_5x5) {
                    values ("0.411, 0.412, 0.413, 0.414, 0.415", \
                            "0.421, 0.422, 0.423, 0.424, 0.425", \
                            "0.431, 0.432, 0.433, 0.434, 0.435", \
                            "0.441, 0.442, 0.443, 0.444, 0.445", \
                            "0.451, 0.452, 0.453, 0.454, 0.455");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (del_5x5) {
                    values ("0.511, 0.512, 0.513, 0.514, 0.515", \
                            "0.521, 0.522, 0.523, 0.524, 0.525", \
                            "0.531, 0.532, 0.533, 0.534, 0.535", \
                            "0.541, 0.542, 0.543, 0.544, 0.545", \
                            "0.551, 0.552, 0.553, 0.554, 0.555");
                }
                cell_fall (del_5x5) {
                    values ("0.611, 0.612, 0.613, 0.614, 0.615", \
                            "0.621, 0.622, 0.623, 0.624, 0.625", \
                            "0.631, 0.632, 0.633, 0.634, 0.635", \
                            "0.641, 0.642, 0.643, 0.644, 0.645", \
                            "0.651, 0.652, 0.653, 0.654, 0.655");
                }
            }
        }
        pin (Q_N) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "D";
                timing_sense : negative_unate;
                cell_rise (del_5x5) {
                    values ("0.711, 0.712, 0.713, 0.714, 0.715", \
                            "0.721, 0.722, 0.723, 0.724, 0.725", \
                            "0.731, 0.732, 0.733, 0.734, 0.735", \
                            "0.741, 0.742, 0.743, 0.744, 0.745", \
                            "0.751, 0.752, 0.753, 0.754, 0.755");
                }
                cell_fall (del_5x5) {
                    values ("0.811, 0.812, 0.813, 0.814, 0.815", \
                            "0.821, 0.822, 0.823, 0.824, 0.825", \
                            "0.831, 0.832, 0.833, 0.834, 0.835", \
                            "0.841, 0.842, 0.843, 0.844, 0.845", \
                            "0.851, 0.852, 0.853, 0.854, 0.855");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (del_5x5) {
                    values ("1.111, 1.112, 1.113, 1.114, 1.115", \
                            "1.121, 1.122, 1.123, 1.124, 1.125", \
                            "1.131, 1.132, 1.133, 1.134, 1.135", \
                            "1.141, 1.142, 1.143, 1.144, 1.145", \
                            "1.151, 1.152, 1.153, 1.154, 1.155");
                }
                cell_fall (del_5x5) {
                    values ("1.211, 1.212, 1.213, 1.214, 1.215", \
                            "1.221, 1.222, 1.223, 1.224, 1.225", \
                            "1.231, 1.232, 1.233, 1.234, 1.235", \
                            "1.241, 1.242, 1.243, 1.244, 1.245", \
                            "1.251, 1.252, 1.253, 1.254, 1.255");
                }
            }
        }
    }

    cell (spec_ff) {
        area : 4.0;
        ff (IQ, IQN) {
            next_state : "!D";
            clocked_on : "CLK";
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("0.071"); }
                fall_constraint (scalar) { values ("0.072"); }
            }
        }
        pin (E) {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0.061"); }
                fall_constraint (scalar) { values ("0.062"); }
            }
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : falling_edge;
                cell_rise (del_5x5) {
                    values ("1.311, 1.312, 1.313, 1.314, 1.315", \
                            "1.321, 1.322, 1.323, 1.324, 1.325", \
                            "1.331, 1.332, 1.333, 1.334, 1.335", \
                            "1.341, 1.342, 1.343, 1.344, 1.345", \
                            "1.351, 1.352, 1.353, 1.354, 1.355");
                }
                cell_fall (del_5x5) {
                    values ("1.411, 1.412, 1.413, 1.414, 1.415", \
                            "1.421, 1.422, 1.423, 1.424, 1.425", \
                            "1.431, 1.432, 1.433, 1.434, 1.435", \
                            "1.441, 1.442, 1.443, 1.444, 1.445", \
                            "1.451, 1.452, 1.453, 1.454, 1.455");
                }
            }
        }
    }
}
