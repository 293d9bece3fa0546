/* opshift_hd__tt_025C_1v80.lib : written by char/characterise.tcl */
library ("opshift_hd__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    cell ("opshift_hd__nand2_1") {
        leakage_power () {
            value : 0.0000211690;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0002081830;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0001656750;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0054200400;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "opshift_hd__nand2";
        cell_leakage_power : 0.0014537668;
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
            capacitance : 0.0025298472;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025295722;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0043855433, 0.0043875754, 0.0043893823, 0.0043901501, 0.0043909890, 0.0043901893, 0.0043909828");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035295733, -0.0035331051, -0.0035274542, -0.0035209950, -0.0035092807, -0.0034884849, -0.0034592991");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025301222;
        }
        pin ("B") {
            capacitance : 0.0024453475;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024294671;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0037450293, 0.0037498281, 0.0037518966, 0.0037539877, 0.0037532514, 0.0037534218, 0.0037532168");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0037530505, -0.0037550757, -0.0037560264, -0.0037552190, -0.0037548969, -0.0037539309, -0.0037541387");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024612278;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0002283331, -0.0001500715, -0.0000555658, 0.0000117609, 0.0000453077, 0.0000608479, 0.0000660985", \
                        "-0.0004661136, -0.0003535764, -0.0001963065, -0.0000606644, 0.0000138450, 0.0000477632, 0.0000608672", \
                        "-0.0007311720, -0.0006195780, -0.0004225677, -0.0002039348, -0.0000539118, 0.0000199862, 0.0000503324", \
                        "-0.0009111190, -0.0008385327, -0.0006796375, -0.0004244807, -0.0001837882, -0.0000390836, 0.0000262582", \
                        "-0.0008927203, -0.0008754373, -0.0008137456, -0.0006458043, -0.0003779245, -0.0001492373, -0.0000218423", \
                        "-0.0004602777, -0.0005160369, -0.0005910066, -0.0006218321, -0.0005138463, -0.0002883415, -0.0000988465", \
                        "0.0010393313, 0.0008525018, 0.0005346167, 0.0001453429, -0.0001598884, -0.0002391290, -0.0001349827");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0077493797, 0.0079109637, 0.0081184852, 0.0082809149, 0.0083695443, 0.0084039337, 0.0084005504", \
                        "0.0074512689, 0.0076082503, 0.0078671277, 0.0081366272, 0.0083104752, 0.0083914155, 0.0084081592", \
                        "0.0072158268, 0.0073202608, 0.0075393276, 0.0078681052, 0.0081630884, 0.0083271057, 0.0083856811", \
                        "0.0071281012, 0.0071719832, 0.0072877984, 0.0075427960, 0.0079029603, 0.0081891868, 0.0083267705", \
                        "0.0072358581, 0.0072343568, 0.0072546369, 0.0073427655, 0.0075969695, 0.0079508509, 0.0082052839", \
                        "0.0077470143, 0.0076873027, 0.0075978909, 0.0075091173, 0.0074984024, 0.0076971120, 0.0079976933", \
                        "0.0092827393, 0.0091172670, 0.0088321807, 0.0084650984, 0.0080822533, 0.0078159927, 0.0078511475");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0001449121, -0.0000891091, -0.0000250288, 0.0000230685, 0.0000491273, 0.0000600541, 0.0000640411", \
                        "-0.0003366072, -0.0002485032, -0.0001325019, -0.0000315476, 0.0000249186, 0.0000503156, 0.0000594830", \
                        "-0.0005728152, -0.0004768182, -0.0003168231, -0.0001451738, -0.0000287964, 0.0000282572, 0.0000518534", \
                        "-0.0007754350, -0.0007012377, -0.0005523793, -0.0003338291, -0.0001364554, -0.0000207092, 0.0000328696", \
                        "-0.0008691133, -0.0008280379, -0.0007358650, -0.0005571057, -0.0003138085, -0.0001160993, -0.0000093251", \
                        "-0.0007239003, -0.0007289895, -0.0007180578, -0.0006534383, -0.0004868301, -0.0002580511, -0.0000838183", \
                        "0.0002540888, 0.0001365950, -0.0000524623, -0.0002504069, -0.0003541804, -0.0003011858, -0.0001512349");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0103653658, 0.0104012021, 0.0104548169, 0.0105122259, 0.0105635286, 0.0106085078, 0.0106363625", \
                        "0.0101534130, 0.0102111369, 0.0103047702, 0.0104123575, 0.0105032352, 0.0105686828, 0.0106040002", \
                        "0.0099530714, 0.0100050186, 0.0101112589, 0.0102669887, 0.0104178659, 0.0105225029, 0.0105806837", \
                        "0.0098485419, 0.0098754227, 0.0099483286, 0.0100933646, 0.0102877841, 0.0104513643, 0.0105448215", \
                        "0.0099246237, 0.0099279711, 0.0099446241, 0.0099984805, 0.0101436432, 0.0103381959, 0.0104839994", \
                        "0.0103839484, 0.0103470267, 0.0102805926, 0.0102095460, 0.0101666665, 0.0102508803, 0.0103965171", \
                        "0.0118005432, 0.0116979480, 0.0114895830, 0.0111713309, 0.0108137980, 0.0105076158, 0.0104148672");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.7774200000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0220221000, 0.0266838000, 0.0385388000, 0.0690910000, 0.1489800000, 0.3590160000, 0.9119170000", \
                        "0.0259231000, 0.0306577000, 0.0426813000, 0.0734407000, 0.1534470000, 0.3635470000, 0.9164870000", \
                        "0.0346196000, 0.0403801000, 0.0527671000, 0.0836769000, 0.1638620000, 0.3740690000, 0.9270630000", \
                        "0.0453708000, 0.0542242000, 0.0728168000, 0.1079660000, 0.1881860000, 0.3984600000, 0.9515050000", \
                        "0.0548334000, 0.0686130000, 0.0974206000, 0.1513120000, 0.2451770000, 0.4551160000, 1.0079300000", \
                        "0.0531904000, 0.0744919000, 0.1192680000, 0.2029510000, 0.3466480000, 0.5873140000, 1.1390000000", \
                        "0.0154118000, 0.0478232000, 0.1162960000, 0.2457070000, 0.4686240000, 0.8343310000, 1.4442800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0282375000, 0.0349566000, 0.0517126000, 0.0941377000, 0.2042610000, 0.4932910000, 1.2539200000", \
                        "0.0332357000, 0.0399013000, 0.0568182000, 0.0996516000, 0.2101170000, 0.4993380000, 1.2600400000", \
                        "0.0466104000, 0.0529905000, 0.0696624000, 0.1126610000, 0.2235920000, 0.5131370000, 1.2740000000", \
                        "0.0721864000, 0.0817001000, 0.1013790000, 0.1439310000, 0.2550180000, 0.5450220000, 1.3061800000", \
                        "0.1137800000, 0.1290570000, 0.1603100000, 0.2172080000, 0.3288140000, 0.6189090000, 1.3804600000", \
                        "0.1826370000, 0.2068490000, 0.2569360000, 0.3480170000, 0.4993590000, 0.7907670000, 1.5521300000", \
                        "0.3042100000, 0.3404910000, 0.4176600000, 0.5624420000, 0.8047270000, 1.1886400000, 1.9498900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0166933000, 0.0225520000, 0.0379483000, 0.0784752000, 0.1851100000, 0.4659250000, 1.2052900000", \
                        "0.0167054000, 0.0225261000, 0.0379679000, 0.0784808000, 0.1851360000, 0.4659090000, 1.2053300000", \
                        "0.0221084000, 0.0263644000, 0.0393746000, 0.0784907000, 0.1851200000, 0.4659480000, 1.2052500000", \
                        "0.0338125000, 0.0398771000, 0.0533692000, 0.0848258000, 0.1851600000, 0.4659130000, 1.2053700000", \
                        "0.0556952000, 0.0644536000, 0.0828787000, 0.1194470000, 0.2014930000, 0.4659810000, 1.2054000000", \
                        "0.0939271000, 0.1075260000, 0.1354560000, 0.1875810000, 0.2829310000, 0.4999820000, 1.2054600000", \
                        "0.1618070000, 0.1827340000, 0.2259770000, 0.3059370000, 0.4436670000, 0.6861200000, 1.2681400000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0231300000, 0.0316887000, 0.0542354000, 0.1136220000, 0.2699810000, 0.6816870000, 1.7657400000", \
                        "0.0231296000, 0.0316956000, 0.0542415000, 0.1136150000, 0.2699780000, 0.6816920000, 1.7657200000", \
                        "0.0256225000, 0.0328625000, 0.0542459000, 0.1136290000, 0.2699870000, 0.6816920000, 1.7657500000", \
                        "0.0398520000, 0.0461456000, 0.0619360000, 0.1144630000, 0.2699980000, 0.6816990000, 1.7657600000", \
                        "0.0655914000, 0.0751158000, 0.0949107000, 0.1363420000, 0.2724210000, 0.6816870000, 1.7657700000", \
                        "0.1089280000, 0.1244520000, 0.1558520000, 0.2125240000, 0.3227720000, 0.6854360000, 1.7658100000", \
                        "0.1800270000, 0.2048890000, 0.2566860000, 0.3489180000, 0.4993320000, 0.7914920000, 1.7690100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0260039000, 0.0305772000, 0.0423276000, 0.0728014000, 0.1526500000, 0.3626730000, 0.9155810000", \
                        "0.0300239000, 0.0346870000, 0.0465895000, 0.0772163000, 0.1571520000, 0.3672190000, 0.9201370000", \
                        "0.0380258000, 0.0432461000, 0.0554561000, 0.0863179000, 0.1664440000, 0.3766120000, 0.9295900000", \
                        "0.0499539000, 0.0571080000, 0.0728819000, 0.1067030000, 0.1873060000, 0.3977690000, 0.9508530000", \
                        "0.0627305000, 0.0740640000, 0.0981006000, 0.1443490000, 0.2345830000, 0.4460350000, 0.9996220000", \
                        "0.0658035000, 0.0844190000, 0.1233880000, 0.1958520000, 0.3214870000, 0.5556630000, 1.1112300000", \
                        "0.0328675000, 0.0631708000, 0.1264500000, 0.2433360000, 0.4401960000, 0.7636470000, 1.3649700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0373102000, 0.0436794000, 0.0600208000, 0.1022070000, 0.2122810000, 0.5013490000, 1.2620100000", \
                        "0.0425761000, 0.0490283000, 0.0655193000, 0.1079030000, 0.2181350000, 0.5072800000, 1.2679600000", \
                        "0.0559301000, 0.0623308000, 0.0788472000, 0.1213930000, 0.2318560000, 0.5211560000, 1.2819300000", \
                        "0.0861893000, 0.0938264000, 0.1108360000, 0.1532220000, 0.2637920000, 0.5533100000, 1.3142200000", \
                        "0.1372920000, 0.1493570000, 0.1758590000, 0.2277770000, 0.3382100000, 0.6276910000, 1.3887400000", \
                        "0.2211090000, 0.2403890000, 0.2828600000, 0.3655230000, 0.5101960000, 0.8001950000, 1.5608800000", \
                        "0.3637680000, 0.3933260000, 0.4597150000, 0.5915010000, 0.8226900000, 1.1991800000, 1.9592900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0166922000, 0.0225447000, 0.0379635000, 0.0784683000, 0.1851340000, 0.4659420000, 1.2053400000", \
                        "0.0167243000, 0.0225580000, 0.0379599000, 0.0784726000, 0.1851090000, 0.4659200000, 1.2053500000", \
                        "0.0193021000, 0.0243819000, 0.0386772000, 0.0784924000, 0.1851230000, 0.4659570000, 1.2052600000", \
                        "0.0281864000, 0.0335339000, 0.0468411000, 0.0821287000, 0.1851540000, 0.4659440000, 1.2053400000", \
                        "0.0470042000, 0.0537415000, 0.0691692000, 0.1042320000, 0.1950200000, 0.4660150000, 1.2053600000", \
                        "0.0829238000, 0.0924878000, 0.1135770000, 0.1568650000, 0.2484950000, 0.4871480000, 1.2054800000", \
                        "0.1510370000, 0.1646380000, 0.1953040000, 0.2566980000, 0.3722190000, 0.6098230000, 1.2456200000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0308524000, 0.0394592000, 0.0620905000, 0.1216120000, 0.2781810000, 0.6901240000, 1.7744500000", \
                        "0.0308511000, 0.0394570000, 0.0620833000, 0.1216180000, 0.2781770000, 0.6901080000, 1.7744300000", \
                        "0.0314800000, 0.0396042000, 0.0620945000, 0.1216230000, 0.2781910000, 0.6901380000, 1.7743900000", \
                        "0.0427250000, 0.0489114000, 0.0671247000, 0.1219760000, 0.2781990000, 0.6901450000, 1.7744200000", \
                        "0.0692120000, 0.0782300000, 0.0975785000, 0.1408430000, 0.2800160000, 0.6901320000, 1.7744500000", \
                        "0.1150470000, 0.1294640000, 0.1593450000, 0.2151560000, 0.3274000000, 0.6934240000, 1.7744200000", \
                        "0.1888000000, 0.2126710000, 0.2625480000, 0.3525460000, 0.5020340000, 0.7967460000, 1.7774200000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("opshift_hd__nor2_1") {
        leakage_power () {
            value : 0.0004148120;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0001328640;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0027111000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0027040900;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "opshift_hd__nor2";
        cell_leakage_power : 0.0014907165;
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
            capacitance : 0.0025303883;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025302765;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0022529754, 0.0022542645, 0.0022581946, 0.0022636826, 0.0022757007, 0.0022964552, 0.0023291565");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0014362923, -0.0014365116, -0.0014376181, -0.0014372860, -0.0014376525, -0.0014373465, -0.0014378056");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025305000;
        }
        pin ("B") {
            capacitance : 0.0024662818;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024748046;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035375096, 0.0035382672, 0.0035420142, 0.0035422090, 0.0035420529, 0.0035420851, 0.0035433481");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0033101341, -0.0033839738, -0.0034309958, -0.0034585519, -0.0034753328, -0.0034864590, -0.0034959618");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024577590;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0002601916, -0.0001918098, -0.0001121280, -0.0000436537, -0.0000024189, 0.0000182808, 0.0000268869", \
                        "-0.0004219776, -0.0003195075, -0.0001832444, -0.0000584536, 0.0000258354, 0.0000710943, 0.0000912637", \
                        "-0.0006788346, -0.0005626070, -0.0003787610, -0.0001715446, -0.0000154697, 0.0000740313, 0.0001182451", \
                        "-0.0009382538, -0.0008466772, -0.0006668830, -0.0004068887, -0.0001559737, 0.0000111038, 0.0001002923", \
                        "-0.0010092633, -0.0009746604, -0.0008824974, -0.0006821587, -0.0003903333, -0.0001285884, 0.0000349365", \
                        "-0.0006303887, -0.0006684301, -0.0007121347, -0.0007048964, -0.0005629120, -0.0003044755, -0.0000725956", \
                        "0.0007875438, 0.0006465143, 0.0004086311, 0.0001030149, -0.0001518232, -0.0002131603, -0.0000937480");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0079537440, 0.0080545643, 0.0081985202, 0.0083253449, 0.0081700058, 0.0067162216, 0.0016592201", \
                        "0.0076976991, 0.0077892199, 0.0079443370, 0.0081330296, 0.0080906465, 0.0067761098, 0.0018370998", \
                        "0.0075254922, 0.0075830420, 0.0076958120, 0.0078781881, 0.0079566356, 0.0069026450, 0.0022202884", \
                        "0.0074622265, 0.0074888661, 0.0075490069, 0.0076657139, 0.0077947239, 0.0071394875, 0.0030216862", \
                        "0.0075668299, 0.0075640630, 0.0075672501, 0.0075986368, 0.0076824521, 0.0074703731, 0.0044738614", \
                        "0.0080216040, 0.0079811181, 0.0079167459, 0.0078364661, 0.0077728478, 0.0077381251, 0.0064073889", \
                        "0.0093692139, 0.0092558982, 0.0090688956, 0.0088100288, 0.0085013305, 0.0081983680, 0.0078351283");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0010050812, 0.0010144764, 0.0010289809, 0.0010503748, 0.0010809817, 0.0011192987, 0.0011607082", \
                        "0.0008668389, 0.0008858540, 0.0009150289, 0.0009526226, 0.0009951034, 0.0010399058, 0.0010847154", \
                        "0.0006778931, 0.0007114903, 0.0007687703, 0.0008397356, 0.0009121214, 0.0009769321, 0.0010308378", \
                        "0.0004749015, 0.0005161763, 0.0005914928, 0.0006997918, 0.0008180237, 0.0009157044, 0.0009913622", \
                        "0.0003922001, 0.0004143865, 0.0004658200, 0.0005656361, 0.0007078241, 0.0008477175, 0.0009508555", \
                        "0.0006789758, 0.0006632369, 0.0006421063, 0.0006380051, 0.0006925597, 0.0008070353, 0.0009246781", \
                        "0.0018731564, 0.0018005054, 0.0016627303, 0.0014491293, 0.0012182637, 0.0010724639, 0.0010467313");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0101438098, 0.0102157531, 0.0103222760, 0.0104093488, 0.0102119981, 0.0087034851, 0.0035971322", \
                        "0.0099391396, 0.0100059498, 0.0101219057, 0.0102596817, 0.0101585942, 0.0087739201, 0.0037724257", \
                        "0.0097950722, 0.0098386713, 0.0099246851, 0.0100610295, 0.0100708914, 0.0089292262, 0.0041675774", \
                        "0.0096982855, 0.0097272939, 0.0097847238, 0.0098841496, 0.0099680327, 0.0092284613, 0.0050169703", \
                        "0.0096286399, 0.0096512584, 0.0096916209, 0.0097610241, 0.0098613735, 0.0096268671, 0.0065758146", \
                        "0.0096369294, 0.0096442299, 0.0096639825, 0.0097047833, 0.0097673903, 0.0098264977, 0.0085514698", \
                        "0.0102672699, 0.0102016344, 0.0101044410, 0.0100031138, 0.0099362977, 0.0099030047, 0.0097750843");
                }
            }
            max_capacitance : 0.0860695000;
            max_transition : 1.8337700000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0153592000, 0.0177005000, 0.0230362000, 0.0353422000, 0.0640709000, 0.1316250000, 0.2908620000", \
                        "0.0201132000, 0.0224862000, 0.0279010000, 0.0402877000, 0.0690783000, 0.1366840000, 0.2959250000", \
                        "0.0277267000, 0.0314538000, 0.0386443000, 0.0516533000, 0.0804916000, 0.1481270000, 0.3074020000", \
                        "0.0362104000, 0.0422022000, 0.0537468000, 0.0739386000, 0.1070280000, 0.1745280000, 0.3337620000", \
                        "0.0421856000, 0.0517624000, 0.0702637000, 0.1025670000, 0.1547890000, 0.2361300000, 0.3948120000", \
                        "0.0350459000, 0.0503865000, 0.0799130000, 0.1315650000, 0.2148130000, 0.3428040000, 0.5371890000", \
                        "-0.0141122000, 0.0102806000, 0.0574214000, 0.1399010000, 0.2729070000, 0.4764960000, 0.7815480000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0511458000, 0.0623844000, 0.0880046000, 0.1465690000, 0.2823470000, 0.6007660000, 1.3507500000", \
                        "0.0542655000, 0.0654063000, 0.0910898000, 0.1501280000, 0.2865850000, 0.6055200000, 1.3557900000", \
                        "0.0655235000, 0.0763366000, 0.1016170000, 0.1604940000, 0.2974180000, 0.6170840000, 1.3678900000", \
                        "0.0942946000, 0.1054420000, 0.1300140000, 0.1881450000, 0.3246670000, 0.6447470000, 1.3962700000", \
                        "0.1433070000, 0.1605030000, 0.1943430000, 0.2561490000, 0.3914130000, 0.7107630000, 1.4625800000", \
                        "0.2231290000, 0.2492290000, 0.3008520000, 0.3939000000, 0.5503500000, 0.8674080000, 1.6178700000", \
                        "0.3628960000, 0.4004780000, 0.4764470000, 0.6169610000, 0.8544260000, 1.2355500000, 1.9816100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0094399900, 0.0123035000, 0.0191044000, 0.0350692000, 0.0727104000, 0.1615770000, 0.3711280000", \
                        "0.0102826000, 0.0127859000, 0.0191241000, 0.0350652000, 0.0727386000, 0.1615570000, 0.3711100000", \
                        "0.0161343000, 0.0186125000, 0.0235301000, 0.0367201000, 0.0727524000, 0.1615580000, 0.3711400000", \
                        "0.0272654000, 0.0308469000, 0.0379439000, 0.0511122000, 0.0794270000, 0.1617000000, 0.3711740000", \
                        "0.0475288000, 0.0531075000, 0.0637940000, 0.0829834000, 0.1156970000, 0.1805310000, 0.3717170000", \
                        "0.0842774000, 0.0930631000, 0.1099120000, 0.1392930000, 0.1877710000, 0.2665870000, 0.4176250000", \
                        "0.1520460000, 0.1661920000, 0.1929420000, 0.2391580000, 0.3140790000, 0.4318280000, 0.6180530000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0516041000, 0.0657927000, 0.0991810000, 0.1777560000, 0.3628930000, 0.7993820000, 1.8287900000", \
                        "0.0515613000, 0.0657811000, 0.0991807000, 0.1777560000, 0.3628960000, 0.7993840000, 1.8288000000", \
                        "0.0511979000, 0.0656151000, 0.0991629000, 0.1777630000, 0.3628990000, 0.7993900000, 1.8287900000", \
                        "0.0604518000, 0.0717472000, 0.1010850000, 0.1777330000, 0.3629020000, 0.7993930000, 1.8288000000", \
                        "0.0882314000, 0.1016910000, 0.1275580000, 0.1897130000, 0.3629720000, 0.7994110000, 1.8288200000", \
                        "0.1343840000, 0.1533050000, 0.1905250000, 0.2592600000, 0.3998330000, 0.8006420000, 1.8288300000", \
                        "0.2082520000, 0.2368230000, 0.2933070000, 0.3942100000, 0.5636770000, 0.8931270000, 1.8324500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0181659000, 0.0207174000, 0.0264325000, 0.0392218000, 0.0684021000, 0.1363080000, 0.2957980000", \
                        "0.0230860000, 0.0255672000, 0.0312225000, 0.0440022000, 0.0731913000, 0.1410980000, 0.3005970000", \
                        "0.0333437000, 0.0364512000, 0.0427357000, 0.0553764000, 0.0845213000, 0.1524270000, 0.3119190000", \
                        "0.0467927000, 0.0516228000, 0.0613976000, 0.0795770000, 0.1111350000, 0.1788360000, 0.3382220000", \
                        "0.0610365000, 0.0686209000, 0.0840515000, 0.1126840000, 0.1615700000, 0.2405420000, 0.3993570000", \
                        "0.0673808000, 0.0793151000, 0.1037760000, 0.1492390000, 0.2267020000, 0.3502970000, 0.5418800000", \
                        "0.0398947000, 0.0588181000, 0.0975102000, 0.1699460000, 0.2934280000, 0.4895200000, 0.7894990000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0643947000, 0.0753753000, 0.1006510000, 0.1588970000, 0.2944630000, 0.6127750000, 1.3627100000", \
                        "0.0689818000, 0.0798959000, 0.1052300000, 0.1638370000, 0.2999350000, 0.6186580000, 1.3688200000", \
                        "0.0814909000, 0.0922069000, 0.1172650000, 0.1757540000, 0.3122180000, 0.6315260000, 1.3821200000", \
                        "0.1088950000, 0.1196190000, 0.1444090000, 0.2024860000, 0.3387200000, 0.6583830000, 1.4095800000", \
                        "0.1575820000, 0.1719700000, 0.2022200000, 0.2635150000, 0.3994770000, 0.7190010000, 1.4707600000", \
                        "0.2385330000, 0.2605870000, 0.3044350000, 0.3863810000, 0.5394070000, 0.8595450000, 1.6113500000", \
                        "0.3740750000, 0.4084190000, 0.4766970000, 0.6006470000, 0.8116320000, 1.1816000000, 1.9369100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0133410000, 0.0162795000, 0.0230979000, 0.0390178000, 0.0765802000, 0.1654150000, 0.3750050000", \
                        "0.0133593000, 0.0161484000, 0.0229198000, 0.0389886000, 0.0766028000, 0.1654240000, 0.3749740000", \
                        "0.0184812000, 0.0207705000, 0.0260258000, 0.0399751000, 0.0765713000, 0.1654510000, 0.3750470000", \
                        "0.0297273000, 0.0331810000, 0.0401100000, 0.0529795000, 0.0823858000, 0.1655460000, 0.3750000000", \
                        "0.0499077000, 0.0552647000, 0.0657663000, 0.0848327000, 0.1174270000, 0.1833040000, 0.3757050000", \
                        "0.0858265000, 0.0944504000, 0.1111580000, 0.1406090000, 0.1894000000, 0.2682670000, 0.4203790000", \
                        "0.1500090000, 0.1641370000, 0.1916590000, 0.2388860000, 0.3149070000, 0.4334180000, 0.6196720000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0516362000, 0.0658097000, 0.0991831000, 0.1777590000, 0.3628960000, 0.7993910000, 1.8287800000", \
                        "0.0516508000, 0.0658169000, 0.0991853000, 0.1777560000, 0.3628920000, 0.7993920000, 1.8288000000", \
                        "0.0516902000, 0.0658360000, 0.0991898000, 0.1777610000, 0.3628930000, 0.7993820000, 1.8288000000", \
                        "0.0553427000, 0.0683237000, 0.0998226000, 0.1777760000, 0.3629030000, 0.7993980000, 1.8288100000", \
                        "0.0743350000, 0.0870410000, 0.1150230000, 0.1848980000, 0.3630400000, 0.7994050000, 1.8288200000", \
                        "0.1165910000, 0.1308990000, 0.1622350000, 0.2299370000, 0.3869160000, 0.8011590000, 1.8288100000", \
                        "0.1973170000, 0.2162660000, 0.2566200000, 0.3371110000, 0.4986560000, 0.8627050000, 1.8337700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
