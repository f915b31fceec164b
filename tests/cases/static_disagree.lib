library ("static_disagree") {
    leakage_power_unit : "1nW";
    cell ("ke12_pnor8en_1") {
        leakage_power () {
            when : "A0&EN";
            value : 135249.0;
        }
        leakage_power () {
            when : "EN&!A1";
            value : 2.5;
        }
    }
}
