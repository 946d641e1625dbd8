/* sky130_fd_sc_hd__nor3_4 at tt, written by `jeage liberty nor3_4 --corner tt` */
library ("jeage_sky130_fd_sc_hd__tt_025C_1v80_tt") {
  define ("def_sim_opt", "library", "string");
  define ("default_arc_mode", "library", "string");
  define ("default_constraint_arc_mode", "library", "string");
  define ("driver_model", "library", "string");
  define ("leakage_sim_opt", "library", "string");
  define ("min_pulse_width_mode", "library", "string");
  define ("simulator", "library", "string");
  define ("switching_power_split_model", "library", "string");
  define ("sim_opt", "timing", "string");
  define ("violation_delay_degrade_pct", "timing", "string");
  technology ( \
    "cmos" \
  );
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  revision : 1.0;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0.0;
  default_arc_mode : "worst_edges";
  default_constraint_arc_mode : "worst";
  default_leakage_power_density : 0.0;
  default_operating_conditions : "tt_025C_1v80";
  default_wire_load : "Small";
  default_wire_load_mode : top;
  library_features ( \
    "report_delay_calculation" \
  );
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    1.8 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.8 \
  );
  driver_model : "ramp";
  in_place_swap_mode : "match_footprint";
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  min_pulse_width_mode : "max";
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  simulation : "true";
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  switching_power_split_model : "true";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  wire_load ("Small") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Medium") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Large") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  wire_load ("Huge") {
    capacitance : 1.42e-05;
    resistance : 0.0745;
    slope : 8.3631;
    fanout_length (1, 23.2746);
    fanout_length (2, 32.1136);
    fanout_length (3, 48.4862);
    fanout_length (4, 64.0974);
    fanout_length (5, 86.2649);
    fanout_length (6, 84.2649);
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("constraint_3_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ( \
      "1, 2, 3" \
    );
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ( \
      "1, 2" \
    );
    index_2 ( \
      "1, 2" \
    );
  }
  lu_table_template ("vio_3_3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ( \
      "1, 2, 3" \
    );
    index_2 ( \
      "1, 2, 3" \
    );
  }
  normalized_driver_waveform ("driver_waveform_template") {
    index_1 ( \
      "0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000" \
    );
    index_2 ( \
      "0.0000000000, 0.5000000000, 1.0000000000" \
    );
    driver_waveform_name : "ramp";
    values ( \
      "0.0000000000, 0.0083333333, 0.0166666670", \
      "0.0000000000, 0.0192088180, 0.0384176350", \
      "0.0000000000, 0.0442774400, 0.0885548810", \
      "0.0000000000, 0.1020620700, 0.2041241500", \
      "0.0000000000, 0.2352590100, 0.4705180100", \
      "0.0000000000, 0.4166666700, 0.8333333300", \
      "0.0000000000, 0.5422856800, 1.0845714000", \
      "0.0000000000, 1.2500000000, 2.5000000000" \
    );
  }
    lu_table_template ("del_1_11_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_1_11_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("del_1_11_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    cell ("sky130_fd_sc_hd__nor3_4") {
        area : 16.2656000000;
        cell_leakage_power : 0.0059067869;
        leakage_power () {
            value : 0.0024879600;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0108408420;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0005273748;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0108127800;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0004448232;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0108151920;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0005136228;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0108117000;
            when : "A&B&C";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0093847778;
            rise_capacitance : 0.0093302222;
            fall_capacitance : 0.0094393333;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0101035000;
            rise_capacitance : 0.0100621111;
            fall_capacitance : 0.0101448889;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0092859167;
            rise_capacitance : 0.0092976667;
            fall_capacitance : 0.0092741667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B&!C)";
            max_capacitance : 0.1538190000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0572882324, 0.0586510303, 0.0621563375, 0.0711145516, 0.0940472357, 0.1531967071, 0.3065559933", \
                        "0.0565001924, 0.0578676703, 0.0613949374, 0.0704463915, 0.0935680756, 0.1529087071, 0.3063867933", \
                        "0.0560523522, 0.0573966101, 0.0608788773, 0.0698777714, 0.0930435555, 0.1525793069, 0.3062517932", \
                        "0.0557281720, 0.0570558699, 0.0604990770, 0.0694133711, 0.0924644952, 0.1520231066, 0.3059025929", \
                        "0.0555251313, 0.0568396892, 0.0602560763, 0.0691100705, 0.0920411345, 0.1514453060, 0.3053463922", \
                        "0.0554362098, 0.0567439277, 0.0601390748, 0.0689471689, 0.0917909330, 0.1510403044, 0.3047649907", \
                        "0.0558341862, 0.0571197641, 0.0604664913, 0.0691860254, 0.0918969495, 0.1509665009, 0.3044517872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0097011886, 0.0084215866, 0.0050820520, -0.0036061953, -0.0261715518, -0.0849470967, -0.2379026208", \
                        "0.0090949126, 0.0078228526, 0.0045092560, -0.0041524593, -0.0267062239, -0.0854551287, -0.2383936968", \
                        "0.0085195246, 0.0072422626, 0.0039235540, -0.0047304574, -0.0272689759, -0.0859865607, -0.2389066248", \
                        "0.0077172826, 0.0064561125, 0.0031599939, -0.0054187594, -0.0278488279, -0.0864663327, -0.2393115889", \
                        "0.0070527584, 0.0057891044, 0.0024919778, -0.0060790175, -0.0284446641, -0.0869271329, -0.2396402870", \
                        "0.0074972142, 0.0061998642, 0.0028314575, -0.0058895678, -0.0284698103, -0.0870946051, -0.2398075432", \
                        "0.0111968795, 0.0098412095, 0.0063303869, -0.0027236384, -0.0259602870, -0.0855089678, -0.2389951679");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0485152124, 0.0499114903, 0.0534891575, 0.0625726516, 0.0856498757, 0.1449059071, 0.2983191933", \
                        "0.0476609324, 0.0490498303, 0.0526256974, 0.0617842515, 0.0850832356, 0.1446035071, 0.2981913933", \
                        "0.0470624322, 0.0484187501, 0.0519285573, 0.0609884714, 0.0842849355, 0.1440275069, 0.2978889932", \
                        "0.0466820920, 0.0480168099, 0.0514754970, 0.0604239911, 0.0835456752, 0.1432499066, 0.2973507929", \
                        "0.0464362113, 0.0477581492, 0.0511846163, 0.0600630905, 0.0830391545, 0.1425227060, 0.2965857922", \
                        "0.0463510698, 0.0476620277, 0.0510647348, 0.0598888489, 0.0827597930, 0.1420547044, 0.2958603907", \
                        "0.0477723462, 0.0490179641, 0.0522802713, 0.0608574254, 0.0833892495, 0.1422887009, 0.2956605872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0028319024, 0.0015514544, -0.0018111743, -0.0104869476, -0.0331194262, -0.0920082632, -0.2451562437", \
                        "0.0023548484, 0.0011068364, -0.0021623903, -0.0107879256, -0.0333024862, -0.0921252272, -0.2452311597", \
                        "0.0017783084, 0.0005372803, -0.0027150263, -0.0112535137, -0.0336477622, -0.0923183492, -0.2453429037", \
                        "0.0006842197, -0.0005264873, -0.0037149588, -0.0121302217, -0.0342974183, -0.0927007953, -0.2455261978", \
                        "-0.0002106666, -0.0014613175, -0.0046898101, -0.0131162349, -0.0351961944, -0.0933431614, -0.2458667399", \
                        "0.0002826014, -0.0010161328, -0.0043785256, -0.0130687080, -0.0355313890, -0.0938725777, -0.2462677262", \
                        "0.0041975431, 0.0028295971, -0.0007096656, -0.0098169889, -0.0331148195, -0.0926252685, -0.2458585150");
                }
                related_pin : "B";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0381268724, 0.0395373703, 0.0431416775, 0.0522667516, 0.0753853757, 0.1346693071, 0.2880987933", \
                        "0.0371534324, 0.0385504303, 0.0421529374, 0.0513604515, 0.0747260356, 0.1343057071, 0.2879313933", \
                        "0.0365342322, 0.0378950501, 0.0414187173, 0.0505122914, 0.0738704955, 0.1336919069, 0.2876181932", \
                        "0.0362905120, 0.0376156899, 0.0410570970, 0.0499868711, 0.0731137752, 0.1328621066, 0.2870349929", \
                        "0.0366640113, 0.0379528292, 0.0413099963, 0.0500597705, 0.0728752745, 0.1322393060, 0.2862699922", \
                        "0.0383119098, 0.0395587877, 0.0428149748, 0.0513482089, 0.0737563730, 0.1325111044, 0.2858991907", \
                        "0.0431103462, 0.0442760441, 0.0473511513, 0.0555301454, 0.0773246895, 0.1351103009, 0.2872311872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("-0.0045243150, -0.0056994455, -0.0088450671, -0.0173559633, -0.0398217331, -0.0986623129, -0.2518668442", \
                        "-0.0050020353, -0.0061772917, -0.0092610834, -0.0175189355, -0.0397798113, -0.0984332451, -0.2515385964", \
                        "-0.0056563718, -0.0068216022, -0.0098819039, -0.0180233861, -0.0399613238, -0.0983326257, -0.2512779570", \
                        "-0.0064065591, -0.0075895375, -0.0106812852, -0.0188106173, -0.0405362451, -0.0985741869, -0.2512451622", \
                        "-0.0067870639, -0.0080312604, -0.0112476041, -0.0195964822, -0.0414338540, -0.0992320718, -0.2515389251", \
                        "-0.0056090426, -0.0069405930, -0.0103767347, -0.0191795909, -0.0416910086, -0.0998856945, -0.2520400878", \
                        "-0.0005898713, -0.0020452548, -0.0057767349, -0.0152296808, -0.0389497500, -0.0986994378, -0.2518448931");
                }
                related_pin : "C";
            }
            timing () {
                cell_rise ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1195710000, 0.1245970000, 0.1374800000, 0.1702520000, 0.2538480000, 0.4690080000, 0.7478250000, 1.0264800000", \
                        "0.1235460000, 0.1285830000, 0.1415280000, 0.1746280000, 0.2588570000, 0.4746760000, 0.7537730000, 1.0325600000", \
                        "0.1359890000, 0.1409530000, 0.1537630000, 0.1866640000, 0.2710530000, 0.4875440000, 0.7670910000, 1.0461100000", \
                        "0.1503680000, 0.1552950000, 0.1680200000, 0.2007290000, 0.2849040000, 0.5015380000, 0.7813680000, 1.0605700000", \
                        "0.1639840000, 0.1688940000, 0.1815700000, 0.2141730000, 0.2981500000, 0.5147100000, 0.7946650000, 1.0739900000", \
                        "0.1932030000, 0.1981530000, 0.2108390000, 0.2433630000, 0.3270510000, 0.5433030000, 0.8232830000, 1.1027300000", \
                        "0.2186890000, 0.2240710000, 0.2376890000, 0.2708330000, 0.3544390000, 0.5704400000, 0.8503210000, 1.1297900000", \
                        "0.2680230000, 0.2740160000, 0.2891310000, 0.3262600000, 0.4146210000, 0.6304470000, 0.9101060000, 1.1894900000", \
                        "0.3103820000, 0.3170400000, 0.3337130000, 0.3741470000, 0.4688750000, 0.6888560000, 0.9684300000, 1.2477400000", \
                        "0.3914130000, 0.3997620000, 0.4204000000, 0.4690270000, 0.5780810000, 0.8187220000, 1.1011600000, 1.3804900000", \
                        "0.4576920000, 0.4677630000, 0.4925090000, 0.5498470000, 0.6737890000, 0.9357860000, 1.2325500000, 1.5126000000");
                }
                cell_fall ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0177835000, 0.0186572000, 0.0208779000, 0.0265501000, 0.0402719000, 0.0732502000, 0.1141260000, 0.1542640000", \
                        "0.0233026000, 0.0241482000, 0.0262535000, 0.0317111000, 0.0452337000, 0.0780745000, 0.1189200000, 0.1590510000", \
                        "0.0346922000, 0.0357056000, 0.0383288000, 0.0440638000, 0.0569365000, 0.0893804000, 0.1301490000, 0.1702650000", \
                        "0.0440082000, 0.0452848000, 0.0484624000, 0.0556933000, 0.0706655000, 0.1026130000, 0.1432390000, 0.1833260000", \
                        "0.0510788000, 0.0525539000, 0.0563068000, 0.0647894000, 0.0823281000, 0.1160200000, 0.1564230000, 0.1964590000", \
                        "0.0628132000, 0.0647551000, 0.0694963000, 0.0803212000, 0.1028880000, 0.1453340000, 0.1870940000, 0.2269150000", \
                        "0.0708169000, 0.0731100000, 0.0786718000, 0.0915084000, 0.1182610000, 0.1686210000, 0.2171780000, 0.2575910000", \
                        "0.0816562000, 0.0845974000, 0.0917509000, 0.1083570000, 0.1431580000, 0.2088110000, 0.2718110000, 0.3230090000", \
                        "0.0863869000, 0.0898575000, 0.0983263000, 0.1180280000, 0.1595820000, 0.2381030000, 0.3133490000, 0.3742980000", \
                        "0.0848693000, 0.0893278000, 0.1003560000, 0.1260060000, 0.1803790000, 0.2836450000, 0.3825120000, 0.4623160000", \
                        "0.0735134000, 0.0788091000, 0.0919198000, 0.1225000000, 0.1875770000, 0.3115590000, 0.4303150000, 0.5260410000");
                }
                rise_transition ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0828440000, 0.0893095000, 0.1060020000, 0.1494250000, 0.2618790000, 0.5532060000, 0.9312410000, 1.3091700000", \
                        "0.0829572000, 0.0893754000, 0.1060600000, 0.1494240000, 0.2618810000, 0.5532060000, 0.9312410000, 1.3091700000", \
                        "0.0829977000, 0.0894298000, 0.1060940000, 0.1494530000, 0.2618730000, 0.5532040000, 0.9312440000, 1.3091700000", \
                        "0.0830709000, 0.0894643000, 0.1061340000, 0.1494660000, 0.2618740000, 0.5532040000, 0.9312440000, 1.3091700000", \
                        "0.0832214000, 0.0896082000, 0.1062180000, 0.1495000000, 0.2618820000, 0.5532010000, 0.9312450000, 1.3091700000", \
                        "0.0856094000, 0.0917290000, 0.1076820000, 0.1500300000, 0.2619210000, 0.5532070000, 0.9312410000, 1.3091700000", \
                        "0.0910077000, 0.0969310000, 0.1123840000, 0.1534260000, 0.2625260000, 0.5532080000, 0.9312430000, 1.3091700000", \
                        "0.1044290000, 0.1106100000, 0.1266620000, 0.1665870000, 0.2710170000, 0.5538560000, 0.9312440000, 1.3091700000", \
                        "0.1172700000, 0.1236240000, 0.1400300000, 0.1816040000, 0.2845170000, 0.5600360000, 0.9314150000, 1.3091700000", \
                        "0.1493240000, 0.1560520000, 0.1732460000, 0.2164750000, 0.3228890000, 0.5869600000, 0.9446340000, 1.3129800000", \
                        "0.1830100000, 0.1901300000, 0.2082020000, 0.2531320000, 0.3618410000, 0.6264600000, 0.9704400000, 1.3292400000");
                }
                fall_transition ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0168772000, 0.0180572000, 0.0209345000, 0.0280341000, 0.0455539000, 0.0887053000, 0.1439320000, 0.1991200000", \
                        "0.0171393000, 0.0183633000, 0.0207567000, 0.0273620000, 0.0451509000, 0.0884865000, 0.1438090000, 0.1990630000", \
                        "0.0224927000, 0.0231683000, 0.0252238000, 0.0305067000, 0.0456859000, 0.0880536000, 0.1436550000, 0.1989870000", \
                        "0.0291202000, 0.0299885000, 0.0323021000, 0.0375635000, 0.0504629000, 0.0888809000, 0.1434240000, 0.1988990000", \
                        "0.0344469000, 0.0356674000, 0.0383214000, 0.0443978000, 0.0575232000, 0.0925407000, 0.1440010000, 0.1987660000", \
                        "0.0456836000, 0.0470453000, 0.0502085000, 0.0578043000, 0.0737446000, 0.1069770000, 0.1523650000, 0.2023180000", \
                        "0.0554060000, 0.0570173000, 0.0608757000, 0.0697293000, 0.0880973000, 0.1246870000, 0.1665010000, 0.2123730000", \
                        "0.0750068000, 0.0771514000, 0.0822225000, 0.0935891000, 0.1169200000, 0.1616480000, 0.2073890000, 0.2483260000", \
                        "0.0923686000, 0.0949139000, 0.1010040000, 0.1146680000, 0.1423370000, 0.1942530000, 0.2460890000, 0.2904850000", \
                        "0.1274500000, 0.1308560000, 0.1390320000, 0.1572350000, 0.1936510000, 0.2601060000, 0.3242860000, 0.3778080000", \
                        "0.1584890000, 0.1626550000, 0.1726540000, 0.1948550000, 0.2389270000, 0.3180850000, 0.3931200000, 0.4547550000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1050950000, 0.1102340000, 0.1233710000, 0.1565860000, 0.2406980000, 0.3486780000, 0.4562490000, 0.7352080000, 1.0139300000", \
                        "0.1075970000, 0.1127060000, 0.1258260000, 0.1592960000, 0.2441540000, 0.3527080000, 0.4606070000, 0.7399810000, 1.0188900000", \
                        "0.1185270000, 0.1235250000, 0.1364070000, 0.1695350000, 0.2543770000, 0.3633310000, 0.4715970000, 0.7515810000, 1.0308200000", \
                        "0.1321800000, 0.1371310000, 0.1499020000, 0.1827710000, 0.2672540000, 0.3761500000, 0.4845150000, 0.7648270000, 1.0443100000", \
                        "0.1455140000, 0.1504490000, 0.1631810000, 0.1959140000, 0.2801300000, 0.3888660000, 0.4972000000, 0.7776220000, 1.0572500000", \
                        "0.1747770000, 0.1800010000, 0.1930570000, 0.2258350000, 0.3097530000, 0.4181960000, 0.5263660000, 0.8067280000, 1.0864800000", \
                        "0.1988650000, 0.2048430000, 0.2198500000, 0.2553420000, 0.3394240000, 0.4477300000, 0.5557880000, 0.8359950000, 1.1157300000", \
                        "0.2475950000, 0.2547600000, 0.2724240000, 0.3140410000, 0.4075470000, 0.5161260000, 0.6241300000, 0.9041430000, 1.1837700000", \
                        "0.2885250000, 0.2970180000, 0.3177710000, 0.3655140000, 0.4690950000, 0.5844510000, 0.6926480000, 0.9727270000, 1.2523100000", \
                        "0.3656430000, 0.3768090000, 0.4039900000, 0.4656840000, 0.5933090000, 0.7281260000, 0.8477600000, 1.1311600000, 1.4109700000", \
                        "0.4321240000, 0.4452920000, 0.4774150000, 0.5504600000, 0.7006560000, 0.8548040000, 0.9876500000, 1.2894300000, 1.5698500000");
                }
                cell_fall ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0191286000, 0.0199607000, 0.0220573000, 0.0271440000, 0.0394976000, 0.0549120000, 0.0700822000, 0.1091260000, 0.1479790000", \
                        "0.0242841000, 0.0250626000, 0.0270922000, 0.0321222000, 0.0444550000, 0.0598781000, 0.0750551000, 0.1141070000, 0.1529630000", \
                        "0.0347396000, 0.0357081000, 0.0382499000, 0.0437471000, 0.0559041000, 0.0712923000, 0.0864720000, 0.1255340000, 0.1643960000", \
                        "0.0426932000, 0.0440629000, 0.0471172000, 0.0543291000, 0.0690150000, 0.0845369000, 0.0996744000, 0.1387180000, 0.1775740000", \
                        "0.0484431000, 0.0500476000, 0.0537261000, 0.0622380000, 0.0797959000, 0.0976623000, 0.1129640000, 0.1519430000, 0.1907790000", \
                        "0.0572877000, 0.0593401000, 0.0642386000, 0.0753724000, 0.0984148000, 0.1217510000, 0.1412070000, 0.1825990000, 0.2213400000", \
                        "0.0626935000, 0.0650382000, 0.0709178000, 0.0843216000, 0.1120160000, 0.1399990000, 0.1632560000, 0.2120750000, 0.2520670000", \
                        "0.0681880000, 0.0712946000, 0.0790395000, 0.0966759000, 0.1332770000, 0.1702630000, 0.2008690000, 0.2647520000, 0.3162200000", \
                        "0.0682392000, 0.0720100000, 0.0812627000, 0.1024800000, 0.1465250000, 0.1910930000, 0.2279130000, 0.3045490000, 0.3660520000", \
                        "0.0575428000, 0.0625091000, 0.0746958000, 0.1027610000, 0.1610820000, 0.2201490000, 0.2689410000, 0.3702080000, 0.4511220000", \
                        "0.0381565000, 0.0441130000, 0.0587882000, 0.0925940000, 0.1628740000, 0.2341070000, 0.2929530000, 0.4149650000, 0.5122720000");
                }
                rise_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0827491000, 0.0892133000, 0.1059630000, 0.1493960000, 0.2618620000, 0.4076200000, 0.5532020000, 0.9312450000, 1.3091700000", \
                        "0.0828532000, 0.0892595000, 0.1060050000, 0.1493950000, 0.2618790000, 0.4076170000, 0.5532030000, 0.9312440000, 1.3091700000", \
                        "0.0828903000, 0.0893158000, 0.1060270000, 0.1494090000, 0.2618800000, 0.4076190000, 0.5531990000, 0.9312450000, 1.3091700000", \
                        "0.0829970000, 0.0893988000, 0.1060920000, 0.1494180000, 0.2618800000, 0.4076140000, 0.5532030000, 0.9312450000, 1.3091700000", \
                        "0.0835379000, 0.0898247000, 0.1063810000, 0.1495290000, 0.2618780000, 0.4076130000, 0.5532070000, 0.9312440000, 1.3091700000", \
                        "0.0903849000, 0.0961914000, 0.1114910000, 0.1519700000, 0.2620300000, 0.4076260000, 0.5532020000, 0.9312440000, 1.3091700000", \
                        "0.1002700000, 0.1056850000, 0.1199680000, 0.1587740000, 0.2642250000, 0.4076870000, 0.5532090000, 0.9312440000, 1.3091700000", \
                        "0.1211190000, 0.1273550000, 0.1432080000, 0.1813590000, 0.2785340000, 0.4141600000, 0.5545730000, 0.9312450000, 1.3091700000", \
                        "0.1416670000, 0.1481880000, 0.1645300000, 0.2048090000, 0.2998890000, 0.4282210000, 0.5637350000, 0.9313810000, 1.3091700000", \
                        "0.1876900000, 0.1950150000, 0.2132690000, 0.2570280000, 0.3583440000, 0.4791940000, 0.6023570000, 0.9484950000, 1.3129700000", \
                        "0.2291080000, 0.2372010000, 0.2573920000, 0.3055300000, 0.4137270000, 0.5394150000, 0.6585290000, 0.9831120000, 1.3329900000");
                }
                fall_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0144436000, 0.0154467000, 0.0174682000, 0.0235570000, 0.0387851000, 0.0586924000, 0.0788229000, 0.1311830000, 0.1836470000", \
                        "0.0142451000, 0.0152280000, 0.0172291000, 0.0233074000, 0.0387246000, 0.0587127000, 0.0787764000, 0.1311910000, 0.1836330000", \
                        "0.0190026000, 0.0196793000, 0.0213092000, 0.0260970000, 0.0395915000, 0.0586535000, 0.0787807000, 0.1311710000, 0.1836510000", \
                        "0.0247440000, 0.0254575000, 0.0278070000, 0.0330055000, 0.0447264000, 0.0616304000, 0.0800420000, 0.1311710000, 0.1836430000", \
                        "0.0295815000, 0.0308713000, 0.0334793000, 0.0394316000, 0.0521104000, 0.0673378000, 0.0840875000, 0.1321290000, 0.1836290000", \
                        "0.0401095000, 0.0414938000, 0.0448872000, 0.0524567000, 0.0683142000, 0.0849322000, 0.0995984000, 0.1413820000, 0.1879610000", \
                        "0.0493684000, 0.0510941000, 0.0549783000, 0.0640879000, 0.0825728000, 0.1016930000, 0.1180610000, 0.1563340000, 0.1987200000", \
                        "0.0683570000, 0.0705772000, 0.0758722000, 0.0876665000, 0.1114090000, 0.1354280000, 0.1555880000, 0.1991270000, 0.2365500000", \
                        "0.0852159000, 0.0878915000, 0.0943438000, 0.1085680000, 0.1368920000, 0.1650860000, 0.1885620000, 0.2385810000, 0.2803450000", \
                        "0.1195460000, 0.1231930000, 0.1318780000, 0.1510070000, 0.1884190000, 0.2249720000, 0.2549340000, 0.3177730000, 0.3692710000", \
                        "0.1501290000, 0.1546070000, 0.1652920000, 0.1886590000, 0.2339410000, 0.2777290000, 0.3133200000, 0.3872140000, 0.4471230000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0641796000, 0.0693076000, 0.0824590000, 0.0992412000, 0.1157800000, 0.1581490000, 0.2000420000, 0.3080890000, 0.4156920000, 0.6946920000, 0.9734240000", \
                        "0.0660471000, 0.0711058000, 0.0842225000, 0.1010950000, 0.1178100000, 0.1606330000, 0.2029190000, 0.3116210000, 0.4196000000, 0.6990670000, 0.9780120000", \
                        "0.0761097000, 0.0809621000, 0.0936823000, 0.1102540000, 0.1267850000, 0.1694850000, 0.2118440000, 0.3209760000, 0.4293550000, 0.7094950000, 0.9888110000", \
                        "0.0899352000, 0.0945485000, 0.1068270000, 0.1230820000, 0.1394150000, 0.1817890000, 0.2239810000, 0.3330050000, 0.4414680000, 0.7219460000, 1.0015300000", \
                        "0.1049670000, 0.1092290000, 0.1208960000, 0.1367350000, 0.1528580000, 0.1949430000, 0.2369630000, 0.3457470000, 0.4541440000, 0.7347050000, 1.0144300000", \
                        "0.1349960000, 0.1405640000, 0.1541420000, 0.1702550000, 0.1853350000, 0.2265530000, 0.2682200000, 0.3764500000, 0.4845560000, 0.7649040000, 1.0446900000", \
                        "0.1599370000, 0.1664810000, 0.1823660000, 0.2011600000, 0.2184460000, 0.2591310000, 0.3003330000, 0.4080590000, 0.5158590000, 0.7958170000, 1.0754900000", \
                        "0.2077300000, 0.2160670000, 0.2363070000, 0.2601910000, 0.2820350000, 0.3322800000, 0.3763160000, 0.4824660000, 0.5895920000, 0.8685610000, 1.1477500000", \
                        "0.2482380000, 0.2579770000, 0.2816560000, 0.3096430000, 0.3352450000, 0.3939910000, 0.4451920000, 0.5581770000, 0.6645050000, 0.9424670000, 1.2210900000", \
                        "0.3288450000, 0.3409190000, 0.3704310000, 0.4055650000, 0.4378650000, 0.5122630000, 0.5770770000, 0.7189480000, 0.8382890000, 1.1152000000, 1.3924400000", \
                        "0.4007780000, 0.4145030000, 0.4481970000, 0.4885350000, 0.5258220000, 0.6122520000, 0.6879040000, 0.8536770000, 0.9925690000, 1.2899800000, 1.5657700000");
                }
                cell_fall ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0155746000, 0.0163458000, 0.0182005000, 0.0204475000, 0.0227586000, 0.0285696000, 0.0343289000, 0.0492260000, 0.0640801000, 0.1026200000, 0.1411330000", \
                        "0.0204113000, 0.0211661000, 0.0230459000, 0.0254085000, 0.0277207000, 0.0336012000, 0.0394000000, 0.0543436000, 0.0692201000, 0.1077840000, 0.1463090000", \
                        "0.0280208000, 0.0292082000, 0.0320592000, 0.0353634000, 0.0383768000, 0.0450357000, 0.0508915000, 0.0658766000, 0.0807787000, 0.1193800000, 0.1579200000", \
                        "0.0331167000, 0.0347406000, 0.0385298000, 0.0429053000, 0.0468287000, 0.0556300000, 0.0630956000, 0.0791641000, 0.0940528000, 0.1326420000, 0.1711800000", \
                        "0.0364391000, 0.0383526000, 0.0429539000, 0.0482571000, 0.0530026000, 0.0635998000, 0.0725671000, 0.0916732000, 0.1073680000, 0.1459100000, 0.1844300000", \
                        "0.0404968000, 0.0430740000, 0.0492123000, 0.0562566000, 0.0625878000, 0.0766809000, 0.0885897000, 0.1137480000, 0.1342000000, 0.1766270000, 0.2150580000", \
                        "0.0418029000, 0.0448872000, 0.0523190000, 0.0608457000, 0.0684983000, 0.0855482000, 0.0999144000, 0.1302230000, 0.1547590000, 0.2052770000, 0.2458360000", \
                        "0.0393631000, 0.0434971000, 0.0533533000, 0.0647204000, 0.0749042000, 0.0976167000, 0.1167440000, 0.1570120000, 0.1894680000, 0.2558060000, 0.3084920000", \
                        "0.0326762000, 0.0376716000, 0.0496014000, 0.0633414000, 0.0756580000, 0.1030910000, 0.1262130000, 0.1748580000, 0.2139940000, 0.2937390000, 0.3567860000", \
                        "0.0088154800, 0.0154835000, 0.0313870000, 0.0497003000, 0.0661017000, 0.1026240000, 0.1333780000, 0.1980680000, 0.2500770000, 0.3557220000, 0.4388290000", \
                        "-0.0217157000, -0.0136651000, 0.0055514700, 0.0277164000, 0.0475448000, 0.0917112000, 0.1288860000, 0.2070460000, 0.2698500000, 0.3973110000, 0.4973730000");
                }
                rise_transition ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0808863000, 0.0876483000, 0.1048860000, 0.1270460000, 0.1490240000, 0.2055840000, 0.2618410000, 0.4076190000, 0.5531990000, 0.9312450000, 1.3091700000", \
                        "0.0800741000, 0.0868987000, 0.1043960000, 0.1267360000, 0.1488380000, 0.2055410000, 0.2618330000, 0.4076080000, 0.5532070000, 0.9312420000, 1.3091700000", \
                        "0.0782331000, 0.0852451000, 0.1031140000, 0.1259020000, 0.1483130000, 0.2053870000, 0.2617780000, 0.4076100000, 0.5532070000, 0.9312430000, 1.3091700000", \
                        "0.0787299000, 0.0851157000, 0.1018880000, 0.1242830000, 0.1471580000, 0.2050030000, 0.2616850000, 0.4076140000, 0.5532040000, 0.9312420000, 1.3091700000", \
                        "0.0823763000, 0.0883279000, 0.1039800000, 0.1250180000, 0.1464880000, 0.2041570000, 0.2614210000, 0.4076010000, 0.5531980000, 0.9312450000, 1.3091700000", \
                        "0.0957589000, 0.1008620000, 0.1146280000, 0.1332810000, 0.1525950000, 0.2051850000, 0.2601750000, 0.4074500000, 0.5531990000, 0.9312450000, 1.3091700000", \
                        "0.1085260000, 0.1152120000, 0.1293030000, 0.1462040000, 0.1639250000, 0.2125650000, 0.2641850000, 0.4064140000, 0.5531400000, 0.9312440000, 1.3091700000", \
                        "0.1310200000, 0.1382250000, 0.1558310000, 0.1771900000, 0.1972970000, 0.2411500000, 0.2866850000, 0.4155220000, 0.5539420000, 0.9312410000, 1.3091700000", \
                        "0.1522100000, 0.1600960000, 0.1795050000, 0.2026830000, 0.2242100000, 0.2752700000, 0.3187430000, 0.4372070000, 0.5666260000, 0.9307370000, 1.3091700000", \
                        "0.1931960000, 0.2029150000, 0.2265680000, 0.2545310000, 0.2801560000, 0.3394230000, 0.3919430000, 0.5101020000, 0.6241720000, 0.9536800000, 1.3122800000", \
                        "0.2273820000, 0.2385570000, 0.2657960000, 0.2980510000, 0.3275710000, 0.3953800000, 0.4546110000, 0.5868100000, 0.7012490000, 1.0046500000, 1.3405000000");
                }
                fall_transition ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0093929700, 0.0105460000, 0.0125874000, 0.0155982000, 0.0185415000, 0.0261160000, 0.0337284000, 0.0536177000, 0.0735313000, 0.1253010000, 0.1771610000", \
                        "0.0105936000, 0.0111864000, 0.0133684000, 0.0159176000, 0.0185926000, 0.0260849000, 0.0336989000, 0.0536133000, 0.0735391000, 0.1253200000, 0.1771540000", \
                        "0.0163823000, 0.0170528000, 0.0190094000, 0.0210191000, 0.0232154000, 0.0292303000, 0.0356603000, 0.0540224000, 0.0735191000, 0.1253250000, 0.1771650000", \
                        "0.0217654000, 0.0227397000, 0.0250425000, 0.0279374000, 0.0305336000, 0.0365207000, 0.0420201000, 0.0579040000, 0.0755020000, 0.1253130000, 0.1771640000", \
                        "0.0267776000, 0.0278853000, 0.0306586000, 0.0338812000, 0.0368562000, 0.0438149000, 0.0498339000, 0.0643769000, 0.0803072000, 0.1267640000, 0.1771640000", \
                        "0.0371171000, 0.0386308000, 0.0421012000, 0.0462631000, 0.0500000000, 0.0585639000, 0.0661000000, 0.0827847000, 0.0970823000, 0.1369790000, 0.1822540000", \
                        "0.0464577000, 0.0482047000, 0.0524220000, 0.0573051000, 0.0617300000, 0.0717315000, 0.0804729000, 0.0995921000, 0.1157810000, 0.1528210000, 0.1937240000", \
                        "0.0657300000, 0.0680649000, 0.0735973000, 0.0799632000, 0.0856839000, 0.0985626000, 0.1095830000, 0.1335020000, 0.1535010000, 0.1965080000, 0.2329660000", \
                        "0.0830699000, 0.0858475000, 0.0925195000, 0.1001700000, 0.1069880000, 0.1223210000, 0.1353400000, 0.1633970000, 0.1866510000, 0.2361510000, 0.2772860000", \
                        "0.1189370000, 0.1226550000, 0.1314970000, 0.1416140000, 0.1506210000, 0.1707030000, 0.1876770000, 0.2238110000, 0.2534610000, 0.3156690000, 0.3665880000", \
                        "0.1514860000, 0.1559970000, 0.1666740000, 0.1789010000, 0.1897860000, 0.2139080000, 0.2342120000, 0.2772310000, 0.3123230000, 0.3854030000, 0.4447100000");
                }
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
