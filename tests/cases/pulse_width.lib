library ("cases") {
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.4642298000, 4.1666666000,  8.333333300");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3258046000, 4.1666666000,  8.333333300");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2675029000, 1.3071269000, 1.9868552000");
                }
                timing_type : "setup_rising";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
    }
}
