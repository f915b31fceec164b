library ("libdiff_pair") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    cell ("made_up_inv_1") {
        area : 5.63;
        cell_leakage_power : 0.309;
        leakage_power () {
            when : "!A";
            value : 0.0035;
        }
        leakage_power () {
            when : "A";
            value : 0.614;
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00338;
            rise_capacitance : 0.00337;
            fall_capacitance : 0.00339;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.18;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0179, 0.667", \
                            "0.105, 1.26");
                }
                rise_transition ("del_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0133, 0.980", \
                            "0.177, 1.095");
                }
                cell_fall ("del_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0170, 0.582", \
                            "0.0583, 1.149");
                }
                fall_transition ("del_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0104, 0.762", \
                            "0.157, 0.894");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0099, 0.0106", \
                            "0.0230, 0.0128");
                }
                fall_power ("power_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("-0.00148, -0.000746", \
                            "0.00944, -0.000620");
                }
            }
        }
    }

    cell ("made_up_dff_1") {
        area : 35.66;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        leakage_power () {
            when : "!CLK&!D";
            value : 1.164;
        }
        leakage_power () {
            when : "CLK&D";
            value : 1.359;
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.00267;
            clock : "true";
            min_pulse_width_high : 0.1677;
            min_pulse_width_low : 0.2069;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 1.5");
                    values ("0.0197, 0.0234");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 1.5");
                    values ("0.0303, 0.0359");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00217;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.0499, 0.158", \
                            "0.0611, 0.171");
                }
                fall_constraint ("constraint_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.0686, 0.233", \
                            "0.0772, 0.245");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.0393, -0.141", \
                            "-0.0288, -0.129");
                }
                fall_constraint ("constraint_1") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.0407, -0.196", \
                            "-0.0312, -0.183");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.12;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.12");
                    values ("0.260, 1.072", \
                            "0.352, 1.181");
                }
                cell_fall ("del_2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.12");
                    values ("0.305, 0.755", \
                            "0.398, 0.861");
                }
            }
        }
    }
}
