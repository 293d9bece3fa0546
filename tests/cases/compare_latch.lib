/* compare_latch.lib : latches with round figures for hand calculation, written for tests/compare.test */
library ("compare_latch") {
    time_unit : "1ns";
    cell ("case_latch") {
        cell_leakage_power : 300000.0;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin ("D") {
            capacitance : 0.002;
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.10, 0.20, 0.30", "0.12, -0.20, 0.32", "0.14, 0.24, 0.34");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.10, 0.20, 0.30", "0.12, 0.15, 0.32", "0.14, 0.24, 0.34");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.10, 0.20, 0.30", "0.12, 0.25, 0.32", "0.14, 0.24, 0.34");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.10, 0.20, 0.30", "0.12, -0.05, 0.32", "0.14, 0.24, 0.34");
                }
            }
        }
        pin ("GATE_N") {
            capacitance : 0.003;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.02, 0.02", "0.02, 0.02");
                }
                related_pin : "D";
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
                    values ("0.02, 0.02", "0.02, 0.02");
                }
                related_pin : "GATE_N";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.25, 0.27", "0.29, 0.31");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.3, 0.4", "0.5, 0.6");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.04, 0.06", "0.04, 0.06");
                }
                related_pin : "D";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.08, 0.12", "0.08, 0.12");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.35, 0.37", "0.39, 0.41");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.5, 0.6", "0.7, 0.8");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.04, 0.06", "0.04, 0.06");
                }
                related_pin : "GATE_N";
                rise_transition ("del_1_2_2") {
                    index_1 ("0.01, 0.09");
                    index_2 ("0.005, 0.015");
                    values ("0.08, 0.12", "0.08, 0.12");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
        }
    }
    cell ("case_latch_nohold") {
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.10, 0.20, 0.30", "0.12, -0.20, 0.32", "0.14, 0.24, 0.34");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.10, 0.20, 0.30", "0.12, 0.15, 0.32", "0.14, 0.24, 0.34");
                }
            }
        }
        pin ("GATE_N") {
            direction : "input";
        }
    }
    cell ("case_latch_nodata") {
        latch ("IQ","IQ_N") {
            enable : "!GATE_N";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE_N") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
