/* slipwindow_hd_tt_025C_1v80: written by 'slipwindow run --scope full' at commit b22ec50027d2 */
/* from the project's own ngspice runs; no table is taken from the kit's Liberty */
library ("slipwindow_hd_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("constraint_4x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pg_pin ("VGND") {
                pg_type : "primary_ground";
                related_bias_pin : "VNB";
                voltage_name : "VGND";
            }
            pg_pin ("VNB") {
                pg_type : "pwell";
                physical_connection : "device_layer";
                voltage_name : "VNB";
            }
            pg_pin ("VPB") {
                pg_type : "nwell";
                physical_connection : "device_layer";
                voltage_name : "VPB";
            }
            pg_pin ("VPWR") {
                pg_type : "primary_power";
                related_bias_pin : "VPB";
                voltage_name : "VPWR";
            }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.001331109473;
            rise_capacitance : 0.001331189522;
            fall_capacitance : 0.001331029425;
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.001085357598;
            rise_capacitance : 0.001085245592;
            fall_capacitance : 0.001085469603;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_4x3") {
                    index_1 ("0.01, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.019, -0.0835, -0.08", \
                            "0, -0.06, -0.0575", \
                            "-0.0015, -0.061, -0.06", \
                            "-0.042, -0.1005, -0.102");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_4x3") {
                    index_1 ("0.01, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0385, 0.122, 0.142", \
                            "0.0185, 0.0885, 0.102", \
                            "0.018, 0.085, 0.0965", \
                            "0.05, 0.1125, 0.1215");
                }
                fall_constraint ("constraint_4x3") {
                    index_1 ("0.01, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.088, 0.292, 0.552", \
                            "0.039, 0.2425, 0.5065", \
                            "0.0205, 0.2225, 0.489", \
                            "0.0085, 0.208, 0.475");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.162058;
            max_transition : 1.497951;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.1680348253, 0.1754582091, 0.1925224767, 0.2347935751, 0.3432331218, 0.6251635774, 1.362884256", \
                            "0.1726952547, 0.1801179622, 0.1971805829, 0.2394531358, 0.3478920589, 0.6298224652, 1.367543997", \
                            "0.1834049696, 0.1908274307, 0.2078909919, 0.2501627323, 0.3586018548, 0.6405333214, 1.378256746", \
                            "0.2039397506, 0.2113622325, 0.2284282903, 0.2706963017, 0.3791361816, 0.6610707853, 1.398795961", \
                            "0.2321289026, 0.239549525, 0.2566149254, 0.2988837117, 0.4073219994, 0.6892616151, 1.426990492", \
                            "0.2643248029, 0.2717487534, 0.2888121736, 0.3310746738, 0.4395129946, 0.7214561815, 1.459192167", \
                            "0.2863085209, 0.2937390753, 0.3107928606, 0.3530398046, 0.4614740899, 0.743430386, 1.481171329");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.1500954956, 0.1555811729, 0.1661117852, 0.187155, 0.2352785777, 0.3579531553, 0.659739698", \
                            "0.154709463, 0.1601939433, 0.1707268548, 0.1917687987, 0.2398920193, 0.3625724329, 0.66448875", \
                            "0.1654831183, 0.1709692984, 0.1814991875, 0.2025441036, 0.2506662918, 0.37335728, 0.6755724986", \
                            "0.1852423614, 0.1907278103, 0.201258613, 0.2223002075, 0.2704208578, 0.3931300142, 0.6958841143", \
                            "0.2115437977, 0.2170267586, 0.2275574226, 0.248597553, 0.2967178387, 0.4194507643, 0.7228982545", \
                            "0.2403784418, 0.2458619459, 0.2563896828, 0.2774321602, 0.3255504254, 0.4483022098, 0.7524841456", \
                            "0.2539865503, 0.2594715062, 0.2700049499, 0.2910456527, 0.3391676828, 0.462092477, 0.7749316009");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01472853926, 0.02251136527, 0.04370090979, 0.1014180663, 0.2541946406, 0.6551472009, 1.706321643", \
                            "0.01472287514, 0.02251150473, 0.04370113686, 0.101422285, 0.2541953169, 0.6551467559, 1.706321643", \
                            "0.01472535165, 0.02251141998, 0.04370125498, 0.1014183073, 0.254196609, 0.6551471996, 1.706321512", \
                            "0.01472851785, 0.02251137011, 0.04369927507, 0.1014205409, 0.2541956637, 0.6551471682, 1.706321618", \
                            "0.01472604166, 0.0225174879, 0.0437050441, 0.1014203132, 0.2541966346, 0.6551473373, 1.706321698", \
                            "0.01474392354, 0.02252528268, 0.04370512927, 0.1014195898, 0.2541973186, 0.6551474591, 1.706321668", \
                            "0.01477849856, 0.02255816754, 0.04372030476, 0.101431332, 0.2541987907, 0.6551475081, 1.706321739");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01076523342, 0.01449213357, 0.02325280861, 0.04518561946, 0.1043738895, 0.2648918202, 0.6882058687", \
                            "0.01076534037, 0.01449479873, 0.02325307422, 0.04519027544, 0.1043741391, 0.2648925023, 0.6882066054", \
                            "0.01076785224, 0.01449245285, 0.02324979209, 0.04518279296, 0.1043741056, 0.2648916635, 0.6882065582", \
                            "0.01076519243, 0.01449129234, 0.02325269235, 0.04519014919, 0.1043769249, 0.2648925284, 0.6882060734", \
                            "0.01076773363, 0.01448788513, 0.02324043624, 0.04518089575, 0.1043772187, 0.2648916482, 0.6882060997", \
                            "0.01076610235, 0.01449091571, 0.02324967889, 0.04519106072, 0.1043748723, 0.2648919213, 0.6882061007", \
                            "0.01077677129, 0.01450397483, 0.02325922528, 0.04518139768, 0.1043733836, 0.2648898448, 0.6882061862");
                }
            }
        }
    }
}
