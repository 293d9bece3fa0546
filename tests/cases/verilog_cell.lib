/* verilog_cell.lib : test case of tests/verilog.test, written for it */
library ("verilog_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("t_nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", "0.02, 0.0456, 0.04", "0.03, 0.04, 0.05");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", "0.02, 0.0321, 0.04", "0.03, 0.04, 0.05");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", "0.02, 0.0500, 0.04", "0.03, 0.04, 0.05");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", "0.02, 0.0300, 0.04", "0.03, 0.04, 0.05");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "!A";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", "0.02, 0.0400, 0.04", "0.03, 0.04, 0.05");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", "0.02, 0.0350, 0.04", "0.03, 0.04, 0.05");
                }
            }
        }
    }
    cell ("t_broken_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", "0.02, 0.0300, 0.04", "0.03, 0.04, 0.05");
                }
            }
        }
    }
}
