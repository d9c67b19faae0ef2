/* Kit side of the kit_compare cases, in ns, pF and nW, tables indexed by load then slew */
library (fix_kit) {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_3_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_outputs") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_transition_time";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_inputs") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("kit_inv") {
        leakage_power () {
            value : 0.0100;
            when : "A";
        }
        leakage_power () {
            value : 0.0002;
            when : "!A";
        }
        area : 3.75;
        cell_leakage_power : 0.0052;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            fall_capacitance : 0.0022;
            rise_capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs") {
                    index_1("0.0005, 0.0035, 0.0165");
                    index_2("0.02, 0.18, 1.5");
                    values("-0.0030, -0.0033, -0.0020", \
                        "-0.0070, -0.0072, -0.0062", \
                        "-0.0300, -0.0302, -0.0290");
                }
                related_pin : "A";
                rise_power ("power_outputs") {
                    index_1("0.0005, 0.0035, 0.0165");
                    index_2("0.02, 0.18, 1.5");
                    values("0.0080, 0.0078, 0.0090", \
                        "0.0120, 0.0118, 0.0130", \
                        "0.0350, 0.0348, 0.0360");
                }
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0005, 0.0035, 0.0165");
                    index_2("0.02, 0.18, 1.5");
                    values("0.009, 0.031, 0.161", \
                        "0.019, 0.043, 0.175", \
                        "0.081, 0.109, 0.253");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0005, 0.0035, 0.0165");
                    index_2("0.02, 0.18, 1.5");
                    values("0.015, 0.060, 0.300", \
                        "0.025, 0.072, 0.320", \
                        "0.150, 0.210, 0.480");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0005, 0.0035, 0.0165");
                    index_2("0.02, 0.18, 1.5");
                    values("0.006, 0.035, 0.180", \
                        "0.014, 0.041, 0.186", \
                        "0.071, 0.084, 0.231");
                }
                related_pin : "A";
                rise_transition ("del_3_3") {
                    index_1("0.0005, 0.0035, 0.0165");
                    index_2("0.02, 0.18, 1.5");
                    values("0.012, 0.051, 0.241", \
                        "0.028, 0.062, 0.250", \
                        "0.131, 0.150, 0.330");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("kit_latch") {
        leakage_power () {
            value : 0.0146;
            when : "D&GATE";
        }
        leakage_power () {
            value : 0.0100;
            when : "!D&GATE";
        }
        leakage_power () {
            value : 0.0130;
            when : "!GATE";
        }
        area : 18.77;
        cell_leakage_power : 0.0124;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            capacitance : 0.0018;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs") {
                    index_1("0.02, 0.18, 1.5");
                    values("0.0081, 0.0077, 0.0094");
                }
                rise_power ("power_inputs") {
                    index_1("0.02, 0.18, 1.5");
                    values("0.0024, 0.0020, 0.0035");
                }
            }
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("0.01, 0.09, 0.5");
                    index_2("0.01, 0.09, 0.5");
                    values("0.040, 0.200, 0.370", \
                        "-0.134, 0.025, 0.190", \
                        "-0.311, -0.153, 0.009");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3") {
                    index_1("0.01, 0.09, 0.5");
                    index_2("0.01, 0.09, 0.5");
                    values("0.200, 0.280, 0.320", \
                        "0.110, 0.190, 0.227", \
                        "0.060, 0.138, 0.166");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("0.01, 0.09, 0.5");
                    index_2("0.01, 0.09, 0.5");
                    values("-0.027, -0.189, -0.359", \
                        "0.147, -0.015, -0.182", \
                        "0.325, 0.165, 0.001");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3") {
                    index_1("0.01, 0.09, 0.5");
                    index_2("0.01, 0.09, 0.5");
                    values("-0.190, -0.277, -0.309", \
                        "-0.091, -0.176, -0.207", \
                        "-0.003, -0.090, -0.121");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0017;
            clock : "true";
            direction : "input";
            timing () {
                related_output_pin : "Q";
                related_pin : "GATE";
                rise_constraint ("constraint_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.186, 0.833, 2.500");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("-0.0012, -0.0010", "-0.0200, -0.0198");
                }
                related_pin : "D";
                rise_power ("power_outputs") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.0030, 0.0031", "0.0260, 0.0262");
                }
            }
            internal_power () {
                fall_power ("power_outputs") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("-0.0021, -0.0020", "-0.0190, -0.0189");
                }
                related_pin : "GATE";
                rise_power ("power_outputs") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("-0.0036, -0.0035", "0.0250, 0.0252");
                }
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.240, 0.262", "0.310, 0.331");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.320, 0.347", "0.410, 0.436");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.021, 0.022", "0.090, 0.091");
                }
                related_pin : "D";
                rise_transition ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.030, 0.031", "0.150, 0.151");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.290, 0.301", "0.350, 0.362");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.315, 0.331", "0.400, 0.414");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.020, 0.021", "0.089, 0.090");
                }
                related_pin : "GATE";
                rise_transition ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.029, 0.030", "0.149, 0.150");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            internal_power () {
                fall_power ("power_outputs") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("-0.0011, -0.0009", "-0.0190, -0.0187");
                }
                related_pin : "D";
                rise_power ("power_outputs") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.0029, 0.0030", "0.0255, 0.0257");
                }
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.380, 0.395", "0.420, 0.436");
                }
                cell_rise ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.300, 0.316", "0.360, 0.377");
                }
                fall_transition ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.018, 0.019", "0.080, 0.081");
                }
                related_pin : "D";
                rise_transition ("del_3_3") {
                    index_1("0.0005, 0.0165");
                    index_2("0.02, 0.18");
                    values("0.026, 0.027", "0.140, 0.141");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
