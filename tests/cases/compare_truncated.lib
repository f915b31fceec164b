library ("made_up") {
    cell ("made_up_inv_1") {
        area : 5.63;
        pin ("A") {
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.1");
                    values ("0.002, 0.004");
       