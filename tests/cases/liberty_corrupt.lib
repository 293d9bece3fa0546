/* liberty_corrupt.lib : a cell group that never closes */
library ("corrupt") {
    time_unit : "1ns";
    cell ("broken") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
}
