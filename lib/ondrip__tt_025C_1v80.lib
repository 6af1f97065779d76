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
            value : 0.0057748896;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057780632;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057749020;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057781902;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0110879466;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0110882792;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0110880211;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0110882370;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0084323161;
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
            capacitance : 0.0009393704;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009391481;
            internal_power () {
                fall_power ("scalar") { values ("0.0001041054"); }
                rise_power ("scalar") { values ("-0.0001077698"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009395928;
        }
        pin ("A_N") {
            capacitance : 0.0009616262;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009625482;
            internal_power () {
                fall_power ("scalar") { values ("-0.0001077698"); }
                rise_power ("scalar") { values ("0.0001041054"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009607042;
        }
        pin ("B") {
            capacitance : 0.0009209231;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009207869;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000409298"); }
                rise_power ("scalar") { values ("0.0000404508"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009210593;
        }
        pin ("B_N") {
            capacitance : 0.0009288584;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009292930;
            internal_power () {
                fall_power ("scalar") { values ("0.0000404508"); }
                rise_power ("scalar") { values ("-0.0000409298"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009284238;
        }
        pin ("CLK") {
            capacitance : 0.0069819245;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0069757282;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069881208;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.5286666667, 0.9675510613, 2.5000000000");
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
                    values ("0.0438668000, 0.0438817000, 0.0439049000, 0.0440216000, 0.0442408000, 0.0444143000, 0.0450820000", \
                        "0.0434911000, 0.0434785000, 0.0435082000, 0.0436273000, 0.0438545000, 0.0440320000, 0.0447022000", \
                        "0.0429966000, 0.0429959000, 0.0430200000, 0.0431415000, 0.0433638000, 0.0435406000, 0.0442256000", \
                        "0.0423988000, 0.0423927000, 0.0424332000, 0.0425489000, 0.0427638000, 0.0429390000, 0.0436259000", \
                        "0.0418821000, 0.0418715000, 0.0419135000, 0.0420448000, 0.0422450000, 0.0424142000, 0.0429829000", \
                        "0.0417263000, 0.0417116000, 0.0417446000, 0.0418536000, 0.0420194000, 0.0422013000, 0.0424994000", \
                        "0.0423741000, 0.0423250000, 0.0422928000, 0.0423108000, 0.0424257000, 0.0426079000, 0.0427740000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0099027000, 0.0099339000, 0.0100540000, 0.0103032000, 0.0104634000, 0.0105326000, 0.0085508000", \
                        "0.0097704000, 0.0098298000, 0.0099474000, 0.0101703000, 0.0103399000, 0.0104449000, 0.0085440000", \
                        "0.0095649000, 0.0096146000, 0.0097363000, 0.0099700000, 0.0101054000, 0.0102375000, 0.0085395000", \
                        "0.0092646000, 0.0093171000, 0.0094374000, 0.0096581000, 0.0097720000, 0.0099065000, 0.0086464000", \
                        "0.0089120000, 0.0089500000, 0.0090493000, 0.0092445000, 0.0092983000, 0.0094904000, 0.0089460000", \
                        "0.0087372000, 0.0087738000, 0.0088802000, 0.0090397000, 0.0090422000, 0.0092224000, 0.0094227000", \
                        "0.0088629000, 0.0088949000, 0.0089770000, 0.0090924000, 0.0091777000, 0.0094800000, 0.0097095000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6840011000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1811154000, 0.1921213000, 0.2160436000, 0.2670856000, 0.3812347000, 0.6598469000, 1.3789330000", \
                        "0.1856512000, 0.1966317000, 0.2205926000, 0.2715990000, 0.3857847000, 0.6643815000, 1.3837817000", \
                        "0.1932025000, 0.2041622000, 0.2280989000, 0.2791626000, 0.3932946000, 0.6720393000, 1.3914316000", \
                        "0.2075231000, 0.2185822000, 0.2424830000, 0.2934843000, 0.4075919000, 0.6864484000, 1.4058777000", \
                        "0.2326005000, 0.2438882000, 0.2681779000, 0.3194894000, 0.4339088000, 0.7130322000, 1.4324909000", \
                        "0.2578283000, 0.2696232000, 0.2948228000, 0.3477403000, 0.4646656000, 0.7452563000, 1.4649404000", \
                        "0.2681052000, 0.2807581000, 0.3075271000, 0.3626778000, 0.4814599000, 0.7632975000, 1.4858569000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0409181000, 0.0504605000, 0.0731998000, 0.1294283000, 0.2734531000, 0.6614635000, 1.6812077000", \
                        "0.0409244000, 0.0503983000, 0.0732189000, 0.1290540000, 0.2737694000, 0.6591768000, 1.6806365000", \
                        "0.0410929000, 0.0505127000, 0.0732478000, 0.1295678000, 0.2727711000, 0.6613120000, 1.6803352000", \
                        "0.0410202000, 0.0506251000, 0.0733177000, 0.1295317000, 0.2732231000, 0.6613919000, 1.6805772000", \
                        "0.0430381000, 0.0523541000, 0.0745423000, 0.1304216000, 0.2737957000, 0.6615481000, 1.6809077000", \
                        "0.0453846000, 0.0549675000, 0.0777887000, 0.1340215000, 0.2771409000, 0.6624378000, 1.6813125000", \
                        "0.0499660000, 0.0596915000, 0.0831814000, 0.1390087000, 0.2812938000, 0.6638950000, 1.6840011000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3596114000, 0.3711111000, 0.3929819000, 0.4328920000, 0.5027771000, 0.6406517000, 0.9577417000", \
                        "0.3618388000, 0.3732539000, 0.3951942000, 0.4352462000, 0.5049977000, 0.6425846000, 0.9602574000", \
                        "0.3709963000, 0.3824935000, 0.4047568000, 0.4443382000, 0.5143493000, 0.6512649000, 0.9699987000", \
                        "0.3978316000, 0.4091660000, 0.4314880000, 0.4709684000, 0.5409731000, 0.6778381000, 0.9971377000", \
                        "0.4682720000, 0.4797274000, 0.5015355000, 0.5415319000, 0.6115069000, 0.7484632000, 1.0679917000", \
                        "0.6417496000, 0.6529166000, 0.6748339000, 0.7146919000, 0.7844974000, 0.9219481000, 1.2419111000", \
                        "1.0180905000, 1.0310076000, 1.0561455000, 1.0995042000, 1.1732049000, 1.3121576000, 1.6324127000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0494975000, 0.0555124000, 0.0677875000, 0.0925621000, 0.1473437000, 0.2928643000, 0.6915237000", \
                        "0.0495370000, 0.0555006000, 0.0678078000, 0.0925569000, 0.1466555000, 0.2926035000, 0.6936228000", \
                        "0.0495045000, 0.0554790000, 0.0675651000, 0.0928362000, 0.1471483000, 0.2920520000, 0.6941254000", \
                        "0.0494736000, 0.0555968000, 0.0676084000, 0.0924273000, 0.1473253000, 0.2901363000, 0.6939235000", \
                        "0.0494994000, 0.0554884000, 0.0676984000, 0.0928511000, 0.1474355000, 0.2913564000, 0.6913574000", \
                        "0.0491253000, 0.0551817000, 0.0673763000, 0.0924862000, 0.1474893000, 0.2904082000, 0.6920392000", \
                        "0.0607368000, 0.0668206000, 0.0790761000, 0.1026747000, 0.1552513000, 0.2946832000, 0.6929545000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1690234000, 0.1801022000, 0.2040779000, 0.2552207000, 0.3695886000, 0.6489467000, 1.3686149000", \
                        "0.1736876000, 0.1847186000, 0.2087308000, 0.2598461000, 0.3742907000, 0.6536275000, 1.3733796000", \
                        "0.1837345000, 0.1947919000, 0.2188161000, 0.2699757000, 0.3843973000, 0.6637546000, 1.3835649000", \
                        "0.2055994000, 0.2166959000, 0.2407974000, 0.2919147000, 0.4064053000, 0.6857803000, 1.4056164000", \
                        "0.2488783000, 0.2601200000, 0.2845032000, 0.3359019000, 0.4504388000, 0.7298103000, 1.4497861000", \
                        "0.3130140000, 0.3251673000, 0.3510512000, 0.4044722000, 0.5209754000, 0.8008759000, 1.5209541000", \
                        "0.3795881000, 0.3939281000, 0.4238753000, 0.4826029000, 0.6032586000, 0.8844091000, 1.6056857000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0414681000, 0.0509103000, 0.0735315000, 0.1295991000, 0.2734782000, 0.6613867000, 1.6809232000", \
                        "0.0414290000, 0.0508310000, 0.0735116000, 0.1297951000, 0.2736430000, 0.6610373000, 1.6806750000", \
                        "0.0415248000, 0.0509164000, 0.0737071000, 0.1298889000, 0.2739435000, 0.6615952000, 1.6805443000", \
                        "0.0419008000, 0.0511592000, 0.0739057000, 0.1300082000, 0.2744462000, 0.6613743000, 1.6804959000", \
                        "0.0430689000, 0.0523448000, 0.0749149000, 0.1305382000, 0.2738973000, 0.6614152000, 1.6810077000", \
                        "0.0477336000, 0.0570591000, 0.0801701000, 0.1355568000, 0.2774456000, 0.6626171000, 1.6812189000", \
                        "0.0590916000, 0.0691808000, 0.0927273000, 0.1469213000, 0.2839941000, 0.6630324000, 1.6825307000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1826647000, 0.1937038000, 0.2177263000, 0.2687879000, 0.3831307000, 0.6625721000, 1.3822784000", \
                        "0.1877655000, 0.1988175000, 0.2228066000, 0.2738775000, 0.3883406000, 0.6676720000, 1.3871798000", \
                        "0.1983891000, 0.2094634000, 0.2334954000, 0.2845551000, 0.3990704000, 0.6784234000, 1.3982108000", \
                        "0.2186142000, 0.2296253000, 0.2536614000, 0.3048386000, 0.4193386000, 0.6986572000, 1.4185508000", \
                        "0.2571272000, 0.2683052000, 0.2925961000, 0.3438546000, 0.4584864000, 0.7378591000, 1.4578173000", \
                        "0.3169428000, 0.3288995000, 0.3545155000, 0.4076773000, 0.5239834000, 0.8036577000, 1.5238759000", \
                        "0.3830343000, 0.3968351000, 0.4257259000, 0.4835556000, 0.6038724000, 0.8852280000, 1.6058692000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0413975000, 0.0506993000, 0.0735819000, 0.1295884000, 0.2726743000, 0.6610763000, 1.6808791000", \
                        "0.0413684000, 0.0508930000, 0.0735344000, 0.1296133000, 0.2741200000, 0.6612653000, 1.6812269000", \
                        "0.0414057000, 0.0508424000, 0.0735877000, 0.1293474000, 0.2737728000, 0.6613759000, 1.6807769000", \
                        "0.0417642000, 0.0510023000, 0.0737811000, 0.1299260000, 0.2744575000, 0.6612930000, 1.6807713000", \
                        "0.0424758000, 0.0519353000, 0.0746739000, 0.1305022000, 0.2743830000, 0.6616043000, 1.6806876000", \
                        "0.0465580000, 0.0559448000, 0.0790263000, 0.1346457000, 0.2768929000, 0.6619530000, 1.6809474000", \
                        "0.0554184000, 0.0655546000, 0.0894079000, 0.1449447000, 0.2840620000, 0.6624413000, 1.6820523000");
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
                    values ("0.0441469000, 0.0441312000, 0.0441615000, 0.0442899000, 0.0445373000, 0.0446918000, 0.0453568000", \
                        "0.0437925000, 0.0437797000, 0.0438005000, 0.0439282000, 0.0441669000, 0.0443374000, 0.0450027000", \
                        "0.0432902000, 0.0432804000, 0.0433177000, 0.0434255000, 0.0436588000, 0.0438384000, 0.0445160000", \
                        "0.0426714000, 0.0426659000, 0.0426916000, 0.0428121000, 0.0430289000, 0.0432100000, 0.0438896000", \
                        "0.0421858000, 0.0421744000, 0.0422162000, 0.0423409000, 0.0425377000, 0.0427133000, 0.0432743000", \
                        "0.0421187000, 0.0421039000, 0.0421487000, 0.0422582000, 0.0423981000, 0.0425856000, 0.0428794000", \
                        "0.0428518000, 0.0428067000, 0.0427582000, 0.0427802000, 0.0428957000, 0.0430668000, 0.0432432000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0104384000, 0.0104903000, 0.0106364000, 0.0108578000, 0.0110012000, 0.0110494000, 0.0091600000", \
                        "0.0103305000, 0.0103968000, 0.0105288000, 0.0107385000, 0.0108994000, 0.0109405000, 0.0091505000", \
                        "0.0101696000, 0.0102272000, 0.0103710000, 0.0105756000, 0.0107158000, 0.0107809000, 0.0091866000", \
                        "0.0099471000, 0.0100047000, 0.0101405000, 0.0103304000, 0.0104521000, 0.0105185000, 0.0093563000", \
                        "0.0095793000, 0.0096111000, 0.0097119000, 0.0098854000, 0.0099841000, 0.0100767000, 0.0096078000", \
                        "0.0093233000, 0.0093632000, 0.0094760000, 0.0096293000, 0.0096283000, 0.0097380000, 0.0099963000", \
                        "0.0093879000, 0.0094142000, 0.0095064000, 0.0096309000, 0.0097163000, 0.0099423000, 0.0102215000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6839920000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1896767000, 0.2006242000, 0.2245782000, 0.2757566000, 0.3899771000, 0.6685942000, 1.3879377000", \
                        "0.1945155000, 0.2054691000, 0.2294188000, 0.2806461000, 0.3949386000, 0.6736487000, 1.3929173000", \
                        "0.2026353000, 0.2136050000, 0.2376292000, 0.2888303000, 0.4030768000, 0.6818055000, 1.4010058000", \
                        "0.2186969000, 0.2297407000, 0.2538023000, 0.3051052000, 0.4195610000, 0.6983385000, 1.4176652000", \
                        "0.2456727000, 0.2570061000, 0.2813209000, 0.3328747000, 0.4475641000, 0.7268043000, 1.4463345000", \
                        "0.2723470000, 0.2841631000, 0.3094799000, 0.3626930000, 0.4799671000, 0.7604449000, 1.4803962000", \
                        "0.2831677000, 0.2956941000, 0.3222392000, 0.3773882000, 0.4962847000, 0.7779700000, 1.5007131000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0408229000, 0.0503625000, 0.0732503000, 0.1290953000, 0.2724751000, 0.6602036000, 1.6809318000", \
                        "0.0409416000, 0.0504122000, 0.0733205000, 0.1291668000, 0.2725777000, 0.6598370000, 1.6806680000", \
                        "0.0411074000, 0.0504816000, 0.0736497000, 0.1290508000, 0.2732108000, 0.6594910000, 1.6812100000", \
                        "0.0414056000, 0.0509418000, 0.0736394000, 0.1294503000, 0.2729958000, 0.6597799000, 1.6812113000", \
                        "0.0434450000, 0.0526701000, 0.0749921000, 0.1306682000, 0.2737362000, 0.6586160000, 1.6804388000", \
                        "0.0459407000, 0.0554277000, 0.0784594000, 0.1345399000, 0.2777503000, 0.6615177000, 1.6806530000", \
                        "0.0498514000, 0.0595214000, 0.0825900000, 0.1388836000, 0.2813821000, 0.6649542000, 1.6839920000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3698129000, 0.3813523000, 0.4035392000, 0.4437125000, 0.5142261000, 0.6560215000, 0.9737541000", \
                        "0.3722350000, 0.3836773000, 0.4059343000, 0.4461526000, 0.5166168000, 0.6575376000, 0.9761225000", \
                        "0.3809536000, 0.3924857000, 0.4148197000, 0.4548714000, 0.5253920000, 0.6647020000, 0.9850271000", \
                        "0.4068783000, 0.4185091000, 0.4406590000, 0.4807075000, 0.5512336000, 0.6888346000, 1.0110049000", \
                        "0.4772912000, 0.4887011000, 0.5110899000, 0.5515344000, 0.6216855000, 0.7587654000, 1.0801076000", \
                        "0.6509489000, 0.6622463000, 0.6848806000, 0.7247455000, 0.7952015000, 0.9327837000, 1.2530354000", \
                        "1.0286907000, 1.0416477000, 1.0670103000, 1.1109981000, 1.1847111000, 1.3239437000, 1.6444050000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0499491000, 0.0559919000, 0.0683348000, 0.0931337000, 0.1512265000, 0.2976352000, 0.6932174000", \
                        "0.0499497000, 0.0560071000, 0.0683466000, 0.0931644000, 0.1492643000, 0.2968236000, 0.6933299000", \
                        "0.0499117000, 0.0559829000, 0.0683971000, 0.0930378000, 0.1483435000, 0.2960143000, 0.6939076000", \
                        "0.0498957000, 0.0559472000, 0.0684194000, 0.0931936000, 0.1485313000, 0.2931691000, 0.6959815000", \
                        "0.0498934000, 0.0559634000, 0.0683360000, 0.0931167000, 0.1490545000, 0.2914295000, 0.6941652000", \
                        "0.0496834000, 0.0559385000, 0.0682989000, 0.0933454000, 0.1491714000, 0.2907909000, 0.6927898000", \
                        "0.0608431000, 0.0672545000, 0.0792278000, 0.1029804000, 0.1557104000, 0.2945541000, 0.6918082000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1717311000, 0.1826891000, 0.2066293000, 0.2577606000, 0.3719388000, 0.6511464000, 1.3708310000", \
                        "0.1767021000, 0.1877273000, 0.2116969000, 0.2628814000, 0.3772131000, 0.6561501000, 1.3758045000", \
                        "0.1878212000, 0.1987873000, 0.2227853000, 0.2739581000, 0.3883543000, 0.6674452000, 1.3872674000", \
                        "0.2105839000, 0.2216139000, 0.2456194000, 0.2968649000, 0.4112745000, 0.6902389000, 1.4098973000", \
                        "0.2532598000, 0.2645373000, 0.2889069000, 0.3403565000, 0.4548943000, 0.7339924000, 1.4539802000", \
                        "0.3154942000, 0.3276427000, 0.3533082000, 0.4069422000, 0.5235275000, 0.8033459000, 1.5234774000", \
                        "0.3788305000, 0.3935349000, 0.4239995000, 0.4837227000, 0.6046373000, 0.8857752000, 1.6070203000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0408793000, 0.0503542000, 0.0732690000, 0.1291938000, 0.2728433000, 0.6585178000, 1.6808480000", \
                        "0.0409725000, 0.0503709000, 0.0733386000, 0.1289585000, 0.2723974000, 0.6603728000, 1.6812006000", \
                        "0.0410619000, 0.0505448000, 0.0734671000, 0.1293750000, 0.2723691000, 0.6600148000, 1.6803145000", \
                        "0.0412459000, 0.0507389000, 0.0735483000, 0.1294877000, 0.2724994000, 0.6593472000, 1.6812257000", \
                        "0.0423549000, 0.0517448000, 0.0748492000, 0.1300322000, 0.2729529000, 0.6586943000, 1.6803486000", \
                        "0.0470554000, 0.0568330000, 0.0797193000, 0.1355011000, 0.2764500000, 0.6606920000, 1.6808966000", \
                        "0.0598537000, 0.0702282000, 0.0939661000, 0.1480021000, 0.2844539000, 0.6626587000, 1.6823323000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1517483000, 0.1615948000, 0.1833660000, 0.2310599000, 0.3418573000, 0.6196726000, 1.3392771000", \
                        "0.1569498000, 0.1668175000, 0.1885963000, 0.2363372000, 0.3472423000, 0.6251761000, 1.3447221000", \
                        "0.1682682000, 0.1781758000, 0.2000009000, 0.2477192000, 0.3586538000, 0.6362510000, 1.3561911000", \
                        "0.1923781000, 0.2023391000, 0.2241762000, 0.2719320000, 0.3828095000, 0.6603048000, 1.3801849000", \
                        "0.2381857000, 0.2482707000, 0.2704185000, 0.3184808000, 0.4293300000, 0.7071947000, 1.4272627000", \
                        "0.3027244000, 0.3136389000, 0.3378167000, 0.3879155000, 0.5007151000, 0.7790490000, 1.4989903000", \
                        "0.3684518000, 0.3822561000, 0.4106570000, 0.4671772000, 0.5842490000, 0.8633261000, 1.5841260000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0371699000, 0.0460181000, 0.0678329000, 0.1226421000, 0.2677563000, 0.6584350000, 1.6804810000", \
                        "0.0372634000, 0.0460550000, 0.0680372000, 0.1226614000, 0.2673308000, 0.6578035000, 1.6804780000", \
                        "0.0374132000, 0.0462364000, 0.0680092000, 0.1227849000, 0.2678644000, 0.6577214000, 1.6804173000", \
                        "0.0377537000, 0.0465008000, 0.0683877000, 0.1229985000, 0.2676835000, 0.6582722000, 1.6805313000", \
                        "0.0392886000, 0.0479553000, 0.0694243000, 0.1239604000, 0.2687185000, 0.6578782000, 1.6802378000", \
                        "0.0447110000, 0.0537164000, 0.0754085000, 0.1294054000, 0.2708867000, 0.6571129000, 1.6803251000", \
                        "0.0569713000, 0.0665987000, 0.0893337000, 0.1423125000, 0.2782875000, 0.6598012000, 1.6812896000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1857383000, 0.1967100000, 0.2206793000, 0.2718198000, 0.3860903000, 0.6650515000, 1.3848230000", \
                        "0.1911228000, 0.2021225000, 0.2260712000, 0.2771945000, 0.3915528000, 0.6707654000, 1.3905075000", \
                        "0.2024116000, 0.2134150000, 0.2373890000, 0.2885731000, 0.4030092000, 0.6820517000, 1.4018614000", \
                        "0.2234557000, 0.2345009000, 0.2584722000, 0.3097279000, 0.4242683000, 0.7032724000, 1.4231088000", \
                        "0.2625674000, 0.2737428000, 0.2979908000, 0.3494119000, 0.4638538000, 0.7430952000, 1.4628320000", \
                        "0.3216078000, 0.3334914000, 0.3590449000, 0.4123169000, 0.5284470000, 0.8082033000, 1.5282670000", \
                        "0.3863200000, 0.4001684000, 0.4291419000, 0.4872040000, 0.6077252000, 0.8890264000, 1.6098203000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0407906000, 0.0503144000, 0.0732422000, 0.1288688000, 0.2722673000, 0.6604316000, 1.6811779000", \
                        "0.0410051000, 0.0504100000, 0.0733396000, 0.1291802000, 0.2723477000, 0.6589578000, 1.6803441000", \
                        "0.0410170000, 0.0505603000, 0.0734483000, 0.1293294000, 0.2725577000, 0.6593441000, 1.6811417000", \
                        "0.0412766000, 0.0507802000, 0.0736362000, 0.1295271000, 0.2726565000, 0.6595935000, 1.6811170000", \
                        "0.0420766000, 0.0515097000, 0.0743968000, 0.1299115000, 0.2734034000, 0.6598942000, 1.6812013000", \
                        "0.0459009000, 0.0556893000, 0.0786214000, 0.1343955000, 0.2759640000, 0.6605315000, 1.6802902000", \
                        "0.0552548000, 0.0656308000, 0.0893833000, 0.1449188000, 0.2834728000, 0.6619372000, 1.6812754000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
