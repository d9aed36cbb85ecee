library ("senses") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);

    lu_table_template ("constraint_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0019;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.06, 0.03", \
                            "0.12, 0.10");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.14, 0.10", \
                            "0.20, 0.18");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.04, -0.07", \
                            "0.02, -0.01");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.09, -0.12", \
                            "-0.03, -0.05");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            capacitance : 0.0035;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.31, -0.35", \
                            "-0.25, -0.27");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.52, 0.49", \
                            "0.58, 0.56");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
