library ("wovel_sky130_fd_sc_hdll__ss_n40C_1v44") {
    /* Written by Wovel (bin/wovel characterize): sky130_fd_sc_hdll__* cells at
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
    lu_table_template ("wovel_xor2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
        index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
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
            capacitance : 0.003850527;
            rise_capacitance : 0.003851313;
            fall_capacitance : 0.003849742;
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
                    values ("0.04248329, 0.05251932, 0.07020441, 0.1056398, 0.1789353, 0.3334649, 0.6618702, 1.363328, 2.859921", \
                        "0.07382854, 0.08199965, 0.09890551, 0.1341718, 0.2082277, 0.364104, 0.6940335, 1.396277, 2.893298", \
                        "0.1272455, 0.1351987, 0.1517863, 0.1865891, 0.2601049, 0.4158389, 0.7463034, 1.449254, 2.946801", \
                        "0.2118721, 0.2218049, 0.2387482, 0.2732193, 0.3463322, 0.5016063, 0.831935, 1.535277, 3.033369", \
                        "0.3353543, 0.3502151, 0.3752384, 0.4141517, 0.4868491, 0.6416942, 0.9716141, 1.674907, 3.173394", \
                        "0.5183994, 0.5403206, 0.5768611, 0.6330404, 0.7149072, 0.8692243, 1.19866, 1.901574, 3.40013", \
                        "0.7917247, 0.8240116, 0.8772027, 0.9577853, 1.072796, 1.23747, 1.566248, 2.268614, 3.766866", \
                        "1.202275, 1.250224, 1.328152, 1.444195, 1.606999, 1.827796, 2.161772, 2.863312, 4.360962", \
                        "1.818792, 1.890986, 2.00654, 2.175255, 2.407231, 2.716411, 3.125227, 3.825148, 5.321785");
                }
                cell_fall ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.0119154, 0.01385597, 0.01708895, 0.02359845, 0.03725881, 0.06625679, 0.1278031, 0.2597887, 0.5414217", \
                        "0.03402805, 0.03691743, 0.04178207, 0.04944922, 0.0632246, 0.09229637, 0.1541388, 0.2861423, 0.5677841", \
                        "0.05836546, 0.06331881, 0.07168436, 0.08477209, 0.1043626, 0.1345665, 0.1963708, 0.3283529, 0.6099854", \
                        "0.08900165, 0.09666966, 0.109493, 0.1293608, 0.1586526, 0.2008089, 0.2648754, 0.3966877, 0.6782413", \
                        "0.1287229, 0.1402786, 0.1593401, 0.1883871, 0.2305239, 0.2900853, 0.3740578, 0.5073199, 0.7885842", \
                        "0.1800831, 0.1974624, 0.2257049, 0.2678996, 0.3278079, 0.4108709, 0.5259008, 0.6867795, 0.9672572", \
                        "0.2448318, 0.2711032, 0.313227, 0.3748937, 0.4603178, 0.5760398, 0.7331816, 0.9493143, 1.256559", \
                        "0.3228303, 0.3628539, 0.4263137, 0.5175008, 0.6406978, 0.8032331, 1.018917, 1.310073, 1.710559", \
                        "0.4088925, 0.4701956, 0.5666031, 0.7030504, 0.8832373, 1.114547, 1.413491, 1.808322, 2.342143");
                }
                rise_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.03730645, 0.05039889, 0.07836072, 0.1380125, 0.265462, 0.5374223, 1.118019, 2.357863, 5.003628", \
                        "0.03735488, 0.05043189, 0.07838049, 0.1380193, 0.265472, 0.5374259, 1.118017, 2.357863, 5.003628", \
                        "0.0380908, 0.05041641, 0.07837407, 0.1380208, 0.2654716, 0.5374272, 1.118019, 2.357863, 5.003628", \
                        "0.05307115, 0.06171328, 0.08374527, 0.1383124, 0.2654709, 0.5374271, 1.118018, 2.357861, 5.003628", \
                        "0.08138119, 0.09265772, 0.1115538, 0.15377, 0.2669297, 0.5374269, 1.118019, 2.357863, 5.003628", \
                        "0.1230467, 0.1383735, 0.1641616, 0.2038371, 0.2925648, 0.5383299, 1.11802, 2.357863, 5.003628", \
                        "0.1867143, 0.2071201, 0.2412311, 0.2936305, 0.3711412, 0.5712244, 1.11802, 2.357861, 5.003628", \
                        "0.2868953, 0.3134267, 0.3576485, 0.4256216, 0.5251176, 0.6833336, 1.147793, 2.357863, 5.003628", \
                        "0.4481067, 0.4817473, 0.5376728, 0.6240112, 0.7515371, 0.9353103, 1.292604, 2.370659, 5.003628");
                }
                fall_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.006976355, 0.009390519, 0.01456776, 0.0256186, 0.04922908, 0.09961419, 0.2071939, 0.4368959, 0.9270649", \
                        "0.01351169, 0.0157392, 0.01993628, 0.02827345, 0.04961509, 0.09962501, 0.2072041, 0.4368908, 0.927064", \
                        "0.024823, 0.02848832, 0.03494972, 0.04560681, 0.06264055, 0.1035807, 0.2072028, 0.4368919, 0.9270644", \
                        "0.04125908, 0.0465322, 0.05568284, 0.07046821, 0.09333188, 0.1284749, 0.2150841, 0.4368881, 0.9270628", \
                        "0.06636303, 0.07361275, 0.0860258, 0.1057584, 0.1358383, 0.1808772, 0.2532484, 0.4456839, 0.9270643", \
                        "0.1057651, 0.1155734, 0.1320243, 0.1577692, 0.19655, 0.2543385, 0.3404045, 0.4975517, 0.9319147", \
                        "0.1682863, 0.1815835, 0.2033056, 0.2364417, 0.2857115, 0.3588736, 0.4679569, 0.6307296, 0.9931249", \
                        "0.2678823, 0.2862519, 0.3152687, 0.3579865, 0.4200451, 0.5116575, 0.6486857, 0.8538055, 1.175093", \
                        "0.4258065, 0.4518563, 0.4915877, 0.5475812, 0.6259235, 0.7397121, 0.9102233, 1.167203, 1.552307");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hdll__xor2_1") {
        area : 10.0096;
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
            capacitance : 0.003564839;
            rise_capacitance : 0.003577799;
            fall_capacitance : 0.003551879;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003165885;
            rise_capacitance : 0.003147424;
            fall_capacitance : 0.003184346;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.04709;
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
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1620793, 0.187583, 0.2316385, 0.3075192, 0.4387228, 0.6671109, 1.067379, 1.771935, 3.014743", \
                        "0.1875502, 0.2126962, 0.2562771, 0.3318314, 0.4632222, 0.6924277, 1.094045, 1.799144, 3.042054", \
                        "0.2249627, 0.2498871, 0.293188, 0.3684614, 0.4996699, 0.7290904, 1.131468, 1.837675, 3.081504", \
                        "0.2766756, 0.3014479, 0.3445377, 0.4195232, 0.5504668, 0.7797303, 1.182264, 1.889044, 3.133699", \
                        "0.3472347, 0.3718567, 0.4147042, 0.4893903, 0.6200362, 0.8490285, 1.251442, 1.958412, 3.203605", \
                        "0.4444367, 0.4690113, 0.5117647, 0.5862292, 0.7164559, 0.9451033, 1.347261, 2.05417, 3.299618", \
                        "0.5785916, 0.6031354, 0.6458362, 0.7202201, 0.8503624, 1.078626, 1.480333, 2.187009, 3.43247", \
                        "0.7640363, 0.7885042, 0.8311066, 0.9053378, 1.035331, 1.263451, 1.664887, 2.37108, 3.616342", \
                        "1.018014, 1.042314, 1.084662, 1.15868, 1.288406, 1.516268, 1.917379, 2.623214, 3.867953");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.3221325, 0.3286019, 0.3380782, 0.3532947, 0.3722661, 0.3997003, 0.4422803, 0.5059382, 0.6098359", \
                        "0.3457332, 0.3521705, 0.3616364, 0.3767282, 0.395743, 0.4232344, 0.4660901, 0.5297886, 0.6337122", \
                        "0.3975048, 0.4038977, 0.4132972, 0.4283041, 0.4472838, 0.4747625, 0.5175794, 0.5812622, 0.68517", \
                        "0.4821087, 0.4884783, 0.4978475, 0.5130051, 0.5319695, 0.55945, 0.6025751, 0.6662422, 0.7701296", \
                        "0.6154228, 0.6217694, 0.6311101, 0.6464029, 0.6653763, 0.6928983, 0.7363695, 0.8000481, 0.9039279", \
                        "0.8279458, 0.8342697, 0.8435925, 0.8588955, 0.8779249, 0.9055374, 0.9491919, 1.012922, 1.116819", \
                        "1.166892, 1.173413, 1.182962, 1.198399, 1.217645, 1.24547, 1.289444, 1.353302, 1.457263", \
                        "1.68642, 1.69368, 1.704293, 1.721222, 1.742197, 1.772049, 1.81871, 1.884624, 1.989888", \
                        "2.479124, 2.487461, 2.499563, 2.518472, 2.541802, 2.574451, 2.624954, 2.694344, 2.802519");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1437437, 0.1833104, 0.2530805, 0.3759495, 0.5926816, 0.9750113, 1.650052, 2.840197, 4.941352", \
                        "0.1438115, 0.1833592, 0.2530968, 0.3759668, 0.5926907, 0.9750121, 1.650068, 2.840196, 4.94136", \
                        "0.1437335, 0.1833063, 0.2530789, 0.3759596, 0.5926848, 0.9750077, 1.650071, 2.840201, 4.941361", \
                        "0.1435812, 0.1831561, 0.2530436, 0.3759649, 0.5926899, 0.9750115, 1.650073, 2.840203, 4.941361", \
                        "0.1437812, 0.1832609, 0.25296, 0.3758257, 0.5926223, 0.9750377, 1.650087, 2.840211, 4.941365", \
                        "0.1447, 0.1841632, 0.2536869, 0.3761448, 0.5926785, 0.9749376, 1.650128, 2.840232, 4.941377", \
                        "0.145714, 0.1852135, 0.2547969, 0.3771836, 0.593306, 0.9752148, 1.650041, 2.840249, 4.941404", \
                        "0.1474608, 0.1867435, 0.2562117, 0.3786088, 0.5947147, 0.9762227, 1.650489, 2.840232, 4.941408", \
                        "0.1520783, 0.1902155, 0.2587155, 0.3806664, 0.596582, 0.9779508, 1.651779, 2.840824, 4.941448");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.05134617, 0.05551184, 0.06242828, 0.07392729, 0.09310707, 0.1248064, 0.1775573, 0.2685043, 0.4325451", \
                        "0.05137529, 0.05554244, 0.06247505, 0.07399236, 0.09319017, 0.1248779, 0.1776093, 0.2685635, 0.4325817", \
                        "0.05137807, 0.05554009, 0.06248079, 0.07398515, 0.09315881, 0.1248362, 0.1775957, 0.2685489, 0.4325848", \
                        "0.05137988, 0.05554724, 0.0624948, 0.07399487, 0.09314381, 0.1247881, 0.1775487, 0.2685156, 0.4325715", \
                        "0.05142595, 0.05562351, 0.06258477, 0.07407643, 0.09318743, 0.1247809, 0.1774992, 0.2684723, 0.4325499", \
                        "0.0515884, 0.05582136, 0.06280465, 0.07426741, 0.09328331, 0.1247721, 0.1774125, 0.2683993, 0.4325072", \
                        "0.05441443, 0.05844564, 0.06513336, 0.0760532, 0.09457439, 0.1256046, 0.1778688, 0.2686285, 0.4326065", \
                        "0.06317128, 0.06746472, 0.07450264, 0.08574641, 0.1044763, 0.1355444, 0.1872377, 0.2764605, 0.4374645", \
                        "0.07649753, 0.0809962, 0.08832403, 0.09985396, 0.1188784, 0.1503457, 0.2022087, 0.2906536, 0.4491407");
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
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.2285208, 0.2526875, 0.2949351, 0.3713751, 0.5007311, 0.7280063, 1.130749, 1.83543, 3.07865", \
                        "0.2541693, 0.2786888, 0.3215281, 0.3987693, 0.5292186, 0.7576071, 1.161663, 1.86709, 3.110816", \
                        "0.3058162, 0.3302117, 0.3728914, 0.4499477, 0.5804708, 0.809253, 1.213956, 1.920092, 3.164403", \
                        "0.3906929, 0.4150005, 0.4575361, 0.5346033, 0.6648772, 0.8935101, 1.29867, 2.00526, 3.250136", \
                        "0.5246838, 0.5489298, 0.5913674, 0.668505, 0.7985673, 1.026927, 1.43234, 2.138977, 3.384216", \
                        "0.737938, 0.7621196, 0.8044871, 0.881503, 1.011432, 1.23959, 1.644981, 2.351392, 3.596668", \
                        "1.069994, 1.097981, 1.144544, 1.222936, 1.352872, 1.581009, 1.986359, 2.692548, 3.937638", \
                        "1.576369, 1.61078, 1.667312, 1.760593, 1.902867, 2.132183, 2.537628, 3.24387, 4.488846", \
                        "2.349468, 2.394173, 2.466274, 2.581728, 2.754402, 3.016207, 3.427172, 4.134194, 5.379512");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.03381297, 0.0377739, 0.04449776, 0.05588998, 0.07538017, 0.1090415, 0.1676077, 0.2705232, 0.4517108", \
                        "0.05853401, 0.06245794, 0.06915153, 0.08053526, 0.1000222, 0.1336869, 0.1924179, 0.2953395, 0.476529", \
                        "0.0944393, 0.09900884, 0.1064492, 0.1183708, 0.1378354, 0.1715175, 0.2302873, 0.3332422, 0.5144534", \
                        "0.14333, 0.1493467, 0.1589196, 0.173802, 0.1967552, 0.2323399, 0.2912704, 0.3943557, 0.5756567", \
                        "0.2100021, 0.2182765, 0.2313141, 0.2511201, 0.2804845, 0.3237733, 0.388873, 0.4927396, 0.6743212", \
                        "0.301476, 0.31301, 0.3311026, 0.358341, 0.3978994, 0.453899, 0.5333539, 0.6498232, 0.8332435", \
                        "0.4270399, 0.4433029, 0.4687191, 0.5067181, 0.5612275, 0.6367655, 0.739677, 0.881538, 1.086858", \
                        "0.5985972, 0.6219032, 0.6581728, 0.7120056, 0.7883392, 0.8924625, 1.031042, 1.214207, 1.462972", \
                        "0.8292494, 0.8632461, 0.9159186, 0.9935011, 1.10222, 1.248302, 1.439008, 1.68473, 2.00403");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1901159, 0.2303823, 0.3011204, 0.4251264, 0.6431215, 1.026787, 1.703315, 2.894697, 4.997065", \
                        "0.1901597, 0.2304457, 0.3011556, 0.4251747, 0.6431357, 1.026726, 1.703216, 2.89464, 4.997045", \
                        "0.1901273, 0.23043, 0.3011517, 0.4251659, 0.6431351, 1.026726, 1.703208, 2.894635, 4.997047", \
                        "0.1901203, 0.2304271, 0.3011508, 0.4251659, 0.6431348, 1.026726, 1.703204, 2.894635, 4.997047", \
                        "0.1902167, 0.2304705, 0.3011619, 0.4251619, 0.6431336, 1.026726, 1.70322, 2.894635, 4.997047", \
                        "0.198844, 0.2366833, 0.304154, 0.4254087, 0.6431376, 1.026726, 1.70322, 2.894636, 4.997047", \
                        "0.2350539, 0.2716512, 0.3337545, 0.4449864, 0.6501723, 1.026761, 1.70322, 2.894636, 4.997047", \
                        "0.2949197, 0.3364764, 0.4045875, 0.512984, 0.7001261, 1.050047, 1.703833, 2.894636, 4.997048", \
                        "0.3939101, 0.441632, 0.5183952, 0.6378371, 0.8304963, 1.14796, 1.751331, 2.896911, 4.997047");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.02882693, 0.03472824, 0.04505643, 0.0631294, 0.09494324, 0.1511817, 0.2508448, 0.4269297, 0.738204", \
                        "0.0284902, 0.03436449, 0.04480876, 0.06297544, 0.09487396, 0.151164, 0.2508301, 0.4269307, 0.7382101", \
                        "0.03454439, 0.04000457, 0.04915893, 0.06566524, 0.09585935, 0.1510321, 0.2507948, 0.4269255, 0.7382089", \
                        "0.04616043, 0.05241991, 0.06279243, 0.07976592, 0.1077441, 0.1580796, 0.2526171, 0.4269107, 0.7382067", \
                        "0.06435853, 0.07220477, 0.08471772, 0.1042861, 0.1349635, 0.1842269, 0.2696023, 0.4328692, 0.7382121", \
                        "0.09146435, 0.1018315, 0.1180321, 0.1423437, 0.1782511, 0.2322283, 0.3176559, 0.4647108, 0.7501907", \
                        "0.1319148, 0.1459835, 0.1675931, 0.1992421, 0.2440504, 0.3072292, 0.4002301, 0.5471181, 0.8037789", \
                        "0.1936719, 0.2130223, 0.2423611, 0.2844552, 0.3423941, 0.420578, 0.5283727, 0.6866573, 0.9400329", \
                        "0.2897745, 0.3166753, 0.3571304, 0.4138311, 0.4901951, 0.5898877, 0.7213124, 0.9023517, 1.172349");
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
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.2157494, 0.2386101, 0.2783467, 0.3476301, 0.4699285, 0.6882832, 1.079173, 1.776208, 3.013805", \
                        "0.2324354, 0.2561549, 0.2975955, 0.3699859, 0.4967257, 0.7198029, 1.114168, 1.811759, 3.047977", \
                        "0.2595884, 0.2838016, 0.3260885, 0.3998544, 0.5286321, 0.7543938, 1.151891, 1.852309, 3.090096", \
                        "0.3018745, 0.3262756, 0.368889, 0.443205, 0.5729404, 0.8000997, 1.199365, 1.901787, 3.141496", \
                        "0.3622045, 0.3868165, 0.430168, 0.504805, 0.6350456, 0.8630349, 1.26345, 1.96727, 3.208511", \
                        "0.4486073, 0.4732296, 0.5162016, 0.5911587, 0.7223581, 0.9510327, 1.352287, 2.057169, 3.29961", \
                        "0.5710345, 0.5956053, 0.638474, 0.713195, 0.8439979, 1.073245, 1.475724, 2.18145, 3.424886", \
                        "0.7420288, 0.7665208, 0.8092632, 0.8837877, 1.014277, 1.243185, 1.645876, 2.352902, 3.597163", \
                        "0.9768422, 1.001179, 1.043655, 1.117868, 1.247962, 1.476377, 1.87838, 2.585482, 3.831051");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.3007311, 0.3073192, 0.3169014, 0.3303766, 0.3492682, 0.3765674, 0.4172008, 0.4807946, 0.5846342", \
                        "0.3154628, 0.3220327, 0.3316451, 0.3452628, 0.364323, 0.3918354, 0.4328697, 0.4965899, 0.6005078", \
                        "0.3622095, 0.3686403, 0.3780863, 0.3915432, 0.4105226, 0.4380042, 0.4790366, 0.5427259, 0.646616", \
                        "0.4428063, 0.449158, 0.4584949, 0.4718319, 0.490749, 0.5182052, 0.5592205, 0.6228687, 0.7267106", \
                        "0.5748232, 0.5811227, 0.5903989, 0.6036747, 0.6226036, 0.6501063, 0.6912006, 0.7548464, 0.8586571", \
                        "0.7893932, 0.7956643, 0.804926, 0.8182259, 0.8372175, 0.8648218, 0.906022, 0.9697241, 1.073543", \
                        "1.134012, 1.14066, 1.150389, 1.164194, 1.183605, 1.211556, 1.253069, 1.31699, 1.420912", \
                        "1.650311, 1.65836, 1.670035, 1.686334, 1.708486, 1.738799, 1.782386, 1.848379, 1.954306", \
                        "2.415581, 2.425574, 2.439976, 2.459902, 2.486638, 2.522053, 2.569719, 2.638314, 2.745576");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1901112, 0.2303944, 0.3011364, 0.4251295, 0.6431263, 1.02679, 1.703223, 2.894671, 4.997087", \
                        "0.1901919, 0.2304573, 0.3011496, 0.42518, 0.6431329, 1.026753, 1.703211, 2.894631, 4.997041", \
                        "0.1901759, 0.2304501, 0.3011488, 0.425178, 0.6431332, 1.026753, 1.703211, 2.894629, 4.997041", \
                        "0.1882747, 0.2302347, 0.3010651, 0.4251747, 0.6431336, 1.026753, 1.703212, 2.894629, 4.997041", \
                        "0.1703073, 0.2123991, 0.2856449, 0.4140615, 0.6402192, 1.026752, 1.703211, 2.894631, 4.997041", \
                        "0.160176, 0.2007048, 0.2722273, 0.3993237, 0.6219185, 1.013809, 1.703197, 2.894631, 4.997041", \
                        "0.15771, 0.1975751, 0.267818, 0.3916016, 0.6105585, 0.9992924, 1.683904, 2.892195, 4.997041", \
                        "0.1577589, 0.1973264, 0.2671292, 0.3900299, 0.6071281, 0.9910461, 1.671751, 2.871297, 4.99184", \
                        "0.1610439, 0.1996051, 0.2684488, 0.3906549, 0.6069907, 0.9892477, 1.665363, 2.860595, 4.971196");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.05136169, 0.05554985, 0.06255053, 0.07424732, 0.09367955, 0.1255242, 0.1782739, 0.2690389, 0.4328489", \
                        "0.051396, 0.05559299, 0.06262588, 0.07433497, 0.09377063, 0.1255942, 0.1783048, 0.2690565, 0.4328616", \
                        "0.05139708, 0.05560016, 0.06261016, 0.07427043, 0.09364128, 0.1254381, 0.1781828, 0.2689897, 0.4328356", \
                        "0.05142313, 0.05563831, 0.06265292, 0.07427723, 0.09355119, 0.1252696, 0.1780201, 0.2688877, 0.4327924", \
                        "0.05155196, 0.05580965, 0.06287083, 0.07446768, 0.09360552, 0.125171, 0.1778505, 0.2687733, 0.4327251", \
                        "0.05190969, 0.05621716, 0.06327529, 0.07479512, 0.09378461, 0.1251845, 0.1777531, 0.2686408, 0.4326584", \
                        "0.05745925, 0.06146071, 0.06801079, 0.07873803, 0.09674664, 0.1271598, 0.1789256, 0.2692913, 0.4329423", \
                        "0.07480949, 0.07909901, 0.08599885, 0.09668317, 0.1133821, 0.1414033, 0.1908825, 0.2796609, 0.440256", \
                        "0.1001995, 0.1049161, 0.1125236, 0.1242181, 0.1416655, 0.1679677, 0.2125037, 0.2947761, 0.4513008");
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
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1690992, 0.1945278, 0.2379306, 0.3149983, 0.4446048, 0.6716354, 1.074131, 1.77812, 3.020566", \
                        "0.1906052, 0.2156264, 0.2593026, 0.3376704, 0.469756, 0.6996395, 1.104727, 1.810572, 3.054256", \
                        "0.2419202, 0.2662919, 0.3090103, 0.3862071, 0.5175322, 0.7476797, 1.154025, 1.861487, 3.106563", \
                        "0.3268105, 0.3509008, 0.393155, 0.4698296, 0.6001186, 0.8292932, 1.235757, 1.943986, 3.190315", \
                        "0.4608773, 0.4848234, 0.526825, 0.6032927, 0.7329417, 0.9611709, 1.367124, 2.075031, 3.321963", \
                        "0.6704633, 0.6970459, 0.7397692, 0.8160424, 0.945352, 1.173002, 1.578326, 2.285294, 3.53192", \
                        "0.9868353, 1.019286, 1.071487, 1.156358, 1.28649, 1.51397, 1.918866, 2.625013, 3.870777", \
                        "1.469556, 1.511377, 1.576953, 1.680013, 1.83182, 2.064716, 2.469599, 3.175449, 4.420492", \
                        "2.203004, 2.260663, 2.348411, 2.480227, 2.667818, 2.942341, 3.358679, 4.065217, 5.310246");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.02967898, 0.03366008, 0.04040599, 0.05182174, 0.07132753, 0.1049988, 0.1635237, 0.2664437, 0.4476315", \
                        "0.05375336, 0.05763205, 0.06429648, 0.07567104, 0.09516637, 0.1288478, 0.1875751, 0.2905079, 0.4717047", \
                        "0.090288, 0.09541966, 0.1034676, 0.115651, 0.1348643, 0.1684194, 0.2271238, 0.3300482, 0.5112416", \
                        "0.1357428, 0.1431122, 0.154628, 0.1719399, 0.1971592, 0.233069, 0.2914912, 0.3942909, 0.5754229", \
                        "0.1946891, 0.205027, 0.2211273, 0.2451927, 0.2799418, 0.3286913, 0.3960114, 0.4984864, 0.6793475", \
                        "0.2725805, 0.286993, 0.3093673, 0.3426212, 0.3902216, 0.4562266, 0.5460302, 0.6671939, 0.8478968", \
                        "0.3755632, 0.3957634, 0.4269766, 0.4730554, 0.5383869, 0.6279355, 0.7481601, 0.9078716, 1.120593", \
                        "0.5105421, 0.5392023, 0.5832477, 0.6477428, 0.7381775, 0.8605762, 1.022661, 1.234862, 1.513097", \
                        "0.6830141, 0.7242644, 0.7873069, 0.8788409, 1.005653, 1.174879, 1.395604, 1.680213, 2.047779");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1432995, 0.182818, 0.2525691, 0.3753913, 0.5921404, 0.9744935, 1.649544, 2.839705, 4.940919", \
                        "0.1433663, 0.1828947, 0.2526297, 0.3754112, 0.5920756, 0.9744504, 1.649512, 2.839705, 4.940919", \
                        "0.1433779, 0.1829063, 0.2526289, 0.3754141, 0.5920764, 0.9744499, 1.649513, 2.839704, 4.940919", \
                        "0.1434363, 0.1829319, 0.2526307, 0.3754117, 0.5920763, 0.9744508, 1.649512, 2.839705, 4.940919", \
                        "0.1453185, 0.1837376, 0.2528211, 0.3754195, 0.5920756, 0.9744509, 1.649512, 2.839705, 4.940919", \
                        "0.1657733, 0.2005264, 0.2636692, 0.3786773, 0.5921284, 0.9744507, 1.649513, 2.839705, 4.940919", \
                        "0.2054928, 0.2436788, 0.3054932, 0.4090672, 0.6065063, 0.9750456, 1.649513, 2.839704, 4.940919", \
                        "0.2689559, 0.3118371, 0.380714, 0.4887844, 0.6683535, 1.007784, 1.652044, 2.839705, 4.940919", \
                        "0.3757075, 0.4255913, 0.5030503, 0.6203828, 0.8103193, 1.118925, 1.708712, 2.844076, 4.940919");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.0777, 0.187, 0.3637, 0.649, 1.11, 1.854, 3.057, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.02908452, 0.03492248, 0.04519465, 0.06321469, 0.09498813, 0.1512033, 0.2508536, 0.4269347, 0.7382103", \
                        "0.02851792, 0.03420853, 0.0443882, 0.06283807, 0.09483101, 0.1511519, 0.2508369, 0.4269343, 0.7382104", \
                        "0.03923559, 0.04476941, 0.05328085, 0.06810885, 0.0966348, 0.1508729, 0.2507729, 0.4269315, 0.7382081", \
                        "0.05603975, 0.06356461, 0.0751876, 0.09252369, 0.1178917, 0.1631741, 0.2534509, 0.4268828, 0.7382093", \
                        "0.08004745, 0.09034816, 0.1059656, 0.1287678, 0.1612093, 0.2071405, 0.282174, 0.4358911, 0.7381899", \
                        "0.1148176, 0.1290094, 0.150212, 0.1804867, 0.2224872, 0.2801273, 0.3601049, 0.4883448, 0.7561255", \
                        "0.1665425, 0.1862021, 0.21511, 0.2555564, 0.3103933, 0.3838009, 0.4828575, 0.6193632, 0.8429913", \
                        "0.2453093, 0.2728123, 0.3125853, 0.3670344, 0.4390975, 0.5333252, 0.657742, 0.8251457, 1.057279", \
                        "0.3670792, 0.4061012, 0.4615384, 0.5356295, 0.6310888, 0.7527121, 0.910002, 1.118023, 1.400364");
                }
            }
        }
    }
}
