/* compare_cells.lib : small cells with round figures for hand calculation */
library ("compare_cells") {
    time_unit : "1ns";
    cell ("case_nand2") {
        cell_leakage_power : 2.5;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.003;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.02, 0.02", "0.02, 0.02");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.03, 0.03", "0.03, 0.03");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                when : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                when : "!A";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.05, 0.07", "0.09, 0.11");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.04, 0.06", "0.04, 0.06");
                }
                related_pin : "A";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.08, 0.12", "0.08, 0.12");
                }
                timing_sense : "negative_unate";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.05, 0.07", "0.09, 0.11");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.2, 0.3", "0.3, 0.4");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.04, 0.06", "0.04, 0.06");
                }
                related_pin : "B";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                timing_sense : "negative_unate";
                when : "A";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                related_pin : "B";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
                timing_sense : "negative_unate";
                when : "!A";
            }
        }
    }
    cell ("case_narrow") {
        cell_leakage_power : 1.0;
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1 ("0.06, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("case_kit_a21oi") {
        pin ("A1") {
            direction : "input";
        }
        pin ("A2") {
            direction : "input";
        }
        pin ("B1") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.05, 0.07", "0.09, 0.11");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A1";
                timing_sense : "negative_unate";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.05, 0.07", "0.09, 0.11");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "A2";
                timing_sense : "negative_unate";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.05, 0.07", "0.09, 0.11");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                related_pin : "B1";
                timing_sense : "negative_unate";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.5, 0.7", "0.9, 1.1");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("1.0, 2.0", "3.0, 4.0");
                }
                related_pin : "B1";
                timing_sense : "positive_unate";
            }
        }
    }
}
