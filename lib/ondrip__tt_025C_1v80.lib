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
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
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
            value : 0.0057801186;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057851780;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057799875;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057850535;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0112386544;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0112375891;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0112382218;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0112383144;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0085103896;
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
            capacitance : 0.0009413877;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009411015;
            internal_power () {
                fall_power ("scalar") { values ("0.0001073043"); }
                rise_power ("scalar") { values ("-0.0001091882"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009416739;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.6632914000, 1.2632914000, 1.4232914000", \
                        "2.4130182000, 2.3730182000, 2.1730182000", \
                        "4.0533389000, 3.8133389000, 3.9733389000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5237549000, 1.5237549000, 1.5212549000", \
                        "2.1291687000, 2.1266687000, 2.1266687000", \
                        "3.3394825000, 3.3394825000, 3.3394825000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("A_N") {
            capacitance : 0.0009621022;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009628680;
            internal_power () {
                fall_power ("scalar") { values ("-0.0001091882"); }
                rise_power ("scalar") { values ("0.0001073043"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009613364;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.6185754000, 1.6585754000, 1.4185754000", \
                        "1.8458229000, 2.0058229000, 2.1658229000", \
                        "3.1651030000, 3.0051030000, 3.6451030000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5123307000, 1.5123307000, 1.5098307000", \
                        "2.1184267000, 2.1159267000, 2.1159267000", \
                        "3.3273817000, 3.3273817000, 3.3273817000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B") {
            capacitance : 0.0009209600;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009211484;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000414354"); }
                rise_power ("scalar") { values ("0.0000411920"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009207716;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.6632914000, 1.5832914000, 1.5832914000", \
                        "2.4130182000, 2.3730182000, 2.3330182000", \
                        "3.8133389000, 3.8133389000, 3.8133389000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.4112549000, 1.5112549000, 1.5012549000", \
                        "0.8566687000, 2.1066687000, 2.1066687000", \
                        "1.7494825000, 3.3194825000, 3.3194825000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B_N") {
            capacitance : 0.0009292823;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009293490;
            internal_power () {
                fall_power ("scalar") { values ("0.0000411920"); }
                rise_power ("scalar") { values ("-0.0000414354"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009292156;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.6185754000, 1.4185754000, 1.4185754000", \
                        "2.4458229000, 2.4058229000, 2.3258229000", \
                        "4.0451030000, 4.0451030000, 3.9651030000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5098307000, 1.4998307000, 1.4898307000", \
                        "2.1159267000, 2.1059267000, 2.0959267000", \
                        "3.3173817000, 3.3073817000, 3.3073817000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0069960994;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0069787274;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0070134714;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.5286666667, 1.0011054933, 2.5000000000");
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
                    values ("0.0454659000, 0.0454598000, 0.0455116000, 0.0456171000, 0.0458477000, 0.0459862000, 0.0467102000", \
                        "0.0450849000, 0.0450664000, 0.0451021000, 0.0452265000, 0.0454400000, 0.0456036000, 0.0463083000", \
                        "0.0445857000, 0.0445748000, 0.0446022000, 0.0447292000, 0.0449450000, 0.0451030000, 0.0458166000", \
                        "0.0439831000, 0.0439743000, 0.0440133000, 0.0441328000, 0.0443440000, 0.0445055000, 0.0452065000", \
                        "0.0434965000, 0.0434838000, 0.0435152000, 0.0436403000, 0.0438381000, 0.0440076000, 0.0445778000", \
                        "0.0433550000, 0.0433421000, 0.0433689000, 0.0434640000, 0.0436280000, 0.0438131000, 0.0441012000", \
                        "0.0439980000, 0.0439396000, 0.0439014000, 0.0439135000, 0.0440362000, 0.0442137000, 0.0443719000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0109667000, 0.0110560000, 0.0111685000, 0.0113874000, 0.0115730000, 0.0116582000, 0.0096654000", \
                        "0.0108687000, 0.0109200000, 0.0110564000, 0.0112866000, 0.0114165000, 0.0115447000, 0.0096445000", \
                        "0.0106478000, 0.0107023000, 0.0108309000, 0.0110636000, 0.0112198000, 0.0113188000, 0.0096406000", \
                        "0.0103247000, 0.0103792000, 0.0105025000, 0.0107245000, 0.0108236000, 0.0109595000, 0.0097233000", \
                        "0.0099517000, 0.0099834000, 0.0100841000, 0.0102657000, 0.0103892000, 0.0105260000, 0.0099968000", \
                        "0.0097424000, 0.0097831000, 0.0098879000, 0.0100714000, 0.0100636000, 0.0102331000, 0.0104415000", \
                        "0.0098441000, 0.0098706000, 0.0099502000, 0.0100841000, 0.0101794000, 0.0104463000, 0.0106876000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6831877000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1737439000, 0.1848204000, 0.2089579000, 0.2606044000, 0.3754828000, 0.6543171000, 1.3737596000", \
                        "0.1782286000, 0.1892343000, 0.2134105000, 0.2649942000, 0.3799074000, 0.6586675000, 1.3782576000", \
                        "0.1856344000, 0.1966702000, 0.2207821000, 0.2723678000, 0.3873055000, 0.6662820000, 1.3854925000", \
                        "0.1996169000, 0.2105875000, 0.2346115000, 0.2861081000, 0.4008768000, 0.6801056000, 1.3994551000", \
                        "0.2244042000, 0.2356249000, 0.2599834000, 0.3116591000, 0.4267608000, 0.7062269000, 1.4256903000", \
                        "0.2513065000, 0.2629336000, 0.2881075000, 0.3413170000, 0.4588956000, 0.7398489000, 1.4595241000", \
                        "0.2655334000, 0.2781063000, 0.3050250000, 0.3607843000, 0.4806112000, 0.7628085000, 1.4852581000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0406856000, 0.0503952000, 0.0733998000, 0.1296368000, 0.2742619000, 0.6606083000, 1.6799851000", \
                        "0.0407227000, 0.0502455000, 0.0734077000, 0.1298711000, 0.2734412000, 0.6598101000, 1.6799255000", \
                        "0.0407249000, 0.0502558000, 0.0733697000, 0.1296650000, 0.2744799000, 0.6603903000, 1.6808342000", \
                        "0.0405999000, 0.0500805000, 0.0733205000, 0.1300122000, 0.2732679000, 0.6611073000, 1.6806109000", \
                        "0.0421348000, 0.0514285000, 0.0744991000, 0.1308206000, 0.2746338000, 0.6613825000, 1.6807859000", \
                        "0.0441454000, 0.0536849000, 0.0772137000, 0.1345038000, 0.2777638000, 0.6607340000, 1.6809210000", \
                        "0.0492013000, 0.0591154000, 0.0828760000, 0.1401995000, 0.2832701000, 0.6662388000, 1.6831877000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3851808000, 0.3968569000, 0.4192940000, 0.4596755000, 0.5297889000, 0.6667671000, 0.9831263000", \
                        "0.3873489000, 0.3989966000, 0.4218899000, 0.4620015000, 0.5319275000, 0.6688591000, 0.9854416000", \
                        "0.3964538000, 0.4080678000, 0.4307773000, 0.4709878000, 0.5410702000, 0.6781278000, 0.9949764000", \
                        "0.4234345000, 0.4350025000, 0.4575740000, 0.4977740000, 0.5678615000, 0.7048265000, 1.0225771000", \
                        "0.4938446000, 0.5055301000, 0.5280500000, 0.5682847000, 0.6385860000, 0.7755071000, 1.0943486000", \
                        "0.6673437000, 0.6791431000, 0.7015731000, 0.7419192000, 0.8119254000, 0.9490373000, 1.2685905000", \
                        "1.0491644000, 1.0619627000, 1.0875472000, 1.1310309000, 1.2050663000, 1.3435263000, 1.6633518000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0511253000, 0.0570183000, 0.0689779000, 0.0935818000, 0.1480620000, 0.2913356000, 0.6922527000", \
                        "0.0511558000, 0.0570313000, 0.0690009000, 0.0932798000, 0.1479804000, 0.2913473000, 0.6920281000", \
                        "0.0510698000, 0.0571109000, 0.0688444000, 0.0935669000, 0.1474961000, 0.2913352000, 0.6908360000", \
                        "0.0511092000, 0.0570969000, 0.0688564000, 0.0935576000, 0.1476160000, 0.2913468000, 0.6917798000", \
                        "0.0511108000, 0.0569745000, 0.0689466000, 0.0934338000, 0.1478769000, 0.2912690000, 0.6922602000", \
                        "0.0510074000, 0.0570422000, 0.0688526000, 0.0933035000, 0.1480325000, 0.2912393000, 0.6916650000", \
                        "0.0614720000, 0.0679187000, 0.0796899000, 0.1025871000, 0.1541966000, 0.2936958000, 0.6919956000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1620363000, 0.1730952000, 0.1972779000, 0.2488909000, 0.3641812000, 0.6440082000, 1.3638655000", \
                        "0.1666508000, 0.1777208000, 0.2018887000, 0.2535189000, 0.3688058000, 0.6486175000, 1.3685199000", \
                        "0.1768910000, 0.1879781000, 0.2121414000, 0.2637695000, 0.3790620000, 0.6587473000, 1.3787621000", \
                        "0.1996566000, 0.2107633000, 0.2349449000, 0.2866058000, 0.4018063000, 0.6815383000, 1.4016100000", \
                        "0.2464302000, 0.2576650000, 0.2821150000, 0.3339153000, 0.4491631000, 0.7288609000, 1.4490474000", \
                        "0.3194038000, 0.3316531000, 0.3578052000, 0.4118345000, 0.5289843000, 0.8092255000, 1.5297729000", \
                        "0.3966406000, 0.4115087000, 0.4425000000, 0.5025385000, 0.6242993000, 0.9061152000, 1.6275809000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0412022000, 0.0506532000, 0.0737951000, 0.1302247000, 0.2741107000, 0.6612877000, 1.6804696000", \
                        "0.0411798000, 0.0507262000, 0.0738647000, 0.1305563000, 0.2746072000, 0.6611104000, 1.6802977000", \
                        "0.0412819000, 0.0507758000, 0.0738204000, 0.1304593000, 0.2744624000, 0.6608450000, 1.6805535000", \
                        "0.0413860000, 0.0508672000, 0.0739155000, 0.1307188000, 0.2747212000, 0.6599712000, 1.6802933000", \
                        "0.0425998000, 0.0519090000, 0.0748623000, 0.1310243000, 0.2747769000, 0.6607961000, 1.6807251000", \
                        "0.0477629000, 0.0573094000, 0.0805319000, 0.1364584000, 0.2776481000, 0.6614120000, 1.6800212000", \
                        "0.0607651000, 0.0712394000, 0.0953345000, 0.1494103000, 0.2860506000, 0.6631826000, 1.6819245000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1770526000, 0.1881271000, 0.2122904000, 0.2639298000, 0.3792189000, 0.6589689000, 1.3789666000", \
                        "0.1819686000, 0.1930498000, 0.2172120000, 0.2688355000, 0.3841354000, 0.6638172000, 1.3838517000", \
                        "0.1921430000, 0.2032365000, 0.2274174000, 0.2790407000, 0.3943188000, 0.6741897000, 1.3940841000", \
                        "0.2120285000, 0.2231777000, 0.2473406000, 0.2989888000, 0.4143017000, 0.6939473000, 1.4140258000", \
                        "0.2519895000, 0.2632197000, 0.2876108000, 0.3394669000, 0.4547396000, 0.7345827000, 1.4546936000", \
                        "0.3175036000, 0.3296450000, 0.3556695000, 0.4095877000, 0.5266470000, 0.8069356000, 1.5272901000", \
                        "0.3926668000, 0.4070614000, 0.4371651000, 0.4966287000, 0.6183208000, 0.9002757000, 1.6212449000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0412888000, 0.0507286000, 0.0737317000, 0.1302159000, 0.2744502000, 0.6602765000, 1.6805248000", \
                        "0.0412547000, 0.0507111000, 0.0737625000, 0.1303597000, 0.2745092000, 0.6603124000, 1.6806902000", \
                        "0.0412350000, 0.0507197000, 0.0738010000, 0.1301248000, 0.2740720000, 0.6612675000, 1.6805656000", \
                        "0.0413421000, 0.0509054000, 0.0738762000, 0.1301751000, 0.2748065000, 0.6604383000, 1.6806447000", \
                        "0.0421414000, 0.0515428000, 0.0745397000, 0.1310773000, 0.2752110000, 0.6604726000, 1.6801303000", \
                        "0.0467716000, 0.0565367000, 0.0798950000, 0.1357135000, 0.2774129000, 0.6619386000, 1.6806265000", \
                        "0.0579446000, 0.0683353000, 0.0923580000, 0.1477122000, 0.2855330000, 0.6626916000, 1.6815739000");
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
                    values ("0.0464600000, 0.0464484000, 0.0464724000, 0.0466049000, 0.0468317000, 0.0469851000, 0.0476714000", \
                        "0.0460796000, 0.0460643000, 0.0461038000, 0.0462278000, 0.0464499000, 0.0466004000, 0.0472979000", \
                        "0.0455532000, 0.0455478000, 0.0455687000, 0.0456964000, 0.0459106000, 0.0460707000, 0.0467775000", \
                        "0.0449008000, 0.0448857000, 0.0449164000, 0.0450484000, 0.0452525000, 0.0454155000, 0.0461066000", \
                        "0.0443756000, 0.0443688000, 0.0443991000, 0.0445179000, 0.0447106000, 0.0448803000, 0.0454427000", \
                        "0.0442384000, 0.0442265000, 0.0442533000, 0.0443500000, 0.0445034000, 0.0446867000, 0.0449733000", \
                        "0.0448894000, 0.0448378000, 0.0447861000, 0.0447992000, 0.0449163000, 0.0450877000, 0.0452587000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0110434000, 0.0111125000, 0.0112638000, 0.0114745000, 0.0116445000, 0.0116495000, 0.0097951000", \
                        "0.0109363000, 0.0110056000, 0.0111574000, 0.0113700000, 0.0115221000, 0.0115520000, 0.0097800000", \
                        "0.0107591000, 0.0108238000, 0.0109738000, 0.0111824000, 0.0113323000, 0.0113684000, 0.0098056000", \
                        "0.0105090000, 0.0105727000, 0.0107162000, 0.0108988000, 0.0110422000, 0.0110828000, 0.0099428000", \
                        "0.0101714000, 0.0102262000, 0.0103184000, 0.0105016000, 0.0106124000, 0.0106916000, 0.0102339000", \
                        "0.0099814000, 0.0100221000, 0.0101442000, 0.0103059000, 0.0103227000, 0.0104044000, 0.0106672000", \
                        "0.0101133000, 0.0101394000, 0.0102302000, 0.0103813000, 0.0104290000, 0.0106793000, 0.0109512000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6826085000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1786313000, 0.1895364000, 0.2135161000, 0.2648593000, 0.3794268000, 0.6581240000, 1.3774167000", \
                        "0.1832138000, 0.1940868000, 0.2180669000, 0.2694784000, 0.3840388000, 0.6627087000, 1.3822127000", \
                        "0.1910401000, 0.2019453000, 0.2258745000, 0.2772847000, 0.3918697000, 0.6706708000, 1.3901785000", \
                        "0.2054622000, 0.2163470000, 0.2402513000, 0.2916194000, 0.4061993000, 0.6852764000, 1.4047880000", \
                        "0.2309320000, 0.2421442000, 0.2664218000, 0.3181970000, 0.4330520000, 0.7122876000, 1.4319766000", \
                        "0.2590296000, 0.2705969000, 0.2956338000, 0.3489416000, 0.4664768000, 0.7472775000, 1.4670577000", \
                        "0.2739850000, 0.2863422000, 0.3131102000, 0.3688455000, 0.4885410000, 0.7709470000, 1.4932593000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0399152000, 0.0494725000, 0.0728596000, 0.1287317000, 0.2723084000, 0.6599339000, 1.6807888000", \
                        "0.0398180000, 0.0495066000, 0.0728667000, 0.1290283000, 0.2726411000, 0.6600796000, 1.6799327000", \
                        "0.0398695000, 0.0495279000, 0.0727928000, 0.1291021000, 0.2728497000, 0.6599913000, 1.6801894000", \
                        "0.0398846000, 0.0496039000, 0.0729282000, 0.1291740000, 0.2732771000, 0.6596125000, 1.6799916000", \
                        "0.0415367000, 0.0511437000, 0.0741584000, 0.1302288000, 0.2738979000, 0.6601840000, 1.6803847000", \
                        "0.0435161000, 0.0534364000, 0.0770034000, 0.1341379000, 0.2777792000, 0.6612176000, 1.6808099000", \
                        "0.0485149000, 0.0583528000, 0.0822432000, 0.1398165000, 0.2818887000, 0.6638603000, 1.6826085000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3965189000, 0.4082811000, 0.4311189000, 0.4718784000, 0.5428628000, 0.6800817000, 0.9968702000", \
                        "0.3986509000, 0.4105311000, 0.4334818000, 0.4742204000, 0.5451121000, 0.6825507000, 0.9993789000", \
                        "0.4073785000, 0.4193531000, 0.4421276000, 0.4829312000, 0.5538075000, 0.6911460000, 1.0085301000", \
                        "0.4334046000, 0.4451587000, 0.4681804000, 0.5088301000, 0.5798251000, 0.7172462000, 1.0351858000", \
                        "0.5038939000, 0.5161213000, 0.5390461000, 0.5795365000, 0.6503351000, 0.7879215000, 1.1065761000", \
                        "0.6779634000, 0.6899896000, 0.7128667000, 0.7535217000, 0.8243474000, 0.9619846000, 1.2814991000", \
                        "1.0607562000, 1.0740635000, 1.0999110000, 1.1439062000, 1.2182261000, 1.3571392000, 1.6772391000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0518960000, 0.0579875000, 0.0701209000, 0.0939132000, 0.1492730000, 0.2912874000, 0.6917863000", \
                        "0.0518748000, 0.0580396000, 0.0701003000, 0.0939364000, 0.1494122000, 0.2910541000, 0.6924894000", \
                        "0.0518758000, 0.0578505000, 0.0700462000, 0.0938846000, 0.1494878000, 0.2910299000, 0.6916926000", \
                        "0.0518864000, 0.0579996000, 0.0701194000, 0.0941217000, 0.1494060000, 0.2910307000, 0.6923018000", \
                        "0.0517980000, 0.0578999000, 0.0699100000, 0.0939168000, 0.1493531000, 0.2910540000, 0.6917321000", \
                        "0.0518508000, 0.0579948000, 0.0700736000, 0.0941095000, 0.1495389000, 0.2915920000, 0.6914945000", \
                        "0.0621778000, 0.0685486000, 0.0802592000, 0.1034775000, 0.1553802000, 0.2938011000, 0.6921375000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1598443000, 0.1707415000, 0.1946987000, 0.2461129000, 0.3607676000, 0.6399287000, 1.3597861000", \
                        "0.1644508000, 0.1753672000, 0.1993114000, 0.2506784000, 0.3653540000, 0.6446023000, 1.3642935000", \
                        "0.1750542000, 0.1859556000, 0.2099140000, 0.2612904000, 0.3759485000, 0.6552744000, 1.3750364000", \
                        "0.1985055000, 0.2094545000, 0.2333847000, 0.2847141000, 0.3993459000, 0.6786007000, 1.3983900000", \
                        "0.2453739000, 0.2565159000, 0.2808054000, 0.3323079000, 0.4469566000, 0.7264665000, 1.4461558000", \
                        "0.3148458000, 0.3271785000, 0.3535654000, 0.4077937000, 0.5245023000, 0.8046220000, 1.5245399000", \
                        "0.3850867000, 0.4007811000, 0.4330636000, 0.4945222000, 0.6163956000, 0.8980770000, 1.6196260000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0398918000, 0.0495472000, 0.0728548000, 0.1291665000, 0.2728999000, 0.6598697000, 1.6805648000", \
                        "0.0399161000, 0.0495709000, 0.0728652000, 0.1289101000, 0.2729655000, 0.6597475000, 1.6805594000", \
                        "0.0399113000, 0.0495579000, 0.0729275000, 0.1290805000, 0.2728822000, 0.6587879000, 1.6800377000", \
                        "0.0399801000, 0.0496441000, 0.0729077000, 0.1291172000, 0.2732280000, 0.6596192000, 1.6807161000", \
                        "0.0413000000, 0.0508860000, 0.0740535000, 0.1297346000, 0.2734165000, 0.6583919000, 1.6808057000", \
                        "0.0476351000, 0.0575656000, 0.0806643000, 0.1358944000, 0.2768222000, 0.6597840000, 1.6808694000", \
                        "0.0635224000, 0.0747061000, 0.0987069000, 0.1513252000, 0.2855280000, 0.6626914000, 1.6818543000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1403993000, 0.1500025000, 0.1714856000, 0.2189714000, 0.3299152000, 0.6077755000, 1.3273844000", \
                        "0.1452767000, 0.1548866000, 0.1763397000, 0.2238521000, 0.3347854000, 0.6125625000, 1.3322503000", \
                        "0.1563696000, 0.1660065000, 0.1874803000, 0.2349544000, 0.3458993000, 0.6235595000, 1.3433579000", \
                        "0.1811524000, 0.1907899000, 0.2122630000, 0.2597440000, 0.3705724000, 0.6483530000, 1.3681101000", \
                        "0.2299281000, 0.2397375000, 0.2616222000, 0.3093930000, 0.4202774000, 0.6983567000, 1.4181646000", \
                        "0.2991372000, 0.3105819000, 0.3350206000, 0.3858914000, 0.4984608000, 0.7769026000, 1.4969428000", \
                        "0.3691068000, 0.3839080000, 0.4144131000, 0.4731283000, 0.5913064000, 0.8705948000, 1.5914335000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0360098000, 0.0450007000, 0.0672768000, 0.1221301000, 0.2677091000, 0.6573163000, 1.6798942000", \
                        "0.0359950000, 0.0450348000, 0.0672239000, 0.1222156000, 0.2678554000, 0.6576672000, 1.6800315000", \
                        "0.0361735000, 0.0450716000, 0.0673155000, 0.1220584000, 0.2677073000, 0.6576296000, 1.6800111000", \
                        "0.0363283000, 0.0453030000, 0.0674408000, 0.1223824000, 0.2675572000, 0.6577173000, 1.6800204000", \
                        "0.0385989000, 0.0475728000, 0.0692479000, 0.1236294000, 0.2682402000, 0.6570430000, 1.6800820000", \
                        "0.0475984000, 0.0567404000, 0.0781757000, 0.1310469000, 0.2709674000, 0.6572393000, 1.6801420000", \
                        "0.0662552000, 0.0771485000, 0.0998017000, 0.1497769000, 0.2815367000, 0.6600089000, 1.6806082000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1763398000, 0.1872396000, 0.2111888000, 0.2625605000, 0.3773145000, 0.6567266000, 1.3764161000", \
                        "0.1812597000, 0.1921557000, 0.2161000000, 0.2675214000, 0.3821667000, 0.6615354000, 1.3813834000", \
                        "0.1916895000, 0.2025537000, 0.2265082000, 0.2778951000, 0.3925827000, 0.6719431000, 1.3917011000", \
                        "0.2120575000, 0.2229222000, 0.2468796000, 0.2982769000, 0.4129579000, 0.6922209000, 1.4120457000", \
                        "0.2527474000, 0.2638428000, 0.2880174000, 0.3395358000, 0.4541132000, 0.7336344000, 1.4535805000", \
                        "0.3174927000, 0.3295618000, 0.3555145000, 0.4093409000, 0.5257923000, 0.8059410000, 1.5259031000", \
                        "0.3908215000, 0.4055615000, 0.4361850000, 0.4962824000, 0.6176331000, 0.8994670000, 1.6204438000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0398948000, 0.0495588000, 0.0728912000, 0.1290464000, 0.2726244000, 0.6589407000, 1.6806985000", \
                        "0.0398715000, 0.0495947000, 0.0729335000, 0.1291535000, 0.2730972000, 0.6596851000, 1.6805770000", \
                        "0.0399155000, 0.0495378000, 0.0729293000, 0.1291645000, 0.2730040000, 0.6592985000, 1.6807326000", \
                        "0.0399319000, 0.0495861000, 0.0728613000, 0.1291791000, 0.2728398000, 0.6594060000, 1.6807956000", \
                        "0.0408455000, 0.0504470000, 0.0737509000, 0.1295308000, 0.2732466000, 0.6591680000, 1.6806024000", \
                        "0.0456763000, 0.0556600000, 0.0791924000, 0.1348961000, 0.2761373000, 0.6596481000, 1.6807955000", \
                        "0.0582832000, 0.0690798000, 0.0933509000, 0.1480963000, 0.2846111000, 0.6619085000, 1.6812333000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
