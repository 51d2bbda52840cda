/* ---------------------------------------------------------------------------
   liberty_header.lib    library header for kit.parse_header
   --------------------------------------------------------------------------- */

library ("ucpathage_header_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1.0000000000, "ff");

    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;
    slew_upper_threshold_pct_fall : 70.000000000;
    slew_derate_from_library : 0.4000000000;

    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    /* 30 to 70 % slews derated by 0.4 are full 0 to 100 % ramps */
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.0500000000, 0.2000000000, 0.8000000000, 2.0000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values ("0.0000000000, 0.0250000000, 0.0500000000", \
            "0.0000000000, 0.1000000000, 0.2000000000", \
            "0.0000000000, 0.4000000000, 0.8000000000", \
            "0.0000000000, 1.0000000000, 2.0000000000");
    }

    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
}
