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
    lu_table_template ("del_1_11_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    cell ("sky130_fd_sc_hd__nor3_4") {
        area : 16.2656000000;
        cell_leakage_power : 0.0071079075;
        leakage_power () {
            value : 0.0024884100;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0132422760;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 0.0005046984;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0132352560;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 0.0004203612;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0132363360;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 0.0005012424;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 0.0132346800;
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
            capacitance : 0.0097018611;
            rise_capacitance : 0.0096691667;
            fall_capacitance : 0.0097345556;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0109181667;
            rise_capacitance : 0.0108851667;
            fall_capacitance : 0.0109511667;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0098473056;
            rise_capacitance : 0.0098562222;
            fall_capacitance : 0.0098383889;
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
                    values("0.0670267724, 0.0683692303, 0.0718356575, 0.0807350116, 0.1036106357, 0.1627223071, 0.3160635934", \
                        "0.0662956124, 0.0676512103, 0.0711455374, 0.0801383115, 0.1031829556, 0.1624595071, 0.3159051933", \
                        "0.0657988123, 0.0671380302, 0.0706087773, 0.0795822914, 0.1026956955, 0.1621589069, 0.3157809932", \
                        "0.0654618520, 0.0667864899, 0.0702224970, 0.0791236511, 0.1021537152, 0.1616675067, 0.3154893929", \
                        "0.0651949113, 0.0665109092, 0.0699262163, 0.0787789505, 0.1017085745, 0.1611005060, 0.3149709922", \
                        "0.0649961898, 0.0663073277, 0.0697100348, 0.0785336089, 0.1013998730, 0.1606685045, 0.3144021907", \
                        "0.0649547863, 0.0662583642, 0.0696439713, 0.0784331654, 0.1012403895, 0.1604129009, 0.3139863872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0074185007, 0.0061280807, 0.0027963221, -0.0058767153, -0.0284764517, -0.0872895805, -0.2403018765", \
                        "0.0069534167, 0.0056760467, 0.0023376461, -0.0063441753, -0.0289188918, -0.0877201945, -0.2407219245", \
                        "0.0064876307, 0.0052032767, 0.0018623740, -0.0068244873, -0.0294117138, -0.0881922805, -0.2411862885", \
                        "0.0058292086, 0.0045549526, 0.0012409780, -0.0073848093, -0.0299036358, -0.0886309226, -0.2415808666", \
                        "0.0051573765, 0.0038866665, 0.0005862279, -0.0080089954, -0.0304428079, -0.0890464887, -0.2418963167", \
                        "0.0051402763, 0.0038516203, 0.0005081616, -0.0081697717, -0.0306941062, -0.0893156790, -0.2421057469", \
                        "0.0073730857, 0.0060409597, 0.0025883490, -0.0063354283, -0.0293218948, -0.0885254256, -0.2417354875");
                }
                related_pin : "A";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0557047724, 0.0570745903, 0.0605978975, 0.0695984116, 0.0925924757, 0.1517927071, 0.3051843934", \
                        "0.0548539124, 0.0562260703, 0.0597684574, 0.0688595115, 0.0920614756, 0.1514975071, 0.3050421933", \
                        "0.0542177923, 0.0555665502, 0.0590612373, 0.0680914514, 0.0913313955, 0.1509899069, 0.3047847932", \
                        "0.0537787720, 0.0551095299, 0.0585601170, 0.0674940311, 0.0905924952, 0.1502519067, 0.3042879929", \
                        "0.0534657513, 0.0547869692, 0.0582132563, 0.0670888505, 0.0900609545, 0.1495337060, 0.3035661922", \
                        "0.0532259898, 0.0545410877, 0.0579531548, 0.0667959889, 0.0896964530, 0.1490189045, 0.3028425907", \
                        "0.0536576263, 0.0549433842, 0.0582913713, 0.0670177454, 0.0897493695, 0.1488623009, 0.3024213872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0015910905, 0.0003053684, -0.0030509602, -0.0117226115, -0.0343957161, -0.0933144330, -0.2464920414", \
                        "0.0012869805, 0.0000173504, -0.0033038242, -0.0119842056, -0.0345684081, -0.0934441770, -0.2465953614", \
                        "0.0008690546, -0.0003967000, -0.0037033414, -0.0123183396, -0.0348370221, -0.0936221791, -0.2467283814", \
                        "-0.0000312280, -0.0012750334, -0.0045303641, -0.0130222908, -0.0353429914, -0.0939373591, -0.2469061315", \
                        "-0.0010293930, -0.0022683490, -0.0055047663, -0.0139526030, -0.0361400009, -0.0944661164, -0.2471900096", \
                        "-0.0011242713, -0.0024061845, -0.0057309681, -0.0143522562, -0.0367154018, -0.0950405994, -0.2475588515", \
                        "0.0012959792, -0.0000451468, -0.0035179175, -0.0124753062, -0.0354806890, -0.0945794095, -0.2475128659");
                }
                related_pin : "B";
            }
            internal_power () {
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("0.0445562924, 0.0459352903, 0.0494762375, 0.0585037516, 0.0815239157, 0.1407425071, 0.2941431934", \
                        "0.0435905924, 0.0449731903, 0.0485389774, 0.0576705315, 0.0809273956, 0.1404113071, 0.2939847933", \
                        "0.0428808523, 0.0442368102, 0.0477494973, 0.0568173314, 0.0801191955, 0.1398515069, 0.2937021932", \
                        "0.0424837720, 0.0438127299, 0.0472616970, 0.0562008311, 0.0793300752, 0.1390523067, 0.2931621929", \
                        "0.0425784513, 0.0438786092, 0.0472580963, 0.0560553905, 0.0789371345, 0.1383611060, 0.2924115922", \
                        "0.0436177698, 0.0448857077, 0.0481892348, 0.0568146289, 0.0793730930, 0.1383215045, 0.2918877907", \
                        "0.0468926863, 0.0481096842, 0.0512940513, 0.0596685254, 0.0817575495, 0.1399451009, 0.2925429872");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0592019000, 0.1538190000");
                    values("-0.0050087923, -0.0062443848, -0.0095152688, -0.0181350116, -0.0407082790, -0.0996186491, -0.2528584538", \
                        "-0.0053240986, -0.0065329611, -0.0097052771, -0.0181713718, -0.0405983353, -0.0993860174, -0.2525576381", \
                        "-0.0058801912, -0.0070698298, -0.0101937257, -0.0184985225, -0.0406575200, -0.0992183841, -0.2522639867", \
                        "-0.0066450668, -0.0078349033, -0.0109351113, -0.0191530760, -0.0410586695, -0.0993195096, -0.2521437843", \
                        "-0.0072845383, -0.0085092228, -0.0116953988, -0.0199903136, -0.0418644070, -0.0998271312, -0.2523260738", \
                        "-0.0068648584, -0.0081645669, -0.0115225349, -0.0201655517, -0.0424600532, -0.1005319833, -0.2527668659", \
                        "-0.0036156072, -0.0050140817, -0.0086122057, -0.0177926664, -0.0410479179, -0.1002090460, -0.2529358147");
                }
                related_pin : "C";
            }
            timing () {
                cell_rise ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1549690000, 0.1608890000, 0.1761310000, 0.1956960000, 0.2151020000, 0.3148340000, 0.4434990000, 0.5718820000, 0.9050750000, 1.2381000000", \
                        "0.1588680000, 0.1648350000, 0.1802070000, 0.1999660000, 0.2195560000, 0.3199670000, 0.4490760000, 0.5776970000, 0.9111850000, 1.2443500000", \
                        "0.1713480000, 0.1772570000, 0.1925180000, 0.2122030000, 0.2317780000, 0.3324800000, 0.4620320000, 0.5909770000, 0.9249440000, 1.2583500000", \
                        "0.1861450000, 0.1920190000, 0.2071850000, 0.2267670000, 0.2462590000, 0.3467970000, 0.4764330000, 0.6055260000, 0.9398120000, 1.2734200000", \
                        "0.2003540000, 0.2062060000, 0.2213220000, 0.2408440000, 0.2602820000, 0.3606320000, 0.4902080000, 0.6193340000, 0.9537830000, 1.2875300000", \
                        "0.2312740000, 0.2371100000, 0.2521740000, 0.2716240000, 0.2909980000, 0.3910610000, 0.5204320000, 0.6494880000, 0.9840140000, 1.3179300000", \
                        "0.2602570000, 0.2661410000, 0.2812620000, 0.3007100000, 0.3200510000, 0.4199500000, 0.5491610000, 0.6781130000, 1.0125600000, 1.3465100000", \
                        "0.3177600000, 0.3243040000, 0.3409620000, 0.3620090000, 0.3825490000, 0.4832550000, 0.6122720000, 0.7410690000, 1.0752700000, 1.4091500000", \
                        "0.3679880000, 0.3750350000, 0.3929090000, 0.4153530000, 0.4371350000, 0.5437380000, 0.6731640000, 0.8019010000, 1.1359600000, 1.4697500000", \
                        "0.4682970000, 0.4766160000, 0.4974930000, 0.5233600000, 0.5481590000, 0.6666500000, 0.8068390000, 0.9389650000, 1.2730900000, 1.6068100000", \
                        "0.5543760000, 0.5641150000, 0.5883340000, 0.6179380000, 0.6459610000, 0.7767120000, 0.9275950000, 1.0679000000, 1.4088500000, 1.7427000000");
                }
                cell_fall ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0185704000, 0.0194215000, 0.0216516000, 0.0244682000, 0.0272437000, 0.0410105000, 0.0580301000, 0.0744932000, 0.1160220000, 0.1567150000", \
                        "0.0241037000, 0.0249164000, 0.0270184000, 0.0297716000, 0.0324630000, 0.0460351000, 0.0629488000, 0.0793661000, 0.1208480000, 0.1615250000", \
                        "0.0357043000, 0.0367154000, 0.0392174000, 0.0421343000, 0.0448742000, 0.0578442000, 0.0744374000, 0.0907211000, 0.1320920000, 0.1727430000", \
                        "0.0454135000, 0.0466358000, 0.0497736000, 0.0534285000, 0.0568130000, 0.0716942000, 0.0879371000, 0.1040000000, 0.1451830000, 0.1857860000", \
                        "0.0528705000, 0.0543550000, 0.0579260000, 0.0622380000, 0.0662433000, 0.0836117000, 0.1016010000, 0.1174500000, 0.1583700000, 0.1989040000", \
                        "0.0654980000, 0.0673504000, 0.0719052000, 0.0773943000, 0.0824791000, 0.1047370000, 0.1277070000, 0.1470380000, 0.1890510000, 0.2293300000", \
                        "0.0742404000, 0.0764410000, 0.0818223000, 0.0882709000, 0.0942614000, 0.1206040000, 0.1478280000, 0.1706860000, 0.2192510000, 0.2599740000", \
                        "0.0863552000, 0.0891864000, 0.0960734000, 0.1044470000, 0.1122090000, 0.1464290000, 0.1818430000, 0.2115650000, 0.2744370000, 0.3256630000", \
                        "0.0919136000, 0.0952668000, 0.1034460000, 0.1133820000, 0.1226440000, 0.1635200000, 0.2058840000, 0.2414130000, 0.3164180000, 0.3773340000", \
                        "0.0912809000, 0.0955814000, 0.1063010000, 0.1192560000, 0.1314050000, 0.1850930000, 0.2409040000, 0.2877100000, 0.3862870000, 0.4660070000", \
                        "0.0797079000, 0.0848626000, 0.0976815000, 0.1132140000, 0.1277570000, 0.1922880000, 0.2594650000, 0.3158400000, 0.4344170000, 0.5301000000");
                }
                rise_transition ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1169100000, 0.1246640000, 0.1448090000, 0.1709160000, 0.1969940000, 0.3322170000, 0.5074410000, 0.6824840000, 1.1370000000, 1.5913900000", \
                        "0.1169850000, 0.1247230000, 0.1448010000, 0.1709250000, 0.1970170000, 0.3322230000, 0.5074430000, 0.6824830000, 1.1370000000, 1.5913900000", \
                        "0.1170100000, 0.1247480000, 0.1448610000, 0.1709500000, 0.1970150000, 0.3322220000, 0.5074500000, 0.6824910000, 1.1370000000, 1.5913900000", \
                        "0.1170530000, 0.1247860000, 0.1448760000, 0.1709650000, 0.1970290000, 0.3322250000, 0.5074500000, 0.6824890000, 1.1370000000, 1.5913900000", \
                        "0.1170980000, 0.1248260000, 0.1448990000, 0.1709800000, 0.1970390000, 0.3322260000, 0.5074500000, 0.6824890000, 1.1370000000, 1.5913900000", \
                        "0.1176680000, 0.1253030000, 0.1452210000, 0.1711590000, 0.1971370000, 0.3322250000, 0.5074490000, 0.6824920000, 1.1370000000, 1.5913900000", \
                        "0.1208160000, 0.1281980000, 0.1474690000, 0.1727040000, 0.1980950000, 0.3323040000, 0.5074500000, 0.6824870000, 1.1369900000, 1.5913900000", \
                        "0.1332120000, 0.1402480000, 0.1585490000, 0.1826530000, 0.2070770000, 0.3365260000, 0.5080350000, 0.6825090000, 1.1370000000, 1.5913900000", \
                        "0.1448210000, 0.1523030000, 0.1716070000, 0.1964180000, 0.2205340000, 0.3458760000, 0.5138580000, 0.6847940000, 1.1370000000, 1.5913900000", \
                        "0.1733670000, 0.1811120000, 0.2010110000, 0.2264880000, 0.2516160000, 0.3784450000, 0.5384290000, 0.7030190000, 1.1426100000, 1.5916100000", \
                        "0.2044870000, 0.2124440000, 0.2328540000, 0.2588740000, 0.2844600000, 0.4128650000, 0.5739790000, 0.7322720000, 1.1599600000, 1.6003800000");
                }
                fall_transition ("del_1_11_10") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0195055000, 0.0205948000, 0.0235594000, 0.0273053000, 0.0310054000, 0.0493659000, 0.0720594000, 0.0942148000, 0.1512670000, 0.2081840000", \
                        "0.0201216000, 0.0209243000, 0.0237181000, 0.0270966000, 0.0306051000, 0.0488912000, 0.0716714000, 0.0939273000, 0.1511200000, 0.2080790000", \
                        "0.0254587000, 0.0262068000, 0.0280590000, 0.0307823000, 0.0336304000, 0.0495468000, 0.0711356000, 0.0933967000, 0.1508390000, 0.2079390000", \
                        "0.0325532000, 0.0336097000, 0.0356465000, 0.0383963000, 0.0408222000, 0.0543084000, 0.0736361000, 0.0941463000, 0.1505260000, 0.2077730000", \
                        "0.0387643000, 0.0395729000, 0.0421018000, 0.0451479000, 0.0480610000, 0.0612827000, 0.0787489000, 0.0977286000, 0.1510360000, 0.2075580000", \
                        "0.0508876000, 0.0521292000, 0.0550498000, 0.0588389000, 0.0622230000, 0.0778236000, 0.0952439000, 0.1118660000, 0.1591340000, 0.2109080000", \
                        "0.0613885000, 0.0628794000, 0.0663632000, 0.0706866000, 0.0746552000, 0.0924189000, 0.1118860000, 0.1293120000, 0.1729410000, 0.2207100000", \
                        "0.0825698000, 0.0844747000, 0.0890289000, 0.0945305000, 0.0995914000, 0.1218520000, 0.1455600000, 0.1662570000, 0.2130630000, 0.2558860000", \
                        "0.1011970000, 0.1034550000, 0.1089590000, 0.1155140000, 0.1215630000, 0.1478680000, 0.1753630000, 0.1989860000, 0.2515030000, 0.2972450000", \
                        "0.1388970000, 0.1419430000, 0.1493390000, 0.1581080000, 0.1661270000, 0.2006100000, 0.2357760000, 0.2654410000, 0.3296300000, 0.3840350000", \
                        "0.1723480000, 0.1760860000, 0.1851480000, 0.1958740000, 0.2056590000, 0.2473750000, 0.2893530000, 0.3243240000, 0.3988440000, 0.4609320000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1375060000, 0.1435430000, 0.1590250000, 0.1984240000, 0.2986610000, 0.4275860000, 0.5560950000, 0.8894350000, 1.2225300000", \
                        "0.1397290000, 0.1457680000, 0.1613260000, 0.2010890000, 0.3021710000, 0.4317130000, 0.5605700000, 0.8943460000, 1.2276400000", \
                        "0.1504770000, 0.1564180000, 0.1717760000, 0.2112810000, 0.3125100000, 0.4425520000, 0.5718240000, 0.9062690000, 1.2399200000", \
                        "0.1644590000, 0.1703500000, 0.1855870000, 0.2248340000, 0.3257360000, 0.4557800000, 0.5851990000, 0.9200340000, 1.2539600000", \
                        "0.1782770000, 0.1841450000, 0.1993200000, 0.2384190000, 0.3390440000, 0.4689430000, 0.5983490000, 0.9333440000, 1.2674400000", \
                        "0.2093440000, 0.2152170000, 0.2303600000, 0.2693020000, 0.3695600000, 0.4991440000, 0.6283950000, 0.9633710000, 1.2976300000", \
                        "0.2389350000, 0.2452020000, 0.2608140000, 0.2999360000, 0.4000580000, 0.5294620000, 0.6585760000, 0.9933910000, 1.3276500000", \
                        "0.2961870000, 0.3035700000, 0.3221080000, 0.3671410000, 0.4704040000, 0.5997410000, 0.7287360000, 1.0632800000, 1.3974200000", \
                        "0.3472550000, 0.3556700000, 0.3765580000, 0.4262670000, 0.5396010000, 0.6701380000, 0.7991990000, 1.1337100000, 1.4677700000", \
                        "0.4466970000, 0.4576170000, 0.4844510000, 0.5465090000, 0.6800840000, 0.8278140000, 0.9615180000, 1.2966000000, 1.6307700000", \
                        "0.5311520000, 0.5442290000, 0.5763280000, 0.6501720000, 0.8052580000, 0.9700590000, 1.1163600000, 1.4595000000, 1.7940800000");
                }
                cell_fall ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0199983000, 0.0208502000, 0.0229427000, 0.0281480000, 0.0407685000, 0.0564002000, 0.0717326000, 0.1111020000, 0.1502420000", \
                        "0.0252173000, 0.0260158000, 0.0280651000, 0.0331763000, 0.0457275000, 0.0613534000, 0.0766853000, 0.1160610000, 0.1552050000", \
                        "0.0362354000, 0.0372305000, 0.0395712000, 0.0449820000, 0.0572154000, 0.0727642000, 0.0880852000, 0.1274560000, 0.1665970000", \
                        "0.0449773000, 0.0461433000, 0.0492147000, 0.0560302000, 0.0704867000, 0.0860223000, 0.1012810000, 0.1406190000, 0.1797530000", \
                        "0.0512983000, 0.0527020000, 0.0562961000, 0.0644668000, 0.0815943000, 0.0992657000, 0.1145720000, 0.1538310000, 0.1929430000", \
                        "0.0611611000, 0.0630890000, 0.0677224000, 0.0784600000, 0.1008380000, 0.1238630000, 0.1431300000, 0.1844610000, 0.2234680000", \
                        "0.0673898000, 0.0695940000, 0.0751710000, 0.0880659000, 0.1149590000, 0.1425200000, 0.1655150000, 0.2140850000, 0.2541540000", \
                        "0.0741290000, 0.0770809000, 0.0844575000, 0.1014660000, 0.1371270000, 0.1735300000, 0.2037980000, 0.2672680000, 0.3186240000", \
                        "0.0749552000, 0.0785155000, 0.0873726000, 0.1079070000, 0.1509710000, 0.1948790000, 0.2313140000, 0.3074580000, 0.3687890000", \
                        "0.0648232000, 0.0695902000, 0.0813858000, 0.1086800000, 0.1660470000, 0.2245140000, 0.2729500000, 0.3737180000, 0.4544170000", \
                        "0.0450331000, 0.0508024000, 0.0650412000, 0.0981282000, 0.1676080000, 0.2384210000, 0.2970320000, 0.4187130000, 0.5158610000");
                }
                rise_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1169000000, 0.1246530000, 0.1447600000, 0.1970020000, 0.3322240000, 0.5074460000, 0.6824880000, 1.1370000000, 1.5913900000", \
                        "0.1169290000, 0.1246680000, 0.1447970000, 0.1969880000, 0.3322200000, 0.5074500000, 0.6824910000, 1.1370000000, 1.5913900000", \
                        "0.1169460000, 0.1246800000, 0.1448220000, 0.1969940000, 0.3322220000, 0.5074500000, 0.6824880000, 1.1370000000, 1.5913900000", \
                        "0.1169820000, 0.1247120000, 0.1448440000, 0.1970080000, 0.3322170000, 0.5074500000, 0.6824900000, 1.1370000000, 1.5913900000", \
                        "0.1171460000, 0.1248490000, 0.1449320000, 0.1970440000, 0.3322150000, 0.5074490000, 0.6824910000, 1.1370000000, 1.5913900000", \
                        "0.1202650000, 0.1275060000, 0.1465150000, 0.1975420000, 0.3322560000, 0.5074440000, 0.6824900000, 1.1370000000, 1.5913900000", \
                        "0.1275700000, 0.1345680000, 0.1529470000, 0.2016170000, 0.3325550000, 0.5074570000, 0.6824850000, 1.1370000000, 1.5913900000", \
                        "0.1495790000, 0.1566370000, 0.1733730000, 0.2180330000, 0.3416590000, 0.5093660000, 0.6825510000, 1.1370000000, 1.5913900000", \
                        "0.1688740000, 0.1761840000, 0.1948740000, 0.2413770000, 0.3572010000, 0.5189450000, 0.6866230000, 1.1370000000, 1.5913900000", \
                        "0.2159280000, 0.2237440000, 0.2434850000, 0.2920860000, 0.4100540000, 0.5567490000, 0.7135850000, 1.1442000000, 1.5914600000", \
                        "0.2607020000, 0.2692040000, 0.2905550000, 0.3422880000, 0.4637430000, 0.6112500000, 0.7568100000, 1.1675300000, 1.6014500000");
                }
                fall_transition ("del_1_11_9") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0087697900, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0174682000, 0.0181826000, 0.0206681000, 0.0266232000, 0.0421181000, 0.0623146000, 0.0826356000, 0.1359420000, 0.1894380000", \
                        "0.0174034000, 0.0180990000, 0.0202758000, 0.0260480000, 0.0418614000, 0.0622367000, 0.0826132000, 0.1359430000, 0.1894340000", \
                        "0.0216669000, 0.0223273000, 0.0241075000, 0.0288825000, 0.0426416000, 0.0620340000, 0.0824849000, 0.1359060000, 0.1894310000", \
                        "0.0280313000, 0.0287374000, 0.0309325000, 0.0357495000, 0.0475279000, 0.0648623000, 0.0836158000, 0.1358740000, 0.1894260000", \
                        "0.0332846000, 0.0343294000, 0.0366602000, 0.0423452000, 0.0546996000, 0.0703949000, 0.0875839000, 0.1367410000, 0.1894010000", \
                        "0.0442345000, 0.0456072000, 0.0486094000, 0.0557777000, 0.0711569000, 0.0877641000, 0.1027370000, 0.1457450000, 0.1935100000", \
                        "0.0541830000, 0.0556583000, 0.0593084000, 0.0676814000, 0.0855762000, 0.1044910000, 0.1210140000, 0.1604610000, 0.2040740000", \
                        "0.0744061000, 0.0763717000, 0.0811621000, 0.0921009000, 0.1148570000, 0.1384830000, 0.1586300000, 0.2027570000, 0.2413580000", \
                        "0.0924899000, 0.0948765000, 0.1006700000, 0.1138720000, 0.1409010000, 0.1684860000, 0.1917980000, 0.2421560000, 0.2847250000", \
                        "0.1295390000, 0.1327810000, 0.1406700000, 0.1583160000, 0.1938710000, 0.2294060000, 0.2589130000, 0.3215990000, 0.3735440000", \
                        "0.1626550000, 0.1666700000, 0.1763700000, 0.1979900000, 0.2410000000, 0.2834180000, 0.3183150000, 0.3916010000, 0.4516490000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0899240000, 0.0959719000, 0.1115120000, 0.1313790000, 0.1510110000, 0.2014130000, 0.2513600000, 0.3803370000, 0.5088710000, 0.8422350000, 1.1753400000", \
                        "0.0913421000, 0.0974055000, 0.1130340000, 0.1330980000, 0.1529550000, 0.2039020000, 0.2542780000, 0.3839580000, 0.5128850000, 0.8467440000, 1.1800800000", \
                        "0.1008900000, 0.1068090000, 0.1221790000, 0.1420490000, 0.1618110000, 0.2127660000, 0.2633130000, 0.3935520000, 0.5229440000, 0.8575520000, 1.1912800000", \
                        "0.1143640000, 0.1201590000, 0.1352890000, 0.1549490000, 0.1745570000, 0.2252440000, 0.2756620000, 0.4058880000, 0.5354290000, 0.8704610000, 1.2045000000", \
                        "0.1287610000, 0.1344050000, 0.1492790000, 0.1687490000, 0.1882290000, 0.2386870000, 0.2889510000, 0.4189850000, 0.5485010000, 0.8836860000, 1.2179000000", \
                        "0.1639790000, 0.1695570000, 0.1832790000, 0.2019820000, 0.2211030000, 0.2711050000, 0.3210730000, 0.4506210000, 0.5798970000, 0.9149770000, 1.2493300000", \
                        "0.1950580000, 0.2016030000, 0.2176790000, 0.2369610000, 0.2551300000, 0.3044220000, 0.3541280000, 0.4832400000, 0.6122460000, 0.9470050000, 1.2812900000", \
                        "0.2550740000, 0.2634310000, 0.2838870000, 0.3083180000, 0.3308940000, 0.3835170000, 0.4318790000, 0.5600340000, 0.6884630000, 1.0223700000, 1.3562600000", \
                        "0.3059130000, 0.3157430000, 0.3398150000, 0.3685320000, 0.3950250000, 0.4564440000, 0.5105550000, 0.6379810000, 0.7658520000, 1.0989000000, 1.4323200000", \
                        "0.4058510000, 0.4182980000, 0.4488710000, 0.4854480000, 0.5192140000, 0.5974230000, 0.6659810000, 0.8171900000, 0.9465510000, 1.2775700000, 1.6098200000", \
                        "0.4934370000, 0.5078310000, 0.5432890000, 0.5858900000, 0.6253530000, 0.7170210000, 0.7974670000, 0.9744400000, 1.1234600000, 1.4581600000, 1.7891600000");
                }
                cell_fall ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0171462000, 0.0178598000, 0.0196392000, 0.0219650000, 0.0242449000, 0.0300917000, 0.0358912000, 0.0509005000, 0.0658592000, 0.1046660000, 0.1434390000", \
                        "0.0219807000, 0.0227030000, 0.0246005000, 0.0269183000, 0.0292656000, 0.0351527000, 0.0409753000, 0.0560124000, 0.0709850000, 0.1098050000, 0.1485840000", \
                        "0.0305283000, 0.0316284000, 0.0343035000, 0.0374083000, 0.0402191000, 0.0466565000, 0.0525179000, 0.0675752000, 0.0825607000, 0.1213940000, 0.1601860000", \
                        "0.0365344000, 0.0379974000, 0.0415025000, 0.0456160000, 0.0493602000, 0.0577579000, 0.0650252000, 0.0808725000, 0.0958422000, 0.1346660000, 0.1734510000", \
                        "0.0406121000, 0.0423394000, 0.0465912000, 0.0515467000, 0.0560395000, 0.0661782000, 0.0748705000, 0.0935853000, 0.1091620000, 0.1479380000, 0.1867010000", \
                        "0.0459659000, 0.0483321000, 0.0540033000, 0.0605964000, 0.0665756000, 0.0800753000, 0.0915787000, 0.1161960000, 0.1363900000, 0.1786380000, 0.2173080000", \
                        "0.0482578000, 0.0511013000, 0.0579751000, 0.0659919000, 0.0732485000, 0.0895877000, 0.1035070000, 0.1331530000, 0.1573590000, 0.2075140000, 0.2480430000", \
                        "0.0473744000, 0.0511812000, 0.0603794000, 0.0711222000, 0.0808366000, 0.1027200000, 0.1213070000, 0.1607540000, 0.1927640000, 0.2585860000, 0.3110810000", \
                        "0.0416439000, 0.0462747000, 0.0574370000, 0.0704940000, 0.0822755000, 0.1088310000, 0.1313840000, 0.1791560000, 0.2178060000, 0.2969390000, 0.3597520000", \
                        "0.0186765000, 0.0248987000, 0.0399014000, 0.0574188000, 0.0732394000, 0.1088420000, 0.1390550000, 0.2029610000, 0.2545250000, 0.3595590000, 0.4423970000", \
                        "-0.0121126000, -0.0045513600, 0.0137042000, 0.0350125000, 0.0542615000, 0.0975569000, 0.1342610000, 0.2118390000, 0.2743520000, 0.4013950000, 0.5012510000");
                }
                rise_transition ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.1155450000, 0.1235030000, 0.1440480000, 0.1704780000, 0.1967390000, 0.2646060000, 0.3322020000, 0.5074490000, 0.6824910000, 1.1370000000, 1.5913900000", \
                        "0.1149920000, 0.1230220000, 0.1437290000, 0.1702940000, 0.1966470000, 0.2645710000, 0.3322020000, 0.5074430000, 0.6824850000, 1.1369900000, 1.5913900000", \
                        "0.1136990000, 0.1218810000, 0.1429260000, 0.1697930000, 0.1963330000, 0.2645030000, 0.3321830000, 0.5074450000, 0.6824850000, 1.1370000000, 1.5913900000", \
                        "0.1117860000, 0.1200370000, 0.1415020000, 0.1688350000, 0.1957340000, 0.2643420000, 0.3321290000, 0.5074480000, 0.6824890000, 1.1369900000, 1.5913900000", \
                        "0.1129820000, 0.1206210000, 0.1407090000, 0.1672800000, 0.1946100000, 0.2639950000, 0.3320320000, 0.5074440000, 0.6824910000, 1.1370000000, 1.5913900000", \
                        "0.1219050000, 0.1286720000, 0.1467350000, 0.1708760000, 0.1956550000, 0.2622730000, 0.3311480000, 0.5074130000, 0.6824900000, 1.1370000000, 1.5913900000", \
                        "0.1351890000, 0.1413830000, 0.1578670000, 0.1800900000, 0.2030670000, 0.2655310000, 0.3308530000, 0.5071970000, 0.6824820000, 1.1370000000, 1.5913900000", \
                        "0.1633900000, 0.1711320000, 0.1904340000, 0.2112660000, 0.2314410000, 0.2865280000, 0.3451780000, 0.5085860000, 0.6816280000, 1.1370000000, 1.5913900000", \
                        "0.1870550000, 0.1952820000, 0.2157360000, 0.2407610000, 0.2644420000, 0.3172940000, 0.3710040000, 0.5226860000, 0.6861900000, 1.1369800000, 1.5913900000", \
                        "0.2359470000, 0.2457520000, 0.2697640000, 0.2986570000, 0.3256100000, 0.3893500000, 0.4472190000, 0.5824260000, 0.7279280000, 1.1442700000, 1.5911500000", \
                        "0.2773200000, 0.2886030000, 0.3162560000, 0.3492930000, 0.3798710000, 0.4512220000, 0.5148640000, 0.6597180000, 0.7938050000, 1.1795200000, 1.6020600000");
                }
                fall_transition ("del_1_11_11") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0012991000, 0.0033753300, 0.0060725600, 0.0087697900, 0.0157777450, 0.0227857000, 0.0409938000, 0.0592019000, 0.1065104500, 0.1538190000");
                    values("0.0117663000, 0.0124926000, 0.0148434000, 0.0176688000, 0.0205294000, 0.0282763000, 0.0360708000, 0.0564451000, 0.0767821000, 0.1295860000, 0.1824930000", \
                        "0.0125862000, 0.0133124000, 0.0152031000, 0.0176849000, 0.0207098000, 0.0283722000, 0.0361365000, 0.0563996000, 0.0767721000, 0.1296020000, 0.1824930000", \
                        "0.0181559000, 0.0189333000, 0.0204675000, 0.0226487000, 0.0248016000, 0.0311384000, 0.0378795000, 0.0567978000, 0.0767789000, 0.1296040000, 0.1824850000", \
                        "0.0239285000, 0.0246910000, 0.0270128000, 0.0296413000, 0.0322481000, 0.0382591000, 0.0438801000, 0.0604823000, 0.0785894000, 0.1295930000, 0.1824910000", \
                        "0.0292119000, 0.0302362000, 0.0328940000, 0.0360304000, 0.0388763000, 0.0457499000, 0.0518963000, 0.0667160000, 0.0832459000, 0.1309390000, 0.1824980000", \
                        "0.0401912000, 0.0416210000, 0.0448091000, 0.0487245000, 0.0523748000, 0.0607837000, 0.0682018000, 0.0849710000, 0.0996051000, 0.1408960000, 0.1874090000", \
                        "0.0502901000, 0.0518480000, 0.0556658000, 0.0602376000, 0.0644167000, 0.0741605000, 0.0827482000, 0.1018500000, 0.1182700000, 0.1565010000, 0.1986600000", \
                        "0.0710410000, 0.0731154000, 0.0781287000, 0.0839743000, 0.0893808000, 0.1016870000, 0.1124130000, 0.1360670000, 0.1561330000, 0.1997490000, 0.2373260000", \
                        "0.0898136000, 0.0922833000, 0.0982904000, 0.1053100000, 0.1116880000, 0.1262470000, 0.1388440000, 0.1663560000, 0.1895130000, 0.2393950000, 0.2813060000", \
                        "0.1286160000, 0.1319320000, 0.1398910000, 0.1491980000, 0.1575900000, 0.1765650000, 0.1928340000, 0.2279790000, 0.2572010000, 0.3192530000, 0.3705840000", \
                        "0.1637640000, 0.1677890000, 0.1774610000, 0.1887000000, 0.1988330000, 0.2216300000, 0.2410650000, 0.2827730000, 0.3171780000, 0.3896320000, 0.4490200000");
                }
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
