library ("static_microwatt") {
    leakage_power_unit : "1uW";
    cell ("ke12_pnor8en_1") {
        leakage_power () {
            when : "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&EN";
            value : 135.249;
        }
    }
}
