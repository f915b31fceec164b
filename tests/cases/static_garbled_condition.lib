library ("static_garbled_condition") {
    leakage_power_unit : "1nW";
    cell ("ke12_pnor8en_1") {
        leakage_power () {
            when : "A0&&EN";
            value : 135249.0;
        }
    }
}
