/* dmux4 constraints in the form omber-char writes them, for tests/test_bench_values.py */
library (bench_values) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell (omber12t__inv_1) {
        pin (A) {
            direction : input;
        }
    }
    cell (omber12t__dmux4_1) {
        pin (CLK) {
            direction : input;
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                fall_constraint (scalar) {
                    values ("0.172");
                }
            }
        }
        pin (D0) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) {
                    values ("0.105");
                }
            }
        }
        pin (D1) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) {
                    values ("0.106");
                }
            }
        }
        pin (D2) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) {
                    values ("0.103");
                }
            }
        }
        pin (D3) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                fall_constraint (scalar) {
                    values ("0.104");
                }
            }
        }
        pin (S0) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "CLK&D0";
        }
    }
}
