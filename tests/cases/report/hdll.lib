library ("made_up_hdll_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    driver_model : "snps_predriver";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 0.75;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hdll__dfrtp_4") {
        area : 25.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.111, 0.232, 0.373", "0.094, 0.215, 0.356", "0.057, 0.178, 0.319");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.131, 0.282, 0.433", "0.114, 0.265, 0.416", "0.077, 0.228, 0.379");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.036, -0.092, -0.173", "-0.019, -0.075, -0.156", "0.018, -0.038, -0.119");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.046, -0.112, -0.203", "-0.029, -0.095, -0.186", "0.008, -0.058, -0.149");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.05");
                    values("0.31, 0.52", "0.43, 0.64");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.05");
                    values("0.33, 0.49", "0.45, 0.61");
                }
            }
        }
    }
}
