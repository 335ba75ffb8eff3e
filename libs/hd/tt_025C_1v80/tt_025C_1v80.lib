/* slipwindow_hd_tt_025C_1v80: written by 'slipwindow run --scope full' at commit 2ed2a5b7eaad */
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
    lu_table_template ("constraint_10x6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("constraint_10x9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("constraint_9x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("constraint_9x9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("-0.019, -0.0385, -0.0515, -0.0675, -0.0775, -0.0835, -0.089, -0.089, -0.0795", \
                            "-0.012, -0.031, -0.0435, -0.059, -0.0685, -0.0745, -0.08, -0.08, -0.071", \
                            "-0.008, -0.0265, -0.0385, -0.054, -0.063, -0.069, -0.0745, -0.0745, -0.066", \
                            "-0.0035, -0.022, -0.034, -0.049, -0.058, -0.064, -0.0695, -0.0695, -0.0605", \
                            "0, -0.0185, -0.03, -0.045, -0.054, -0.06, -0.0655, -0.066, -0.057", \
                            "-0.0015, -0.019, -0.031, -0.0455, -0.0545, -0.0605, -0.0665, -0.0675, -0.0595", \
                            "-0.0085, -0.0255, -0.0375, -0.052, -0.061, -0.067, -0.0735, -0.0745, -0.067", \
                            "-0.018, -0.035, -0.0465, -0.0615, -0.0705, -0.0765, -0.0825, -0.084, -0.077", \
                            "-0.042, -0.0585, -0.0705, -0.085, -0.094, -0.1, -0.1065, -0.108, -0.1015");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_9x8") {
                    index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("0.0385, 0.0585, 0.0745, 0.0965, 0.122, 0.135, 0.1415, 0.142", \
                            "0.0305, 0.0505, 0.0655, 0.0865, 0.111, 0.124, 0.1305, 0.131", \
                            "0.0265, 0.046, 0.0605, 0.0805, 0.104, 0.1165, 0.122, 0.1225", \
                            "0.022, 0.0415, 0.055, 0.074, 0.096, 0.1075, 0.1125, 0.1115", \
                            "0.0185, 0.037, 0.0505, 0.0685, 0.0885, 0.0995, 0.104, 0.102", \
                            "0.018, 0.0365, 0.0495, 0.066, 0.085, 0.095, 0.099, 0.0965", \
                            "0.0225, 0.0405, 0.053, 0.0695, 0.0875, 0.097, 0.101, 0.0985", \
                            "0.03, 0.047, 0.0595, 0.076, 0.094, 0.103, 0.1065, 0.104", \
                            "0.05, 0.067, 0.0795, 0.0955, 0.1125, 0.121, 0.1245, 0.1215");
                }
                fall_constraint ("constraint_10x6") {
                    index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("0.088, 0.1435, 0.199, 0.292, 0.436, 0.552", \
                            "0.076, 0.132, 0.188, 0.2805, 0.4245, 0.5405", \
                            "0.0675, 0.1235, 0.1795, 0.2715, 0.4155, 0.5315", \
                            "0.0555, 0.1115, 0.167, 0.259, 0.404, 0.5205", \
                            "0.039, 0.095, 0.1505, 0.2425, 0.388, 0.5065", \
                            "0.0285, 0.0845, 0.139, 0.231, 0.377, 0.4965", \
                            "0.0205, 0.077, 0.131, 0.2225, 0.369, 0.489", \
                            "0.011, 0.068, 0.1215, 0.212, 0.3585, 0.4795", \
                            "0.0065, 0.064, 0.117, 0.2075, 0.3535, 0.4745", \
                            "0.0085, 0.065, 0.118, 0.208, 0.354, 0.475");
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
                    values ("0.1680372049, 0.1754628275, 0.1925261068, 0.2347971166, 0.343235803, 0.6251640435, 1.362884494", \
                            "0.172696222, 0.18012029, 0.1971842074, 0.2394554037, 0.3478944956, 0.6298234014, 1.367543661", \
                            "0.1834067096, 0.1908294709, 0.207895299, 0.2501651163, 0.3586037507, 0.6405331751, 1.378256694", \
                            "0.2039441839, 0.2113677008, 0.2284314779, 0.2707004158, 0.3791380601, 0.661067455, 1.398795678", \
                            "0.2321450239, 0.2395674139, 0.256630981, 0.2988999045, 0.4073360169, 0.6892706947, 1.42700009", \
                            "0.2643913543, 0.2718171146, 0.2888781756, 0.3311418914, 0.4395753555, 0.7215128801, 1.459244211", \
                            "0.2865162929, 0.2939470398, 0.3110068646, 0.353248652, 0.4616825978, 0.7436328159, 1.481370985");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.1500961575, 0.1555794883, 0.1661117148, 0.1871570393, 0.2352795303, 0.3580424285, 0.6623095916", \
                            "0.1547105206, 0.1601947557, 0.1707286678, 0.1917692649, 0.239893855, 0.3626676195, 0.6673186671", \
                            "0.1654859404, 0.1709697926, 0.1815018281, 0.2025441933, 0.2506690991, 0.3734654777, 0.6789724053", \
                            "0.1852417641, 0.1907277394, 0.2012597318, 0.2223022566, 0.2704248056, 0.393264318, 0.7004822618", \
                            "0.211543176, 0.2170286803, 0.2275604871, 0.2486013224, 0.2967221857, 0.419617223, 0.729833614", \
                            "0.240379058, 0.2458658602, 0.256395641, 0.2774393991, 0.3255604348, 0.4485026153, 0.7632051157", \
                            "0.2540107096, 0.2594985051, 0.2700321876, 0.2910777097, 0.3391996871, 0.4621606361, 0.7815339149");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01473375844, 0.0225042678, 0.04369872948, 0.1014172042, 0.2541953734, 0.655147222, 1.706321647", \
                            "0.01472499201, 0.02250736594, 0.04370214329, 0.1014195167, 0.2541948503, 0.6551469819, 1.706321642", \
                            "0.01472926792, 0.02251491011, 0.04369915051, 0.1014202059, 0.2541968857, 0.6551471322, 1.706321565", \
                            "0.01472442674, 0.02251046114, 0.04370254311, 0.1014189646, 0.2541968897, 0.6551467383, 1.706321519", \
                            "0.01473470256, 0.02252171079, 0.04370636756, 0.1014246558, 0.2541970937, 0.6551469821, 1.706321693", \
                            "0.01474275652, 0.02252858559, 0.04369482019, 0.1014200151, 0.2541972299, 0.6551474555, 1.706321405", \
                            "0.01478514131, 0.02255056785, 0.04372691614, 0.101429624, 0.2541992125, 0.6551476604, 1.706321742");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01076675399, 0.0144940087, 0.02325280297, 0.04518954059, 0.1043720397, 0.2648924832, 0.6882063837", \
                            "0.01076693237, 0.01449608719, 0.02325401367, 0.04518921215, 0.104370326, 0.2648923212, 0.6882058994", \
                            "0.0107668165, 0.01448962979, 0.02325321085, 0.04518613873, 0.1043698188, 0.2648899754, 0.6882062667", \
                            "0.01076741931, 0.01449094601, 0.02325436, 0.04518611594, 0.1043739172, 0.2648915932, 0.6882054054", \
                            "0.0107686279, 0.0144930943, 0.02324098476, 0.0451803939, 0.1043742163, 0.2648918686, 0.6882053635", \
                            "0.01077251552, 0.01449845774, 0.02325351919, 0.04518695207, 0.104376639, 0.2648906943, 0.6882060472", \
                            "0.01078436252, 0.01451007678, 0.023261411, 0.04519276649, 0.1043745197, 0.2648894797, 0.6882049516");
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
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("-0.0195, -0.0395, -0.0525, -0.0695, -0.0795, -0.086, -0.092, -0.093, -0.084", \
                            "-0.013, -0.032, -0.0445, -0.0605, -0.0705, -0.077, -0.083, -0.084, -0.0755", \
                            "-0.009, -0.028, -0.04, -0.0555, -0.0655, -0.0715, -0.0775, -0.0785, -0.07", \
                            "-0.0045, -0.0235, -0.0355, -0.0505, -0.06, -0.066, -0.0725, -0.073, -0.0645", \
                            "-0.0015, -0.0195, -0.0315, -0.0465, -0.056, -0.062, -0.0685, -0.069, -0.061", \
                            "-0.003, -0.0205, -0.0325, -0.0475, -0.057, -0.063, -0.0695, -0.0705, -0.063", \
                            "-0.01, -0.027, -0.039, -0.054, -0.063, -0.0695, -0.076, -0.0775, -0.0705", \
                            "-0.0195, -0.0365, -0.0485, -0.063, -0.0725, -0.0785, -0.0855, -0.087, -0.0805", \
                            "-0.044, -0.0605, -0.072, -0.087, -0.0965, -0.1025, -0.109, -0.111, -0.105");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_10x9") {
                    index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("0.041, 0.061, 0.077, 0.0895, 0.0995, 0.1255, 0.1395, 0.1465, 0.1475", \
                            "0.033, 0.053, 0.0685, 0.08, 0.0895, 0.115, 0.1285, 0.1355, 0.1365", \
                            "0.0295, 0.0495, 0.064, 0.075, 0.084, 0.108, 0.121, 0.1275, 0.128", \
                            "0.026, 0.0455, 0.0595, 0.07, 0.0785, 0.1005, 0.1125, 0.118, 0.118", \
                            "0.023, 0.042, 0.0555, 0.066, 0.074, 0.095, 0.106, 0.1105, 0.1085", \
                            "0.0245, 0.043, 0.0565, 0.066, 0.0735, 0.093, 0.1025, 0.1055, 0.103", \
                            "0.0305, 0.0485, 0.0615, 0.071, 0.0785, 0.096, 0.1035, 0.107, 0.1045", \
                            "0.0395, 0.057, 0.0695, 0.0785, 0.0855, 0.1005, 0.108, 0.112, 0.1095", \
                            "0.0495, 0.067, 0.079, 0.0875, 0.0935, 0.1075, 0.116, 0.1195, 0.117", \
                            "0.061, 0.0775, 0.086, 0.0935, 0.1, 0.117, 0.1255, 0.129, 0.126");
                }
                fall_constraint ("constraint_10x6") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
                    index_2 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("0.0905, 0.1465, 0.202, 0.296, 0.4425, 0.56", \
                            "0.0705, 0.1265, 0.1825, 0.2755, 0.4215, 0.5395", \
                            "0.0585, 0.1145, 0.17, 0.263, 0.4095, 0.5285", \
                            "0.042, 0.0985, 0.1535, 0.2465, 0.394, 0.514", \
                            "0.0315, 0.088, 0.1425, 0.2355, 0.383, 0.504", \
                            "0.024, 0.0805, 0.135, 0.227, 0.375, 0.4965", \
                            "0.015, 0.0715, 0.1255, 0.217, 0.365, 0.487", \
                            "0.011, 0.0675, 0.121, 0.2125, 0.36, 0.4825", \
                            "0.0105, 0.0675, 0.1205, 0.2115, 0.359, 0.4815", \
                            "0.0125, 0.0695, 0.1225, 0.213, 0.3605, 0.483");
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
                    values ("0.2227897966, 0.2288732895, 0.2437240849, 0.2764690809, 0.3536247087, 0.5742225017, 1.273679382", \
                            "0.2274276174, 0.2335127874, 0.2483649716, 0.2811103122, 0.3582665057, 0.5788637112, 1.278320244", \
                            "0.2380332538, 0.2441174505, 0.2589690264, 0.2917136753, 0.3688690397, 0.5894670842, 1.28892425", \
                            "0.2584990356, 0.2645831419, 0.2794358894, 0.3121789147, 0.3893359718, 0.609935169, 1.309391856", \
                            "0.2866874055, 0.2927726465, 0.3076263795, 0.3403736968, 0.4175319364, 0.638130415, 1.337587555", \
                            "0.3190854866, 0.3251706624, 0.3400264019, 0.3727726589, 0.4499299853, 0.6705290147, 1.369988648", \
                            "0.3406544779, 0.346743562, 0.361603469, 0.3943573549, 0.4715124581, 0.6921080923, 1.391573111");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.2873459435, 0.2935383654, 0.3083927029, 0.3384235635, 0.3947785642, 0.5122709521, 0.8243916028", \
                            "0.2919621292, 0.2981539922, 0.3130056027, 0.3430397356, 0.3993926716, 0.5168844923, 0.8290049458", \
                            "0.3027248514, 0.3089177519, 0.3237727278, 0.3538025427, 0.4101568934, 0.5276474245, 0.8397654454", \
                            "0.3224193253, 0.3286115381, 0.3434675086, 0.3734983812, 0.4298498405, 0.5473352375, 0.8594501807", \
                            "0.3486116555, 0.3548037514, 0.3696593411, 0.3996939401, 0.4560421237, 0.5735244324, 0.8856313763", \
                            "0.3772287852, 0.383420164, 0.3982815161, 0.4283156955, 0.4846654147, 0.6021379207, 0.9142416552", \
                            "0.3903259772, 0.3965184766, 0.4113827354, 0.4414216383, 0.4977695421, 0.6152364043, 0.9273306367");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.0266611258, 0.0308196447, 0.04177210335, 0.07071119352, 0.1600231541, 0.4632847046, 1.45801048", \
                            "0.02666312162, 0.03082252944, 0.04177118343, 0.07071086105, 0.1600204188, 0.4632849913, 1.458010452", \
                            "0.02666176899, 0.03081945662, 0.04177394258, 0.07071186664, 0.1600250497, 0.4632847344, 1.458010437", \
                            "0.02666449889, 0.03082322399, 0.04176934617, 0.07071735997, 0.1600238481, 0.463283983, 1.458010217", \
                            "0.0266730094, 0.03083347446, 0.04176595961, 0.07072056588, 0.1600269301, 0.4632842684, 1.458010089", \
                            "0.02667427905, 0.03083065006, 0.04178290739, 0.07072293615, 0.1600271242, 0.4632854755, 1.458010498", \
                            "0.02670229365, 0.03086316668, 0.041790825, 0.07074142363, 0.16003554, 0.4632854769, 1.458010389");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
                    values ("0.03749895705, 0.04076589147, 0.04879920093, 0.065730272, 0.1047625169, 0.2177584666, 0.6013140248", \
                            "0.0375029166, 0.04076533459, 0.04880242274, 0.06573070206, 0.1047649954, 0.2177571591, 0.6013144443", \
                            "0.03750330438, 0.04076492937, 0.04880115585, 0.06574004486, 0.1047616547, 0.2177570656, 0.6013144248", \
                            "0.03750643861, 0.04076758497, 0.04880227445, 0.06573168412, 0.104763816, 0.2177546134, 0.6013145511", \
                            "0.037508673, 0.04077092894, 0.04880600816, 0.06573639145, 0.1047668256, 0.2177588596, 0.6013143509", \
                            "0.03751475421, 0.04078450647, 0.04881366278, 0.0657472803, 0.1047658348, 0.2177578207, 0.6013145309", \
                            "0.03752098901, 0.04079358715, 0.04882519189, 0.0657485977, 0.1047708331, 0.2177589955, 0.6013144628");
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
}
