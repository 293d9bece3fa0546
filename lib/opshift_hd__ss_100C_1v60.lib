/* opshift_hd__ss_100C_1v60.lib : written by char/characterise.tcl */
library ("opshift_hd__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666667", \
            "0.0000000000, 0.0192088333, 0.0384176667", \
            "0.0000000000, 0.0442774167, 0.0885548333", \
            "0.0000000000, 0.1020616667, 0.2041233333", \
            "0.0000000000, 0.2352591667, 0.4705183333", \
            "0.0000000000, 0.5422858333, 1.0845716667", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    cell ("opshift_hd__nand2_1") {
        leakage_power () {
            value : 0.0034191600;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0065542700;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0068413900;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0031498600;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "opshift_hd__nand2";
        cell_leakage_power : 0.0049911700;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0024795906;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024787187;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034171558, 0.0034172036, 0.0034201519, 0.0034201108, 0.0034206811, 0.0034203826, 0.0034204477");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0027544392, -0.0027544662, -0.0027517799, -0.0027435174, -0.0027289232, -0.0027036490, -0.0026683854");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024804625;
        }
        pin ("B") {
            capacitance : 0.0023939354;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0023737334;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0029207881, 0.0029239556, 0.0029283785, 0.0029293898, 0.0029303935, 0.0029298414, 0.0029305309");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0029314035, -0.0029325815, -0.0029334768, -0.0029323429, -0.0029323990, -0.0029318390, -0.0029320168");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024141375;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0000522657, 0.0000987405, 0.0001491731, 0.0001845425, 0.0002034395, 0.0002109900, 0.0002128939", \
                        "-0.0001005954, -0.0000266374, 0.0000695983, 0.0001460992, 0.0001864971, 0.0002042567, 0.0002114405", \
                        "-0.0003078266, -0.0002165486, -0.0000758505, 0.0000624186, 0.0001480494, 0.0001888894, 0.0002053875", \
                        "-0.0005012030, -0.0004264418, -0.0002781644, -0.0000835976, 0.0000716493, 0.0001553818, 0.0001919891", \
                        "-0.0005972826, -0.0005568286, -0.0004606328, -0.0002776564, -0.0000615649, 0.0000889050, 0.0001637453", \
                        "-0.0005138287, -0.0005128419, -0.0004929150, -0.0004105706, -0.0002282292, -0.0000227335, 0.0001102120", \
                        "-0.0000531017, -0.0001026701, -0.0001828856, -0.0002609812, -0.0002581934, -0.0001283616, 0.0000340780");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0063457069, 0.0064327864, 0.0065318401, 0.0066041265, 0.0066295538, 0.0065345431, 0.0061072833", \
                        "0.0061487513, 0.0062616084, 0.0064201091, 0.0065562283, 0.0066225208, 0.0065532288, 0.0061399293", \
                        "0.0059318976, 0.0060344267, 0.0062162734, 0.0064236164, 0.0065661535, 0.0065484163, 0.0061637857", \
                        "0.0057752795, 0.0058385206, 0.0059796890, 0.0062121450, 0.0064403402, 0.0065161728, 0.0062012639", \
                        "0.0057321786, 0.0057581158, 0.0058243114, 0.0059812105, 0.0062340967, 0.0064273468, 0.0062521491", \
                        "0.0058444154, 0.0058391798, 0.0058405082, 0.0058822059, 0.0060249207, 0.0062632869, 0.0062895865", \
                        "0.0063019592, 0.0062511828, 0.0061712392, 0.0060796281, 0.0060287671, 0.0061103987, 0.0062667935");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0001028561, 0.0001326109, 0.0001665731, 0.0001906944, 0.0002038721, 0.0002092520, 0.0002114108", \
                        "-0.0000124178, 0.0000382298, 0.0001068543, 0.0001616591, 0.0001906098, 0.0002037955, 0.0002090788", \
                        "-0.0001817402, -0.0001115710, -0.0000048697, 0.0000983417, 0.0001625449, 0.0001928990, 0.0002052644", \
                        "-0.0003594462, -0.0002942626, -0.0001727740, -0.0000184584, 0.0001023180, 0.0001660629, 0.0001950429", \
                        "-0.0004909434, -0.0004448702, -0.0003498376, -0.0001891332, -0.0000103137, 0.0001121389, 0.0001718483", \
                        "-0.0005361343, -0.0005118387, -0.0004570574, -0.0003457130, -0.0001681556, 0.0000118410, 0.0001252997", \
                        "-0.0003748761, -0.0003810989, -0.0003833704, -0.0003582452, -0.0002700846, -0.0001094144, 0.0000495057");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0083081897, 0.0083234606, 0.0083478379, 0.0083787470, 0.0084042062, 0.0083343271, 0.0079463282", \
                        "0.0081843024, 0.0082147026, 0.0082624737, 0.0083194580, 0.0083626910, 0.0083078625, 0.0079279160", \
                        "0.0080329452, 0.0080737519, 0.0081460753, 0.0082401119, 0.0083191586, 0.0082936241, 0.0079350110", \
                        "0.0078993249, 0.0079341437, 0.0080081320, 0.0081284659, 0.0082547894, 0.0082850484, 0.0079745271", \
                        "0.0078558251, 0.0078739833, 0.0079150323, 0.0080113060, 0.0081566064, 0.0082601643, 0.0080514238", \
                        "0.0079585618, 0.0079566599, 0.0079619570, 0.0079881483, 0.0080725379, 0.0082041149, 0.0081507746", \
                        "0.0083861266, 0.0083557077, 0.0082986235, 0.0082257230, 0.0081640558, 0.0081835744, 0.0082344825");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 2.4248100000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0355846000, 0.0431795000, 0.0626586000, 0.1131400000, 0.2453930000, 0.5932730000, 1.5091200000", \
                        "0.0396238000, 0.0473907000, 0.0671448000, 0.1178950000, 0.2502920000, 0.5982350000, 1.5141100000", \
                        "0.0502337000, 0.0580675000, 0.0780759000, 0.1291740000, 0.2618290000, 0.6099160000, 1.5258400000", \
                        "0.0712833000, 0.0819458000, 0.1044430000, 0.1557520000, 0.2887660000, 0.6369530000, 1.5530100000", \
                        "0.0997069000, 0.1164760000, 0.1515970000, 0.2175150000, 0.3514110000, 0.6998400000, 1.6156900000", \
                        "0.1326200000, 0.1595180000, 0.2153840000, 0.3186900000, 0.4954750000, 0.8455320000, 1.7612400000", \
                        "0.1560120000, 0.1992640000, 0.2890850000, 0.4539510000, 0.7310820000, 1.1825300000, 2.0981800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0396698000, 0.0486946000, 0.0714261000, 0.1297140000, 0.2818640000, 0.6817060000, 1.7341800000", \
                        "0.0448973000, 0.0540788000, 0.0771934000, 0.1359280000, 0.2883530000, 0.6883400000, 1.7408700000", \
                        "0.0586285000, 0.0676879000, 0.0909261000, 0.1501350000, 0.3030510000, 0.7033190000, 1.7559800000", \
                        "0.0910763000, 0.1014090000, 0.1242770000, 0.1835630000, 0.3370250000, 0.7377760000, 1.7907000000", \
                        "0.1463830000, 0.1636370000, 0.1985920000, 0.2625760000, 0.4160540000, 0.8173300000, 1.8706500000", \
                        "0.2360750000, 0.2654110000, 0.3245440000, 0.4287430000, 0.6003510000, 1.0015200000, 2.0551900000", \
                        "0.3813240000, 0.4301930000, 0.5297580000, 0.7060220000, 0.9860950000, 1.4285000000, 2.4818000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0288139000, 0.0385301000, 0.0640859000, 0.1313040000, 0.3082100000, 0.7740130000, 2.0004800000", \
                        "0.0288122000, 0.0385311000, 0.0640857000, 0.1313010000, 0.3082210000, 0.7740180000, 2.0004500000", \
                        "0.0298756000, 0.0388177000, 0.0640754000, 0.1313070000, 0.3082160000, 0.7740220000, 2.0004800000", \
                        "0.0425390000, 0.0503398000, 0.0699934000, 0.1316160000, 0.3082300000, 0.7740170000, 2.0005000000", \
                        "0.0677681000, 0.0785007000, 0.1019960000, 0.1525270000, 0.3098890000, 0.7740450000, 2.0004900000", \
                        "0.1154280000, 0.1312450000, 0.1644540000, 0.2291650000, 0.3610140000, 0.7766890000, 2.0005300000", \
                        "0.2009010000, 0.2262790000, 0.2776750000, 0.3720420000, 0.5416150000, 0.8868980000, 2.0024700000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0330691000, 0.0447610000, 0.0755571000, 0.1566580000, 0.3702000000, 0.9324800000, 2.4129700000", \
                        "0.0330720000, 0.0447550000, 0.0755636000, 0.1566640000, 0.3702060000, 0.9324800000, 2.4129700000", \
                        "0.0330717000, 0.0447699000, 0.0755693000, 0.1566640000, 0.3701950000, 0.9324840000, 2.4129900000", \
                        "0.0435621000, 0.0517751000, 0.0775805000, 0.1566730000, 0.3702100000, 0.9324710000, 2.4129600000", \
                        "0.0744358000, 0.0843758000, 0.1050790000, 0.1662590000, 0.3702110000, 0.9325010000, 2.4130100000", \
                        "0.1298510000, 0.1456250000, 0.1776420000, 0.2372820000, 0.3944000000, 0.9325180000, 2.4130500000", \
                        "0.2249640000, 0.2526380000, 0.3069180000, 0.4007970000, 0.5582770000, 0.9803400000, 2.4131200000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0419201000, 0.0493996000, 0.0687384000, 0.1191330000, 0.2513430000, 0.5992040000, 1.5150400000", \
                        "0.0468322000, 0.0544477000, 0.0740018000, 0.1245840000, 0.2569010000, 0.6048150000, 1.5206700000", \
                        "0.0571835000, 0.0649100000, 0.0847009000, 0.1355620000, 0.2681080000, 0.6161280000, 1.5320300000", \
                        "0.0771954000, 0.0863213000, 0.1076850000, 0.1589540000, 0.2918830000, 0.6401730000, 1.5562000000", \
                        "0.1090010000, 0.1220120000, 0.1506500000, 0.2109850000, 0.3457940000, 0.6947050000, 1.6111200000", \
                        "0.1506150000, 0.1720610000, 0.2173330000, 0.3033820000, 0.4660260000, 0.8195090000, 1.7369600000", \
                        "0.1873540000, 0.2245580000, 0.3014800000, 0.4415570000, 0.6780940000, 1.1005200000, 2.0254600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0515550000, 0.0603224000, 0.0828849000, 0.1412490000, 0.2936290000, 0.6937170000, 1.7463800000", \
                        "0.0572335000, 0.0660950000, 0.0888241000, 0.1473660000, 0.2998610000, 0.7000090000, 1.7526900000", \
                        "0.0712838000, 0.0802180000, 0.1031100000, 0.1619100000, 0.3146400000, 0.7149230000, 1.7676700000", \
                        "0.1053650000, 0.1141740000, 0.1370380000, 0.1959920000, 0.3490090000, 0.7495150000, 1.8023800000", \
                        "0.1720990000, 0.1856850000, 0.2152450000, 0.2756770000, 0.4287400000, 0.8294750000, 1.8825000000", \
                        "0.2816600000, 0.3045360000, 0.3540460000, 0.4481120000, 0.6137840000, 1.0143800000, 2.0674400000", \
                        "0.4597570000, 0.4980220000, 0.5814470000, 0.7400380000, 1.0062000000, 1.4421500000, 2.4947200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0288055000, 0.0385261000, 0.0640839000, 0.1312960000, 0.3082180000, 0.7740000000, 2.0004900000", \
                        "0.0288201000, 0.0385339000, 0.0640895000, 0.1313030000, 0.3082180000, 0.7739960000, 2.0004500000", \
                        "0.0290687000, 0.0385993000, 0.0640983000, 0.1313100000, 0.3082230000, 0.7740220000, 2.0004900000", \
                        "0.0359588000, 0.0443356000, 0.0671680000, 0.1315680000, 0.3082350000, 0.7740180000, 2.0004600000", \
                        "0.0537845000, 0.0633532000, 0.0865812000, 0.1438180000, 0.3098290000, 0.7740530000, 2.0005200000", \
                        "0.0924617000, 0.1047900000, 0.1325480000, 0.1941520000, 0.3416620000, 0.7772620000, 2.0005000000", \
                        "0.1707710000, 0.1883160000, 0.2265250000, 0.3035520000, 0.4634070000, 0.8481870000, 2.0045600000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0430587000, 0.0548195000, 0.0857419000, 0.1670640000, 0.3809600000, 0.9436700000, 2.4246500000", \
                        "0.0430634000, 0.0548155000, 0.0857439000, 0.1670730000, 0.3809690000, 0.9436740000, 2.4246400000", \
                        "0.0430603000, 0.0548260000, 0.0857503000, 0.1670680000, 0.3809700000, 0.9436820000, 2.4246600000", \
                        "0.0479950000, 0.0580087000, 0.0863695000, 0.1670810000, 0.3809800000, 0.9436850000, 2.4246400000", \
                        "0.0766205000, 0.0863520000, 0.1079360000, 0.1740560000, 0.3809990000, 0.9436940000, 2.4246400000", \
                        "0.1320480000, 0.1473110000, 0.1790320000, 0.2387900000, 0.4022290000, 0.9437480000, 2.4247000000", \
                        "0.2299400000, 0.2559110000, 0.3085600000, 0.4018860000, 0.5598980000, 0.9889800000, 2.4248100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("opshift_hd__nor2_1") {
        leakage_power () {
            value : 0.0104327000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0042690900;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0037909300;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0035096700;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "opshift_hd__nor2";
        cell_leakage_power : 0.0055005975;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0024791647;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024785481;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0018138492, 0.0018152712, 0.0018192277, 0.0018263810, 0.0018415743, 0.0018672445, 0.0019052681");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0011583563, -0.0011585564, -0.0011590801, -0.0011593591, -0.0011589910, -0.0011588454, -0.0011589857");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024797812;
        }
        pin ("B") {
            capacitance : 0.0024161389;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024265866;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0027654780, 0.0027653385, 0.0027687955, 0.0027695908, 0.0027691523, 0.0027684485, 0.0027694273");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0025586412, -0.0026117836, -0.0026582763, -0.0026866102, -0.0027050360, -0.0027168501, -0.0027265570");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024056912;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0000500980, -0.0000105446, 0.0000355412, 0.0000732741, 0.0000967795, 0.0001089763, 0.0001131158", \
                        "-0.0001459207, -0.0000785625, 0.0000061121, 0.0000799922, 0.0001294688, 0.0001536512, 0.0001662340", \
                        "-0.0003266749, -0.0002351135, -0.0001034150, 0.0000279116, 0.0001207562, 0.0001730330, 0.0001987789", \
                        "-0.0005547276, -0.0004661998, -0.0003124180, -0.0001185811, 0.0000456427, 0.0001470779, 0.0001982238", \
                        "-0.0007172317, -0.0006629936, -0.0005473430, -0.0003482420, -0.0001162822, 0.0000619642, 0.0001624797", \
                        "-0.0006782347, -0.0006687902, -0.0006333604, -0.0005293314, -0.0003247988, -0.0000888804, 0.0000829631", \
                        "-0.0002438207, -0.0002815250, -0.0003391032, -0.0003906470, -0.0003671928, -0.0002195800, -0.0000228597");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0065512750, 0.0066068959, 0.0066557281, 0.0064234956, 0.0043064094, -0.0046089582, -0.0302650948", \
                        "0.0063604618, 0.0064300349, 0.0065174303, 0.0063906242, 0.0045019550, -0.0041207569, -0.0295656430", \
                        "0.0061863840, 0.0062431956, 0.0063386203, 0.0063322876, 0.0048775330, -0.0030835392, -0.0280147013", \
                        "0.0060717901, 0.0061082513, 0.0061792792, 0.0062537366, 0.0054694921, -0.0010482094, -0.0246685760", \
                        "0.0060430651, 0.0060586387, 0.0060938731, 0.0061638224, 0.0060289422, 0.0021922498, -0.0180011612", \
                        "0.0061533420, 0.0061472278, 0.0061431079, 0.0061506591, 0.0061881813, 0.0052718406, -0.0072376049", \
                        "0.0065761300, 0.0065400926, 0.0064808911, 0.0064040588, 0.0063272277, 0.0062671099, 0.0030967649");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0010147506, 0.0010218417, 0.0010354330, 0.0010586569, 0.0010927362, 0.0011346628, 0.0011800107", \
                        "0.0009269781, 0.0009385749, 0.0009591397, 0.0009904593, 0.0010291728, 0.0010737842, 0.0011211490", \
                        "0.0008038289, 0.0008264267, 0.0008632614, 0.0009134471, 0.0009674037, 0.0010215547, 0.0010734341", \
                        "0.0006467989, 0.0006805721, 0.0007367952, 0.0008175339, 0.0009028114, 0.0009773268, 0.0010394124", \
                        "0.0005133328, 0.0005427241, 0.0006016206, 0.0006981260, 0.0008175191, 0.0009265300, 0.0010102902", \
                        "0.0005344208, 0.0005436304, 0.0005677398, 0.0006269845, 0.0007350243, 0.0008639841, 0.0009742927", \
                        "0.0009084332, 0.0008898791, 0.0008565559, 0.0008189365, 0.0008124336, 0.0008688016, 0.0009622922");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0082025214, 0.0082395054, 0.0082591512, 0.0079606279, 0.0056759154, -0.0034725326, -0.0293086936", \
                        "0.0080563411, 0.0081052529, 0.0081568070, 0.0079564439, 0.0058879340, -0.0029925240, -0.0286398595", \
                        "0.0079183842, 0.0079580104, 0.0080240447, 0.0079487976, 0.0063076624, -0.0019528151, -0.0271337300", \
                        "0.0078193313, 0.0078474383, 0.0079019137, 0.0079336393, 0.0070077631, 0.0001841840, -0.0237454336", \
                        "0.0077499771, 0.0077709235, 0.0078098705, 0.0078727383, 0.0076907288, 0.0036691229, -0.0168042644", \
                        "0.0077011420, 0.0077179446, 0.0077468039, 0.0077929311, 0.0078557458, 0.0069338294, -0.0056212252", \
                        "0.0077376260, 0.0077395966, 0.0077482799, 0.0077722220, 0.0078098959, 0.0078477013, 0.0048359158");
                }
            }
            max_capacitance : 0.0860695000;
            max_transition : 2.6102800000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0223051000, 0.0258035000, 0.0338423000, 0.0524876000, 0.0961282000, 0.1988330000, 0.4409550000", \
                        "0.0275930000, 0.0311807000, 0.0393563000, 0.0581006000, 0.1018240000, 0.2045830000, 0.4467250000", \
                        "0.0395159000, 0.0436750000, 0.0519889000, 0.0709010000, 0.1147010000, 0.2175080000, 0.4597210000", \
                        "0.0575198000, 0.0643591000, 0.0774968000, 0.1004430000, 0.1444450000, 0.2472480000, 0.4893150000", \
                        "0.0814432000, 0.0926819000, 0.1142850000, 0.1517170000, 0.2117590000, 0.3161260000, 0.5580490000", \
                        "0.1081990000, 0.1269210000, 0.1626270000, 0.2241760000, 0.3217640000, 0.4700040000, 0.7172410000", \
                        "0.1222260000, 0.1536610000, 0.2135260000, 0.3159680000, 0.4766530000, 0.7168550000, 1.0713600000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0777136000, 0.0936972000, 0.1303150000, 0.2146640000, 0.4114030000, 0.8738700000, 1.9638100000", \
                        "0.0800551000, 0.0962142000, 0.1333110000, 0.2184490000, 0.4159150000, 0.8788320000, 1.9689900000", \
                        "0.0904430000, 0.1063820000, 0.1434060000, 0.2289960000, 0.4273680000, 0.8910990000, 1.9817200000", \
                        "0.1198430000, 0.1353500000, 0.1717720000, 0.2569370000, 0.4556870000, 0.9203420000, 2.0117900000", \
                        "0.1835650000, 0.2035160000, 0.2426290000, 0.3266230000, 0.5245400000, 0.9894290000, 2.0818000000", \
                        "0.2854380000, 0.3171880000, 0.3790630000, 0.4891870000, 0.6889520000, 1.1524100000, 2.2447100000", \
                        "0.4483750000, 0.4985040000, 0.5967920000, 0.7711600000, 1.0563500000, 1.5349200000, 2.6245400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0151861000, 0.0196072000, 0.0300197000, 0.0546273000, 0.1126540000, 0.2495710000, 0.5724690000", \
                        "0.0151809000, 0.0196149000, 0.0300320000, 0.0546324000, 0.1126590000, 0.2495770000, 0.5724890000", \
                        "0.0187942000, 0.0221388000, 0.0310678000, 0.0546396000, 0.1126690000, 0.2495650000, 0.5724950000", \
                        "0.0314453000, 0.0356006000, 0.0439792000, 0.0618418000, 0.1135190000, 0.2495750000, 0.5725100000", \
                        "0.0551126000, 0.0612843000, 0.0734037000, 0.0957112000, 0.1366490000, 0.2534900000, 0.5725360000", \
                        "0.0995904000, 0.1092910000, 0.1279480000, 0.1609460000, 0.2168050000, 0.3129650000, 0.5834690000", \
                        "0.1826550000, 0.1987220000, 0.2289510000, 0.2805020000, 0.3641620000, 0.4990730000, 0.7252880000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0757824000, 0.0960172000, 0.1436270000, 0.2556880000, 0.5197120000, 1.1421800000, 2.6101800000", \
                        "0.0757656000, 0.0960122000, 0.1436250000, 0.2556920000, 0.5197130000, 1.1421900000, 2.6101900000", \
                        "0.0756723000, 0.0959764000, 0.1436270000, 0.2556890000, 0.5197090000, 1.1421800000, 2.6101900000", \
                        "0.0777690000, 0.0964145000, 0.1434760000, 0.2556990000, 0.5197130000, 1.1421900000, 2.6101900000", \
                        "0.1072160000, 0.1206490000, 0.1571740000, 0.2575350000, 0.5197290000, 1.1421900000, 2.6102000000", \
                        "0.1645430000, 0.1854830000, 0.2277630000, 0.3087090000, 0.5310920000, 1.1422300000, 2.6102100000", \
                        "0.2663040000, 0.2987210000, 0.3611430000, 0.4722000000, 0.6672510000, 1.1762800000, 2.6102700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0269135000, 0.0307202000, 0.0393007000, 0.0586450000, 0.1029840000, 0.2062500000, 0.4487890000", \
                        "0.0322479000, 0.0360450000, 0.0446265000, 0.0639789000, 0.1082980000, 0.2115670000, 0.4541200000", \
                        "0.0452501000, 0.0488865000, 0.0573388000, 0.0766791000, 0.1210040000, 0.2242320000, 0.4668160000", \
                        "0.0689623000, 0.0744909000, 0.0856865000, 0.1065070000, 0.1507580000, 0.2539580000, 0.4963570000", \
                        "0.1028230000, 0.1117010000, 0.1296690000, 0.1628590000, 0.2192090000, 0.3229240000, 0.5651410000", \
                        "0.1468610000, 0.1612760000, 0.1905280000, 0.2444850000, 0.3351780000, 0.4783810000, 0.7244310000", \
                        "0.1905750000, 0.2144490000, 0.2629110000, 0.3520040000, 0.5005060000, 0.7316470000, 1.0804000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0966310000, 0.1123160000, 0.1485790000, 0.2326380000, 0.4291920000, 0.8915730000, 1.9814700000", \
                        "0.1009930000, 0.1168230000, 0.1534240000, 0.2380320000, 0.4351700000, 0.8978910000, 1.9879700000", \
                        "0.1140500000, 0.1297410000, 0.1663220000, 0.2513100000, 0.4490930000, 0.9124860000, 2.0029300000", \
                        "0.1444520000, 0.1599120000, 0.1961100000, 0.2808220000, 0.4789440000, 0.9430330000, 2.0341500000", \
                        "0.2060860000, 0.2238350000, 0.2613770000, 0.3456270000, 0.5433550000, 1.0077800000, 2.0996800000", \
                        "0.3119100000, 0.3368150000, 0.3881320000, 0.4893340000, 0.6907710000, 1.1550700000, 2.2474900000", \
                        "0.4815990000, 0.5231580000, 0.6047450000, 0.7518720000, 1.0116000000, 1.4953000000, 2.5883800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0209884000, 0.0254553000, 0.0358978000, 0.0604350000, 0.1184080000, 0.2553520000, 0.5784570000", \
                        "0.0207327000, 0.0252747000, 0.0358091000, 0.0604144000, 0.1184080000, 0.2553800000, 0.5784520000", \
                        "0.0222289000, 0.0262204000, 0.0359782000, 0.0603201000, 0.1184170000, 0.2553700000, 0.5784930000", \
                        "0.0341349000, 0.0382074000, 0.0463153000, 0.0657046000, 0.1188530000, 0.2553970000, 0.5784840000", \
                        "0.0570372000, 0.0632074000, 0.0753820000, 0.0977657000, 0.1397680000, 0.2586820000, 0.5784830000", \
                        "0.0996910000, 0.1093760000, 0.1282950000, 0.1619630000, 0.2184910000, 0.3157790000, 0.5886880000", \
                        "0.1789850000, 0.1952560000, 0.2260420000, 0.2790210000, 0.3645500000, 0.5007890000, 0.7280840000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0758024000, 0.0960248000, 0.1436290000, 0.2556890000, 0.5197110000, 1.1421800000, 2.6101900000", \
                        "0.0758133000, 0.0960255000, 0.1436300000, 0.2556910000, 0.5197130000, 1.1421900000, 2.6101900000", \
                        "0.0758227000, 0.0960319000, 0.1436280000, 0.2556940000, 0.5197150000, 1.1421800000, 2.6101900000", \
                        "0.0760807000, 0.0961459000, 0.1436500000, 0.2556980000, 0.5197170000, 1.1421900000, 2.6101900000", \
                        "0.0899072000, 0.1072480000, 0.1501030000, 0.2565060000, 0.5197260000, 1.1422000000, 2.6102000000", \
                        "0.1314200000, 0.1508330000, 0.1937480000, 0.2874590000, 0.5280690000, 1.1422100000, 2.6102200000", \
                        "0.2255660000, 0.2489450000, 0.2986230000, 0.4011120000, 0.6181680000, 1.1693800000, 2.6102800000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
