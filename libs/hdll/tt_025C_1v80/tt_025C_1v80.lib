/* slipwindow_hdll_tt_025C_1v80: written by 'slipwindow run --scope full' at commit 2ed2a5b7eaad */
/* from the project's own ngspice runs; no table is taken from the kit's Liberty */
library ("slipwindow_hdll_tt_025C_1v80") {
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
    slew_derate_from_library : 0.75;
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    lu_table_template ("constraint_9x5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5");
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
    lu_table_template ("delay_10x8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hdll__dfrtp_4") {
        area : 31.28;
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
            capacitance : 0.001425514051;
            rise_capacitance : 0.001425780417;
            fall_capacitance : 0.001425247686;
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.001145977509;
            rise_capacitance : 0.001144770835;
            fall_capacitance : 0.001147184183;
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_9x9") {
                    index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("-0.022, -0.0375, -0.05, -0.0665, -0.078, -0.086, -0.096, -0.101, -0.101", \
                            "-0.0155, -0.0315, -0.043, -0.0595, -0.0705, -0.078, -0.0885, -0.093, -0.0935", \
                            "-0.0115, -0.027, -0.039, -0.0545, -0.065, -0.0725, -0.0825, -0.0875, -0.0875", \
                            "-0.007, -0.0225, -0.034, -0.049, -0.0595, -0.067, -0.0765, -0.081, -0.081", \
                            "-0.003, -0.018, -0.0295, -0.044, -0.0545, -0.0615, -0.071, -0.0755, -0.076", \
                            "-0.002, -0.0165, -0.0275, -0.0425, -0.0525, -0.0595, -0.069, -0.074, -0.0745", \
                            "-0.006, -0.0205, -0.031, -0.046, -0.0555, -0.063, -0.0725, -0.077, -0.078", \
                            "-0.013, -0.0265, -0.0375, -0.052, -0.062, -0.069, -0.0785, -0.0835, -0.0845", \
                            "-0.031, -0.045, -0.055, -0.07, -0.0795, -0.087, -0.096, -0.101, -0.1025");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_9x8") {
                    index_1 ("0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
                    values ("0.0455, 0.061, 0.0745, 0.095, 0.122, 0.139, 0.1495, 0.16", \
                            "0.0375, 0.053, 0.067, 0.0875, 0.114, 0.1305, 0.1415, 0.1515", \
                            "0.0335, 0.049, 0.0625, 0.082, 0.1075, 0.1235, 0.134, 0.144", \
                            "0.03, 0.0455, 0.058, 0.076, 0.1, 0.115, 0.1245, 0.1335", \
                            "0.0265, 0.042, 0.054, 0.0715, 0.094, 0.108, 0.1165, 0.124", \
                            "0.0255, 0.0405, 0.0525, 0.07, 0.0915, 0.105, 0.1135, 0.1195", \
                            "0.0295, 0.044, 0.056, 0.073, 0.094, 0.107, 0.115, 0.1205", \
                            "0.036, 0.0505, 0.062, 0.079, 0.0995, 0.112, 0.1195, 0.124", \
                            "0.054, 0.0685, 0.0795, 0.0955, 0.1155, 0.127, 0.134, 0.134");
                }
                fall_constraint ("constraint_9x5") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    index_2 ("0.01, 0.255, 0.5, 1, 1.5");
                    values ("0.097, 0.1845, 0.268, 0.406, 0.5195", \
                            "0.0805, 0.168, 0.252, 0.3895, 0.5025", \
                            "0.0695, 0.1575, 0.241, 0.3775, 0.491", \
                            "0.055, 0.1425, 0.2255, 0.362, 0.476", \
                            "0.0445, 0.132, 0.2145, 0.351, 0.465", \
                            "0.037, 0.1245, 0.206, 0.3425, 0.4565", \
                            "0.0265, 0.114, 0.1945, 0.3305, 0.4445", \
                            "0.02, 0.108, 0.188, 0.323, 0.437", \
                            "0.016, 0.1045, 0.1835, 0.318, 0.4315");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.376978;
            max_transition : 1.500305;
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "rising_edge";
                when : "(D&RESET_B)";
                sdf_cond : "D==1'b1&&RESETB==1'b1";
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values ("0.2469248482, 0.2532061952, 0.2678405549, 0.2985960698, 0.3655204634, 0.5380861112, 1.044597832", \
                            "0.2504039373, 0.2566857728, 0.2713199182, 0.3020744867, 0.3690009414, 0.5415662944, 1.048077249", \
                            "0.258409545, 0.2646921098, 0.2793255008, 0.3100812684, 0.3770060175, 0.5495717763, 1.056082281", \
                            "0.275651375, 0.2819344574, 0.296565742, 0.3273239071, 0.3942489912, 0.5668142787, 1.073325198", \
                            "0.3023185545, 0.3086004348, 0.3232345425, 0.3539919154, 0.4209174651, 0.5934827569, 1.099993898", \
                            "0.3350150714, 0.341300751, 0.3559348696, 0.3866933042, 0.4536181921, 0.6261839377, 1.132697167", \
                            "0.3625968374, 0.3688810904, 0.3835191398, 0.414278021, 0.4812070354, 0.6537699392, 1.16028738");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values ("0.03700904792, 0.04259713522, 0.05653186109, 0.09085118234, 0.1867806324, 0.4882498185, 1.425313128", \
                            "0.03701454389, 0.04259606464, 0.05653183435, 0.09085625561, 0.1867811346, 0.4882497169, 1.425312393", \
                            "0.03700999667, 0.04259418984, 0.0565124073, 0.09085363073, 0.1867840038, 0.4882496095, 1.425313267", \
                            "0.03701179373, 0.04260351757, 0.05653189528, 0.09086132779, 0.1867814168, 0.4882490365, 1.425313258", \
                            "0.03702723417, 0.04260164585, 0.05653547763, 0.09086142915, 0.1867859398, 0.4882481279, 1.425313192", \
                            "0.03702195585, 0.04260836551, 0.05654208651, 0.09085645018, 0.1867789525, 0.4882520746, 1.425313325", \
                            "0.03704259176, 0.04262470523, 0.05655664943, 0.09088019345, 0.1867925635, 0.4882501692, 1.425312631");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "rising_edge";
                when : "(!D&RESET_B)";
                sdf_cond : "D==1'b0&&RESETB==1'b1";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values ("0.3270253671, 0.3332635083, 0.3474735327, 0.3750233777, 0.4243332126, 0.5181824432, 0.7348126557", \
                            "0.3304654622, 0.3367034602, 0.350912969, 0.3784628393, 0.4277712506, 0.5216210994, 0.7382521375", \
                            "0.33849985, 0.344737143, 0.3589473307, 0.3864963614, 0.4358054614, 0.5296535496, 0.7462833924", \
                            "0.3557398521, 0.3619782728, 0.3761879621, 0.4037389336, 0.4530470178, 0.5468902824, 0.7635158739", \
                            "0.3813064973, 0.3875452683, 0.4017564694, 0.4293071024, 0.4786147171, 0.5724530072, 0.7890748716", \
                            "0.4120749362, 0.4183126591, 0.4325280513, 0.4600770479, 0.5093829768, 0.6032184829, 0.8198323088", \
                            "0.4354371479, 0.4416754845, 0.4558918227, 0.48344668, 0.532753725, 0.6265836504, 0.8431898345");
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.124956, 0.376978");
                    values ("0.05323243683, 0.05769191568, 0.06773254034, 0.08744594936, 0.1292421428, 0.2373300706, 0.5672178147", \
                            "0.05323310398, 0.05769551891, 0.06773776567, 0.08744653131, 0.1292416727, 0.2373297949, 0.5672182943", \
                            "0.05323379646, 0.05769602543, 0.06773377218, 0.08744694963, 0.1292381901, 0.2373210973, 0.5672175954", \
                            "0.05323457682, 0.0576993878, 0.06773783663, 0.0874471136, 0.1292422696, 0.2373300911, 0.5672181148", \
                            "0.05323792309, 0.05769893955, 0.06774049201, 0.08744846957, 0.1292433057, 0.23732965, 0.5672183067", \
                            "0.05324446143, 0.05770993344, 0.06774935441, 0.08745476805, 0.1292445434, 0.2373311372, 0.5672192347", \
                            "0.05325423544, 0.05771534414, 0.06775714844, 0.08746412559, 0.1292480212, 0.2373236961, 0.5672186833");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                when : "(!CLK&!D)";
                sdf_cond : "CLK==1'b0&&D==1'b0";
                cell_fall ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.2352896617, 0.2418016137, 0.2567358919, 0.2856913982, 0.3360765022, 0.3806519618, 0.4179217116, 0.6229922529", \
                            "0.2397499739, 0.2462617049, 0.2612014444, 0.2901638421, 0.3405545122, 0.3851324045, 0.4224028285, 0.6274739492", \
                            "0.2504063617, 0.2569158492, 0.2718547874, 0.3008166376, 0.3512113778, 0.3957916917, 0.4330639543, 0.6381377114", \
                            "0.2754413934, 0.281950178, 0.2968806559, 0.3258347113, 0.3762234922, 0.4208046983, 0.4580775141, 0.6631529133", \
                            "0.3340621697, 0.3405683414, 0.3554965791, 0.3844367716, 0.4347879663, 0.4793597353, 0.5166322035, 0.7217178281", \
                            "0.4022837073, 0.4087866797, 0.4237055655, 0.4526153741, 0.5029136097, 0.5474720775, 0.5847455464, 0.7898513569", \
                            "0.4707877898, 0.4772806516, 0.4921679931, 0.5210240791, 0.571263791, 0.6158078414, 0.6530826357, 0.8582131715", \
                            "0.5493792407, 0.5558842826, 0.5707650961, 0.5996000089, 0.6498149389, 0.6943290838, 0.7315954813, 0.9367309635", \
                            "0.6234028884, 0.6303308014, 0.6460915509, 0.676050326, 0.7268335037, 0.771310207, 0.8085374225, 1.013591585", \
                            "0.7566231728, 0.7642809233, 0.7818220599, 0.8151975785, 0.870046379, 0.9149932594, 0.9522640916, 1.157037011");
                }
                fall_transition ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.05543759297, 0.06030438064, 0.07108043269, 0.09254213964, 0.1232155841, 0.1629541889, 0.2102860062, 0.5460148848", \
                            "0.05543541678, 0.06030027209, 0.07107638681, 0.09253855017, 0.1232152537, 0.1629545852, 0.2102852183, 0.5460146388", \
                            "0.05543916712, 0.06030146223, 0.07108334419, 0.09254585708, 0.1232146571, 0.1629513107, 0.2102806885, 0.5460147254", \
                            "0.05542888609, 0.06030340925, 0.07108352707, 0.0925464474, 0.1232232862, 0.1629603751, 0.2102850405, 0.5460143895", \
                            "0.05542323622, 0.0602935022, 0.07107522233, 0.09254466747, 0.1232658232, 0.1629917174, 0.2103033152, 0.5460151565", \
                            "0.05539651966, 0.06026281202, 0.07104013519, 0.09254289325, 0.1233210203, 0.1630435436, 0.210328923, 0.5460147348", \
                            "0.05533845294, 0.06020939533, 0.07101344404, 0.09258636188, 0.1234001262, 0.1630889004, 0.2103480031, 0.5460139195", \
                            "0.05708355334, 0.06172373057, 0.07210208528, 0.09332811641, 0.1237739975, 0.1632482235, 0.2104268476, 0.5460211545", \
                            "0.06337654157, 0.06797074094, 0.07804459119, 0.09790198547, 0.1257380588, 0.1639454282, 0.2107579708, 0.5460542662", \
                            "0.07538932129, 0.08028995177, 0.09120790701, 0.1124196522, 0.1354601088, 0.168489362, 0.2132765363, 0.5463457849");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                when : "(!CLK&D)";
                sdf_cond : "CLK==1'b0&&D==1'b1";
                cell_fall ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.2352824357, 0.2417933402, 0.2567280327, 0.2856838402, 0.336069883, 0.3806447835, 0.4179148098, 0.6229881323", \
                            "0.2397469921, 0.2462595076, 0.2611967937, 0.2901598077, 0.3405532995, 0.3851298056, 0.4224010371, 0.6274751058", \
                            "0.2504092149, 0.2569196828, 0.2718550319, 0.3008183127, 0.3512149693, 0.3957958563, 0.433068209, 0.6381434957", \
                            "0.2754392499, 0.2819479454, 0.2968782419, 0.3258320741, 0.376219484, 0.4208008137, 0.4580753453, 0.6631531947", \
                            "0.3340573117, 0.3405635221, 0.3554900772, 0.3844303964, 0.4347847676, 0.4793538179, 0.5166266554, 0.7217143557", \
                            "0.4022803877, 0.4087835426, 0.4236990566, 0.4526101865, 0.5029110154, 0.5474669791, 0.5847399693, 0.789847831", \
                            "0.4707851845, 0.4772796494, 0.4921641071, 0.5210211117, 0.5712603815, 0.6158030092, 0.6530774022, 0.8582096271", \
                            "0.5493770336, 0.5558819517, 0.5707619927, 0.5995963756, 0.649809842, 0.6943243683, 0.7315904027, 0.9367277024", \
                            "0.6234007083, 0.6303288121, 0.6460887707, 0.6760464802, 0.7268272515, 0.7713044606, 0.808533208, 1.013588597", \
                            "0.7566228697, 0.7642790275, 0.7818192344, 0.8151928541, 0.8700419173, 0.9149889973, 0.9522605699, 1.157035011");
                }
                fall_transition ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.05542679947, 0.06029681151, 0.07107725534, 0.09253860284, 0.123213087, 0.1629513696, 0.2102808054, 0.546013924", \
                            "0.0554388538, 0.06030432981, 0.07107717215, 0.09253796854, 0.1232134992, 0.1629560555, 0.2102808245, 0.5460150661", \
                            "0.05543859042, 0.06030189903, 0.071077252, 0.09253967709, 0.1232153573, 0.1629552688, 0.2102805541, 0.5460137306", \
                            "0.05542592041, 0.0603036102, 0.07107207359, 0.09254180721, 0.1232118301, 0.1629465385, 0.2102825189, 0.5460131476", \
                            "0.05541312026, 0.06029074867, 0.07106747111, 0.09253872575, 0.123261365, 0.1629948464, 0.210299127, 0.5460137901", \
                            "0.0553958887, 0.06026478228, 0.07103594491, 0.09254049363, 0.1233267229, 0.1630455469, 0.2103244636, 0.5460141927", \
                            "0.05534059807, 0.06021378086, 0.07101242107, 0.09258133353, 0.1234022077, 0.1630924452, 0.2103453022, 0.5460150474", \
                            "0.05708802256, 0.06172245913, 0.07210067869, 0.09332527006, 0.1237698, 0.1632422731, 0.2104225663, 0.5460197457", \
                            "0.06337405375, 0.06797210956, 0.07804303464, 0.0978941083, 0.1257300859, 0.1639408326, 0.2107596577, 0.5460549317", \
                            "0.07539596548, 0.08029746987, 0.09120563011, 0.1124128432, 0.1354592933, 0.1684884821, 0.2132662417, 0.5463484465");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                when : "(CLK&!D)";
                sdf_cond : "CLK==1'b1&&D==1'b0";
                cell_fall ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.2372733195, 0.2437595774, 0.2586562023, 0.2871054331, 0.3281715204, 0.3704875902, 0.4074184535, 0.61268123", \
                            "0.2417826812, 0.2482642042, 0.2631867186, 0.2915042005, 0.3324111013, 0.3746982636, 0.4116232457, 0.6168855005", \
                            "0.2525111116, 0.258986966, 0.2739475121, 0.3020531964, 0.342729967, 0.3849759675, 0.421888044, 0.6271535713", \
                            "0.2777827783, 0.284266991, 0.2994143653, 0.3265518253, 0.3664768264, 0.4085795898, 0.4454602839, 0.6507264194", \
                            "0.3372332088, 0.3439875912, 0.3590110927, 0.3826266181, 0.4209487068, 0.4627085957, 0.4995086908, 0.7047957376", \
                            "0.4073611058, 0.4133263849, 0.4253088621, 0.4461435434, 0.4833120385, 0.5247934503, 0.5615321574, 0.7668686888", \
                            "0.4736137456, 0.4783028311, 0.4886134479, 0.5081525108, 0.5446611103, 0.5859720082, 0.6226773906, 0.8280697756", \
                            "0.5435744431, 0.5478929092, 0.5576003985, 0.5765528851, 0.6127094392, 0.6539187945, 0.6906053425, 0.8960442781", \
                            "0.606511639, 0.6109384697, 0.6208960185, 0.6402395943, 0.6767510726, 0.7180731693, 0.7547901205, 0.9602559176", \
                            "0.7170147321, 0.7216938407, 0.7322275737, 0.7525618087, 0.7902684769, 0.8323369383, 0.8694190354, 1.075250636");
                }
                fall_transition ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.05735713524, 0.06222497846, 0.07216637941, 0.08311529075, 0.1060960276, 0.1529662632, 0.2048122061, 0.5454074429", \
                            "0.05738867161, 0.06229718669, 0.07202952775, 0.08275760523, 0.105750498, 0.1528153717, 0.2047231384, 0.5453982961", \
                            "0.05743332213, 0.06239972272, 0.07181798743, 0.08222459286, 0.1052749638, 0.1526234538, 0.2046121564, 0.5453842928", \
                            "0.05770250171, 0.06268894717, 0.07082862923, 0.08022438065, 0.1037121172, 0.1519600887, 0.2042202355, 0.5453372273", \
                            "0.0580797851, 0.06123138714, 0.06630564132, 0.07319282795, 0.1001349488, 0.1503824102, 0.2032778087, 0.5452202634", \
                            "0.0532001305, 0.05488858513, 0.05772338309, 0.06509277272, 0.09729852464, 0.1490276908, 0.202448303, 0.5451127879", \
                            "0.04235994218, 0.04377509398, 0.04802700914, 0.06024911828, 0.09548445858, 0.1481017531, 0.2018592883, 0.5450356467", \
                            "0.03371770451, 0.03659894932, 0.04322962655, 0.05775825336, 0.09442058984, 0.1475382097, 0.201501157, 0.5449886982", \
                            "0.03342543871, 0.03662720978, 0.0437737106, 0.05868134308, 0.0951934689, 0.148010919, 0.2017988172, 0.5450229869", \
                            "0.03523072893, 0.03865404425, 0.0462792907, 0.06175456057, 0.09835599355, 0.1508216544, 0.2041758015, 0.5456421596");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                when : "(CLK&D)";
                sdf_cond : "CLK==1'b1&&D==1'b1";
                cell_fall ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.2372734028, 0.24376008, 0.258656528, 0.2871054995, 0.3281712319, 0.370487175, 0.4074182908, 0.612681139", \
                            "0.241782526, 0.2482650987, 0.2631885981, 0.2915039696, 0.3324092192, 0.3746971324, 0.4116217456, 0.6168845809", \
                            "0.2525115179, 0.2589877376, 0.2739471793, 0.3020528234, 0.3427292447, 0.3849746575, 0.4218890972, 0.6271525882", \
                            "0.2777826328, 0.2842668306, 0.2994142157, 0.3265519898, 0.3664742935, 0.4085787218, 0.4454596144, 0.6507254174", \
                            "0.3372332256, 0.343987391, 0.3590127437, 0.3826261385, 0.420948064, 0.4627078141, 0.4995076852, 0.7047949811", \
                            "0.407361204, 0.4133221617, 0.4253077198, 0.4461429486, 0.4833114334, 0.5247925402, 0.5615317764, 0.7668680315", \
                            "0.473613584, 0.4783063862, 0.4886130099, 0.5081497433, 0.5446602431, 0.5859712935, 0.622676695, 0.8280686153", \
                            "0.5435737977, 0.5478914696, 0.5575992144, 0.5765546037, 0.6127079302, 0.6539171826, 0.6906041021, 0.8960429925", \
                            "0.6065105024, 0.6109369394, 0.6208990937, 0.6402382837, 0.676748372, 0.718071287, 0.7547887265, 0.960254377", \
                            "0.7170126355, 0.7216920137, 0.7322232071, 0.7525595231, 0.7902663166, 0.8323349059, 0.8694166462, 1.075248013");
                }
                fall_transition ("delay_10x8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
                    index_2 ("0.0005, 0.0015084, 0.0045508, 0.0137291, 0.0414191, 0.0831875, 0.124956, 0.376978");
                    values ("0.05735831214, 0.06222581667, 0.07216560925, 0.08311468502, 0.1060931092, 0.152962545, 0.2048133891, 0.5454079498", \
                            "0.05738919663, 0.06229451544, 0.07202898137, 0.0827564096, 0.1057382166, 0.1528154117, 0.2047222626, 0.5453982856", \
                            "0.05743239895, 0.06240034758, 0.07181808203, 0.08222369629, 0.1052739846, 0.1526181506, 0.2046120013, 0.5453835888", \
                            "0.05770236694, 0.06268952444, 0.07082905233, 0.08022297268, 0.1037085398, 0.1519585845, 0.2042191526, 0.5453372047", \
                            "0.05807964036, 0.06123378129, 0.06630633809, 0.07319213289, 0.1001359072, 0.1503824311, 0.2032785109, 0.5452201962", \
                            "0.05319945544, 0.05488737362, 0.057722117, 0.06509214656, 0.09729837642, 0.1490242233, 0.2024459059, 0.5451132398", \
                            "0.04235862619, 0.04376597997, 0.04802847903, 0.06024332232, 0.09548567212, 0.1481017511, 0.2018588333, 0.5450365587", \
                            "0.03371308518, 0.03659783926, 0.0432291986, 0.05776616264, 0.09441938441, 0.1475397482, 0.2015010552, 0.5449886932", \
                            "0.03342847697, 0.03662813327, 0.04377293754, 0.05868174457, 0.09519337224, 0.1480067081, 0.2017989662, 0.5450222208", \
                            "0.03522319434, 0.03865510326, 0.04627662287, 0.06175441955, 0.0983558738, 0.1508210821, 0.2041720615, 0.5456394378");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            clock : "false";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_transition : 1.5;
            capacitance : 0.002030805257;
            rise_capacitance : 0.002029125209;
            fall_capacitance : 0.002032485305;
        }
    }
}
