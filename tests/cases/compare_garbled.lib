/* compare_garbled.lib : a timing group whose attribute lost its ';' */
library ("opshift_hd__tt_025C_1v80") {
    time_unit : "1ns";
    cell ("opshift_hd__nand2_1") {
        area : 3.7536;
        cell_leakage_power : 1.45;
        pin ("A") {
            capacitance : 0.0025;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A"
                timing_sense : "negative_unate";
            }
        }
    }
}
