library ("wovel_sky130_fd_sc_hd__ss_n40C_1v44") {
    /* Written by Wovel (bin/wovel characterize): sky130_fd_sc_hd__* cells at
       ss_n40C_1v44 from the project's own ngspice runs of the kit's netlists
       (9 x 9 grid (input transitions x loads), 84 decks). Header conventions (units,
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
        index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
        index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
    }
    lu_table_template ("wovel_nand2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
        index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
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
            capacitance : 0.003608361;
            rise_capacitance : 0.003608444;
            fall_capacitance : 0.003608277;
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
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.03798184, 0.04640594, 0.0637505, 0.1007394, 0.1815325, 0.3613091, 0.7647816, 1.673159, 3.718631", \
                        "0.07990765, 0.08750467, 0.1041031, 0.1407429, 0.2221108, 0.4031041, 0.8079968, 1.71705, 3.762871", \
                        "0.1503665, 0.1584837, 0.1747291, 0.2109154, 0.2917512, 0.4725593, 0.8779275, 1.78761, 3.833875", \
                        "0.2530598, 0.2660306, 0.2885305, 0.3259753, 0.4063528, 0.5866901, 0.9919164, 1.901966, 3.948708", \
                        "0.403448, 0.4229802, 0.4564835, 0.5092591, 0.592579, 0.7723856, 1.177174, 2.087184, 4.134297", \
                        "0.6268381, 0.6559198, 0.7051473, 0.7813893, 0.8923697, 1.07356, 1.477722, 2.387324, 4.434523", \
                        "0.9604725, 1.003838, 1.076152, 1.186054, 1.343008, 1.560845, 1.963932, 2.872813, 4.919692", \
                        "1.460776, 1.526143, 1.633323, 1.792766, 2.015608, 2.318938, 2.751504, 3.65906, 5.705148", \
                        "2.209458, 2.309479, 2.470582, 2.704642, 3.02379, 3.448956, 4.01725, 4.930573, 6.975068");
                }
                cell_fall ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.0131076, 0.01497859, 0.01867927, 0.02663808, 0.04426793, 0.08376895, 0.172487, 0.3725547, 0.8231125", \
                        "0.04010458, 0.04386182, 0.05040936, 0.06099342, 0.07899105, 0.1185416, 0.2074559, 0.4075397, 0.8581041", \
                        "0.06946412, 0.07598184, 0.0872746, 0.1053348, 0.1327782, 0.1749825, 0.2637905, 0.4638241, 0.9143672", \
                        "0.1062552, 0.1165083, 0.1340028, 0.1615292, 0.2026008, 0.2624972, 0.355171, 0.5549432, 1.005371", \
                        "0.1533842, 0.1690923, 0.1954399, 0.2359984, 0.2952065, 0.3798286, 0.5011389, 0.7024361, 1.152469", \
                        "0.2131813, 0.2371423, 0.2766793, 0.3361207, 0.4206461, 0.5387251, 0.7047623, 0.9417098, 1.390589", \
                        "0.2863813, 0.3230187, 0.3826233, 0.4702345, 0.5913766, 0.7561336, 0.982812, 1.30043, 1.776003", \
                        "0.3704002, 0.4266478, 0.5171751, 0.6476702, 0.8232891, 1.055203, 1.366234, 1.793421, 2.394903", \
                        "0.4548253, 0.5413471, 0.679585, 0.8759242, 1.133966, 1.464802, 1.895875, 2.474202, 3.274059");
                }
                rise_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.02429052, 0.03375371, 0.05501756, 0.1029175, 0.2107954, 0.4534621, 1.000106, 2.230498, 5.001449", \
                        "0.02432683, 0.03376426, 0.05502432, 0.102925, 0.2108007, 0.4534644, 1.000106, 2.230498, 5.001449", \
                        "0.03056662, 0.03765979, 0.05610791, 0.1029185, 0.2108007, 0.4534645, 1.000106, 2.230498, 5.001449", \
                        "0.04935726, 0.05693608, 0.07067289, 0.1083171, 0.2108004, 0.4534637, 1.000106, 2.230497, 5.00145", \
                        "0.07653149, 0.08697482, 0.105176, 0.1353546, 0.2197847, 0.4534636, 1.000107, 2.230497, 5.001449", \
                        "0.1177229, 0.1317545, 0.155985, 0.1944286, 0.2605056, 0.4615356, 1.000106, 2.230498, 5.001449", \
                        "0.1820749, 0.2003913, 0.2319023, 0.281856, 0.3573116, 0.5139156, 1.00211, 2.230498, 5.001449", \
                        "0.2853875, 0.3086134, 0.3485227, 0.4121209, 0.5088968, 0.6542463, 1.05603, 2.230497, 5.001449", \
                        "0.4541942, 0.4828224, 0.5318173, 0.6106207, 0.7326075, 0.9167442, 1.236475, 2.260782, 5.001449");
                }
                fall_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.005234806, 0.007235141, 0.01174527, 0.02191167, 0.04480681, 0.09631323, 0.2123517, 0.4735033, 1.061648", \
                        "0.01251009, 0.0147213, 0.01881741, 0.02619244, 0.04575728, 0.09631745, 0.2123458, 0.4735034, 1.061648", \
                        "0.02352379, 0.02704529, 0.03342382, 0.0440836, 0.06105738, 0.1012717, 0.2123522, 0.473504, 1.061648", \
                        "0.03973116, 0.0448034, 0.05379586, 0.0685622, 0.09171845, 0.1277667, 0.220217, 0.4735039, 1.061648", \
                        "0.06479975, 0.07174696, 0.08386839, 0.1034629, 0.1338808, 0.1805681, 0.2582771, 0.4799551, 1.061648", \
                        "0.1043721, 0.1137868, 0.1297986, 0.1551769, 0.19423, 0.2540794, 0.3459695, 0.5274387, 1.062697", \
                        "0.1671992, 0.1800729, 0.2012484, 0.2337829, 0.2831059, 0.3586941, 0.4751445, 0.6546864, 1.109436", \
                        "0.2669451, 0.2849784, 0.3135055, 0.3554851, 0.417357, 0.5116673, 0.657849, 0.8835196, 1.27143", \
                        "0.4244157, 0.4503157, 0.4898881, 0.5453405, 0.6234096, 0.7401645, 0.921828, 1.204633, 1.641588");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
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
            capacitance : 0.00180417;
            rise_capacitance : 0.001804222;
            fall_capacitance : 0.001804119;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001739967;
            rise_capacitance : 0.001749799;
            fall_capacitance : 0.001730135;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.164;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.05258282, 0.06589802, 0.09188885, 0.1435332, 0.2483289, 0.463354, 0.906076, 1.81933, 3.703168", \
                        "0.09229752, 0.1050258, 0.1308946, 0.183322, 0.2895396, 0.5059309, 0.9498149, 1.863609, 3.747733", \
                        "0.1629168, 0.1752578, 0.2005347, 0.2522774, 0.3582373, 0.5751225, 1.019829, 1.934267, 3.818791", \
                        "0.2727448, 0.2890179, 0.315463, 0.3666207, 0.4719154, 0.6884886, 1.133548, 2.048608, 3.933637", \
                        "0.4329346, 0.4571005, 0.4955716, 0.5528811, 0.6574833, 0.8733768, 1.318202, 2.233613, 4.119179", \
                        "0.6705993, 0.705976, 0.7616461, 0.8432488, 0.9588648, 1.173897, 1.618019, 2.533283, 4.419232", \
                        "1.025547, 1.077332, 1.157723, 1.273784, 1.433921, 1.660524, 2.103572, 3.01813, 4.904043", \
                        "1.558567, 1.635047, 1.751944, 1.917797, 2.142811, 2.442174, 2.8905, 3.803742, 5.688971", \
                        "2.358617, 2.47315, 2.645229, 2.884566, 3.203018, 3.619509, 4.163896, 5.074681, 6.958335");
                }
                cell_fall ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.02487385, 0.02983136, 0.03975888, 0.059938, 0.1013146, 0.1865636, 0.3622305, 0.7248428, 1.472893", \
                        "0.05505694, 0.06120999, 0.07164867, 0.09209821, 0.1336895, 0.2190671, 0.3949629, 0.7576062, 1.505672", \
                        "0.09151304, 0.1016166, 0.1182851, 0.1443089, 0.186553, 0.2719315, 0.4478539, 0.8105124, 1.558587", \
                        "0.136633, 0.1517301, 0.1763469, 0.214179, 0.2703375, 0.3578352, 0.5335597, 0.8961353, 1.644173", \
                        "0.1946117, 0.216571, 0.2518687, 0.3052142, 0.3829485, 0.4948652, 0.6724688, 1.034634, 1.782478", \
                        "0.2694871, 0.3013246, 0.3517003, 0.4263966, 0.5331274, 0.683764, 0.8976464, 1.259083, 2.00628", \
                        "0.3645845, 0.411018, 0.4833219, 0.5883764, 0.7352357, 0.9383263, 1.220835, 1.622984, 2.368292", \
                        "0.4813638, 0.5498065, 0.6547765, 0.8041657, 1.0082, 1.284047, 1.659974, 2.181082, 2.955752", \
                        "0.6153567, 0.717352, 0.8716842, 1.087042, 1.374296, 1.753242, 2.258238, 2.944195, 3.898703");
                }
                rise_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.04007446, 0.0561148, 0.08924681, 0.1575589, 0.2984491, 0.5891355, 1.188934, 2.425971, 4.977963", \
                        "0.04009664, 0.05611909, 0.0892495, 0.1575672, 0.2984536, 0.5891378, 1.188935, 2.425971, 4.977963", \
                        "0.04298104, 0.05714113, 0.08925223, 0.1575674, 0.2984543, 0.5891377, 1.188934, 2.42597, 4.977963", \
                        "0.06169168, 0.07163198, 0.09679079, 0.158346, 0.2984535, 0.5891376, 1.188934, 2.42597, 4.977963", \
                        "0.09363734, 0.1064679, 0.1272052, 0.1752141, 0.300228, 0.589138, 1.188934, 2.42597, 4.977963", \
                        "0.1408294, 0.1578868, 0.1853641, 0.227144, 0.3266471, 0.590212, 1.188933, 2.42597, 4.977963", \
                        "0.2126243, 0.234689, 0.2703088, 0.3243662, 0.4064531, 0.6239356, 1.188932, 2.425969, 4.977963", \
                        "0.324872, 0.3526101, 0.397742, 0.4668272, 0.5686125, 0.7377572, 1.221425, 2.425968, 4.977963", \
                        "0.5042195, 0.537864, 0.5933181, 0.6796914, 0.8088561, 0.9969619, 1.371434, 2.444134, 4.977963");
                }
                fall_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.01613173, 0.02222766, 0.03481024, 0.06072553, 0.1141214, 0.2242635, 0.4515157, 0.9201842, 1.887038", \
                        "0.02123719, 0.02572355, 0.03635011, 0.06077932, 0.1141278, 0.224265, 0.4515214, 0.9201835, 1.887039", \
                        "0.03524668, 0.04167718, 0.05278301, 0.07188242, 0.1172189, 0.2242661, 0.451522, 0.9201848, 1.887039", \
                        "0.05535767, 0.0640386, 0.07862459, 0.1021555, 0.1406443, 0.2317217, 0.4515162, 0.920184, 1.887038", \
                        "0.08484743, 0.09638127, 0.1154363, 0.1454266, 0.1919982, 0.2694625, 0.4614792, 0.9201849, 1.887038", \
                        "0.1294959, 0.1445654, 0.1691375, 0.2072993, 0.2654353, 0.3548065, 0.5154293, 0.9282628, 1.887038", \
                        "0.1983479, 0.2179777, 0.2494167, 0.2976071, 0.3703024, 0.4802172, 0.6499067, 0.9973722, 1.889062", \
                        "0.3058948, 0.3316493, 0.3719468, 0.4325805, 0.5231676, 0.6592031, 0.8654659, 1.190693, 1.964351", \
                        "0.474054, 0.5086107, 0.5610245, 0.6376521, 0.7502571, 0.9184225, 1.17183, 1.558411, 2.2235");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.07401486, 0.08648382, 0.1117563, 0.1630891, 0.2679349, 0.4832673, 0.9262411, 1.839934, 3.724205", \
                        "0.1145894, 0.1271936, 0.1527824, 0.2046609, 0.3102104, 0.5261646, 0.9699695, 1.883917, 3.768319", \
                        "0.1849459, 0.1974372, 0.2228607, 0.2745957, 0.3802034, 0.5964773, 1.040699, 1.954952, 3.839539", \
                        "0.3001392, 0.3125684, 0.3377883, 0.3892789, 0.4946538, 0.7108825, 1.155328, 2.069886, 3.954711", \
                        "0.4744053, 0.4922769, 0.5232833, 0.5756009, 0.68059, 0.896518, 1.340899, 2.255651, 4.140731", \
                        "0.7321316, 0.7578056, 0.8020875, 0.8726809, 0.9820741, 1.197465, 1.641493, 2.556189, 4.441454", \
                        "1.116497, 1.153303, 1.216355, 1.315977, 1.462772, 1.684265, 2.12756, 3.041843, 4.927067", \
                        "1.693896, 1.746987, 1.837231, 1.978294, 2.183625, 2.468982, 2.914755, 3.82806, 5.712812", \
                        "2.562494, 2.639941, 2.770413, 2.971849, 3.260962, 3.657065, 4.18821, 5.099359, 6.982864");
                }
                cell_fall ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.02936633, 0.03421959, 0.04406521, 0.06418973, 0.1055378, 0.1907712, 0.3665167, 0.7291217, 1.477168", \
                        "0.06077912, 0.06621968, 0.07636205, 0.09671521, 0.1382363, 0.2235718, 0.3994591, 0.7620918, 1.510153", \
                        "0.1011706, 0.1088717, 0.1225013, 0.1461312, 0.1884759, 0.2740302, 0.4500374, 0.8127379, 1.560832", \
                        "0.1543887, 0.1656993, 0.1850021, 0.2163305, 0.2671864, 0.3551568, 0.531519, 0.8944071, 1.642596", \
                        "0.2256716, 0.2422582, 0.2700206, 0.3135347, 0.3795475, 0.4829988, 0.6626187, 1.026029, 1.774482", \
                        "0.3217834, 0.3461819, 0.3863276, 0.4477578, 0.5374784, 0.6682826, 0.8721819, 1.238119, 1.987287", \
                        "0.4503103, 0.4865384, 0.5451688, 0.6328851, 0.757432, 0.9313731, 1.182003, 1.578869, 2.329984", \
                        "0.6190768, 0.673643, 0.7605204, 0.8876413, 1.06342, 1.301338, 1.627076, 2.101553, 2.882143", \
                        "0.8328207, 0.9160811, 1.046766, 1.234056, 1.486405, 1.818161, 2.256927, 2.85755, 3.756924");
                }
                rise_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.05274588, 0.06902655, 0.1024839, 0.1712082, 0.312555, 0.6037262, 1.20402, 2.441507, 4.993933", \
                        "0.05276818, 0.06903961, 0.1024862, 0.1712052, 0.3125513, 0.6037248, 1.204007, 2.441506, 4.993932", \
                        "0.05274091, 0.06903608, 0.102493, 0.1712036, 0.3125509, 0.6037253, 1.204006, 2.441506, 4.993932", \
                        "0.06179748, 0.07526177, 0.1049739, 0.1712067, 0.3125513, 0.6037247, 1.204005, 2.441506, 4.993933", \
                        "0.09021034, 0.1031118, 0.1264533, 0.18184, 0.3129882, 0.6037246, 1.204006, 2.441506, 4.993933", \
                        "0.1331585, 0.1508346, 0.1795673, 0.2247937, 0.3336776, 0.6040321, 1.204008, 2.441506, 4.993933", \
                        "0.19691, 0.2209533, 0.2595481, 0.3170525, 0.4051801, 0.6327195, 1.204007, 2.441506, 4.993934", \
                        "0.2941206, 0.3266617, 0.3782099, 0.4539793, 0.5611046, 0.7392098, 1.232542, 2.441509, 4.993934", \
                        "0.4457901, 0.4896881, 0.5581141, 0.6572153, 0.7960488, 0.9903385, 1.376321, 2.457633, 4.993934");
                }
                fall_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001031, 0.002128, 0.00439, 0.009055, 0.01868, 0.03854, 0.0795, 0.164");
                    values ("0.01613416, 0.02223048, 0.03481009, 0.06072359, 0.1141177, 0.2242642, 0.4515161, 0.920184, 1.887037", \
                        "0.01822226, 0.02369575, 0.03546063, 0.06075417, 0.1141293, 0.2242674, 0.4515165, 0.9201852, 1.887038", \
                        "0.0270437, 0.03304536, 0.04451404, 0.0666955, 0.1159085, 0.2242657, 0.4515209, 0.9201846, 1.887038", \
                        "0.04116685, 0.04852499, 0.06166059, 0.08517321, 0.1295595, 0.2288927, 0.4515158, 0.9201847, 1.887039", \
                        "0.06252095, 0.07204415, 0.08831574, 0.1152564, 0.1620344, 0.2517214, 0.4581361, 0.9201854, 1.887038", \
                        "0.0950493, 0.1074784, 0.1282641, 0.1611382, 0.2137311, 0.3059746, 0.4912961, 0.9262759, 1.887039", \
                        "0.145576, 0.1617947, 0.188487, 0.2296804, 0.2923703, 0.3934124, 0.5768135, 0.9692251, 1.889587", \
                        "0.2256986, 0.2468335, 0.2811375, 0.3330656, 0.4100526, 0.5273882, 0.7230867, 1.092314, 1.937958", \
                        "0.3536057, 0.3813704, 0.4257589, 0.491414, 0.5867542, 0.7280039, 0.9489787, 1.334033, 2.10141");
                }
            }
        }
    }
}
