/* Test library for omber-specify: the latch with pulse widths on GATE, a
   different value for each level, and no other timing. */
library (specify_pulse) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);

    lu_table_template (slew_3) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.5, 1.5");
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
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.002;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint (scalar) { values ("0.143"); }
                fall_constraint (scalar) { values ("0.257"); }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
        pin (Q_N) {
            direction : output;
            function : "IQN";
        }
    }
}
