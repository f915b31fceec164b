library ("ke12__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("constraint_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.01, 0.1, 0.5");
    }
    cell ("ke12_dff_1") {
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.002669025000;
            rise_capacitance : 0.002671740000;
            fall_capacitance : 0.002666310000;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002166500000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_1") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.047, 0.078, 0.152", \
                            "0.031, 0.13, 0.127", \
                            "0.009, 0.043, 0.101");
                }
                fall_constraint ("constraint_1") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.063, 0.099, 0.227", \
                            "0.048, 0.13, 0.196", \
                            "0.021, 0.061, 0.167");
                }
            }
        }
    }
}
