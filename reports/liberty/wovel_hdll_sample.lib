library ("wovel_sky130_fd_sc_hdll__ss_n40C_1v44") {
    /* Written by Wovel (bin/wovel characterize): sky130_fd_sc_hdll__* cells at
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
    slew_derate_from_library : 0.75;
    default_max_transition : 5;
    default_operating_conditions : "ss_n40C_1v44";
    voltage_map (VPWR, 1.44);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.44);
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
        index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
    }
    lu_table_template ("wovel_nand2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
        index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
    }
    cell ("sky130_fd_sc_hdll__inv_2") {
        area : 5.0048;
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
            capacitance : 0.003850996;
            rise_capacitance : 0.003851063;
            fall_capacitance : 0.00385093;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2158;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.04248149, 0.05251795, 0.07020373, 0.1056339, 0.178933, 0.3334643, 0.6618687, 1.363327, 2.859921", \
                        "0.0738283, 0.08199953, 0.09890547, 0.1341607, 0.2082205, 0.3641014, 0.6940312, 1.396276, 2.893298", \
                        "0.1272455, 0.1351987, 0.1517863, 0.1865785, 0.2600977, 0.4158363, 0.7463013, 1.449252, 2.946801", \
                        "0.2118721, 0.2218049, 0.2387482, 0.2732075, 0.3463217, 0.5015993, 0.8319324, 1.535275, 3.033368", \
                        "0.3353523, 0.3502104, 0.3752351, 0.4141432, 0.486841, 0.6416885, 0.9716024, 1.674896, 3.173384", \
                        "0.5183972, 0.5403191, 0.5768566, 0.6330283, 0.7149002, 0.8692174, 1.198652, 1.901566, 3.400122", \
                        "0.7917254, 0.8240113, 0.8772011, 0.9577789, 1.072792, 1.237467, 1.566238, 2.268603, 3.766856", \
                        "1.202286, 1.250231, 1.328155, 1.444193, 1.606999, 1.827796, 2.161764, 2.863303, 4.360952", \
                        "1.818799, 1.890991, 2.006542, 2.175252, 2.40723, 2.71641, 3.125223, 3.825143, 5.32178");
                }
                cell_fall ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.01191545, 0.013856, 0.01708896, 0.02360005, 0.03725938, 0.06625695, 0.1278029, 0.2597877, 0.5414195", \
                        "0.03402803, 0.03691741, 0.04178206, 0.0494492, 0.06322459, 0.09229636, 0.1541395, 0.2861432, 0.5677843", \
                        "0.05836546, 0.06331881, 0.07168436, 0.08477208, 0.1043625, 0.1345665, 0.1963709, 0.3283537, 0.6099856", \
                        "0.08900164, 0.09666965, 0.109493, 0.1293607, 0.1586525, 0.2008087, 0.2648747, 0.3966881, 0.6782414", \
                        "0.1287226, 0.1402776, 0.159338, 0.188387, 0.2305237, 0.290085, 0.3740576, 0.5073197, 0.7885839", \
                        "0.1800813, 0.1974603, 0.2257026, 0.2678945, 0.3278049, 0.4108692, 0.5258924, 0.6867747, 0.9672523", \
                        "0.2448281, 0.2710995, 0.3132236, 0.3748946, 0.4603168, 0.5760393, 0.733173, 0.9493096, 1.256555", \
                        "0.3228281, 0.3628519, 0.4263125, 0.5175034, 0.6406967, 0.803232, 1.018908, 1.310068, 1.710556", \
                        "0.4089079, 0.4702052, 0.5666098, 0.7030588, 0.8832443, 1.114551, 1.413484, 1.808318, 2.34214");
                }
                rise_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.03730619, 0.05039889, 0.07836072, 0.1380144, 0.2654615, 0.5374223, 1.118023, 2.357863, 5.003628", \
                        "0.03735488, 0.05043189, 0.07838049, 0.1380193, 0.26547, 0.5374259, 1.11802, 2.357863, 5.003628", \
                        "0.0380908, 0.05041641, 0.07837407, 0.1380208, 0.2654695, 0.5374272, 1.118023, 2.357863, 5.003628", \
                        "0.05307115, 0.06171328, 0.08374527, 0.1383147, 0.2654688, 0.5374271, 1.118021, 2.357861, 5.003628", \
                        "0.08137772, 0.09265315, 0.1115579, 0.1537755, 0.2669297, 0.5374269, 1.118022, 2.357861, 5.003628", \
                        "0.1230632, 0.1383784, 0.1641649, 0.2038523, 0.2925712, 0.5383308, 1.118023, 2.357861, 5.003628", \
                        "0.1867132, 0.2071205, 0.2412335, 0.2936404, 0.3711468, 0.5712267, 1.118024, 2.357861, 5.003628", \
                        "0.2868784, 0.3134152, 0.3576425, 0.4256247, 0.5251189, 0.6833344, 1.147801, 2.357861, 5.003628", \
                        "0.4480929, 0.4817377, 0.5376683, 0.6240161, 0.7515387, 0.9353111, 1.292608, 2.37066, 5.003628");
                }
                fall_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.006976353, 0.009390517, 0.01456776, 0.02561972, 0.04922907, 0.09961416, 0.2071928, 0.4368953, 0.9270649", \
                        "0.01351169, 0.01573921, 0.01993629, 0.02827345, 0.04961511, 0.09962501, 0.2072039, 0.4368911, 0.9270637", \
                        "0.024823, 0.02848832, 0.03494973, 0.04560683, 0.06264056, 0.1035807, 0.2072028, 0.4368921, 0.9270643", \
                        "0.04125908, 0.04653223, 0.05568291, 0.07046831, 0.09333208, 0.1284752, 0.2150828, 0.4368884, 0.9270627", \
                        "0.06636349, 0.07361431, 0.08602892, 0.1057585, 0.1358385, 0.1808776, 0.2532485, 0.445684, 0.9270641", \
                        "0.1057679, 0.115577, 0.1320283, 0.1577777, 0.1965547, 0.25434, 0.3404136, 0.4975576, 0.9319155", \
                        "0.1682932, 0.1815904, 0.2033121, 0.2364489, 0.2857099, 0.3588728, 0.4679663, 0.6307371, 0.9931273", \
                        "0.2678867, 0.286256, 0.3152711, 0.3580015, 0.4200439, 0.5116568, 0.6486979, 0.8538123, 1.175096", \
                        "0.42579, 0.4518349, 0.4915727, 0.5475771, 0.6259155, 0.7397039, 0.9102381, 1.167208, 1.552308");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__nand2_1") {
        area : 5.0048;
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
            capacitance : 0.001925459;
            rise_capacitance : 0.001925465;
            fall_capacitance : 0.001925452;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001861538;
            rise_capacitance : 0.00187109;
            fall_capacitance : 0.001851986;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.1069;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.0607365, 0.07478263, 0.100667, 0.1495343, 0.2435584, 0.4264182, 0.782838, 1.479957, 2.842937", \
                        "0.08866427, 0.1022537, 0.1283256, 0.1782399, 0.273816, 0.4581235, 0.8158175, 1.513563, 2.876896", \
                        "0.1413508, 0.154518, 0.179966, 0.2292481, 0.3246961, 0.5095957, 0.8681938, 1.566667, 2.930475", \
                        "0.2283546, 0.2412476, 0.2663039, 0.3150281, 0.4098424, 0.594492, 0.9534955, 1.652655, 3.017052", \
                        "0.3599707, 0.378451, 0.4071591, 0.4554041, 0.5496327, 0.7336576, 1.092446, 1.791981, 3.156982", \
                        "0.5545447, 0.581435, 0.6228842, 0.6829914, 0.7771344, 0.9604897, 1.318666, 2.018062, 3.383467", \
                        "0.8448068, 0.8837672, 0.9432304, 1.028456, 1.145201, 1.328177, 1.685562, 2.384346, 3.749712", \
                        "1.280856, 1.337672, 1.42333, 1.54446, 1.708237, 1.924271, 2.280525, 2.978368, 4.343147", \
                        "1.936673, 2.020509, 2.145126, 2.318573, 2.549501, 2.850022, 3.243335, 3.939678, 5.303341");
                }
                cell_fall ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.02436182, 0.02883986, 0.03730174, 0.05362083, 0.08531828, 0.1472329, 0.2679628, 0.5044294, 0.9668077", \
                        "0.04742915, 0.05216654, 0.06092527, 0.07752311, 0.1094359, 0.1714798, 0.2924911, 0.528989, 0.9913842", \
                        "0.07786837, 0.08563361, 0.09804151, 0.1169929, 0.1489407, 0.2110492, 0.3321204, 0.5686485, 1.03106", \
                        "0.115519, 0.1269978, 0.1452011, 0.1726298, 0.2126787, 0.2753525, 0.3963403, 0.632838, 1.095237", \
                        "0.1641515, 0.1806402, 0.2065033, 0.2449986, 0.3002924, 0.378646, 0.500441, 0.7366849, 1.19896", \
                        "0.2276219, 0.2512205, 0.2877525, 0.3413022, 0.4170089, 0.5223698, 0.6690261, 0.9050235, 1.366834", \
                        "0.3096245, 0.3436194, 0.3955212, 0.4702947, 0.574059, 0.7159383, 0.9097473, 1.178064, 1.638476", \
                        "0.4131197, 0.4626806, 0.5372992, 0.6428504, 0.7863576, 0.9787324, 1.23673, 1.586861, 2.079519", \
                        "0.5376036, 0.6107852, 0.7195358, 0.8706135, 1.071708, 1.335431, 1.682061, 2.143808, 2.770185");
                }
                rise_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.06139073, 0.08344273, 0.1265511, 0.2108393, 0.3756307, 0.6980607, 1.328251, 2.560483, 4.970043", \
                        "0.06141913, 0.08346499, 0.1265552, 0.2108471, 0.3756381, 0.6980663, 1.328254, 2.560481, 4.970043", \
                        "0.06142953, 0.08346395, 0.1265635, 0.2108465, 0.3756373, 0.6980664, 1.328251, 2.560481, 4.970043", \
                        "0.07020769, 0.08821833, 0.1273406, 0.2108468, 0.3756372, 0.6980655, 1.328252, 2.560481, 4.970044", \
                        "0.1014749, 0.1150699, 0.1450115, 0.2160884, 0.3756365, 0.6980667, 1.328252, 2.560481, 4.970043", \
                        "0.1504783, 0.1690201, 0.1978825, 0.2510672, 0.3864424, 0.6980664, 1.328252, 2.560481, 4.970044", \
                        "0.2234512, 0.2479179, 0.2858596, 0.3415172, 0.4438301, 0.7123735, 1.328253, 2.560481, 4.970043", \
                        "0.3352427, 0.3667977, 0.4158824, 0.4880544, 0.5904136, 0.7970208, 1.341028, 2.560481, 4.970044", \
                        "0.5105411, 0.550146, 0.6121901, 0.7042881, 0.8358991, 1.020649, 1.45476, 2.565805, 4.970044");
                }
                fall_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.02150781, 0.02882199, 0.04311189, 0.07102904, 0.1255484, 0.2321912, 0.4406168, 0.8481053, 1.644928", \
                        "0.02410012, 0.03028315, 0.04346391, 0.07103805, 0.1255527, 0.2321952, 0.4406152, 0.8481051, 1.644929", \
                        "0.03872695, 0.04563291, 0.05725957, 0.07855296, 0.1271687, 0.2321979, 0.4406175, 0.8481009, 1.644928", \
                        "0.05955725, 0.06869395, 0.08372543, 0.1076035, 0.1472145, 0.2380917, 0.4406189, 0.8481055, 1.644929", \
                        "0.08996693, 0.1020823, 0.1215904, 0.1517173, 0.1976253, 0.2733924, 0.4507377, 0.8481056, 1.644929", \
                        "0.1355429, 0.1514004, 0.1765893, 0.2148788, 0.2718939, 0.3573611, 0.5051139, 0.8598743, 1.644927", \
                        "0.2053277, 0.2259363, 0.2582257, 0.3067075, 0.3780112, 0.482846, 0.6396793, 0.9365241, 1.653636", \
                        "0.3139333, 0.3408252, 0.3821776, 0.4433253, 0.5323761, 0.6621432, 0.8526969, 1.140068, 1.752685", \
                        "0.4839399, 0.5195423, 0.5729243, 0.6501367, 0.761064, 0.9217359, 1.155924, 1.501492, 2.044953");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.08592648, 0.09899795, 0.1241593, 0.1727158, 0.2667892, 0.4499634, 0.8067323, 1.504327, 2.867791", \
                        "0.1151443, 0.1284402, 0.1540129, 0.2031797, 0.2979713, 0.4817786, 0.8393536, 1.537241, 2.900861", \
                        "0.1676827, 0.1808733, 0.2063154, 0.2554153, 0.3503514, 0.534533, 0.8925682, 1.590801, 2.954643", \
                        "0.2543695, 0.2674748, 0.2927803, 0.3416888, 0.4364508, 0.6206472, 0.9789496, 1.677525, 3.041648", \
                        "0.3947624, 0.4084655, 0.4335407, 0.4822183, 0.5767278, 0.7607041, 1.118994, 1.817796, 3.182215", \
                        "0.6059332, 0.6256087, 0.6584896, 0.7102794, 0.8044246, 0.9880639, 1.346101, 2.044896, 3.409534", \
                        "0.9201285, 0.9481257, 0.9946928, 1.067128, 1.172933, 1.356006, 1.713594, 2.412109, 3.776755", \
                        "1.391623, 1.431601, 1.497713, 1.599768, 1.74734, 1.952117, 2.308886, 3.006803, 4.371139", \
                        "2.101162, 2.158751, 2.253331, 2.397967, 2.604959, 2.887617, 3.27183, 3.968519, 5.332088");
                }
                cell_fall ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.02868203, 0.03304721, 0.04143864, 0.0577049, 0.08937647, 0.1512757, 0.2720544, 0.5085099, 0.9708828", \
                        "0.05286726, 0.05742045, 0.06603915, 0.08250871, 0.1143327, 0.1763242, 0.297326, 0.5338094, 0.9961974", \
                        "0.08550283, 0.09159704, 0.1021248, 0.1200355, 0.1520934, 0.2142422, 0.3353319, 0.5718697, 1.034286", \
                        "0.1289873, 0.13759, 0.1518878, 0.1748653, 0.211919, 0.2750979, 0.3964381, 0.6331184, 1.095611", \
                        "0.1875912, 0.1999464, 0.2201037, 0.2513103, 0.2984019, 0.3715137, 0.4947333, 0.7317983, 1.194498", \
                        "0.2671356, 0.2850234, 0.3137648, 0.3572823, 0.4204712, 0.5119713, 0.6516819, 0.8907712, 1.354027", \
                        "0.3746159, 0.4008002, 0.4422596, 0.5037969, 0.5908659, 0.7117372, 0.8832138, 1.145993, 1.610844", \
                        "0.5180753, 0.556996, 0.6177247, 0.7061074, 0.8282163, 0.9929158, 1.215638, 1.53169, 2.024407", \
                        "0.704317, 0.7631021, 0.8535502, 0.9826761, 1.156948, 1.385885, 1.685814, 2.088395, 2.667613");
                }
                rise_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.081078, 0.1034757, 0.1470561, 0.2319372, 0.3973865, 0.7205135, 1.351437, 2.58432, 4.994519", \
                        "0.08110239, 0.1034923, 0.1470616, 0.2319327, 0.3973803, 0.7205131, 1.351405, 2.584316, 4.994519", \
                        "0.08109879, 0.1034909, 0.1470615, 0.2319327, 0.39738, 0.7205132, 1.351407, 2.584316, 4.994519", \
                        "0.08201199, 0.1035674, 0.1470619, 0.2319324, 0.3973811, 0.7205131, 1.351408, 2.584316, 4.994519", \
                        "0.09997003, 0.11761, 0.1546032, 0.2330795, 0.3973811, 0.7205128, 1.351407, 2.584316, 4.994519", \
                        "0.1450067, 0.1634947, 0.1934301, 0.2574569, 0.4028343, 0.7205127, 1.351405, 2.584317, 4.994519", \
                        "0.2115541, 0.2367227, 0.2762204, 0.3341908, 0.4498459, 0.7299243, 1.351405, 2.58432, 4.994519", \
                        "0.3110509, 0.3451851, 0.3982211, 0.4752216, 0.5820412, 0.8048841, 1.360728, 2.584316, 4.994519", \
                        "0.4631359, 0.5092689, 0.5801343, 0.6818635, 0.8216996, 1.014452, 1.4658, 2.588064, 4.994519");
                }
                fall_transition ("wovel_nand2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009777, 0.001912, 0.003739, 0.007311, 0.0143, 0.02796, 0.05467, 0.1069");
                    values ("0.02151104, 0.02882307, 0.0431116, 0.07102776, 0.1255467, 0.2321893, 0.4406033, 0.8480976, 1.644929", \
                        "0.02236504, 0.02929256, 0.04319141, 0.07104633, 0.1255607, 0.2321988, 0.4406185, 0.8481057, 1.644928", \
                        "0.03068223, 0.03755069, 0.05017993, 0.07488435, 0.1264566, 0.232198, 0.4406181, 0.8481053, 1.644928", \
                        "0.04477627, 0.05278679, 0.06682813, 0.09173011, 0.1378108, 0.2358199, 0.4406159, 0.8481045, 1.644929", \
                        "0.06665341, 0.07668479, 0.09351965, 0.1212534, 0.1687536, 0.2568003, 0.4472164, 0.8481016, 1.644929", \
                        "0.09980503, 0.1128024, 0.1340177, 0.1672151, 0.2197549, 0.3094313, 0.4803343, 0.8563883, 1.644928", \
                        "0.1508028, 0.1677239, 0.1948997, 0.2362479, 0.2982395, 0.3958172, 0.5653981, 0.9036907, 1.652116", \
                        "0.2310537, 0.2530453, 0.2879591, 0.3401388, 0.4160948, 0.5289155, 0.7100079, 1.033537, 1.71414", \
                        "0.3588057, 0.3875041, 0.4325583, 0.4985628, 0.5928739, 0.7287097, 0.933522, 1.272946, 1.899495");
                }
            }
        }
    }
}
