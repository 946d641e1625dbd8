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
    lu_table_template ("del_1_11_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    cell ("sky130_fd_sc_hd__nor3_4") {
        area : 16.2656000000;
        cell_leakage_power : 0.0059067297;
        leakage_power () {
            value : 0.0024884460;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0108404640;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0005273622;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0108125820;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0004446846;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0108149940;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0005139108;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0108113940;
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
            capacitance : 0.0097758611;
            rise_capacitance : 0.0097420556;
            fall_capacitance : 0.0098096667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0109908889;
            rise_capacitance : 0.0109581111;
            fall_capacitance : 0.0110236667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0099153333;
            rise_capacitance : 0.0099244444;
            fall_capacitance : 0.0099062222;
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
                    values("0.0680295524, 0.0693736303, 0.0728362775, 0.0817354516, 0.1046110757, 0.1637231071, 0.3170679934", \
                        "0.0673036124, 0.0686597503, 0.0721528174, 0.0811454115, 0.1041900556, 0.1634657071, 0.3169113933", \
                        "0.0668411923, 0.0681802302, 0.0716506173, 0.0806235914, 0.1037364555, 0.1632011069, 0.3168213932", \
                        "0.0664628320, 0.0677876499, 0.0712238370, 0.0801251711, 0.1031554152, 0.1626701067, 0.3164901929", \
                        "0.0662047113, 0.0675210692, 0.0709365563, 0.0797891105, 0.1027180145, 0.1621103060, 0.3159807922", \
                        "0.0660067098, 0.0673178477, 0.0707209148, 0.0795450289, 0.1024111130, 0.1616801045, 0.3154119907", \
                        "0.0661602463, 0.0674564442, 0.0708263913, 0.0795882254, 0.1023592695, 0.1614965009, 0.3150393872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0077587906, 0.0064711966, 0.0031379260, -0.0055307913, -0.0281386458, -0.0869533047, -0.2399663568", \
                        "0.0072503806, 0.0059738206, 0.0026354200, -0.0060466173, -0.0286209379, -0.0874218807, -0.2404242228", \
                        "0.0067501606, 0.0054682546, 0.0021242380, -0.0065592214, -0.0291401839, -0.0879172947, -0.2409098268", \
                        "0.0060608506, 0.0047858925, 0.0014724939, -0.0071452294, -0.0296551639, -0.0883732707, -0.2413154568", \
                        "0.0054334064, 0.0041602484, 0.0008571818, -0.0077441435, -0.0301828160, -0.0887851469, -0.2416303310", \
                        "0.0057480822, 0.0044510922, 0.0010869335, -0.0076333898, -0.0302285903, -0.0889262311, -0.2417695972", \
                        "0.0091551575, 0.0078024215, 0.0042994829, -0.0047383784, -0.0279448230, -0.0874655318, -0.2409876239");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0562937324, 0.0576626503, 0.0611875775, 0.0701880916, 0.0931819757, 0.1523813071, 0.3057711934", \
                        "0.0554421524, 0.0568150303, 0.0603566974, 0.0694481115, 0.0926509756, 0.1520861071, 0.3056307933", \
                        "0.0548020723, 0.0561508302, 0.0596455173, 0.0686759114, 0.0919154955, 0.1515749069, 0.3053679932", \
                        "0.0543668320, 0.0556975899, 0.0591483570, 0.0680822711, 0.0911807352, 0.1508405067, 0.3048747929", \
                        "0.0540476913, 0.0553692692, 0.0587973563, 0.0676749305, 0.0906490145, 0.1501223060, 0.3041547922", \
                        "0.0538358298, 0.0551493077, 0.0585583148, 0.0673970089, 0.0902929730, 0.1496129045, 0.3034329907", \
                        "0.0550015063, 0.0562626042, 0.0595555113, 0.0681792854, 0.0907661895, 0.1497263009, 0.3031611872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0017490584, 0.0004673324, -0.0028915703, -0.0115644276, -0.0342374602, -0.0931572752, -0.2463350276", \
                        "0.0014034224, 0.0001314704, -0.0031814243, -0.0118533276, -0.0344350282, -0.0933029492, -0.2464506777", \
                        "0.0009380648, -0.0003289427, -0.0036286163, -0.0122276017, -0.0347254582, -0.0934942172, -0.2465903217", \
                        "0.0000161353, -0.0012279005, -0.0044872128, -0.0129649123, -0.0352664159, -0.0938358213, -0.2467824177", \
                        "-0.0009075476, -0.0021515352, -0.0054010405, -0.0138605547, -0.0360528252, -0.0943707526, -0.2470739819", \
                        "-0.0006117196, -0.0019050448, -0.0052570462, -0.0139352946, -0.0363919798, -0.0948092995, -0.2473770842", \
                        "0.0029878711, 0.0016253071, -0.0018997536, -0.0109770889, -0.0342172115, -0.0936583785, -0.2469171310");
                }
                related_pin : "B";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0447659924, 0.0461455303, 0.0496880975, 0.0587181316, 0.0817411757, 0.1409603071, 0.2943609934", \
                        "0.0437941724, 0.0451765903, 0.0487448974, 0.0578795115, 0.0811415956, 0.1406309071, 0.2942061933", \
                        "0.0430871323, 0.0444425502, 0.0479537973, 0.0570212714, 0.0803258355, 0.1400639069, 0.2939181932", \
                        "0.0427453120, 0.0440701299, 0.0475109970, 0.0564380711, 0.0795532752, 0.1392683067, 0.2933781929", \
                        "0.0430104513, 0.0443043092, 0.0476695763, 0.0564323105, 0.0792623945, 0.1386329060, 0.2926509922", \
                        "0.0444943698, 0.0457509677, 0.0490273148, 0.0575938489, 0.0800446730, 0.1388417045, 0.2922621907", \
                        "0.0489040063, 0.0500979642, 0.0532295913, 0.0614960654, 0.0833908695, 0.1412717009, 0.2934807872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("-0.0050706870, -0.0063005194, -0.0095645991, -0.0181680153, -0.0407272231, -0.0996292188, -0.2528659161", \
                        "-0.0054045872, -0.0066084276, -0.0097693314, -0.0182150855, -0.0406158033, -0.0993830510, -0.2525444003", \
                        "-0.0059731178, -0.0071608842, -0.0102787499, -0.0185652400, -0.0406894418, -0.0992154536, -0.2522382569", \
                        "-0.0067077710, -0.0078988674, -0.0110041332, -0.0192247073, -0.0411149811, -0.0993381248, -0.2521276121", \
                        "-0.0072043579, -0.0084383663, -0.0116479421, -0.0199834282, -0.0418899920, -0.0998504437, -0.2523200710", \
                        "-0.0063248125, -0.0076425930, -0.0110457227, -0.0197804488, -0.0422136026, -0.1004091884, -0.2526979877", \
                        "-0.0017928761, -0.0032216409, -0.0068951073, -0.0162439322, -0.0398116260, -0.0993862097, -0.2524620230");
                }
                related_pin : "C";
            }
            timing () {
                cell_rise ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1461800000, 0.1517220000, 0.1659470000, 0.1842230000, 0.2023350000, 0.2953960000, 0.5351990000, 0.8460030000, 1.1566500000", \
                        "0.1500370000, 0.1556080000, 0.1699690000, 0.1884160000, 0.2066940000, 0.3003990000, 0.5408360000, 0.8519130000, 1.1626800000", \
                        "0.1619820000, 0.1675060000, 0.1817520000, 0.2001420000, 0.2184150000, 0.3123790000, 0.5535310000, 0.8650560000, 1.1760500000", \
                        "0.1758650000, 0.1813520000, 0.1955110000, 0.2138050000, 0.2320000000, 0.3258110000, 0.5671810000, 0.8790040000, 1.1901900000", \
                        "0.1890780000, 0.1945390000, 0.2086660000, 0.2268990000, 0.2450390000, 0.3386810000, 0.5800220000, 0.8919990000, 1.2033100000", \
                        "0.2176320000, 0.2230880000, 0.2371620000, 0.2553260000, 0.2734120000, 0.3667770000, 0.6078570000, 0.9199040000, 1.2313700000", \
                        "0.2438650000, 0.2494770000, 0.2637680000, 0.2819980000, 0.3000760000, 0.3932930000, 0.6341280000, 0.9461000000, 1.2576000000", \
                        "0.2940780000, 0.3003250000, 0.3161940000, 0.3362130000, 0.3557220000, 0.4511970000, 0.6917200000, 1.0034700000, 1.3149100000", \
                        "0.3374530000, 0.3442160000, 0.3613340000, 0.3827880000, 0.4035650000, 0.5049220000, 0.7472920000, 1.0589200000, 1.3702800000", \
                        "0.4218240000, 0.4299210000, 0.4501770000, 0.4751730000, 0.4990560000, 0.6125090000, 0.8717310000, 1.1842800000, 1.4956000000", \
                        "0.4921250000, 0.5016750000, 0.5253760000, 0.5542440000, 0.5814650000, 0.7074340000, 0.9853160000, 1.3084600000, 1.6199700000");
                }
                cell_fall ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0187467000, 0.0196064000, 0.0218634000, 0.0246915000, 0.0274916000, 0.0413318000, 0.0749006000, 0.1164790000, 0.1571950000", \
                        "0.0242741000, 0.0250907000, 0.0272192000, 0.0299800000, 0.0326938000, 0.0463316000, 0.0797534000, 0.1212830000, 0.1619850000", \
                        "0.0359797000, 0.0370007000, 0.0394707000, 0.0423945000, 0.0451124000, 0.0581251000, 0.0910903000, 0.1325150000, 0.1731910000", \
                        "0.0458121000, 0.0470390000, 0.0501420000, 0.0538113000, 0.0571622000, 0.0719989000, 0.1043570000, 0.1455960000, 0.1862290000", \
                        "0.0534064000, 0.0549027000, 0.0584220000, 0.0627003000, 0.0666789000, 0.0839965000, 0.1178010000, 0.1587770000, 0.1993410000", \
                        "0.0662830000, 0.0681521000, 0.0726513000, 0.0781013000, 0.0831493000, 0.1052740000, 0.1474660000, 0.1894490000, 0.2297600000", \
                        "0.0752930000, 0.0774924000, 0.0827874000, 0.0891607000, 0.0951148000, 0.1213120000, 0.1712230000, 0.2196920000, 0.2603990000", \
                        "0.0880883000, 0.0908128000, 0.0976393000, 0.1058700000, 0.1135890000, 0.1475030000, 0.2123430000, 0.2750540000, 0.3261980000", \
                        "0.0943900000, 0.0976201000, 0.1057070000, 0.1154810000, 0.1245980000, 0.1650310000, 0.2424470000, 0.3172200000, 0.3780150000", \
                        "0.0958800000, 0.1000590000, 0.1104880000, 0.1231500000, 0.1350220000, 0.1878400000, 0.2894950000, 0.3875880000, 0.4670720000", \
                        "0.0869525000, 0.0919279000, 0.1042930000, 0.1193700000, 0.1335200000, 0.1966570000, 0.3186140000, 0.4363710000, 0.5316510000");
                }
                rise_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1122830000, 0.1195910000, 0.1385610000, 0.1631890000, 0.1877940000, 0.3153240000, 0.6457300000, 1.0744800000, 1.5031300000", \
                        "0.1123540000, 0.1196490000, 0.1385990000, 0.1631920000, 0.1877990000, 0.3153220000, 0.6457290000, 1.0744800000, 1.5031300000", \
                        "0.1123810000, 0.1196750000, 0.1386160000, 0.1632200000, 0.1878110000, 0.3153230000, 0.6457300000, 1.0744800000, 1.5031300000", \
                        "0.1124140000, 0.1197040000, 0.1386380000, 0.1632300000, 0.1878210000, 0.3153250000, 0.6457290000, 1.0744800000, 1.5031300000", \
                        "0.1124990000, 0.1197780000, 0.1386880000, 0.1632410000, 0.1878360000, 0.3153260000, 0.6457310000, 1.0744800000, 1.5031300000", \
                        "0.1135360000, 0.1206590000, 0.1392760000, 0.1636360000, 0.1880510000, 0.3153420000, 0.6457300000, 1.0744800000, 1.5031300000", \
                        "0.1177130000, 0.1246020000, 0.1426380000, 0.1662780000, 0.1900280000, 0.3155380000, 0.6457310000, 1.0744800000, 1.5031300000", \
                        "0.1310580000, 0.1380050000, 0.1554350000, 0.1778060000, 0.2005130000, 0.3216400000, 0.6458630000, 1.0744800000, 1.5031300000", \
                        "0.1431620000, 0.1502210000, 0.1684350000, 0.1918920000, 0.2151020000, 0.3325230000, 0.6500730000, 1.0745000000, 1.5031300000", \
                        "0.1738810000, 0.1811340000, 0.1998070000, 0.2237680000, 0.2474430000, 0.3673400000, 0.6718530000, 1.0836900000, 1.5049600000", \
                        "0.2071100000, 0.2145410000, 0.2336790000, 0.2581140000, 0.2821580000, 0.4032010000, 0.7049430000, 1.1046400000, 1.5173100000");
                }
                fall_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0199329000, 0.0212100000, 0.0240219000, 0.0277853000, 0.0315234000, 0.0499701000, 0.0948627000, 0.1518730000, 0.2088000000", \
                        "0.0205370000, 0.0213908000, 0.0241570000, 0.0275746000, 0.0311237000, 0.0495036000, 0.0945529000, 0.1517330000, 0.2087010000", \
                        "0.0258341000, 0.0266687000, 0.0285980000, 0.0313258000, 0.0340786000, 0.0500960000, 0.0940346000, 0.1514470000, 0.2085580000", \
                        "0.0331501000, 0.0341867000, 0.0362443000, 0.0389341000, 0.0413150000, 0.0548346000, 0.0947730000, 0.1511410000, 0.2083990000", \
                        "0.0393737000, 0.0403549000, 0.0428055000, 0.0458093000, 0.0486717000, 0.0618105000, 0.0982891000, 0.1516460000, 0.2081900000", \
                        "0.0518239000, 0.0529533000, 0.0559331000, 0.0596329000, 0.0629381000, 0.0784291000, 0.1124070000, 0.1597250000, 0.2115040000", \
                        "0.0625637000, 0.0639122000, 0.0674524000, 0.0716004000, 0.0755814000, 0.0931794000, 0.1299070000, 0.1735210000, 0.2212930000", \
                        "0.0839793000, 0.0858732000, 0.0903894000, 0.0957767000, 0.1007680000, 0.1228160000, 0.1669540000, 0.2136590000, 0.2564550000", \
                        "0.1028660000, 0.1050520000, 0.1104720000, 0.1169620000, 0.1229120000, 0.1489410000, 0.1998070000, 0.2521680000, 0.2978340000", \
                        "0.1409730000, 0.1439250000, 0.1511880000, 0.1597680000, 0.1676850000, 0.2017620000, 0.2662920000, 0.3303470000, 0.3846680000", \
                        "0.1746700000, 0.1783040000, 0.1871480000, 0.1976430000, 0.2072580000, 0.2484160000, 0.3249890000, 0.3994220000, 0.4614830000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1292730000, 0.1349080000, 0.1493710000, 0.1861460000, 0.2796890000, 0.5198500000, 0.8307900000, 1.1415000000", \
                        "0.1315270000, 0.1371760000, 0.1517040000, 0.1888310000, 0.2831540000, 0.5242130000, 0.8355610000, 1.1464500000", \
                        "0.1419240000, 0.1474860000, 0.1618250000, 0.1987100000, 0.2931670000, 0.5350790000, 0.8470520000, 1.1582800000", \
                        "0.1551510000, 0.1606560000, 0.1748940000, 0.2115290000, 0.3056820000, 0.5477290000, 0.8600660000, 1.1715500000", \
                        "0.1681210000, 0.1736070000, 0.1877850000, 0.2242740000, 0.3181730000, 0.5600740000, 0.8725550000, 1.1841900000", \
                        "0.1971450000, 0.2026820000, 0.2168810000, 0.2532720000, 0.3468290000, 0.5882960000, 0.9007620000, 1.2125500000", \
                        "0.2232090000, 0.2294950000, 0.2449980000, 0.2820070000, 0.3755070000, 0.6166940000, 0.9290170000, 1.2408100000", \
                        "0.2739680000, 0.2811310000, 0.2990480000, 0.3423670000, 0.4415860000, 0.6827230000, 0.9948300000, 1.3065300000", \
                        "0.3181240000, 0.3263790000, 0.3468110000, 0.3950950000, 0.5041300000, 0.7490050000, 1.0611400000, 1.3727800000", \
                        "0.4023190000, 0.4130110000, 0.4393010000, 0.5000970000, 0.6300890000, 0.9013210000, 1.2145100000, 1.5263100000", \
                        "0.4743940000, 0.4869870000, 0.5179830000, 0.5896580000, 0.7407620000, 1.0412900000, 1.3679600000, 1.6802400000");
                }
                cell_fall ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0202184000, 0.0210699000, 0.0231610000, 0.0283849000, 0.0410293000, 0.0720166000, 0.1113990000, 0.1505440000", \
                        "0.0254048000, 0.0262105000, 0.0282630000, 0.0333960000, 0.0459795000, 0.0769651000, 0.1163530000, 0.1555030000", \
                        "0.0364802000, 0.0374829000, 0.0397861000, 0.0451891000, 0.0574444000, 0.0883530000, 0.1277410000, 0.1668890000", \
                        "0.0452763000, 0.0464449000, 0.0495107000, 0.0562978000, 0.0707218000, 0.1015390000, 0.1408980000, 0.1800390000", \
                        "0.0516731000, 0.0530849000, 0.0566467000, 0.0648125000, 0.0818735000, 0.1148230000, 0.1541040000, 0.1932260000", \
                        "0.0617348000, 0.0636829000, 0.0682688000, 0.0789382000, 0.1012190000, 0.1434330000, 0.1847270000, 0.2237470000", \
                        "0.0681442000, 0.0703561000, 0.0758876000, 0.0886641000, 0.1154480000, 0.1658830000, 0.2143830000, 0.2544310000", \
                        "0.0754921000, 0.0784694000, 0.0856763000, 0.1025150000, 0.1379100000, 0.2043250000, 0.2676850000, 0.3189770000", \
                        "0.0770845000, 0.0806343000, 0.0893069000, 0.1095210000, 0.1521110000, 0.2320450000, 0.3080050000, 0.3692450000", \
                        "0.0691885000, 0.0738203000, 0.0852853000, 0.1119820000, 0.1683740000, 0.2743280000, 0.3746670000, 0.4551670000", \
                        "0.0520824000, 0.0576550000, 0.0714106000, 0.1035400000, 0.1715170000, 0.2993110000, 0.4202220000, 0.5170160000");
                }
                rise_transition ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1122620000, 0.1195680000, 0.1385450000, 0.1877820000, 0.3153210000, 0.6457290000, 1.0744800000, 1.5031300000", \
                        "0.1122910000, 0.1195940000, 0.1385570000, 0.1877850000, 0.3153160000, 0.6457260000, 1.0744800000, 1.5031300000", \
                        "0.1123170000, 0.1196200000, 0.1385770000, 0.1877950000, 0.3153170000, 0.6457260000, 1.0744800000, 1.5031300000", \
                        "0.1123960000, 0.1196880000, 0.1386260000, 0.1878140000, 0.3153250000, 0.6457280000, 1.0744800000, 1.5031300000", \
                        "0.1126810000, 0.1199330000, 0.1387890000, 0.1878650000, 0.3153270000, 0.6457310000, 1.0744800000, 1.5031300000", \
                        "0.1174480000, 0.1242180000, 0.1419280000, 0.1888870000, 0.3153980000, 0.6457280000, 1.0744800000, 1.5031300000", \
                        "0.1256970000, 0.1321640000, 0.1492380000, 0.1945840000, 0.3162160000, 0.6457300000, 1.0744800000, 1.5031300000", \
                        "0.1484450000, 0.1552860000, 0.1724960000, 0.2135110000, 0.3281780000, 0.6460510000, 1.0744800000, 1.5031300000", \
                        "0.1689600000, 0.1759140000, 0.1936220000, 0.2382090000, 0.3462670000, 0.6530630000, 1.0745100000, 1.5031300000", \
                        "0.2169000000, 0.2244200000, 0.2433920000, 0.2900220000, 0.4024740000, 0.6855190000, 1.0867300000, 1.5046700000", \
                        "0.2606890000, 0.2689000000, 0.2895670000, 0.3397550000, 0.4569910000, 0.7347110000, 1.1155100000, 1.5200700000");
                }
                fall_transition ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0177377000, 0.0184323000, 0.0209529000, 0.0269636000, 0.0424175000, 0.0829409000, 0.1362220000, 0.1897270000", \
                        "0.0176610000, 0.0183273000, 0.0205709000, 0.0264092000, 0.0421788000, 0.0828872000, 0.1362280000, 0.1897260000", \
                        "0.0219080000, 0.0225470000, 0.0243267000, 0.0291537000, 0.0429065000, 0.0827900000, 0.1361860000, 0.1897200000", \
                        "0.0283590000, 0.0290337000, 0.0312203000, 0.0360032000, 0.0477857000, 0.0838905000, 0.1361590000, 0.1897170000", \
                        "0.0336580000, 0.0347646000, 0.0370673000, 0.0426673000, 0.0549656000, 0.0878299000, 0.1370190000, 0.1896960000", \
                        "0.0447842000, 0.0461414000, 0.0490819000, 0.0562040000, 0.0714831000, 0.1029650000, 0.1460020000, 0.1937860000", \
                        "0.0548580000, 0.0562524000, 0.0599132000, 0.0681800000, 0.0859500000, 0.1212820000, 0.1607060000, 0.2043240000", \
                        "0.0751105000, 0.0770897000, 0.0818372000, 0.0926744000, 0.1153320000, 0.1589380000, 0.2029970000, 0.2415740000", \
                        "0.0932514000, 0.0955811000, 0.1013530000, 0.1144040000, 0.1413200000, 0.1921180000, 0.2424110000, 0.2849360000", \
                        "0.1301660000, 0.1333920000, 0.1411390000, 0.1586390000, 0.1940110000, 0.2590520000, 0.3217450000, 0.3737010000", \
                        "0.1631400000, 0.1670870000, 0.1766180000, 0.1979620000, 0.2407110000, 0.3180570000, 0.3914900000, 0.4516230000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0837574000, 0.0894069000, 0.1039120000, 0.1407850000, 0.1878330000, 0.2344410000, 0.3547730000, 0.4746790000, 0.7856470000, 1.0963600000", \
                        "0.0852374000, 0.0908848000, 0.1054750000, 0.1427470000, 0.1903030000, 0.2373140000, 0.3583100000, 0.4785860000, 0.7900200000, 1.1009500000", \
                        "0.0945645000, 0.1000750000, 0.1143940000, 0.1513650000, 0.1989200000, 0.2460850000, 0.3676010000, 0.4883130000, 0.8004480000, 1.1117500000", \
                        "0.1076940000, 0.1130640000, 0.1271110000, 0.1636960000, 0.2109740000, 0.2580140000, 0.3795000000, 0.5003450000, 0.8128710000, 1.1244600000", \
                        "0.1218080000, 0.1269890000, 0.1407070000, 0.1769190000, 0.2239540000, 0.2708320000, 0.3921200000, 0.5129300000, 0.8255870000, 1.1373400000", \
                        "0.1552540000, 0.1607600000, 0.1741100000, 0.2087820000, 0.2552770000, 0.3018350000, 0.4226050000, 0.5431560000, 0.8556730000, 1.1675300000", \
                        "0.1835740000, 0.1899840000, 0.2057420000, 0.2421150000, 0.2875070000, 0.3337640000, 0.4540630000, 0.5743220000, 0.8864830000, 1.1982600000", \
                        "0.2376940000, 0.2458380000, 0.2658170000, 0.3118070000, 0.3633110000, 0.4091000000, 0.5282120000, 0.6478340000, 0.9590440000, 1.2703700000", \
                        "0.2831840000, 0.2927130000, 0.3161010000, 0.3699250000, 0.4299650000, 0.4828960000, 0.6035540000, 0.7225660000, 1.0328200000, 1.3436000000", \
                        "0.3723750000, 0.3842640000, 0.4135740000, 0.4814720000, 0.5574470000, 0.6242910000, 0.7720680000, 0.8974780000, 1.2052800000, 1.5147300000", \
                        "0.4507190000, 0.4643000000, 0.4979010000, 0.5763180000, 0.6647190000, 0.7427620000, 0.9152600000, 1.0608900000, 1.3797500000, 1.6878400000");
                }
                cell_fall ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0172326000, 0.0179460000, 0.0197281000, 0.0243427000, 0.0301940000, 0.0360000000, 0.0510116000, 0.0659713000, 0.1047780000, 0.1435520000", \
                        "0.0220567000, 0.0227868000, 0.0246829000, 0.0293575000, 0.0352523000, 0.0410798000, 0.0561250000, 0.0711023000, 0.1099270000, 0.1487080000", \
                        "0.0306340000, 0.0317345000, 0.0344026000, 0.0403135000, 0.0467472000, 0.0526161000, 0.0676847000, 0.0826764000, 0.1215170000, 0.1603120000", \
                        "0.0366738000, 0.0381358000, 0.0416290000, 0.0494731000, 0.0578674000, 0.0651276000, 0.0809741000, 0.0959513000, 0.1347850000, 0.1735740000", \
                        "0.0407882000, 0.0425108000, 0.0467462000, 0.0561737000, 0.0663006000, 0.0749904000, 0.0936927000, 0.1092640000, 0.1480530000, 0.1868210000", \
                        "0.0462734000, 0.0486293000, 0.0542529000, 0.0667778000, 0.0802438000, 0.0917329000, 0.1163290000, 0.1365120000, 0.1787470000, 0.2174230000", \
                        "0.0487434000, 0.0515681000, 0.0583683000, 0.0735460000, 0.0898258000, 0.1037120000, 0.1333190000, 0.1575060000, 0.2076370000, 0.2481580000", \
                        "0.0484744000, 0.0522094000, 0.0612675000, 0.0814970000, 0.1032220000, 0.1217120000, 0.1610420000, 0.1930030000, 0.2587660000, 0.3112330000", \
                        "0.0435234000, 0.0480532000, 0.0590102000, 0.0834629000, 0.1097310000, 0.1320980000, 0.1796420000, 0.2181820000, 0.2971990000, 0.3599640000", \
                        "0.0228375000, 0.0288806000, 0.0434904000, 0.0760966000, 0.1110800000, 0.1408800000, 0.2041750000, 0.2554360000, 0.3601230000, 0.4428160000", \
                        "-0.0052556500, 0.0020663300, 0.0197451000, 0.0592072000, 0.1015440000, 0.1375960000, 0.2141270000, 0.2760780000, 0.4024400000, 0.5020040000");
                }
                rise_transition ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1107570000, 0.1182820000, 0.1376880000, 0.1874710000, 0.2515130000, 0.3152960000, 0.4806070000, 0.6457280000, 1.0744800000, 1.5031300000", \
                        "0.1101260000, 0.1177560000, 0.1373260000, 0.1873500000, 0.2514830000, 0.3152890000, 0.4806090000, 0.6457290000, 1.0744800000, 1.5031300000", \
                        "0.1086790000, 0.1164760000, 0.1363950000, 0.1869640000, 0.2513750000, 0.3152620000, 0.4806050000, 0.6457300000, 1.0744800000, 1.5031300000", \
                        "0.1072450000, 0.1147480000, 0.1346570000, 0.1861680000, 0.2511500000, 0.3151850000, 0.4806040000, 0.6457300000, 1.0744800000, 1.5031300000", \
                        "0.1092910000, 0.1163570000, 0.1349390000, 0.1847240000, 0.2506380000, 0.3150400000, 0.4806010000, 0.6457260000, 1.0744800000, 1.5031300000", \
                        "0.1198470000, 0.1261120000, 0.1427150000, 0.1879270000, 0.2496100000, 0.3135610000, 0.4805350000, 0.6457260000, 1.0744800000, 1.5031300000", \
                        "0.1343060000, 0.1400110000, 0.1553040000, 0.1970040000, 0.2546970000, 0.3151360000, 0.4800200000, 0.6457060000, 1.0744800000, 1.5031300000", \
                        "0.1600710000, 0.1676620000, 0.1866520000, 0.2280810000, 0.2792270000, 0.3333080000, 0.4843890000, 0.6449500000, 1.0744800000, 1.5031300000", \
                        "0.1824850000, 0.1906710000, 0.2109700000, 0.2591050000, 0.3121830000, 0.3622540000, 0.5022780000, 0.6535110000, 1.0743400000, 1.5031300000", \
                        "0.2278470000, 0.2375670000, 0.2615820000, 0.3174010000, 0.3808560000, 0.4381640000, 0.5689170000, 0.7035060000, 1.0884600000, 1.5032600000", \
                        "0.2659480000, 0.2770720000, 0.3045100000, 0.3680030000, 0.4394380000, 0.5029760000, 0.6477800000, 0.7754800000, 1.1321400000, 1.5231200000");
                }
                fall_transition ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0117614000, 0.0124811000, 0.0148465000, 0.0205176000, 0.0282648000, 0.0360691000, 0.0564508000, 0.0767827000, 0.1295900000, 0.1824920000", \
                        "0.0125712000, 0.0132841000, 0.0151837000, 0.0206948000, 0.0283632000, 0.0361299000, 0.0564079000, 0.0767756000, 0.1296000000, 0.1824940000", \
                        "0.0181345000, 0.0188915000, 0.0204286000, 0.0247596000, 0.0311042000, 0.0378572000, 0.0567829000, 0.0767776000, 0.1296060000, 0.1824840000", \
                        "0.0238738000, 0.0246838000, 0.0269577000, 0.0321927000, 0.0381896000, 0.0438265000, 0.0604404000, 0.0785644000, 0.1295960000, 0.1824900000", \
                        "0.0291343000, 0.0302061000, 0.0328437000, 0.0388026000, 0.0456892000, 0.0518212000, 0.0666512000, 0.0831939000, 0.1309140000, 0.1824980000", \
                        "0.0400938000, 0.0414908000, 0.0447243000, 0.0522811000, 0.0606927000, 0.0681175000, 0.0848868000, 0.0995164000, 0.1408390000, 0.1873760000", \
                        "0.0500261000, 0.0516348000, 0.0554846000, 0.0642651000, 0.0740462000, 0.0826362000, 0.1017390000, 0.1181660000, 0.1564120000, 0.1985990000", \
                        "0.0705096000, 0.0726104000, 0.0776391000, 0.0889983000, 0.1013790000, 0.1121470000, 0.1358800000, 0.1559670000, 0.1996050000, 0.2372030000", \
                        "0.0889832000, 0.0914830000, 0.0975091000, 0.1110240000, 0.1256850000, 0.1383710000, 0.1660280000, 0.1892480000, 0.2391920000, 0.2811360000", \
                        "0.1271760000, 0.1304950000, 0.1384900000, 0.1562600000, 0.1753460000, 0.1917420000, 0.2271360000, 0.2565160000, 0.3187980000, 0.3702330000", \
                        "0.1618250000, 0.1658410000, 0.1755040000, 0.1968930000, 0.2197860000, 0.2393360000, 0.2813170000, 0.3159480000, 0.3887850000, 0.4483840000");
                }
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
