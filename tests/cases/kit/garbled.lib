/* ours.lib cut off inside fix_inv, so its groups are never closed */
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
