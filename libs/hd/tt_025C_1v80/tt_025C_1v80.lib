/* slipwindow_hd_tt_025C_1v80: written by 'slipwindow run --scope full' at commit a46d2e4e8c17 */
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
    lu_table_template ("constraint_10x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("constraint_12x11") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_4x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_4x4") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template ("constraint_6x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_6x6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6");
        index_2 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("constraint_7x6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("constraint_7x7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_7x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("constraint_8x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_8x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
                rise_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("-0.019, -0.0385, -0.0515, -0.0675, -0.0835, -0.089, -0.0795", \
                            "-0.008, -0.0265, -0.0385, -0.054, -0.069, -0.0745, -0.066", \
                            "-0.0035, -0.022, -0.034, -0.049, -0.064, -0.0695, -0.0605", \
                            "0, -0.0185, -0.03, -0.045, -0.06, -0.066, -0.057", \
                            "-0.0015, -0.019, -0.031, -0.0455, -0.0605, -0.0675, -0.0595", \
                            "-0.018, -0.035, -0.0465, -0.0615, -0.0765, -0.084, -0.077", \
                            "-0.042, -0.0585, -0.0705, -0.085, -0.1, -0.108, -0.1015");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("0.0385, 0.0585, 0.0745, 0.0965, 0.122, 0.1415, 0.142", \
                            "0.0265, 0.046, 0.0605, 0.0805, 0.104, 0.122, 0.1225", \
                            "0.022, 0.0415, 0.055, 0.074, 0.096, 0.1125, 0.1115", \
                            "0.0185, 0.037, 0.0505, 0.0685, 0.0885, 0.104, 0.102", \
                            "0.018, 0.0365, 0.0495, 0.066, 0.085, 0.099, 0.0965", \
                            "0.03, 0.047, 0.0595, 0.076, 0.094, 0.1065, 0.104", \
                            "0.05, 0.067, 0.0795, 0.0955, 0.1125, 0.1245, 0.1215");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.088, 0.292, 0.552", \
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
                    values ("0.1680369401, 0.1754617961, 0.1925271065, 0.2347956183, 0.3432361958, 0.6251641799, 1.362885566", \
                            "0.1726969604, 0.1801209976, 0.1971849157, 0.2394557397, 0.3478935227, 0.6298235692, 1.367544777", \
                            "0.1834085102, 0.1908311658, 0.2078964869, 0.250165644, 0.3586046374, 0.6405327639, 1.378258177", \
                            "0.2039434987, 0.2113663493, 0.2284305079, 0.2707009006, 0.3791385919, 0.6610712338, 1.398797139", \
                            "0.2321308148, 0.2395542397, 0.2566178541, 0.2988864501, 0.4073267307, 0.6892620823, 1.426992826", \
                            "0.2643258661, 0.2717522083, 0.2888121216, 0.3310772487, 0.4395119504, 0.7214567966, 1.459189845", \
                            "0.2863066469, 0.2937372459, 0.3107935648, 0.3530382625, 0.4614711572, 0.7434252639, 1.481168804");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.1500952682, 0.1555802498, 0.1661120658, 0.1871556186, 0.2352795123, 0.3580339311, 0.6620946438", \
                            "0.1547101402, 0.160195653, 0.1707272598, 0.1917697249, 0.2398931896, 0.3626521622, 0.6668274736", \
                            "0.165484194, 0.1709683371, 0.1815012684, 0.2025451924, 0.2506671136, 0.3734341188, 0.6778770597", \
                            "0.1852427194, 0.1907254902, 0.2012591962, 0.2222993661, 0.2704216221, 0.3932016075, 0.6981256464", \
                            "0.2115431179, 0.2170259861, 0.2275596722, 0.2485967625, 0.2967187778, 0.4195132482, 0.7250571814", \
                            "0.2403761026, 0.2458591114, 0.2563881961, 0.2774308081, 0.3255500717, 0.4483604321, 0.7545541399", \
                            "0.253985035, 0.2594699882, 0.2700032206, 0.2910452431, 0.339165748, 0.4620992591, 0.7758111794");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01473257925, 0.02251117636, 0.04369889621, 0.1014173315, 0.2541949646, 0.6551471687, 1.706321642", \
                            "0.01472961042, 0.02251161229, 0.04370034801, 0.1014197832, 0.2541967255, 0.655147264, 1.706321643", \
                            "0.01472552201, 0.02250793853, 0.04369853554, 0.1014197026, 0.2541950684, 0.6551473134, 1.706321524", \
                            "0.01472278798, 0.02251123685, 0.04370197443, 0.1014194046, 0.2541968921, 0.6551472281, 1.706321506", \
                            "0.01473545659, 0.02251842585, 0.04368840343, 0.1014242518, 0.2541970511, 0.6551475249, 1.706321595", \
                            "0.01474660152, 0.02251981484, 0.04370313816, 0.1014204012, 0.2541970577, 0.6551473945, 1.706321565", \
                            "0.01478148787, 0.02255855517, 0.04371161007, 0.1014260321, 0.2541989875, 0.655147526, 1.706321417");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01076667389, 0.01449166425, 0.02325339696, 0.04517713229, 0.1043731864, 0.2648926386, 0.6882064829", \
                            "0.0107664717, 0.01449264151, 0.02325131568, 0.04517558014, 0.1043731406, 0.2648922446, 0.6882064407", \
                            "0.01076633726, 0.01449555501, 0.02325111348, 0.04519047568, 0.1043737686, 0.2648924408, 0.6882062236", \
                            "0.01076609348, 0.01449471619, 0.02325229716, 0.04519039262, 0.1043720702, 0.2648921533, 0.6882054391", \
                            "0.01076639911, 0.01448996097, 0.02323294474, 0.04518378428, 0.1043738266, 0.2648921077, 0.6882059364", \
                            "0.0107675554, 0.01449165598, 0.02324950003, 0.04518599792, 0.1043754516, 0.2648919282, 0.6882059977", \
                            "0.0107780219, 0.01450539104, 0.02325852864, 0.04519498567, 0.1043796349, 0.2648899446, 0.6882061413");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776;
            ff ("IQ","IQ_N") {
                clear : "!RESET_B";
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
            capacitance : 0.001331181679;
            rise_capacitance : 0.001331239246;
            fall_capacitance : 0.001331124112;
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.00108521197;
            rise_capacitance : 0.001085417106;
            fall_capacitance : 0.001085006834;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_7x8") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("-0.0195, -0.0395, -0.0525, -0.0695, -0.086, -0.092, -0.093, -0.084", \
                            "-0.009, -0.028, -0.04, -0.0555, -0.0715, -0.0775, -0.0785, -0.07", \
                            "-0.0045, -0.0235, -0.0355, -0.0505, -0.066, -0.0725, -0.073, -0.0645", \
                            "-0.0015, -0.0195, -0.0315, -0.0465, -0.062, -0.0685, -0.069, -0.061", \
                            "-0.003, -0.0205, -0.0325, -0.0475, -0.063, -0.0695, -0.0705, -0.063", \
                            "-0.0195, -0.0365, -0.0485, -0.063, -0.0785, -0.0855, -0.087, -0.0805", \
                            "-0.044, -0.0605, -0.072, -0.087, -0.1025, -0.109, -0.111, -0.105");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_7x7") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("0.041, 0.061, 0.077, 0.0995, 0.1255, 0.1465, 0.1475", \
                            "0.0295, 0.0495, 0.064, 0.084, 0.108, 0.1275, 0.128", \
                            "0.026, 0.0455, 0.0595, 0.0785, 0.1005, 0.118, 0.118", \
                            "0.023, 0.042, 0.0555, 0.074, 0.095, 0.1105, 0.1085", \
                            "0.0245, 0.043, 0.0565, 0.0735, 0.093, 0.1055, 0.103", \
                            "0.0395, 0.057, 0.0695, 0.0855, 0.1005, 0.112, 0.1095", \
                            "0.061, 0.0775, 0.086, 0.1, 0.117, 0.129, 0.126");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0905, 0.296, 0.56", \
                            "0.024, 0.227, 0.4965", \
                            "0.0125, 0.213, 0.483");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.551157;
            max_transition : 1.506646;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.2227896877, 0.2288724794, 0.2437242822, 0.2764680484, 0.3536266025, 0.5742238695, 1.273681202", \
                            "0.2274296419, 0.2335128854, 0.2483668956, 0.2811115877, 0.3582674489, 0.5788642036, 1.278321912", \
                            "0.2380335154, 0.2441176648, 0.2589695632, 0.2917155222, 0.368870842, 0.5894692299, 1.288926282", \
                            "0.2585016148, 0.2645859913, 0.2794386447, 0.3121819601, 0.3893392576, 0.609938367, 1.309395197", \
                            "0.286685593, 0.2927717265, 0.3076259414, 0.3403737217, 0.4175297332, 0.6381294232, 1.337587401", \
                            "0.3190583053, 0.3251450831, 0.3399992334, 0.3727466554, 0.449903247, 0.6705028972, 1.369962258", \
                            "0.3405259346, 0.3466147738, 0.3614752416, 0.394228267, 0.4713833847, 0.6919785288, 1.391444444");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.2873438075, 0.2935362109, 0.3083922879, 0.3384254929, 0.3947795942, 0.5122694266, 0.8243916705", \
                            "0.2919618456, 0.2981518857, 0.3130082622, 0.3430394579, 0.3993915706, 0.51688288, 0.8290037661", \
                            "0.3027244861, 0.3089147049, 0.3237694872, 0.3538021284, 0.4101542591, 0.5276451598, 0.8397642655", \
                            "0.322416285, 0.3286076694, 0.343461095, 0.3734923484, 0.4298458925, 0.5473317325, 0.8594470174", \
                            "0.3486058364, 0.3547982506, 0.3696521508, 0.3996821765, 0.4560334417, 0.5735171452, 0.8856280726", \
                            "0.3772126159, 0.3834057163, 0.3982585494, 0.4282906424, 0.484642246, 0.6021185173, 0.9142258182", \
                            "0.3902792515, 0.396471471, 0.4113288229, 0.4413643376, 0.4977120731, 0.6151824435, 0.9272801135");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.02666198984, 0.03081679782, 0.04175853667, 0.07071400543, 0.1600193393, 0.4632837183, 1.458010482", \
                            "0.02666573017, 0.03081682803, 0.04176722727, 0.07071160673, 0.1600231148, 0.4632851526, 1.45801044", \
                            "0.02666293419, 0.03081896954, 0.04177302902, 0.07071133266, 0.1600249011, 0.4632847351, 1.458010201", \
                            "0.02666436908, 0.03082620465, 0.04177182364, 0.07071239082, 0.1600238137, 0.4632847704, 1.458010481", \
                            "0.02667421699, 0.03083362978, 0.04178347626, 0.07072089463, 0.1600272187, 0.4632849308, 1.458010421", \
                            "0.0266751873, 0.03083511931, 0.04176744568, 0.07071564269, 0.1600287825, 0.4632854268, 1.458010483", \
                            "0.0267005453, 0.03085996824, 0.04180653154, 0.07073806806, 0.1600361151, 0.4632864622, 1.458010469");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0375025256, 0.04076264027, 0.04879961452, 0.06572944707, 0.1047632677, 0.2177543352, 0.6013144418", \
                            "0.03749932138, 0.04076611579, 0.0487995398, 0.06573317292, 0.1047615994, 0.2177574612, 0.6013142129", \
                            "0.03750135184, 0.04076905341, 0.04879970793, 0.06572957441, 0.1047620674, 0.2177581976, 0.6013143492", \
                            "0.03749805617, 0.04076463962, 0.04879914046, 0.06572983461, 0.1047629755, 0.2177543955, 0.6013146834", \
                            "0.03749943644, 0.04076329034, 0.04879768293, 0.06572949679, 0.1047612592, 0.2177587175, 0.6013148696", \
                            "0.03749686598, 0.0407640362, 0.04879661668, 0.06573911591, 0.1047635409, 0.2177574076, 0.6013145486", \
                            "0.03750988158, 0.04077217286, 0.04880870963, 0.06574327608, 0.1047661475, 0.2177597031, 0.6013139886");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.112419, 0.171484, 0.551157");
                    values ("0.2107505634, 0.2171803797, 0.2326919518, 0.2630780385, 0.3172477245, 0.3722481265, 0.4214598968, 0.7267637364", \
                            "0.2165937227, 0.2230167482, 0.2385471552, 0.2687910726, 0.3230551684, 0.3780588931, 0.4272716872, 0.7325757505", \
                            "0.2304494819, 0.2368559085, 0.2524403027, 0.2822712325, 0.3367813999, 0.3917871367, 0.4410006029, 0.7463053812", \
                            "0.2630719509, 0.2694929432, 0.2853403354, 0.3144240281, 0.3690237981, 0.4240267696, 0.4732415652, 0.7785521167", \
                            "0.3400661491, 0.3467700936, 0.3609068699, 0.3900180893, 0.4445523098, 0.4995500006, 0.5487700773, 0.8541081139", \
                            "0.4272273012, 0.432039483, 0.4462975842, 0.4777655836, 0.532213096, 0.5871984635, 0.6364257512, 0.9418025861", \
                            "0.5089439416, 0.5156825453, 0.5318094528, 0.5639665074, 0.6185896448, 0.6735054696, 0.7227013381, 1.028034865", \
                            "0.8146664721, 0.8230258258, 0.8435532882, 0.8852802832, 0.9486223576, 1.004383273, 1.053635699, 1.358314483");
                }
                fall_transition ("delay_8x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.112419, 0.171484, 0.551157");
                    values ("0.04047767444, 0.04391333593, 0.0517718867, 0.06908471998, 0.09589417845, 0.142989121, 0.1985735906, 0.5911723061", \
                            "0.04049082555, 0.04394800121, 0.05167860225, 0.06908205654, 0.09589878986, 0.1429925914, 0.1985728843, 0.5911730843", \
                            "0.04053165906, 0.04405612288, 0.05140403459, 0.06908668221, 0.09589943525, 0.1429869309, 0.1985738806, 0.5911730571", \
                            "0.040812705, 0.0442397226, 0.05125308192, 0.06908730128, 0.09591162944, 0.1429924988, 0.1985751946, 0.5911719994", \
                            "0.03972690874, 0.04267654016, 0.05122495907, 0.06908863219, 0.09597064486, 0.1430159883, 0.1985806151, 0.5911723584", \
                            "0.0392092405, 0.04272329683, 0.05128162603, 0.06920034015, 0.09605453115, 0.1430461288, 0.198591811, 0.5911728274", \
                            "0.04396344931, 0.04719142121, 0.05503830077, 0.07162739551, 0.09684133711, 0.1432698764, 0.1986967016, 0.5911765827", \
                            "0.06864376982, 0.07201908012, 0.0811669479, 0.09940749742, 0.1124088469, 0.1497660509, 0.2026309243, 0.5917660746");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.001903017583;
            rise_capacitance : 0.001900500306;
            fall_capacitance : 0.00190553486;
        }
    }
    cell ("sky130_fd_sc_hd__sdfrtp_1") {
        area : 31.28;
            ff ("IQ","IQ_N") {
                clear : "!RESET_B";
                clocked_on : "CLK";
                next_state : "(D&!SCE) | (SCD&SCE)";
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
            capacitance : 0.00205607759;
            rise_capacitance : 0.002056531262;
            fall_capacitance : 0.002055623917;
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.001192248887;
            rise_capacitance : 0.001215876928;
            fall_capacitance : 0.001168620846;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_6x6") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("-0.0385, -0.0765, -0.099, -0.1235, -0.1415, -0.1435", \
                            "-0.027, -0.0635, -0.0845, -0.109, -0.1295, -0.1335", \
                            "-0.0265, -0.0625, -0.083, -0.1075, -0.1285, -0.132", \
                            "-0.0335, -0.0695, -0.0895, -0.1135, -0.1345, -0.139", \
                            "-0.0595, -0.0945, -0.115, -0.138, -0.159, -0.164", \
                            "-0.0915, -0.126, -0.147, -0.17, -0.191, -0.196");
                }
                fall_constraint ("constraint_10x8") {
                    index_1 ("0.01, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 0.625, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("-0.0935, -0.1025, -0.1135, -0.138, -0.1895, -0.273, -0.4035, -0.5115", \
                            "-0.0585, -0.067, -0.0785, -0.1045, -0.1595, -0.2485, -0.386, -0.4985", \
                            "-0.045, -0.0535, -0.0655, -0.092, -0.1485, -0.2385, -0.378, -0.492", \
                            "-0.0345, -0.043, -0.055, -0.0815, -0.139, -0.23, -0.3715, -0.4865", \
                            "-0.019, -0.0275, -0.0395, -0.0665, -0.1245, -0.2185, -0.362, -0.478", \
                            "-0.008, -0.0175, -0.0295, -0.0575, -0.1165, -0.211, -0.3565, -0.4725", \
                            "-0.0015, -0.0115, -0.0235, -0.0515, -0.111, -0.206, -0.353, -0.4695", \
                            "0.002, -0.0075, -0.0205, -0.048, -0.1075, -0.202, -0.35, -0.468", \
                            "0.006, -0.004, -0.0165, -0.0435, -0.1015, -0.1965, -0.347, -0.4675", \
                            "0.0125, 0.003, -0.0085, -0.0325, -0.0865, -0.184, -0.345, -0.4725");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_7x6") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("0.0715, 0.111, 0.1385, 0.1745, 0.2095, 0.222", \
                            "0.0565, 0.0955, 0.123, 0.157, 0.1915, 0.2035", \
                            "0.0525, 0.091, 0.1165, 0.1495, 0.183, 0.1945", \
                            "0.052, 0.0895, 0.114, 0.1445, 0.176, 0.187", \
                            "0.0575, 0.0945, 0.1175, 0.146, 0.1755, 0.186", \
                            "0.079, 0.1145, 0.137, 0.164, 0.1915, 0.201", \
                            "0.108, 0.143, 0.1655, 0.191, 0.217, 0.226");
                }
                fall_constraint ("constraint_4x3") {
                    index_1 ("0.01, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1725, 0.363, 0.627", \
                            "0.131, 0.3225, 0.591", \
                            "0.1195, 0.3115, 0.5825", \
                            "0.1305, 0.322, 0.5945");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.183115;
            max_transition : 1.506733;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values ("0.1569821849, 0.1665048802, 0.1868471404, 0.2335976114, 0.3528513796, 0.6688953172, 1.512860829", \
                            "0.1615413094, 0.1710630172, 0.1914028002, 0.2381565632, 0.3574084237, 0.6734533719, 1.51741776", \
                            "0.1717366226, 0.1812600106, 0.2016015518, 0.2483522144, 0.3676055949, 0.6836505055, 1.527615907", \
                            "0.1898334358, 0.1993554653, 0.2196970302, 0.2664504493, 0.3857032202, 0.7017484411, 1.545713977", \
                            "0.2134502456, 0.2229745215, 0.2433125557, 0.290066961, 0.4093216019, 0.7253715335, 1.5693372", \
                            "0.2377686003, 0.2472954003, 0.2676363962, 0.3143845456, 0.4336403514, 0.749696158, 1.5936675", \
                            "0.2439622972, 0.2534982932, 0.273843009, 0.3205844686, 0.4398446667, 0.7559246144, 1.599906848");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values ("0.1676685798, 0.1759986145, 0.1911615092, 0.2189575628, 0.276136537, 0.4147388108, 0.7571791518", \
                            "0.1722980722, 0.1806263837, 0.1957912743, 0.2235863417, 0.2807638756, 0.4193713422, 0.7619594825", \
                            "0.182922252, 0.1912520098, 0.2064136947, 0.2342091743, 0.29138929, 0.4300099445, 0.772935663", \
                            "0.200525552, 0.2088513906, 0.2240184817, 0.2518152886, 0.3089940567, 0.4476361432, 0.7911078538", \
                            "0.2227030363, 0.2310318387, 0.2461917157, 0.2739905719, 0.3311691766, 0.4698391297, 0.8139843093", \
                            "0.2434003503, 0.2517220565, 0.2668905038, 0.2946898239, 0.3518678868, 0.4905599997, 0.8353184288", \
                            "0.2403780572, 0.248708819, 0.2638753155, 0.2916746726, 0.3488511775, 0.4877906309, 0.842533211");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values ("0.01904519464, 0.02783526762, 0.04977392818, 0.1098285089, 0.2764262679, 0.7258065047, 1.928354839", \
                            "0.01904710141, 0.0278350092, 0.0497669309, 0.1098283965, 0.276426344, 0.7258065053, 1.928354702", \
                            "0.01904331204, 0.02784440751, 0.04977487913, 0.1098289433, 0.2764263814, 0.7258065045, 1.928354953", \
                            "0.01904533706, 0.02783992066, 0.04977488352, 0.1098299889, 0.2764269147, 0.7258065108, 1.928354949", \
                            "0.01905072058, 0.02783598949, 0.04976853622, 0.1098300907, 0.276427951, 0.7258067407, 1.928355128", \
                            "0.01906549392, 0.02786551221, 0.04978896219, 0.1098383684, 0.276428127, 0.7258065644, 1.92835518", \
                            "0.01912716822, 0.02792064423, 0.04983600913, 0.1098605934, 0.2764327334, 0.7258073777, 1.92835571");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values ("0.018511919, 0.0233163883, 0.03337301476, 0.05723361739, 0.1197056486, 0.2957907323, 0.7790828069", \
                            "0.01851165418, 0.02331902889, 0.03337501066, 0.05723311739, 0.1197080877, 0.2957905548, 0.779083202", \
                            "0.01851129862, 0.02331607445, 0.03337349097, 0.0572333465, 0.1197080417, 0.2957901794, 0.7790830003", \
                            "0.01851063252, 0.0233157191, 0.03336618102, 0.0572287646, 0.1197080327, 0.2957888776, 0.7790824973", \
                            "0.01851034702, 0.0233088965, 0.03336710944, 0.05723200821, 0.119707935, 0.2957885548, 0.7790816447", \
                            "0.01850769244, 0.02331163172, 0.03337307062, 0.05723325886, 0.1197077458, 0.2957875481, 0.7790813264", \
                            "0.01851915347, 0.02332378017, 0.03337622044, 0.05723827601, 0.1197074748, 0.2957799118, 0.7790740017");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values ("0.105765885, 0.1145132124, 0.130484686, 0.1606014824, 0.2164051765, 0.3572592931, 0.6904915646", \
                            "0.111237726, 0.119980639, 0.1359536257, 0.1660760275, 0.2218957452, 0.3627861116, 0.6966989963", \
                            "0.1246677688, 0.1334036003, 0.1493630249, 0.1794757456, 0.235333445, 0.3762837171, 0.7117360946", \
                            "0.1569671209, 0.165678738, 0.1816364435, 0.2117052627, 0.2677083451, 0.408645232, 0.747380864", \
                            "0.2313250433, 0.2403438807, 0.2566198743, 0.2867366879, 0.3436314763, 0.4838419269, 0.8287437899", \
                            "0.3632962133, 0.3753950715, 0.3966298972, 0.43112373, 0.4916632046, 0.6305148564, 0.9843939997", \
                            "0.5797375928, 0.5964204064, 0.6251992497, 0.668290375, 0.7361612314, 0.8743915515, 1.237715825");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                    values ("0.02033848455, 0.02573469124, 0.03686265698, 0.0592809627, 0.1231386641, 0.2977700145, 0.7775089518", \
                            "0.02033918239, 0.02573527276, 0.03686191357, 0.05928202212, 0.1231453219, 0.2977517076, 0.7775062191", \
                            "0.02033096559, 0.0257262608, 0.03686693146, 0.05928381575, 0.1231623838, 0.2976937375, 0.7774996759", \
                            "0.02027464064, 0.02567596392, 0.03687345309, 0.05929000939, 0.1231898993, 0.2974431127, 0.7774852903", \
                            "0.02212784532, 0.02714059235, 0.03775621065, 0.05956997849, 0.1230970982, 0.2963548932, 0.7774749154", \
                            "0.03255823764, 0.03860696369, 0.04969466972, 0.06836415117, 0.1267366478, 0.2951417531, 0.7774749024", \
                            "0.04956211162, 0.05733924665, 0.07121199216, 0.0900097315, 0.1359754475, 0.2957087497, 0.7780247156");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.001932126771;
            rise_capacitance : 0.001902455708;
            fall_capacitance : 0.001961797835;
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.001237470893;
            rise_capacitance : 0.001258329258;
            fall_capacitance : 0.001216612528;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0925, -0.1745, -0.2265", \
                            "-0.1015, -0.188, -0.2515", \
                            "-0.1675, -0.2565, -0.325");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.162, -0.336, -0.5965", \
                            "-0.0945, -0.28, -0.5635", \
                            "-0.077, -0.2625, -0.5725");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1495, 0.2445, 0.3265", \
                            "0.134, 0.227, 0.3055", \
                            "0.189, 0.2825, 0.361");
                }
                fall_constraint ("constraint_4x3") {
                    index_1 ("0.01, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.273, 0.452, 0.743", \
                            "0.233, 0.412, 0.706", \
                            "0.2235, 0.4025, 0.6985", \
                            "0.236, 0.4165, 0.715");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.003309910905;
            rise_capacitance : 0.003315724187;
            fall_capacitance : 0.003304097623;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_12x11") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.163125, 0.19375, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
                    index_2 ("0.01, 0.040625, 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("-0.0805, -0.0905, -0.1015, -0.1245, -0.1455, -0.159, -0.168, -0.172, -0.174, -0.1715, -0.159", \
                            "-0.0735, -0.0835, -0.0945, -0.117, -0.133, -0.142, -0.1505, -0.1545, -0.1565, -0.154, -0.1415", \
                            "-0.0725, -0.0825, -0.0935, -0.1055, -0.1175, -0.1255, -0.1345, -0.1385, -0.1405, -0.1385, -0.1265", \
                            "-0.0685, -0.08, -0.087, -0.097, -0.11, -0.118, -0.127, -0.131, -0.1335, -0.1315, -0.1195", \
                            "-0.06, -0.0715, -0.0785, -0.0895, -0.103, -0.1115, -0.12, -0.1245, -0.127, -0.125, -0.1135", \
                            "-0.044, -0.0555, -0.0625, -0.077, -0.09, -0.099, -0.108, -0.1125, -0.1155, -0.1135, -0.1025", \
                            "-0.02, -0.0325, -0.041, -0.0585, -0.0715, -0.08, -0.0895, -0.0945, -0.098, -0.0965, -0.085", \
                            "-0.0085, -0.02, -0.0305, -0.0485, -0.061, -0.069, -0.078, -0.0835, -0.0875, -0.086, -0.075", \
                            "-0.0015, -0.0135, -0.0245, -0.043, -0.0535, -0.061, -0.07, -0.075, -0.079, -0.0775, -0.066", \
                            "0, -0.0135, -0.0245, -0.041, -0.051, -0.058, -0.067, -0.072, -0.0755, -0.075, -0.0635", \
                            "0.003, -0.011, -0.0225, -0.0365, -0.047, -0.0535, -0.0625, -0.067, -0.0705, -0.07, -0.059", \
                            "0.01, -0.0045, -0.015, -0.029, -0.038, -0.0445, -0.053, -0.0575, -0.061, -0.06, -0.049");
                }
                fall_constraint ("constraint_8x8") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("-0.0795, -0.107, -0.1325, -0.173, -0.234, -0.2845, -0.329, -0.4095", \
                            "-0.07, -0.0975, -0.1235, -0.1635, -0.2245, -0.275, -0.3195, -0.4", \
                            "-0.067, -0.0945, -0.1205, -0.1605, -0.2215, -0.2725, -0.317, -0.3975", \
                            "-0.0665, -0.094, -0.1135, -0.1565, -0.2215, -0.272, -0.3165, -0.397", \
                            "-0.055, -0.0705, -0.0895, -0.1335, -0.2185, -0.279, -0.3235, -0.4045", \
                            "-0.0465, -0.0615, -0.0805, -0.1245, -0.2105, -0.2825, -0.335, -0.416", \
                            "-0.0415, -0.0575, -0.0765, -0.12, -0.207, -0.28, -0.345, -0.43", \
                            "-0.036, -0.052, -0.071, -0.113, -0.204, -0.2805, -0.3495, -0.462");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_4x4") {
                    index_1 ("0.01, 0.255, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1, 1.5");
                    values ("0.216, 0.2805, 0.354, 0.3975", \
                            "0.176, 0.253, 0.3235, 0.3645", \
                            "0.1665, 0.2575, 0.325, 0.365", \
                            "0.178, 0.3105, 0.373, 0.41");
                }
                fall_constraint ("constraint_6x3") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.2045, 0.3605, 0.6035", \
                            "0.174, 0.3305, 0.5755", \
                            "0.163, 0.32, 0.5665", \
                            "0.1515, 0.3095, 0.559", \
                            "0.15, 0.3085, 0.5595", \
                            "0.163, 0.321, 0.5725");
                }
            }
        }
    }
}
