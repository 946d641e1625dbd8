/* sky130_fd_sc_hd__nand2_1 at eol_idle, written by `jeage liberty nand2_1 --corner eol_idle` */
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
    lu_table_template ("del_1_11_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("del_1_11_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        cell_leakage_power : 0.0017539931;
        leakage_power () {
            value : 0.0000211066;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0002081610;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0001656207;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0066210840;
            when : "A&B";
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
            capacitance : 0.0024420750;
            rise_capacitance : 0.0024399056;
            fall_capacitance : 0.0024442444;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023814806;
            rise_capacitance : 0.0023979500;
            fall_capacitance : 0.0023650111;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.1666360000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0084763434, 0.0099473304, 0.0136149635, 0.0229352699, 0.0471712491, 0.1107977747, 0.2782414776", \
                        "0.0081461694, 0.0096181104, 0.0133473035, 0.0227770499, 0.0470940291, 0.1107617747, 0.2782234776", \
                        "0.0079196574, 0.0093458423, 0.0130467035, 0.0225408899, 0.0469770291, 0.1107275747, 0.2782306776", \
                        "0.0078187313, 0.0091881623, 0.0127934435, 0.0222237298, 0.0467320491, 0.1106051747, 0.2781856776", \
                        "0.0078677813, 0.0091983323, 0.0127160434, 0.0220014298, 0.0464217290, 0.1103729746, 0.2780704775", \
                        "0.0082189431, 0.0095027661, 0.0129282633, 0.0220572297, 0.0462626089, 0.1100957745, 0.2778652774", \
                        "0.0093206688, 0.0105227178, 0.0138027030, 0.0227057694, 0.0465966886, 0.1100777742, 0.2776654771");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0006696682, -0.0019446756, -0.0053483630, -0.0144614876, -0.0385804288, -0.1021539146, -0.2695772084", \
                        "-0.0009177604, -0.0021301885, -0.0054809286, -0.0145355668, -0.0386183819, -0.1021753491, -0.2695919703", \
                        "-0.0011688272, -0.0023884139, -0.0056883948, -0.0146666652, -0.0386858985, -0.1022087286, -0.2696104873", \
                        "-0.0013730956, -0.0026222635, -0.0059446682, -0.0148727777, -0.0388039391, -0.1022636762, -0.2696345810", \
                        "-0.0014086546, -0.0027066582, -0.0061117568, -0.0151025138, -0.0389894163, -0.1023646000, -0.2696794676", \
                        "-0.0011371358, -0.0024929123, -0.0060103416, -0.0151610539, -0.0391601781, -0.1025099137, -0.2697567169", \
                        "-0.0000822444, -0.0015415605, -0.0052494334, -0.0146793743, -0.0389961113, -0.1025549818, -0.2698296837");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0111977095, 0.0125446585, 0.0160687237, 0.0252777900, 0.0494549093, 0.1130639750, 0.2805184781", \
                        "0.0109868575, 0.0123605365, 0.0159204037, 0.0251786100, 0.0493926293, 0.1130207750, 0.2804842781", \
                        "0.0108104575, 0.0121790245, 0.0157573237, 0.0250635900, 0.0493364693, 0.1130045750, 0.2804860781", \
                        "0.0106951855, 0.0120440065, 0.0155949636, 0.0248970900, 0.0492178493, 0.1129469749, 0.2804644781", \
                        "0.0107084154, 0.0120375984, 0.0155418636, 0.0247766699, 0.0490675492, 0.1128371749, 0.2804122780", \
                        "0.0109991333, 0.0122973203, 0.0157378835, 0.0248657698, 0.0490239891, 0.1127255748, 0.2803258779", \
                        "0.0119868471, 0.0132341661, 0.0165682233, 0.0255090896, 0.0494052289, 0.1128371746, 0.2802898777");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0006360250, -0.0019053492, -0.0053327012, -0.0144621968, -0.0385890148, -0.1021657568, -0.2695903250", \
                        "-0.0008495858, -0.0020926894, -0.0054555522, -0.0145285036, -0.0386226317, -0.1021845201, -0.2696030925", \
                        "-0.0010483172, -0.0022822899, -0.0056133103, -0.0146314567, -0.0386790081, -0.1022158476, -0.2696234617", \
                        "-0.0012329602, -0.0024801247, -0.0058256198, -0.0147976184, -0.0387719754, -0.1022585300, -0.2696417882", \
                        "-0.0013476904, -0.0026268714, -0.0060160472, -0.0150134192, -0.0389342233, -0.1023439562, -0.2696792624", \
                        "-0.0013075130, -0.0026206763, -0.0060697002, -0.0151505041, -0.0391191885, -0.1024817182, -0.2697495547", \
                        "-0.0007297296, -0.0021212512, -0.0057059559, -0.0149646699, -0.0391180314, -0.1025850341, -0.2698374528");
                }
                related_pin : "B";
            }
            timing () {
                cell_rise ("del_1_11_12") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009082750, 0.0013165500, 0.0023915700, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0308304000, 0.0344397000, 0.0379300000, 0.0468374000, 0.0555459000, 0.0781292000, 0.1004590000, 0.1589380000, 0.2172400000, 0.3705550000, 0.5237890000, 1.3305200000", \
                        "0.0360284000, 0.0395953000, 0.0430819000, 0.0520972000, 0.0609608000, 0.0838222000, 0.1063290000, 0.1650450000, 0.2234610000, 0.3769060000, 0.5301940000, 1.3370000000", \
                        "0.0498676000, 0.0532676000, 0.0566201000, 0.0655169000, 0.0743307000, 0.0972457000, 0.1199110000, 0.1789260000, 0.2375280000, 0.3912200000, 0.5446200000, 1.3516000000", \
                        "0.0652993000, 0.0693880000, 0.0731370000, 0.0818831000, 0.0905424000, 0.1133320000, 0.1359560000, 0.1950730000, 0.2537950000, 0.4076810000, 0.5611820000, 1.3683400000", \
                        "0.0784024000, 0.0832967000, 0.0877860000, 0.0982252000, 0.1071930000, 0.1297680000, 0.1523280000, 0.2114070000, 0.2701660000, 0.4241740000, 0.5777570000, 1.3850700000", \
                        "0.1041730000, 0.1106870000, 0.1166550000, 0.1304630000, 0.1423560000, 0.1683350000, 0.1907030000, 0.2495370000, 0.3082550000, 0.4623550000, 0.6160450000, 1.4236300000", \
                        "0.1262120000, 0.1341470000, 0.1414060000, 0.1581460000, 0.1725230000, 0.2037120000, 0.2292650000, 0.2880970000, 0.3466900000, 0.5007290000, 0.6544550000, 1.4622200000", \
                        "0.1695690000, 0.1802100000, 0.1899470000, 0.2124220000, 0.2316880000, 0.2733110000, 0.3071000000, 0.3773920000, 0.4360720000, 0.5897250000, 0.7433670000, 1.5512700000", \
                        "0.2071390000, 0.2199910000, 0.2317600000, 0.2590210000, 0.2824280000, 0.3329810000, 0.3739300000, 0.4585610000, 0.5254900000, 0.6792440000, 0.8326820000, 1.6404500000", \
                        "0.2829840000, 0.2997510000, 0.3152150000, 0.3512780000, 0.3824580000, 0.4501500000, 0.5050580000, 0.6180940000, 0.7066850000, 0.8865500000, 1.0395700000, 1.8464800000", \
                        "0.3509630000, 0.3707410000, 0.3890500000, 0.4319890000, 0.4693620000, 0.5510510000, 0.6176380000, 0.7548940000, 0.8622290000, 1.0786600000, 1.2472800000, 2.0530400000");
                }
                cell_fall ("del_1_11_12") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009082750, 0.0013165500, 0.0023915700, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0226429000, 0.0249146000, 0.0272178000, 0.0331394000, 0.0389939000, 0.0542871000, 0.0695050000, 0.1094690000, 0.1493840000, 0.2544280000, 0.3594490000, 0.9124500000", \
                        "0.0266326000, 0.0290465000, 0.0313373000, 0.0373750000, 0.0433097000, 0.0587116000, 0.0739869000, 0.1140210000, 0.1539670000, 0.2590450000, 0.3640800000, 0.9171000000", \
                        "0.0355074000, 0.0384853000, 0.0411662000, 0.0475109000, 0.0534911000, 0.0689943000, 0.0843468000, 0.1244970000, 0.1645010000, 0.2696460000, 0.3747090000, 0.9277730000", \
                        "0.0420461000, 0.0458630000, 0.0494148000, 0.0576380000, 0.0648846000, 0.0810701000, 0.0964315000, 0.1366280000, 0.1766670000, 0.2818620000, 0.3869480000, 0.9400480000", \
                        "0.0465987000, 0.0511418000, 0.0553459000, 0.0651555000, 0.0737124000, 0.0927228000, 0.1086750000, 0.1488420000, 0.1888860000, 0.2941010000, 0.3992000000, 0.9523250000", \
                        "0.0530221000, 0.0589718000, 0.0644368000, 0.0772320000, 0.0884091000, 0.1130420000, 0.1335200000, 0.1772910000, 0.2172550000, 0.3224170000, 0.4275100000, 0.9806420000", \
                        "0.0562136000, 0.0633274000, 0.0698766000, 0.0851987000, 0.0985360000, 0.1279020000, 0.1522330000, 0.2038490000, 0.2458770000, 0.3508760000, 0.4559160000, 1.0089900000", \
                        "0.0571686000, 0.0665259000, 0.0751537000, 0.0952874000, 0.1127860000, 0.1512010000, 0.1829230000, 0.2498410000, 0.3037140000, 0.4169760000, 0.5217460000, 1.0744700000", \
                        "0.0531404000, 0.0643535000, 0.0746869000, 0.0988091000, 0.1197810000, 0.1657870000, 0.2036970000, 0.2834670000, 0.3474250000, 0.4802250000, 0.5880350000, 1.1401300000", \
                        "0.0342803000, 0.0489064000, 0.0624125000, 0.0940034000, 0.1215120000, 0.1819180000, 0.2316790000, 0.3360890000, 0.4194380000, 0.5912880000, 0.7276640000, 1.2921700000", \
                        "0.0081569100, 0.0255218000, 0.0415789000, 0.0792064000, 0.1120280000, 0.1842550000, 0.2438330000, 0.3688250000, 0.4684460000, 0.6731550000, 0.8348560000, 1.4450800000");
                }
                rise_transition ("del_1_11_12") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009082750, 0.0013165500, 0.0023915700, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0253372000, 0.0298880000, 0.0344570000, 0.0463565000, 0.0582571000, 0.0896041000, 0.1209740000, 0.2035940000, 0.2862190000, 0.5037900000, 0.7213630000, 1.8671600000", \
                        "0.0254143000, 0.0298173000, 0.0344208000, 0.0463529000, 0.0582551000, 0.0896050000, 0.1209740000, 0.2035950000, 0.2862190000, 0.5037900000, 0.7213620000, 1.8671600000", \
                        "0.0272246000, 0.0310648000, 0.0350608000, 0.0462784000, 0.0582070000, 0.0895914000, 0.1209730000, 0.2035920000, 0.2862200000, 0.5037900000, 0.7213640000, 1.8671600000", \
                        "0.0333023000, 0.0364593000, 0.0398142000, 0.0494024000, 0.0598511000, 0.0896151000, 0.1209670000, 0.2035860000, 0.2862110000, 0.5037830000, 0.7213630000, 1.8671600000", \
                        "0.0408161000, 0.0437292000, 0.0465357000, 0.0547774000, 0.0641270000, 0.0915056000, 0.1212160000, 0.2035900000, 0.2862190000, 0.5037900000, 0.7213630000, 1.8671600000", \
                        "0.0547113000, 0.0587783000, 0.0625687000, 0.0714306000, 0.0791495000, 0.1018020000, 0.1278090000, 0.2042150000, 0.2862180000, 0.5037850000, 0.7213600000, 1.8671600000", \
                        "0.0673047000, 0.0720629000, 0.0764705000, 0.0867039000, 0.0958420000, 0.1166780000, 0.1395330000, 0.2095950000, 0.2871930000, 0.5037880000, 0.7213650000, 1.8671600000", \
                        "0.0921876000, 0.0985531000, 0.1044010000, 0.1177640000, 0.1292970000, 0.1549070000, 0.1767330000, 0.2346940000, 0.3027590000, 0.5048210000, 0.7213610000, 1.8671600000", \
                        "0.1133910000, 0.1212680000, 0.1283880000, 0.1447440000, 0.1586600000, 0.1889090000, 0.2140380000, 0.2698240000, 0.3298530000, 0.5159450000, 0.7225140000, 1.8671600000", \
                        "0.1543270000, 0.1651150000, 0.1749200000, 0.1973560000, 0.2163400000, 0.2567860000, 0.2894130000, 0.3580990000, 0.4147830000, 0.5704510000, 0.7534790000, 1.8671600000", \
                        "0.1892650000, 0.2022890000, 0.2142540000, 0.2418170000, 0.2652810000, 0.3151050000, 0.3548170000, 0.4365510000, 0.5021470000, 0.6482810000, 0.8112480000, 1.8673600000");
                }
                fall_transition ("del_1_11_12") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0009082750, 0.0013165500, 0.0023915700, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0176315000, 0.0204059000, 0.0233056000, 0.0309755000, 0.0386641000, 0.0589476000, 0.0792201000, 0.1325370000, 0.1858620000, 0.3263470000, 0.4668190000, 1.2065700000", \
                        "0.0173807000, 0.0204468000, 0.0234148000, 0.0310771000, 0.0387477000, 0.0589286000, 0.0791926000, 0.1325170000, 0.1858810000, 0.3263350000, 0.4668160000, 1.2065700000", \
                        "0.0227197000, 0.0248644000, 0.0271017000, 0.0334300000, 0.0401542000, 0.0590756000, 0.0792014000, 0.1325160000, 0.1858760000, 0.3263410000, 0.4668180000, 1.2065700000", \
                        "0.0291413000, 0.0318074000, 0.0344577000, 0.0404465000, 0.0461241000, 0.0627072000, 0.0808133000, 0.1325430000, 0.1858870000, 0.3263450000, 0.4668100000, 1.2065600000", \
                        "0.0347947000, 0.0377898000, 0.0407020000, 0.0476467000, 0.0539819000, 0.0689572000, 0.0854629000, 0.1337900000, 0.1858730000, 0.3263500000, 0.4668160000, 1.2065700000", \
                        "0.0464575000, 0.0503377000, 0.0537419000, 0.0621246000, 0.0695715000, 0.0868769000, 0.1018790000, 0.1437280000, 0.1907430000, 0.3263440000, 0.4668100000, 1.2065600000", \
                        "0.0570144000, 0.0614692000, 0.0655411000, 0.0751508000, 0.0836773000, 0.1030720000, 0.1199420000, 0.1593820000, 0.2020280000, 0.3290430000, 0.4668180000, 1.2065700000", \
                        "0.0781817000, 0.0839188000, 0.0892091000, 0.1015220000, 0.1122420000, 0.1361250000, 0.1564340000, 0.2016370000, 0.2407900000, 0.3512360000, 0.4762790000, 1.2065600000", \
                        "0.0967131000, 0.1036030000, 0.1099560000, 0.1246140000, 0.1372850000, 0.1652460000, 0.1886500000, 0.2398790000, 0.2833790000, 0.3864670000, 0.5005350000, 1.2065700000", \
                        "0.1339610000, 0.1430490000, 0.1513580000, 0.1706290000, 0.1872360000, 0.2234400000, 0.2532860000, 0.3170100000, 0.3696480000, 0.4850990000, 0.5863700000, 1.2208100000", \
                        "0.1668690000, 0.1777500000, 0.1877200000, 0.2108240000, 0.2307350000, 0.2740440000, 0.3095600000, 0.3844720000, 0.4453870000, 0.5762590000, 0.6866470000, 1.2688400000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0401813000, 0.0468942000, 0.0641902000, 0.0866180000, 0.1089000000, 0.1673280000, 0.2256250000, 0.3789560000, 0.5322020000, 1.3389700000", \
                        "0.0458416000, 0.0526499000, 0.0701088000, 0.0926670000, 0.1150280000, 0.1735640000, 0.2319130000, 0.3853040000, 0.5385750000, 1.3453800000", \
                        "0.0597152000, 0.0665420000, 0.0840230000, 0.1066780000, 0.1291230000, 0.1878110000, 0.2462490000, 0.3997540000, 0.5530760000, 1.3599600000", \
                        "0.0764307000, 0.0830747000, 0.1004940000, 0.1231100000, 0.1455650000, 0.2043190000, 0.2628150000, 0.4164090000, 0.5697790000, 1.3767400000", \
                        "0.0921175000, 0.0997426000, 0.1171920000, 0.1397430000, 0.1621700000, 0.2209190000, 0.2794360000, 0.4330890000, 0.5864960000, 1.3935300000", \
                        "0.1230470000, 0.1330050000, 0.1549350000, 0.1785030000, 0.2008180000, 0.2594460000, 0.3179420000, 0.4716280000, 0.6250810000, 1.4322300000", \
                        "0.1494980000, 0.1615720000, 0.1879810000, 0.2160460000, 0.2397620000, 0.2982210000, 0.3566420000, 0.5102800000, 0.6637380000, 1.4709500000", \
                        "0.2014750000, 0.2175820000, 0.2528570000, 0.2901160000, 0.3213670000, 0.3881060000, 0.4463360000, 0.5996980000, 0.7530750000, 1.5602800000", \
                        "0.2461850000, 0.2656830000, 0.3084650000, 0.3536550000, 0.3914500000, 0.4716530000, 0.5363030000, 0.6894570000, 0.8426710000, 1.6497000000", \
                        "0.3350030000, 0.3608060000, 0.4178510000, 0.4783600000, 0.5289700000, 0.6359050000, 0.7213330000, 0.8971490000, 1.0499100000, 1.8561600000", \
                        "0.4131320000, 0.4438890000, 0.5124390000, 0.5856020000, 0.6469970000, 0.7767690000, 0.8801880000, 1.0916000000, 1.2578100000, 2.0630000000");
                }
                cell_fall ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0269346000, 0.0314344000, 0.0431409000, 0.0583873000, 0.0735822000, 0.1135190000, 0.1534230000, 0.2584550000, 0.3634710000, 0.9164650000", \
                        "0.0311694000, 0.0357953000, 0.0476318000, 0.0629628000, 0.0782020000, 0.1181920000, 0.1581190000, 0.2631770000, 0.3682030000, 0.9212130000", \
                        "0.0393072000, 0.0444118000, 0.0565259000, 0.0719925000, 0.0873172000, 0.1274210000, 0.1674010000, 0.2725200000, 0.3775710000, 0.9306180000", \
                        "0.0462072000, 0.0522256000, 0.0660780000, 0.0821634000, 0.0975723000, 0.1378040000, 0.1778500000, 0.2830450000, 0.3881300000, 0.9412260000", \
                        "0.0515529000, 0.0585293000, 0.0741082000, 0.0916975000, 0.1077310000, 0.1481140000, 0.1882340000, 0.2935190000, 0.3986440000, 0.9518000000", \
                        "0.0599330000, 0.0690826000, 0.0888308000, 0.1099400000, 0.1284220000, 0.1716640000, 0.2120100000, 0.3175550000, 0.4227930000, 0.9761210000", \
                        "0.0649277000, 0.0760094000, 0.0996883000, 0.1244920000, 0.1455840000, 0.1931590000, 0.2355530000, 0.3414600000, 0.4468440000, 1.0004000000", \
                        "0.0694043000, 0.0843934000, 0.1160620000, 0.1486970000, 0.1758150000, 0.2341340000, 0.2832140000, 0.3960770000, 0.5019380000, 1.0562100000", \
                        "0.0681199000, 0.0865238000, 0.1251980000, 0.1647170000, 0.1973290000, 0.2663400000, 0.3226430000, 0.4467590000, 0.5565440000, 1.1118300000", \
                        "0.0536651000, 0.0788129000, 0.1313190000, 0.1845360000, 0.2281260000, 0.3191820000, 0.3918280000, 0.5436800000, 0.6700250000, 1.2392900000", \
                        "0.0304812000, 0.0613037000, 0.1255450000, 0.1904910000, 0.2435270000, 0.3537600000, 0.4410470000, 0.6204370000, 0.7645640000, 1.3657100000");
                }
                rise_transition ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0336832000, 0.0427608000, 0.0665846000, 0.0980169000, 0.1294480000, 0.2121890000, 0.2949030000, 0.5126270000, 0.7303010000, 1.8763600000", \
                        "0.0336669000, 0.0427597000, 0.0665839000, 0.0980138000, 0.1294460000, 0.2121860000, 0.2949020000, 0.5126250000, 0.7302990000, 1.8763600000", \
                        "0.0338102000, 0.0427344000, 0.0666017000, 0.0980270000, 0.1294520000, 0.2121920000, 0.2949040000, 0.5126280000, 0.7303010000, 1.8763600000", \
                        "0.0376526000, 0.0452428000, 0.0671061000, 0.0979801000, 0.1294230000, 0.2121750000, 0.2948940000, 0.5126260000, 0.7303020000, 1.8763600000", \
                        "0.0433885000, 0.0502888000, 0.0702034000, 0.0989997000, 0.1294700000, 0.2121900000, 0.2949030000, 0.5126260000, 0.7302990000, 1.8763600000", \
                        "0.0579443000, 0.0654097000, 0.0823737000, 0.1072040000, 0.1344650000, 0.2124490000, 0.2948910000, 0.5126250000, 0.7303020000, 1.8763600000", \
                        "0.0706165000, 0.0794157000, 0.0984849000, 0.1204220000, 0.1448060000, 0.2169440000, 0.2955240000, 0.5126290000, 0.7303010000, 1.8763600000", \
                        "0.0964463000, 0.1078760000, 0.1320720000, 0.1574670000, 0.1791600000, 0.2399510000, 0.3095190000, 0.5133710000, 0.7303020000, 1.8763600000", \
                        "0.1187290000, 0.1326760000, 0.1617270000, 0.1915410000, 0.2165790000, 0.2732710000, 0.3351500000, 0.5235960000, 0.7311910000, 1.8763600000", \
                        "0.1619770000, 0.1810790000, 0.2204950000, 0.2599470000, 0.2922130000, 0.3606630000, 0.4173290000, 0.5761340000, 0.7607270000, 1.8763600000", \
                        "0.1982740000, 0.2218430000, 0.2705700000, 0.3189870000, 0.3580750000, 0.4392620000, 0.5047610000, 0.6522360000, 0.8171300000, 1.8765000000");
                }
                fall_transition ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0062972300, 0.0091278700, 0.0165811850, 0.0240345000, 0.0436598500, 0.0632852000, 0.1666360000");
                    values("0.0175468000, 0.0233886000, 0.0387237000, 0.0589004000, 0.0792062000, 0.1325150000, 0.1858770000, 0.3263390000, 0.4668170000, 1.2065700000", \
                        "0.0175230000, 0.0234485000, 0.0387547000, 0.0589605000, 0.0791624000, 0.1325360000, 0.1858870000, 0.3263430000, 0.4668110000, 1.2065600000", \
                        "0.0199942000, 0.0250476000, 0.0394009000, 0.0590565000, 0.0792001000, 0.1325470000, 0.1858870000, 0.3263470000, 0.4668100000, 1.2065600000", \
                        "0.0242264000, 0.0295351000, 0.0425904000, 0.0609625000, 0.0801717000, 0.1325310000, 0.1858820000, 0.3263360000, 0.4668170000, 1.2065700000", \
                        "0.0286520000, 0.0339058000, 0.0473149000, 0.0643575000, 0.0827252000, 0.1334240000, 0.1858890000, 0.3263490000, 0.4668180000, 1.2065700000", \
                        "0.0382574000, 0.0443349000, 0.0584554000, 0.0757862000, 0.0925531000, 0.1390930000, 0.1889790000, 0.3263740000, 0.4668120000, 1.2065600000", \
                        "0.0472431000, 0.0539161000, 0.0693317000, 0.0874196000, 0.1044920000, 0.1484880000, 0.1955140000, 0.3284470000, 0.4668590000, 1.2065700000", \
                        "0.0660458000, 0.0743160000, 0.0926624000, 0.1131370000, 0.1315720000, 0.1765290000, 0.2199450000, 0.3415730000, 0.4732220000, 1.2065700000", \
                        "0.0832129000, 0.0927924000, 0.1138900000, 0.1368250000, 0.1570380000, 0.2044450000, 0.2486520000, 0.3633680000, 0.4876510000, 1.2065700000", \
                        "0.1193810000, 0.1313150000, 0.1576850000, 0.1859250000, 0.2102050000, 0.2647420000, 0.3128100000, 0.4291970000, 0.5421520000, 1.2171500000", \
                        "0.1524850000, 0.1663020000, 0.1970220000, 0.2299300000, 0.2579440000, 0.3196490000, 0.3725150000, 0.4951970000, 0.6096900000, 1.2460300000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
