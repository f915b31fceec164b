/* A made-up ke12_dff_1 view for the slow-clock bench's tests, written here: its setup tables
   have round values, so that OpenSTA's extrapolation past the last clock index can be worked
   by hand. CLK's max_transition is not a number. */
library ("ke12__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    lu_table_template ("constraint_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.01, 0.1, 0.5");
    }
    cell ("ke12_dff_1") {
        area : 10.0;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            max_transition : "fast";
            capacitance : 0.0027;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_1") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.050, 0.080, 0.160", \
                            "0.040, 0.060, 0.130", \
                            "0.020, 0.030, 0.100");
                }
                fall_constraint ("constraint_1") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.01, 0.1, 0.5");
                    values ("0.070, 0.100, 0.230", \
                            "0.050, 0.070, 0.200", \
                            "0.000, 0.010, 0.130");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("0.1"); }
                cell_fall (scalar) { values ("0.1"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQN";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("0.1"); }
                cell_fall (scalar) { values ("0.1"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
}
