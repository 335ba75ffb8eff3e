library ("made_up_kit__tt_025C_1v80") {
    define(default_arc_mode,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    /* wire load tables */

    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;

    cell ("made_up_kit__buf_1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0017000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
