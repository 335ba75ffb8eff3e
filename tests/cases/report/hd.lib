library ("made_up_hd_tt_025C_1v80") {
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
    driver_model : "ramp";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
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
    cell ("sky130_fd_sc_hd__dfrtp_4") {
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
                    values("0.101, 0.212, 0.343", "0.084, 0.195, 0.326", "0.047, 0.158, 0.289");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.121, 1.3053, 1.403", "0.104, 0.245, 0.386", "0.067, 0.208, 0.349");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.031, -0.1317, -0.253", "-0.014, -0.065, -0.136", "0.023, -0.028, -0.099");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.041, -0.102, -0.183", "-0.024, -0.085, -0.166", "0.013, -0.048, -0.129");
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
