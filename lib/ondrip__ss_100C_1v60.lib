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
            value : 0.0485434858;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0485410947;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0485022863;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0485272244;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0157752540;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0157763102;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0157757056;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0157757275;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0321521361;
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
            capacitance : 0.0009298788;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009299681;
            internal_power () {
                fall_power ("scalar") { values ("0.0000768481"); }
                rise_power ("scalar") { values ("-0.0000774424"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009297894;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.4754285000, 1.2754285000, 1.4354285000", \
                        "2.1708035000, 2.1308035000, 1.8108035000", \
                        "3.7192159000, 3.6792159000, 3.5192159000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.3068485000, 1.3068485000, 1.2968485000", \
                        "1.9075621000, 1.9075621000, 1.8975621000", \
                        "3.0601066000, 3.0601066000, 3.0501066000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("A_N") {
            capacitance : 0.0009507471;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009511540;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000774424"); }
                rise_power ("scalar") { values ("0.0000768481"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009503402;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.9423482000, 1.1023482000, 1.4223482000", \
                        "0.9913499000, 1.1513499000, 1.4713499000", \
                        "1.0935278000, 1.2535278000, 1.4135278000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2651620000, 1.2751620000, 1.2651620000", \
                        "1.8902238000, 1.8902238000, 1.8802238000", \
                        "3.0443325000, 3.0443325000, 3.0343325000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B") {
            capacitance : 0.0009101923;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009109459;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000297957"); }
                rise_power ("scalar") { values ("0.0000296204"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009094386;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.4354285000, 1.4354285000, 1.4354285000", \
                        "2.1308035000, 2.1308035000, 1.9708035000", \
                        "3.5192159000, 3.5192159000, 3.5192159000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.3568485000, 1.2768485000, 1.2768485000", \
                        "0.6375621000, 1.8775621000, 1.8775621000", \
                        "1.4701066000, 3.0301066000, 3.0301066000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("B_N") {
            capacitance : 0.0009169687;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009164643;
            internal_power () {
                fall_power ("scalar") { values ("0.0000296204"); }
                rise_power ("scalar") { values ("-0.0000297957"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009174731;
            timing () {
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.4223482000, 1.4223482000, 1.2623482000", \
                        "2.1513499000, 2.1513499000, 2.1513499000", \
                        "3.7335278000, 3.7335278000, 3.7335278000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2451620000, 1.2451620000, 1.2451620000", \
                        "1.8602238000, 1.8602238000, 1.8602238000", \
                        "3.0143325000, 3.0143325000, 3.0143325000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0068358057;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0068193643;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0068522470;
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
                    values ("0.0348185000, 0.0348464000, 0.0348871000, 0.0350060000, 0.0351759000, 0.0353198000, 0.0393365000", \
                        "0.0345891000, 0.0346010000, 0.0346413000, 0.0347607000, 0.0349357000, 0.0350736000, 0.0391440000", \
                        "0.0342779000, 0.0342915000, 0.0343436000, 0.0344604000, 0.0346396000, 0.0347784000, 0.0389602000", \
                        "0.0339217000, 0.0339348000, 0.0339729000, 0.0340863000, 0.0342747000, 0.0344228000, 0.0387113000", \
                        "0.0334953000, 0.0335022000, 0.0335553000, 0.0336807000, 0.0338560000, 0.0339982000, 0.0379281000", \
                        "0.0331870000, 0.0331987000, 0.0332455000, 0.0333666000, 0.0335407000, 0.0336899000, 0.0359323000", \
                        "0.0331377000, 0.0331477000, 0.0331960000, 0.0332851000, 0.0334227000, 0.0335730000, 0.0339928000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0077176000, 0.0077641000, 0.0078596000, 0.0080598000, 0.0081943000, 0.0084208000, -0.0060752000", \
                        "0.0076711000, 0.0077141000, 0.0078305000, 0.0080059000, 0.0081494000, 0.0083625000, -0.0057175000", \
                        "0.0075833000, 0.0076226000, 0.0077238000, 0.0079035000, 0.0080622000, 0.0082640000, -0.0048880000", \
                        "0.0074156000, 0.0074540000, 0.0075587000, 0.0077253000, 0.0078906000, 0.0080953000, -0.0030669000", \
                        "0.0071923000, 0.0072402000, 0.0073350000, 0.0074861000, 0.0076242000, 0.0078475000, 0.0003147000", \
                        "0.0069626000, 0.0070006000, 0.0070606000, 0.0072052000, 0.0073015000, 0.0075662000, 0.0046714000", \
                        "0.0068644000, 0.0069025000, 0.0069814000, 0.0071435000, 0.0073197000, 0.0073881000, 0.0073137000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2991915000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3154579000, 0.3326833000, 0.3693207000, 0.4452287000, 0.6091168000, 0.9972658000, 1.9929297000", \
                        "0.3214475000, 0.3386320000, 0.3752754000, 0.4511761000, 0.6150900000, 1.0033715000, 1.9990118000", \
                        "0.3329593000, 0.3500566000, 0.3869042000, 0.4628215000, 0.6267112000, 1.0151120000, 2.0107137000", \
                        "0.3537880000, 0.3710439000, 0.4077993000, 0.4837439000, 0.6476056000, 1.0364119000, 2.0318057000", \
                        "0.3948545000, 0.4121420000, 0.4488721000, 0.5247143000, 0.6886372000, 1.0776120000, 2.0731321000", \
                        "0.4646358000, 0.4829430000, 0.5211103000, 0.5987129000, 0.7639466000, 1.1532608000, 2.1492680000", \
                        "0.5533806000, 0.5722293000, 0.6119705000, 0.6923886000, 0.8620910000, 1.2566650000, 2.2539968000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0664227000, 0.0801207000, 0.1122004000, 0.1894973000, 0.3853587000, 0.9053751000, 2.2979798000", \
                        "0.0663422000, 0.0801975000, 0.1121405000, 0.1895925000, 0.3845974000, 0.9057017000, 2.2980988000", \
                        "0.0665829000, 0.0799334000, 0.1123668000, 0.1894817000, 0.3856147000, 0.9062730000, 2.2978886000", \
                        "0.0667909000, 0.0804737000, 0.1125093000, 0.1894465000, 0.3843869000, 0.9070311000, 2.2981101000", \
                        "0.0670432000, 0.0806763000, 0.1124152000, 0.1893086000, 0.3860576000, 0.9072016000, 2.2980858000", \
                        "0.0716832000, 0.0854907000, 0.1171495000, 0.1933659000, 0.3861311000, 0.9072968000, 2.2981276000", \
                        "0.0769508000, 0.0905698000, 0.1223246000, 0.2006936000, 0.3964571000, 0.9137303000, 2.2991915000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.5946956000, 0.6112633000, 0.6432661000, 0.7013168000, 0.8056883000, 1.0132606000, 1.4604659000", \
                        "0.5955268000, 0.6121160000, 0.6446912000, 0.7028326000, 0.8074229000, 1.0150961000, 1.4636519000", \
                        "0.6034885000, 0.6200514000, 0.6527021000, 0.7113454000, 0.8163259000, 1.0241821000, 1.4766063000", \
                        "0.6302079000, 0.6467018000, 0.6793466000, 0.7381344000, 0.8428460000, 1.0514091000, 1.5121184000", \
                        "0.7029347000, 0.7192595000, 0.7520522000, 0.8102947000, 0.9164076000, 1.1253773000, 1.5991757000", \
                        "0.8862091000, 0.9019732000, 0.9345561000, 0.9935252000, 1.0986711000, 1.3082997000, 1.7940024000", \
                        "1.3255199000, 1.3413386000, 1.3732588000, 1.4313104000, 1.5364485000, 1.7457879000, 2.2352556000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0740395000, 0.0816554000, 0.0986254000, 0.1365064000, 0.2235704000, 0.4481866000, 1.0669106000", \
                        "0.0741853000, 0.0824762000, 0.0994684000, 0.1365846000, 0.2234500000, 0.4481492000, 1.0674804000", \
                        "0.0731533000, 0.0817935000, 0.0997588000, 0.1370952000, 0.2241960000, 0.4477788000, 1.0661557000", \
                        "0.0726681000, 0.0813411000, 0.0997824000, 0.1374779000, 0.2242377000, 0.4497977000, 1.0661091000", \
                        "0.0727629000, 0.0810269000, 0.0993287000, 0.1377986000, 0.2262811000, 0.4478849000, 1.0680866000", \
                        "0.0725865000, 0.0814161000, 0.0994384000, 0.1384660000, 0.2258595000, 0.4510842000, 1.0649489000", \
                        "0.0706169000, 0.0790912000, 0.0976801000, 0.1368849000, 0.2257585000, 0.4500236000, 1.0681776000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2950672000, 0.3124241000, 0.3492813000, 0.4254169000, 0.5895776000, 0.9788644000, 1.9744884000", \
                        "0.3009479000, 0.3182012000, 0.3550380000, 0.4312074000, 0.5954415000, 0.9846979000, 1.9803802000", \
                        "0.3136045000, 0.3308381000, 0.3678077000, 0.4439571000, 0.6082073000, 0.9977156000, 1.9934641000", \
                        "0.3400658000, 0.3574833000, 0.3945243000, 0.4706814000, 0.6349996000, 1.0246000000, 2.0205213000", \
                        "0.3967242000, 0.4140340000, 0.4513119000, 0.5276190000, 0.6921184000, 1.0815703000, 2.0779498000", \
                        "0.5051392000, 0.5231306000, 0.5610680000, 0.6382233000, 0.8035496000, 1.1934217000, 2.1897519000", \
                        "0.6704395000, 0.6902279000, 0.7314838000, 0.8133686000, 0.9832917000, 1.3757723000, 2.3727367000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0672316000, 0.0808217000, 0.1127593000, 0.1901568000, 0.3854367000, 0.9066786000, 2.2978788000", \
                        "0.0673619000, 0.0808532000, 0.1128799000, 0.1900560000, 0.3860259000, 0.9065818000, 2.2975424000", \
                        "0.0673501000, 0.0810622000, 0.1129756000, 0.1902586000, 0.3860854000, 0.9072539000, 2.2980776000", \
                        "0.0678382000, 0.0813176000, 0.1133315000, 0.1902777000, 0.3845823000, 0.9073614000, 2.2981242000", \
                        "0.0687964000, 0.0819059000, 0.1139955000, 0.1903858000, 0.3852981000, 0.9064572000, 2.2974686000", \
                        "0.0726966000, 0.0854365000, 0.1165583000, 0.1929739000, 0.3880593000, 0.9079716000, 2.2979979000", \
                        "0.0818694000, 0.0950116000, 0.1277684000, 0.2037730000, 0.3965500000, 0.9100229000, 2.2982142000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3181485000, 0.3354229000, 0.3722507000, 0.4483801000, 0.6125597000, 1.0018312000, 1.9976821000", \
                        "0.3242314000, 0.3415188000, 0.3784036000, 0.4545023000, 0.6187005000, 1.0078474000, 2.0037483000", \
                        "0.3379863000, 0.3553356000, 0.3921683000, 0.4682834000, 0.6325493000, 1.0220240000, 2.0179400000", \
                        "0.3657296000, 0.3830231000, 0.4199776000, 0.4961278000, 0.6604590000, 1.0499791000, 2.0460147000", \
                        "0.4185703000, 0.4361418000, 0.4732953000, 0.5494676000, 0.7140151000, 1.1033864000, 2.0998424000", \
                        "0.5191909000, 0.5371562000, 0.5745896000, 0.6516198000, 0.8168151000, 1.2061891000, 2.2027930000", \
                        "0.6776385000, 0.6970951000, 0.7377440000, 0.8192583000, 0.9888703000, 1.3807405000, 2.3778213000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0670780000, 0.0805343000, 0.1125393000, 0.1900495000, 0.3855755000, 0.9062625000, 2.2974744000", \
                        "0.0672134000, 0.0806359000, 0.1127969000, 0.1900714000, 0.3860146000, 0.9059376000, 2.2976971000", \
                        "0.0672805000, 0.0809347000, 0.1129973000, 0.1901667000, 0.3857266000, 0.9070653000, 2.2981166000", \
                        "0.0679150000, 0.0812734000, 0.1132086000, 0.1897714000, 0.3863503000, 0.9071020000, 2.2978009000", \
                        "0.0684663000, 0.0816376000, 0.1137649000, 0.1907418000, 0.3868098000, 0.9065673000, 2.2981001000", \
                        "0.0717066000, 0.0848322000, 0.1154806000, 0.1924309000, 0.3863584000, 0.9063915000, 2.2975871000", \
                        "0.0799461000, 0.0933624000, 0.1253798000, 0.2022299000, 0.3958206000, 0.9104455000, 2.2979890000");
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
                    values ("0.0345888000, 0.0346154000, 0.0346518000, 0.0347734000, 0.0349503000, 0.0350753000, 0.0390530000", \
                        "0.0343900000, 0.0344059000, 0.0344573000, 0.0345745000, 0.0347495000, 0.0348848000, 0.0388967000", \
                        "0.0341381000, 0.0341519000, 0.0342021000, 0.0343211000, 0.0345075000, 0.0346367000, 0.0387468000", \
                        "0.0338262000, 0.0338348000, 0.0338745000, 0.0339931000, 0.0341903000, 0.0343338000, 0.0385168000", \
                        "0.0334741000, 0.0334825000, 0.0335384000, 0.0336554000, 0.0338413000, 0.0339853000, 0.0378072000", \
                        "0.0332910000, 0.0333080000, 0.0333463000, 0.0334682000, 0.0336400000, 0.0337967000, 0.0359749000", \
                        "0.0333561000, 0.0333755000, 0.0334122000, 0.0334977000, 0.0336275000, 0.0337894000, 0.0342002000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0080615000, 0.0081067000, 0.0082111000, 0.0084263000, 0.0085605000, 0.0087222000, -0.0051107000", \
                        "0.0080131000, 0.0080570000, 0.0081729000, 0.0083797000, 0.0084973000, 0.0086800000, -0.0047608000", \
                        "0.0079232000, 0.0079742000, 0.0080860000, 0.0082878000, 0.0084060000, 0.0085973000, -0.0039614000", \
                        "0.0077890000, 0.0078385000, 0.0079544000, 0.0081509000, 0.0082762000, 0.0084635000, -0.0022138000", \
                        "0.0076061000, 0.0076529000, 0.0077617000, 0.0079295000, 0.0080396000, 0.0082531000, 0.0010162000", \
                        "0.0073759000, 0.0074147000, 0.0074948000, 0.0076089000, 0.0077427000, 0.0079677000, 0.0051718000", \
                        "0.0072484000, 0.0072826000, 0.0073648000, 0.0075163000, 0.0076677000, 0.0077412000, 0.0076904000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2988957000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3286937000, 0.3457636000, 0.3823128000, 0.4583396000, 0.6221567000, 1.0106278000, 2.0057795000", \
                        "0.3347676000, 0.3518841000, 0.3885116000, 0.4645370000, 0.6283441000, 1.0163818000, 2.0120264000", \
                        "0.3467589000, 0.3638768000, 0.4005285000, 0.4766031000, 0.6405686000, 1.0289542000, 2.0244065000", \
                        "0.3683728000, 0.3855528000, 0.4223659000, 0.4984919000, 0.6624938000, 1.0511597000, 2.0465098000", \
                        "0.4120636000, 0.4293302000, 0.4663119000, 0.5425737000, 0.7069115000, 1.0959032000, 2.0912957000", \
                        "0.4858470000, 0.5039654000, 0.5425669000, 0.6204163000, 0.7862221000, 1.1755519000, 2.1714061000", \
                        "0.5787023000, 0.5979174000, 0.6380118000, 0.7186962000, 0.8887927000, 1.2835444000, 2.2808257000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0659987000, 0.0797526000, 0.1117056000, 0.1892874000, 0.3842138000, 0.9068423000, 2.2979543000", \
                        "0.0658561000, 0.0797281000, 0.1119259000, 0.1893707000, 0.3836732000, 0.9052227000, 2.2980363000", \
                        "0.0660766000, 0.0800374000, 0.1118860000, 0.1895329000, 0.3839243000, 0.9061770000, 2.2980446000", \
                        "0.0666773000, 0.0802261000, 0.1125016000, 0.1901910000, 0.3844947000, 0.9067844000, 2.2974584000", \
                        "0.0676628000, 0.0811715000, 0.1132503000, 0.1905103000, 0.3856028000, 0.9068547000, 2.2978000000", \
                        "0.0728201000, 0.0859541000, 0.1174456000, 0.1939778000, 0.3872329000, 0.9076334000, 2.2981066000", \
                        "0.0780538000, 0.0916858000, 0.1235689000, 0.2010180000, 0.3958936000, 0.9133960000, 2.2988957000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.6268952000, 0.6429498000, 0.6749313000, 0.7316443000, 0.8340151000, 1.0378175000, 1.4858801000", \
                        "0.6261882000, 0.6429004000, 0.6759862000, 0.7339064000, 0.8364031000, 1.0407935000, 1.4904543000", \
                        "0.6283810000, 0.6462788000, 0.6807319000, 0.7404145000, 0.8452996000, 1.0508145000, 1.5041109000", \
                        "0.6491319000, 0.6662433000, 0.7002749000, 0.7609622000, 0.8678171000, 1.0766233000, 1.5379380000", \
                        "0.7202371000, 0.7367578000, 0.7688237000, 0.8288113000, 0.9355662000, 1.1463072000, 1.6222491000", \
                        "0.9028927000, 0.9192008000, 0.9516780000, 1.0110593000, 1.1164431000, 1.3269060000, 1.8142856000", \
                        "1.3410253000, 1.3571127000, 1.3894294000, 1.4478562000, 1.5538232000, 1.7632013000, 2.2536247000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0751880000, 0.0830036000, 0.1017807000, 0.1406647000, 0.2287950000, 0.4517958000, 1.0714195000", \
                        "0.0793017000, 0.0857207000, 0.1011161000, 0.1401865000, 0.2282505000, 0.4513065000, 1.0718416000", \
                        "0.0804729000, 0.0885729000, 0.1047501000, 0.1394369000, 0.2279817000, 0.4534809000, 1.0717974000", \
                        "0.0752685000, 0.0846661000, 0.1032184000, 0.1411402000, 0.2268986000, 0.4533522000, 1.0719229000", \
                        "0.0727458000, 0.0813888000, 0.1004205000, 0.1393498000, 0.2277694000, 0.4510604000, 1.0714825000", \
                        "0.0729704000, 0.0817497000, 0.1000655000, 0.1385454000, 0.2268287000, 0.4522065000, 1.0689896000", \
                        "0.0713425000, 0.0800330000, 0.0987920000, 0.1375976000, 0.2271481000, 0.4515937000, 1.0690055000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3021602000, 0.3191677000, 0.3558451000, 0.4318248000, 0.5957320000, 0.9848063000, 1.9803396000", \
                        "0.3078386000, 0.3248876000, 0.3615282000, 0.4374951000, 0.6014180000, 0.9903902000, 1.9861340000", \
                        "0.3207504000, 0.3377890000, 0.3744980000, 0.4505181000, 0.6144742000, 1.0031722000, 1.9993830000", \
                        "0.3487032000, 0.3660277000, 0.4027392000, 0.4789389000, 0.6430078000, 1.0317514000, 2.0281087000", \
                        "0.4060510000, 0.4230680000, 0.4599718000, 0.5363660000, 0.7007368000, 1.0894251000, 2.0860381000", \
                        "0.5130909000, 0.5307658000, 0.5686438000, 0.6458422000, 0.8108308000, 1.2002623000, 2.1966860000", \
                        "0.6739609000, 0.6939992000, 0.7346608000, 0.8168748000, 0.9871314000, 1.3793280000, 2.3763161000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0656848000, 0.0792957000, 0.1118574000, 0.1892867000, 0.3839609000, 0.9068164000, 2.2978143000", \
                        "0.0661670000, 0.0798661000, 0.1122132000, 0.1892344000, 0.3836486000, 0.9063833000, 2.2980539000", \
                        "0.0662978000, 0.0799130000, 0.1123962000, 0.1896143000, 0.3845506000, 0.9050322000, 2.2976988000", \
                        "0.0666792000, 0.0804463000, 0.1127244000, 0.1900202000, 0.3842873000, 0.9050978000, 2.2977635000", \
                        "0.0674592000, 0.0808715000, 0.1130963000, 0.1901532000, 0.3851955000, 0.9053652000, 2.2976640000", \
                        "0.0706447000, 0.0839372000, 0.1159964000, 0.1928481000, 0.3865988000, 0.9074287000, 2.2980537000", \
                        "0.0803924000, 0.0944062000, 0.1264601000, 0.2036010000, 0.3950100000, 0.9105289000, 2.2979428000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2613107000, 0.2764907000, 0.3093507000, 0.3791988000, 0.5361359000, 0.9216181000, 1.9169039000", \
                        "0.2673493000, 0.2824865000, 0.3154076000, 0.3852040000, 0.5421800000, 0.9277325000, 1.9232396000", \
                        "0.2806965000, 0.2958623000, 0.3288675000, 0.3987539000, 0.5557440000, 0.9416328000, 1.9368284000", \
                        "0.3098062000, 0.3251373000, 0.3581119000, 0.4280638000, 0.5851392000, 0.9705059000, 1.9664065000", \
                        "0.3706489000, 0.3860132000, 0.4192889000, 0.4893975000, 0.6466510000, 1.0324153000, 2.0281503000", \
                        "0.4824218000, 0.4986570000, 0.5330929000, 0.6041501000, 0.7621224000, 1.1477680000, 2.1440554000", \
                        "0.6490755000, 0.6669838000, 0.7048927000, 0.7813816000, 0.9443372000, 1.3317988000, 2.3284464000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0598351000, 0.0726632000, 0.1028857000, 0.1780902000, 0.3736982000, 0.9016388000, 2.2966165000", \
                        "0.0599045000, 0.0725977000, 0.1029265000, 0.1783039000, 0.3740752000, 0.9017031000, 2.2966179000", \
                        "0.0601321000, 0.0729096000, 0.1030718000, 0.1784272000, 0.3743164000, 0.9020980000, 2.2966037000", \
                        "0.0604898000, 0.0729955000, 0.1033129000, 0.1784947000, 0.3736785000, 0.9016105000, 2.2965605000", \
                        "0.0612307000, 0.0736653000, 0.1041584000, 0.1788690000, 0.3748152000, 0.9019912000, 2.2966297000", \
                        "0.0657925000, 0.0781960000, 0.1075534000, 0.1812186000, 0.3752708000, 0.9010531000, 2.2965359000", \
                        "0.0761925000, 0.0890345000, 0.1191451000, 0.1935666000, 0.3845035000, 0.9051976000, 2.2966905000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3249978000, 0.3421120000, 0.3786830000, 0.4546509000, 0.6186104000, 1.0077469000, 2.0033333000", \
                        "0.3310379000, 0.3480972000, 0.3847295000, 0.4607683000, 0.6247337000, 1.0138435000, 2.0095876000", \
                        "0.3446229000, 0.3618504000, 0.3984225000, 0.4744297000, 0.6386095000, 1.0278314000, 2.0235774000", \
                        "0.3723238000, 0.3895251000, 0.4263250000, 0.5024755000, 0.6666070000, 1.0555233000, 2.0516309000", \
                        "0.4261153000, 0.4434273000, 0.4803011000, 0.5566933000, 0.7211687000, 1.1103817000, 2.1063392000", \
                        "0.5267923000, 0.5445608000, 0.5818998000, 0.6591690000, 0.8241013000, 1.2136633000, 2.2098609000", \
                        "0.6836305000, 0.7029023000, 0.7434278000, 0.8248060000, 0.9946062000, 1.3861672000, 2.3829681000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0657969000, 0.0797350000, 0.1122128000, 0.1898674000, 0.3836275000, 0.9068272000, 2.2973804000", \
                        "0.0662108000, 0.0797903000, 0.1122953000, 0.1894563000, 0.3835168000, 0.9068000000, 2.2978031000", \
                        "0.0664148000, 0.0801675000, 0.1124777000, 0.1897777000, 0.3846642000, 0.9069033000, 2.2974529000", \
                        "0.0666272000, 0.0803268000, 0.1128274000, 0.1899285000, 0.3844089000, 0.9056553000, 2.2977529000", \
                        "0.0672574000, 0.0808184000, 0.1129078000, 0.1907515000, 0.3853880000, 0.9068509000, 2.2977127000", \
                        "0.0698966000, 0.0833483000, 0.1149716000, 0.1926361000, 0.3864603000, 0.9075702000, 2.2980820000", \
                        "0.0780520000, 0.0914804000, 0.1243877000, 0.2021078000, 0.3942769000, 0.9089202000, 2.2980942000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
