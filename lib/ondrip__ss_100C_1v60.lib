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
            value : 0.0485437666;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0485415154;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0485025310;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0485273899;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0157760572;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0157756551;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0157760831;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0157761432;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 27.5264000000;
        cell_leakage_power : 0.0321523927;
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
            capacitance : 0.0009295114;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009295190;
            internal_power () {
                fall_power ("scalar") { values ("0.0000757353"); }
                rise_power ("scalar") { values ("-0.0000763564"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009295039;
        }
        pin ("A_N") {
            capacitance : 0.0009504583;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009509516;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000763564"); }
                rise_power ("scalar") { values ("0.0000757353"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009499649;
        }
        pin ("B") {
            capacitance : 0.0009105852;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009099920;
            internal_power () {
                fall_power ("scalar") { values ("-0.0000298462"); }
                rise_power ("scalar") { values ("0.0000296540"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009111785;
        }
        pin ("B_N") {
            capacitance : 0.0009171985;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009180157;
            internal_power () {
                fall_power ("scalar") { values ("0.0000296540"); }
                rise_power ("scalar") { values ("-0.0000298462"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009163814;
        }
        pin ("CLK") {
            capacitance : 0.0068353061;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0068222534;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0068483588;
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
                    values ("0.0348252000, 0.0348330000, 0.0348876000, 0.0350053000, 0.0351913000, 0.0353186000, 0.0393374000", \
                        "0.0345894000, 0.0345934000, 0.0346395000, 0.0347602000, 0.0349364000, 0.0350728000, 0.0391513000", \
                        "0.0342799000, 0.0342902000, 0.0343410000, 0.0344607000, 0.0346391000, 0.0347794000, 0.0389566000", \
                        "0.0339263000, 0.0339371000, 0.0339745000, 0.0340875000, 0.0342784000, 0.0344225000, 0.0387109000", \
                        "0.0334958000, 0.0335052000, 0.0335549000, 0.0336770000, 0.0338575000, 0.0339955000, 0.0379271000", \
                        "0.0331864000, 0.0331910000, 0.0332450000, 0.0333643000, 0.0335388000, 0.0336937000, 0.0359300000", \
                        "0.0331447000, 0.0331536000, 0.0331970000, 0.0332844000, 0.0334204000, 0.0335825000, 0.0339930000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0077361000, 0.0077705000, 0.0078844000, 0.0080575000, 0.0081977000, 0.0084130000, -0.0060751000", \
                        "0.0076735000, 0.0077181000, 0.0078269000, 0.0080077000, 0.0081509000, 0.0083506000, -0.0057144000", \
                        "0.0075777000, 0.0076212000, 0.0077292000, 0.0078985000, 0.0080668000, 0.0082619000, -0.0048847000", \
                        "0.0074124000, 0.0074571000, 0.0075562000, 0.0077486000, 0.0078874000, 0.0080937000, -0.0030650000", \
                        "0.0071939000, 0.0072372000, 0.0073351000, 0.0075002000, 0.0076340000, 0.0078475000, 0.0003133000", \
                        "0.0069646000, 0.0070052000, 0.0070553000, 0.0072150000, 0.0073242000, 0.0075678000, 0.0046718000", \
                        "0.0068658000, 0.0068966000, 0.0069828000, 0.0071324000, 0.0073351000, 0.0073862000, 0.0073120000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2986039000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3155023000, 0.3326081000, 0.3693146000, 0.4452525000, 0.6090612000, 0.9973434000, 1.9929353000", \
                        "0.3214515000, 0.3386178000, 0.3752547000, 0.4512551000, 0.6151112000, 1.0033919000, 1.9990479000", \
                        "0.3330389000, 0.3501818000, 0.3869191000, 0.4628358000, 0.6267387000, 1.0150615000, 2.0105460000", \
                        "0.3538412000, 0.3710957000, 0.4078433000, 0.4837762000, 0.6477095000, 1.0361536000, 2.0318156000", \
                        "0.3949965000, 0.4121430000, 0.4488880000, 0.5246413000, 0.6886874000, 1.0775984000, 2.0730721000", \
                        "0.4647704000, 0.4828113000, 0.5211508000, 0.5986664000, 0.7639999000, 1.1534697000, 2.1490841000", \
                        "0.5533619000, 0.5723102000, 0.6121870000, 0.6924590000, 0.8621021000, 1.2567010000, 2.2539831000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0664455000, 0.0800659000, 0.1119817000, 0.1894899000, 0.3854073000, 0.9056472000, 2.2979373000", \
                        "0.0664384000, 0.0801292000, 0.1119930000, 0.1894849000, 0.3852293000, 0.9057464000, 2.2980557000", \
                        "0.0667783000, 0.0802618000, 0.1123673000, 0.1894441000, 0.3856870000, 0.9057130000, 2.2975297000", \
                        "0.0668180000, 0.0804768000, 0.1125015000, 0.1899346000, 0.3858394000, 0.9058156000, 2.2981108000", \
                        "0.0673028000, 0.0805802000, 0.1123900000, 0.1899629000, 0.3861119000, 0.9070907000, 2.2980747000", \
                        "0.0715893000, 0.0856047000, 0.1171640000, 0.1933859000, 0.3867670000, 0.9075263000, 2.2975511000", \
                        "0.0768478000, 0.0904301000, 0.1228002000, 0.2005707000, 0.3956462000, 0.9132615000, 2.2986039000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.5946970000, 0.6112654000, 0.6432961000, 0.7013605000, 0.8056147000, 1.0133338000, 1.4604782000", \
                        "0.5955820000, 0.6121334000, 0.6448325000, 0.7028307000, 0.8073936000, 1.0150985000, 1.4637732000", \
                        "0.6035037000, 0.6201046000, 0.6527041000, 0.7113726000, 0.8162712000, 1.0242898000, 1.4767635000", \
                        "0.6302091000, 0.6465851000, 0.6792996000, 0.7381402000, 0.8429530000, 1.0513442000, 1.5121384000", \
                        "0.7030919000, 0.7195348000, 0.7519872000, 0.8102367000, 0.9165250000, 1.1254078000, 1.5991124000", \
                        "0.8862151000, 0.9020937000, 0.9345767000, 0.9935427000, 1.0987277000, 1.3084308000, 1.7940150000", \
                        "1.3257913000, 1.3415118000, 1.3732325000, 1.4312934000, 1.5366393000, 1.7459276000, 2.2352240000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0740492000, 0.0816604000, 0.0986040000, 0.1364853000, 0.2237765000, 0.4473224000, 1.0669611000", \
                        "0.0741569000, 0.0824233000, 0.0994565000, 0.1365901000, 0.2234596000, 0.4481371000, 1.0672276000", \
                        "0.0732056000, 0.0817454000, 0.0997516000, 0.1371777000, 0.2240398000, 0.4480374000, 1.0655832000", \
                        "0.0727146000, 0.0812324000, 0.0996347000, 0.1375093000, 0.2241474000, 0.4478711000, 1.0663274000", \
                        "0.0727253000, 0.0810425000, 0.0989875000, 0.1378899000, 0.2262544000, 0.4474007000, 1.0676646000", \
                        "0.0725891000, 0.0809727000, 0.0995141000, 0.1384690000, 0.2259715000, 0.4507161000, 1.0650045000", \
                        "0.0706220000, 0.0790897000, 0.0977884000, 0.1369819000, 0.2258758000, 0.4505157000, 1.0683858000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2951340000, 0.3124156000, 0.3492781000, 0.4254255000, 0.5896674000, 0.9788861000, 1.9745146000", \
                        "0.3009501000, 0.3181737000, 0.3550572000, 0.4311653000, 0.5953084000, 0.9847045000, 1.9803661000", \
                        "0.3136015000, 0.3308448000, 0.3677145000, 0.4439156000, 0.6082634000, 0.9974084000, 1.9934317000", \
                        "0.3401766000, 0.3575143000, 0.3945104000, 0.4706712000, 0.6349799000, 1.0245154000, 2.0205164000", \
                        "0.3967470000, 0.4142364000, 0.4513058000, 0.5275677000, 0.6919713000, 1.0816583000, 2.0779298000", \
                        "0.5050372000, 0.5232001000, 0.5610321000, 0.6382379000, 0.8035003000, 1.1934076000, 2.1897372000", \
                        "0.6704271000, 0.6901155000, 0.7315481000, 0.8132299000, 0.9832721000, 1.3757548000, 2.3727971000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0672710000, 0.0808113000, 0.1127749000, 0.1900665000, 0.3859471000, 0.9067988000, 2.2975375000", \
                        "0.0674448000, 0.0808657000, 0.1128665000, 0.1900555000, 0.3853865000, 0.9067572000, 2.2975387000", \
                        "0.0673879000, 0.0810922000, 0.1130073000, 0.1903783000, 0.3861010000, 0.9063281000, 2.2980925000", \
                        "0.0680929000, 0.0815477000, 0.1133714000, 0.1900981000, 0.3845627000, 0.9072228000, 2.2981246000", \
                        "0.0687685000, 0.0823686000, 0.1139969000, 0.1903480000, 0.3860879000, 0.9069809000, 2.2981296000", \
                        "0.0724306000, 0.0856782000, 0.1167093000, 0.1929014000, 0.3880243000, 0.9079885000, 2.2975263000", \
                        "0.0818688000, 0.0951014000, 0.1277647000, 0.2038326000, 0.3965833000, 0.9100018000, 2.2983107000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3182228000, 0.3354839000, 0.3722526000, 0.4483765000, 0.6125674000, 1.0018945000, 1.9976927000", \
                        "0.3243051000, 0.3415279000, 0.3784099000, 0.4544823000, 0.6186054000, 1.0081323000, 2.0038415000", \
                        "0.3379822000, 0.3553283000, 0.3921928000, 0.4682951000, 0.6325393000, 1.0220321000, 2.0179542000", \
                        "0.3657383000, 0.3830427000, 0.4199101000, 0.4961273000, 0.6603957000, 1.0499608000, 2.0460112000", \
                        "0.4187339000, 0.4362666000, 0.4731970000, 0.5495267000, 0.7140416000, 1.1034269000, 2.0997169000", \
                        "0.5190371000, 0.5371308000, 0.5745447000, 0.6515238000, 0.8166098000, 1.2064794000, 2.2028824000", \
                        "0.6776728000, 0.6971751000, 0.7377869000, 0.8192125000, 0.9889216000, 1.3808044000, 2.3779619000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0671977000, 0.0807911000, 0.1125387000, 0.1900468000, 0.3858582000, 0.9069702000, 2.2974514000", \
                        "0.0673545000, 0.0806278000, 0.1127989000, 0.1900324000, 0.3853712000, 0.9070064000, 2.2979927000", \
                        "0.0673196000, 0.0810513000, 0.1129139000, 0.1901668000, 0.3860512000, 0.9070569000, 2.2981186000", \
                        "0.0678937000, 0.0814172000, 0.1129785000, 0.1897007000, 0.3861927000, 0.9071119000, 2.2977780000", \
                        "0.0684735000, 0.0820766000, 0.1137989000, 0.1899987000, 0.3867180000, 0.9062832000, 2.2979031000", \
                        "0.0714958000, 0.0848287000, 0.1157982000, 0.1923592000, 0.3879699000, 0.9076437000, 2.2977368000", \
                        "0.0799539000, 0.0933817000, 0.1254570000, 0.2024629000, 0.3956763000, 0.9091306000, 2.2984129000");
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
                    values ("0.0345887000, 0.0346151000, 0.0346496000, 0.0347714000, 0.0349496000, 0.0350694000, 0.0390496000", \
                        "0.0343897000, 0.0344053000, 0.0344559000, 0.0345727000, 0.0347477000, 0.0348846000, 0.0388937000", \
                        "0.0341367000, 0.0341495000, 0.0342026000, 0.0343209000, 0.0345056000, 0.0346371000, 0.0387440000", \
                        "0.0338257000, 0.0338349000, 0.0338745000, 0.0339903000, 0.0341880000, 0.0343338000, 0.0385183000", \
                        "0.0334728000, 0.0334823000, 0.0335362000, 0.0336501000, 0.0338320000, 0.0339887000, 0.0378085000", \
                        "0.0332916000, 0.0333034000, 0.0333452000, 0.0334666000, 0.0336398000, 0.0337930000, 0.0359752000", \
                        "0.0333558000, 0.0333715000, 0.0334145000, 0.0334963000, 0.0336251000, 0.0337893000, 0.0341987000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0080599000, 0.0081096000, 0.0082131000, 0.0084392000, 0.0085457000, 0.0087239000, -0.0050961000", \
                        "0.0080133000, 0.0080632000, 0.0081762000, 0.0083836000, 0.0084861000, 0.0086821000, -0.0047617000", \
                        "0.0079239000, 0.0079767000, 0.0080870000, 0.0082927000, 0.0084100000, 0.0085987000, -0.0039620000", \
                        "0.0077927000, 0.0078411000, 0.0079578000, 0.0081554000, 0.0082727000, 0.0084659000, -0.0022123000", \
                        "0.0076074000, 0.0076515000, 0.0077611000, 0.0079320000, 0.0080524000, 0.0082539000, 0.0010177000", \
                        "0.0073782000, 0.0074169000, 0.0075043000, 0.0076154000, 0.0077408000, 0.0079692000, 0.0051718000", \
                        "0.0072516000, 0.0072855000, 0.0073662000, 0.0075131000, 0.0076731000, 0.0077464000, 0.0076888000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2988587000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3286503000, 0.3458086000, 0.3823739000, 0.4583821000, 0.6222088000, 1.0106861000, 2.0058394000", \
                        "0.3348415000, 0.3519205000, 0.3885598000, 0.4645431000, 0.6283942000, 1.0164670000, 2.0121209000", \
                        "0.3467501000, 0.3639218000, 0.4005554000, 0.4765943000, 0.6405121000, 1.0287444000, 2.0244139000", \
                        "0.3684382000, 0.3855877000, 0.4223282000, 0.4985317000, 0.6625364000, 1.0510604000, 2.0465689000", \
                        "0.4121073000, 0.4293756000, 0.4663958000, 0.5426522000, 0.7071249000, 1.0959651000, 2.0913543000", \
                        "0.4859479000, 0.5040461000, 0.5427776000, 0.6204870000, 0.7862865000, 1.1757221000, 2.1715580000", \
                        "0.5788212000, 0.5979050000, 0.6380759000, 0.7186314000, 0.8890147000, 1.2835666000, 2.2807168000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0657537000, 0.0797559000, 0.1117419000, 0.1893754000, 0.3840063000, 0.9068451000, 2.2979590000", \
                        "0.0659928000, 0.0797342000, 0.1119472000, 0.1898540000, 0.3836797000, 0.9053420000, 2.2980566000", \
                        "0.0660933000, 0.0800420000, 0.1120893000, 0.1896724000, 0.3843811000, 0.9049887000, 2.2978600000", \
                        "0.0663881000, 0.0802252000, 0.1122726000, 0.1901258000, 0.3845196000, 0.9059674000, 2.2974387000", \
                        "0.0676639000, 0.0811310000, 0.1131614000, 0.1905096000, 0.3853629000, 0.9068711000, 2.2977755000", \
                        "0.0728650000, 0.0859940000, 0.1175463000, 0.1939003000, 0.3865702000, 0.9078143000, 2.2980314000", \
                        "0.0780720000, 0.0915088000, 0.1235125000, 0.2008257000, 0.3963842000, 0.9128460000, 2.2988587000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.6266755000, 0.6429248000, 0.6746277000, 0.7316678000, 0.8339546000, 1.0377324000, 1.4857881000", \
                        "0.6261428000, 0.6431091000, 0.6757417000, 0.7335647000, 0.8364014000, 1.0407697000, 1.4903883000", \
                        "0.6283336000, 0.6462845000, 0.6806446000, 0.7404403000, 0.8451946000, 1.0508098000, 1.5039949000", \
                        "0.6491462000, 0.6663632000, 0.7002926000, 0.7610067000, 0.8678126000, 1.0766519000, 1.5379235000", \
                        "0.7199692000, 0.7367738000, 0.7688431000, 0.8283631000, 0.9356230000, 1.1463213000, 1.6225490000", \
                        "0.9030441000, 0.9189908000, 0.9512834000, 1.0113591000, 1.1163329000, 1.3266224000, 1.8144202000", \
                        "1.3413936000, 1.3571535000, 1.3895171000, 1.4480448000, 1.5537309000, 1.7635261000, 2.2534280000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0754846000, 0.0829869000, 0.1017981000, 0.1406538000, 0.2288535000, 0.4517834000, 1.0706451000", \
                        "0.0792924000, 0.0857890000, 0.1011202000, 0.1398870000, 0.2290720000, 0.4512976000, 1.0719406000", \
                        "0.0804743000, 0.0885646000, 0.1047607000, 0.1397014000, 0.2279802000, 0.4532085000, 1.0719802000", \
                        "0.0752704000, 0.0847183000, 0.1032299000, 0.1409803000, 0.2267836000, 0.4533861000, 1.0718986000", \
                        "0.0727574000, 0.0813565000, 0.1004224000, 0.1394737000, 0.2277419000, 0.4510839000, 1.0712423000", \
                        "0.0729647000, 0.0817652000, 0.0999967000, 0.1385611000, 0.2270816000, 0.4521179000, 1.0698548000", \
                        "0.0711822000, 0.0801558000, 0.0988915000, 0.1382430000, 0.2267435000, 0.4516879000, 1.0693542000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3021672000, 0.3192775000, 0.3558344000, 0.4318430000, 0.5957627000, 0.9847992000, 1.9804165000", \
                        "0.3078193000, 0.3249110000, 0.3615862000, 0.4375294000, 0.6013343000, 0.9905398000, 1.9860739000", \
                        "0.3207620000, 0.3378687000, 0.3745730000, 0.4505102000, 0.6145175000, 1.0032638000, 1.9993775000", \
                        "0.3488212000, 0.3660500000, 0.4027120000, 0.4789404000, 0.6430550000, 1.0323186000, 2.0280277000", \
                        "0.4061596000, 0.4230936000, 0.4600137000, 0.5364359000, 0.7008067000, 1.0896696000, 2.0858324000", \
                        "0.5125666000, 0.5308717000, 0.5681003000, 0.6458358000, 0.8110357000, 1.2000111000, 2.1967579000", \
                        "0.6739801000, 0.6937354000, 0.7349517000, 0.8166599000, 0.9871668000, 1.3793484000, 2.3761873000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0656797000, 0.0795961000, 0.1116987000, 0.1897907000, 0.3831724000, 0.9067872000, 2.2980304000", \
                        "0.0660840000, 0.0797963000, 0.1119837000, 0.1892388000, 0.3843859000, 0.9067794000, 2.2974413000", \
                        "0.0662950000, 0.0800794000, 0.1121690000, 0.1895499000, 0.3843059000, 0.9050647000, 2.2980018000", \
                        "0.0667851000, 0.0804558000, 0.1123115000, 0.1898644000, 0.3848667000, 0.9070620000, 2.2975726000", \
                        "0.0674506000, 0.0809080000, 0.1131314000, 0.1904698000, 0.3854004000, 0.9054606000, 2.2979001000", \
                        "0.0709576000, 0.0837984000, 0.1158991000, 0.1932196000, 0.3864789000, 0.9075531000, 2.2980581000", \
                        "0.0803961000, 0.0943038000, 0.1266084000, 0.2034884000, 0.3950906000, 0.9105280000, 2.2978902000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2613449000, 0.2765061000, 0.3094014000, 0.3792491000, 0.5361683000, 0.9217208000, 1.9170485000", \
                        "0.2673054000, 0.2825108000, 0.3154479000, 0.3852953000, 0.5422422000, 0.9278674000, 1.9231104000", \
                        "0.2807040000, 0.2959245000, 0.3288562000, 0.3988556000, 0.5558127000, 0.9416882000, 1.9368594000", \
                        "0.3098310000, 0.3251561000, 0.3580398000, 0.4281768000, 0.5852563000, 0.9710838000, 1.9666422000", \
                        "0.3705024000, 0.3860649000, 0.4193557000, 0.4894663000, 0.6465727000, 1.0323561000, 2.0281801000", \
                        "0.4826348000, 0.4987717000, 0.5331293000, 0.6041927000, 0.7621084000, 1.1478536000, 2.1441665000", \
                        "0.6491527000, 0.6671572000, 0.7048017000, 0.7815979000, 0.9443682000, 1.3319545000, 2.3285099000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0597271000, 0.0724632000, 0.1028888000, 0.1781889000, 0.3734286000, 0.9023286000, 2.2966060000", \
                        "0.0598524000, 0.0727564000, 0.1028971000, 0.1782864000, 0.3740624000, 0.9016633000, 2.2962508000", \
                        "0.0602008000, 0.0729131000, 0.1029787000, 0.1784299000, 0.3735393000, 0.9020841000, 2.2966223000", \
                        "0.0604909000, 0.0732626000, 0.1038129000, 0.1785545000, 0.3740997000, 0.9021682000, 2.2966100000", \
                        "0.0614248000, 0.0741020000, 0.1041534000, 0.1788306000, 0.3746663000, 0.9025599000, 2.2966294000", \
                        "0.0658889000, 0.0780253000, 0.1075384000, 0.1815548000, 0.3752801000, 0.9009994000, 2.2965613000", \
                        "0.0761615000, 0.0891446000, 0.1193367000, 0.1935919000, 0.3837452000, 0.9053053000, 2.2968680000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3250072000, 0.3421302000, 0.3787330000, 0.4547013000, 0.6186565000, 1.0077881000, 2.0034520000", \
                        "0.3311098000, 0.3481399000, 0.3847811000, 0.4607312000, 0.6247810000, 1.0139577000, 2.0095690000", \
                        "0.3446604000, 0.3618907000, 0.3984512000, 0.4745951000, 0.6386139000, 1.0279009000, 2.0235502000", \
                        "0.3723350000, 0.3894979000, 0.4263240000, 0.5025259000, 0.6666613000, 1.0555193000, 2.0516845000", \
                        "0.4261816000, 0.4434604000, 0.4804124000, 0.5567656000, 0.7211978000, 1.1103068000, 2.1064547000", \
                        "0.5268184000, 0.5446043000, 0.5819706000, 0.6592321000, 0.8241441000, 1.2136838000, 2.2099017000", \
                        "0.6836852000, 0.7030019000, 0.7434238000, 0.8248886000, 0.9945854000, 1.3862761000, 2.3830223000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0657481000, 0.0798323000, 0.1122164000, 0.1898690000, 0.3836670000, 0.9067187000, 2.2976957000", \
                        "0.0662185000, 0.0797920000, 0.1122968000, 0.1896171000, 0.3838806000, 0.9067989000, 2.2975215000", \
                        "0.0664192000, 0.0801712000, 0.1124799000, 0.1899538000, 0.3836762000, 0.9069060000, 2.2974951000", \
                        "0.0667596000, 0.0803333000, 0.1127093000, 0.1899366000, 0.3847577000, 0.9051244000, 2.2976937000", \
                        "0.0672549000, 0.0806618000, 0.1128843000, 0.1907442000, 0.3854281000, 0.9063063000, 2.2975946000", \
                        "0.0703043000, 0.0833376000, 0.1149460000, 0.1924882000, 0.3864460000, 0.9075227000, 2.2979801000", \
                        "0.0780483000, 0.0918428000, 0.1243674000, 0.2025175000, 0.3940402000, 0.9088708000, 2.2980935000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
