/* sky130_fd_sc_hd__nor3_4 at eol_idle, written by `jeage liberty nor3_4 --corner eol_idle` */
library ("jeage_sky130_fd_sc_hd__tt_025C_1v80_eol_idle") {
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
        cell_leakage_power : 0.0071079167;
        leakage_power () {
            value : 0.0024883380;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0132425640;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0005044482;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0132349320;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0004204566;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0132363540;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0005012550;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0132349860;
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
            capacitance : 0.0093069167;
            rise_capacitance : 0.0092532222;
            fall_capacitance : 0.0093606111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0100286944;
            rise_capacitance : 0.0099872778;
            fall_capacitance : 0.0100701111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0092172500;
            rise_capacitance : 0.0092284444;
            fall_capacitance : 0.0092060556;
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
                    values("0.0564109124, 0.0577744303, 0.0612802775, 0.0702392116, 0.0931726157, 0.1523219071, 0.3056811933", \
                        "0.0556205324, 0.0569872903, 0.0605143774, 0.0695651115, 0.0926864356, 0.1520267070, 0.3055029933", \
                        "0.0551309322, 0.0564764501, 0.0599596173, 0.0689601314, 0.0921269955, 0.1516631069, 0.3053355932", \
                        "0.0548355520, 0.0561637899, 0.0596068170, 0.0685212911, 0.0915733152, 0.1511321066, 0.3050115929", \
                        "0.0546148713, 0.0559321292, 0.0593495963, 0.0682064705, 0.0911413145, 0.1505471060, 0.3044499922", \
                        "0.0545020098, 0.0558106277, 0.0592084748, 0.0680219689, 0.0908741930, 0.1501331044, 0.3038667907", \
                        "0.0546418662, 0.0559378841, 0.0593071113, 0.0680655254, 0.0908275695, 0.1499495009, 0.3034869872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0092907347, 0.0080131667, 0.0046744961, -0.0040182693, -0.0265787837, -0.0853538785, -0.2383072785", \
                        "0.0087364607, 0.0074620787, 0.0041473481, -0.0045155733, -0.0270753318, -0.0858226525, -0.2387603925", \
                        "0.0081960107, 0.0069182987, 0.0035969620, -0.0050565273, -0.0276049998, -0.0863303965, -0.2392528545", \
                        "0.0074270326, 0.0061657006, 0.0028683220, -0.0057150933, -0.0281581578, -0.0867911786, -0.2396484406", \
                        "0.0066959085, 0.0054356385, 0.0021456939, -0.0064160494, -0.0287732359, -0.0872570547, -0.2399773727", \
                        "0.0067646863, 0.0054758143, 0.0021315636, -0.0065393677, -0.0290368642, -0.0875711190, -0.2402222090", \
                        "0.0092176177, 0.0078832597, 0.0044245470, -0.0045097243, -0.0275139028, -0.0867189636, -0.2398611296");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0479663924, 0.0493624903, 0.0529392575, 0.0620225716, 0.0850997957, 0.1443551071, 0.2977683933", \
                        "0.0471142724, 0.0485004703, 0.0520766974, 0.0612343515, 0.0845318956, 0.1440509070, 0.2976369933", \
                        "0.0465236922, 0.0478798301, 0.0513898173, 0.0604499114, 0.0837461955, 0.1434893069, 0.2973489932", \
                        "0.0461334520, 0.0474683499, 0.0509279370, 0.0598778711, 0.0830009952, 0.1427045066, 0.2968071929", \
                        "0.0458756913, 0.0471963692, 0.0506258963, 0.0595065305, 0.0824863745, 0.1419719060, 0.2960367922", \
                        "0.0457415898, 0.0470548877, 0.0504620948, 0.0592941289, 0.0821764130, 0.1414841044, 0.2953023907", \
                        "0.0463561062, 0.0476332241, 0.0509635713, 0.0596607854, 0.0823529895, 0.1414175009, 0.2949297872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0026498685, 0.0013678364, -0.0019913722, -0.0106819235, -0.0333061761, -0.0921980550, -0.2453472954", \
                        "0.0022200465, 0.0009691724, -0.0023072002, -0.0109416816, -0.0334720821, -0.0923067210, -0.2454179814", \
                        "0.0016934384, 0.0004493504, -0.0028056022, -0.0113591376, -0.0337842741, -0.0924835171, -0.2455233894", \
                        "0.0006266864, -0.0005878403, -0.0037786121, -0.0121979736, -0.0343904242, -0.0928315831, -0.2456897815", \
                        "-0.0003664512, -0.0016130754, -0.0048333006, -0.0132366476, -0.0353022809, -0.0934626632, -0.2460166436", \
                        "-0.0003084753, -0.0015947391, -0.0049256373, -0.0135516893, -0.0359075384, -0.0941403690, -0.2464823759", \
                        "0.0023631812, 0.0010171952, -0.0024672935, -0.0114486168, -0.0344986053, -0.0936404683, -0.2465166847");
                }
                related_pin : "B";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0379227524, 0.0393310903, 0.0429335975, 0.0520552516, 0.0751697357, 0.1344497071, 0.2878791933", \
                        "0.0369543524, 0.0383515303, 0.0419533174, 0.0511547115, 0.0745143556, 0.1340897070, 0.2877117933", \
                        "0.0363248922, 0.0376875101, 0.0412136973, 0.0503088914, 0.0736652955, 0.1334813069, 0.2874039932", \
                        "0.0360125920, 0.0373429899, 0.0407955570, 0.0497435111, 0.0728873352, 0.1326443066, 0.2868189929", \
                        "0.0362012313, 0.0374983292, 0.0408749363, 0.0496617905, 0.0725363345, 0.1319603060, 0.2860287922", \
                        "0.0373679898, 0.0386287277, 0.0419174948, 0.0505180489, 0.0730453730, 0.1319657044, 0.2855103907", \
                        "0.0409226262, 0.0421187441, 0.0452613513, 0.0535713854, 0.0755862495, 0.1337027009, 0.2862393872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("-0.0044474263, -0.0056300089, -0.0087911648, -0.0173240396, -0.0398083330, -0.0986600413, -0.2518706319", \
                        "-0.0048987406, -0.0060798652, -0.0091788671, -0.0174649799, -0.0397621453, -0.0984456616, -0.2515673322", \
                        "-0.0055427453, -0.0067079398, -0.0097726698, -0.0179344745, -0.0399169460, -0.0983375542, -0.2513150269", \
                        "-0.0063309848, -0.0075081494, -0.0105962433, -0.0187176201, -0.0404619155, -0.0985483358, -0.2512651684", \
                        "-0.0068723384, -0.0081080389, -0.0113011448, -0.0195998936, -0.0413922311, -0.0991931533, -0.2515405899", \
                        "-0.0062048165, -0.0075154870, -0.0109000049, -0.0196012697, -0.0419572412, -0.1000061134, -0.2521009021", \
                        "-0.0025749120, -0.0039952818, -0.0076417357, -0.0169061125, -0.0402837999, -0.0995838162, -0.2523416348");
                }
                related_pin : "C";
            }
            timing () {
                cell_rise ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1269070000, 0.1323060000, 0.1461300000, 0.1813550000, 0.2712180000, 0.5025710000, 0.8023890000, 1.1020400000", \
                        "0.1309210000, 0.1363260000, 0.1502500000, 0.1858060000, 0.2763550000, 0.5084180000, 0.8085420000, 1.1083300000", \
                        "0.1438840000, 0.1492120000, 0.1629600000, 0.1983260000, 0.2890420000, 0.5218240000, 0.8224310000, 1.1224700000", \
                        "0.1591650000, 0.1644510000, 0.1781090000, 0.2132680000, 0.3037550000, 0.5366960000, 0.8376040000, 1.1378500000", \
                        "0.1737570000, 0.1790230000, 0.1926350000, 0.2276770000, 0.3179580000, 0.5508220000, 0.8518680000, 1.1522400000", \
                        "0.2053890000, 0.2106580000, 0.2242460000, 0.2591600000, 0.3491410000, 0.5816760000, 0.8827540000, 1.1832700000", \
                        "0.2343010000, 0.2398640000, 0.2538710000, 0.2889730000, 0.3788100000, 0.6110830000, 0.9120550000, 1.2125800000", \
                        "0.2904030000, 0.2966650000, 0.3124880000, 0.3514770000, 0.4442310000, 0.6762050000, 0.9769340000, 1.2773700000", \
                        "0.3396370000, 0.3465380000, 0.3638680000, 0.4060820000, 0.5055500000, 0.7396020000, 1.0402200000, 1.3405700000", \
                        "0.4368170000, 0.4453330000, 0.4664460000, 0.5165300000, 0.6300150000, 0.8827660000, 1.1841300000, 1.4844600000", \
                        "0.5188810000, 0.5291210000, 0.5543160000, 0.6129150000, 0.7408890000, 1.0148000000, 1.3270200000, 1.6275800000");
                }
                cell_fall ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0175406000, 0.0184109000, 0.0206057000, 0.0262255000, 0.0398913000, 0.0728036000, 0.1136530000, 0.1537790000", \
                        "0.0230608000, 0.0239116000, 0.0260068000, 0.0314218000, 0.0448789000, 0.0776495000, 0.1184670000, 0.1585860000", \
                        "0.0343452000, 0.0353606000, 0.0379748000, 0.0437593000, 0.0566036000, 0.0889751000, 0.1297100000, 0.1698110000", \
                        "0.0434649000, 0.0448113000, 0.0479765000, 0.0552834000, 0.0703128000, 0.1022210000, 0.1428070000, 0.1828760000", \
                        "0.0504731000, 0.0519469000, 0.0557445000, 0.0642493000, 0.0818960000, 0.1156370000, 0.1559960000, 0.1960120000", \
                        "0.0618740000, 0.0638976000, 0.0686752000, 0.0795976000, 0.1022760000, 0.1448770000, 0.1866780000, 0.2264750000", \
                        "0.0696064000, 0.0719629000, 0.0776104000, 0.0905386000, 0.1175100000, 0.1680580000, 0.2167140000, 0.2571570000", \
                        "0.0797522000, 0.0827260000, 0.0900258000, 0.1068400000, 0.1419940000, 0.2079910000, 0.2711710000, 0.3224590000", \
                        "0.0836132000, 0.0871459000, 0.0958539000, 0.1159120000, 0.1579620000, 0.2370190000, 0.3125220000, 0.3736010000", \
                        "0.0797406000, 0.0843469000, 0.0957139000, 0.1220180000, 0.1774150000, 0.2817730000, 0.3811670000, 0.4612290000", \
                        "0.0655249000, 0.0710387000, 0.0846243000, 0.1161920000, 0.1828640000, 0.3086310000, 0.4282880000, 0.5244480000");
                }
                rise_transition ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0864352000, 0.0932993000, 0.1111140000, 0.1573880000, 0.2772410000, 0.5876880000, 0.9905350000, 1.3932600000", \
                        "0.0865055000, 0.0933416000, 0.1111340000, 0.1573830000, 0.2772400000, 0.5876880000, 0.9905350000, 1.3932600000", \
                        "0.0865537000, 0.0934091000, 0.1112030000, 0.1574140000, 0.2772320000, 0.5876890000, 0.9905360000, 1.3932600000", \
                        "0.0866052000, 0.0934128000, 0.1112260000, 0.1574140000, 0.2772280000, 0.5876900000, 0.9905350000, 1.3932600000", \
                        "0.0867079000, 0.0935150000, 0.1112670000, 0.1574230000, 0.2772330000, 0.5876890000, 0.9905340000, 1.3932600000", \
                        "0.0880320000, 0.0946582000, 0.1120510000, 0.1576940000, 0.2772470000, 0.5876890000, 0.9905350000, 1.3932600000", \
                        "0.0926778000, 0.0990674000, 0.1158240000, 0.1599510000, 0.2774690000, 0.5876820000, 0.9905340000, 1.3932600000", \
                        "0.1057120000, 0.1123120000, 0.1293340000, 0.1712900000, 0.2839190000, 0.5877920000, 0.9905340000, 1.3932600000", \
                        "0.1176380000, 0.1244530000, 0.1419030000, 0.1860920000, 0.2955530000, 0.5918940000, 0.9905450000, 1.3932600000", \
                        "0.1474400000, 0.1546230000, 0.1729980000, 0.2190750000, 0.3321260000, 0.6147300000, 0.9993500000, 1.3945900000", \
                        "0.1791230000, 0.1867150000, 0.2060630000, 0.2539080000, 0.3694700000, 0.6497060000, 1.0210500000, 1.4067800000");
                }
                fall_transition ("del_1_11_8") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0163185000, 0.0175963000, 0.0203860000, 0.0274475000, 0.0450443000, 0.0881500000, 0.1433840000, 0.1985770000", \
                        "0.0165886000, 0.0179219000, 0.0202157000, 0.0269076000, 0.0446265000, 0.0879624000, 0.1432510000, 0.1985120000", \
                        "0.0221175000, 0.0228131000, 0.0248369000, 0.0300564000, 0.0452290000, 0.0874890000, 0.1431000000, 0.1984370000", \
                        "0.0285553000, 0.0295384000, 0.0318261000, 0.0371351000, 0.0500378000, 0.0883779000, 0.1428580000, 0.1983410000", \
                        "0.0339043000, 0.0349771000, 0.0376777000, 0.0438863000, 0.0570874000, 0.0920490000, 0.1434520000, 0.1982000000", \
                        "0.0447373000, 0.0462710000, 0.0495011000, 0.0571593000, 0.0732032000, 0.1065070000, 0.1518610000, 0.2017790000", \
                        "0.0544531000, 0.0559969000, 0.0599964000, 0.0688471000, 0.0874094000, 0.1241550000, 0.1660090000, 0.2118560000", \
                        "0.0737565000, 0.0758809000, 0.0810133000, 0.0925472000, 0.1160350000, 0.1610150000, 0.2068790000, 0.2478270000", \
                        "0.0908417000, 0.0934370000, 0.0996651000, 0.1134680000, 0.1413980000, 0.1935560000, 0.2455150000, 0.2899670000", \
                        "0.1256770000, 0.1291490000, 0.1374910000, 0.1560040000, 0.1927590000, 0.2594450000, 0.3237000000, 0.3772650000", \
                        "0.1565740000, 0.1608490000, 0.1710890000, 0.1937130000, 0.2382670000, 0.3176850000, 0.3927080000, 0.4543200000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1120080000, 0.1175260000, 0.1316230000, 0.1673220000, 0.2577430000, 0.3738410000, 0.4895110000, 0.7894850000, 1.0892000000", \
                        "0.1144670000, 0.1199450000, 0.1340410000, 0.1700010000, 0.2612240000, 0.3779450000, 0.4939690000, 0.7943880000, 1.0943100000", \
                        "0.1257420000, 0.1311060000, 0.1449610000, 0.1805490000, 0.2717550000, 0.3889090000, 0.5053270000, 0.8064030000, 1.1066800000", \
                        "0.1401380000, 0.1454530000, 0.1591860000, 0.1945040000, 0.2853300000, 0.4024200000, 0.5189450000, 0.8203750000, 1.1209200000", \
                        "0.1543130000, 0.1596060000, 0.1732800000, 0.2084550000, 0.2990000000, 0.4159190000, 0.5324100000, 0.8339600000, 1.1346600000", \
                        "0.1859390000, 0.1913410000, 0.2051110000, 0.2402040000, 0.3304010000, 0.4470030000, 0.5633220000, 0.8648050000, 1.1656300000", \
                        "0.2135450000, 0.2197830000, 0.2354640000, 0.2716710000, 0.3618280000, 0.4782690000, 0.5944570000, 0.8957680000, 1.1965800000", \
                        "0.2689980000, 0.2763210000, 0.2944610000, 0.3375250000, 0.4342340000, 0.5507000000, 0.6667950000, 0.9678590000, 1.2685400000", \
                        "0.3170730000, 0.3256950000, 0.3467940000, 0.3956350000, 0.5029140000, 0.6231600000, 0.7393620000, 1.0404300000, 1.3410400000", \
                        "0.4092610000, 0.4206910000, 0.4484710000, 0.5114250000, 0.6420760000, 0.7815550000, 0.9061160000, 1.2081100000, 1.5088800000", \
                        "0.4875530000, 0.5012950000, 0.5347010000, 0.6101790000, 0.7643030000, 0.9228420000, 1.0604400000, 1.3756000000, 1.6768900000");
                }
                cell_fall ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0188853000, 0.0197026000, 0.0217989000, 0.0268748000, 0.0392154000, 0.0546222000, 0.0697879000, 0.1088250000, 0.1476750000", \
                        "0.0240667000, 0.0248421000, 0.0268492000, 0.0318664000, 0.0441829000, 0.0595945000, 0.0747654000, 0.1138090000, 0.1526600000", \
                        "0.0344724000, 0.0354397000, 0.0379610000, 0.0435064000, 0.0556542000, 0.0710218000, 0.0861920000, 0.1252430000, 0.1640990000", \
                        "0.0423251000, 0.0436742000, 0.0467828000, 0.0540026000, 0.0687450000, 0.0842823000, 0.0994058000, 0.1384330000, 0.1772820000", \
                        "0.0479992000, 0.0495829000, 0.0533155000, 0.0618818000, 0.0794817000, 0.0973974000, 0.1127050000, 0.1516630000, 0.1904910000", \
                        "0.0566323000, 0.0587275000, 0.0636641000, 0.0748804000, 0.0979997000, 0.1214050000, 0.1408980000, 0.1823270000, 0.2210570000", \
                        "0.0618007000, 0.0641905000, 0.0701241000, 0.0836681000, 0.1114930000, 0.1395740000, 0.1628840000, 0.2117670000, 0.2517870000", \
                        "0.0665732000, 0.0697966000, 0.0776303000, 0.0955420000, 0.1324490000, 0.1696290000, 0.2003270000, 0.2643340000, 0.3158630000", \
                        "0.0658313000, 0.0696882000, 0.0791206000, 0.1007460000, 0.1453130000, 0.1901850000, 0.2271590000, 0.3039920000, 0.3655950000", \
                        "0.0526692000, 0.0577981000, 0.0703723000, 0.0991587000, 0.1585580000, 0.2183280000, 0.2675020000, 0.3692330000, 0.4503580000", \
                        "0.0303585000, 0.0365768000, 0.0517981000, 0.0866804000, 0.1586580000, 0.2310440000, 0.2905400000, 0.4133990000, 0.5110840000");
                }
                rise_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0863450000, 0.0932207000, 0.1110700000, 0.1573690000, 0.2772320000, 0.4325370000, 0.5876830000, 0.9905330000, 1.3932600000", \
                        "0.0863666000, 0.0932468000, 0.1111020000, 0.1573560000, 0.2772380000, 0.4325470000, 0.5876860000, 0.9905330000, 1.3932600000", \
                        "0.0864407000, 0.0932829000, 0.1111130000, 0.1573670000, 0.2772400000, 0.4325430000, 0.5876830000, 0.9905350000, 1.3932600000", \
                        "0.0865053000, 0.0933449000, 0.1111380000, 0.1573810000, 0.2772400000, 0.4325450000, 0.5876810000, 0.9905350000, 1.3932600000", \
                        "0.0868009000, 0.0936000000, 0.1112910000, 0.1574360000, 0.2772430000, 0.4325470000, 0.5876830000, 0.9905350000, 1.3932600000", \
                        "0.0919929000, 0.0982709000, 0.1147350000, 0.1585020000, 0.2773040000, 0.4325500000, 0.5876870000, 0.9905330000, 1.3932600000", \
                        "0.1005720000, 0.1064900000, 0.1221800000, 0.1642850000, 0.2780580000, 0.4325720000, 0.5876890000, 0.9905330000, 1.3932600000", \
                        "0.1212320000, 0.1278200000, 0.1445840000, 0.1838130000, 0.2899310000, 0.4363650000, 0.5879070000, 0.9905320000, 1.3932600000", \
                        "0.1408370000, 0.1476560000, 0.1649120000, 0.2073800000, 0.3083330000, 0.4479470000, 0.5943540000, 0.9905460000, 1.3932600000", \
                        "0.1861460000, 0.1937870000, 0.2128170000, 0.2584010000, 0.3645600000, 0.4922670000, 0.6267470000, 1.0015800000, 1.3941500000", \
                        "0.2284250000, 0.2368990000, 0.2579400000, 0.3076510000, 0.4195320000, 0.5509820000, 0.6765470000, 1.0300500000, 1.4085300000");
                }
                fall_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0140921000, 0.0151779000, 0.0171951000, 0.0233180000, 0.0385481000, 0.0584557000, 0.0785456000, 0.1309160000, 0.1833660000", \
                        "0.0140890000, 0.0149513000, 0.0170361000, 0.0230451000, 0.0384693000, 0.0584653000, 0.0785114000, 0.1309200000, 0.1833520000", \
                        "0.0188225000, 0.0194885000, 0.0211432000, 0.0259121000, 0.0393819000, 0.0583696000, 0.0785038000, 0.1309060000, 0.1833720000", \
                        "0.0244664000, 0.0251604000, 0.0275625000, 0.0327918000, 0.0445221000, 0.0614198000, 0.0797771000, 0.1309010000, 0.1833610000", \
                        "0.0292306000, 0.0304636000, 0.0331098000, 0.0391522000, 0.0518963000, 0.0671292000, 0.0838458000, 0.1318710000, 0.1833480000", \
                        "0.0396116000, 0.0409328000, 0.0444159000, 0.0520403000, 0.0680109000, 0.0847118000, 0.0993933000, 0.1411410000, 0.1877110000", \
                        "0.0487852000, 0.0504715000, 0.0544485000, 0.0636017000, 0.0822101000, 0.1013910000, 0.1178160000, 0.1561040000, 0.1984820000", \
                        "0.0676602000, 0.0699217000, 0.0752675000, 0.0871373000, 0.1109960000, 0.1350830000, 0.1552920000, 0.1989030000, 0.2363450000", \
                        "0.0845585000, 0.0872462000, 0.0937420000, 0.1080980000, 0.1365240000, 0.1647780000, 0.1882700000, 0.2383450000, 0.2801470000", \
                        "0.1190370000, 0.1227530000, 0.1315840000, 0.1508760000, 0.1884070000, 0.2249370000, 0.2548890000, 0.3176630000, 0.3691480000", \
                        "0.1498520000, 0.1544050000, 0.1652910000, 0.1889790000, 0.2344850000, 0.2782190000, 0.3137120000, 0.3874090000, 0.4472090000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0691123000, 0.0746255000, 0.0887673000, 0.1067990000, 0.1245800000, 0.1701060000, 0.2151410000, 0.3313070000, 0.4470110000, 0.7470250000, 1.0467600000", \
                        "0.0709181000, 0.0763637000, 0.0904785000, 0.1086210000, 0.1265700000, 0.1725950000, 0.2180480000, 0.3349160000, 0.4510160000, 0.7515300000, 1.0514900000", \
                        "0.0811718000, 0.0864248000, 0.1001620000, 0.1180090000, 0.1357960000, 0.1816900000, 0.2272330000, 0.3445650000, 0.4610950000, 0.7623310000, 1.0626900000", \
                        "0.0952563000, 0.1003020000, 0.1136740000, 0.1312330000, 0.1488380000, 0.1944230000, 0.2397960000, 0.3570310000, 0.4736620000, 0.7752660000, 1.0759100000", \
                        "0.1104500000, 0.1151920000, 0.1280540000, 0.1452900000, 0.1627210000, 0.2080470000, 0.2532510000, 0.3702540000, 0.4868270000, 0.7885340000, 1.0893400000", \
                        "0.1435220000, 0.1492080000, 0.1630700000, 0.1793930000, 0.1960690000, 0.2407500000, 0.2856330000, 0.4021160000, 0.5184140000, 0.8199410000, 1.1208300000", \
                        "0.1711700000, 0.1778590000, 0.1940880000, 0.2133070000, 0.2309870000, 0.2743280000, 0.3188710000, 0.4348940000, 0.5509080000, 0.8520780000, 1.1528700000", \
                        "0.2246650000, 0.2332560000, 0.2540570000, 0.2785490000, 0.3009150000, 0.3523430000, 0.3973380000, 0.5119550000, 0.6273590000, 0.9276380000, 1.2280100000", \
                        "0.2702750000, 0.2803860000, 0.3048890000, 0.3337340000, 0.3600570000, 0.4203060000, 0.4727360000, 0.5901570000, 0.7049400000, 1.0043200000, 1.3041900000", \
                        "0.3609980000, 0.3737430000, 0.4047780000, 0.4414890000, 0.4750560000, 0.5519300000, 0.6185830000, 0.7640570000, 0.8863730000, 1.1832900000, 1.4819400000", \
                        "0.4416490000, 0.4563210000, 0.4921780000, 0.5348120000, 0.5739790000, 0.6640430000, 0.7423090000, 0.9128210000, 1.0552300000, 1.3642000000, 1.6615100000");
                }
                cell_fall ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0155013000, 0.0162561000, 0.0181135000, 0.0203566000, 0.0226600000, 0.0284653000, 0.0342220000, 0.0491144000, 0.0639663000, 0.1025030000, 0.1410150000", \
                        "0.0203419000, 0.0210954000, 0.0229673000, 0.0253282000, 0.0276309000, 0.0335017000, 0.0392938000, 0.0542261000, 0.0690971000, 0.1076540000, 0.1461780000", \
                        "0.0279117000, 0.0291105000, 0.0319621000, 0.0352727000, 0.0382889000, 0.0449500000, 0.0508002000, 0.0657703000, 0.0806637000, 0.1192530000, 0.1577880000", \
                        "0.0329746000, 0.0346121000, 0.0384053000, 0.0427919000, 0.0467222000, 0.0555307000, 0.0629965000, 0.0790684000, 0.0939473000, 0.1325220000, 0.1710530000", \
                        "0.0362580000, 0.0381781000, 0.0428009000, 0.0481201000, 0.0528761000, 0.0634853000, 0.0724590000, 0.0915723000, 0.1072700000, 0.1457960000, 0.1843090000", \
                        "0.0401642000, 0.0427569000, 0.0489531000, 0.0560335000, 0.0623892000, 0.0765216000, 0.0884456000, 0.1136220000, 0.1340850000, 0.1765210000, 0.2149440000", \
                        "0.0412400000, 0.0443739000, 0.0518811000, 0.0604841000, 0.0681926000, 0.0853136000, 0.0997183000, 0.1300670000, 0.1546200000, 0.2051570000, 0.2457250000", \
                        "0.0380964000, 0.0423006000, 0.0523332000, 0.0638855000, 0.0741876000, 0.0970875000, 0.1163280000, 0.1567280000, 0.1892410000, 0.2556340000, 0.3083430000", \
                        "0.0305024000, 0.0356219000, 0.0478020000, 0.0618175000, 0.0743306000, 0.1021160000, 0.1254510000, 0.1743570000, 0.2136150000, 0.2934840000, 0.3565810000", \
                        "0.0040141900, 0.0109077000, 0.0272924000, 0.0461200000, 0.0629021000, 0.1001580000, 0.1313940000, 0.1967680000, 0.2491150000, 0.3551430000, 0.4384050000", \
                        "-0.0295914000, -0.0212208000, -0.0012977500, 0.0215926000, 0.0420103000, 0.0872970000, 0.1252270000, 0.2045570000, 0.2680020000, 0.3962120000, 0.4965910000");
                }
                rise_transition ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0846431000, 0.0917561000, 0.1101380000, 0.1336740000, 0.1570320000, 0.2172780000, 0.2772160000, 0.4325470000, 0.5876890000, 0.9905360000, 1.3932600000", \
                        "0.0838967000, 0.0911321000, 0.1096870000, 0.1334200000, 0.1569040000, 0.2172290000, 0.2772070000, 0.4325380000, 0.5876860000, 0.9905350000, 1.3932600000", \
                        "0.0822609000, 0.0896405000, 0.1086020000, 0.1327020000, 0.1564570000, 0.2171200000, 0.2771810000, 0.4325360000, 0.5876860000, 0.9905360000, 1.3932600000", \
                        "0.0816965000, 0.0886236000, 0.1068810000, 0.1313580000, 0.1555560000, 0.2168690000, 0.2771070000, 0.4325430000, 0.5876830000, 0.9905350000, 1.3932600000", \
                        "0.0845619000, 0.0909987000, 0.1081030000, 0.1309580000, 0.1542580000, 0.2162840000, 0.2769380000, 0.4325390000, 0.5876860000, 0.9905340000, 1.3932600000", \
                        "0.0964705000, 0.1020890000, 0.1170830000, 0.1374310000, 0.1585070000, 0.2157780000, 0.2754280000, 0.4324730000, 0.5876840000, 0.9905330000, 1.3932600000", \
                        "0.1107800000, 0.1172190000, 0.1305070000, 0.1489590000, 0.1682670000, 0.2213900000, 0.2776120000, 0.4318950000, 0.5876590000, 0.9905340000, 1.3932600000", \
                        "0.1341840000, 0.1413560000, 0.1592490000, 0.1810360000, 0.2004590000, 0.2466880000, 0.2963410000, 0.4368290000, 0.5870840000, 0.9905310000, 1.3932600000", \
                        "0.1567070000, 0.1646440000, 0.1841320000, 0.2074770000, 0.2293020000, 0.2803070000, 0.3256380000, 0.4547810000, 0.5958210000, 0.9903880000, 1.3932600000", \
                        "0.2011050000, 0.2109260000, 0.2347410000, 0.2627260000, 0.2883650000, 0.3478330000, 0.4008330000, 0.5213450000, 0.6452170000, 1.0044300000, 1.3934800000", \
                        "0.2379430000, 0.2494200000, 0.2771970000, 0.3097710000, 0.3394290000, 0.4072320000, 0.4665280000, 0.5998100000, 0.7168930000, 1.0470200000, 1.4127900000");
                }
                fall_transition ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0093983200, 0.0105348000, 0.0126009000, 0.0156046000, 0.0185380000, 0.0261136000, 0.0337247000, 0.0536171000, 0.0735321000, 0.1253030000, 0.1771600000", \
                        "0.0106203000, 0.0111771000, 0.0134010000, 0.0159510000, 0.0185897000, 0.0260770000, 0.0336912000, 0.0536103000, 0.0735383000, 0.1253220000, 0.1771510000", \
                        "0.0164036000, 0.0170905000, 0.0190568000, 0.0210641000, 0.0232648000, 0.0292735000, 0.0356905000, 0.0540415000, 0.0735231000, 0.1253220000, 0.1771650000", \
                        "0.0218078000, 0.0227611000, 0.0250586000, 0.0279801000, 0.0305744000, 0.0365837000, 0.0420775000, 0.0579485000, 0.0755390000, 0.1253100000, 0.1771630000", \
                        "0.0268327000, 0.0279184000, 0.0306917000, 0.0339417000, 0.0369132000, 0.0438854000, 0.0499106000, 0.0644417000, 0.0803595000, 0.1267890000, 0.1771630000", \
                        "0.0372598000, 0.0387642000, 0.0422189000, 0.0463592000, 0.0500714000, 0.0586378000, 0.0661826000, 0.0828721000, 0.0971670000, 0.1370410000, 0.1822860000", \
                        "0.0467284000, 0.0484499000, 0.0526323000, 0.0574881000, 0.0618883000, 0.0718578000, 0.0805825000, 0.0996910000, 0.1158850000, 0.1529060000, 0.1937880000", \
                        "0.0663715000, 0.0686334000, 0.0741416000, 0.0804082000, 0.0861142000, 0.0988914000, 0.1098330000, 0.1336890000, 0.1536660000, 0.1966440000, 0.2330840000", \
                        "0.0840284000, 0.0868061000, 0.0933777000, 0.1009530000, 0.1077590000, 0.1229360000, 0.1358650000, 0.1637400000, 0.1869280000, 0.2363450000, 0.2774540000", \
                        "0.1205250000, 0.1242420000, 0.1330810000, 0.1431620000, 0.1521290000, 0.1720710000, 0.1889050000, 0.2247460000, 0.2542010000, 0.3161330000, 0.3669380000", \
                        "0.1535940000, 0.1581300000, 0.1688560000, 0.1810990000, 0.1919530000, 0.2159900000, 0.2361670000, 0.2788540000, 0.3136740000, 0.3862990000, 0.4453740000");
                }
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
