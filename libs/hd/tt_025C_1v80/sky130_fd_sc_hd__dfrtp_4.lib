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
