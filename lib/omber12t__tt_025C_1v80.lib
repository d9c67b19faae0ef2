/* omber12t at tt, 25 C, 1.80 V: function and area only.
   Timing, power and pin capacitance come from the characteriser omber-char, which is not built yet. */
library (omber12t__tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    default_operating_conditions : tt_025C_1v80;
    operating_conditions (tt_025C_1v80) {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.80;
    }
    voltage_map (VPWR, 1.80);
    voltage_map (VGND, 0.00);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;

    cell (omber12t__inv_1) {
        area : 5.6304;
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
        }
    }
}
