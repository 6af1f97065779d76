/* Written by python -m ondrip.liberty from the ngspice runs of python -m ondrip.characterise. */
library ("ondrip__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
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
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWR", 1.6000000000);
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
            value : 0.0513587354;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0514522224;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0513315778;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0514388341;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0206887168;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0206883593;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0206888281;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0206883461;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0360419525;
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
            capacitance : 0.0009289683;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009287972;
            internal_power () {
                fall_power ("scalar") { values ("0.0000762601"); }
                rise_power ("scalar") { values ("-0.0000765142"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009291394;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.4617090000, 0.9817090000, 1.4617090000", \
                        "2.1599911000, 2.1599911000, 1.8399911000", \
                        "3.5466047000, 3.5466047000, 3.5466047000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2530145000, 1.2530145000, 1.2430145000", \
                        "1.8517239000, 1.8517239000, 1.8417239000", \
                        "3.0061293000, 3.0061293000, 2.9961293000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("A_N") {
            capacitance : 0.0009488546;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009493771;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000765142"); }
                rise_power ("scalar") { values ("0.0000762601"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009483321;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.8107375000, 1.1307375000, 1.4507375000", \
                        "0.8697373000, 1.0297373000, 1.5097373000", \
                        "3.0540120000, 2.7340120000, 3.0540120000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2115839000, 1.2215839000, 1.2115839000", \
                        "1.8200781000, 1.8300781000, 1.8200781000", \
                        "2.9749531000, 2.9849531000, 2.9649531000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B") {
            capacitance : 0.0009091032;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009099378;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000302951"); }
                rise_power ("scalar") { values ("0.0000304474"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009082685;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5017090000, 1.4617090000, 1.4617090000", \
                        "2.1599911000, 2.1599911000, 1.9999911000", \
                        "3.5466047000, 3.7066047000, 3.5466047000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.3030145000, 1.2230145000, 1.2230145000", \
                        "0.5817239000, 1.8217239000, 1.8217239000", \
                        "1.4161293000, 2.9761293000, 2.9761293000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B_N") {
            capacitance : 0.0009163785;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009157808;
            internal_power () {
                fall_power ("scalar") { values ("0.0000304474"); }
                rise_power ("scalar") { values ("-0.0000302951"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009169763;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2907375000, 0.9707375000, 1.2907375000", \
                        "2.1497373000, 1.9897373000, 1.9897373000", \
                        "3.6940120000, 3.6940120000, 3.6940120000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.1915839000, 1.1915839000, 1.1915839000", \
                        "1.8000781000, 1.8000781000, 1.8000781000", \
                        "2.9549531000, 2.9549531000, 2.9549531000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0068535259;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0068373133;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0068697386;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.8166666667, 1.3453333333, 2.5000000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.3443466667, 0.8333333333, 2.5000000000");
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
                    values ("0.0366638000, 0.0366728000, 0.0367327000, 0.0368273000, 0.0369912000, 0.0371357000, 0.0414763000", \
                        "0.0364357000, 0.0364310000, 0.0364907000, 0.0365952000, 0.0367619000, 0.0368910000, 0.0412510000", \
                        "0.0361192000, 0.0361264000, 0.0361746000, 0.0362842000, 0.0364583000, 0.0365940000, 0.0410043000", \
                        "0.0357497000, 0.0357532000, 0.0357916000, 0.0358954000, 0.0360842000, 0.0362292000, 0.0406657000", \
                        "0.0353270000, 0.0353306000, 0.0353857000, 0.0354942000, 0.0356592000, 0.0358088000, 0.0397684000", \
                        "0.0350147000, 0.0350271000, 0.0350752000, 0.0351799000, 0.0353458000, 0.0355036000, 0.0377119000", \
                        "0.0349732000, 0.0349802000, 0.0350248000, 0.0350994000, 0.0352300000, 0.0353892000, 0.0357956000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0084650000, 0.0085337000, 0.0086434000, 0.0088428000, 0.0089703000, 0.0091565000, -0.0050086000", \
                        "0.0084277000, 0.0084848000, 0.0085881000, 0.0088037000, 0.0089378000, 0.0091159000, -0.0046413000", \
                        "0.0083414000, 0.0083899000, 0.0085034000, 0.0087063000, 0.0088353000, 0.0090226000, -0.0038244000", \
                        "0.0081783000, 0.0082249000, 0.0083380000, 0.0085375000, 0.0086685000, 0.0088586000, -0.0020293000", \
                        "0.0079609000, 0.0080104000, 0.0081109000, 0.0082851000, 0.0083873000, 0.0086229000, 0.0012766000", \
                        "0.0077371000, 0.0077747000, 0.0078657000, 0.0079749000, 0.0081100000, 0.0083521000, 0.0055328000", \
                        "0.0076404000, 0.0076769000, 0.0077616000, 0.0079123000, 0.0080853000, 0.0081691000, 0.0081090000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2985227000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2889196000, 0.3064028000, 0.3438033000, 0.4214296000, 0.5868917000, 0.9760323000, 1.9718737000", \
                        "0.2947125000, 0.3121078000, 0.3495235000, 0.4271445000, 0.5927157000, 0.9818620000, 1.9777031000", \
                        "0.3060538000, 0.3234944000, 0.3608352000, 0.4383477000, 0.6039401000, 0.9934178000, 1.9888667000", \
                        "0.3266385000, 0.3439470000, 0.3812156000, 0.4586980000, 0.6242606000, 1.0138138000, 2.0095580000", \
                        "0.3672076000, 0.3843365000, 0.4213391000, 0.4982840000, 0.6638315000, 1.0538590000, 2.0494775000", \
                        "0.4349714000, 0.4527984000, 0.4910199000, 0.5697478000, 0.7368849000, 1.1274511000, 2.1234246000", \
                        "0.5260854000, 0.5448405000, 0.5844685000, 0.6656639000, 0.8372505000, 1.2330687000, 2.2305920000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0660612000, 0.0803219000, 0.1133337000, 0.1915806000, 0.3869626000, 0.9057156000, 2.2972888000", \
                        "0.0660197000, 0.0800485000, 0.1130229000, 0.1917949000, 0.3873954000, 0.9059130000, 2.2972593000", \
                        "0.0661313000, 0.0802333000, 0.1129540000, 0.1917379000, 0.3873644000, 0.9068093000, 2.2971228000", \
                        "0.0660973000, 0.0799851000, 0.1129002000, 0.1916348000, 0.3874163000, 0.9068203000, 2.2973446000", \
                        "0.0658747000, 0.0793570000, 0.1127095000, 0.1913436000, 0.3857711000, 0.9076556000, 2.2968623000", \
                        "0.0694740000, 0.0834060000, 0.1165447000, 0.1947254000, 0.3887402000, 0.9082116000, 2.2971574000", \
                        "0.0741572000, 0.0885304000, 0.1214467000, 0.2015200000, 0.3974961000, 0.9140166000, 2.2985227000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.6494958000, 0.6650973000, 0.6970438000, 0.7548422000, 0.8591333000, 1.0664665000, 1.5141767000", \
                        "0.6510887000, 0.6674512000, 0.6995764000, 0.7574943000, 0.8614301000, 1.0686278000, 1.5178859000", \
                        "0.6590780000, 0.6757009000, 0.7082844000, 0.7662796000, 0.8711601000, 1.0785285000, 1.5311080000", \
                        "0.6854499000, 0.7022157000, 0.7347164000, 0.7933704000, 0.8977903000, 1.1058563000, 1.5664499000", \
                        "0.7583018000, 0.7743487000, 0.8073153000, 0.8666194000, 0.9720953000, 1.1801005000, 1.6540404000", \
                        "0.9408848000, 0.9583301000, 0.9902288000, 1.0502187000, 1.1550679000, 1.3645670000, 1.8485023000", \
                        "1.3785267000, 1.3953159000, 1.4278561000, 1.4868819000, 1.5925131000, 1.8014994000, 2.2894959000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0722912000, 0.0805418000, 0.0980820000, 0.1358222000, 0.2230126000, 0.4467109000, 1.0635842000", \
                        "0.0732483000, 0.0811336000, 0.0982256000, 0.1363454000, 0.2227251000, 0.4459717000, 1.0627350000", \
                        "0.0744812000, 0.0825318000, 0.0995714000, 0.1367517000, 0.2229769000, 0.4460498000, 1.0629620000", \
                        "0.0751301000, 0.0831064000, 0.1002502000, 0.1368556000, 0.2232409000, 0.4468993000, 1.0642752000", \
                        "0.0747243000, 0.0831565000, 0.1008950000, 0.1387165000, 0.2250543000, 0.4472836000, 1.0658780000", \
                        "0.0748502000, 0.0831535000, 0.1013820000, 0.1385736000, 0.2254461000, 0.4490032000, 1.0645573000", \
                        "0.0739805000, 0.0823785000, 0.1007448000, 0.1391971000, 0.2263512000, 0.4496594000, 1.0656037000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2659923000, 0.2835792000, 0.3210881000, 0.3987731000, 0.5647819000, 0.9550077000, 1.9508501000", \
                        "0.2716479000, 0.2891382000, 0.3265229000, 0.4042440000, 0.5701459000, 0.9606594000, 1.9563667000", \
                        "0.2841455000, 0.3016350000, 0.3390693000, 0.4167060000, 0.5826971000, 0.9731141000, 1.9688351000", \
                        "0.3114420000, 0.3288870000, 0.3662290000, 0.4437445000, 0.6097336000, 1.0002240000, 1.9962845000", \
                        "0.3703257000, 0.3876598000, 0.4250580000, 0.5023658000, 0.6683729000, 1.0591716000, 2.0554489000", \
                        "0.4846788000, 0.5027815000, 0.5410396000, 0.6190222000, 0.7859201000, 1.1770135000, 2.1736785000", \
                        "0.6604251000, 0.6804623000, 0.7225082000, 0.8061773000, 0.9785083000, 1.3724656000, 2.3696829000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0669471000, 0.0808376000, 0.1137885000, 0.1922881000, 0.3877545000, 0.9068131000, 2.2973759000", \
                        "0.0669204000, 0.0808564000, 0.1134070000, 0.1917808000, 0.3873765000, 0.9077461000, 2.2973857000", \
                        "0.0669167000, 0.0806943000, 0.1133297000, 0.1920961000, 0.3871253000, 0.9075342000, 2.2968476000", \
                        "0.0670372000, 0.0808519000, 0.1136099000, 0.1919346000, 0.3872225000, 0.9072032000, 2.2968220000", \
                        "0.0671010000, 0.0809762000, 0.1137005000, 0.1923146000, 0.3875960000, 0.9080869000, 2.2974092000", \
                        "0.0713799000, 0.0849330000, 0.1163078000, 0.1942442000, 0.3900877000, 0.9081474000, 2.2974449000", \
                        "0.0822929000, 0.0967429000, 0.1292811000, 0.2065581000, 0.3998275000, 0.9120165000, 2.2974651000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2896990000, 0.3072202000, 0.3447157000, 0.4223234000, 0.5882181000, 0.9787413000, 1.9744598000", \
                        "0.2955739000, 0.3129870000, 0.3504496000, 0.4281268000, 0.5939735000, 0.9844567000, 1.9803015000", \
                        "0.3090355000, 0.3263503000, 0.3639131000, 0.4414487000, 0.6072746000, 0.9979552000, 1.9938291000", \
                        "0.3362764000, 0.3537713000, 0.3910009000, 0.4684930000, 0.6344707000, 1.0250553000, 2.0211790000", \
                        "0.3896455000, 0.4070369000, 0.4442790000, 0.5216313000, 0.6875809000, 1.0782048000, 2.0745309000", \
                        "0.4926556000, 0.5105819000, 0.5485895000, 0.6264459000, 0.7932860000, 1.1842687000, 2.1807831000", \
                        "0.6567601000, 0.6765057000, 0.7180939000, 0.8014144000, 0.9738369000, 1.3674203000, 2.3645093000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0667720000, 0.0808114000, 0.1137387000, 0.1920746000, 0.3864491000, 0.9076714000, 2.2968683000", \
                        "0.0665676000, 0.0805953000, 0.1134499000, 0.1920794000, 0.3865007000, 0.9069002000, 2.2973856000", \
                        "0.0666946000, 0.0804713000, 0.1136024000, 0.1921078000, 0.3865878000, 0.9076514000, 2.2972887000", \
                        "0.0666107000, 0.0806650000, 0.1131829000, 0.1915373000, 0.3866071000, 0.9077151000, 2.2973513000", \
                        "0.0669511000, 0.0808554000, 0.1132644000, 0.1918030000, 0.3876818000, 0.9074834000, 2.2968739000", \
                        "0.0702884000, 0.0842478000, 0.1156733000, 0.1938235000, 0.3895019000, 0.9081948000, 2.2973038000", \
                        "0.0800587000, 0.0943034000, 0.1275122000, 0.2056117000, 0.3987214000, 0.9105150000, 2.2975435000");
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
                    values ("0.0363571000, 0.0363670000, 0.0363979000, 0.0365181000, 0.0366889000, 0.0368185000, 0.0410611000", \
                        "0.0361607000, 0.0361732000, 0.0362174000, 0.0363259000, 0.0364905000, 0.0366302000, 0.0408791000", \
                        "0.0359207000, 0.0359298000, 0.0359713000, 0.0360831000, 0.0362567000, 0.0363886000, 0.0406792000", \
                        "0.0356056000, 0.0356137000, 0.0356518000, 0.0357526000, 0.0359454000, 0.0360890000, 0.0403702000", \
                        "0.0352764000, 0.0352875000, 0.0353410000, 0.0354463000, 0.0356158000, 0.0357588000, 0.0395699000", \
                        "0.0351147000, 0.0351244000, 0.0351728000, 0.0352713000, 0.0354426000, 0.0355948000, 0.0377230000", \
                        "0.0352127000, 0.0352242000, 0.0352617000, 0.0353415000, 0.0354587000, 0.0356264000, 0.0360215000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0086412000, 0.0086904000, 0.0088108000, 0.0090352000, 0.0091381000, 0.0092836000, -0.0040871000", \
                        "0.0085850000, 0.0086448000, 0.0087677000, 0.0089648000, 0.0090816000, 0.0092408000, -0.0037612000", \
                        "0.0085003000, 0.0085554000, 0.0086805000, 0.0088784000, 0.0090043000, 0.0091604000, -0.0029843000", \
                        "0.0083512000, 0.0084073000, 0.0085292000, 0.0087285000, 0.0088284000, 0.0090108000, -0.0012909000", \
                        "0.0081407000, 0.0081924000, 0.0083048000, 0.0084844000, 0.0085904000, 0.0087856000, 0.0018234000", \
                        "0.0079117000, 0.0079589000, 0.0080611000, 0.0081723000, 0.0082992000, 0.0085216000, 0.0058407000", \
                        "0.0078224000, 0.0078591000, 0.0079506000, 0.0081092000, 0.0082520000, 0.0083226000, 0.0082745000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2984663000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3004511000, 0.3173743000, 0.3539116000, 0.4302956000, 0.5946723000, 0.9833732000, 1.9787313000", \
                        "0.3062300000, 0.3231069000, 0.3596834000, 0.4360830000, 0.6004883000, 0.9893861000, 1.9846179000", \
                        "0.3175931000, 0.3344367000, 0.3709472000, 0.4473045000, 0.6117859000, 1.0008033000, 1.9961061000", \
                        "0.3379621000, 0.3547927000, 0.3912914000, 0.4677195000, 0.6322586000, 1.0213988000, 2.0168801000", \
                        "0.3775416000, 0.3943094000, 0.4308346000, 0.5070573000, 0.6717868000, 1.0613622000, 2.0568826000", \
                        "0.4458098000, 0.4632468000, 0.5010272000, 0.5792419000, 0.7456501000, 1.1354003000, 2.1315465000", \
                        "0.5390747000, 0.5574332000, 0.5965382000, 0.6774114000, 0.8485981000, 1.2440425000, 2.2414149000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0635004000, 0.0776507000, 0.1106842000, 0.1893512000, 0.3842288000, 0.9052189000, 2.2970697000", \
                        "0.0634610000, 0.0778107000, 0.1107281000, 0.1893068000, 0.3842520000, 0.9060119000, 2.2971326000", \
                        "0.0637304000, 0.0777721000, 0.1108645000, 0.1893479000, 0.3842804000, 0.9062140000, 2.2972474000", \
                        "0.0635144000, 0.0776115000, 0.1106478000, 0.1895296000, 0.3845733000, 0.9064030000, 2.2972672000", \
                        "0.0635857000, 0.0778436000, 0.1107408000, 0.1895048000, 0.3845600000, 0.9071763000, 2.2972343000", \
                        "0.0671019000, 0.0813226000, 0.1147436000, 0.1930365000, 0.3874493000, 0.9060504000, 2.2969678000", \
                        "0.0721283000, 0.0864035000, 0.1200666000, 0.2003908000, 0.3967153000, 0.9126300000, 2.2984663000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.6810904000, 0.6965279000, 0.7274593000, 0.7831404000, 0.8853201000, 1.0950531000, 1.5458934000", \
                        "0.6845789000, 0.6998649000, 0.7309099000, 0.7872419000, 0.8892717000, 1.0962532000, 1.5489023000", \
                        "0.6923492000, 0.7088201000, 0.7406389000, 0.7980096000, 0.9010009000, 1.1057383000, 1.5606221000", \
                        "0.7112964000, 0.7284358000, 0.7620713000, 0.8217784000, 0.9269480000, 1.1343614000, 1.5966403000", \
                        "0.7799120000, 0.7967465000, 0.8309695000, 0.8909920000, 0.9971797000, 1.2063103000, 1.6824559000", \
                        "0.9623950000, 0.9794552000, 1.0129564000, 1.0723576000, 1.1788459000, 1.3893213000, 1.8751195000", \
                        "1.3995519000, 1.4164921000, 1.4496439000, 1.5095632000, 1.6163230000, 1.8256655000, 2.3150408000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0779841000, 0.0859400000, 0.1039824000, 0.1416231000, 0.2285843000, 0.4508462000, 1.0698603000", \
                        "0.0784869000, 0.0867957000, 0.1046253000, 0.1421354000, 0.2281879000, 0.4516609000, 1.0696910000", \
                        "0.0755647000, 0.0847878000, 0.1037298000, 0.1425007000, 0.2302624000, 0.4511748000, 1.0702994000", \
                        "0.0779068000, 0.0856490000, 0.1027438000, 0.1390439000, 0.2270009000, 0.4536364000, 1.0718628000", \
                        "0.0766942000, 0.0852295000, 0.1032594000, 0.1400292000, 0.2265512000, 0.4501619000, 1.0716209000", \
                        "0.0760130000, 0.0843960000, 0.1020359000, 0.1395358000, 0.2270339000, 0.4503919000, 1.0676399000", \
                        "0.0757137000, 0.0842198000, 0.1024642000, 0.1408934000, 0.2280407000, 0.4511574000, 1.0690151000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2737878000, 0.2907275000, 0.3272652000, 0.4036779000, 0.5681967000, 0.9577861000, 1.9533815000", \
                        "0.2790494000, 0.2959244000, 0.3325158000, 0.4088276000, 0.5734508000, 0.9630483000, 1.9587078000", \
                        "0.2912816000, 0.3081427000, 0.3447267000, 0.4210236000, 0.5856062000, 0.9752566000, 1.9711095000", \
                        "0.3189973000, 0.3358433000, 0.3723934000, 0.4488189000, 0.6134789000, 1.0028410000, 1.9991970000", \
                        "0.3784718000, 0.3950662000, 0.4318447000, 0.5080590000, 0.6729976000, 1.0630147000, 2.0589185000", \
                        "0.4924947000, 0.5097649000, 0.5476257000, 0.6249464000, 0.7906840000, 1.1811014000, 2.1773533000", \
                        "0.6643828000, 0.6843249000, 0.7259793000, 0.8096133000, 0.9813076000, 1.3746780000, 2.3716751000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0636703000, 0.0777606000, 0.1106475000, 0.1894155000, 0.3836502000, 0.9063124000, 2.2972786000", \
                        "0.0635389000, 0.0777472000, 0.1108286000, 0.1894745000, 0.3843132000, 0.9064016000, 2.2969673000", \
                        "0.0636480000, 0.0776408000, 0.1106921000, 0.1894780000, 0.3846280000, 0.9060727000, 2.2970132000", \
                        "0.0637518000, 0.0777562000, 0.1108850000, 0.1894734000, 0.3849965000, 0.9053223000, 2.2973068000", \
                        "0.0639377000, 0.0779713000, 0.1109531000, 0.1896948000, 0.3852431000, 0.9071778000, 2.2973212000", \
                        "0.0682029000, 0.0816045000, 0.1141350000, 0.1921728000, 0.3867050000, 0.9077201000, 2.2973327000", \
                        "0.0797854000, 0.0944468000, 0.1273910000, 0.2060328000, 0.3964996000, 0.9105477000, 2.2974951000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2298499000, 0.2444444000, 0.2765718000, 0.3459490000, 0.5032979000, 0.8892170000, 1.8843264000", \
                        "0.2355296000, 0.2501132000, 0.2823006000, 0.3516573000, 0.5090276000, 0.8951572000, 1.8900808000", \
                        "0.2485629000, 0.2632209000, 0.2953028000, 0.3646781000, 0.5221436000, 0.9080811000, 1.9034004000", \
                        "0.2777972000, 0.2924213000, 0.3245852000, 0.3938423000, 0.5511777000, 0.9374774000, 1.9329369000", \
                        "0.3410011000, 0.3555283000, 0.3877902000, 0.4570988000, 0.6140560000, 1.0001996000, 1.9957999000", \
                        "0.4583554000, 0.4739724000, 0.5077452000, 0.5786037000, 0.7365163000, 1.1229246000, 2.1190172000", \
                        "0.6315436000, 0.6497353000, 0.6881152000, 0.7659334000, 0.9296646000, 1.3180800000, 2.3145948000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0577338000, 0.0708176000, 0.1017521000, 0.1779375000, 0.3738977000, 0.9011816000, 2.2955496000", \
                        "0.0577895000, 0.0705650000, 0.1017580000, 0.1780583000, 0.3735361000, 0.9018328000, 2.2955060000", \
                        "0.0578575000, 0.0707478000, 0.1018500000, 0.1780189000, 0.3732457000, 0.9014594000, 2.2955196000", \
                        "0.0578707000, 0.0708706000, 0.1021045000, 0.1778809000, 0.3745502000, 0.9017912000, 2.2957668000", \
                        "0.0587112000, 0.0716700000, 0.1023875000, 0.1782342000, 0.3741006000, 0.9016347000, 2.2956195000", \
                        "0.0646630000, 0.0772216000, 0.1077573000, 0.1817542000, 0.3754700000, 0.9019113000, 2.2954547000", \
                        "0.0788608000, 0.0913535000, 0.1226522000, 0.1971248000, 0.3868501000, 0.9053309000, 2.2958302000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2976657000, 0.3145265000, 0.3511002000, 0.4274549000, 0.5920651000, 0.9817950000, 1.9774839000", \
                        "0.3033544000, 0.3202110000, 0.3567522000, 0.4331092000, 0.5977412000, 0.9875225000, 1.9831507000", \
                        "0.3162853000, 0.3332300000, 0.3696107000, 0.4460987000, 0.6107184000, 1.0005468000, 1.9962334000", \
                        "0.3431002000, 0.3599531000, 0.3964287000, 0.4727797000, 0.6375444000, 1.0275182000, 2.0233921000", \
                        "0.3967525000, 0.4135675000, 0.4500883000, 0.5263989000, 0.6913315000, 1.0809892000, 2.0774742000", \
                        "0.5007532000, 0.5180755000, 0.5552720000, 0.6324569000, 0.7981096000, 1.1884901000, 2.1847922000", \
                        "0.6652402000, 0.6842811000, 0.7252706000, 0.8079764000, 0.9793878000, 1.3723198000, 2.3692529000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0635477000, 0.0777493000, 0.1108209000, 0.1889031000, 0.3839710000, 0.9065793000, 2.2971169000", \
                        "0.0636795000, 0.0778186000, 0.1109899000, 0.1894518000, 0.3837815000, 0.9066771000, 2.2972429000", \
                        "0.0635750000, 0.0778009000, 0.1106822000, 0.1894720000, 0.3846512000, 0.9066205000, 2.2969805000", \
                        "0.0637436000, 0.0779143000, 0.1107249000, 0.1894769000, 0.3846753000, 0.9069876000, 2.2968725000", \
                        "0.0638170000, 0.0777100000, 0.1110012000, 0.1899871000, 0.3851835000, 0.9054192000, 2.2973118000", \
                        "0.0673113000, 0.0808387000, 0.1136325000, 0.1915000000, 0.3861325000, 0.9073597000, 2.2967249000", \
                        "0.0763931000, 0.0903854000, 0.1244763000, 0.2039507000, 0.3958962000, 0.9102414000, 2.2976240000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
