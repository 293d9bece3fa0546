/* opshift_hd__ff_n40C_1v95.lib : written by char/characterise.tcl */
library ("opshift_hd__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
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
    voltage_map("VPWR", 1.9500000000);
    voltage_map("VPB", 1.9500000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    cell ("opshift_hd__nand2_1") {
        leakage_power () {
            value : 0.0000041844;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0000098792;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0000145761;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0188952000;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "opshift_hd__nand2";
        cell_leakage_power : 0.0047309599;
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
            capacitance : 0.0025697692;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025702103;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0051942070, 0.0051967223, 0.0051989703, 0.0052000828, 0.0051998858, 0.0051998031, 0.0052011688");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0042362607, -0.0042393812, -0.0042338981, -0.0042283799, -0.0042191285, -0.0042017554, -0.0041772826");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025693282;
        }
        pin ("B") {
            capacitance : 0.0024845446;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024727353;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0044224999, 0.0044278761, 0.0044298355, 0.0044302577, 0.0044309006, 0.0044299946, 0.0044307139");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0044286315, -0.0044327618, -0.0044318028, -0.0044323224, -0.0044314820, -0.0044296283, -0.0044305459");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024963538;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0005646998, -0.0004587537, -0.0003291328, -0.0002284419, -0.0001764337, -0.0001541550, -0.0001451309", \
                        "-0.0008562026, -0.0007207413, -0.0005204680, -0.0003339166, -0.0002234786, -0.0001728664, -0.0001521969", \
                        "-0.0011387544, -0.0010215334, -0.0008019902, -0.0005271428, -0.0003200999, -0.0002145152, -0.0001682285", \
                        "-0.0012431616, -0.0011909224, -0.0010521891, -0.0007867739, -0.0004913901, -0.0002966631, -0.0002036057", \
                        "-0.0009062488, -0.0009617588, -0.0010002240, -0.0009260082, -0.0006878024, -0.0004234409, -0.0002620477", \
                        "0.0006838871, 0.0003948100, -0.0000364067, -0.0004265054, -0.0005838414, -0.0004826988, -0.0003129401", \
                        "0.0055475606, 0.0049105528, 0.0037252380, 0.0021559977, 0.0008591265, 0.0001391670, -0.0000944279");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0087124438, 0.0089306320, 0.0092545032, 0.0095459098, 0.0097147705, 0.0097897140, 0.0098123346", \
                        "0.0083924194, 0.0085541220, 0.0088672681, 0.0092723754, 0.0095812355, 0.0097397624, 0.0098021795", \
                        "0.0082354655, 0.0083144510, 0.0085075200, 0.0088812440, 0.0093154020, 0.0096111023, 0.0097501702", \
                        "0.0083363478, 0.0083440687, 0.0083872217, 0.0085673867, 0.0089537795, 0.0093771259, 0.0096392402", \
                        "0.0089122822, 0.0088412620, 0.0087410998, 0.0086554272, 0.0087405013, 0.0090794368, 0.0094503309", \
                        "0.0107031361, 0.0104870886, 0.0101417665, 0.0096945756, 0.0092563126, 0.0090868178, 0.0092817780", \
                        "0.0156423992, 0.0151531879, 0.0142879783, 0.0131215806, 0.0118013580, 0.0105278742, 0.0097615842");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0004596358, -0.0003781212, -0.0002834443, -0.0002095464, -0.0001714105, -0.0001541725, -0.0001475918", \
                        "-0.0007178559, -0.0006015534, -0.0004379381, -0.0002928086, -0.0002083057, -0.0001691302, -0.0001534137", \
                        "-0.0009934521, -0.0008818744, -0.0006855693, -0.0004544819, -0.0002874218, -0.0002017602, -0.0001660679", \
                        "-0.0011704461, -0.0011006335, -0.0009503055, -0.0006974171, -0.0004373361, -0.0002732300, -0.0001954430", \
                        "-0.0010838860, -0.0010822903, -0.0010403687, -0.0008984274, -0.0006425760, -0.0003964977, -0.0002522119", \
                        "-0.0000158626, -0.0002059538, -0.0004739379, -0.0006716945, -0.0006733854, -0.0005029710, -0.0003221870", \
                        "0.0040994594, 0.0035578358, 0.0025567902, 0.0012675537, 0.0003046615, -0.0001308144, -0.0002138478");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0118460080, 0.0119101811, 0.0120080361, 0.0121101519, 0.0121880776, 0.0122440122, 0.0122795021", \
                        "0.0115747108, 0.0116493068, 0.0117842733, 0.0119546097, 0.0120999762, 0.0121938936, 0.0122488877", \
                        "0.0114045784, 0.0114509038, 0.0115588214, 0.0117487454, 0.0119639192, 0.0121233219, 0.0122132593", \
                        "0.0114555120, 0.0114589032, 0.0114897239, 0.0115926989, 0.0117951080, 0.0120139780, 0.0121589704", \
                        "0.0119563138, 0.0119103028, 0.0118359958, 0.0117472844, 0.0117591012, 0.0119103190, 0.0120894660", \
                        "0.0136072229, 0.0134689853, 0.0132051177, 0.0128126110, 0.0123714742, 0.0121101331, 0.0121071058", \
                        "0.0182039731, 0.0179037037, 0.0172883142, 0.0162755382, 0.0150050550, 0.0136889448, 0.0127989586");
                }
            }
            max_capacitance : 0.1666360000;
            max_transition : 1.6130700000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0149272000, 0.0180350000, 0.0259108000, 0.0461484000, 0.0989654000, 0.2378020000, 0.6032510000", \
                        "0.0185200000, 0.0216859000, 0.0296278000, 0.0499724000, 0.1028880000, 0.2417570000, 0.6072140000", \
                        "0.0229349000, 0.0278552000, 0.0381992000, 0.0590585000, 0.1120210000, 0.2509550000, 0.6164400000", \
                        "0.0256736000, 0.0331112000, 0.0487453000, 0.0783308000, 0.1334920000, 0.2722710000, 0.6377360000", \
                        "0.0211078000, 0.0321826000, 0.0556882000, 0.1003780000, 0.1788020000, 0.3222120000, 0.6870490000", \
                        "-0.0041562400, 0.0120000000, 0.0465241000, 0.1132500000, 0.2315390000, 0.4310590000, 0.8023770000", \
                        "-0.0831044000, -0.0597253000, -0.0094569000, 0.0881224000, 0.2643450000, 0.5649000000, 1.0635700000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0237847000, 0.0298829000, 0.0451501000, 0.0835325000, 0.1825750000, 0.4420680000, 1.1247100000", \
                        "0.0283064000, 0.0341854000, 0.0493545000, 0.0880298000, 0.1874860000, 0.4472390000, 1.1300100000", \
                        "0.0398969000, 0.0461079000, 0.0607354000, 0.0991824000, 0.1989570000, 0.4591110000, 1.1421100000", \
                        "0.0589370000, 0.0682132000, 0.0877594000, 0.1268930000, 0.2262750000, 0.4867330000, 1.1700700000", \
                        "0.0905726000, 0.1042310000, 0.1332430000, 0.1883960000, 0.2915800000, 0.5512980000, 1.2348300000", \
                        "0.1477890000, 0.1668170000, 0.2084670000, 0.2902270000, 0.4355270000, 0.7031020000, 1.3851600000", \
                        "0.2607800000, 0.2864740000, 0.3435140000, 0.4594680000, 0.6746790000, 1.0435400000, 1.7361200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0105338000, 0.0143889000, 0.0245605000, 0.0512987000, 0.1216800000, 0.3069450000, 0.7946950000", \
                        "0.0120055000, 0.0152336000, 0.0246250000, 0.0513150000, 0.1216650000, 0.3069000000, 0.7947320000", \
                        "0.0179167000, 0.0216291000, 0.0295347000, 0.0524973000, 0.1216800000, 0.3069600000, 0.7947320000", \
                        "0.0284903000, 0.0335452000, 0.0443449000, 0.0661893000, 0.1250480000, 0.3069620000, 0.7946550000", \
                        "0.0468643000, 0.0543591000, 0.0702019000, 0.1003830000, 0.1571980000, 0.3134550000, 0.7946590000", \
                        "0.0807928000, 0.0913355000, 0.1141850000, 0.1587220000, 0.2381770000, 0.3837800000, 0.8045680000", \
                        "0.1491100000, 0.1632530000, 0.1948080000, 0.2580470000, 0.3751320000, 0.5771060000, 0.9522830000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0197307000, 0.0274196000, 0.0476678000, 0.1009870000, 0.2413790000, 0.6110400000, 1.5843400000", \
                        "0.0197404000, 0.0274186000, 0.0476669000, 0.1009940000, 0.2413820000, 0.6110080000, 1.5843100000", \
                        "0.0249049000, 0.0307225000, 0.0484444000, 0.1009930000, 0.2413840000, 0.6110420000, 1.5843100000", \
                        "0.0384929000, 0.0453530000, 0.0600570000, 0.1044150000, 0.2413920000, 0.6110470000, 1.5843700000", \
                        "0.0603449000, 0.0704916000, 0.0917243000, 0.1330090000, 0.2492280000, 0.6110690000, 1.5843500000", \
                        "0.0965501000, 0.1112940000, 0.1434180000, 0.2040330000, 0.3134100000, 0.6251290000, 1.5844200000", \
                        "0.1669760000, 0.1853680000, 0.2286850000, 0.3190710000, 0.4794820000, 0.7630000000, 1.6057400000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0176087000, 0.0206652000, 0.0284652000, 0.0486373000, 0.1014280000, 0.2402430000, 0.6056880000", \
                        "0.0209730000, 0.0241103000, 0.0320255000, 0.0523139000, 0.1051800000, 0.2440360000, 0.6094880000", \
                        "0.0258410000, 0.0300690000, 0.0394695000, 0.0603829000, 0.1134590000, 0.2524170000, 0.6179220000", \
                        "0.0300534000, 0.0364338000, 0.0500445000, 0.0767431000, 0.1321160000, 0.2715080000, 0.6372000000", \
                        "0.0274581000, 0.0373801000, 0.0584351000, 0.0984494000, 0.1700720000, 0.3147150000, 0.6812830000", \
                        "0.0039437600, 0.0191940000, 0.0515182000, 0.1130560000, 0.2206170000, 0.4049130000, 0.7812910000", \
                        "-0.0728780000, -0.0500886000, -0.0014352000, 0.0916693000, 0.2558310000, 0.5306510000, 0.9961640000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0322111000, 0.0379338000, 0.0526301000, 0.0905130000, 0.1892980000, 0.4486910000, 1.1313000000", \
                        "0.0367724000, 0.0425170000, 0.0572953000, 0.0953698000, 0.1943500000, 0.4538550000, 1.1365300000", \
                        "0.0487964000, 0.0543918000, 0.0690121000, 0.1070690000, 0.2062260000, 0.4659160000, 1.1487100000", \
                        "0.0727905000, 0.0803504000, 0.0973693000, 0.1351910000, 0.2341220000, 0.4939270000, 1.1768500000", \
                        "0.1117040000, 0.1228900000, 0.1480190000, 0.1988470000, 0.2999080000, 0.5590820000, 1.2419500000", \
                        "0.1783670000, 0.1943470000, 0.2309950000, 0.3064310000, 0.4461170000, 0.7114530000, 1.3928600000", \
                        "0.3046720000, 0.3263790000, 0.3767990000, 0.4844720000, 0.6913410000, 1.0538500000, 1.7444400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0105432000, 0.0143902000, 0.0245609000, 0.0513178000, 0.1216760000, 0.3069460000, 0.7946720000", \
                        "0.0112269000, 0.0147655000, 0.0245905000, 0.0513207000, 0.1216650000, 0.3068790000, 0.7946810000", \
                        "0.0156139000, 0.0189183000, 0.0273773000, 0.0519974000, 0.1216680000, 0.3069320000, 0.7946210000", \
                        "0.0251529000, 0.0290887000, 0.0383120000, 0.0604106000, 0.1236760000, 0.3069770000, 0.7947940000", \
                        "0.0425651000, 0.0480556000, 0.0604551000, 0.0863635000, 0.1441580000, 0.3109480000, 0.7948260000", \
                        "0.0752598000, 0.0825443000, 0.0996900000, 0.1356370000, 0.2050650000, 0.3560080000, 0.8011990000", \
                        "0.1393570000, 0.1487840000, 0.1716150000, 0.2217390000, 0.3187050000, 0.4984690000, 0.8944510000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0269106000, 0.0346402000, 0.0549677000, 0.1084110000, 0.2489720000, 0.6188100000, 1.5922600000", \
                        "0.0269079000, 0.0346492000, 0.0549738000, 0.1084080000, 0.2489720000, 0.6188140000, 1.5922500000", \
                        "0.0293710000, 0.0361611000, 0.0551372000, 0.1084180000, 0.2489750000, 0.6187920000, 1.5922700000", \
                        "0.0424632000, 0.0490273000, 0.0642454000, 0.1108510000, 0.2489820000, 0.6188300000, 1.5922800000", \
                        "0.0659694000, 0.0753721000, 0.0956083000, 0.1367670000, 0.2557950000, 0.6188190000, 1.5922700000", \
                        "0.1034140000, 0.1178850000, 0.1488900000, 0.2080400000, 0.3173110000, 0.6321010000, 1.5923600000", \
                        "0.1676230000, 0.1880890000, 0.2336640000, 0.3240830000, 0.4833490000, 0.7673240000, 1.6130700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("opshift_hd__nor2_1") {
        leakage_power () {
            value : 0.0000197872;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0002373260;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0094475800;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0094475800;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "opshift_hd__nor2";
        cell_leakage_power : 0.0047880683;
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
            capacitance : 0.0025703487;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025704923;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0025546191, 0.0025559259, 0.0025593535, 0.0025632096, 0.0025715520, 0.0025869621, 0.0026111248");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0016493265, -0.0016498515, -0.0016508502, -0.0016510772, -0.0016513986, -0.0016510901, -0.0016511357");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0025702051;
        }
        pin ("B") {
            capacitance : 0.0025056594;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0025124154;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041755392, 0.0041759462, 0.0041801120, 0.0041803001, 0.0041812368, 0.0041805926, 0.0041814034");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0039251205, -0.0040152789, -0.0040612860, -0.0040874066, -0.0041030007, -0.0041144920, -0.0041244248");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024989035;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0005026453, -0.0004127236, -0.0003013174, -0.0002033095, -0.0001446996, -0.0001158524, -0.0001033397", \
                        "-0.0006963764, -0.0005787549, -0.0004074546, -0.0002394885, -0.0001218247, -0.0000597612, -0.0000309543", \
                        "-0.0009866333, -0.0008616681, -0.0006519547, -0.0004004038, -0.0001930030, -0.0000712598, -0.0000097513", \
                        "-0.0012049155, -0.0011254145, -0.0009546328, -0.0006752905, -0.0003747773, -0.0001576303, -0.0000404903", \
                        "-0.0009694698, -0.0009983128, -0.0009939519, -0.0008703308, -0.0005994555, -0.0003109463, -0.0001126512", \
                        "0.0004656574, 0.0002739563, -0.0000316549, -0.0003507656, -0.0004750014, -0.0003526244, -0.0001630926", \
                        "0.0047353106, 0.0043385046, 0.0036064811, 0.0025019533, 0.0013073625, 0.0005264157, 0.0002361987");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0089182620, 0.0090461347, 0.0092513564, 0.0094866751, 0.0096136312, 0.0092725014, 0.0076291515", \
                        "0.0086652610, 0.0087558003, 0.0089228343, 0.0091787628, 0.0094104306, 0.0091973801, 0.0076545056", \
                        "0.0085542078, 0.0085984665, 0.0086934126, 0.0088729147, 0.0091229454, 0.0090695861, 0.0077128100", \
                        "0.0086441089, 0.0086459727, 0.0086654210, 0.0087312785, 0.0088802653, 0.0089242424, 0.0078619881", \
                        "0.0091233621, 0.0090799782, 0.0090118153, 0.0089346460, 0.0089000340, 0.0089009568, 0.0082055452", \
                        "0.0105686304, 0.0104406574, 0.0102342199, 0.0099484935, 0.0096092909, 0.0093143371, 0.0088646312", \
                        "0.0145786746, 0.0142463066, 0.0137105531, 0.0130015850, 0.0121476281, 0.0111773363, 0.0102614888");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0008494332, 0.0008615499, 0.0008777125, 0.0008984719, 0.0009238190, 0.0009558785, 0.0009899751", \
                        "0.0006654305, 0.0006916932, 0.0007303730, 0.0007760846, 0.0008187040, 0.0008601384, 0.0008987756", \
                        "0.0004360625, 0.0004773920, 0.0005476493, 0.0006363494, 0.0007216510, 0.0007882874, 0.0008407876", \
                        "0.0002455105, 0.0002857863, 0.0003613506, 0.0004806183, 0.0006104155, 0.0007212925, 0.0007980993", \
                        "0.0003663764, 0.0003639912, 0.0003738224, 0.0004263985, 0.0005378068, 0.0006665501, 0.0007676170", \
                        "0.0014168791, 0.0013333583, 0.0011844984, 0.0009872963, 0.0008341147, 0.0007957707, 0.0008282863", \
                        "0.0048009809, 0.0046016757, 0.0042083052, 0.0035472127, 0.0026862081, 0.0019049068, 0.0014272170");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0115855693, 0.0116789788, 0.0118327381, 0.0120102732, 0.0120928082, 0.0117150482, 0.0100447127", \
                        "0.0113753202, 0.0114444929, 0.0115702125, 0.0117666957, 0.0119312642, 0.0116605967, 0.0100773961", \
                        "0.0112464441, 0.0112872844, 0.0113690085, 0.0115124253, 0.0117030747, 0.0115755913, 0.0101591924", \
                        "0.0111523744, 0.0111821388, 0.0112411954, 0.0113368918, 0.0114853531, 0.0114842321, 0.0103549182", \
                        "0.0111222038, 0.0111377723, 0.0111710698, 0.0112315256, 0.0113321528, 0.0114164463, 0.0107360728", \
                        "0.0116939539, 0.0116283634, 0.0115394349, 0.0114608764, 0.0114129087, 0.0114320705, 0.0112239941", \
                        "0.0145342829, 0.0142549919, 0.0138158433, 0.0132669254, 0.0127044350, 0.0122062043, 0.0118632909");
                }
            }
            max_capacitance : 0.0860695000;
            max_transition : 1.5411500000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0112380000, 0.0129018000, 0.0166972000, 0.0254341000, 0.0457911000, 0.0936249000, 0.2063810000", \
                        "0.0147273000, 0.0168513000, 0.0209406000, 0.0296936000, 0.0500796000, 0.0979497000, 0.2107000000", \
                        "0.0180986000, 0.0214178000, 0.0278479000, 0.0392809000, 0.0599779000, 0.1078040000, 0.2205540000", \
                        "0.0189044000, 0.0240622000, 0.0341042000, 0.0518426000, 0.0811761000, 0.1307450000, 0.2432960000", \
                        "0.0110851000, 0.0189485000, 0.0342976000, 0.0617121000, 0.1070000000, 0.1786870000, 0.2963540000", \
                        "-0.0211883000, -0.0091256900, 0.0143204000, 0.0560898000, 0.1255880000, 0.2357710000, 0.4065380000", \
                        "-0.1175880000, -0.0991327000, -0.0631129000, 0.0009125010, 0.1069400000, 0.2755640000, 0.5373470000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0394138000, 0.0486520000, 0.0697918000, 0.1180310000, 0.2293610000, 0.4897620000, 1.1025900000", \
                        "0.0428200000, 0.0518058000, 0.0726891000, 0.1210160000, 0.2328950000, 0.4938760000, 1.1070800000", \
                        "0.0538515000, 0.0624756000, 0.0828453000, 0.1306360000, 0.2424700000, 0.5039910000, 1.1177700000", \
                        "0.0779068000, 0.0885963000, 0.1097460000, 0.1565550000, 0.2674840000, 0.5287700000, 1.1430300000", \
                        "0.1165660000, 0.1319600000, 0.1627120000, 0.2194910000, 0.3293850000, 0.5890810000, 1.2027400000", \
                        "0.1848140000, 0.2058080000, 0.2490810000, 0.3308170000, 0.4732080000, 0.7337180000, 1.3442900000", \
                        "0.3208620000, 0.3477010000, 0.4041660000, 0.5159980000, 0.7199390000, 1.0641000000, 1.6795200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0063980600, 0.0084222500, 0.0132157000, 0.0245255000, 0.0511498000, 0.1139280000, 0.2621170000", \
                        "0.0088905600, 0.0103302000, 0.0142285000, 0.0246301000, 0.0511594000, 0.1140020000, 0.2621300000", \
                        "0.0142932000, 0.0165110000, 0.0209092000, 0.0293455000, 0.0522826000, 0.1140060000, 0.2621600000", \
                        "0.0240447000, 0.0273499000, 0.0337920000, 0.0455269000, 0.0657361000, 0.1177390000, 0.2621400000", \
                        "0.0414478000, 0.0464179000, 0.0561620000, 0.0736355000, 0.1030670000, 0.1513560000, 0.2718020000", \
                        "0.0744528000, 0.0818268000, 0.0960920000, 0.1219970000, 0.1660480000, 0.2372710000, 0.3511620000", \
                        "0.1405220000, 0.1511260000, 0.1721410000, 0.2098760000, 0.2744700000, 0.3810640000, 0.5499930000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0412870000, 0.0530509000, 0.0807183000, 0.1458370000, 0.2992770000, 0.6610610000, 1.5143000000", \
                        "0.0411793000, 0.0530084000, 0.0807164000, 0.1458400000, 0.2992770000, 0.6610580000, 1.5143000000", \
                        "0.0425100000, 0.0532707000, 0.0806085000, 0.1458380000, 0.2992850000, 0.6610570000, 1.5143000000", \
                        "0.0561273000, 0.0645116000, 0.0868355000, 0.1464810000, 0.2992920000, 0.6610770000, 1.5142800000", \
                        "0.0782645000, 0.0912096000, 0.1175000000, 0.1676280000, 0.3031970000, 0.6610710000, 1.5142900000", \
                        "0.1148170000, 0.1328040000, 0.1691350000, 0.2361880000, 0.3574300000, 0.6723320000, 1.5143300000", \
                        "0.1806380000, 0.2028210000, 0.2511180000, 0.3466340000, 0.5132980000, 0.8014770000, 1.5411500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0128716000, 0.0147188000, 0.0188422000, 0.0279839000, 0.0486912000, 0.0967871000, 0.2096950000", \
                        "0.0173161000, 0.0191990000, 0.0231161000, 0.0321552000, 0.0528469000, 0.1009240000, 0.2138440000", \
                        "0.0231649000, 0.0259623000, 0.0316049000, 0.0421192000, 0.0627048000, 0.1107220000, 0.2235650000", \
                        "0.0280489000, 0.0322731000, 0.0408643000, 0.0568830000, 0.0846568000, 0.1336730000, 0.2463040000", \
                        "0.0264383000, 0.0328127000, 0.0458638000, 0.0704244000, 0.1129800000, 0.1825880000, 0.2994300000", \
                        "0.0038955200, 0.0135382000, 0.0332655000, 0.0705665000, 0.1356760000, 0.2423040000, 0.4106820000", \
                        "-0.0761405000, -0.0616076000, -0.0316798000, 0.0248769000, 0.1237830000, 0.2866410000, 0.5442500000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0506218000, 0.0596479000, 0.0804613000, 0.1283430000, 0.2394120000, 0.4996690000, 1.1124300000", \
                        "0.0550622000, 0.0639340000, 0.0845768000, 0.1325390000, 0.2440470000, 0.5047600000, 1.1178200000", \
                        "0.0662806000, 0.0749787000, 0.0953237000, 0.1429380000, 0.2544460000, 0.5156200000, 1.1291500000", \
                        "0.0890620000, 0.0990696000, 0.1200160000, 0.1673620000, 0.2784930000, 0.5396800000, 1.1536800000", \
                        "0.1269950000, 0.1405730000, 0.1681930000, 0.2226540000, 0.3347860000, 0.5957970000, 1.2100400000", \
                        "0.1925230000, 0.2120620000, 0.2516470000, 0.3258280000, 0.4604630000, 0.7264990000, 1.3408800000", \
                        "0.3272930000, 0.3531260000, 0.4064770000, 0.5093280000, 0.6940380000, 1.0170500000, 1.6443000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0090350600, 0.0112204000, 0.0161500000, 0.0274490000, 0.0540060000, 0.1167730000, 0.2648560000", \
                        "0.0106702000, 0.0123528000, 0.0166043000, 0.0273550000, 0.0539860000, 0.1167690000, 0.2648790000", \
                        "0.0165822000, 0.0186436000, 0.0228054000, 0.0313571000, 0.0548258000, 0.1167810000, 0.2649180000", \
                        "0.0267195000, 0.0298134000, 0.0359822000, 0.0473802000, 0.0674962000, 0.1201640000, 0.2649000000", \
                        "0.0441427000, 0.0489592000, 0.0584349000, 0.0756485000, 0.1048030000, 0.1529000000, 0.2744060000", \
                        "0.0752528000, 0.0827211000, 0.0973282000, 0.1236580000, 0.1678340000, 0.2389730000, 0.3526550000", \
                        "0.1338810000, 0.1457110000, 0.1683680000, 0.2083630000, 0.2750470000, 0.3825890000, 0.5514790000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0413698000, 0.0530813000, 0.0807252000, 0.1458360000, 0.2992790000, 0.6610660000, 1.5143000000", \
                        "0.0413859000, 0.0530982000, 0.0807284000, 0.1458370000, 0.2992820000, 0.6610650000, 1.5142900000", \
                        "0.0416682000, 0.0532234000, 0.0807491000, 0.1458380000, 0.2992770000, 0.6610600000, 1.5143000000", \
                        "0.0491112000, 0.0590160000, 0.0839335000, 0.1461150000, 0.2992830000, 0.6610700000, 1.5143000000", \
                        "0.0699271000, 0.0803348000, 0.1041530000, 0.1588550000, 0.3019250000, 0.6610900000, 1.5143200000", \
                        "0.1090800000, 0.1218370000, 0.1495030000, 0.2077840000, 0.3357380000, 0.6685660000, 1.5143600000", \
                        "0.1723380000, 0.1880960000, 0.2242960000, 0.2997450000, 0.4462450000, 0.7499690000, 1.5318500000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
