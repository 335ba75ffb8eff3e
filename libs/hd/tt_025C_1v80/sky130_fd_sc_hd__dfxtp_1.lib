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
