library ("wovel_sky130_fd_sc_hd__ss_n40C_1v44") {
    /* Written by Wovel (bin/wovel characterize): sky130_fd_sc_hd__* cells at
       ss_n40C_1v44 from the project's own ngspice runs of the kit's netlists
       (9 x 9 grid, 140 decks). Header conventions (units,
       thresholds, derate, operating conditions) as the kit's header of this corner. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.44;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 5;
    default_operating_conditions : "ss_n40C_1v44";
    voltage_map (KAPWR, 1.44);
    voltage_map (LOWLVPWR, 1.44);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.44);
    voltage_map (VPWR, 1.44);
    voltage_map (VPWRIN, 1.44);
    operating_conditions ("ss_n40C_1v44") {
        voltage : 1.44;
        process : 1;
        temperature : -40;
        tree_type : "balanced_tree";
    }
    lu_table_template ("wovel_inv_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
        index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
    }
    lu_table_template ("wovel_xor2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
        index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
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
            direction : "input";
            capacitance : 0.003607282;
            rise_capacitance : 0.003608028;
            fall_capacitance : 0.003606536;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.3301;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wovel_inv_2") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.03798171, 0.04640601, 0.06375058, 0.1007427, 0.181534, 0.3613096, 0.7647832, 1.67316, 3.718632", \
                        "0.04461934, 0.0525902, 0.06974151, 0.1069261, 0.1882183, 0.3684467, 0.7723857, 1.680896, 3.726431", \
                        "0.06042564, 0.06814337, 0.08494091, 0.1218662, 0.2033762, 0.3841439, 0.7886496, 1.697431, 3.743102", \
                        "0.09616242, 0.1036891, 0.1201836, 0.1566823, 0.2378939, 0.4189077, 0.8240044, 1.733244, 3.779179", \
                        "0.1726338, 0.1819387, 0.198583, 0.234673, 0.3153928, 0.4960858, 0.9014624, 1.811269, 3.857654", \
                        "0.3192957, 0.3351799, 0.362591, 0.4061141, 0.4862192, 0.6663128, 1.071347, 1.981429, 4.028377", \
                        "0.6019959, 0.6300165, 0.6775147, 0.7512071, 0.8586398, 1.038902, 1.443134, 2.352787, 4.399993", \
                        "1.149991, 1.201595, 1.287043, 1.415764, 1.597959, 1.848728, 2.255109, 3.163535, 5.21014", \
                        "2.209455, 2.309477, 2.470581, 2.704644, 3.023791, 3.448956, 4.017253, 4.930577, 6.975072");
                }
                cell_fall ("wovel_inv_2") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.01310757, 0.01497858, 0.01867927, 0.02663396, 0.0442664, 0.08376855, 0.1724846, 0.3725537, 0.8231123", \
                        "0.01898544, 0.0208014, 0.02456613, 0.03259067, 0.05026673, 0.08979147, 0.1786218, 0.3786957, 0.8292565", \
                        "0.0297313, 0.03253422, 0.03736249, 0.04562903, 0.0633471, 0.1028986, 0.1917979, 0.3918794, 0.8424433", \
                        "0.04765929, 0.05211899, 0.05988816, 0.07241395, 0.09194997, 0.1314725, 0.2203822, 0.4204609, 0.8710243", \
                        "0.07784359, 0.08518314, 0.09784231, 0.1180328, 0.1485741, 0.1939597, 0.2826856, 0.4826831, 0.9332108", \
                        "0.127844, 0.1404901, 0.1618951, 0.1952273, 0.2444633, 0.3155705, 0.41875, 0.618216, 1.068505", \
                        "0.2070239, 0.2300598, 0.2681214, 0.3254622, 0.4072239, 0.521703, 0.6829845, 0.9141466, 1.363189", \
                        "0.3213632, 0.3653573, 0.4365668, 0.5403111, 0.6820843, 0.8725175, 1.131806, 1.492143, 2.007169", \
                        "0.4547889, 0.541324, 0.6795719, 0.8759148, 1.13396, 1.464799, 1.895877, 2.474203, 3.274059");
                }
                rise_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.02429039, 0.03375378, 0.05501757, 0.1029151, 0.2107956, 0.4534621, 1.000105, 2.230498, 5.001449", \
                        "0.0243061, 0.03375449, 0.05501904, 0.1029157, 0.2107972, 0.4534627, 1.000103, 2.230497, 5.001449", \
                        "0.02430885, 0.03377765, 0.05502553, 0.1029195, 0.2108015, 0.4534639, 1.000105, 2.230498, 5.001449", \
                        "0.02445397, 0.03377357, 0.05502736, 0.1029174, 0.2108013, 0.4534637, 1.000104, 2.230498, 5.001449", \
                        "0.03466622, 0.04095743, 0.05806199, 0.1029225, 0.210801, 0.4534639, 1.000105, 2.230498, 5.001449", \
                        "0.06129129, 0.07019303, 0.08578486, 0.1179715, 0.2123825, 0.4534639, 1.000105, 2.230498, 5.00145", \
                        "0.1130526, 0.1267286, 0.1503501, 0.187825, 0.2547298, 0.4594177, 1.000104, 2.230497, 5.001449", \
                        "0.2202656, 0.2406133, 0.2755935, 0.3311306, 0.4151991, 0.5597124, 1.014664, 2.230498, 5.001449", \
                        "0.4542002, 0.4828262, 0.5318186, 0.6106183, 0.7326062, 0.9167434, 1.236468, 2.260781, 5.001449");
                }
                fall_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.005234807, 0.007235141, 0.01174527, 0.02190995, 0.04480661, 0.09631323, 0.2123521, 0.4735038, 1.061648", \
                        "0.005639828, 0.007377379, 0.01175837, 0.02191618, 0.04480915, 0.09631415, 0.2123527, 0.4735038, 1.061648", \
                        "0.009058202, 0.01079306, 0.01401567, 0.0226143, 0.04482242, 0.09632125, 0.2123489, 0.4735037, 1.061648", \
                        "0.01518039, 0.01776132, 0.02244292, 0.03043615, 0.04801882, 0.09631768, 0.2123542, 0.4735033, 1.061647", \
                        "0.02696845, 0.03086138, 0.03783749, 0.04948283, 0.06792807, 0.1054194, 0.2124464, 0.4735038, 1.061648", \
                        "0.05058922, 0.05652544, 0.06696611, 0.08398964, 0.1105431, 0.1513812, 0.233857, 0.4737322, 1.061648", \
                        "0.09985357, 0.1090003, 0.1246078, 0.1493993, 0.1875857, 0.2461004, 0.3359249, 0.5203603, 1.061943", \
                        "0.2043355, 0.219156, 0.2431344, 0.2793446, 0.3337089, 0.4169106, 0.5453987, 0.7431997, 1.160005", \
                        "0.4244177, 0.4503274, 0.4899069, 0.545347, 0.6234172, 0.7401707, 0.9218245, 1.204633, 1.641589");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584;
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
            direction : "input";
            capacitance : 0.003321459;
            rise_capacitance : 0.003335958;
            fall_capacitance : 0.00330696;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002923596;
            rise_capacitance : 0.00290575;
            fall_capacitance : 0.002941442;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.07305;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B==1'b0";
                cell_rise ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1417921, 0.1665465, 0.2115447, 0.2933289, 0.4425945, 0.7175193, 1.227229, 2.177085, 3.946933", \
                        "0.1479029, 0.1726154, 0.2175552, 0.2993738, 0.4488306, 0.7239569, 1.233821, 2.1836, 3.953346", \
                        "0.1603861, 0.1848407, 0.229434, 0.3110202, 0.4606339, 0.7363106, 1.246798, 2.196813, 3.966588", \
                        "0.1864107, 0.2106524, 0.2549882, 0.3363697, 0.4860211, 0.7622354, 1.273628, 2.224397, 3.994549", \
                        "0.2362664, 0.2603275, 0.3044196, 0.3855047, 0.5349355, 0.8112341, 1.323218, 2.274877, 4.045774", \
                        "0.3237477, 0.3476415, 0.3914375, 0.472112, 0.6211653, 0.8972066, 1.409289, 2.361535, 4.133291", \
                        "0.4754157, 0.4992323, 0.5429059, 0.6233488, 0.7719661, 1.047453, 1.559227, 2.511577, 4.283915", \
                        "0.7356028, 0.7592662, 0.8027386, 0.8828735, 1.031228, 1.306383, 1.817578, 2.769498, 4.541913", \
                        "1.169751, 1.193415, 1.236274, 1.315641, 1.463247, 1.737768, 2.24836, 3.19963, 4.971384");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.2689691, 0.2755407, 0.2855336, 0.301473, 0.3234617, 0.3573036, 0.4129845, 0.5056817, 0.6727953", \
                        "0.2732348, 0.2798139, 0.2898266, 0.3057487, 0.3277645, 0.3616325, 0.4175707, 0.5102815, 0.6774023", \
                        "0.2867473, 0.2932867, 0.3032676, 0.3191443, 0.3411645, 0.3750449, 0.4310609, 0.523777, 0.6908999", \
                        "0.3210815, 0.3275819, 0.3375123, 0.3533254, 0.375332, 0.4092062, 0.4652157, 0.5579198, 0.7250324", \
                        "0.3974856, 0.4039586, 0.4138547, 0.4297859, 0.4517916, 0.485672, 0.5419421, 0.6346241, 0.8017153", \
                        "0.5596943, 0.5661367, 0.5759985, 0.5920094, 0.6140753, 0.6480338, 0.7046438, 0.7973297, 0.9644053", \
                        "0.9073482, 0.913853, 0.923802, 0.939892, 0.9621291, 0.9962801, 1.053126, 1.145887, 1.31298", \
                        "1.611584, 1.619323, 1.631024, 1.649509, 1.674477, 1.711788, 1.772439, 1.867473, 2.03543", \
                        "3.002154, 3.012334, 3.027489, 3.050601, 3.081047, 3.124868, 3.193755, 3.294763, 3.465593");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.09374534, 0.1228729, 0.1770581, 0.2779991, 0.4660592, 0.8165141, 1.46953, 2.687661, 4.958272", \
                        "0.09374712, 0.1228738, 0.1770584, 0.2780005, 0.4660596, 0.8165135, 1.46953, 2.687652, 4.958272", \
                        "0.09379864, 0.1229147, 0.1770766, 0.2780122, 0.4660661, 0.8165148, 1.469546, 2.687667, 4.958276", \
                        "0.09375874, 0.1228907, 0.1770663, 0.2780094, 0.4660628, 0.8165128, 1.469543, 2.687667, 4.958277", \
                        "0.09361621, 0.122808, 0.1770509, 0.2780138, 0.4660655, 0.8165138, 1.469545, 2.687666, 4.958277", \
                        "0.0939672, 0.1230353, 0.1770876, 0.277973, 0.4660463, 0.8165356, 1.469555, 2.687672, 4.95828", \
                        "0.09494356, 0.1240092, 0.1780353, 0.2785789, 0.4663261, 0.8165591, 1.469571, 2.687696, 4.958291", \
                        "0.09715243, 0.1258096, 0.1795885, 0.2801066, 0.4676485, 0.8174129, 1.469853, 2.68771, 4.958332", \
                        "0.1089486, 0.1344022, 0.1848708, 0.2833133, 0.4701265, 0.8195737, 1.471453, 2.688467, 4.958468");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03443846, 0.03784434, 0.04380012, 0.05426256, 0.07251894, 0.1043428, 0.1618368, 0.2712391, 0.4828078", \
                        "0.03444868, 0.03785442, 0.04381862, 0.05427925, 0.07253986, 0.1043616, 0.1618582, 0.2712579, 0.4828115", \
                        "0.03446824, 0.03787528, 0.04384198, 0.05430614, 0.07256048, 0.1043779, 0.1618674, 0.2712632, 0.4828169", \
                        "0.03446833, 0.03788124, 0.04384369, 0.0542926, 0.07254578, 0.1043595, 0.1618556, 0.2712629, 0.4828264", \
                        "0.03446743, 0.0378864, 0.04385804, 0.05429003, 0.0725169, 0.1043201, 0.1618322, 0.2712599, 0.4828202", \
                        "0.03453725, 0.03797448, 0.0439721, 0.05439216, 0.07253371, 0.1042797, 0.1617807, 0.271232, 0.4828174", \
                        "0.03560506, 0.03893971, 0.04477421, 0.05495221, 0.07286864, 0.1044287, 0.161813, 0.2712349, 0.4828154", \
                        "0.04530564, 0.04885271, 0.05491086, 0.06515804, 0.08305239, 0.114292, 0.1702853, 0.2771373, 0.4854425", \
                        "0.06624705, 0.07004804, 0.07650765, 0.08708738, 0.1053457, 0.1368374, 0.1914166, 0.2934815, 0.4951268");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B==1'b1";
                cell_rise ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1946542, 0.2181783, 0.2614828, 0.3431608, 0.4910048, 0.7653645, 1.277571, 2.227881, 3.99832", \
                        "0.1997895, 0.2235275, 0.2671418, 0.3492007, 0.4974071, 0.7720643, 1.284847, 2.235308, 4.005834", \
                        "0.2138439, 0.2376528, 0.281459, 0.3638475, 0.5125344, 0.7876742, 1.300941, 2.251676, 4.022369", \
                        "0.2480804, 0.2718104, 0.3155452, 0.3979415, 0.5469259, 0.8225856, 1.33643, 2.287634, 4.058643", \
                        "0.3246917, 0.3483084, 0.3918636, 0.4741787, 0.6230071, 0.898803, 1.41342, 2.36524, 4.136762", \
                        "0.4875809, 0.5111197, 0.5545443, 0.6367922, 0.7853242, 1.060818, 1.575872, 2.528074, 4.300203", \
                        "0.8321747, 0.8583124, 0.9037209, 0.9858818, 1.134345, 1.409641, 1.924517, 2.876578, 4.649001", \
                        "1.52059, 1.557248, 1.619521, 1.724103, 1.889895, 2.16724, 2.682347, 3.634449, 5.406832", \
                        "2.879988, 2.939652, 3.037886, 3.194017, 3.428355, 3.782019, 4.32773, 5.282332, 7.055871");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03434473, 0.03875484, 0.04663886, 0.06078184, 0.08641097, 0.1333886, 0.2201272, 0.3814969, 0.6818013", \
                        "0.04033228, 0.04474406, 0.05263078, 0.06677824, 0.09240913, 0.1393884, 0.2261209, 0.3874901, 0.6877909", \
                        "0.05264447, 0.0570408, 0.0649178, 0.07906527, 0.1047005, 0.1516846, 0.2385165, 0.3998876, 0.7001887", \
                        "0.07796688, 0.08266913, 0.0906829, 0.1047803, 0.1304172, 0.1774263, 0.264278, 0.425663, 0.7259719", \
                        "0.1248384, 0.1310267, 0.1413537, 0.1582654, 0.1858475, 0.2330356, 0.3200103, 0.4814785, 0.7818358", \
                        "0.2076863, 0.2170798, 0.2324535, 0.2566148, 0.293554, 0.3502868, 0.4406191, 0.602518, 0.9031255", \
                        "0.350773, 0.3661666, 0.3911446, 0.4297441, 0.4866466, 0.568104, 0.6855725, 0.8639009, 1.165944", \
                        "0.593023, 0.6197744, 0.6628354, 0.728407, 0.8228746, 0.9535226, 1.130611, 1.373867, 1.728065", \
                        "0.9856597, 1.034878, 1.11341, 1.231181, 1.396996, 1.619644, 1.91052, 2.289083, 2.790707");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1235091, 0.153114, 0.2079972, 0.3097872, 0.4987615, 0.8501712, 1.504219, 2.723204, 4.994668", \
                        "0.1234938, 0.1531295, 0.2079577, 0.3097954, 0.4987616, 0.8501646, 1.504177, 2.723189, 4.994668", \
                        "0.1235325, 0.1531661, 0.2080243, 0.3098057, 0.4987569, 0.8501368, 1.504162, 2.723187, 4.994671", \
                        "0.1235045, 0.1531513, 0.2080242, 0.3098004, 0.4987566, 0.8501348, 1.504154, 2.723184, 4.994671", \
                        "0.1235063, 0.1531499, 0.208022, 0.3098003, 0.4987558, 0.8501343, 1.504152, 2.723187, 4.994671", \
                        "0.1237942, 0.1532592, 0.2080383, 0.309798, 0.4987548, 0.8501346, 1.50416, 2.723187, 4.994671", \
                        "0.1467924, 0.1729213, 0.2220999, 0.3162138, 0.4991144, 0.850134, 1.504161, 2.723187, 4.994671", \
                        "0.2128167, 0.2443573, 0.2980286, 0.387292, 0.5467977, 0.8665903, 1.504167, 2.723188, 4.994671", \
                        "0.3596809, 0.4018008, 0.4695324, 0.5750302, 0.746525, 1.030522, 1.584018, 2.731976, 4.994671");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.02130676, 0.02627516, 0.03545994, 0.05251807, 0.08434214, 0.1438664, 0.2551321, 0.4629695, 0.8505861", \
                        "0.0212927, 0.02626478, 0.03545202, 0.05250707, 0.08433757, 0.143864, 0.2551384, 0.4629728, 0.8505852", \
                        "0.02112988, 0.02614974, 0.03539673, 0.05249505, 0.0843343, 0.1438716, 0.255138, 0.4629782, 0.8505838", \
                        "0.02337596, 0.02784294, 0.0363707, 0.0527489, 0.08423863, 0.1438514, 0.2551339, 0.4629751, 0.8505849", \
                        "0.03154261, 0.03655714, 0.04532669, 0.06063936, 0.08892065, 0.1451451, 0.2551202, 0.4629757, 0.8505846", \
                        "0.04883289, 0.0554593, 0.06645781, 0.08438167, 0.1138654, 0.1642379, 0.2635571, 0.4635739, 0.8505849", \
                        "0.08256844, 0.09263689, 0.1087492, 0.1333548, 0.1700457, 0.2264093, 0.3196567, 0.4942931, 0.8565917", \
                        "0.149192, 0.1654684, 0.1909127, 0.2282587, 0.2807322, 0.3538981, 0.4611559, 0.6345322, 0.9464949", \
                        "0.2865327, 0.3140435, 0.3561698, 0.4156119, 0.4954068, 0.600483, 0.7424335, 0.9469307, 1.271539");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A==1'b0";
                cell_rise ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1863177, 0.2084985, 0.2491702, 0.3243572, 0.465056, 0.7309621, 1.232999, 2.177319, 3.943794", \
                        "0.1916111, 0.214014, 0.2552193, 0.3314331, 0.4734067, 0.7401019, 1.242103, 2.185779, 3.951534", \
                        "0.1990448, 0.2218699, 0.2639357, 0.3417267, 0.4859363, 0.7549177, 1.258224, 2.201817, 3.966821", \
                        "0.2180066, 0.2413506, 0.2843143, 0.3635458, 0.5098006, 0.7813079, 1.287089, 2.231944, 3.996881", \
                        "0.2588241, 0.2824446, 0.3259145, 0.4060142, 0.5536722, 0.8270605, 1.33504, 2.281987, 4.048067", \
                        "0.3344355, 0.3583343, 0.4022403, 0.4833817, 0.6319108, 0.9066165, 1.416251, 2.365075, 4.132935", \
                        "0.4718897, 0.4957395, 0.5395961, 0.6204237, 0.769715, 1.046009, 1.556903, 2.507233, 4.276722", \
                        "0.7126491, 0.7363481, 0.7799716, 0.8604068, 1.00924, 1.285133, 1.797403, 2.749376, 4.520232", \
                        "1.114978, 1.138717, 1.181698, 1.261129, 1.408969, 1.683869, 2.194933, 3.147186, 4.919727");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.2498458, 0.2565256, 0.2665893, 0.2813645, 0.3032321, 0.3369553, 0.3909359, 0.4835661, 0.6506077", \
                        "0.2513527, 0.2580641, 0.2681873, 0.2830419, 0.305002, 0.3388102, 0.3930215, 0.4856897, 0.6527532", \
                        "0.2617713, 0.2684221, 0.2785003, 0.2933661, 0.3153612, 0.3492144, 0.4035517, 0.4962383, 0.6633107", \
                        "0.2924655, 0.2990052, 0.3089636, 0.3237238, 0.3456925, 0.3795368, 0.4339121, 0.5265744, 0.6936292", \
                        "0.36476, 0.3712092, 0.3810521, 0.3957157, 0.4176609, 0.4514922, 0.505843, 0.5984532, 0.7654572", \
                        "0.5250888, 0.5314773, 0.5412761, 0.5559613, 0.5779937, 0.6119279, 0.6663174, 0.7589075, 0.9258609", \
                        "0.8753014, 0.8819387, 0.8920294, 0.9069828, 0.9292949, 0.9635179, 1.018168, 1.11087, 1.27782", \
                        "1.563455, 1.572334, 1.58564, 1.604739, 1.631367, 1.669119, 1.726698, 1.821767, 1.990488", \
                        "2.871899, 2.884722, 2.90367, 2.930386, 2.966853, 3.01593, 3.082644, 3.182376, 3.351647");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1235224, 0.1531191, 0.2080017, 0.3097887, 0.4987644, 0.8501736, 1.504162, 2.723183, 4.994672", \
                        "0.1235311, 0.1531441, 0.2079612, 0.3097921, 0.4987647, 0.8501667, 1.504151, 2.723185, 4.99467", \
                        "0.1235435, 0.1531701, 0.2080203, 0.3098075, 0.4987556, 0.8501333, 1.504156, 2.723186, 4.99467", \
                        "0.1235443, 0.1531609, 0.2080242, 0.3098074, 0.4987545, 0.8501477, 1.504157, 2.723186, 4.99467", \
                        "0.1233946, 0.1530739, 0.2080035, 0.3098071, 0.4987557, 0.8501339, 1.504157, 2.723186, 4.99467", \
                        "0.1086243, 0.1397028, 0.1964137, 0.3011856, 0.496144, 0.8501342, 1.504157, 2.723186, 4.99467", \
                        "0.1033291, 0.1327341, 0.1874441, 0.289476, 0.4812495, 0.83715, 1.501223, 2.723186, 4.99467", \
                        "0.1036113, 0.1325434, 0.1865967, 0.287469, 0.4757036, 0.8273571, 1.484716, 2.711416, 4.99467", \
                        "0.1148602, 0.1406251, 0.191156, 0.2894998, 0.476397, 0.8262644, 1.479384, 2.700052, 4.976399");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03446042, 0.03789429, 0.04394845, 0.05459211, 0.07300885, 0.1048523, 0.1622375, 0.2714646, 0.4828825", \
                        "0.0344701, 0.03791075, 0.04397941, 0.05462654, 0.07304049, 0.1048742, 0.162247, 0.271472, 0.482886", \
                        "0.03448615, 0.03793233, 0.04399494, 0.05464039, 0.07303303, 0.1048704, 0.1622411, 0.2714712, 0.4828869", \
                        "0.03448332, 0.03792275, 0.04398332, 0.05457755, 0.0729501, 0.1047907, 0.1621945, 0.2714552, 0.4828863", \
                        "0.03450869, 0.03795567, 0.04400033, 0.0545414, 0.07283486, 0.1046566, 0.1621116, 0.2714188, 0.4828763", \
                        "0.03470849, 0.03820559, 0.04424416, 0.05469607, 0.07282223, 0.1045289, 0.1619914, 0.2713552, 0.4828605", \
                        "0.03754307, 0.04077124, 0.04640983, 0.05630196, 0.07381737, 0.105059, 0.1622188, 0.2714336, 0.4828814", \
                        "0.05627198, 0.0598842, 0.06589491, 0.07549615, 0.09104086, 0.1189952, 0.1729319, 0.279625, 0.4874347", \
                        "0.09176967, 0.09596852, 0.1030374, 0.1143256, 0.1316266, 0.1579446, 0.2035952, 0.2978199, 0.4969864");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A==1'b1";
                cell_rise ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1436222, 0.1684039, 0.2129332, 0.2953267, 0.443415, 0.717516, 1.229596, 2.179253, 3.948968", \
                        "0.1471539, 0.1720488, 0.2171248, 0.3004737, 0.4495933, 0.7245215, 1.237187, 2.187175, 3.957084", \
                        "0.1599363, 0.1843698, 0.2291978, 0.312894, 0.4630539, 0.7391896, 1.252869, 2.203531, 3.973849", \
                        "0.193752, 0.2175731, 0.2615723, 0.3445434, 0.4947672, 0.7718793, 1.286887, 2.238664, 4.009747", \
                        "0.270316, 0.2937482, 0.337087, 0.4192089, 0.5683793, 0.8451736, 1.361283, 2.314415, 4.086723", \
                        "0.4332116, 0.4564995, 0.4994856, 0.581131, 0.7293105, 1.004859, 1.520755, 2.47442, 4.248041", \
                        "0.7640199, 0.7942207, 0.8449243, 0.9297515, 1.077655, 1.35246, 1.86728, 2.820006, 4.59387", \
                        "1.417584, 1.463359, 1.536659, 1.652623, 1.828718, 2.109333, 2.624006, 3.575971, 5.348901", \
                        "2.699461, 2.779469, 2.902824, 3.085206, 3.341949, 3.712421, 4.268522, 5.222859, 6.996267");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03004443, 0.03447583, 0.04238274, 0.05654633, 0.08218983, 0.1291766, 0.2158394, 0.3772105, 0.6775112", \
                        "0.03543131, 0.03986387, 0.04777424, 0.06194466, 0.08759435, 0.1345871, 0.2213534, 0.3827284, 0.6830311", \
                        "0.04762764, 0.05201413, 0.05989355, 0.074057, 0.09971416, 0.1467181, 0.2335397, 0.3949191, 0.6952257", \
                        "0.07389271, 0.07886878, 0.08694911, 0.1008814, 0.1264546, 0.1734458, 0.2602848, 0.4216682, 0.7219763", \
                        "0.118366, 0.1258761, 0.1380545, 0.1569824, 0.1853675, 0.2320728, 0.3188066, 0.4801437, 0.7804251", \
                        "0.1917456, 0.2035315, 0.2225497, 0.251828, 0.2950341, 0.3569596, 0.4468169, 0.6077364, 0.9078", \
                        "0.3119921, 0.3312228, 0.3620377, 0.4089511, 0.4770985, 0.5727982, 0.7048425, 0.8868638, 1.185665", \
                        "0.5037233, 0.5366447, 0.5888561, 0.6671555, 0.7786598, 0.9318018, 1.138121, 1.415126, 1.789204", \
                        "0.7897097, 0.8488255, 0.9416231, 1.078546, 1.269158, 1.52409, 1.858184, 2.294804, 2.868835");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.09347469, 0.1225593, 0.1767203, 0.2776449, 0.4657142, 0.8161832, 1.469201, 2.687358, 4.958001", \
                        "0.09349452, 0.1226003, 0.1767219, 0.2776328, 0.4657069, 0.8161788, 1.469198, 2.687359, 4.958001", \
                        "0.09349499, 0.1225992, 0.1767457, 0.2776368, 0.4656787, 0.8161616, 1.469198, 2.687358, 4.958001", \
                        "0.09350539, 0.1226054, 0.1767476, 0.2776403, 0.4656782, 0.8161613, 1.469199, 2.687358, 4.958001", \
                        "0.09353646, 0.1226217, 0.1767573, 0.277641, 0.4656782, 0.816161, 1.469199, 2.687359, 4.958001", \
                        "0.09754386, 0.1248045, 0.177167, 0.2776561, 0.4656781, 0.8161612, 1.469198, 2.687358, 4.958001", \
                        "0.1286567, 0.155667, 0.201705, 0.2904435, 0.4680458, 0.8161612, 1.469198, 2.687358, 4.958001", \
                        "0.1992445, 0.2317894, 0.2856628, 0.3737869, 0.5271905, 0.8386554, 1.4693, 2.687358, 4.958001", \
                        "0.3554327, 0.400367, 0.4692539, 0.5723949, 0.7394016, 1.0184, 1.559153, 2.698588, 4.958001");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.02145712, 0.02638758, 0.03552986, 0.05255391, 0.08435656, 0.1438711, 0.2551353, 0.4629747, 0.8505846", \
                        "0.02136954, 0.02632875, 0.035492, 0.05252944, 0.08434588, 0.1438675, 0.2551301, 0.4629768, 0.8505845", \
                        "0.02090603, 0.02586716, 0.03528923, 0.05246187, 0.08433458, 0.1438683, 0.2551385, 0.4629776, 0.8505841", \
                        "0.02568663, 0.02959729, 0.03738873, 0.05300061, 0.08409397, 0.1438364, 0.2551364, 0.4629745, 0.8505853", \
                        "0.03799304, 0.04374615, 0.05301298, 0.06746628, 0.09257418, 0.1458691, 0.2550976, 0.4629765, 0.8505847", \
                        "0.06112545, 0.06980458, 0.0833895, 0.1037978, 0.1337043, 0.178201, 0.2687328, 0.4634724, 0.8505828", \
                        "0.10457, 0.1184066, 0.1395279, 0.1701442, 0.2131699, 0.2733753, 0.3593731, 0.5131886, 0.8586044", \
                        "0.1899187, 0.2129223, 0.2470025, 0.2946017, 0.3589061, 0.4455495, 0.5644532, 0.7326317, 1.002478", \
                        "0.3636166, 0.4036999, 0.4611788, 0.5379231, 0.6366336, 0.764135, 0.9338817, 1.167354, 1.497201");
                }
            }
        }
    }
}
