library ("made_up_tables") {
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("skewed_inv") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.6");
                    index_2("0.001, 0.01");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
    cell ("template_flop") {
        area : 2.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
