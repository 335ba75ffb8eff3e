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
