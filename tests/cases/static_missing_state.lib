library ("static_missing_state") {
    leakage_power_unit : "1nW";
    cell ("ke12_pnor8en_1") {
        leakage_power () {
            when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!EN";
            value : 0.03;
        }
        leakage_power () {
            when : "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!EN";
            value : 0.03;
        }
        leakage_power () {
            when : "!A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&EN";
            value : 135180.0;
        }
    }
}
