/* kit.lib with every time, capacitance, energy and leakage figure times 1000, in ps, fF and pW */
library (fix_kit_ps) {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1mA";
    capacitive_load_unit(1, "ff");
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
            value : 10;
            when : "A";
        }
        leakage_power () {
            value : 0.2;
            when : "!A";
        }
        area : 3.75;
        cell_leakage_power : 5.2;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 2.3;
            direction : "input";
            fall_capacitance : 2.2;
            rise_capacitance : 2.4;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs") {
                    index_1("0.5, 3.5, 16.5");
                    index_2("20, 180, 1500");
                    values("-3, -3.3, -2", \
                        "-7, -7.2, -6.2", \
                        "-30, -30.2, -29");
                }
                related_pin : "A";
                rise_power ("power_outputs") {
                    index_1("0.5, 3.5, 16.5");
                    index_2("20, 180, 1500");
                    values("8, 7.8, 9", \
                        "12, 11.8, 13", \
                        "35, 34.8, 36");
                }
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.5, 3.5, 16.5");
                    index_2("20, 180, 1500");
                    values("9, 31, 161", \
                        "19, 43, 175", \
                        "81, 109, 253");
                }
                cell_rise ("del_3_3") {
                    index_1("0.5, 3.5, 16.5");
                    index_2("20, 180, 1500");
                    values("15, 60, 300", \
                        "25, 72, 320", \
                        "150, 210, 480");
                }
                fall_transition ("del_3_3") {
                    index_1("0.5, 3.5, 16.5");
                    index_2("20, 180, 1500");
                    values("6, 35, 180", \
                        "14, 41, 186", \
                        "71, 84, 231");
                }
                related_pin : "A";
                rise_transition ("del_3_3") {
                    index_1("0.5, 3.5, 16.5");
                    index_2("20, 180, 1500");
                    values("12, 51, 241", \
                        "28, 62, 250", \
                        "131, 150, 330");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("kit_latch") {
        leakage_power () {
            value : 14.6;
            when : "D&GATE";
        }
        leakage_power () {
            value : 10;
            when : "!D&GATE";
        }
        leakage_power () {
            value : 13;
            when : "!GATE";
        }
        area : 18.77;
        cell_leakage_power : 12.4;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            capacitance : 1.8;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs") {
                    index_1("20, 180, 1500");
                    values("8.1, 7.7, 9.4");
                }
                rise_power ("power_inputs") {
                    index_1("20, 180, 1500");
                    values("2.4, 2, 3.5");
                }
            }
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("10, 90, 500");
                    index_2("10, 90, 500");
                    values("40, 200, 370", \
                        "-134, 25, 190", \
                        "-311, -153, 9");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3") {
                    index_1("10, 90, 500");
                    index_2("10, 90, 500");
                    values("200, 280, 320", \
                        "110, 190, 227", \
                        "60, 138, 166");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3") {
                    index_1("10, 90, 500");
                    index_2("10, 90, 500");
                    values("-27, -189, -359", \
                        "147, -15, -182", \
                        "325, 165, 1");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3") {
                    index_1("10, 90, 500");
                    index_2("10, 90, 500");
                    values("-190, -277, -309", \
                        "-91, -176, -207", \
                        "-3, -90, -121");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 1.7;
            clock : "true";
            direction : "input";
            timing () {
                related_output_pin : "Q";
                related_pin : "GATE";
                rise_constraint ("constraint_3") {
                    index_1("10, 500, 1500");
                    values("186, 833, 2500");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("-1.2, -1", "-20, -19.8");
                }
                related_pin : "D";
                rise_power ("power_outputs") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("3, 3.1", "26, 26.2");
                }
            }
            internal_power () {
                fall_power ("power_outputs") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("-2.1, -2", "-19, -18.9");
                }
                related_pin : "GATE";
                rise_power ("power_outputs") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("-3.6, -3.5", "25, 25.2");
                }
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("240, 262", "310, 331");
                }
                cell_rise ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("320, 347", "410, 436");
                }
                fall_transition ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("21, 22", "90, 91");
                }
                related_pin : "D";
                rise_transition ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("30, 31", "150, 151");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("290, 301", "350, 362");
                }
                cell_rise ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("315, 331", "400, 414");
                }
                fall_transition ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("20, 21", "89, 90");
                }
                related_pin : "GATE";
                rise_transition ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("29, 30", "149, 150");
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
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("-1.1, -0.9", "-19, -18.7");
                }
                related_pin : "D";
                rise_power ("power_outputs") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("2.9, 3", "25.5, 25.7");
                }
            }
            timing () {
                cell_fall ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("380, 395", "420, 436");
                }
                cell_rise ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("300, 316", "360, 377");
                }
                fall_transition ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("18, 19", "80, 81");
                }
                related_pin : "D";
                rise_transition ("del_3_3") {
                    index_1("0.5, 16.5");
                    index_2("20, 180");
                    values("26, 27", "140, 141");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
