/* Written by python -m ondrip.liberty from the ngspice runs of python -m ondrip.characterise. */
library ("ondrip__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values ("0.0000000000, 0.0083333333, 0.0166666667", \
            "0.0000000000, 0.0192088333, 0.0384176667", \
            "0.0000000000, 0.0442774167, 0.0885548333", \
            "0.0000000000, 0.1020616667, 0.2041233333", \
            "0.0000000000, 0.2352591667, 0.4705183333", \
            "0.0000000000, 0.5422858333, 1.0845716667", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sabl_and2_1") {
        leakage_power () {
            value : 0.0057609149;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057643652;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057606829;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057635093;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0110880573;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0110879175;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0110874058;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0110888812;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 22.5216000000;
        cell_leakage_power : 0.0084252167;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0010340747;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010342392;
            internal_power () {
                fall_power ("scalar") { values ("0.0003090377"); }
                rise_power ("scalar") { values ("-0.0003104579"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010339103;
        }
        pin ("A_N") {
            capacitance : 0.0010590477;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010597355;
            internal_power () {
                fall_power ("scalar") { values ("-0.0003104579"); }
                rise_power ("scalar") { values ("0.0003090377"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010583600;
        }
        pin ("B") {
            capacitance : 0.0009125072;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009127790;
            internal_power () {
                fall_power ("scalar") { values ("0.0001529589"); }
                rise_power ("scalar") { values ("-0.0001533218"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009122354;
        }
        pin ("B_N") {
            capacitance : 0.0009465728;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009465397;
            internal_power () {
                fall_power ("scalar") { values ("-0.0001533218"); }
                rise_power ("scalar") { values ("0.0001529589"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009466058;
        }
        pin ("CLK") {
            capacitance : 0.0053655126;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0053729904;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0053580347;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.4262666667, 0.8773137984, 2.5000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1844388267, 0.8333333333, 2.5000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("X") {
            direction : "output";
            function : "CLK&(A&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0358758000, 0.0358642000, 0.0359439000, 0.0361049000, 0.0363464000, 0.0365378000, 0.0371804000", \
                        "0.0355460000, 0.0355395000, 0.0356117000, 0.0357707000, 0.0360149000, 0.0362197000, 0.0368590000", \
                        "0.0351152000, 0.0351217000, 0.0351847000, 0.0353457000, 0.0355910000, 0.0357939000, 0.0364565000", \
                        "0.0345760000, 0.0345821000, 0.0346469000, 0.0348096000, 0.0350458000, 0.0352500000, 0.0359281000", \
                        "0.0341084000, 0.0341130000, 0.0341799000, 0.0343517000, 0.0345634000, 0.0347709000, 0.0353376000", \
                        "0.0339860000, 0.0339964000, 0.0340486000, 0.0341714000, 0.0343682000, 0.0345753000, 0.0348992000", \
                        "0.0347152000, 0.0346624000, 0.0346395000, 0.0346754000, 0.0348077000, 0.0350023000, 0.0351913000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0109936000, 0.0110440000, 0.0111801000, 0.0113949000, 0.0115668000, 0.0116252000, 0.0097556000", \
                        "0.0108781000, 0.0109089000, 0.0110487000, 0.0112707000, 0.0114736000, 0.0115386000, 0.0097357000", \
                        "0.0106477000, 0.0107103000, 0.0108386000, 0.0110443000, 0.0112445000, 0.0113177000, 0.0097186000", \
                        "0.0103488000, 0.0104024000, 0.0105317000, 0.0107354000, 0.0109045000, 0.0109805000, 0.0098263000", \
                        "0.0098049000, 0.0098390000, 0.0099400000, 0.0101282000, 0.0103085000, 0.0103824000, 0.0099227000", \
                        "0.0094577000, 0.0095004000, 0.0096092000, 0.0097874000, 0.0098203000, 0.0099734000, 0.0102052000", \
                        "0.0094447000, 0.0094791000, 0.0095734000, 0.0097379000, 0.0098791000, 0.0101002000, 0.0103430000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6822604000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1879697000, 0.1989345000, 0.2225352000, 0.2728051000, 0.3860280000, 0.6643026000, 1.3837974000", \
                        "0.1920310000, 0.2030242000, 0.2266337000, 0.2769212000, 0.3901209000, 0.6685638000, 1.3879266000", \
                        "0.1983967000, 0.2093319000, 0.2329466000, 0.2832578000, 0.3964992000, 0.6749272000, 1.3943044000", \
                        "0.2101292000, 0.2211473000, 0.2447751000, 0.2950806000, 0.4083184000, 0.6866789000, 1.4061110000", \
                        "0.2258776000, 0.2372163000, 0.2611673000, 0.3118089000, 0.4249645000, 0.7035069000, 1.4231052000", \
                        "0.2395849000, 0.2511573000, 0.2758097000, 0.3277828000, 0.4429970000, 0.7225380000, 1.4426327000", \
                        "0.2354616000, 0.2478422000, 0.2738928000, 0.3279007000, 0.4444104000, 0.7250386000, 1.4475038000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0399946000, 0.0490439000, 0.0713646000, 0.1265119000, 0.2718767000, 0.6576267000, 1.6793949000", \
                        "0.0400695000, 0.0491604000, 0.0713635000, 0.1265969000, 0.2719291000, 0.6591062000, 1.6796663000", \
                        "0.0402926000, 0.0492431000, 0.0714266000, 0.1268404000, 0.2719464000, 0.6588805000, 1.6797223000", \
                        "0.0404436000, 0.0493740000, 0.0715600000, 0.1268597000, 0.2719395000, 0.6591769000, 1.6799216000", \
                        "0.0418075000, 0.0508635000, 0.0726445000, 0.1275099000, 0.2722050000, 0.6589219000, 1.6797277000", \
                        "0.0430257000, 0.0523625000, 0.0748747000, 0.1305907000, 0.2738611000, 0.6613283000, 1.6800655000", \
                        "0.0466099000, 0.0561559000, 0.0790623000, 0.1347850000, 0.2781749000, 0.6631069000, 1.6822604000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3096074000, 0.3200583000, 0.3406197000, 0.3771266000, 0.4429523000, 0.5761665000, 0.8926849000", \
                        "0.3124452000, 0.3229075000, 0.3435420000, 0.3800795000, 0.4458174000, 0.5787336000, 0.8957555000", \
                        "0.3223052000, 0.3327204000, 0.3532416000, 0.3899199000, 0.4557411000, 0.5886247000, 0.9059143000", \
                        "0.3498626000, 0.3603528000, 0.3808483000, 0.4175272000, 0.4831382000, 0.6160506000, 0.9335911000", \
                        "0.4209439000, 0.4314544000, 0.4517403000, 0.4885337000, 0.5543645000, 0.6872058000, 1.0051959000", \
                        "0.5952057000, 0.6057327000, 0.6258698000, 0.6622664000, 0.7280440000, 0.8612855000, 1.1795104000", \
                        "0.9498808000, 0.9624169000, 0.9871532000, 1.0288514000, 1.1000206000, 1.2363819000, 1.5551773000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0433044000, 0.0490564000, 0.0603706000, 0.0844321000, 0.1394728000, 0.2859360000, 0.6919117000", \
                        "0.0433080000, 0.0488392000, 0.0604130000, 0.0846395000, 0.1394113000, 0.2856642000, 0.6920815000", \
                        "0.0433145000, 0.0488372000, 0.0604962000, 0.0843420000, 0.1392174000, 0.2844441000, 0.6908071000", \
                        "0.0434080000, 0.0490207000, 0.0604243000, 0.0845952000, 0.1392095000, 0.2839018000, 0.6911258000", \
                        "0.0433662000, 0.0488174000, 0.0604986000, 0.0844522000, 0.1395375000, 0.2838697000, 0.6869788000", \
                        "0.0426384000, 0.0484858000, 0.0600748000, 0.0841984000, 0.1395768000, 0.2847085000, 0.6897443000", \
                        "0.0579026000, 0.0640577000, 0.0755717000, 0.0982598000, 0.1499487000, 0.2901244000, 0.6893633000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1782431000, 0.1892631000, 0.2129041000, 0.2632066000, 0.3765011000, 0.6550229000, 1.3748482000", \
                        "0.1826382000, 0.1936349000, 0.2173210000, 0.2676158000, 0.3808577000, 0.6595619000, 1.3792043000", \
                        "0.1920299000, 0.2030697000, 0.2267019000, 0.2770104000, 0.3903513000, 0.6690304000, 1.3886587000", \
                        "0.2118671000, 0.2228925000, 0.2465232000, 0.2968492000, 0.4101153000, 0.6885499000, 1.4085294000", \
                        "0.2497689000, 0.2608924000, 0.2847587000, 0.3351616000, 0.4483356000, 0.7268347000, 1.4467147000", \
                        "0.3034511000, 0.3153233000, 0.3404429000, 0.3926325000, 0.5074122000, 0.7863974000, 1.5063096000", \
                        "0.3568366000, 0.3706584000, 0.3992973000, 0.4560223000, 0.5739674000, 0.8540565000, 1.5751527000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0403651000, 0.0494715000, 0.0716107000, 0.1267415000, 0.2719547000, 0.6594478000, 1.6800433000", \
                        "0.0405143000, 0.0494917000, 0.0716728000, 0.1266080000, 0.2718152000, 0.6595168000, 1.6801501000", \
                        "0.0404461000, 0.0495434000, 0.0717117000, 0.1273535000, 0.2720600000, 0.6588248000, 1.6801263000", \
                        "0.0404849000, 0.0494139000, 0.0716547000, 0.1269673000, 0.2711177000, 0.6575391000, 1.6792106000", \
                        "0.0412868000, 0.0501258000, 0.0723552000, 0.1276291000, 0.2721791000, 0.6594223000, 1.6799986000", \
                        "0.0445019000, 0.0537510000, 0.0763277000, 0.1316211000, 0.2731467000, 0.6577391000, 1.6801448000", \
                        "0.0544394000, 0.0645442000, 0.0871589000, 0.1410515000, 0.2805489000, 0.6617135000, 1.6815129000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1925428000, 0.2036156000, 0.2274542000, 0.2778190000, 0.3912817000, 0.6699960000, 1.3896815000", \
                        "0.1974769000, 0.2085789000, 0.2323801000, 0.2828033000, 0.3962826000, 0.6748317000, 1.3949457000", \
                        "0.2065958000, 0.2177005000, 0.2415548000, 0.2919483000, 0.4054733000, 0.6842883000, 1.4040950000", \
                        "0.2240100000, 0.2351429000, 0.2589839000, 0.3094390000, 0.4228499000, 0.7015895000, 1.4215294000", \
                        "0.2568847000, 0.2681656000, 0.2920297000, 0.3424682000, 0.4559155000, 0.7344788000, 1.4543557000", \
                        "0.3058894000, 0.3175771000, 0.3425363000, 0.3944729000, 0.5089878000, 0.7879276000, 1.5080539000", \
                        "0.3558799000, 0.3689159000, 0.3964687000, 0.4521510000, 0.5698481000, 0.8498230000, 1.5704808000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0410390000, 0.0500892000, 0.0720616000, 0.1272409000, 0.2706762000, 0.6594862000, 1.6801894000", \
                        "0.0413065000, 0.0501980000, 0.0721085000, 0.1272776000, 0.2716023000, 0.6586634000, 1.6795835000", \
                        "0.0412248000, 0.0501566000, 0.0721877000, 0.1271000000, 0.2710843000, 0.6582009000, 1.6795652000", \
                        "0.0414379000, 0.0503324000, 0.0722228000, 0.1271807000, 0.2723930000, 0.6570445000, 1.6795152000", \
                        "0.0414491000, 0.0505017000, 0.0724438000, 0.1278508000, 0.2712361000, 0.6581843000, 1.6799494000", \
                        "0.0442528000, 0.0535085000, 0.0757603000, 0.1309555000, 0.2721959000, 0.6598566000, 1.6794879000", \
                        "0.0510510000, 0.0609300000, 0.0838034000, 0.1391411000, 0.2796619000, 0.6609215000, 1.6806197000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        pin ("X_N") {
            direction : "output";
            function : "CLK&((A_N&B)|B_N)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0349223000, 0.0349320000, 0.0350075000, 0.0351827000, 0.0354391000, 0.0356256000, 0.0361495000", \
                        "0.0346394000, 0.0346538000, 0.0347232000, 0.0348999000, 0.0351425000, 0.0353384000, 0.0358751000", \
                        "0.0343034000, 0.0343205000, 0.0343923000, 0.0345625000, 0.0348047000, 0.0350006000, 0.0355644000", \
                        "0.0339540000, 0.0339750000, 0.0340438000, 0.0342178000, 0.0344448000, 0.0346482000, 0.0352393000", \
                        "0.0337600000, 0.0337785000, 0.0338435000, 0.0340101000, 0.0342193000, 0.0344219000, 0.0349448000", \
                        "0.0338694000, 0.0338785000, 0.0339301000, 0.0340626000, 0.0342541000, 0.0344688000, 0.0347721000", \
                        "0.0347495000, 0.0346953000, 0.0346739000, 0.0347276000, 0.0348590000, 0.0350505000, 0.0352312000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0078015000, 0.0078737000, 0.0080154000, 0.0082595000, 0.0084099000, 0.0084460000, 0.0067349000", \
                        "0.0077250000, 0.0077962000, 0.0079634000, 0.0081945000, 0.0083403000, 0.0084042000, 0.0067504000", \
                        "0.0076313000, 0.0077034000, 0.0078663000, 0.0080786000, 0.0082289000, 0.0083042000, 0.0068510000", \
                        "0.0075003000, 0.0075686000, 0.0077183000, 0.0079298000, 0.0080529000, 0.0081544000, 0.0070953000", \
                        "0.0073650000, 0.0074248000, 0.0075446000, 0.0077019000, 0.0078543000, 0.0079556000, 0.0075309000", \
                        "0.0073415000, 0.0073937000, 0.0075159000, 0.0077053000, 0.0077695000, 0.0077911000, 0.0080793000", \
                        "0.0076410000, 0.0076699000, 0.0077630000, 0.0079433000, 0.0080050000, 0.0082871000, 0.0085136000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6814485000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1443588000, 0.1546983000, 0.1773643000, 0.2261154000, 0.3371940000, 0.6143524000, 1.3340161000", \
                        "0.1487267000, 0.1590792000, 0.1817486000, 0.2305492000, 0.3416716000, 0.6191414000, 1.3384257000", \
                        "0.1561899000, 0.1665622000, 0.1892231000, 0.2379664000, 0.3492451000, 0.6267074000, 1.3458715000", \
                        "0.1697879000, 0.1801456000, 0.2028230000, 0.2516554000, 0.3629635000, 0.6404178000, 1.3596879000", \
                        "0.1906615000, 0.2013395000, 0.2246290000, 0.2739978000, 0.3858405000, 0.6633904000, 1.3829398000", \
                        "0.2113977000, 0.2225179000, 0.2464771000, 0.2973093000, 0.4105822000, 0.6888979000, 1.4090134000", \
                        "0.2105474000, 0.2228449000, 0.2488486000, 0.3023515000, 0.4176467000, 0.6970185000, 1.4178779000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0362270000, 0.0454268000, 0.0679866000, 0.1228194000, 0.2673261000, 0.6572926000, 1.6795057000", \
                        "0.0362879000, 0.0454235000, 0.0679954000, 0.1227057000, 0.2676702000, 0.6571806000, 1.6799546000", \
                        "0.0362508000, 0.0455720000, 0.0681329000, 0.1229735000, 0.2677311000, 0.6580096000, 1.6801690000", \
                        "0.0364477000, 0.0456921000, 0.0682158000, 0.1232785000, 0.2678183000, 0.6577265000, 1.6801140000", \
                        "0.0379885000, 0.0472918000, 0.0693560000, 0.1243411000, 0.2683375000, 0.6563880000, 1.6798775000", \
                        "0.0401779000, 0.0497544000, 0.0723122000, 0.1279170000, 0.2706497000, 0.6574606000, 1.6798923000", \
                        "0.0459201000, 0.0557149000, 0.0785808000, 0.1336191000, 0.2745538000, 0.6600536000, 1.6814485000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2872835000, 0.2974486000, 0.3173149000, 0.3530885000, 0.4178325000, 0.5506123000, 0.8686008000", \
                        "0.2904595000, 0.3005990000, 0.3205241000, 0.3563600000, 0.4210229000, 0.5527522000, 0.8719808000", \
                        "0.3009655000, 0.3112519000, 0.3312321000, 0.3667835000, 0.4315897000, 0.5629291000, 0.8826964000", \
                        "0.3299348000, 0.3399792000, 0.3599620000, 0.3958076000, 0.4604005000, 0.5918522000, 0.9116421000", \
                        "0.4033911000, 0.4135980000, 0.4335096000, 0.4692532000, 0.5337659000, 0.6654027000, 0.9830137000", \
                        "0.5792578000, 0.5892423000, 0.6091315000, 0.6445861000, 0.7092352000, 0.8407069000, 1.1583295000", \
                        "0.9294840000, 0.9421175000, 0.9661597000, 1.0075917000, 1.0773974000, 1.2121771000, 1.5297913000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0419212000, 0.0473563000, 0.0588374000, 0.0823719000, 0.1372168000, 0.2868374000, 0.6904558000", \
                        "0.0419896000, 0.0473437000, 0.0588424000, 0.0822707000, 0.1373357000, 0.2865280000, 0.6915239000", \
                        "0.0419154000, 0.0473674000, 0.0587789000, 0.0825475000, 0.1372740000, 0.2852051000, 0.6915565000", \
                        "0.0420101000, 0.0474866000, 0.0588667000, 0.0822914000, 0.1376792000, 0.2827257000, 0.6910445000", \
                        "0.0420214000, 0.0474186000, 0.0588465000, 0.0825839000, 0.1377110000, 0.2820294000, 0.6891329000", \
                        "0.0413349000, 0.0468761000, 0.0582400000, 0.0824586000, 0.1372010000, 0.2825414000, 0.6884544000", \
                        "0.0566912000, 0.0627967000, 0.0741594000, 0.0963345000, 0.1480743000, 0.2868674000, 0.6871124000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1316166000, 0.1419789000, 0.1646555000, 0.2133961000, 0.3245746000, 0.6020173000, 1.3216469000", \
                        "0.1363820000, 0.1467400000, 0.1694458000, 0.2182375000, 0.3294030000, 0.6069149000, 1.3265799000", \
                        "0.1468920000, 0.1572917000, 0.1800225000, 0.2287696000, 0.3401373000, 0.6175831000, 1.3372316000", \
                        "0.1691565000, 0.1795851000, 0.2022797000, 0.2511270000, 0.3624466000, 0.6400755000, 1.3596608000", \
                        "0.2088224000, 0.2196396000, 0.2429334000, 0.2924440000, 0.4041645000, 0.6816143000, 1.4014883000", \
                        "0.2619472000, 0.2739540000, 0.2992310000, 0.3510692000, 0.4646776000, 0.7431700000, 1.4632975000", \
                        "0.3034858000, 0.3187464000, 0.3496412000, 0.4079769000, 0.5257210000, 0.8048677000, 1.5260724000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0362809000, 0.0455135000, 0.0680582000, 0.1231186000, 0.2673739000, 0.6574517000, 1.6798034000", \
                        "0.0363720000, 0.0455396000, 0.0678951000, 0.1229313000, 0.2674130000, 0.6561271000, 1.6792148000", \
                        "0.0364242000, 0.0456200000, 0.0681437000, 0.1230506000, 0.2673805000, 0.6564095000, 1.6797011000", \
                        "0.0366559000, 0.0458907000, 0.0681479000, 0.1231174000, 0.2678966000, 0.6567903000, 1.6797047000", \
                        "0.0388993000, 0.0482285000, 0.0702553000, 0.1246805000, 0.2680102000, 0.6568508000, 1.6801094000", \
                        "0.0450364000, 0.0543784000, 0.0763221000, 0.1302780000, 0.2718751000, 0.6594114000, 1.6792909000", \
                        "0.0598862000, 0.0702601000, 0.0932898000, 0.1439953000, 0.2782540000, 0.6614665000, 1.6813108000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1146755000, 0.1239801000, 0.1446541000, 0.1906127000, 0.2994849000, 0.5767528000, 1.2959243000", \
                        "0.1197593000, 0.1290478000, 0.1497432000, 0.1957065000, 0.3045242000, 0.5818117000, 1.3009655000", \
                        "0.1308652000, 0.1401928000, 0.1608862000, 0.2069201000, 0.3156677000, 0.5924847000, 1.3121318000", \
                        "0.1543378000, 0.1637008000, 0.1844500000, 0.2304632000, 0.3393018000, 0.6166880000, 1.3360243000", \
                        "0.1945858000, 0.2044320000, 0.2259534000, 0.2725184000, 0.3818197000, 0.6591821000, 1.3785983000", \
                        "0.2465154000, 0.2577930000, 0.2816224000, 0.3310024000, 0.4418157000, 0.7195298000, 1.4392240000", \
                        "0.2857947000, 0.3003286000, 0.3300955000, 0.3865678000, 0.5018079000, 0.7793452000, 1.5002643000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0329113000, 0.0415717000, 0.0633336000, 0.1176204000, 0.2639233000, 0.6564873000, 1.6789660000", \
                        "0.0329395000, 0.0416076000, 0.0633460000, 0.1179444000, 0.2639278000, 0.6567250000, 1.6794393000", \
                        "0.0330854000, 0.0417886000, 0.0635416000, 0.1180638000, 0.2643413000, 0.6559741000, 1.6795203000", \
                        "0.0334690000, 0.0421821000, 0.0636941000, 0.1182486000, 0.2644594000, 0.6559856000, 1.6795211000", \
                        "0.0363521000, 0.0450091000, 0.0661007000, 0.1199452000, 0.2646262000, 0.6566884000, 1.6794425000", \
                        "0.0434925000, 0.0520599000, 0.0733591000, 0.1259781000, 0.2674564000, 0.6562966000, 1.6793240000", \
                        "0.0584519000, 0.0687413000, 0.0908197000, 0.1406073000, 0.2754113000, 0.6585003000, 1.6799284000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1407739000, 0.1510860000, 0.1737635000, 0.2224924000, 0.3336330000, 0.6111872000, 1.3308208000", \
                        "0.1458199000, 0.1561842000, 0.1788548000, 0.2276298000, 0.3387888000, 0.6160509000, 1.3359759000", \
                        "0.1559955000, 0.1663527000, 0.1890354000, 0.2378714000, 0.3490351000, 0.6266393000, 1.3462808000", \
                        "0.1756449000, 0.1860319000, 0.2087453000, 0.2575815000, 0.3688709000, 0.6464652000, 1.3659320000", \
                        "0.2108170000, 0.2215345000, 0.2446102000, 0.2939154000, 0.4055648000, 0.6833845000, 1.4031195000", \
                        "0.2599116000, 0.2716858000, 0.2965830000, 0.3482664000, 0.4617171000, 0.7396997000, 1.4598835000", \
                        "0.3015333000, 0.3159671000, 0.3457661000, 0.4033319000, 0.5211390000, 0.8004629000, 1.5209332000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0362555000, 0.0454734000, 0.0677566000, 0.1228698000, 0.2672264000, 0.6561508000, 1.6792420000", \
                        "0.0362738000, 0.0454989000, 0.0679584000, 0.1230546000, 0.2673494000, 0.6571883000, 1.6792302000", \
                        "0.0363461000, 0.0455637000, 0.0681483000, 0.1227482000, 0.2674118000, 0.6581167000, 1.6792161000", \
                        "0.0365639000, 0.0457814000, 0.0683132000, 0.1232152000, 0.2673497000, 0.6564517000, 1.6801457000", \
                        "0.0383460000, 0.0475193000, 0.0695693000, 0.1244897000, 0.2683078000, 0.6582033000, 1.6792976000", \
                        "0.0432670000, 0.0528161000, 0.0752199000, 0.1295179000, 0.2708125000, 0.6582862000, 1.6800434000", \
                        "0.0561558000, 0.0664896000, 0.0895841000, 0.1422075000, 0.2780859000, 0.6597880000, 1.6803009000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
