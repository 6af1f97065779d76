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
                    values ("1.4561762000, 0.9761762000, 1.4561762000", \
                        "2.1542517000, 2.1542517000, 1.8342517000", \
                        "3.5405470000, 3.5405470000, 3.5405470000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2547348000, 1.2547348000, 1.2447348000", \
                        "1.8518993000, 1.8518993000, 1.8418993000", \
                        "3.0064152000, 3.0064152000, 2.9964152000");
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
                    values ("0.8065680000, 1.1265680000, 1.4465680000", \
                        "0.8637612000, 1.0237612000, 1.5037612000", \
                        "3.0466778000, 2.7266778000, 3.0466778000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2222904000, 1.2322904000, 1.2222904000", \
                        "1.8205022000, 1.8305022000, 1.8205022000", \
                        "2.9751150000, 2.9851150000, 2.9651150000");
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
                    values ("1.4961762000, 1.4561762000, 1.4561762000", \
                        "2.1542517000, 2.1542517000, 1.9942517000", \
                        "3.7005470000, 3.7005470000, 3.5405470000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("0.1447348000, 1.2247348000, 1.2247348000", \
                        "0.5818993000, 1.8218993000, 1.8218993000", \
                        "1.4164152000, 2.9764152000, 2.9764152000");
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
                    values ("1.2865680000, 1.1265680000, 1.2865680000", \
                        "1.9837612000, 1.9837612000, 1.9837612000", \
                        "3.6866778000, 3.6866778000, 3.6866778000");
                }
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.5000000000, 1.5000000000");
                    values ("1.2022904000, 1.2022904000, 1.2022904000", \
                        "1.8005022000, 1.8005022000, 1.8005022000", \
                        "2.9551150000, 2.9551150000, 2.9551150000");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("CLK") {
            capacitance : 0.0068585010;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0068441822;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0068728198;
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
                    values ("0.0366746000, 0.0366827000, 0.0367327000, 0.0368401000, 0.0370273000, 0.0371702000, 0.0415200000", \
                        "0.0364360000, 0.0364429000, 0.0364967000, 0.0366109000, 0.0367841000, 0.0369200000, 0.0412969000", \
                        "0.0361296000, 0.0361366000, 0.0361875000, 0.0362970000, 0.0364779000, 0.0366146000, 0.0410545000", \
                        "0.0357403000, 0.0357574000, 0.0358033000, 0.0359114000, 0.0360902000, 0.0362313000, 0.0406937000", \
                        "0.0353244000, 0.0353482000, 0.0353765000, 0.0354917000, 0.0356760000, 0.0358114000, 0.0398015000", \
                        "0.0350345000, 0.0350415000, 0.0350841000, 0.0351989000, 0.0353631000, 0.0355093000, 0.0377390000", \
                        "0.0349929000, 0.0349948000, 0.0350359000, 0.0351283000, 0.0352546000, 0.0354085000, 0.0358136000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0086223000, 0.0086906000, 0.0087853000, 0.0090018000, 0.0091001000, 0.0093261000, -0.0049084000", \
                        "0.0085889000, 0.0086210000, 0.0087412000, 0.0089443000, 0.0090693000, 0.0092674000, -0.0045683000", \
                        "0.0084811000, 0.0085318000, 0.0086441000, 0.0088418000, 0.0089867000, 0.0091761000, -0.0037493000", \
                        "0.0083084000, 0.0083584000, 0.0084686000, 0.0086616000, 0.0087963000, 0.0090014000, -0.0019592000", \
                        "0.0080691000, 0.0081187000, 0.0082202000, 0.0083907000, 0.0085164000, 0.0087274000, 0.0013440000", \
                        "0.0078158000, 0.0078575000, 0.0079310000, 0.0080573000, 0.0081885000, 0.0084349000, 0.0056065000", \
                        "0.0077015000, 0.0077338000, 0.0078166000, 0.0079679000, 0.0081478000, 0.0082338000, 0.0081655000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2984761000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2946378000, 0.3119356000, 0.3491603000, 0.4266091000, 0.5921135000, 0.9815377000, 1.9769729000", \
                        "0.3003845000, 0.3177756000, 0.3549870000, 0.4323782000, 0.5979669000, 0.9874320000, 1.9830000000", \
                        "0.3119019000, 0.3291564000, 0.3663049000, 0.4436893000, 0.6093085000, 0.9987249000, 1.9944319000", \
                        "0.3322163000, 0.3494586000, 0.3865835000, 0.4638185000, 0.6294866000, 1.0191162000, 2.0146730000", \
                        "0.3726613000, 0.3896647000, 0.4265374000, 0.5034089000, 0.6689375000, 1.0589253000, 2.0546393000", \
                        "0.4409594000, 0.4588226000, 0.4968811000, 0.5753446000, 0.7422039000, 1.1329085000, 2.1288794000", \
                        "0.5322648000, 0.5508982000, 0.5904795000, 0.6715094000, 0.8428466000, 1.2386545000, 2.2361681000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0660567000, 0.0800046000, 0.1127596000, 0.1914932000, 0.3857365000, 0.9066222000, 2.2969567000", \
                        "0.0660179000, 0.0799909000, 0.1127706000, 0.1915003000, 0.3871535000, 0.9069125000, 2.2972375000", \
                        "0.0659695000, 0.0798874000, 0.1125850000, 0.1913910000, 0.3873975000, 0.9061355000, 2.2973713000", \
                        "0.0659793000, 0.0798908000, 0.1124843000, 0.1911976000, 0.3873105000, 0.9069414000, 2.2973682000", \
                        "0.0656560000, 0.0794865000, 0.1121582000, 0.1910957000, 0.3879554000, 0.9075265000, 2.2970677000", \
                        "0.0691133000, 0.0831191000, 0.1161348000, 0.1937981000, 0.3889929000, 0.9082166000, 2.2973253000", \
                        "0.0740740000, 0.0879945000, 0.1214919000, 0.2011594000, 0.3970197000, 0.9135405000, 2.2984761000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.6465750000, 0.6633770000, 0.6958694000, 0.7552904000, 0.8610744000, 1.0699928000, 1.5198956000", \
                        "0.6481212000, 0.6648704000, 0.6974427000, 0.7570735000, 0.8626724000, 1.0716950000, 1.5228618000", \
                        "0.6573339000, 0.6737736000, 0.7065156000, 0.7659249000, 0.8718598000, 1.0807810000, 1.5356666000", \
                        "0.6843790000, 0.7012446000, 0.7341130000, 0.7933551000, 0.8993766000, 1.1081768000, 1.5706729000", \
                        "0.7577222000, 0.7747787000, 0.8070277000, 0.8665107000, 0.9723995000, 1.1813981000, 1.6555279000", \
                        "0.9414014000, 0.9577355000, 0.9903155000, 1.0501462000, 1.1557633000, 1.3647081000, 1.8494065000", \
                        "1.3787174000, 1.3950300000, 1.4275348000, 1.4866692000, 1.5925106000, 1.8016726000, 2.2894962000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0748043000, 0.0830205000, 0.1009131000, 0.1393997000, 0.2264689000, 0.4503584000, 1.0677865000", \
                        "0.0748022000, 0.0830646000, 0.1009170000, 0.1391102000, 0.2264219000, 0.4495375000, 1.0682911000", \
                        "0.0748076000, 0.0829039000, 0.1009125000, 0.1392950000, 0.2264417000, 0.4502812000, 1.0678186000", \
                        "0.0748432000, 0.0832931000, 0.1011559000, 0.1394059000, 0.2264766000, 0.4503063000, 1.0677496000", \
                        "0.0748552000, 0.0831092000, 0.1011433000, 0.1392735000, 0.2265452000, 0.4499164000, 1.0664071000", \
                        "0.0747483000, 0.0830896000, 0.1011356000, 0.1393621000, 0.2264984000, 0.4504698000, 1.0653255000", \
                        "0.0739631000, 0.0823724000, 0.1003189000, 0.1391423000, 0.2263492000, 0.4487066000, 1.0650820000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2790109000, 0.2965293000, 0.3339837000, 0.4115070000, 0.5777734000, 0.9687103000, 1.9648364000", \
                        "0.2842729000, 0.3017530000, 0.3390843000, 0.4166304000, 0.5829041000, 0.9738902000, 1.9699092000", \
                        "0.2959424000, 0.3134297000, 0.3508063000, 0.4283509000, 0.5946606000, 0.9855922000, 1.9817607000", \
                        "0.3215235000, 0.3390373000, 0.3764741000, 0.4539851000, 0.6203052000, 1.0109719000, 2.0073544000", \
                        "0.3782377000, 0.3957857000, 0.4332425000, 0.5107126000, 0.6769656000, 1.0679965000, 2.0643879000", \
                        "0.4944965000, 0.5125393000, 0.5509544000, 0.6291799000, 0.7961541000, 1.1873064000, 2.1840908000", \
                        "0.6746021000, 0.6950570000, 0.7377429000, 0.8219521000, 0.9942649000, 1.3881748000, 2.3855884000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0672697000, 0.0810178000, 0.1135217000, 0.1918601000, 0.3873549000, 0.9079907000, 2.2971553000", \
                        "0.0673581000, 0.0810753000, 0.1135484000, 0.1916903000, 0.3870074000, 0.9079929000, 2.2971760000", \
                        "0.0672485000, 0.0809848000, 0.1135029000, 0.1918752000, 0.3874597000, 0.9080569000, 2.2974148000", \
                        "0.0673860000, 0.0812016000, 0.1136851000, 0.1920474000, 0.3876244000, 0.9064887000, 2.2970899000", \
                        "0.0677516000, 0.0815803000, 0.1141639000, 0.1921589000, 0.3871534000, 0.9076715000, 2.2971063000", \
                        "0.0716464000, 0.0850838000, 0.1169335000, 0.1943495000, 0.3891505000, 0.9082225000, 2.2970663000", \
                        "0.0840319000, 0.0980121000, 0.1306238000, 0.2077820000, 0.3991526000, 0.9120991000, 2.2973139000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3039476000, 0.3213766000, 0.3588606000, 0.4364110000, 0.6027179000, 0.9937075000, 1.9898947000", \
                        "0.3095051000, 0.3269192000, 0.3644201000, 0.4419506000, 0.6082996000, 0.9991961000, 1.9953925000", \
                        "0.3219246000, 0.3393653000, 0.3767473000, 0.4543353000, 0.6206239000, 1.0116004000, 2.0077140000", \
                        "0.3468626000, 0.3643964000, 0.4017929000, 0.4793421000, 0.6456521000, 1.0366053000, 2.0328482000", \
                        "0.3973599000, 0.4149310000, 0.4523368000, 0.5299481000, 0.6962710000, 1.0872944000, 2.0836483000", \
                        "0.4999763000, 0.5180484000, 0.5563214000, 0.6345851000, 0.8015533000, 1.1928115000, 2.1895768000", \
                        "0.6646712000, 0.6850493000, 0.7273267000, 0.8115944000, 0.9840254000, 1.3777256000, 2.3750594000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0672337000, 0.0811231000, 0.1136524000, 0.1920185000, 0.3877477000, 0.9080480000, 2.2971441000", \
                        "0.0673452000, 0.0809405000, 0.1136847000, 0.1921782000, 0.3882982000, 0.9079145000, 2.2972523000", \
                        "0.0675097000, 0.0810998000, 0.1136975000, 0.1918878000, 0.3876001000, 0.9080045000, 2.2969152000", \
                        "0.0674130000, 0.0811939000, 0.1135751000, 0.1921951000, 0.3875597000, 0.9078508000, 2.2970110000", \
                        "0.0676348000, 0.0814576000, 0.1139640000, 0.1924684000, 0.3882495000, 0.9081244000, 2.2972134000", \
                        "0.0711159000, 0.0844547000, 0.1166620000, 0.1940764000, 0.3894549000, 0.9083099000, 2.2973746000", \
                        "0.0815941000, 0.0959169000, 0.1294285000, 0.2069828000, 0.3986134000, 0.9106941000, 2.2973687000");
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
                    values ("0.0374191000, 0.0374305000, 0.0374677000, 0.0375835000, 0.0377694000, 0.0379068000, 0.0421342000", \
                        "0.0371911000, 0.0372077000, 0.0372492000, 0.0373659000, 0.0375421000, 0.0376780000, 0.0419307000", \
                        "0.0368938000, 0.0369044000, 0.0369487000, 0.0370620000, 0.0372407000, 0.0373780000, 0.0416785000", \
                        "0.0364780000, 0.0364915000, 0.0365345000, 0.0366409000, 0.0368224000, 0.0369672000, 0.0412581000", \
                        "0.0360082000, 0.0360163000, 0.0360655000, 0.0361772000, 0.0363378000, 0.0364921000, 0.0403101000", \
                        "0.0356647000, 0.0356808000, 0.0357229000, 0.0358271000, 0.0359906000, 0.0361417000, 0.0382719000", \
                        "0.0356317000, 0.0356434000, 0.0356831000, 0.0357672000, 0.0358880000, 0.0360415000, 0.0364403000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0086795000, 0.0087376000, 0.0088577000, 0.0090674000, 0.0091678000, 0.0093215000, -0.0040882000", \
                        "0.0086211000, 0.0086769000, 0.0088053000, 0.0090039000, 0.0091213000, 0.0092769000, -0.0037441000", \
                        "0.0085339000, 0.0085878000, 0.0087123000, 0.0089155000, 0.0090380000, 0.0091967000, -0.0029698000", \
                        "0.0083835000, 0.0084375000, 0.0085645000, 0.0087536000, 0.0088798000, 0.0090441000, -0.0012749000", \
                        "0.0081702000, 0.0082251000, 0.0083374000, 0.0085109000, 0.0086213000, 0.0088144000, 0.0018400000", \
                        "0.0079402000, 0.0079890000, 0.0080875000, 0.0081999000, 0.0083246000, 0.0085533000, 0.0058624000", \
                        "0.0078452000, 0.0078824000, 0.0079737000, 0.0081361000, 0.0082710000, 0.0083445000, 0.0082944000");
                }
            }
            max_capacitance : 0.1583960000;
            max_transition : 2.2983661000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3046328000, 0.3215438000, 0.3580903000, 0.4344673000, 0.5988517000, 0.9878020000, 1.9830648000", \
                        "0.3104409000, 0.3273578000, 0.3638587000, 0.4402629000, 0.6046820000, 0.9933711000, 1.9888716000", \
                        "0.3219228000, 0.3388255000, 0.3753696000, 0.4517443000, 0.6162547000, 1.0053112000, 2.0006944000", \
                        "0.3427207000, 0.3596346000, 0.3961061000, 0.4724487000, 0.6370277000, 1.0261250000, 2.0216131000", \
                        "0.3828100000, 0.3995272000, 0.4360549000, 0.5123138000, 0.6770489000, 1.0666292000, 2.0621586000", \
                        "0.4524319000, 0.4697479000, 0.5075141000, 0.5855010000, 0.7519701000, 1.1421039000, 2.1380155000", \
                        "0.5463999000, 0.5647674000, 0.6038672000, 0.6846232000, 0.8556267000, 1.2509569000, 2.2483340000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0634898000, 0.0777868000, 0.1107167000, 0.1893069000, 0.3846341000, 0.9061749000, 2.2972527000", \
                        "0.0634912000, 0.0778204000, 0.1105995000, 0.1893303000, 0.3844703000, 0.9050998000, 2.2969910000", \
                        "0.0635734000, 0.0775040000, 0.1106076000, 0.1893652000, 0.3845089000, 0.9064527000, 2.2972574000", \
                        "0.0635104000, 0.0777197000, 0.1107390000, 0.1892949000, 0.3850695000, 0.9058155000, 2.2970722000", \
                        "0.0636263000, 0.0777941000, 0.1108759000, 0.1895417000, 0.3853635000, 0.9072506000, 2.2973005000", \
                        "0.0670656000, 0.0812734000, 0.1145490000, 0.1926495000, 0.3873303000, 0.9075940000, 2.2973450000", \
                        "0.0720564000, 0.0862538000, 0.1199409000, 0.2004377000, 0.3964202000, 0.9133963000, 2.2983661000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.6689477000, 0.6858214000, 0.7192904000, 0.7794564000, 0.8858923000, 1.0950409000, 1.5498381000", \
                        "0.6712174000, 0.6879732000, 0.7213237000, 0.7814784000, 0.8879522000, 1.0973063000, 1.5533470000", \
                        "0.6802928000, 0.6973247000, 0.7306528000, 0.7907156000, 0.8972555000, 1.1065575000, 1.5657845000", \
                        "0.7068313000, 0.7239644000, 0.7571122000, 0.8172830000, 0.9239193000, 1.1330328000, 1.5987646000", \
                        "0.7793328000, 0.7960114000, 0.8297409000, 0.8895962000, 0.9959577000, 1.2055555000, 1.6812039000", \
                        "0.9625804000, 0.9792464000, 1.0128340000, 1.0730726000, 1.1794206000, 1.3888413000, 1.8736735000", \
                        "1.3997210000, 1.4163302000, 1.4498600000, 1.5096390000, 1.6162558000, 1.8260070000, 2.3142342000");
                }
                related_pin : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0758786000, 0.0843499000, 0.1022457000, 0.1405639000, 0.2277029000, 0.4506380000, 1.0702788000", \
                        "0.0757688000, 0.0841920000, 0.1022653000, 0.1407606000, 0.2273687000, 0.4506459000, 1.0690928000", \
                        "0.0760066000, 0.0841101000, 0.1020332000, 0.1407536000, 0.2279514000, 0.4503455000, 1.0695663000", \
                        "0.0759055000, 0.0843987000, 0.1022480000, 0.1407653000, 0.2278955000, 0.4510534000, 1.0692131000", \
                        "0.0757154000, 0.0843923000, 0.1020964000, 0.1408057000, 0.2276932000, 0.4514220000, 1.0685193000", \
                        "0.0760041000, 0.0844182000, 0.1020653000, 0.1406255000, 0.2277541000, 0.4510372000, 1.0675024000", \
                        "0.0757372000, 0.0842734000, 0.1021921000, 0.1406174000, 0.2280430000, 0.4511412000, 1.0684591000");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2754160000, 0.2922901000, 0.3288144000, 0.4052119000, 0.5698800000, 0.9593824000, 1.9553240000", \
                        "0.2804039000, 0.2972791000, 0.3338308000, 0.4101885000, 0.5748702000, 0.9645357000, 1.9603421000", \
                        "0.2921181000, 0.3090295000, 0.3454973000, 0.4219301000, 0.5865741000, 0.9763100000, 1.9721279000", \
                        "0.3188929000, 0.3358025000, 0.3723239000, 0.4487053000, 0.6133803000, 1.0029426000, 1.9989367000", \
                        "0.3773711000, 0.3941437000, 0.4307276000, 0.5071497000, 0.6716547000, 1.0613846000, 2.0573950000", \
                        "0.4916918000, 0.5093025000, 0.5470731000, 0.6245167000, 0.7898952000, 1.1797686000, 2.1762176000", \
                        "0.6683535000, 0.6886287000, 0.7312313000, 0.8153867000, 0.9866759000, 1.3797532000, 2.3767842000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0637835000, 0.0778117000, 0.1108770000, 0.1895166000, 0.3845295000, 0.9061141000, 2.2972368000", \
                        "0.0638037000, 0.0778383000, 0.1109730000, 0.1893591000, 0.3841004000, 0.9067785000, 2.2972790000", \
                        "0.0638488000, 0.0777226000, 0.1108349000, 0.1894107000, 0.3843120000, 0.9068090000, 2.2972556000", \
                        "0.0637418000, 0.0777462000, 0.1108495000, 0.1895450000, 0.3848355000, 0.9063890000, 2.2972637000", \
                        "0.0639258000, 0.0779376000, 0.1110310000, 0.1894617000, 0.3845776000, 0.9063569000, 2.2972640000", \
                        "0.0679153000, 0.0820575000, 0.1143930000, 0.1923315000, 0.3862720000, 0.9066566000, 2.2973029000", \
                        "0.0819645000, 0.0961060000, 0.1298293000, 0.2065660000, 0.3959501000, 0.9102165000, 2.2972015000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.2345590000, 0.2492056000, 0.2813746000, 0.3507832000, 0.5075957000, 0.8933395000, 1.8888490000", \
                        "0.2399665000, 0.2546082000, 0.2867668000, 0.3561760000, 0.5129969000, 0.8986269000, 1.8942218000", \
                        "0.2524283000, 0.2670388000, 0.2992024000, 0.3686618000, 0.5254325000, 0.9112020000, 1.9067051000", \
                        "0.2806241000, 0.2953038000, 0.3274165000, 0.3967978000, 0.5536217000, 0.9394239000, 1.9349964000", \
                        "0.3421868000, 0.3568308000, 0.3890302000, 0.4583314000, 0.6149755000, 1.0008410000, 1.9967617000", \
                        "0.4589151000, 0.4746472000, 0.5086313000, 0.5796226000, 0.7373692000, 1.1235636000, 2.1195750000", \
                        "0.6345779000, 0.6533785000, 0.6926087000, 0.7712563000, 0.9347070000, 1.3229214000, 2.3197660000");
                }
                related_pin : "B_N";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0571299000, 0.0700677000, 0.1013596000, 0.1774167000, 0.3738383000, 0.9013606000, 2.2957422000", \
                        "0.0572213000, 0.0700813000, 0.1012619000, 0.1773557000, 0.3735283000, 0.9016976000, 2.2957140000", \
                        "0.0571875000, 0.0701282000, 0.1014515000, 0.1775156000, 0.3731812000, 0.9015060000, 2.2957294000", \
                        "0.0574003000, 0.0702078000, 0.1016631000, 0.1775451000, 0.3740042000, 0.9017433000, 2.2954896000", \
                        "0.0578419000, 0.0709158000, 0.1021956000, 0.1781932000, 0.3741111000, 0.9011363000, 2.2956833000", \
                        "0.0645987000, 0.0778835000, 0.1089386000, 0.1824404000, 0.3755792000, 0.9020160000, 2.2957602000", \
                        "0.0836302000, 0.0977038000, 0.1292307000, 0.2017057000, 0.3879351000, 0.9047499000, 2.2954678000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.3020002000, 0.3189030000, 0.3554124000, 0.4318120000, 0.5965282000, 0.9861674000, 1.9822513000", \
                        "0.3074528000, 0.3243491000, 0.3608918000, 0.4372321000, 0.6020026000, 0.9915927000, 1.9876959000", \
                        "0.3197294000, 0.3366320000, 0.3732033000, 0.4495558000, 0.6142997000, 1.0039725000, 1.9999941000", \
                        "0.3452179000, 0.3620725000, 0.3986418000, 0.4750590000, 0.6397230000, 1.0293029000, 2.0255082000", \
                        "0.3969648000, 0.4137752000, 0.4503978000, 0.5267692000, 0.6914310000, 1.0810960000, 2.0772623000", \
                        "0.4999210000, 0.5173526000, 0.5547681000, 0.6320360000, 0.7973752000, 1.1873477000, 2.1837491000", \
                        "0.6676877000, 0.6873988000, 0.7289830000, 0.8122032000, 0.9832968000, 1.3759114000, 2.3729589000");
                }
                related_pin : "B";
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013054700, 0.0034084900, 0.0088993300, 0.0232356000, 0.0606665000, 0.1583960000");
                    values ("0.0636942000, 0.0777622000, 0.1108309000, 0.1894216000, 0.3847616000, 0.9060311000, 2.2972764000", \
                        "0.0638065000, 0.0776911000, 0.1109019000, 0.1895196000, 0.3839286000, 0.9058822000, 2.2972674000", \
                        "0.0636728000, 0.0778384000, 0.1108904000, 0.1895035000, 0.3845765000, 0.9060580000, 2.2972814000", \
                        "0.0637011000, 0.0777665000, 0.1108312000, 0.1895239000, 0.3846596000, 0.9056368000, 2.2972907000", \
                        "0.0637737000, 0.0778230000, 0.1110816000, 0.1895115000, 0.3843700000, 0.9060101000, 2.2969175000", \
                        "0.0671155000, 0.0808847000, 0.1137250000, 0.1916110000, 0.3856941000, 0.9065373000, 2.2966033000", \
                        "0.0774098000, 0.0921718000, 0.1263504000, 0.2044513000, 0.3953043000, 0.9091022000, 2.2974651000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
