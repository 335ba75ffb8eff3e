library ("small_hdll_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 0.7500000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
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
        area : 31.280000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1033184000, 0.3187643000, 0.6206849000", \
                        "-0.0108092000, 0.1997539000, 0.4980123000", \
                        "-0.0966654000, 0.1090150000, 0.4036113000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0508281000, 0.1649557000, 0.2434876000", \
                        "-0.0181335000, 0.0837871000, 0.1476706000", \
                        "-0.0453958000, 0.0504212000, 0.1106426000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0468281000, -0.2512878000, -0.5178079000", \
                        "0.0636374000, -0.1408223000, -0.4146667000", \
                        "0.1409486000, -0.0598490000, -0.3349141000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0285176000, -0.1316588000, -0.1857767000", \
                        "0.0355612000, -0.0602559000, -0.1143737000", \
                        "0.0579408000, -0.0354349000, -0.0895527000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1620583000");
                    values("0.2652426000, 0.8184850000", \
                        "0.3000000000, 0.9000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
