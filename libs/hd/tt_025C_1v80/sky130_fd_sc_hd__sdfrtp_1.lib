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
