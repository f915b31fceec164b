library ("made_up_chain") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("made_up_inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.002;
            fall_capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.030, 0.050", \
                            "0.050, 0.090");
                }
                rise_transition ("del_1") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.040, 0.080", \
                            "0.060, 0.120");
                }
                cell_fall ("del_1") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.020, 0.040", \
                            "0.040, 0.080");
                }
                fall_transition ("del_1") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.030, 0.070", \
                            "0.050, 0.110");
                }
            }
        }
    }
}
