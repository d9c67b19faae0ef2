/* Test case for scripts/check_figures.py: the groups it reads, with figures that
   match the outputs/ cases. Not a characterisation. The latch states are named
   both by the internal state and by the output pins. */
library (omber12t__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;

    lu_table_template (del_5x5) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.12, 0.35, 1.0");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    lu_table_template (del_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.12, 1");
        index_2 ("0.0005, 0.006, 0.04");
    }
    lu_table_template (constraint_5x5) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.04, 0.12, 0.35, 1.0");
        index_2 ("0.01, 0.04, 0.12, 0.35, 1.0");
    }
    power_lut_template (energy_5x5) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.12, 0.35, 1.0");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    cell (omber12t__inv_1) {
        leakage_power () {
            when : "A";
            value : 0.002711052;
        }
        leakage_power () {
            when : "!A";
            value : 0.0002082078;
        }
        cell_leakage_power : 0.001459630;
        pin (A) {
            direction : input;
            capacitance : 0.00256;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ("0.0011, 0.0012, 0.0013, 0.0014, 0.0015", \
                        "0.0021, 0.0022, 0.0023, 0.0024, 0.0025", \
                        "0.0031, 0.0032, 0.0070, 0.0034, 0.0035", \
                        "0.0041, 0.0042, 0.0043, 0.0044, 0.0045", \
                        "0.0051, 0.0052, 0.0053, 0.0054, 0.0055");
                }
                fall_power (energy_5x5) {
                    values ("-0.0011, -0.0012, -0.0013, -0.0014, -0.0015", \
                        "-0.0021, -0.0022, -0.0023, -0.0024, -0.0025", \
                        "-0.0031, -0.0032, -0.0009, -0.0034, -0.0035", \
                        "-0.0041, -0.0042, -0.0043, -0.0044, -0.0045", \
                        "-0.0051, -0.0052, -0.0053, -0.0054, -0.0055");
                }
            }
        }
    }
    cell (omber12t__cfglatch_1) {
        latch (IQ, IQ_N) {
            data_in : "D";
            enable : "GATE";
        }
        leakage_power () {
            when : "D&GATE&IQ";
            value : 0.0078217;
        }
        leakage_power () {
            when : "!D&GATE&!IQ";
            value : 0.0078624;
        }
        leakage_power () {
            when : "D&!GATE&IQ";
            value : 0.0053475;
        }
        leakage_power () {
            when : "D&!GATE&!Q&Q_N";
            value : 0.0079797;
        }
        leakage_power () {
            when : "!D&!GATE&Q&!Q_N";
            value : 0.0079804;
        }
        leakage_power () {
            when : "!D&!GATE&!IQ";
            value : 0.0104823;
        }
        pin (D) {
            direction : input;
            /* D capacitance is the transparent value, which the bit line drives */
            capacitance : 0.00952;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (scalar) { values ("0.0824"); }
                fall_constraint (scalar) { values ("0.1957"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint_5x5) {
                    values ("-0.034, -0.031, -0.023, 0, 0.065", \
                        "-0.029, -0.026, -0.018, 0.005, 0.07", \
                        "-0.0155, -0.0125, -0.0045, 0.0185, 0.0835", \
                        "0.0014, 0.0044, 0.0124, 0.0354, 0.1004", \
                        "0.0718, 0.0748, 0.0828, 0.1058, 0.1708");
                }
                fall_constraint (constraint_5x5) {
                    values ("-0.074, -0.071, -0.063, -0.04, 0.025", \
                        "-0.07, -0.067, -0.059, -0.036, 0.029", \
                        "-0.067, -0.064, -0.056, -0.033, 0.032", \
                        "-0.135, -0.132, -0.124, -0.101, -0.036", \
                        "-0.1461, -0.1431, -0.1351, -0.1121, -0.0471");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.004;
            max_transition : 1.0;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                cell_rise (del_5x5) {
                    values ("0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", \
                        "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1");
                }
            }
        }
        pin (Q_N) {
            direction : output;
            function : "IQ_N";
        }
    }
    cell (omber12t__dmux4_1) {
        pin (S0) {
            direction : input;
        }
        pin (S1) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "CLK&((!S1&!S0&D0)|(!S1&S0&D1)|(S1&!S0&D2)|(S1&S0&D3))";
            timing () {
                related_pin : "S0";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (del_3x3) {
                    values ("0.104409, 0.142087, 0.316845", "0.135902, 0.173492, 0.348627", \
                        "0.279926, 0.330917, 0.52534");
                }
                rise_transition (del_3x3) {
                    values ("0.03542, 0.07063, 0.2882", "0.0357, 0.07093, 0.2887", "0.05334, 0.08708, 0.2947");
                }
            }
            timing () {
                related_pin : "S1";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (del_3x3) {
                    values ("0.0898477, 0.127153, 0.301192", "0.128859, 0.165891, 0.340485", \
                        "0.315973, 0.366686, 0.561796");
                }
                rise_transition (del_3x3) {
                    values ("0.03503, 0.07014, 0.2879", "0.03525, 0.07045, 0.2883", "0.05224, 0.08457, 0.2934");
                }
            }
        }
    }
}
