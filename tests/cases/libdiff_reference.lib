library ("libdiff_reference") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    cell ("made_up_inv_1") {
        area : 5.63;
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0101, 0.0106", \
                            "0.0230, 0.0129");
                }
            }
        }
    }
}
