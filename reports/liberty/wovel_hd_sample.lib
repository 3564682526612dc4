library ("wovel_sky130_fd_sc_hd__ss_n40C_1v44") {
    /* Written by Wovel (bin/wovel characterize): sky130_fd_sc_hd__* cells at
       ss_n40C_1v44 from the project's own ngspice runs of the kit's netlists
       (9 x 9 grid (input transitions x loads), 140 decks). Header conventions (units,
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
    lu_table_template ("wovel_xor2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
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
            capacitance : 0.003608102;
            rise_capacitance : 0.003608604;
            fall_capacitance : 0.003607601;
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
                    values ("0.03798171, 0.04640601, 0.06375058, 0.1007427, 0.181534, 0.3613096, 0.7647832, 1.67316, 3.718632", \
                        "0.07990765, 0.08750467, 0.1041031, 0.1407523, 0.2221169, 0.4031061, 0.8080078, 1.71706, 3.762881", \
                        "0.1503665, 0.1584835, 0.1747292, 0.2109192, 0.2917555, 0.4725609, 0.8779285, 1.787611, 3.833875", \
                        "0.2530598, 0.2660306, 0.2885305, 0.3259838, 0.4063617, 0.5866967, 0.9919176, 1.901967, 3.948708", \
                        "0.40345, 0.4229854, 0.4564889, 0.5092665, 0.592586, 0.7723918, 1.177177, 2.087187, 4.1343", \
                        "0.6268417, 0.6559231, 0.7051509, 0.7814019, 0.8923763, 1.073566, 1.477727, 2.38733, 4.434529", \
                        "0.9604654, 1.003834, 1.076151, 1.186061, 1.343011, 1.560847, 1.963941, 2.872822, 4.919701", \
                        "1.46077, 1.52614, 1.633323, 1.79277, 2.01561, 2.31894, 2.751509, 3.659067, 5.705154", \
                        "2.209455, 2.309477, 2.470581, 2.704644, 3.023791, 3.448956, 4.017253, 4.930577, 6.975072");
                }
                cell_fall ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.01310757, 0.01497858, 0.01867927, 0.02663396, 0.0442664, 0.08376855, 0.1724846, 0.3725537, 0.8231123", \
                        "0.04010458, 0.04386182, 0.05040936, 0.06099343, 0.07899106, 0.1185416, 0.2074605, 0.4075433, 0.8581088", \
                        "0.06946412, 0.07598184, 0.0872746, 0.1053348, 0.1327782, 0.1749826, 0.2637903, 0.4638235, 0.9143671", \
                        "0.1062552, 0.1165084, 0.1340032, 0.1615294, 0.2026011, 0.2624976, 0.3551716, 0.554943, 1.005371", \
                        "0.1533857, 0.1690947, 0.1954431, 0.2360037, 0.2952091, 0.37983, 0.5011406, 0.7024364, 1.152469", \
                        "0.2131833, 0.237145, 0.2766821, 0.3361182, 0.420645, 0.538724, 0.7047679, 0.9417129, 1.390592", \
                        "0.2863841, 0.3230211, 0.3826251, 0.4702313, 0.5913771, 0.7561343, 0.9828189, 1.300434, 1.776006", \
                        "0.3703912, 0.4266427, 0.5171709, 0.6476628, 0.8232839, 1.0552, 1.366239, 1.793424, 2.394905", \
                        "0.4547889, 0.541324, 0.6795719, 0.8759148, 1.13396, 1.464799, 1.895877, 2.474203, 3.274059");
                }
                rise_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.02429039, 0.03375378, 0.05501757, 0.1029151, 0.2107956, 0.4534621, 1.000105, 2.230498, 5.001449", \
                        "0.02432683, 0.03376426, 0.05502432, 0.1029229, 0.210802, 0.4534644, 1.000104, 2.230497, 5.001449", \
                        "0.03056525, 0.03765963, 0.056108, 0.1029167, 0.210802, 0.4534645, 1.000105, 2.230498, 5.001449", \
                        "0.04935726, 0.05693608, 0.07067289, 0.1083105, 0.2108017, 0.4534637, 1.000105, 2.230498, 5.00145", \
                        "0.07652356, 0.08697137, 0.1051726, 0.1353454, 0.2197829, 0.4534636, 1.000105, 2.230498, 5.001449", \
                        "0.1176986, 0.1317483, 0.1559814, 0.1944176, 0.2604991, 0.461534, 1.000104, 2.230498, 5.001449", \
                        "0.1820841, 0.2003968, 0.2319036, 0.2818473, 0.3573078, 0.513914, 1.002107, 2.230498, 5.001449", \
                        "0.2853955, 0.3086181, 0.3485238, 0.4121158, 0.5088944, 0.6542448, 1.056024, 2.230497, 5.001449", \
                        "0.4542002, 0.4828262, 0.5318186, 0.6106183, 0.7326062, 0.9167434, 1.236468, 2.260781, 5.001449");
                }
                fall_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001126, 0.002534, 0.005706, 0.01285, 0.02892, 0.06512, 0.1466, 0.3301");
                    values ("0.005234807, 0.007235141, 0.01174527, 0.02190995, 0.04480661, 0.09631323, 0.2123521, 0.4735038, 1.061648", \
                        "0.01251138, 0.01472164, 0.01881741, 0.02619243, 0.04575728, 0.09631745, 0.2123472, 0.4735026, 1.061647", \
                        "0.02352379, 0.02704529, 0.03342382, 0.0440836, 0.06105737, 0.1012717, 0.2123525, 0.4735038, 1.061648", \
                        "0.03973115, 0.04480325, 0.05379548, 0.06856203, 0.09171814, 0.1277663, 0.2202177, 0.4735037, 1.061648", \
                        "0.06479792, 0.0717441, 0.08386448, 0.1034567, 0.1338786, 0.1805673, 0.2582766, 0.4799549, 1.061648", \
                        "0.1043694, 0.1137831, 0.1297948, 0.1551761, 0.1942337, 0.2540819, 0.3459646, 0.527436, 1.062697", \
                        "0.1671948, 0.1800692, 0.2012455, 0.2337727, 0.2831074, 0.3586947, 0.4751369, 0.6546831, 1.109434", \
                        "0.2669598, 0.2849869, 0.3135126, 0.3554883, 0.4173616, 0.5116715, 0.6578421, 0.8835171, 1.271429", \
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
            capacitance : 0.00332364;
            rise_capacitance : 0.003336132;
            fall_capacitance : 0.003311147;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002923993;
            rise_capacitance : 0.002905639;
            fall_capacitance : 0.002942348;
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
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1417921, 0.1665465, 0.2115447, 0.2933289, 0.4425945, 0.7175193, 1.227229, 2.177085, 3.946933", \
                        "0.1746348, 0.1989451, 0.2433683, 0.3248347, 0.474511, 0.7505849, 1.261661, 2.212121, 3.982096", \
                        "0.2221757, 0.2462807, 0.2904323, 0.3715974, 0.5210932, 0.7974078, 1.309298, 2.260766, 4.031467", \
                        "0.2852882, 0.3092234, 0.3530686, 0.4339505, 0.5831585, 0.8593246, 1.371425, 2.323503, 4.094953", \
                        "0.3708177, 0.3946679, 0.4384004, 0.5189251, 0.6677489, 0.9436348, 1.455649, 2.40799, 4.180007", \
                        "0.4880182, 0.511829, 0.5554944, 0.6359269, 0.784534, 1.059981, 1.571724, 2.524065, 4.296427", \
                        "0.6492982, 0.6730271, 0.7165843, 0.7968545, 0.945307, 1.220553, 1.73183, 2.683947, 4.456402", \
                        "0.8705584, 0.8941032, 0.9373855, 1.017403, 1.165582, 1.440576, 1.951687, 2.903309, 4.675591", \
                        "1.169751, 1.193415, 1.236274, 1.315641, 1.463247, 1.737768, 2.24836, 3.19963, 4.971384");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.2689691, 0.2755407, 0.2855336, 0.301473, 0.3234617, 0.3573036, 0.4129845, 0.5056817, 0.6727953", \
                        "0.3052415, 0.3117576, 0.3217047, 0.3375304, 0.3595416, 0.3934182, 0.4494262, 0.5421366, 0.7092547", \
                        "0.3745041, 0.380985, 0.3908889, 0.4067816, 0.4287849, 0.4626595, 0.5188459, 0.6115324, 0.7786291", \
                        "0.4843807, 0.490835, 0.5007085, 0.5167055, 0.5387365, 0.572652, 0.6291704, 0.7218484, 0.8889274", \
                        "0.6593438, 0.6657781, 0.6756404, 0.6916801, 0.7137903, 0.7478012, 0.8044645, 0.8971673, 1.064244", \
                        "0.9390095, 0.9455816, 0.9556046, 0.9717682, 0.9940585, 1.028252, 1.085147, 1.177921, 1.345016", \
                        "1.366364, 1.373696, 1.384818, 1.402517, 1.42655, 1.462724, 1.521943, 1.615881, 1.783131", \
                        "2.016551, 2.024972, 2.037642, 2.057431, 2.083933, 2.123091, 2.186066, 2.282697, 2.451559", \
                        "3.002154, 3.012334, 3.027489, 3.050601, 3.081047, 3.124868, 3.193755, 3.294763, 3.465593");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.09374534, 0.1228729, 0.1770581, 0.2779991, 0.4660592, 0.8165141, 1.46953, 2.687661, 4.958272", \
                        "0.0937855, 0.1229007, 0.1770746, 0.2780127, 0.4660649, 0.8165138, 1.469544, 2.687665, 4.958277", \
                        "0.09369523, 0.1228527, 0.1770574, 0.2780123, 0.4660643, 0.8165131, 1.469544, 2.687667, 4.958277", \
                        "0.09372467, 0.1228129, 0.1769888, 0.2779674, 0.4660804, 0.8165233, 1.469549, 2.687669, 4.958278", \
                        "0.09432968, 0.1233668, 0.1773454, 0.2780955, 0.4660495, 0.8165322, 1.469567, 2.687678, 4.958282", \
                        "0.09501512, 0.1240845, 0.178112, 0.2786531, 0.4663757, 0.8165792, 1.469562, 2.687699, 4.958293", \
                        "0.09620854, 0.1251063, 0.1790499, 0.2795853, 0.4671865, 0.8170403, 1.469676, 2.687695, 4.958315", \
                        "0.09931487, 0.127374, 0.1806341, 0.2809239, 0.4683675, 0.8180745, 1.470232, 2.687843, 4.958318", \
                        "0.1089486, 0.1344022, 0.1848708, 0.2833133, 0.4701265, 0.8195737, 1.471453, 2.688467, 4.958468");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03443846, 0.03784434, 0.04380012, 0.05426256, 0.07251894, 0.1043428, 0.1618368, 0.2712391, 0.4828078", \
                        "0.03446613, 0.03786688, 0.04384508, 0.05430674, 0.0725499, 0.1043637, 0.161863, 0.2712705, 0.4828188", \
                        "0.0344649, 0.03787032, 0.04385066, 0.05429565, 0.07251643, 0.104326, 0.1618399, 0.2712632, 0.4828202", \
                        "0.03449219, 0.03792435, 0.04390754, 0.05433064, 0.07252282, 0.1042969, 0.1618064, 0.271247, 0.4828186", \
                        "0.03460709, 0.03805471, 0.044049, 0.05444548, 0.07254664, 0.1042612, 0.1617523, 0.2712145, 0.4828131", \
                        "0.03615469, 0.03945418, 0.04522661, 0.05527295, 0.07309081, 0.1045658, 0.1618847, 0.27126, 0.4828256", \
                        "0.04200487, 0.04550081, 0.05147769, 0.06164984, 0.0794436, 0.110622, 0.1668063, 0.274174, 0.4837993", \
                        "0.05098631, 0.05461008, 0.06079079, 0.0711303, 0.0891405, 0.1204546, 0.1760082, 0.2815436, 0.4884254", \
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
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1946542, 0.2181783, 0.2614828, 0.3431608, 0.4910048, 0.7653645, 1.277571, 2.227881, 3.99832", \
                        "0.2323092, 0.2560787, 0.2998658, 0.3823018, 0.5312275, 0.8067193, 1.320349, 2.271368, 4.04224", \
                        "0.3015968, 0.3252368, 0.3688303, 0.4511483, 0.6000432, 0.875859, 1.390285, 2.341965, 4.113352", \
                        "0.4120145, 0.4355775, 0.4790434, 0.561338, 0.7099722, 0.9856001, 1.500586, 2.452704, 4.224616", \
                        "0.587539, 0.6110466, 0.6544393, 0.7366134, 0.8850693, 1.160444, 1.675465, 2.627665, 4.399963", \
                        "0.8629931, 0.8895974, 0.9358879, 1.018217, 1.166697, 1.442, 1.95686, 2.908905, 4.681328", \
                        "1.280704, 1.313629, 1.370048, 1.466042, 1.620257, 1.89595, 2.410843, 3.362835, 5.135209", \
                        "1.9166, 1.959685, 2.031949, 2.150956, 2.336436, 2.628849, 3.144594, 4.097099, 5.86962", \
                        "2.879988, 2.939652, 3.037886, 3.194017, 3.428355, 3.782019, 4.32773, 5.282332, 7.055871");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03434473, 0.03875484, 0.04663886, 0.06078184, 0.08641097, 0.1333886, 0.2201272, 0.3814969, 0.6818013", \
                        "0.06688521, 0.07124358, 0.07907032, 0.09319396, 0.1188318, 0.1658269, 0.2526671, 0.4140437, 0.7143481", \
                        "0.1115016, 0.1172309, 0.126856, 0.1427894, 0.1691282, 0.2162147, 0.3031411, 0.4645765, 0.7649146", \
                        "0.1712526, 0.1792006, 0.1922646, 0.2130304, 0.2455489, 0.297071, 0.384453, 0.5461062, 0.8465721", \
                        "0.2521334, 0.2633397, 0.2816222, 0.3101401, 0.3529724, 0.4167146, 0.514455, 0.6773385, 0.9782042", \
                        "0.3626155, 0.3785242, 0.4043335, 0.4441747, 0.5028186, 0.5865365, 0.7065969, 0.887681, 1.190287", \
                        "0.5132236, 0.5360455, 0.5728642, 0.6291703, 0.7108025, 0.824649, 0.9808957, 1.200723, 1.530809", \
                        "0.7167012, 0.7499483, 0.803288, 0.884052, 0.9994294, 1.157269, 1.36821, 1.651017, 2.04637", \
                        "0.9856597, 1.034878, 1.11341, 1.231181, 1.396996, 1.619644, 1.91052, 2.289083, 2.790707");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1235091, 0.153114, 0.2079972, 0.3097872, 0.4987615, 0.8501712, 1.504219, 2.723204, 4.994668", \
                        "0.1235134, 0.153155, 0.2080239, 0.3098034, 0.4987567, 0.8501356, 1.504151, 2.723187, 4.994673", \
                        "0.1235067, 0.1531504, 0.2080228, 0.3098008, 0.4987552, 0.8501349, 1.504152, 2.723187, 4.994671", \
                        "0.1235188, 0.1531618, 0.2080258, 0.3097964, 0.4987559, 0.8501343, 1.504156, 2.723187, 4.994671", \
                        "0.1274132, 0.1555869, 0.2086299, 0.3098166, 0.4987549, 0.8501344, 1.504162, 2.723188, 4.994671", \
                        "0.1496433, 0.17592, 0.224649, 0.3179694, 0.4997177, 0.8501343, 1.504161, 2.723187, 4.994671", \
                        "0.1890264, 0.2188336, 0.2699821, 0.3563867, 0.5231425, 0.8546185, 1.504162, 2.723188, 4.994671", \
                        "0.2538732, 0.2882708, 0.3458692, 0.4400186, 0.5983505, 0.899278, 1.511856, 2.723187, 4.994671", \
                        "0.3596809, 0.4018008, 0.4695324, 0.5750302, 0.746525, 1.030522, 1.584018, 2.731976, 4.994671");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.02130676, 0.02627516, 0.03545994, 0.05251807, 0.08434214, 0.1438664, 0.2551321, 0.4629695, 0.8505861", \
                        "0.02185683, 0.02659718, 0.0354734, 0.05236929, 0.08430408, 0.1438668, 0.255132, 0.4629746, 0.8505841", \
                        "0.02903103, 0.03384416, 0.04239688, 0.05744834, 0.08669891, 0.1441451, 0.2551325, 0.4629766, 0.8505853", \
                        "0.0409332, 0.04677494, 0.05667602, 0.07331064, 0.101536, 0.153189, 0.257487, 0.4629784, 0.8505836", \
                        "0.05887532, 0.06654147, 0.0790506, 0.09885247, 0.1302083, 0.1819862, 0.2757404, 0.4682445, 0.850589", \
                        "0.08554129, 0.09589935, 0.1124625, 0.1376686, 0.1750743, 0.2321033, 0.3258269, 0.4988473, 0.8584957", \
                        "0.125847, 0.1400271, 0.1623451, 0.1954232, 0.2425417, 0.3096558, 0.4113098, 0.5809596, 0.905032", \
                        "0.1882686, 0.2078974, 0.2383485, 0.2824309, 0.3433261, 0.4262881, 0.5435481, 0.7245564, 1.03351", \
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
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1863177, 0.2084985, 0.2491702, 0.3243572, 0.465056, 0.7309621, 1.232999, 2.177319, 3.943794", \
                        "0.2089939, 0.2321867, 0.2748811, 0.3536685, 0.4992642, 0.7699311, 1.274795, 2.21904, 3.983866", \
                        "0.2469767, 0.2705433, 0.3139184, 0.3938557, 0.5412415, 0.8142514, 1.321779, 2.268238, 4.033961", \
                        "0.3006997, 0.3249138, 0.3685646, 0.4490258, 0.5972774, 0.8715437, 1.380615, 2.328787, 4.095974", \
                        "0.3764573, 0.4003518, 0.4442949, 0.5252549, 0.6745555, 0.949653, 1.459808, 2.409227, 4.177725", \
                        "0.4834824, 0.5073269, 0.5511733, 0.6319835, 0.7812605, 1.057673, 1.568597, 2.519015, 4.288597", \
                        "0.6326033, 0.6563654, 0.700079, 0.7806202, 0.9296036, 1.20567, 1.718166, 2.669322, 4.439824", \
                        "0.8379353, 0.8615299, 0.9049669, 0.9851955, 1.133782, 1.409391, 1.921452, 2.874113, 4.645339", \
                        "1.114978, 1.138717, 1.181698, 1.261129, 1.408969, 1.683869, 2.194933, 3.147186, 4.919727");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.2498458, 0.2565256, 0.2665893, 0.2813645, 0.3032321, 0.3369553, 0.3909359, 0.4835661, 0.6506077", \
                        "0.2780654, 0.2846446, 0.294649, 0.3094544, 0.3314372, 0.3652896, 0.4196632, 0.5123396, 0.6794049", \
                        "0.3426236, 0.3490891, 0.3589562, 0.3736428, 0.395587, 0.4294156, 0.4837699, 0.5763918, 0.7434095", \
                        "0.450127, 0.4565288, 0.4663318, 0.4809781, 0.5029629, 0.5368431, 0.5911976, 0.6837857, 0.8507554", \
                        "0.6251239, 0.6315044, 0.6413043, 0.6560147, 0.6780952, 0.7120914, 0.7665409, 0.8591482, 1.026087", \
                        "0.9069382, 0.9136746, 0.9239133, 0.9390564, 0.9614905, 0.9958001, 1.050509, 1.143237, 1.310188", \
                        "1.327215, 1.335342, 1.347559, 1.365188, 1.390065, 1.426402, 1.483074, 1.577663, 1.744973", \
                        "1.948673, 1.95874, 1.97376, 1.995199, 2.0248, 2.065548, 2.125066, 2.221046, 2.389938", \
                        "2.871899, 2.884722, 2.90367, 2.930386, 2.966853, 3.01593, 3.082644, 3.182376, 3.351647");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1235224, 0.1531191, 0.2080017, 0.3097887, 0.4987644, 0.8501736, 1.504162, 2.723183, 4.994672", \
                        "0.1235475, 0.1531654, 0.2080247, 0.3098077, 0.4987553, 0.8501333, 1.504156, 2.723186, 4.994671", \
                        "0.1234826, 0.1531462, 0.2080211, 0.3098068, 0.4987557, 0.8501336, 1.504157, 2.723186, 4.99467", \
                        "0.1140242, 0.1448115, 0.2018362, 0.3078109, 0.4987526, 0.8501336, 1.504157, 2.723186, 4.99467", \
                        "0.1054975, 0.1354971, 0.1913769, 0.296056, 0.489232, 0.8492607, 1.504156, 2.723186, 4.99467", \
                        "0.1032412, 0.1326193, 0.1872592, 0.2891433, 0.4806224, 0.8362341, 1.499734, 2.723186, 4.99467", \
                        "0.1031253, 0.1322662, 0.1864963, 0.2875691, 0.4761961, 0.829388, 1.487736, 2.717395, 4.99467", \
                        "0.1052228, 0.1336298, 0.1871739, 0.2877065, 0.4755712, 0.8263707, 1.481878, 2.705417, 4.989044", \
                        "0.1148602, 0.1406251, 0.191156, 0.2894998, 0.476397, 0.8262644, 1.479384, 2.700052, 4.976399");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03446042, 0.03789429, 0.04394845, 0.05459211, 0.07300885, 0.1048523, 0.1622375, 0.2714646, 0.4828825", \
                        "0.03448542, 0.03793345, 0.04398659, 0.05460722, 0.07298908, 0.1048257, 0.162221, 0.2714607, 0.4828829", \
                        "0.03449455, 0.03793629, 0.04399007, 0.05453906, 0.07285921, 0.1046906, 0.1621418, 0.2714254, 0.4828767", \
                        "0.03458777, 0.03806689, 0.04412536, 0.05460939, 0.07281133, 0.1045729, 0.1620316, 0.2713827, 0.482869", \
                        "0.03485386, 0.0383555, 0.04438219, 0.05479159, 0.07285409, 0.1045083, 0.1619448, 0.2713299, 0.4828527", \
                        "0.03838243, 0.04166024, 0.04725317, 0.05703269, 0.07438589, 0.1054082, 0.1624136, 0.2715171, 0.4829035", \
                        "0.04985902, 0.05332559, 0.05911676, 0.06849925, 0.08442732, 0.1136761, 0.1693257, 0.2762667, 0.4850377", \
                        "0.06669852, 0.07051405, 0.07688356, 0.08699819, 0.1027139, 0.1291861, 0.180191, 0.283679, 0.4911429", \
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
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.1436222, 0.1684039, 0.2129332, 0.2953267, 0.443415, 0.717516, 1.229596, 2.179253, 3.948968", \
                        "0.1780604, 0.202083, 0.2463937, 0.3297156, 0.4800806, 0.7569438, 1.271467, 2.222787, 3.993543", \
                        "0.2472123, 0.2707149, 0.3141756, 0.3964445, 0.5458974, 0.8228983, 1.338823, 2.291666, 4.063656", \
                        "0.3576936, 0.3809787, 0.42406, 0.5058671, 0.6543536, 0.9303725, 1.44654, 2.400186, 4.173371", \
                        "0.5313772, 0.5561343, 0.5992746, 0.6807948, 0.828759, 1.103923, 1.619415, 2.572861, 4.34676", \
                        "0.7933672, 0.8242167, 0.8758926, 0.9620332, 1.109972, 1.384769, 1.899532, 2.852179, 4.626004", \
                        "1.190348, 1.230448, 1.295612, 1.400814, 1.562962, 1.838253, 2.35274, 3.304762, 5.077954", \
                        "1.791743, 1.847254, 1.934625, 2.069039, 2.267943, 2.570567, 3.085961, 4.038183, 5.810933", \
                        "2.699461, 2.779469, 2.902824, 3.085206, 3.341949, 3.712421, 4.268522, 5.222859, 6.996267");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.03004443, 0.03447583, 0.04238274, 0.05654633, 0.08218983, 0.1291766, 0.2158394, 0.3772105, 0.6775112", \
                        "0.06261132, 0.0669054, 0.07461791, 0.08869626, 0.1143275, 0.1613329, 0.2481701, 0.4095533, 0.7098618", \
                        "0.106076, 0.1128881, 0.1239327, 0.1411475, 0.1674358, 0.2142598, 0.3010479, 0.4624071, 0.7627017", \
                        "0.1599612, 0.1698805, 0.1859131, 0.2106783, 0.2474416, 0.3005699, 0.3869772, 0.5481473, 0.8483403", \
                        "0.2298073, 0.2438757, 0.2665279, 0.3012609, 0.3522475, 0.4247575, 0.5263615, 0.6871044, 0.9869175", \
                        "0.3216756, 0.3415408, 0.3733499, 0.4217407, 0.4919543, 0.5904265, 0.7260968, 0.9127726, 1.211532", \
                        "0.4419649, 0.4701936, 0.5150942, 0.5827242, 0.6796284, 0.8135942, 0.9953132, 1.24102, 1.575795", \
                        "0.5969529, 0.6375452, 0.7016695, 0.7972564, 0.9322595, 1.115954, 1.361078, 1.687074, 2.122979", \
                        "0.7897097, 0.8488255, 0.9416231, 1.078546, 1.269158, 1.52409, 1.858184, 2.294804, 2.868835");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.09347469, 0.1225593, 0.1767203, 0.2776449, 0.4657142, 0.8161832, 1.469201, 2.687358, 4.958001", \
                        "0.0934983, 0.1226069, 0.1767453, 0.2776389, 0.4656784, 0.8161613, 1.469197, 2.687359, 4.958001", \
                        "0.09351113, 0.1226148, 0.1767528, 0.2776416, 0.4656782, 0.8161607, 1.469198, 2.687359, 4.958001", \
                        "0.09407039, 0.1228103, 0.1767861, 0.277642, 0.4656784, 0.8161609, 1.469198, 2.687358, 4.958001", \
                        "0.1053262, 0.1312468, 0.1811651, 0.2780336, 0.4656791, 0.8161607, 1.469198, 2.687358, 4.958001", \
                        "0.1315685, 0.1588734, 0.2051408, 0.2928943, 0.4691862, 0.8161615, 1.469198, 2.687359, 4.958001", \
                        "0.173606, 0.2042461, 0.2556872, 0.3408082, 0.4995366, 0.8239588, 1.469199, 2.687358, 4.958001", \
                        "0.2432125, 0.2791242, 0.3370122, 0.4293893, 0.5853175, 0.8757885, 1.480022, 2.687359, 4.958001", \
                        "0.3554327, 0.400367, 0.4692539, 0.5723949, 0.7394016, 1.0184, 1.559153, 2.698588, 4.958001");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0009323, 0.001738, 0.003241, 0.006044, 0.01127, 0.02101, 0.03918, 0.07305");
                    values ("0.02145712, 0.02638758, 0.03552986, 0.05255391, 0.08435656, 0.1438711, 0.2551353, 0.4629747, 0.8505846", \
                        "0.02269756, 0.0270825, 0.03558982, 0.052181, 0.08425755, 0.1438613, 0.2551372, 0.4629782, 0.850583", \
                        "0.03443778, 0.03973388, 0.04827625, 0.06180177, 0.08858289, 0.1441975, 0.2551235, 0.4629759, 0.850585", \
                        "0.05079893, 0.05817184, 0.06982335, 0.08761648, 0.1141589, 0.159726, 0.2586055, 0.4629729, 0.8505839", \
                        "0.07410827, 0.08438057, 0.1003104, 0.1239206, 0.1579405, 0.2069574, 0.2889484, 0.4706401, 0.8505859", \
                        "0.108386, 0.1226558, 0.1443968, 0.1758478, 0.2199426, 0.2814766, 0.3691047, 0.5205386, 0.8615832", \
                        "0.1600754, 0.1799701, 0.2097083, 0.2517097, 0.3090892, 0.3871992, 0.4953809, 0.6502293, 0.9366154", \
                        "0.2396992, 0.2677296, 0.3087693, 0.365192, 0.4401824, 0.5398098, 0.6750265, 0.8639028, 1.137658", \
                        "0.3636166, 0.4036999, 0.4611788, 0.5379231, 0.6366336, 0.764135, 0.9338817, 1.167354, 1.497201");
                }
            }
        }
    }
}
