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
            value : 0.0326232819;
            when : "A&!A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0326850492;
            when : "A&!A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0326251029;
            when : "!A&A_N&B&!B_N&!CLK";
        }
        leakage_power () {
            value : 0.0326568576;
            when : "!A&A_N&!B&B_N&!CLK";
        }
        leakage_power () {
            value : 0.0157761055;
            when : "A&!A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0157761304;
            when : "A&!A_N&!B&B_N&CLK";
        }
        leakage_power () {
            value : 0.0157755381;
            when : "!A&A_N&B&!B_N&CLK";
        }
        leakage_power () {
            value : 0.0157755319;
            when : "!A&A_N&!B&B_N&CLK";
        }
        area : 22.5216000000;
        cell_leakage_power : 0.0242116997;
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
            capacitance : 0.0010254858;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010250843;
            internal_power () {
                fall_power ("scalar") { values ("0.0002407521"); }
                rise_power ("scalar") { values ("-0.0002412174"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010258873;
        }
        pin ("A_N") {
            capacitance : 0.0010496689;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0010505751;
            internal_power () {
                fall_power ("scalar") { values ("-0.0002412174"); }
                rise_power ("scalar") { values ("0.0002407521"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0010487628;
        }
        pin ("B") {
            capacitance : 0.0009028208;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009032823;
            internal_power () {
                fall_power ("scalar") { values ("0.0001226570"); }
                rise_power ("scalar") { values ("-0.0001226756"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009023593;
        }
        pin ("B_N") {
            capacitance : 0.0009359916;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0009356807;
            internal_power () {
                fall_power ("scalar") { values ("-0.0001226756"); }
                rise_power ("scalar") { values ("0.0001226570"); }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0009363025;
        }
        pin ("CLK") {
            capacitance : 0.0052314332;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0052374478;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0052254185;
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.6566666667, 1.2429333333, 2.5000000000");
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
                    values ("0.0283910000, 0.0284171000, 0.0284707000, 0.0286289000, 0.0288316000, 0.0289831000, 0.0326056000", \
                        "0.0281857000, 0.0282051000, 0.0282605000, 0.0284089000, 0.0286199000, 0.0287886000, 0.0324618000", \
                        "0.0279467000, 0.0279583000, 0.0280195000, 0.0281590000, 0.0283715000, 0.0285375000, 0.0323696000", \
                        "0.0276221000, 0.0276390000, 0.0276945000, 0.0278249000, 0.0280332000, 0.0282145000, 0.0322306000", \
                        "0.0272041000, 0.0272217000, 0.0272815000, 0.0274238000, 0.0276229000, 0.0277824000, 0.0315551000", \
                        "0.0269086000, 0.0269224000, 0.0269816000, 0.0271212000, 0.0273096000, 0.0274815000, 0.0296308000", \
                        "0.0268686000, 0.0268789000, 0.0269283000, 0.0270315000, 0.0271730000, 0.0273443000, 0.0277627000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0084739000, 0.0084955000, 0.0086113000, 0.0088070000, 0.0089760000, 0.0091614000, -0.0053630000", \
                        "0.0083962000, 0.0084447000, 0.0085600000, 0.0087427000, 0.0088978000, 0.0091196000, -0.0050117000", \
                        "0.0082935000, 0.0083452000, 0.0084505000, 0.0086323000, 0.0087876000, 0.0090237000, -0.0041598000", \
                        "0.0081406000, 0.0081832000, 0.0082937000, 0.0084833000, 0.0086320000, 0.0088495000, -0.0022923000", \
                        "0.0078789000, 0.0079345000, 0.0080292000, 0.0082188000, 0.0083501000, 0.0085726000, 0.0011189000", \
                        "0.0075682000, 0.0076117000, 0.0076868000, 0.0078124000, 0.0079974000, 0.0082034000, 0.0054043000", \
                        "0.0073750000, 0.0074126000, 0.0075023000, 0.0076757000, 0.0078768000, 0.0079442000, 0.0078799000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2975270000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3295494000, 0.3467983000, 0.3829770000, 0.4575701000, 0.6193008000, 1.0063831000, 2.0016645000", \
                        "0.3351892000, 0.3524751000, 0.3886590000, 0.4632886000, 0.6249806000, 1.0121127000, 2.0075161000", \
                        "0.3454234000, 0.3626315000, 0.3990326000, 0.4736953000, 0.6352891000, 1.0225298000, 2.0179759000", \
                        "0.3637060000, 0.3811457000, 0.4174856000, 0.4922328000, 0.6540452000, 1.0410974000, 2.0365608000", \
                        "0.3972050000, 0.4146143000, 0.4511268000, 0.5259546000, 0.6876825000, 1.0747533000, 2.0704673000", \
                        "0.4489215000, 0.4669149000, 0.5046775000, 0.5811420000, 0.7442320000, 1.1312869000, 2.1272952000", \
                        "0.5144997000, 0.5334207000, 0.5722253000, 0.6507958000, 0.8169644000, 1.2090717000, 2.2062330000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0653905000, 0.0787101000, 0.1092822000, 0.1854602000, 0.3794237000, 0.9037308000, 2.2960645000", \
                        "0.0654450000, 0.0788074000, 0.1093222000, 0.1855857000, 0.3808606000, 0.9035050000, 2.2959339000", \
                        "0.0657791000, 0.0787887000, 0.1096079000, 0.1852213000, 0.3807554000, 0.9031847000, 2.2965007000", \
                        "0.0662039000, 0.0793248000, 0.1098821000, 0.1859206000, 0.3810079000, 0.9032309000, 2.2960680000", \
                        "0.0663300000, 0.0795806000, 0.1100980000, 0.1860913000, 0.3814140000, 0.9029522000, 2.2964929000", \
                        "0.0700956000, 0.0835331000, 0.1143216000, 0.1887163000, 0.3820901000, 0.9028212000, 2.2965095000", \
                        "0.0734222000, 0.0866766000, 0.1177708000, 0.1944575000, 0.3904206000, 0.9088103000, 2.2975270000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.5081989000, 0.5232034000, 0.5536007000, 0.6089643000, 0.7087995000, 0.9110544000, 1.3535203000", \
                        "0.5103328000, 0.5255452000, 0.5553274000, 0.6105728000, 0.7107311000, 0.9133264000, 1.3576304000", \
                        "0.5203687000, 0.5354080000, 0.5653575000, 0.6199897000, 0.7200650000, 0.9232916000, 1.3720371000", \
                        "0.5487784000, 0.5638021000, 0.5936571000, 0.6480719000, 0.7478921000, 0.9514039000, 1.4091776000", \
                        "0.6225727000, 0.6375185000, 0.6672677000, 0.7219319000, 0.8210124000, 1.0246689000, 1.4962366000", \
                        "0.8064599000, 0.8213073000, 0.8510922000, 0.9058398000, 1.0054466000, 1.2083693000, 1.6910413000", \
                        "1.2461751000, 1.2609875000, 1.2905403000, 1.3444734000, 1.4435646000, 1.6463594000, 2.1324501000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0633939000, 0.0719868000, 0.0904239000, 0.1282012000, 0.2138435000, 0.4401398000, 1.0628619000", \
                        "0.0632015000, 0.0713420000, 0.0898627000, 0.1277886000, 0.2140278000, 0.4404011000, 1.0612127000", \
                        "0.0635754000, 0.0714069000, 0.0892195000, 0.1266288000, 0.2139796000, 0.4399279000, 1.0614128000", \
                        "0.0636361000, 0.0715939000, 0.0890249000, 0.1264459000, 0.2125617000, 0.4407590000, 1.0634226000", \
                        "0.0636177000, 0.0714638000, 0.0892380000, 0.1268209000, 0.2139540000, 0.4391363000, 1.0641595000", \
                        "0.0635165000, 0.0714584000, 0.0892138000, 0.1273123000, 0.2140645000, 0.4411336000, 1.0613987000", \
                        "0.0648417000, 0.0725350000, 0.0894250000, 0.1260611000, 0.2136613000, 0.4387923000, 1.0634987000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3124626000, 0.3297294000, 0.3659897000, 0.4406373000, 0.6024297000, 0.9896591000, 1.9856417000", \
                        "0.3180845000, 0.3354533000, 0.3716264000, 0.4463004000, 0.6080163000, 0.9955397000, 1.9914482000", \
                        "0.3301822000, 0.3474837000, 0.3837167000, 0.4585136000, 0.6202532000, 1.0077595000, 2.0037375000", \
                        "0.3553050000, 0.3724848000, 0.4091594000, 0.4839468000, 0.6458024000, 1.0334534000, 2.0294955000", \
                        "0.4073249000, 0.4249081000, 0.4614234000, 0.5363515000, 0.6982513000, 1.0854742000, 2.0817441000", \
                        "0.5055721000, 0.5235651000, 0.5607810000, 0.6363906000, 0.7986871000, 1.1864092000, 2.1825315000", \
                        "0.6507719000, 0.6701677000, 0.7101831000, 0.7897491000, 0.9563512000, 1.3462791000, 2.3429405000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0655692000, 0.0788081000, 0.1094309000, 0.1856171000, 0.3803906000, 0.9020930000, 2.2958381000", \
                        "0.0659861000, 0.0789998000, 0.1096065000, 0.1856314000, 0.3809176000, 0.9032015000, 2.2960022000", \
                        "0.0660778000, 0.0790605000, 0.1098068000, 0.1860374000, 0.3807273000, 0.9025495000, 2.2964524000", \
                        "0.0665161000, 0.0796759000, 0.1102834000, 0.1862596000, 0.3811349000, 0.9039139000, 2.2964319000", \
                        "0.0667978000, 0.0800571000, 0.1104828000, 0.1865648000, 0.3808297000, 0.9027758000, 2.2963335000", \
                        "0.0701197000, 0.0824688000, 0.1129175000, 0.1879641000, 0.3831328000, 0.9040726000, 2.2963459000", \
                        "0.0772759000, 0.0906457000, 0.1219353000, 0.1971568000, 0.3893270000, 0.9058021000, 2.2965012000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3368088000, 0.3542324000, 0.3908140000, 0.4656860000, 0.6276047000, 1.0154958000, 2.0113241000", \
                        "0.3428177000, 0.3603935000, 0.3969143000, 0.4717392000, 0.6337776000, 1.0213020000, 2.0175674000", \
                        "0.3558428000, 0.3733139000, 0.4099168000, 0.4849816000, 0.6471695000, 1.0346842000, 2.0309197000", \
                        "0.3803147000, 0.3976680000, 0.4345746000, 0.5096694000, 0.6719228000, 1.0594880000, 2.0555840000", \
                        "0.4277959000, 0.4456157000, 0.4824192000, 0.5577410000, 0.7199891000, 1.1073443000, 2.1036571000", \
                        "0.5176244000, 0.5356477000, 0.5728912000, 0.6484883000, 0.8111032000, 1.1985295000, 2.1949283000", \
                        "0.6554087000, 0.6744931000, 0.7143355000, 0.7933949000, 0.9596982000, 1.3490118000, 2.3456782000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0669926000, 0.0797330000, 0.1107536000, 0.1865894000, 0.3821476000, 0.9035774000, 2.2964217000", \
                        "0.0672841000, 0.0802128000, 0.1108951000, 0.1866763000, 0.3815115000, 0.9023996000, 2.2964186000", \
                        "0.0677247000, 0.0804138000, 0.1108643000, 0.1862642000, 0.3817945000, 0.9027310000, 2.2962322000", \
                        "0.0681783000, 0.0812708000, 0.1113527000, 0.1870364000, 0.3817568000, 0.9025353000, 2.2961955000", \
                        "0.0687324000, 0.0814791000, 0.1118478000, 0.1872995000, 0.3823396000, 0.9025983000, 2.2963866000", \
                        "0.0706144000, 0.0828420000, 0.1130298000, 0.1883419000, 0.3822584000, 0.9024654000, 2.2963365000", \
                        "0.0766857000, 0.0894307000, 0.1209400000, 0.1965651000, 0.3883464000, 0.9058247000, 2.2963495000");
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
                    values ("0.0274716000, 0.0274858000, 0.0275528000, 0.0277047000, 0.0279239000, 0.0280801000, 0.0308889000", \
                        "0.0272852000, 0.0273087000, 0.0273729000, 0.0275273000, 0.0277402000, 0.0278970000, 0.0307764000", \
                        "0.0270920000, 0.0271137000, 0.0271771000, 0.0273193000, 0.0275390000, 0.0276995000, 0.0307502000", \
                        "0.0268613000, 0.0268933000, 0.0269496000, 0.0270863000, 0.0272988000, 0.0274721000, 0.0307540000", \
                        "0.0266642000, 0.0266778000, 0.0267383000, 0.0268815000, 0.0270917000, 0.0272568000, 0.0304471000", \
                        "0.0265948000, 0.0266318000, 0.0266930000, 0.0268175000, 0.0269884000, 0.0271631000, 0.0290702000", \
                        "0.0267353000, 0.0267497000, 0.0267900000, 0.0268912000, 0.0270296000, 0.0271994000, 0.0275954000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0061506000, 0.0062148000, 0.0063426000, 0.0065760000, 0.0066681000, 0.0068371000, -0.0057358000", \
                        "0.0061110000, 0.0061652000, 0.0063062000, 0.0065101000, 0.0066303000, 0.0068095000, -0.0054351000", \
                        "0.0060623000, 0.0061216000, 0.0062518000, 0.0064662000, 0.0065842000, 0.0067560000, -0.0046559000", \
                        "0.0059883000, 0.0060487000, 0.0061769000, 0.0063842000, 0.0065046000, 0.0066779000, -0.0029902000", \
                        "0.0058878000, 0.0059389000, 0.0060548000, 0.0062480000, 0.0063779000, 0.0065672000, 0.0000590000", \
                        "0.0058168000, 0.0058644000, 0.0059672000, 0.0061072000, 0.0062167000, 0.0064516000, 0.0039852000", \
                        "0.0058102000, 0.0058469000, 0.0059384000, 0.0061129000, 0.0062619000, 0.0063182000, 0.0063171000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2971162000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2484888000, 0.2643235000, 0.2985174000, 0.3702116000, 0.5279572000, 0.9131119000, 1.9082567000", \
                        "0.2543022000, 0.2701770000, 0.3043371000, 0.3760322000, 0.5340051000, 0.9190269000, 1.9142075000", \
                        "0.2652191000, 0.2811206000, 0.3153700000, 0.3871007000, 0.5448632000, 0.9301626000, 1.9253809000", \
                        "0.2852040000, 0.3010824000, 0.3353908000, 0.4071649000, 0.5652007000, 0.9502708000, 1.9457133000", \
                        "0.3232599000, 0.3391923000, 0.3734313000, 0.4452890000, 0.6034750000, 0.9889869000, 1.9844392000", \
                        "0.3831866000, 0.3998344000, 0.4353965000, 0.5092578000, 0.6693696000, 1.0552934000, 2.0507789000", \
                        "0.4586992000, 0.4762589000, 0.5136685000, 0.5902012000, 0.7535508000, 1.1421900000, 2.1386814000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0579080000, 0.0709230000, 0.1023440000, 0.1783283000, 0.3737741000, 0.9016993000, 2.2958281000", \
                        "0.0579136000, 0.0709783000, 0.1023618000, 0.1783047000, 0.3740651000, 0.9016116000, 2.2959999000", \
                        "0.0578814000, 0.0709946000, 0.1024461000, 0.1789089000, 0.3735163000, 0.9016942000, 2.2963989000", \
                        "0.0580602000, 0.0711537000, 0.1026344000, 0.1790846000, 0.3740092000, 0.9008432000, 2.2958877000", \
                        "0.0583800000, 0.0716358000, 0.1030275000, 0.1792262000, 0.3740031000, 0.9016148000, 2.2958827000", \
                        "0.0621539000, 0.0756569000, 0.1070211000, 0.1823964000, 0.3769858000, 0.9022966000, 2.2957913000", \
                        "0.0674875000, 0.0808709000, 0.1127795000, 0.1899115000, 0.3833041000, 0.9048409000, 2.2971162000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.4717546000, 0.4865734000, 0.5156617000, 0.5746623000, 0.6769053000, 0.8778171000, 1.3231595000", \
                        "0.4744419000, 0.4889147000, 0.5182428000, 0.5745349000, 0.6780120000, 0.8799038000, 1.3267807000", \
                        "0.4851007000, 0.4999796000, 0.5287115000, 0.5825529000, 0.6856300000, 0.8894638000, 1.3405535000", \
                        "0.5149013000, 0.5295946000, 0.5585667000, 0.6116579000, 0.7108280000, 0.9167001000, 1.3766293000", \
                        "0.5916087000, 0.6059181000, 0.6353198000, 0.6885481000, 0.7859038000, 0.9893117000, 1.4640767000", \
                        "0.7790832000, 0.7940749000, 0.8222930000, 0.8757922000, 0.9736383000, 1.1743747000, 1.6585448000", \
                        "1.2178924000, 1.2329951000, 1.2620929000, 1.3146204000, 1.4121531000, 1.6128830000, 2.0974689000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0615166000, 0.0693789000, 0.0912299000, 0.1332331000, 0.2166991000, 0.4396596000, 1.0636612000", \
                        "0.0614919000, 0.0695413000, 0.0881257000, 0.1311368000, 0.2184481000, 0.4400577000, 1.0637536000", \
                        "0.0614992000, 0.0695971000, 0.0867182000, 0.1267207000, 0.2182315000, 0.4404936000, 1.0628819000", \
                        "0.0614812000, 0.0695220000, 0.0869243000, 0.1241164000, 0.2136011000, 0.4426835000, 1.0640539000", \
                        "0.0615373000, 0.0694338000, 0.0868019000, 0.1243672000, 0.2113790000, 0.4405037000, 1.0650347000", \
                        "0.0615549000, 0.0694511000, 0.0868772000, 0.1238415000, 0.2106179000, 0.4394191000, 1.0638194000", \
                        "0.0641648000, 0.0716891000, 0.0878967000, 0.1239307000, 0.2104074000, 0.4360109000, 1.0629599000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2289125000, 0.2447875000, 0.2790011000, 0.3507381000, 0.5087972000, 0.8940586000, 1.8892539000", \
                        "0.2342995000, 0.2501727000, 0.2844184000, 0.3561148000, 0.5141281000, 0.8993733000, 1.8948878000", \
                        "0.2465158000, 0.2624232000, 0.2966821000, 0.3684250000, 0.5265624000, 0.9116426000, 1.9071842000", \
                        "0.2729402000, 0.2888495000, 0.3231340000, 0.3948992000, 0.5531076000, 0.9383977000, 1.9339399000", \
                        "0.3278820000, 0.3439509000, 0.3782574000, 0.4503293000, 0.6086600000, 0.9938740000, 1.9898427000", \
                        "0.4245275000, 0.4416068000, 0.4777803000, 0.5516815000, 0.7116441000, 1.0975292000, 2.0936282000", \
                        "0.5637412000, 0.5832453000, 0.6230728000, 0.7025092000, 0.8676390000, 1.2558120000, 2.2528621000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0581259000, 0.0710174000, 0.1024328000, 0.1782090000, 0.3738018000, 0.9017140000, 2.2962572000", \
                        "0.0582487000, 0.0712269000, 0.1025216000, 0.1782391000, 0.3736766000, 0.9012493000, 2.2963837000", \
                        "0.0580995000, 0.0711833000, 0.1025758000, 0.1786441000, 0.3738742000, 0.9005611000, 2.2962299000", \
                        "0.0584129000, 0.0714225000, 0.1028552000, 0.1793129000, 0.3741422000, 0.9010003000, 2.2959275000", \
                        "0.0590257000, 0.0721579000, 0.1034244000, 0.1798826000, 0.3747724000, 0.9005771000, 2.2961638000", \
                        "0.0641397000, 0.0771921000, 0.1091167000, 0.1832777000, 0.3766111000, 0.9016021000, 2.2964518000", \
                        "0.0760735000, 0.0901187000, 0.1209650000, 0.1961262000, 0.3862056000, 0.9051672000, 2.2965457000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.1953759000, 0.2094373000, 0.2402601000, 0.3067043000, 0.4597786000, 0.8433917000, 1.8385211000", \
                        "0.2011250000, 0.2151842000, 0.2460030000, 0.3125974000, 0.4655616000, 0.8492465000, 1.8443213000", \
                        "0.2140825000, 0.2281392000, 0.2589678000, 0.3255814000, 0.4786448000, 0.8622599000, 1.8573530000", \
                        "0.2419045000, 0.2560489000, 0.2868859000, 0.3534833000, 0.5066766000, 0.8903484000, 1.8857667000", \
                        "0.2992485000, 0.3135248000, 0.3445963000, 0.4114148000, 0.5646053000, 0.9483453000, 1.9439502000", \
                        "0.3968192000, 0.4123393000, 0.4453169000, 0.5145620000, 0.6691611000, 1.0531995000, 2.0490245000", \
                        "0.5350429000, 0.5530532000, 0.5907294000, 0.6660478000, 0.8253792000, 1.2110520000, 2.2074181000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0523413000, 0.0646347000, 0.0948007000, 0.1694189000, 0.3665815000, 0.8988395000, 2.2951814000", \
                        "0.0523119000, 0.0647085000, 0.0945579000, 0.1696660000, 0.3671947000, 0.8991093000, 2.2951792000", \
                        "0.0525144000, 0.0647422000, 0.0946949000, 0.1695751000, 0.3670649000, 0.8986859000, 2.2949584000", \
                        "0.0528168000, 0.0652188000, 0.0951334000, 0.1702478000, 0.3668395000, 0.8990565000, 2.2951766000", \
                        "0.0540559000, 0.0661877000, 0.0960804000, 0.1708759000, 0.3674355000, 0.8986249000, 2.2950315000", \
                        "0.0600797000, 0.0726649000, 0.1024258000, 0.1754241000, 0.3700372000, 0.8987747000, 2.2946476000", \
                        "0.0738897000, 0.0863356000, 0.1161463000, 0.1889447000, 0.3779483000, 0.9019440000, 2.2956154000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2435924000, 0.2594810000, 0.2936350000, 0.3653446000, 0.5232230000, 0.9086838000, 1.9038903000", \
                        "0.2494176000, 0.2653312000, 0.2994458000, 0.3712534000, 0.5290628000, 0.9141359000, 1.9097559000", \
                        "0.2621304000, 0.2780522000, 0.3122563000, 0.3839816000, 0.5419361000, 0.9274527000, 1.9227650000", \
                        "0.2873714000, 0.3033365000, 0.3376372000, 0.4094022000, 0.5674318000, 0.9528638000, 1.9482935000", \
                        "0.3373769000, 0.3533623000, 0.3877088000, 0.4596431000, 0.6179102000, 1.0034865000, 1.9991182000", \
                        "0.4259339000, 0.4428327000, 0.4786059000, 0.5523688000, 0.7119172000, 1.0976448000, 2.0936395000", \
                        "0.5584558000, 0.5774489000, 0.6168721000, 0.6957236000, 0.8603730000, 1.2482666000, 2.2448088000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0578450000, 0.0711487000, 0.1022954000, 0.1783791000, 0.3731740000, 0.9016823000, 2.2963009000", \
                        "0.0580029000, 0.0711577000, 0.1023785000, 0.1788890000, 0.3733487000, 0.8998877000, 2.2960738000", \
                        "0.0580811000, 0.0713107000, 0.1025304000, 0.1784048000, 0.3734951000, 0.9015842000, 2.2963039000", \
                        "0.0584195000, 0.0713760000, 0.1027574000, 0.1787870000, 0.3739279000, 0.9011830000, 2.2962149000", \
                        "0.0587449000, 0.0719347000, 0.1032070000, 0.1794054000, 0.3745303000, 0.9017715000, 2.2964091000", \
                        "0.0631642000, 0.0763397000, 0.1077684000, 0.1820607000, 0.3767427000, 0.9013447000, 2.2963295000", \
                        "0.0730762000, 0.0869264000, 0.1192315000, 0.1941105000, 0.3849803000, 0.9044999000, 2.2961865000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
