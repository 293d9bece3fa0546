/* latch_cell.lib : test case of tests/verilog.test and tests/datasheet.test, written for them */
library ("latch_case") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("t_sdlxtn_1") {
        leakage_power () {
            value : 198000.0;
            when : "!D&GATE_N&!Q";
        }
        leakage_power () {
            value : 426000.0;
            when : "D&GATE_N&Q";
        }
        area : 52.5504;
        cell_footprint : "t_sdlxtn";
        cell_leakage_power : 312000.0;
        dont_touch : true;
        dont_use : true;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pin ("D") {
            capacitance : 0.0019;
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1210, 0.0870, 0.0410", "0.1980, 0.1640, 0.1180", "0.3050, 0.2710, 0.2250");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1830, 0.1420, 0.0960", "0.2830, 0.2410, 0.1950", "0.4260, 0.3850, 0.3390");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.0610, -0.0340, 0.0120", "-0.1190, -0.0920, -0.0460", "-0.2110, -0.1840, -0.1380");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1020, -0.0710, -0.0250", "-0.1840, -0.1530, -0.1070", "-0.3010, -0.2700, -0.2240");
                }
            }
        }
        pin ("GATE_N") {
            capacitance : 0.0021;
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.4280, 0.6120, 1.2500");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.3120, 0.3540, 0.6810", "0.3610, 0.4120, 0.7330", "0.4480, 0.4990, 0.8250");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.2710, 0.3050, 0.5230", "0.3160, 0.3560, 0.5740", "0.3970, 0.4380, 0.6550");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.0310, 0.0880, 0.7020", "0.0350, 0.0910, 0.7050", "0.0420, 0.0960, 0.7090");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.0220, 0.0540, 0.3930", "0.0260, 0.0570, 0.3960", "0.0330, 0.0620, 0.4010");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.3350, 0.3770, 0.7040", "0.3920, 0.4470, 0.7630", "0.4870, 0.5330, 0.8620");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.2930, 0.3270, 0.5450", "0.3480, 0.3890, 0.6060", "0.4390, 0.4810, 0.6980");
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.0310, 0.0890, 0.7030", "0.0360, 0.0920, 0.7060", "0.0430, 0.0970, 0.7100");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.0230, 0.0550, 0.3940", "0.0270, 0.0580, 0.3970", "0.0340, 0.0630, 0.4020");
                }
            }
        }
    }
    cell ("t_sdlxtn_sides") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                when : "!Q";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.1, 0.1", "0.1, 0.1500, 0.1", "0.1, 0.1, 0.1");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.2, 0.2, 0.2", "0.2, 0.2700, 0.2", "0.2, 0.2, 0.2");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                when : "Q";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.1, 0.1", "0.1, 0.1700, 0.1", "0.1, 0.1, 0.1");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.2, 0.2, 0.2", "0.2, 0.2500, 0.2", "0.2, 0.2, 0.2");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                when : "!Q";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1, -0.1, -0.1", "-0.1, -0.0800, -0.1", "-0.1, -0.1, -0.1");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1, -0.1, -0.1", "-0.1, -0.1100, -0.1", "-0.1, -0.1, -0.1");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                when : "Q";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1, -0.1, -0.1", "-0.1, -0.0900, -0.1", "-0.1, -0.1, -0.1");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.1, -0.1, -0.1", "-0.1, -0.1300, -0.1", "-0.1, -0.1, -0.1");
                }
            }
        }
        pin ("GATE_N") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                when : "!D";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.4, 0.6000, 1.2");
                }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                when : "D";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.4, 0.6400, 1.2");
                }
            }
        }
    }
    cell ("t_sdlxtn_nohold") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.2, 0.2, 0.2", "0.2, 0.2, 0.2", "0.2, 0.2, 0.2");
                }
            }
        }
        pin ("GATE_N") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.4, 0.6, 1.2");
                }
            }
        }
    }
    cell ("t_sdlxtn_garbled") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.1, 0.1", "0.1, O.1, 0.1", "0.1, 0.1, 0.1");
                }
            }
        }
    }
}
