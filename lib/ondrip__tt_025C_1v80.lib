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
                    values ("1.6662986000, 1.2662986000, 1.4262986000", \
                        "2.4162289000, 2.3762289000, 2.1762289000", \
                        "4.0568275000, 3.8168275000, 3.9768275000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5236795000, 1.5236795000, 1.5211795000", \
                        "2.1292048000, 2.1267048000, 2.1267048000", \
                        "3.3392078000, 3.3392078000, 3.3392078000");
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
                    values ("0.6208788000, 1.6608788000, 1.4208788000", \
                        "2.0091634000, 2.0091634000, 2.1691634000", \
                        "3.1686246000, 3.0086246000, 3.6486246000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5124372000, 1.5124372000, 1.5099372000", \
                        "2.1184526000, 2.1159526000, 2.1159526000", \
                        "3.3273198000, 3.3273198000, 3.3273198000");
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
                    values ("1.6662986000, 1.5862986000, 1.5862986000", \
                        "2.4162289000, 2.3762289000, 2.3362289000", \
                        "3.8168275000, 3.8168275000, 3.8168275000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.4111795000, 1.5111795000, 1.5011795000", \
                        "0.8567048000, 2.1067048000, 2.1067048000", \
                        "1.7492078000, 3.3192078000, 3.3192078000");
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
                    values ("1.6208788000, 1.4208788000, 1.4208788000", \
                        "2.4491634000, 2.4091634000, 2.3291634000", \
                        "4.0486246000, 4.0486246000, 3.9686246000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.5099372000, 1.4999372000, 1.4899372000", \
                        "2.1159526000, 2.1059526000, 2.0959526000", \
                        "3.3173198000, 3.3073198000, 3.3073198000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0069985473;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0069932484;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0070038462;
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
                    values ("0.0454794000, 0.0454690000, 0.0454631000, 0.0455937000, 0.0458302000, 0.0459926000, 0.0466924000", \
                        "0.0450872000, 0.0450784000, 0.0450904000, 0.0451927000, 0.0454281000, 0.0455972000, 0.0463046000", \
                        "0.0445915000, 0.0445785000, 0.0445885000, 0.0446986000, 0.0449248000, 0.0451079000, 0.0458236000", \
                        "0.0439895000, 0.0439818000, 0.0440005000, 0.0441171000, 0.0443198000, 0.0445053000, 0.0452112000", \
                        "0.0434832000, 0.0434677000, 0.0434989000, 0.0436132000, 0.0438139000, 0.0439858000, 0.0445613000", \
                        "0.0433151000, 0.0433014000, 0.0433348000, 0.0434275000, 0.0435859000, 0.0437701000, 0.0440697000", \
                        "0.0439620000, 0.0438984000, 0.0438523000, 0.0438765000, 0.0439898000, 0.0441621000, 0.0443299000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0107889000, 0.0108512000, 0.0109957000, 0.0112154000, 0.0113778000, 0.0114758000, 0.0094756000", \
                        "0.0106845000, 0.0107419000, 0.0108650000, 0.0111061000, 0.0112665000, 0.0113485000, 0.0094646000", \
                        "0.0104725000, 0.0105292000, 0.0106631000, 0.0108927000, 0.0110243000, 0.0111416000, 0.0094811000", \
                        "0.0101862000, 0.0102401000, 0.0103680000, 0.0105827000, 0.0107106000, 0.0108189000, 0.0095818000", \
                        "0.0098318000, 0.0098672000, 0.0099546000, 0.0101550000, 0.0102599000, 0.0104080000, 0.0098718000", \
                        "0.0096409000, 0.0096815000, 0.0097924000, 0.0099852000, 0.0099383000, 0.0101274000, 0.0103350000", \
                        "0.0097679000, 0.0097923000, 0.0098735000, 0.0100097000, 0.0100848000, 0.0103775000, 0.0106128000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6833965000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1707390000, 0.1818132000, 0.2060486000, 0.2576958000, 0.3725594000, 0.6515719000, 1.3705676000", \
                        "0.1752033000, 0.1862756000, 0.2105209000, 0.2621370000, 0.3769255000, 0.6560400000, 1.3753212000", \
                        "0.1826374000, 0.1936837000, 0.2179106000, 0.2695239000, 0.3844119000, 0.6634359000, 1.3827395000", \
                        "0.1968031000, 0.2078114000, 0.2318796000, 0.2834100000, 0.3982391000, 0.6774091000, 1.3968439000", \
                        "0.2212218000, 0.2325472000, 0.2569623000, 0.3087679000, 0.4239190000, 0.7032443000, 1.4227022000", \
                        "0.2479538000, 0.2596308000, 0.2848166000, 0.3380692000, 0.4556484000, 0.7365289000, 1.4566346000", \
                        "0.2619718000, 0.2746177000, 0.3016207000, 0.3575610000, 0.4773955000, 0.7598082000, 1.4819570000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0408676000, 0.0503790000, 0.0737534000, 0.1299540000, 0.2745317000, 0.6613336000, 1.6808475000", \
                        "0.0408585000, 0.0504027000, 0.0736095000, 0.1301197000, 0.2741518000, 0.6611417000, 1.6798924000", \
                        "0.0408234000, 0.0503359000, 0.0737182000, 0.1296552000, 0.2738336000, 0.6611697000, 1.6805594000", \
                        "0.0405827000, 0.0502269000, 0.0734750000, 0.1301811000, 0.2745870000, 0.6613921000, 1.6801561000", \
                        "0.0422519000, 0.0517817000, 0.0745515000, 0.1308009000, 0.2747391000, 0.6609692000, 1.6808284000", \
                        "0.0442466000, 0.0540220000, 0.0775138000, 0.1347119000, 0.2779011000, 0.6629142000, 1.6803264000", \
                        "0.0492904000, 0.0592820000, 0.0832572000, 0.1405531000, 0.2830477000, 0.6665714000, 1.6833965000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3852034000, 0.3969323000, 0.4196940000, 0.4596030000, 0.5295836000, 0.6677618000, 0.9847480000", \
                        "0.3873521000, 0.3991598000, 0.4218221000, 0.4617849000, 0.5318386000, 0.6695448000, 0.9871125000", \
                        "0.3964864000, 0.4080877000, 0.4307525000, 0.4709635000, 0.5411152000, 0.6780426000, 0.9966110000", \
                        "0.4233292000, 0.4349697000, 0.4573841000, 0.4979036000, 0.5678591000, 0.7045816000, 1.0239191000", \
                        "0.4940382000, 0.5056227000, 0.5281833000, 0.5685464000, 0.6385010000, 0.7754586000, 1.0947007000", \
                        "0.6673695000, 0.6790179000, 0.7014412000, 0.7418074000, 0.8116676000, 0.9491066000, 1.2686567000", \
                        "1.0491389000, 1.0622374000, 1.0879049000, 1.1311246000, 1.2048443000, 1.3435672000, 1.6634065000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0511344000, 0.0571193000, 0.0689578000, 0.0937642000, 0.1479804000, 0.2921766000, 0.6923616000", \
                        "0.0511374000, 0.0570693000, 0.0689495000, 0.0930552000, 0.1472342000, 0.2925993000, 0.6924058000", \
                        "0.0511325000, 0.0568683000, 0.0688490000, 0.0934958000, 0.1469870000, 0.2918261000, 0.6937369000", \
                        "0.0511631000, 0.0571236000, 0.0690944000, 0.0932784000, 0.1475049000, 0.2903920000, 0.6942245000", \
                        "0.0511198000, 0.0569876000, 0.0691371000, 0.0932771000, 0.1477219000, 0.2910257000, 0.6907832000", \
                        "0.0509599000, 0.0571556000, 0.0689760000, 0.0934074000, 0.1479510000, 0.2898869000, 0.6922788000", \
                        "0.0620195000, 0.0678173000, 0.0796862000, 0.1026567000, 0.1543050000, 0.2939696000, 0.6909968000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1577286000, 0.1688100000, 0.1930072000, 0.2446747000, 0.3597468000, 0.6390941000, 1.3591088000", \
                        "0.1623873000, 0.1734557000, 0.1976535000, 0.2492255000, 0.3643912000, 0.6437812000, 1.3636068000", \
                        "0.1727355000, 0.1838279000, 0.2080085000, 0.2596218000, 0.3747670000, 0.6542683000, 1.3741998000", \
                        "0.1957028000, 0.2068066000, 0.2309564000, 0.2825219000, 0.3976500000, 0.6773811000, 1.3972821000", \
                        "0.2419873000, 0.2531951000, 0.2775204000, 0.3291935000, 0.4444483000, 0.7242685000, 1.4444102000", \
                        "0.3108957000, 0.3231562000, 0.3491863000, 0.4032094000, 0.5203934000, 0.8008229000, 1.5210214000", \
                        "0.3823235000, 0.3971065000, 0.4278906000, 0.4879443000, 0.6099773000, 0.8919534000, 1.6133712000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0410949000, 0.0505397000, 0.0737987000, 0.1304328000, 0.2747244000, 0.6590958000, 1.6805679000", \
                        "0.0410894000, 0.0505710000, 0.0736774000, 0.1301868000, 0.2734451000, 0.6591431000, 1.6808351000", \
                        "0.0410442000, 0.0505652000, 0.0738425000, 0.1304106000, 0.2749897000, 0.6601572000, 1.6804311000", \
                        "0.0412454000, 0.0507923000, 0.0737767000, 0.1305291000, 0.2749326000, 0.6616730000, 1.6802531000", \
                        "0.0423801000, 0.0517392000, 0.0746656000, 0.1309065000, 0.2750067000, 0.6608474000, 1.6799119000", \
                        "0.0476854000, 0.0573605000, 0.0804940000, 0.1365330000, 0.2775024000, 0.6620734000, 1.6808314000", \
                        "0.0604005000, 0.0709904000, 0.0951406000, 0.1492849000, 0.2870304000, 0.6636012000, 1.6817192000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1715696000, 0.1826945000, 0.2068983000, 0.2585837000, 0.3736755000, 0.6531490000, 1.3729949000", \
                        "0.1765771000, 0.1876980000, 0.2118997000, 0.2635324000, 0.3785878000, 0.6580011000, 1.3780673000", \
                        "0.1871961000, 0.1982553000, 0.2224781000, 0.2741376000, 0.3892719000, 0.6687845000, 1.3886454000", \
                        "0.2076854000, 0.2187564000, 0.2429028000, 0.2944645000, 0.4095955000, 0.6892790000, 1.4089815000", \
                        "0.2478422000, 0.2589827000, 0.2833035000, 0.3350258000, 0.4501749000, 0.7299681000, 1.4500002000", \
                        "0.3110001000, 0.3230242000, 0.3488912000, 0.4027209000, 0.5198430000, 0.8001465000, 1.5202321000", \
                        "0.3813066000, 0.3954917000, 0.4252405000, 0.4845148000, 0.6063521000, 0.8883271000, 1.6090948000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0410646000, 0.0506767000, 0.0737147000, 0.1303741000, 0.2748523000, 0.6598952000, 1.6807381000", \
                        "0.0410336000, 0.0505882000, 0.0736835000, 0.1298210000, 0.2745872000, 0.6589715000, 1.6804096000", \
                        "0.0410324000, 0.0506242000, 0.0736991000, 0.1304488000, 0.2748975000, 0.6603002000, 1.6807262000", \
                        "0.0411706000, 0.0506023000, 0.0737036000, 0.1304585000, 0.2748383000, 0.6612920000, 1.6808537000", \
                        "0.0418798000, 0.0513175000, 0.0744074000, 0.1304754000, 0.2747324000, 0.6613724000, 1.6806520000", \
                        "0.0464268000, 0.0562024000, 0.0795360000, 0.1358365000, 0.2768854000, 0.6623582000, 1.6808382000", \
                        "0.0567263000, 0.0671392000, 0.0915009000, 0.1476099000, 0.2851575000, 0.6629687000, 1.6816989000");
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
                    values ("0.0457787000, 0.0457574000, 0.0457722000, 0.0459043000, 0.0461408000, 0.0463015000, 0.0469917000", \
                        "0.0454058000, 0.0453945000, 0.0454112000, 0.0455240000, 0.0457647000, 0.0459382000, 0.0466315000", \
                        "0.0449082000, 0.0448988000, 0.0449082000, 0.0450147000, 0.0452573000, 0.0454332000, 0.0461321000", \
                        "0.0442873000, 0.0442772000, 0.0442870000, 0.0444100000, 0.0446276000, 0.0448121000, 0.0454947000", \
                        "0.0438122000, 0.0438039000, 0.0438341000, 0.0439384000, 0.0441291000, 0.0443178000, 0.0448778000", \
                        "0.0437591000, 0.0437425000, 0.0437615000, 0.0438637000, 0.0440171000, 0.0442013000, 0.0444953000", \
                        "0.0444807000, 0.0444343000, 0.0443807000, 0.0443951000, 0.0445067000, 0.0446783000, 0.0448508000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0109916000, 0.0110558000, 0.0112145000, 0.0114318000, 0.0115680000, 0.0116028000, 0.0097437000", \
                        "0.0108928000, 0.0109590000, 0.0111059000, 0.0113192000, 0.0114703000, 0.0114968000, 0.0097386000", \
                        "0.0107107000, 0.0107798000, 0.0109278000, 0.0111375000, 0.0112841000, 0.0113168000, 0.0097622000", \
                        "0.0104623000, 0.0105296000, 0.0106669000, 0.0108569000, 0.0109983000, 0.0110456000, 0.0098997000", \
                        "0.0101359000, 0.0101854000, 0.0102775000, 0.0104592000, 0.0105828000, 0.0106535000, 0.0101938000", \
                        "0.0099419000, 0.0099893000, 0.0101028000, 0.0102778000, 0.0102847000, 0.0103743000, 0.0106365000", \
                        "0.0100910000, 0.0101135000, 0.0102043000, 0.0103530000, 0.0103943000, 0.0106489000, 0.0109270000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 1.6828986000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1763257000, 0.1872330000, 0.2112267000, 0.2625994000, 0.3770954000, 0.6556586000, 1.3752315000", \
                        "0.1808265000, 0.1917492000, 0.2157563000, 0.2670932000, 0.3816251000, 0.6603025000, 1.3797324000", \
                        "0.1885662000, 0.1994425000, 0.2234358000, 0.2747580000, 0.3893833000, 0.6681326000, 1.3876354000", \
                        "0.2028706000, 0.2137441000, 0.2376909000, 0.2890356000, 0.4036059000, 0.6827260000, 1.4021054000", \
                        "0.2278426000, 0.2390794000, 0.2633366000, 0.3152225000, 0.4299936000, 0.7092034000, 1.4289702000", \
                        "0.2554887000, 0.2670655000, 0.2921579000, 0.3455137000, 0.4629947000, 0.7438780000, 1.4638493000", \
                        "0.2704001000, 0.2828206000, 0.3096156000, 0.3654189000, 0.4852939000, 0.7672769000, 1.4898794000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0397869000, 0.0495075000, 0.0727672000, 0.1289581000, 0.2726932000, 0.6602266000, 1.6800938000", \
                        "0.0397870000, 0.0495355000, 0.0729245000, 0.1288046000, 0.2727951000, 0.6600944000, 1.6806313000", \
                        "0.0398316000, 0.0495391000, 0.0728787000, 0.1287516000, 0.2727664000, 0.6600515000, 1.6801387000", \
                        "0.0399144000, 0.0495952000, 0.0729288000, 0.1290900000, 0.2733726000, 0.6585693000, 1.6804482000", \
                        "0.0415565000, 0.0511180000, 0.0743264000, 0.1302571000, 0.2737144000, 0.6605468000, 1.6804288000", \
                        "0.0435851000, 0.0535622000, 0.0770525000, 0.1342038000, 0.2777292000, 0.6611580000, 1.6805862000", \
                        "0.0486419000, 0.0585226000, 0.0824758000, 0.1399740000, 0.2818680000, 0.6649142000, 1.6828986000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3965125000, 0.4081746000, 0.4312066000, 0.4718586000, 0.5437777000, 0.6855726000, 1.0025604000", \
                        "0.3986253000, 0.4105059000, 0.4334114000, 0.4741988000, 0.5452808000, 0.6871439000, 1.0049242000", \
                        "0.4073854000, 0.4191366000, 0.4421242000, 0.4830125000, 0.5538644000, 0.6940562000, 1.0136526000", \
                        "0.4333571000, 0.4452431000, 0.4680789000, 0.5089312000, 0.5798221000, 0.7178300000, 1.0398603000", \
                        "0.5041225000, 0.5160239000, 0.5386396000, 0.5795314000, 0.6504461000, 0.7878214000, 1.1087169000", \
                        "0.6780841000, 0.6900131000, 0.7128965000, 0.7535784000, 0.8244113000, 0.9619320000, 1.2818806000", \
                        "1.0609978000, 1.0741254000, 1.0999124000, 1.1439351000, 1.2181771000, 1.3571991000, 1.6772090000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0519527000, 0.0580458000, 0.0699588000, 0.0940644000, 0.1529527000, 0.2966237000, 0.6930211000", \
                        "0.0518370000, 0.0580212000, 0.0701133000, 0.0939830000, 0.1516639000, 0.2968777000, 0.6936749000", \
                        "0.0518094000, 0.0580108000, 0.0700896000, 0.0939824000, 0.1494367000, 0.2963827000, 0.6931656000", \
                        "0.0518730000, 0.0580392000, 0.0700968000, 0.0942988000, 0.1489373000, 0.2931441000, 0.6964185000", \
                        "0.0519040000, 0.0579741000, 0.0701405000, 0.0939203000, 0.1493666000, 0.2917330000, 0.6946474000", \
                        "0.0518424000, 0.0580015000, 0.0701392000, 0.0941147000, 0.1495610000, 0.2903665000, 0.6928516000", \
                        "0.0623863000, 0.0685791000, 0.0802437000, 0.1035475000, 0.1551375000, 0.2938878000, 0.6910750000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1591137000, 0.1700127000, 0.1939895000, 0.2453220000, 0.3599532000, 0.6391197000, 1.3588955000", \
                        "0.1638607000, 0.1747570000, 0.1987353000, 0.2501218000, 0.3647529000, 0.6440917000, 1.3636857000", \
                        "0.1747687000, 0.1856705000, 0.2096166000, 0.2609958000, 0.3756477000, 0.6549148000, 1.3747586000", \
                        "0.1986154000, 0.2094615000, 0.2334803000, 0.2848548000, 0.3995587000, 0.6787793000, 1.3985839000", \
                        "0.2452087000, 0.2562037000, 0.2805262000, 0.3320435000, 0.4467442000, 0.7262382000, 1.4463138000", \
                        "0.3125907000, 0.3247984000, 0.3509455000, 0.4051010000, 0.5221572000, 0.8023171000, 1.5221825000", \
                        "0.3803236000, 0.3955266000, 0.4271908000, 0.4881670000, 0.6102999000, 0.8922028000, 1.6135212000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0399648000, 0.0495235000, 0.0728081000, 0.1287398000, 0.2723914000, 0.6593988000, 1.6803941000", \
                        "0.0398766000, 0.0495191000, 0.0727741000, 0.1290680000, 0.2725056000, 0.6583367000, 1.6806034000", \
                        "0.0398961000, 0.0495725000, 0.0729186000, 0.1291472000, 0.2728809000, 0.6595799000, 1.6803290000", \
                        "0.0399897000, 0.0495937000, 0.0730010000, 0.1293047000, 0.2732182000, 0.6597489000, 1.6808198000", \
                        "0.0413188000, 0.0508636000, 0.0740324000, 0.1298511000, 0.2737349000, 0.6594929000, 1.6808020000", \
                        "0.0468547000, 0.0568274000, 0.0801043000, 0.1358894000, 0.2775216000, 0.6601838000, 1.6808901000", \
                        "0.0613215000, 0.0722492000, 0.0966498000, 0.1508435000, 0.2859697000, 0.6629029000, 1.6820063000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1373351000, 0.1469681000, 0.1684342000, 0.2159072000, 0.3267703000, 0.6046380000, 1.3241719000", \
                        "0.1424272000, 0.1520274000, 0.1735114000, 0.2209564000, 0.3317413000, 0.6096388000, 1.3290463000", \
                        "0.1539377000, 0.1635566000, 0.1849996000, 0.2325293000, 0.3432230000, 0.6212946000, 1.3407987000", \
                        "0.1794675000, 0.1890213000, 0.2105352000, 0.2579696000, 0.3688887000, 0.6467017000, 1.3665915000", \
                        "0.2284654000, 0.2383408000, 0.2601494000, 0.3080500000, 0.4189871000, 0.6969773000, 1.4170045000", \
                        "0.2966988000, 0.3078806000, 0.3319440000, 0.3827363000, 0.4955199000, 0.7739717000, 1.4939403000", \
                        "0.3651976000, 0.3793853000, 0.4089519000, 0.4669090000, 0.5850382000, 0.8645927000, 1.5852618000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0361754000, 0.0451796000, 0.0673300000, 0.1222755000, 0.2676225000, 0.6578473000, 1.6801111000", \
                        "0.0362037000, 0.0452083000, 0.0673729000, 0.1223670000, 0.2678490000, 0.6568410000, 1.6801347000", \
                        "0.0362749000, 0.0452466000, 0.0673214000, 0.1222168000, 0.2678580000, 0.6577935000, 1.6800814000", \
                        "0.0365099000, 0.0454729000, 0.0676774000, 0.1223377000, 0.2678397000, 0.6578561000, 1.6799996000", \
                        "0.0385899000, 0.0472451000, 0.0689911000, 0.1235681000, 0.2686321000, 0.6583414000, 1.6796647000", \
                        "0.0452196000, 0.0545615000, 0.0760827000, 0.1298979000, 0.2712173000, 0.6577558000, 1.6801467000", \
                        "0.0592171000, 0.0695277000, 0.0924433000, 0.1450286000, 0.2799650000, 0.6595434000, 1.6803556000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1735526000, 0.1844503000, 0.2084350000, 0.2597802000, 0.3743897000, 0.6538091000, 1.3733000000", \
                        "0.1786224000, 0.1895416000, 0.2135065000, 0.2648639000, 0.3794945000, 0.6587787000, 1.3786286000", \
                        "0.1894994000, 0.2004149000, 0.2243498000, 0.2756771000, 0.3904059000, 0.6697065000, 1.3894448000", \
                        "0.2105960000, 0.2214734000, 0.2453934000, 0.2967022000, 0.4115292000, 0.6907616000, 1.4105220000", \
                        "0.2516300000, 0.2626548000, 0.2868477000, 0.3384004000, 0.4532004000, 0.7327556000, 1.4525007000", \
                        "0.3148450000, 0.3267750000, 0.3525104000, 0.4063030000, 0.5231187000, 0.8031660000, 1.5231416000", \
                        "0.3843278000, 0.3985847000, 0.4283819000, 0.4879339000, 0.6097372000, 0.8915142000, 1.6122349000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0398957000, 0.0495248000, 0.0728080000, 0.1288419000, 0.2727754000, 0.6583483000, 1.6807937000", \
                        "0.0398942000, 0.0495616000, 0.0730034000, 0.1289504000, 0.2725379000, 0.6597829000, 1.6801510000", \
                        "0.0399741000, 0.0495475000, 0.0728805000, 0.1290567000, 0.2724774000, 0.6592832000, 1.6808124000", \
                        "0.0399377000, 0.0495803000, 0.0728552000, 0.1291216000, 0.2729605000, 0.6597404000, 1.6808603000", \
                        "0.0408910000, 0.0504464000, 0.0739031000, 0.1297453000, 0.2738275000, 0.6583386000, 1.6808598000", \
                        "0.0454409000, 0.0553440000, 0.0787087000, 0.1349226000, 0.2764800000, 0.6594144000, 1.6807808000", \
                        "0.0563754000, 0.0671637000, 0.0915130000, 0.1472322000, 0.2849217000, 0.6621834000, 1.6815610000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
