/* Liberty header of the made-up kit nokit; every number is made up. */
library (nokit) {
    delay_model : "table_lookup";
    time_unit : "1ns";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("nokit__inv_1") {
    }
}
