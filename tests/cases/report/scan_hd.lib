library ("made_up_scan_hd_tt_025C_1v80") {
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
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__sdfrtp_1") {
        area : 26.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.15, 0.16", "0.17, 0.18");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.25, 0.26", "0.27, 0.28");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("-0.05, -0.06", "-0.07, -0.08");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("-0.15, -0.16", "-0.17, -0.18");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
        }
        pin ("SCE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.2, 0.21", "0.22, 0.11");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.3, 0.31", "0.32, 0.33");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("-0.01, -0.02", "-0.03, -0.04");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("-0.1, -0.11", "-0.12, -0.13");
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
            }
        }
    }
}
