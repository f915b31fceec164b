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
