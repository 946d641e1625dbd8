/* sky130_fd_sc_hd__sdfxtp_1 at eol_idle, written by `jeage liberty sdfxtp_1 --corner eol_idle` */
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
    lu_table_template ("vio_4_4_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("constraint_6_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_7_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.2752000000;
        cell_leakage_power : 0.0186264214;
        leakage_power () {
            value : 0.0185846400;
            when : "!CLK&!D&!Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0218343600;
            when : "!CLK&!D&!Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0186319800;
            when : "!CLK&!D&!Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0195427800;
            when : "!CLK&!D&!Q&SCD&SCE";
        }
        leakage_power () {
            value : 0.0143199900;
            when : "!CLK&!D&Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0175282380;
            when : "!CLK&!D&Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0143628480;
            when : "!CLK&!D&Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0150961500;
            when : "!CLK&!D&Q&SCD&SCE";
        }
        leakage_power () {
            value : 0.0217128600;
            when : "!CLK&D&!Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0218471400;
            when : "!CLK&D&!Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0217148400;
            when : "!CLK&D&!Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0225730800;
            when : "!CLK&D&!Q&SCD&SCE";
        }
        leakage_power () {
            value : 0.0172719720;
            when : "!CLK&D&Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0175120380;
            when : "!CLK&D&Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0172631880;
            when : "!CLK&D&Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0181200600;
            when : "!CLK&D&Q&SCD&SCE";
        }
        leakage_power () {
            value : 0.0138443940;
            when : "CLK&!D&!Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0170973000;
            when : "CLK&!D&!Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0138944880;
            when : "CLK&!D&!Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0220827600;
            when : "CLK&!D&!Q&SCD&SCE";
        }
        leakage_power () {
            value : 0.0117963900;
            when : "CLK&!D&Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0150038280;
            when : "CLK&!D&Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0118360440;
            when : "CLK&!D&Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0198748800;
            when : "CLK&!D&Q&SCD&SCE";
        }
        leakage_power () {
            value : 0.0242559000;
            when : "CLK&D&!Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0170957520;
            when : "CLK&D&!Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0242566200;
            when : "CLK&D&!Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0251148600;
            when : "CLK&D&!Q&SCD&SCE";
        }
        leakage_power () {
            value : 0.0220460400;
            when : "CLK&D&Q&!SCD&!SCE";
        }
        leakage_power () {
            value : 0.0149914440;
            when : "CLK&D&Q&!SCD&SCE";
        }
        leakage_power () {
            value : 0.0220415400;
            when : "CLK&D&Q&SCD&!SCE";
        }
        leakage_power () {
            value : 0.0228970800;
            when : "CLK&D&Q&SCD&SCE";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0020050861;
            rise_capacitance : 0.0020051000;
            fall_capacitance : 0.0020050722;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0192246782, 0.0191272979, 0.0189654772, 0.0186121356, 0.0182586120, 0.0181290035, 0.0185618839");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0233338839, 0.0232073435, 0.0229971026, 0.0227521205, 0.0224848155, 0.0224115441, 0.0228642178");
                }
            }
            timing () {
                rise_constraint ("constraint_6_0_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.1654958288, 0.1710899949, 0.2208333333, 0.4250000000, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("constraint_6_0_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.2758829753, 0.2835390270, 0.3033472200, 0.4250000000, 0.8333333333, 2.5000000000");
                }
                related_pin : "CLK";
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            nextstate_type : "data";
            capacitance : 0.0017625278;
            rise_capacitance : 0.0017609167;
            fall_capacitance : 0.0017641389;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0019556448, 0.0018876043, 0.0017720971, 0.0016029321, 0.0014636200, 0.0015263783, 0.0020633506");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0080717882, 0.0079286159, 0.0077368792, 0.0075976836, 0.0075673860, 0.0077153195, 0.0082572439");
                }
            }
            timing () {
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1382690430, 0.1596923828, 0.1805664063, 0.2175537109, 0.2733886719, 0.3443725586, 0.3876831055", \
                        "0.1126342773, 0.1340576172, 0.1549438477, 0.1922851563, 0.2483032227, 0.3192871094, 0.3620239258", \
                        "0.0932128906, 0.1146362305, 0.1353271484, 0.1724975586, 0.2276000977, 0.2974975586, 0.3396850586", \
                        "0.0726806641, 0.0942993164, 0.1149902344, 0.1510620117, 0.2032226562, 0.2703735352, 0.3111083984", \
                        "0.0573242187, 0.0787475586, 0.0992553711, 0.1344116211, 0.1840209961, 0.2467529297, 0.2845458984", \
                        "0.0511962891, 0.0724365234, 0.0927612305, 0.1271728516, 0.1751342773, 0.2345581055, 0.2703369141", \
                        "0.0584716797, 0.0795288086, 0.0996704102, 0.1335327148, 0.1811279297, 0.2389038086, 0.2735717773");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2251464844, 0.2475341797, 0.2726684570, 0.3253295898, 0.4331054688, 0.6308349609, 0.7930419922", \
                        "0.2018920898, 0.2242675781, 0.2492187500, 0.3020751953, 0.4100219727, 0.6075805664, 0.7697875977", \
                        "0.1832031250, 0.2055908203, 0.2307250977, 0.2833862305, 0.3915283203, 0.5885375977, 0.7505615234", \
                        "0.1548339844, 0.1770263672, 0.2021728516, 0.2550170898, 0.3631591797, 0.5594360352, 0.7220092773", \
                        "0.1175048828, 0.1396972656, 0.1648315430, 0.2178710937, 0.3256591797, 0.5212036133, 0.6837646484", \
                        "0.0743408203, 0.0969116211, 0.1222290039, 0.1752563477, 0.2823364258, 0.4764038086, 0.6385986328", \
                        "0.0520874023, 0.0750122070, 0.1005126953, 0.1539184570, 0.2608276367, 0.4534179687, 0.6148681641");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                rise_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0773071289, -0.2025146484, -0.2558837891, -0.2819091797", \
                        "-0.0277221680, -0.1481689453, -0.2019042969, -0.2314331055", \
                        "-0.0243286133, -0.1436767578, -0.1964965820, -0.2260253906", \
                        "-0.0337890625, -0.1524047852, -0.2048706055, -0.2340087891");
                }
                fall_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1000122070, -0.2976806641, -0.4427001953, -0.5576538086", \
                        "-0.0177856445, -0.2219970703, -0.3962768555, -0.5373291016", \
                        "0.0196899414, -0.1869140625, -0.3637695312, -0.5094238281", \
                        "0.0388549805, -0.1695922852, -0.3477294922, -0.4950317383");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1629740000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0392762902, 0.0406651477, 0.0442203306, 0.0535041842, 0.0775221417, 0.1400062177, 0.3035326643", \
                        "0.0391895297, 0.0405726272, 0.0441476101, 0.0534323637, 0.0774505012, 0.1399324172, 0.3034408638", \
                        "0.0390271686, 0.0404127861, 0.0439955090, 0.0532795425, 0.0772976800, 0.1397812161, 0.3032788627", \
                        "0.0386421459, 0.0400212834, 0.0436115663, 0.0528946999, 0.0769131974, 0.1393978134, 0.3028900600", \
                        "0.0382112198, 0.0395968373, 0.0431847802, 0.0524686338, 0.0764903713, 0.1389694073, 0.3024598539", \
                        "0.0375849893, 0.0389704268, 0.0425580098, 0.0518380836, 0.0758493817, 0.1383267994, 0.3018046503", \
                        "0.0379181381, 0.0393059156, 0.0428933186, 0.0521703324, 0.0761794705, 0.1386579682, 0.3021394191");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0401259079, 0.0389549856, 0.0357121091, 0.0269011044, 0.0033236461, -0.0588696267, -0.2222316109", \
                        "0.0400254675, 0.0388408653, 0.0356012288, 0.0268084040, 0.0032268057, -0.0589842871, -0.2223099113", \
                        "0.0398591467, 0.0386740044, 0.0354311279, 0.0266260631, 0.0030439248, -0.0591583480, -0.2224837921", \
                        "0.0394825847, 0.0382922224, 0.0350475459, 0.0262415812, 0.0026637629, -0.0595352700, -0.2228617941", \
                        "0.0391386002, 0.0379521979, 0.0347129214, 0.0259044366, 0.0023233783, -0.0598731345, -0.2231996587", \
                        "0.0390851297, 0.0378895474, 0.0346459509, 0.0258376461, 0.0022522678, -0.0599375850, -0.2232660892", \
                        "0.0396292455, 0.0384430232, 0.0352071667, 0.0263875219, 0.0028077236, -0.0593895092, -0.2227185534");
                }
                related_pin : "CLK";
            }
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2797830000, 0.2871900000, 0.3047660000, 0.3482390000, 0.4598850000, 0.7500080000, 1.5092700000", \
                        "0.2846200000, 0.2920110000, 0.3096030000, 0.3530680000, 0.4647170000, 0.7548390000, 1.5141000000", \
                        "0.2956470000, 0.3030530000, 0.3206310000, 0.3641030000, 0.4757490000, 0.7658720000, 1.5251300000", \
                        "0.3207800000, 0.3281700000, 0.3457550000, 0.3892160000, 0.5008700000, 0.7909930000, 1.5502500000", \
                        "0.3666480000, 0.3740550000, 0.3916330000, 0.4351030000, 0.5467470000, 0.8368710000, 1.5961300000", \
                        "0.4292270000, 0.4366390000, 0.4542180000, 0.4976870000, 0.6093250000, 0.8994570000, 1.6587300000", \
                        "0.4999710000, 0.5073700000, 0.5249740000, 0.5684220000, 0.6800630000, 0.9702060000, 1.7294900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2972310000, 0.3026630000, 0.3139950000, 0.3369120000, 0.3869410000, 0.5109210000, 0.8348160000", \
                        "0.3020580000, 0.3074800000, 0.3187970000, 0.3417130000, 0.3917380000, 0.5157220000, 0.8396150000", \
                        "0.3129600000, 0.3183900000, 0.3297190000, 0.3526360000, 0.4026650000, 0.5266450000, 0.8505400000", \
                        "0.3378280000, 0.3432750000, 0.3546270000, 0.3775200000, 0.4275520000, 0.5515340000, 0.8754260000", \
                        "0.3826350000, 0.3880630000, 0.3993730000, 0.4222840000, 0.4723120000, 0.5962950000, 0.9201880000", \
                        "0.4427020000, 0.4481440000, 0.4594910000, 0.4823980000, 0.5324300000, 0.6564120000, 0.9803040000", \
                        "0.5088400000, 0.5142750000, 0.5256090000, 0.5485290000, 0.5985600000, 0.7225400000, 1.0464400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0262045000, 0.0337703000, 0.0549689000, 0.1133590000, 0.2696840000, 0.6809840000, 1.7607300000", \
                        "0.0261187000, 0.0338394000, 0.0550181000, 0.1133310000, 0.2696790000, 0.6809830000, 1.7607300000", \
                        "0.0262024000, 0.0337755000, 0.0549745000, 0.1133570000, 0.2696830000, 0.6809840000, 1.7607300000", \
                        "0.0260028000, 0.0338973000, 0.0550062000, 0.1133640000, 0.2696910000, 0.6809800000, 1.7607300000", \
                        "0.0262093000, 0.0337795000, 0.0549764000, 0.1133590000, 0.2696840000, 0.6809840000, 1.7607300000", \
                        "0.0262509000, 0.0338026000, 0.0549870000, 0.1133750000, 0.2696910000, 0.6809850000, 1.7607300000", \
                        "0.0261761000, 0.0339885000, 0.0550914000, 0.1133640000, 0.2696920000, 0.6809840000, 1.7607300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0189702000, 0.0228021000, 0.0315858000, 0.0532284000, 0.1110310000, 0.2705060000, 0.6961010000", \
                        "0.0189545000, 0.0228428000, 0.0315660000, 0.0532346000, 0.1110440000, 0.2705140000, 0.6961020000", \
                        "0.0189086000, 0.0228227000, 0.0315883000, 0.0532343000, 0.1110360000, 0.2705080000, 0.6961000000", \
                        "0.0192282000, 0.0227382000, 0.0314584000, 0.0531847000, 0.1110160000, 0.2705090000, 0.6961060000", \
                        "0.0190145000, 0.0228120000, 0.0315321000, 0.0532192000, 0.1110440000, 0.2705150000, 0.6961040000", \
                        "0.0192015000, 0.0227867000, 0.0315326000, 0.0531994000, 0.1110160000, 0.2705070000, 0.6961060000", \
                        "0.0189646000, 0.0228201000, 0.0315957000, 0.0532357000, 0.1110350000, 0.2705080000, 0.6961020000");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("SCD") {
            direction : "input";
            nextstate_type : "scan_in";
            capacitance : 0.0019210417;
            rise_capacitance : 0.0019309333;
            fall_capacitance : 0.0019111500;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041530734, 0.0040315549, 0.0039686438, 0.0038666892, 0.0037205954, 0.0036385738, 0.0038150505");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0126155904, 0.0125183001, 0.0123791592, 0.0122554432, 0.0121671667, 0.0121346662, 0.0123274760");
                }
            }
            timing () {
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1666381836, 0.1851318359, 0.2027221680, 0.2358520508, 0.2907836914, 0.3669189453, 0.4177490234", \
                        "0.1410034180, 0.1594970703, 0.1770874023, 0.2102172852, 0.2653198242, 0.3416381836, 0.3924682617", \
                        "0.1212036133, 0.1398925781, 0.1572875977, 0.1904296875, 0.2447998047, 0.3205810547, 0.3710449219", \
                        "0.1005004883, 0.1191894531, 0.1365844727, 0.1695434570, 0.2226318359, 0.2956420898, 0.3446533203", \
                        "0.0847656250, 0.1034545898, 0.1208496094, 0.1536132813, 0.2057861328, 0.2762451172, 0.3224975586", \
                        "0.0782714844, 0.0969482422, 0.1143432617, 0.1473144531, 0.1994873047, 0.2686523438, 0.3132446289", \
                        "0.0853637695, 0.1038574219, 0.1212646484, 0.1540283203, 0.2063842773, 0.2753784180, 0.3194213867");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2794067383, 0.3051269531, 0.3294067383, 0.3777954102, 0.4740234375, 0.6560913086, 0.8117797852", \
                        "0.2550292969, 0.2807617188, 0.3052368164, 0.3534301758, 0.4498535156, 0.6319213867, 0.7876098633", \
                        "0.2361816406, 0.2620849609, 0.2863647461, 0.3347534180, 0.4311767578, 0.6130615234, 0.7687377930", \
                        "0.2090942383, 0.2349975586, 0.2592773438, 0.3076660156, 0.4042724609, 0.5865112305, 0.7431152344", \
                        "0.1741577148, 0.2000732422, 0.2243530273, 0.2727294922, 0.3693359375, 0.5521240234, 0.7094360352", \
                        "0.1339477539, 0.1598632812, 0.1841430664, 0.2325195312, 0.3289428711, 0.5117187500, 0.6699707031", \
                        "0.1142700195, 0.1403686523, 0.1648315430, 0.2132080078, 0.3092651367, 0.4916625977, 0.6497192383");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1038452148, -0.1221557617, -0.1395507813, -0.1721313477, -0.2221069336, -0.2879516602, -0.3277832031", \
                        "-0.0869873047, -0.1054931641, -0.1226928711, -0.1552856445, -0.2050659180, -0.2713012695, -0.3114746094", \
                        "-0.0772827148, -0.0957885742, -0.1131835938, -0.1455810547, -0.1953735352, -0.2614135742, -0.3021362305", \
                        "-0.0653808594, -0.0840698242, -0.1014648438, -0.1338745117, -0.1836547852, -0.2495117188, -0.2906127930", \
                        "-0.0536865234, -0.0721801758, -0.0895751953, -0.1223632813, -0.1723266602, -0.2378173828, -0.2791015625", \
                        "-0.0499267578, -0.0684326172, -0.0856323242, -0.1184204102, -0.1689331055, -0.2346069336, -0.2759033203", \
                        "-0.0592163086, -0.0775390625, -0.0945556641, -0.1271484375, -0.1780273438, -0.2440795898, -0.2851806641");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1284912109, -0.1538574219, -0.1777709961, -0.2263549805, -0.3157104492, -0.4617919922, -0.5816040039", \
                        "-0.1112792969, -0.1366455078, -0.1605590820, -0.2091308594, -0.2999511719, -0.4493286133, -0.5713256836", \
                        "-0.1001220703, -0.1252929688, -0.1495849609, -0.1981567383, -0.2902465820, -0.4449707031, -0.5711669922", \
                        "-0.0836547852, -0.1086547852, -0.1325683594, -0.1809570313, -0.2741210937, -0.4347290039, -0.5685058594", \
                        "-0.0598999023, -0.0848876953, -0.1088134766, -0.1568237305, -0.2505249023, -0.4160766602, -0.5553466797", \
                        "-0.0297607422, -0.0554931641, -0.0795898438, -0.1278076172, -0.2214843750, -0.3905151367, -0.5343750000", \
                        "-0.0142700195, -0.0405517578, -0.0650146484, -0.1135986328, -0.2080200195, -0.3786987305, -0.5245849609");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        pin ("SCE") {
            direction : "input";
            nextstate_type : "scan_enable";
            capacitance : 0.0041468694;
            rise_capacitance : 0.0041475833;
            fall_capacitance : 0.0041461556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0051500034, 0.0048944389, 0.0045645158, 0.0041960712, 0.0039244274, 0.0040278058, 0.0050335965");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0185296981, 0.0181138978, 0.0177203451, 0.0174466895, 0.0173387578, 0.0174715532, 0.0182528236");
                }
            }
            timing () {
                rise_constraint ("vio_4_4_1") {
                    index_1("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2837768555, 0.3655639648, 0.3838867187, 0.4187133789", \
                        "0.1770751953, 0.2586669922, 0.2769897461, 0.3170410156", \
                        "0.1348510742, 0.2170043945, 0.2634521484, 0.3045043945", \
                        "0.1137084961, 0.2041748047, 0.2688842773, 0.3088500977");
                }
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
            timing () {
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0862548828, -0.1069580078, -0.1280151367, -0.1651733398, -0.2163940430, -0.2532836914, -0.2556030273", \
                        "-0.0701538086, -0.0908447266, -0.1115234375, -0.1485107422, -0.1989990234, -0.2362792969, -0.2385986328", \
                        "-0.0608032227, -0.0816894531, -0.1023803711, -0.1386108398, -0.1883789063, -0.2242187500, -0.2265380859", \
                        "-0.0496459961, -0.0705200195, -0.0912109375, -0.1272705078, -0.1761230469, -0.2046630859, -0.2067993164", \
                        "-0.0386718750, -0.0595581055, -0.0802490234, -0.1161254883, -0.1570922852, -0.1768676758, -0.1788208008", \
                        "-0.0337890625, -0.0568969727, -0.0751708984, -0.0980468750, -0.1234619141, -0.1434326172, -0.1455688477", \
                        "-0.0164550781, -0.0400878906, -0.0578491211, -0.0809082031, -0.1064941406, -0.1270141602, -0.1293457031");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1097290039, -0.1343627930, -0.1579101562, -0.2063232422, -0.2941162109, -0.4361694336, -0.5523803711", \
                        "-0.0907104492, -0.1153442383, -0.1390625000, -0.1876586914, -0.2769165039, -0.4232055664, -0.5417724609", \
                        "-0.0771850586, -0.1014526367, -0.1253784180, -0.1737792969, -0.2646728516, -0.4163208008, -0.5400024414", \
                        "-0.0560058594, -0.0802612305, -0.1038085938, -0.1518432617, -0.2440307617, -0.4011840820, -0.5322509766", \
                        "-0.0256591797, -0.0502807617, -0.0738281250, -0.1216918945, -0.2141967773, -0.3750366211, -0.5114624023", \
                        "0.0123657227, -0.0131835938, -0.0374633789, -0.0856933594, -0.1785644531, -0.3414184570, -0.4805786133", \
                        "0.0322753906, 0.0063598633, -0.0184814453, -0.0670776367, -0.1606811523, -0.3248291016, -0.4652709961");
                }
                related_pin : "CLK";
                timing_type : "hold_rising";
            }
        }
        test_cell () {
            ff ("IQ", "IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
        }
    }
}
