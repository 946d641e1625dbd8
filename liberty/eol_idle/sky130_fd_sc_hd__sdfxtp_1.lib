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
