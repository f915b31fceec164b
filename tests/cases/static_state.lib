library ("static_state") {
    leakage_power_unit : "1nW";
    cell ("ke12_inv_1") {
        leakage_power () {
            when : "A";
            value : 1.5;
        }
    }
    cell ("ke12_pnor8en_1") {
        cell_leakage_power : 900.0;
        leakage_power () {
            when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!EN";
            value : 0.03;
        }
        leakage_power () {
            when : "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&EN";
            value : 2.5;
        }
        leakage_power () {
            when : "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&EN";
            value : 135249.0;
        }
        leakage_power () {
            /* the same state again, written another way */
            when : "EN & A0 & !(A1 | A2 | A3 | A4 | A5 | A6 | A7)";
            value : "135249.0";
        }
        leakage_power () {
            when : "!A0&A1&!A2&!A3&!A4&!A5&!A6&!A7&EN";
            value : 135180.0;
        }
        leakage_power () {
            value : 67850.0;
        }
    }
}
