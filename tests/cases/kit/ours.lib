/* Our side of the kit_compare cases, in ns, pF and nW, tables indexed by slew then load */
library (fix_ours) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.005, 0.021");
    }
    power_lut_template (power_3x3) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1");
        index_2 ("0.001, 0.005, 0.021");
    }
    power_lut_template (power_3) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.1, 1");
    }
    /* repeated exactly, as omber-char writes it for a second grid */
    power_lut_template (power_3) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.1, 1");
    }
    cell (fix_inv) {
        area : 5.0;
        cell_leakage_power : 0.0031;
        leakage_power () {
            when : "A";
            value : 0.004;
        }
        leakage_power () {
            when : "!A";
            value : 0.002;
        }
        pin (A) {
            direction : input;
            capacitance : 0.0025;
            rise_capacitance : 0.0026;
            fall_capacitance : 0.0024;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) {
                    values ("0.020, 0.040, 0.100", \
                        "0.030, 0.052, 0.115", \
                        "0.090, 0.120, 0.200");
                }
                rise_transition (delay_3x3) {
                    values ("0.013, 0.033, 0.083", \
                        "0.019, 0.037, 0.087", \
                        "0.071, 0.091, 0.151");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 1");
                    index_2 ("0.001, 0.005, 0.021");
                    values ("0.011, 0.021, 0.051", \
                        "0.017, 0.029, 0.061", \
                        "0.041, 0.063, 0.111");
                }
                fall_transition (delay_3x3) {
                    values ("0.007, 0.017, 0.043", \
                        "0.012, 0.021, 0.047", \
                        "0.053, 0.061, 0.097");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_3x3) {
                    values ("0.0070, 0.0072, 0.0076", \
                        "0.0068, 0.0071, 0.0075", \
                        "0.0080, 0.0081, 0.0083");
                }
                fall_power (power_3x3) {
                    values ("-0.0010, -0.0008, -0.0005", \
                        "-0.0012, -0.0010, -0.0006", \
                        "-0.0002, -0.0003, -0.0004");
                }
            }
        }
    }
    cell (fix_latch) {
        area : 20.0;
        cell_leakage_power : 0.026;
        leakage_power () {
            when : "D&GATE";
            value : 0.021;
        }
        leakage_power () {
            when : "!D&GATE";
            value : 0.030;
        }
        leakage_power () {
            when : "!GATE";
            value : 0.027;
        }
        latch (IQ, IQ_N) {
            data_in : "D";
            enable : "GATE";
        }
        pin (D) {
            direction : input;
            capacitance : 0.0093;
            internal_power () {
                rise_power (power_3) {
                    values ("-0.0025, -0.0024, -0.0023");
                }
                fall_power (power_3) {
                    values ("0.0031, 0.0032, 0.0034");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (scalar) {
                    values ("0.097");
                }
                fall_constraint (scalar) {
                    values ("0.198");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (scalar) {
                    values ("-0.025");
                }
                fall_constraint (scalar) {
                    values ("-0.065");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.0042;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.180, 0.300", "0.210, 0.330");
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.036, 0.270", "0.038, 0.272");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.173, 0.268", "0.211, 0.306");
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.028, 0.121", "0.029, 0.122");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.205, 0.375", "0.249, 0.420");
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.035, 0.272", "0.036, 0.273");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.185, 0.280", "0.222, 0.317");
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.027, 0.120", "0.028, 0.121");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (power_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.0001, 0.0004", "0.0003, 0.0006");
                }
                fall_power (power_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.0296, 0.0299", "0.0290, 0.0293");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power (power_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.0005, 0.0008", "0.0002, 0.0005");
                }
                fall_power (power_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.0272, 0.0275", "0.0258, 0.0261");
                }
            }
        }
        pin (Q_N) {
            direction : output;
            function : "IQ_N";
            timing () {
                related_pin : "D";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.078, 0.259", "0.119, 0.298");
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.033, 0.275", "0.034, 0.276");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.083, 0.193", "0.114, 0.225");
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.030, 0.134", "0.035, 0.135");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (power_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.0200, 0.0203", "0.0196, 0.0199");
                }
                fall_power (power_3x3) {
                    index_1 ("0.01, 0.19");
                    index_2 ("0.001, 0.021");
                    values ("0.0010, 0.0013", "0.0008, 0.0011");
                }
            }
        }
    }
}
