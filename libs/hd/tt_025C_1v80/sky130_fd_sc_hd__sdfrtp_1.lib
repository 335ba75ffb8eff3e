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
            rise_constraint ("constraint_8x8") {
                index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                values ("-0.0385, -0.0595, -0.0765, -0.099, -0.1235, -0.1355, -0.1415, -0.1435", \
                        "-0.0325, -0.053, -0.07, -0.092, -0.117, -0.1295, -0.136, -0.139", \
                        "-0.0295, -0.05, -0.0665, -0.088, -0.113, -0.126, -0.133, -0.1365", \
                        "-0.027, -0.047, -0.0635, -0.0845, -0.109, -0.1225, -0.1295, -0.1335", \
                        "-0.0265, -0.0465, -0.0625, -0.083, -0.1075, -0.121, -0.1285, -0.132", \
                        "-0.0335, -0.0535, -0.0695, -0.0895, -0.1135, -0.127, -0.1345, -0.139", \
                        "-0.0595, -0.0785, -0.0945, -0.115, -0.138, -0.1515, -0.159, -0.164", \
                        "-0.0915, -0.1105, -0.126, -0.147, -0.17, -0.183, -0.191, -0.196");
            }
            fall_constraint ("constraint_13x10") {
                index_1 ("0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.31625, 0.3775, 0.5, 0.625, 0.75, 1, 1.25, 1.5");
                index_2 ("0.01, 0.0253125, 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                values ("-0.0935, -0.0975, -0.1025, -0.1135, -0.138, -0.1895, -0.234, -0.273, -0.4035, -0.5115", \
                        "-0.0745, -0.0785, -0.0835, -0.0945, -0.1195, -0.173, -0.2195, -0.26, -0.3945, -0.5045", \
                        "-0.0585, -0.0625, -0.067, -0.0785, -0.1045, -0.1595, -0.207, -0.2485, -0.386, -0.4985", \
                        "-0.045, -0.049, -0.0535, -0.0655, -0.092, -0.1485, -0.196, -0.2385, -0.378, -0.492", \
                        "-0.0345, -0.038, -0.043, -0.055, -0.0815, -0.139, -0.1875, -0.23, -0.3715, -0.4865", \
                        "-0.026, -0.0295, -0.0345, -0.046, -0.0735, -0.131, -0.18, -0.2235, -0.3665, -0.482", \
                        "-0.019, -0.0225, -0.0275, -0.0395, -0.0665, -0.1245, -0.1745, -0.2185, -0.362, -0.478", \
                        "-0.008, -0.012, -0.0175, -0.0295, -0.0575, -0.1165, -0.1665, -0.211, -0.3565, -0.4725", \
                        "-0.0015, -0.0055, -0.0115, -0.0235, -0.0515, -0.111, -0.1615, -0.206, -0.353, -0.4695", \
                        "0.002, -0.002, -0.0075, -0.0205, -0.048, -0.1075, -0.1575, -0.202, -0.35, -0.468", \
                        "0.006, 0.002, -0.004, -0.0165, -0.0435, -0.1015, -0.152, -0.1965, -0.347, -0.4675", \
                        "0.009, 0.0045, -0.001, -0.013, -0.0395, -0.096, -0.1465, -0.191, -0.3455, -0.4695", \
                        "0.0125, 0.0085, 0.003, -0.0085, -0.0325, -0.0865, -0.1375, -0.184, -0.345, -0.4725");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_8x6") {
                index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                index_2 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                values ("0.0715, 0.111, 0.1385, 0.1745, 0.2095, 0.222", \
                        "0.061, 0.101, 0.129, 0.164, 0.199, 0.2115", \
                        "0.0565, 0.0955, 0.123, 0.157, 0.1915, 0.2035", \
                        "0.0525, 0.091, 0.1165, 0.1495, 0.183, 0.1945", \
                        "0.052, 0.0895, 0.114, 0.1445, 0.176, 0.187", \
                        "0.0575, 0.0945, 0.1175, 0.146, 0.1755, 0.186", \
                        "0.079, 0.1145, 0.137, 0.164, 0.1915, 0.201", \
                        "0.108, 0.143, 0.1655, 0.191, 0.217, 0.226");
            }
            fall_constraint ("constraint_7x4") {
                index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                index_2 ("0.01, 0.5, 1, 1.5");
                values ("0.1725, 0.363, 0.51, 0.627", \
                        "0.1515, 0.3425, 0.49, 0.6075", \
                        "0.142, 0.3335, 0.4815, 0.5995", \
                        "0.131, 0.3225, 0.471, 0.591", \
                        "0.1195, 0.3115, 0.461, 0.5825", \
                        "0.118, 0.31, 0.4595, 0.5825", \
                        "0.1305, 0.322, 0.4715, 0.5945");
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
                values ("0.156982983, 0.1665048681, 0.1868468306, 0.2335971173, 0.3528512779, 0.6688947035, 1.512860576", \
                        "0.161540116, 0.1710632317, 0.1914039938, 0.2381565597, 0.3574079997, 0.6734528793, 1.517416434", \
                        "0.1717358314, 0.1812585239, 0.2016000082, 0.2483509426, 0.3676043679, 0.6836489339, 1.527614894", \
                        "0.1898309974, 0.1993529195, 0.2196940505, 0.2664479226, 0.3857011458, 0.7017469897, 1.545712548", \
                        "0.2134485081, 0.2229727184, 0.2433116164, 0.290064287, 0.4093199666, 0.7253702013, 1.569335455", \
                        "0.237780089, 0.247305728, 0.2676482758, 0.314395626, 0.4336506233, 0.749708437, 1.593678006", \
                        "0.244032116, 0.2535679892, 0.2739139943, 0.3206539729, 0.4399131294, 0.7559940257, 1.599977799");
            }
            cell_fall ("delay_7x7") {
                index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                values ("0.1676687825, 0.1759992825, 0.1911628898, 0.218958014, 0.2761370905, 0.4147496014, 0.7574552616", \
                        "0.1722976119, 0.180626697, 0.1957901773, 0.2235869206, 0.2807648927, 0.4193974132, 0.7625915953", \
                        "0.1829236757, 0.1912528953, 0.2064179949, 0.2342143844, 0.2913919693, 0.4300674969, 0.7743521521", \
                        "0.2005260806, 0.2088569579, 0.2240220381, 0.2518189355, 0.3089959311, 0.447749493, 0.7941893926", \
                        "0.2227008924, 0.2310286637, 0.2461989209, 0.2739957622, 0.331173575, 0.4700332081, 0.8203524746", \
                        "0.2433763698, 0.2517075644, 0.2668800212, 0.2946782538, 0.3518550118, 0.4908164722, 0.8472668794", \
                        "0.2401667394, 0.2484995101, 0.2636749491, 0.2914746717, 0.3486514383, 0.4876552395, 0.8511680682");
            }
            rise_transition ("delay_7x7") {
                index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                values ("0.01904246797, 0.02784771033, 0.04977280275, 0.1098285068, 0.2764262709, 0.725806504, 1.928354949", \
                        "0.01904242937, 0.0278393974, 0.04976553034, 0.1098283671, 0.2764262746, 0.7258063781, 1.928354944", \
                        "0.0190433075, 0.0278392417, 0.04976868755, 0.1098289939, 0.2764263789, 0.7258065098, 1.92835496", \
                        "0.0190452499, 0.02783982425, 0.04977608947, 0.1098300079, 0.2764266165, 0.7258065179, 1.92835493", \
                        "0.01905265494, 0.02783548496, 0.04977861297, 0.1098337075, 0.2764286514, 0.7258067408, 1.928355161", \
                        "0.01906991703, 0.02785637928, 0.04979034297, 0.1098383155, 0.2764278024, 0.7258065597, 1.928355189", \
                        "0.01912418644, 0.02792425376, 0.04983591421, 0.1098618382, 0.276433784, 0.7258074192, 1.928355726");
            }
            fall_transition ("delay_7x7") {
                index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                index_2 ("0.0005, 0.0013374, 0.0035773, 0.00956858, 0.0255941, 0.0684593, 0.183115");
                values ("0.01851198908, 0.0233167088, 0.03337286027, 0.05723323427, 0.119706579, 0.2957903393, 0.7790832008", \
                        "0.01851217639, 0.02331762506, 0.03337447577, 0.05723101743, 0.1197081453, 0.2957898018, 0.7790827443", \
                        "0.01851271113, 0.02331788717, 0.03337497764, 0.05723308664, 0.1197079715, 0.295787889, 0.7790815675", \
                        "0.01851354964, 0.02331863872, 0.03337415232, 0.05722961825, 0.1197082572, 0.2957859023, 0.7790798771", \
                        "0.01851690927, 0.02331526397, 0.03337168752, 0.05723522577, 0.1197074679, 0.295781817, 0.7790769078", \
                        "0.01852152421, 0.02332824249, 0.03337741463, 0.0572362764, 0.1197045561, 0.2957789586, 0.7790728998", \
                        "0.01853400826, 0.02334070041, 0.03339015781, 0.05724294635, 0.1197122552, 0.2957783744, 0.7790691433");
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
            rise_constraint ("constraint_6x6") {
                index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1.5");
                index_2 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                values ("-0.0925, -0.1225, -0.144, -0.1745, -0.209, -0.2265", \
                        "-0.0865, -0.1165, -0.1385, -0.1695, -0.205, -0.222", \
                        "-0.087, -0.1165, -0.139, -0.1705, -0.207, -0.225", \
                        "-0.0905, -0.12, -0.1425, -0.1755, -0.214, -0.2335", \
                        "-0.1015, -0.1315, -0.1545, -0.188, -0.2285, -0.2515", \
                        "-0.1675, -0.1975, -0.221, -0.2565, -0.2995, -0.325");
            }
            fall_constraint ("constraint_5x4") {
                index_1 ("0.01, 0.255, 0.3775, 0.5, 1.5");
                index_2 ("0.01, 0.5, 1, 1.5");
                values ("-0.162, -0.336, -0.477, -0.5965", \
                        "-0.1205, -0.301, -0.449, -0.5745", \
                        "-0.1045, -0.2885, -0.44, -0.568", \
                        "-0.0945, -0.28, -0.4335, -0.5635", \
                        "-0.077, -0.2625, -0.4315, -0.5725");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_6x5") {
                index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1.5");
                index_2 ("0.01, 0.255, 0.5, 1, 1.5");
                values ("0.1495, 0.206, 0.2445, 0.296, 0.3265", \
                        "0.1325, 0.189, 0.228, 0.2795, 0.3105", \
                        "0.1275, 0.1835, 0.222, 0.2735, 0.304", \
                        "0.1265, 0.182, 0.22, 0.27, 0.3", \
                        "0.134, 0.189, 0.227, 0.2765, 0.3055", \
                        "0.189, 0.244, 0.2825, 0.332, 0.361");
            }
            fall_constraint ("constraint_6x3") {
                index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                index_2 ("0.01, 0.5, 1.5");
                values ("0.273, 0.452, 0.743", \
                        "0.2435, 0.4225, 0.7145", \
                        "0.233, 0.412, 0.706", \
                        "0.2235, 0.4025, 0.6985", \
                        "0.223, 0.403, 0.701", \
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
            rise_constraint ("constraint_16x13") {
                index_1 ("0.01, 0.07125, 0.1325, 0.147813, 0.163125, 0.19375, 0.255, 0.31625, 0.3775, 0.5, 0.625, 0.75, 1, 1.25, 1.375, 1.5");
                index_2 ("0.01, 0.040625, 0.07125, 0.1325, 0.19375, 0.255, 0.31625, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
                values ("-0.0805, -0.0905, -0.1015, -0.1245, -0.1455, -0.159, -0.1645, -0.168, -0.172, -0.174, -0.1715, -0.166, -0.159", \
                        "-0.0735, -0.0835, -0.0945, -0.117, -0.133, -0.142, -0.147, -0.1505, -0.1545, -0.1565, -0.154, -0.149, -0.1415", \
                        "-0.0725, -0.0825, -0.0935, -0.1055, -0.1175, -0.1255, -0.131, -0.1345, -0.1385, -0.1405, -0.1385, -0.1335, -0.1265", \
                        "-0.0725, -0.083, -0.0915, -0.101, -0.1135, -0.122, -0.127, -0.1305, -0.1345, -0.137, -0.135, -0.13, -0.123", \
                        "-0.0685, -0.08, -0.087, -0.097, -0.11, -0.118, -0.1235, -0.127, -0.131, -0.1335, -0.1315, -0.1265, -0.1195", \
                        "-0.06, -0.0715, -0.0785, -0.0895, -0.103, -0.1115, -0.1165, -0.12, -0.1245, -0.127, -0.125, -0.1205, -0.1135", \
                        "-0.044, -0.0555, -0.0625, -0.077, -0.09, -0.099, -0.104, -0.108, -0.1125, -0.1155, -0.1135, -0.109, -0.1025", \
                        "-0.0305, -0.0425, -0.05, -0.0665, -0.08, -0.088, -0.094, -0.0975, -0.1025, -0.106, -0.104, -0.0995, -0.093", \
                        "-0.02, -0.0325, -0.041, -0.0585, -0.0715, -0.08, -0.0855, -0.0895, -0.0945, -0.098, -0.0965, -0.092, -0.085", \
                        "-0.0085, -0.02, -0.0305, -0.0485, -0.061, -0.069, -0.0745, -0.078, -0.0835, -0.0875, -0.086, -0.0815, -0.075", \
                        "-0.003, -0.0155, -0.026, -0.0435, -0.056, -0.0635, -0.0685, -0.073, -0.0775, -0.082, -0.0805, -0.076, -0.069", \
                        "-0.0015, -0.0135, -0.0245, -0.043, -0.0535, -0.061, -0.0665, -0.07, -0.075, -0.079, -0.0775, -0.073, -0.066", \
                        "0, -0.0135, -0.0245, -0.041, -0.051, -0.058, -0.064, -0.067, -0.072, -0.0755, -0.075, -0.07, -0.0635", \
                        "0.003, -0.011, -0.0225, -0.0365, -0.047, -0.0535, -0.0585, -0.0625, -0.067, -0.0705, -0.07, -0.0655, -0.059", \
                        "0.006, -0.0085, -0.0195, -0.0335, -0.0425, -0.05, -0.055, -0.0575, -0.0625, -0.0665, -0.0655, -0.061, -0.055", \
                        "0.01, -0.0045, -0.015, -0.029, -0.038, -0.0445, -0.0495, -0.053, -0.0575, -0.061, -0.06, -0.056, -0.049");
            }
        }
        timing () {
            related_pin : "CLK";
            timing_type : "setup_rising";
            rise_constraint ("constraint_9x9") {
                index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5");
                index_2 ("0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 1, 1.5");
                values ("0.216, 0.235, 0.2445, 0.2505, 0.256, 0.261, 0.2805, 0.354, 0.3975", \
                        "0.1955, 0.2145, 0.224, 0.23, 0.235, 0.24, 0.264, 0.337, 0.3795", \
                        "0.1865, 0.2055, 0.2145, 0.221, 0.226, 0.231, 0.257, 0.329, 0.371", \
                        "0.176, 0.195, 0.2045, 0.2105, 0.2155, 0.2275, 0.253, 0.3235, 0.3645", \
                        "0.1665, 0.1855, 0.1945, 0.2005, 0.2055, 0.233, 0.2575, 0.325, 0.365", \
                        "0.164, 0.183, 0.192, 0.198, 0.2125, 0.2435, 0.2675, 0.333, 0.3725", \
                        "0.1655, 0.185, 0.194, 0.206, 0.2255, 0.2565, 0.28, 0.3445, 0.383", \
                        "0.1705, 0.19, 0.1995, 0.221, 0.2405, 0.2715, 0.2945, 0.358, 0.3955", \
                        "0.178, 0.197, 0.2155, 0.237, 0.2565, 0.2875, 0.3105, 0.373, 0.41");
            }
            fall_constraint ("constraint_7x4") {
                index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
                index_2 ("0.01, 0.5, 1, 1.5");
                values ("0.2045, 0.3605, 0.4935, 0.6035", \
                        "0.1835, 0.34, 0.473, 0.5835", \
                        "0.174, 0.3305, 0.4645, 0.5755", \
                        "0.163, 0.32, 0.4545, 0.5665", \
                        "0.1515, 0.3095, 0.4455, 0.559", \
                        "0.15, 0.3085, 0.4455, 0.5595", \
                        "0.163, 0.321, 0.458, 0.5725");
            }
        }
    }
}
