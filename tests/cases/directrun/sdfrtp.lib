library ("scan_hd_tt") {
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
    slew_derate_from_library : 1.0000000000;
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
    cell ("sky130_fd_sc_hd__sdfrtp_1") {
        area : 31.280000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
                    values("0.3000000000, 0.3200000000, 0.3400000000", \
                        "0.3100000000, 0.3300000000, 0.3500000000", \
                        "0.3200000000, 0.3400000000, 0.3600000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2000000000, 0.2200000000, 0.2400000000", \
                        "0.2100000000, 0.2300000000, 0.2500000000", \
                        "0.2200000000, 0.2400000000, 0.2600000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1500000000, -0.1300000000, -0.1100000000", \
                        "-0.1400000000, -0.1200000000, -0.1000000000", \
                        "-0.1300000000, -0.1100000000, -0.0900000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1000000000, -0.0800000000, -0.0600000000", \
                        "-0.0900000000, -0.0700000000, -0.0500000000", \
                        "-0.0800000000, -0.0600000000, -0.0400000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("SCD") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3500000000, 0.3700000000, 0.3900000000", \
                        "0.3600000000, 0.3800000000, 0.4000000000", \
                        "0.3700000000, 0.3900000000, 0.4100000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2500000000, 0.2700000000, 0.2900000000", \
                        "0.2600000000, 0.2800000000, 0.3000000000", \
                        "0.2700000000, 0.2900000000, 0.3100000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1800000000, -0.1600000000, -0.1400000000", \
                        "-0.1700000000, -0.1500000000, -0.1300000000", \
                        "-0.1600000000, -0.1400000000, -0.1200000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1200000000, -0.1000000000, -0.0800000000", \
                        "-0.1100000000, -0.0900000000, -0.0700000000", \
                        "-0.1000000000, -0.0800000000, -0.0600000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("SCE") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.4000000000, 0.4200000000, 0.4400000000", \
                        "0.4100000000, 0.4300000000, 0.4500000000", \
                        "0.4200000000, 0.4400000000, 0.4600000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.3000000000, 0.3200000000, 0.3400000000", \
                        "0.3100000000, 0.3300000000, 0.3500000000", \
                        "0.3200000000, 0.3400000000, 0.3600000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1000000000, -0.0800000000, -0.0600000000", \
                        "-0.0900000000, -0.0700000000, -0.0500000000", \
                        "-0.0800000000, -0.0600000000, -0.0400000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0500000000, -0.0300000000, -0.0100000000", \
                        "-0.0400000000, -0.0200000000, 0.0000000000", \
                        "-0.0300000000, -0.0100000000, 0.0100000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1620583000");
                    values("0.3000000000, 0.8000000000", \
                        "0.4000000000, 0.9000000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
        }
    }
}
