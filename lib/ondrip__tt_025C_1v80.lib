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
            value : 0.0057747316;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057778607;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057741517;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0057777506;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0110881240;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0110881692;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0110877519;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0110888502;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0084321737;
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
            capacitance : 0.0009400058;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009399606;
            internal_power () {
                fall_power ("scalar") { values ("0.0001054567"); }
                rise_power ("scalar") { values ("-0.0001090627"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009400510;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.6960240000, 1.2560240000, 1.4160240000", \
                        "2.4456900000, 2.3656900000, 2.1656900000", \
                        "4.0506579000, 3.9706579000, 3.8106579000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5494867000, 1.5494867000, 1.5469867000", \
                        "2.1553247000, 2.1553247000, 2.1528247000", \
                        "3.3705599000, 3.3705599000, 3.3705599000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("A_N") {
            capacitance : 0.0009621997;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009629028;
            internal_power () {
                fall_power ("scalar") { values ("-0.0001090627"); }
                rise_power ("scalar") { values ("0.0001054567"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009614966;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5675073000, 1.6475073000, 1.4075073000", \
                        "2.3917936000, 0.7117936000, 2.1517936000", \
                        "4.0357851000, 3.9557851000, 1.0757851000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5392445000, 1.5392445000, 1.5367445000", \
                        "2.1458897000, 2.1458897000, 2.1433897000", \
                        "3.3598104000, 3.3598104000, 3.3598104000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B") {
            capacitance : 0.0009222563;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009235183;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000407602"); }
                rise_power ("scalar") { values ("0.0000403618"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009209944;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.6560240000, 1.5760240000, 1.5760240000", \
                        "2.3656900000, 2.3656900000, 2.3256900000", \
                        "3.6506579000, 3.8106579000, 3.6506579000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.4369867000, 1.5469867000, 1.5269867000", \
                        "0.8828247000, 2.1328247000, 2.1328247000", \
                        "1.7805599000, 3.3505599000, 3.3505599000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B_N") {
            capacitance : 0.0009303655;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009292621;
            internal_power () {
                fall_power ("scalar") { values ("0.0000403618"); }
                rise_power ("scalar") { values ("-0.0000407602"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009314689;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.6875073000, 1.5675073000, 1.5675073000", \
                        "2.4317936000, 2.4317936000, 2.3517936000", \
                        "4.0757851000, 4.0757851000, 4.0357851000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5367445000, 1.5367445000, 1.5167445000", \
                        "2.1433897000, 2.1333897000, 2.1233897000", \
                        "3.3498104000, 3.3398104000, 3.3398104000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0069844962;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0069795356;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0069894567;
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
                    values ("0.0438871000, 0.0438676000, 0.0438873000, 0.0440229000, 0.0442461000, 0.0444138000, 0.0450935000", \
                        "0.0434927000, 0.0434810000, 0.0435116000, 0.0436280000, 0.0438509000, 0.0440316000, 0.0446921000", \
                        "0.0429944000, 0.0429983000, 0.0430233000, 0.0431451000, 0.0433679000, 0.0435413000, 0.0442264000", \
                        "0.0423989000, 0.0423946000, 0.0424315000, 0.0425494000, 0.0427589000, 0.0429414000, 0.0436267000", \
                        "0.0418850000, 0.0418775000, 0.0419163000, 0.0420437000, 0.0422450000, 0.0424217000, 0.0429843000", \
                        "0.0417207000, 0.0417248000, 0.0417452000, 0.0418568000, 0.0420188000, 0.0422114000, 0.0424962000", \
                        "0.0423805000, 0.0423212000, 0.0422883000, 0.0423090000, 0.0424262000, 0.0426031000, 0.0427754000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0098864000, 0.0099283000, 0.0100456000, 0.0102903000, 0.0104219000, 0.0105310000, 0.0085431000", \
                        "0.0097726000, 0.0098236000, 0.0099548000, 0.0101668000, 0.0103176000, 0.0104483000, 0.0085402000", \
                        "0.0095632000, 0.0096180000, 0.0097434000, 0.0099768000, 0.0101116000, 0.0102394000, 0.0085411000", \
                        "0.0092671000, 0.0093183000, 0.0094345000, 0.0096570000, 0.0097801000, 0.0099074000, 0.0086462000", \
                        "0.0089095000, 0.0089505000, 0.0090484000, 0.0092300000, 0.0093057000, 0.0094964000, 0.0089445000", \
                        "0.0087326000, 0.0087828000, 0.0088853000, 0.0090379000, 0.0090405000, 0.0092194000, 0.0094176000", \
                        "0.0088552000, 0.0088822000, 0.0089798000, 0.0090993000, 0.0091770000, 0.0094723000, 0.0097097000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6839370000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1811016000, 0.1920878000, 0.2160327000, 0.2670589000, 0.3811577000, 0.6596971000, 1.3791312000", \
                        "0.1856410000, 0.1966490000, 0.2205618000, 0.2715991000, 0.3857487000, 0.6644436000, 1.3835910000", \
                        "0.1931777000, 0.2041783000, 0.2281323000, 0.2791651000, 0.3933515000, 0.6720178000, 1.3914220000", \
                        "0.2075483000, 0.2185526000, 0.2424803000, 0.2934841000, 0.4076613000, 0.6864953000, 1.4058729000", \
                        "0.2325886000, 0.2438770000, 0.2681305000, 0.3194933000, 0.4338841000, 0.7126089000, 1.4323694000", \
                        "0.2578192000, 0.2696220000, 0.2948320000, 0.3477208000, 0.4646852000, 0.7453062000, 1.4651619000", \
                        "0.2681364000, 0.2807873000, 0.3075240000, 0.3627038000, 0.4814480000, 0.7634779000, 1.4858972000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0408670000, 0.0503615000, 0.0731743000, 0.1293765000, 0.2729708000, 0.6610913000, 1.6804941000", \
                        "0.0409087000, 0.0505292000, 0.0732498000, 0.1290330000, 0.2730622000, 0.6596582000, 1.6811720000", \
                        "0.0410543000, 0.0505833000, 0.0734366000, 0.1295327000, 0.2737064000, 0.6613188000, 1.6803695000", \
                        "0.0410346000, 0.0505072000, 0.0733092000, 0.1295308000, 0.2740727000, 0.6615296000, 1.6805560000", \
                        "0.0429046000, 0.0523767000, 0.0745267000, 0.1302430000, 0.2738683000, 0.6595351000, 1.6811545000", \
                        "0.0453821000, 0.0549511000, 0.0778168000, 0.1340568000, 0.2771549000, 0.6614212000, 1.6810828000", \
                        "0.0499580000, 0.0597656000, 0.0831605000, 0.1390486000, 0.2812503000, 0.6663373000, 1.6839370000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3598163000, 0.3711251000, 0.3929827000, 0.4328965000, 0.5028843000, 0.6406434000, 0.9577446000", \
                        "0.3618007000, 0.3731773000, 0.3951443000, 0.4352477000, 0.5049842000, 0.6424832000, 0.9602476000", \
                        "0.3710158000, 0.3824725000, 0.4047641000, 0.4445304000, 0.5142497000, 0.6512887000, 0.9700967000", \
                        "0.3978522000, 0.4092209000, 0.4315306000, 0.4709852000, 0.5409376000, 0.6779352000, 0.9970858000", \
                        "0.4682801000, 0.4795458000, 0.5017816000, 0.5414424000, 0.6114716000, 0.7485378000, 1.0680230000", \
                        "0.6416638000, 0.6528682000, 0.6749444000, 0.7146872000, 0.7844242000, 0.9218497000, 1.2418160000", \
                        "1.0181851000, 1.0308853000, 1.0560920000, 1.0998235000, 1.1731944000, 1.3121176000, 1.6322417000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0494992000, 0.0555369000, 0.0677016000, 0.0925228000, 0.1475441000, 0.2927107000, 0.6913142000", \
                        "0.0493126000, 0.0554335000, 0.0676997000, 0.0925544000, 0.1466815000, 0.2925880000, 0.6933114000", \
                        "0.0493285000, 0.0554676000, 0.0675794000, 0.0925570000, 0.1469175000, 0.2916992000, 0.6936351000", \
                        "0.0494779000, 0.0555218000, 0.0676736000, 0.0923368000, 0.1474565000, 0.2903213000, 0.6944992000", \
                        "0.0494894000, 0.0555095000, 0.0677946000, 0.0928601000, 0.1473367000, 0.2913316000, 0.6917944000", \
                        "0.0491035000, 0.0552819000, 0.0673747000, 0.0924836000, 0.1474712000, 0.2901130000, 0.6928902000", \
                        "0.0609317000, 0.0669410000, 0.0790720000, 0.1022783000, 0.1552736000, 0.2943117000, 0.6923715000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1690424000, 0.1800781000, 0.2041115000, 0.2552296000, 0.3695586000, 0.6489532000, 1.3686518000", \
                        "0.1736965000, 0.1847363000, 0.2087383000, 0.2598954000, 0.3742620000, 0.6536271000, 1.3733883000", \
                        "0.1837437000, 0.1947729000, 0.2188397000, 0.2699757000, 0.3844193000, 0.6637807000, 1.3835314000", \
                        "0.2056062000, 0.2167335000, 0.2407659000, 0.2918875000, 0.4064074000, 0.6856991000, 1.4056193000", \
                        "0.2489165000, 0.2601306000, 0.2845111000, 0.3359098000, 0.4504493000, 0.7298306000, 1.4498349000", \
                        "0.3130349000, 0.3251793000, 0.3510665000, 0.4044876000, 0.5210276000, 0.8008913000, 1.5208525000", \
                        "0.3795583000, 0.3939526000, 0.4237858000, 0.4826316000, 0.6031958000, 0.8845615000, 1.6058131000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0413510000, 0.0507527000, 0.0737270000, 0.1296000000, 0.2726862000, 0.6614035000, 1.6806815000", \
                        "0.0414290000, 0.0508303000, 0.0736177000, 0.1296878000, 0.2734530000, 0.6605610000, 1.6806755000", \
                        "0.0416341000, 0.0509184000, 0.0736595000, 0.1300302000, 0.2738900000, 0.6608928000, 1.6806906000", \
                        "0.0419138000, 0.0511594000, 0.0738748000, 0.1300212000, 0.2743614000, 0.6613544000, 1.6806307000", \
                        "0.0429684000, 0.0523104000, 0.0749165000, 0.1305485000, 0.2739133000, 0.6612856000, 1.6807903000", \
                        "0.0477359000, 0.0570575000, 0.0799882000, 0.1355550000, 0.2773002000, 0.6626104000, 1.6812767000", \
                        "0.0591587000, 0.0691854000, 0.0927176000, 0.1470193000, 0.2848135000, 0.6630153000, 1.6823385000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1826717000, 0.1936970000, 0.2177090000, 0.2687959000, 0.3832493000, 0.6625474000, 1.3822825000", \
                        "0.1877343000, 0.1988176000, 0.2227847000, 0.2739203000, 0.3882625000, 0.6676395000, 1.3874053000", \
                        "0.1983892000, 0.2094812000, 0.2334927000, 0.2846073000, 0.3990613000, 0.6784184000, 1.3982064000", \
                        "0.2185587000, 0.2296193000, 0.2536554000, 0.3048321000, 0.4193171000, 0.6986504000, 1.4185446000", \
                        "0.2570973000, 0.2683277000, 0.2925887000, 0.3438462000, 0.4584848000, 0.7378516000, 1.4578164000", \
                        "0.3169500000, 0.3288897000, 0.3544938000, 0.4077000000, 0.5239915000, 0.8036507000, 1.5238612000", \
                        "0.3830308000, 0.3967871000, 0.4257327000, 0.4835766000, 0.6038855000, 0.8851784000, 1.6060367000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0412686000, 0.0507453000, 0.0735481000, 0.1296439000, 0.2740333000, 0.6605681000, 1.6808538000", \
                        "0.0413138000, 0.0508677000, 0.0735639000, 0.1296151000, 0.2727752000, 0.6603047000, 1.6808205000", \
                        "0.0413917000, 0.0509715000, 0.0736085000, 0.1297106000, 0.2737050000, 0.6613700000, 1.6807834000", \
                        "0.0416059000, 0.0510018000, 0.0737811000, 0.1299522000, 0.2744500000, 0.6612648000, 1.6807788000", \
                        "0.0424700000, 0.0519631000, 0.0746765000, 0.1304984000, 0.2744947000, 0.6616004000, 1.6806747000", \
                        "0.0465616000, 0.0561100000, 0.0791605000, 0.1342513000, 0.2764650000, 0.6619439000, 1.6809497000", \
                        "0.0554193000, 0.0655711000, 0.0893316000, 0.1449240000, 0.2832697000, 0.6624477000, 1.6816563000");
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
                    values ("0.0441481000, 0.0441330000, 0.0441688000, 0.0442953000, 0.0445380000, 0.0446926000, 0.0453500000", \
                        "0.0437941000, 0.0437841000, 0.0438036000, 0.0439306000, 0.0441681000, 0.0443376000, 0.0450036000", \
                        "0.0432922000, 0.0432856000, 0.0433148000, 0.0434254000, 0.0436580000, 0.0438430000, 0.0445208000", \
                        "0.0426710000, 0.0426664000, 0.0426952000, 0.0428147000, 0.0430310000, 0.0432130000, 0.0438896000", \
                        "0.0421848000, 0.0421769000, 0.0422154000, 0.0423414000, 0.0425376000, 0.0427194000, 0.0432761000", \
                        "0.0421180000, 0.0421086000, 0.0421465000, 0.0422478000, 0.0424042000, 0.0425892000, 0.0428858000", \
                        "0.0428506000, 0.0428058000, 0.0427585000, 0.0427805000, 0.0428990000, 0.0430662000, 0.0432448000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0104389000, 0.0105065000, 0.0106294000, 0.0108439000, 0.0110007000, 0.0110423000, 0.0091502000", \
                        "0.0103321000, 0.0103899000, 0.0105267000, 0.0107313000, 0.0109065000, 0.0109424000, 0.0091505000", \
                        "0.0101658000, 0.0102253000, 0.0103647000, 0.0105641000, 0.0107194000, 0.0107694000, 0.0091841000", \
                        "0.0099439000, 0.0100029000, 0.0101394000, 0.0103226000, 0.0104484000, 0.0105111000, 0.0093552000", \
                        "0.0095748000, 0.0096087000, 0.0097080000, 0.0098769000, 0.0099986000, 0.0100683000, 0.0096108000", \
                        "0.0093179000, 0.0093598000, 0.0094754000, 0.0096236000, 0.0096287000, 0.0097347000, 0.0099939000", \
                        "0.0093840000, 0.0094108000, 0.0095036000, 0.0096236000, 0.0096950000, 0.0099402000, 0.0102192000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6840042000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1896659000, 0.2006045000, 0.2245530000, 0.2757424000, 0.3899787000, 0.6686009000, 1.3879332000", \
                        "0.1944839000, 0.2054439000, 0.2293816000, 0.2806023000, 0.3948910000, 0.6735304000, 1.3928711000", \
                        "0.2025964000, 0.2135978000, 0.2375912000, 0.2888268000, 0.4031690000, 0.6815537000, 1.4012129000", \
                        "0.2187021000, 0.2297598000, 0.2537430000, 0.3050649000, 0.4195429000, 0.6982587000, 1.4176697000", \
                        "0.2456761000, 0.2570015000, 0.2813017000, 0.3328760000, 0.4476349000, 0.7264604000, 1.4463087000", \
                        "0.2723126000, 0.2840529000, 0.3094412000, 0.3625926000, 0.4799344000, 0.7604742000, 1.4802306000", \
                        "0.2831101000, 0.2956601000, 0.3221972000, 0.3773572000, 0.4962872000, 0.7778935000, 1.5006572000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0408422000, 0.0504134000, 0.0732356000, 0.1290922000, 0.2724182000, 0.6601122000, 1.6807940000", \
                        "0.0410004000, 0.0503484000, 0.0732888000, 0.1291756000, 0.2724620000, 0.6601419000, 1.6808751000", \
                        "0.0411467000, 0.0505453000, 0.0733517000, 0.1292819000, 0.2725773000, 0.6600023000, 1.6810041000", \
                        "0.0414288000, 0.0508744000, 0.0737002000, 0.1296093000, 0.2727601000, 0.6598754000, 1.6811868000", \
                        "0.0434208000, 0.0527143000, 0.0750549000, 0.1303328000, 0.2733435000, 0.6603781000, 1.6804976000", \
                        "0.0459289000, 0.0553512000, 0.0784915000, 0.1346318000, 0.2774538000, 0.6619073000, 1.6812399000", \
                        "0.0498635000, 0.0595173000, 0.0825796000, 0.1388829000, 0.2813061000, 0.6649123000, 1.6840042000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3698295000, 0.3813673000, 0.4035312000, 0.4436556000, 0.5142077000, 0.6560084000, 0.9737646000", \
                        "0.3722014000, 0.3835620000, 0.4061866000, 0.4460611000, 0.5165162000, 0.6576124000, 0.9762490000", \
                        "0.3809405000, 0.3923574000, 0.4147503000, 0.4548620000, 0.5253794000, 0.6646623000, 0.9850463000", \
                        "0.4070558000, 0.4185145000, 0.4406943000, 0.4807260000, 0.5512736000, 0.6888556000, 1.0110501000", \
                        "0.4773107000, 0.4886748000, 0.5111796000, 0.5512967000, 0.6215018000, 0.7589349000, 1.0801609000", \
                        "0.6510058000, 0.6625151000, 0.6846060000, 0.7247345000, 0.7951366000, 0.9327467000, 1.2530561000", \
                        "1.0286538000, 1.0416348000, 1.0669947000, 1.1109648000, 1.1846925000, 1.3240552000, 1.6443864000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0499514000, 0.0559400000, 0.0683016000, 0.0932034000, 0.1510906000, 0.2977041000, 0.6935213000", \
                        "0.0499110000, 0.0560125000, 0.0682699000, 0.0931507000, 0.1496257000, 0.2970896000, 0.6933225000", \
                        "0.0498041000, 0.0560679000, 0.0682523000, 0.0931314000, 0.1483400000, 0.2958536000, 0.6940751000", \
                        "0.0499207000, 0.0559683000, 0.0683591000, 0.0932017000, 0.1486054000, 0.2931793000, 0.6959552000", \
                        "0.0498301000, 0.0559663000, 0.0682528000, 0.0929379000, 0.1490707000, 0.2912910000, 0.6947128000", \
                        "0.0498177000, 0.0558657000, 0.0683085000, 0.0933489000, 0.1492364000, 0.2906387000, 0.6930324000", \
                        "0.0609580000, 0.0673346000, 0.0792709000, 0.1029775000, 0.1558500000, 0.2944373000, 0.6918082000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1716914000, 0.1826610000, 0.2066054000, 0.2577333000, 0.3720598000, 0.6511908000, 1.3708435000", \
                        "0.1767117000, 0.1876799000, 0.2116721000, 0.2628762000, 0.3771715000, 0.6563415000, 1.3757873000", \
                        "0.1878008000, 0.1987819000, 0.2227756000, 0.2739877000, 0.3883290000, 0.6674827000, 1.3872354000", \
                        "0.2104920000, 0.2215952000, 0.2455693000, 0.2968452000, 0.4112515000, 0.6902693000, 1.4098797000", \
                        "0.2533132000, 0.2645340000, 0.2889198000, 0.3403422000, 0.4548090000, 0.7340650000, 1.4539395000", \
                        "0.3154613000, 0.3275430000, 0.3532941000, 0.4071105000, 0.5235284000, 0.8033145000, 1.5235006000", \
                        "0.3788211000, 0.3935255000, 0.4239827000, 0.4837201000, 0.6046316000, 0.8857520000, 1.6069331000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0408942000, 0.0503325000, 0.0732048000, 0.1291724000, 0.2721382000, 0.6584637000, 1.6806426000", \
                        "0.0409781000, 0.0503557000, 0.0734828000, 0.1290419000, 0.2722088000, 0.6590603000, 1.6812021000", \
                        "0.0410595000, 0.0505436000, 0.0736070000, 0.1291536000, 0.2725450000, 0.6587509000, 1.6802450000", \
                        "0.0411826000, 0.0507298000, 0.0735101000, 0.1293256000, 0.2727856000, 0.6591960000, 1.6812254000", \
                        "0.0423537000, 0.0517834000, 0.0746240000, 0.1300321000, 0.2734229000, 0.6585071000, 1.6805394000", \
                        "0.0470911000, 0.0568405000, 0.0797198000, 0.1354920000, 0.2764437000, 0.6607045000, 1.6809041000", \
                        "0.0598570000, 0.0702192000, 0.0939722000, 0.1480041000, 0.2844539000, 0.6626525000, 1.6825298000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1517135000, 0.1615742000, 0.1833451000, 0.2310356000, 0.3418371000, 0.6195946000, 1.3391516000", \
                        "0.1569274000, 0.1667701000, 0.1885740000, 0.2362602000, 0.3472164000, 0.6249006000, 1.3447377000", \
                        "0.1682846000, 0.1781540000, 0.1999793000, 0.2477128000, 0.3586360000, 0.6363989000, 1.3562214000", \
                        "0.1924198000, 0.2023211000, 0.2241631000, 0.2719140000, 0.3828082000, 0.6603667000, 1.3801621000", \
                        "0.2382042000, 0.2482455000, 0.2703877000, 0.3184670000, 0.4292976000, 0.7072212000, 1.4272419000", \
                        "0.3025130000, 0.3136247000, 0.3377658000, 0.3879147000, 0.5007041000, 0.7790995000, 1.4987274000", \
                        "0.3684732000, 0.3820107000, 0.4106871000, 0.4671619000, 0.5841770000, 0.8631348000, 1.5840961000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0371820000, 0.0460228000, 0.0678161000, 0.1223581000, 0.2677857000, 0.6585047000, 1.6805317000", \
                        "0.0372691000, 0.0461056000, 0.0680392000, 0.1223261000, 0.2675580000, 0.6573925000, 1.6804586000", \
                        "0.0374124000, 0.0462337000, 0.0680112000, 0.1227837000, 0.2678639000, 0.6582767000, 1.6802256000", \
                        "0.0377508000, 0.0464860000, 0.0683805000, 0.1229988000, 0.2676126000, 0.6582970000, 1.6805312000", \
                        "0.0393558000, 0.0479755000, 0.0694100000, 0.1239589000, 0.2687079000, 0.6577799000, 1.6804249000", \
                        "0.0445370000, 0.0537329000, 0.0754552000, 0.1291670000, 0.2709267000, 0.6571040000, 1.6805119000", \
                        "0.0569801000, 0.0665963000, 0.0891284000, 0.1421323000, 0.2786767000, 0.6598338000, 1.6805681000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1857539000, 0.1967144000, 0.2206530000, 0.2717629000, 0.3860650000, 0.6651768000, 1.3848726000", \
                        "0.1911005000, 0.2020757000, 0.2260403000, 0.2771903000, 0.3915487000, 0.6707120000, 1.3904800000", \
                        "0.2023740000, 0.2133892000, 0.2373635000, 0.2885503000, 0.4029766000, 0.6819020000, 1.4018609000", \
                        "0.2234063000, 0.2344638000, 0.2584487000, 0.3097052000, 0.4242418000, 0.7032266000, 1.4230374000", \
                        "0.2625683000, 0.2737312000, 0.2979498000, 0.3493510000, 0.4638229000, 0.7430643000, 1.4627980000", \
                        "0.3215709000, 0.3334124000, 0.3590109000, 0.4122602000, 0.5284706000, 0.8083022000, 1.5282421000", \
                        "0.3863409000, 0.4001566000, 0.4290339000, 0.4872747000, 0.6077584000, 0.8889197000, 1.6097992000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0408410000, 0.0503340000, 0.0732567000, 0.1291860000, 0.2722592000, 0.6600817000, 1.6810611000", \
                        "0.0410059000, 0.0503404000, 0.0733421000, 0.1290398000, 0.2722927000, 0.6597413000, 1.6803780000", \
                        "0.0410144000, 0.0505826000, 0.0734454000, 0.1293172000, 0.2724256000, 0.6596744000, 1.6809938000", \
                        "0.0412858000, 0.0507768000, 0.0736368000, 0.1295245000, 0.2726463000, 0.6596407000, 1.6811812000", \
                        "0.0420553000, 0.0515515000, 0.0744391000, 0.1299621000, 0.2734093000, 0.6599155000, 1.6811946000", \
                        "0.0459619000, 0.0556248000, 0.0786172000, 0.1344900000, 0.2759784000, 0.6593558000, 1.6802637000", \
                        "0.0552679000, 0.0656677000, 0.0894342000, 0.1449235000, 0.2832462000, 0.6618243000, 1.6812728000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
