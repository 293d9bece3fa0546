/* liberty_novalue.lib : attributes with their values missing */
library ("novalue") {
    time_unit : "1ns";
    cell ("broken") {
        area : ;
        pin ("A") {
            direction : "input";
        }
    }
}
