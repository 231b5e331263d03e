/* Imitation of a Liberty header; every number is made up. */
library (imitation) {
    delay_model : "table_lookup";
    time_unit : "1ns";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("imitation__inv_1") {
    }
}
