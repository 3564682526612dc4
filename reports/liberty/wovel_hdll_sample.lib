library ("wovel_sky130_fd_sc_hdll__ss_n40C_1v44") {
    /* Written by Wovel (bin/wovel characterize): sky130_fd_sc_hdll__* cells at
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
        index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
        index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
    }
    lu_table_template ("wovel_xor2_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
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
            capacitance : 0.00385061;
            rise_capacitance : 0.003850653;
            fall_capacitance : 0.003850567;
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
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.04248329, 0.05251932, 0.07020441, 0.1056398, 0.1789353, 0.3334649, 0.6618702, 1.363328, 2.859921", \
                        "0.04780045, 0.05654202, 0.07405003, 0.1097893, 0.1836385, 0.3386527, 0.6675121, 1.369132, 2.865807", \
                        "0.05935955, 0.06767835, 0.08481101, 0.1203673, 0.1945261, 0.3501365, 0.6796182, 1.381552, 2.878392", \
                        "0.08598511, 0.09408552, 0.1108819, 0.1459859, 0.2198923, 0.375815, 0.705972, 1.408428, 2.905587", \
                        "0.1453013, 0.1532006, 0.1697248, 0.2044397, 0.2778456, 0.4334673, 0.7639529, 1.467039, 2.964727", \
                        "0.2662852, 0.2784237, 0.2989454, 0.3336385, 0.4065651, 0.561628, 0.8917666, 1.595138, 3.093454", \
                        "0.4980486, 0.5191919, 0.5544732, 0.6087843, 0.6886527, 0.8430305, 1.172514, 1.875473, 3.374038", \
                        "0.9471248, 0.9853088, 1.047868, 1.141974, 1.275349, 1.458067, 1.786419, 2.488485, 3.986515", \
                        "1.818792, 1.890986, 2.00654, 2.175255, 2.407231, 2.716411, 3.125227, 3.825148, 5.321785");
                }
                cell_fall ("wovel_inv_2") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.0119154, 0.01385597, 0.01708895, 0.02359845, 0.03725881, 0.06625679, 0.1278031, 0.2597887, 0.5414217", \
                        "0.01648984, 0.01818712, 0.02146396, 0.02804437, 0.04174797, 0.07076855, 0.1324915, 0.2644816, 0.5461164", \
                        "0.02542172, 0.02756652, 0.03112419, 0.0377674, 0.05153021, 0.08058405, 0.1423943, 0.2743921, 0.5560309", \
                        "0.04029339, 0.04371359, 0.04949088, 0.05858249, 0.0729138, 0.1019811, 0.1638285, 0.2958348, 0.5774772", \
                        "0.06532633, 0.07087994, 0.08023681, 0.09486144, 0.1166533, 0.1487764, 0.2105373, 0.3424985, 0.6241207", \
                        "0.1071262, 0.1165031, 0.1320877, 0.1560643, 0.1911558, 0.2412051, 0.312542, 0.4441439, 0.7255977", \
                        "0.1747375, 0.1914618, 0.2186827, 0.2594246, 0.3173981, 0.3979362, 0.5096605, 0.6661711, 0.946693", \
                        "0.2767182, 0.3081473, 0.3582804, 0.4310693, 0.5308123, 0.6644503, 0.8442212, 1.089591, 1.430102", \
                        "0.4088925, 0.4701956, 0.5666031, 0.7030504, 0.8832373, 1.114547, 1.413491, 1.808322, 2.342143");
                }
                rise_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.03730645, 0.05039889, 0.07836072, 0.1380125, 0.265462, 0.5374223, 1.118019, 2.357863, 5.003628", \
                        "0.03731748, 0.05039976, 0.07835975, 0.1380136, 0.2654637, 0.5374229, 1.11802, 2.357863, 5.003628", \
                        "0.03732303, 0.05040597, 0.07836863, 0.1380191, 0.2654684, 0.5374244, 1.118019, 2.357863, 5.003628", \
                        "0.03732741, 0.05042955, 0.07837839, 0.1380211, 0.2654721, 0.5374257, 1.118017, 2.357863, 5.003628", \
                        "0.04007267, 0.05151412, 0.0783784, 0.1380257, 0.2654704, 0.5374256, 1.118018, 2.357863, 5.003628", \
                        "0.06573781, 0.07529363, 0.09370747, 0.1427823, 0.2654692, 0.5374257, 1.11802, 2.357863, 5.003628", \
                        "0.118382, 0.1332926, 0.158392, 0.1970417, 0.2884379, 0.5377088, 1.11802, 2.357861, 5.003628", \
                        "0.2239657, 0.2468632, 0.2850793, 0.3437733, 0.4295689, 0.6062289, 1.121451, 2.357863, 5.003628", \
                        "0.4481067, 0.4817473, 0.5376728, 0.6240112, 0.7515371, 0.9353103, 1.292604, 2.370659, 5.003628");
                }
                fall_transition ("wovel_inv_2") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.001067, 0.002279, 0.004865, 0.01039, 0.02218, 0.04735, 0.1011, 0.2158");
                    values ("0.006976355, 0.009390519, 0.01456776, 0.0256186, 0.04922908, 0.09961419, 0.2071939, 0.4368959, 0.9270649", \
                        "0.006982105, 0.009402224, 0.01457791, 0.02562159, 0.04923105, 0.09961488, 0.2071969, 0.4368937, 0.9270653", \
                        "0.009807299, 0.01146977, 0.01565921, 0.02573915, 0.04924395, 0.09961924, 0.2072055, 0.4368889, 0.9270631", \
                        "0.01629916, 0.01892421, 0.02373499, 0.03180891, 0.05128381, 0.09962497, 0.2071871, 0.4368953, 0.927066", \
                        "0.02833176, 0.03237663, 0.039462, 0.05110637, 0.06930917, 0.1073565, 0.2072955, 0.4368865, 0.9270632", \
                        "0.05216175, 0.05835323, 0.06900335, 0.08609897, 0.1123143, 0.1517151, 0.2287513, 0.4377049, 0.927064", \
                        "0.101269, 0.1108047, 0.1268392, 0.1519688, 0.1898703, 0.2463631, 0.3305009, 0.4900065, 0.9300171", \
                        "0.205312, 0.220536, 0.2450657, 0.2819615, 0.3363727, 0.4170255, 0.5374251, 0.7172184, 1.051434", \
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
            capacitance : 0.003563411;
            rise_capacitance : 0.003577778;
            fall_capacitance : 0.003549044;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003166195;
            rise_capacitance : 0.003147333;
            fall_capacitance : 0.003185057;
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
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1620793, 0.187583, 0.2316385, 0.3075192, 0.4387228, 0.6671109, 1.067379, 1.771935, 3.014743", \
                        "0.166918, 0.1924236, 0.236493, 0.312459, 0.4438296, 0.6723707, 1.072874, 1.777328, 3.020002", \
                        "0.1768004, 0.2021481, 0.2459786, 0.3217433, 0.4531578, 0.6820507, 1.082999, 1.787654, 3.030335", \
                        "0.1962753, 0.2213418, 0.2648299, 0.3403067, 0.4716777, 0.701023, 1.102923, 1.808386, 3.051541", \
                        "0.2364761, 0.2613662, 0.3046163, 0.3798288, 0.5109704, 0.7403685, 1.142824, 1.849219, 3.093277", \
                        "0.3084114, 0.3330292, 0.3760064, 0.4508794, 0.5816862, 0.8108279, 1.213328, 1.920239, 3.165193", \
                        "0.4339853, 0.4585617, 0.5013193, 0.5757897, 0.7060349, 0.9347326, 1.336919, 2.043841, 3.289272", \
                        "0.6507148, 0.6752379, 0.7179088, 0.7922479, 0.922337, 1.150552, 1.552022, 2.258551, 3.503954", \
                        "1.018014, 1.042314, 1.084662, 1.15868, 1.288406, 1.516268, 1.917379, 2.623214, 3.867953");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.3221325, 0.3286019, 0.3380782, 0.3532947, 0.3722661, 0.3997003, 0.4422803, 0.5059382, 0.6098359", \
                        "0.3242503, 0.3307441, 0.3402533, 0.3554648, 0.3744747, 0.4019427, 0.4447394, 0.5084158, 0.6123266", \
                        "0.3328126, 0.3392847, 0.3487822, 0.3639361, 0.3829605, 0.410452, 0.4532937, 0.5169884, 0.6209111", \
                        "0.3572439, 0.3636634, 0.373106, 0.3881475, 0.4071517, 0.4346391, 0.4774733, 0.541169, 0.64509", \
                        "0.4151922, 0.4215762, 0.4309701, 0.44598, 0.4649558, 0.4924324, 0.5353025, 0.5989806, 0.7028817", \
                        "0.5396817, 0.5460414, 0.5553984, 0.5706421, 0.5896057, 0.6170998, 0.6604043, 0.7240725, 0.8279533", \
                        "0.8035934, 0.8099164, 0.8192396, 0.8345432, 0.8535703, 0.8811727, 0.9248288, 0.9885528, 1.092448", \
                        "1.36258, 1.369396, 1.379388, 1.395477, 1.415451, 1.444085, 1.488873, 1.553122, 1.657246", \
                        "2.479124, 2.487461, 2.499563, 2.518472, 2.541802, 2.574451, 2.624954, 2.694344, 2.802519");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1437437, 0.1833104, 0.2530805, 0.3759495, 0.5926816, 0.9750113, 1.650052, 2.840197, 4.941352", \
                        "0.1437448, 0.1833101, 0.2530795, 0.3759484, 0.59268, 0.97501, 1.650056, 2.840199, 4.941364", \
                        "0.14379, 0.1833369, 0.2530916, 0.3759585, 0.5926852, 0.9750111, 1.650071, 2.840193, 4.941357", \
                        "0.1438031, 0.1833465, 0.2530993, 0.3759645, 0.5926876, 0.9750107, 1.650072, 2.840199, 4.94136", \
                        "0.1437088, 0.1832977, 0.2530768, 0.3759592, 0.5926832, 0.9750071, 1.650069, 2.840201, 4.941361", \
                        "0.1435284, 0.1831153, 0.2529243, 0.3758785, 0.5927023, 0.9750205, 1.650077, 2.840205, 4.941363", \
                        "0.1446287, 0.1840801, 0.2535909, 0.376102, 0.5926472, 0.9749403, 1.650123, 2.840229, 4.941376", \
                        "0.1462968, 0.1857581, 0.2553379, 0.377712, 0.5938759, 0.9755185, 1.650156, 2.84018, 4.941425", \
                        "0.1520783, 0.1902155, 0.2587155, 0.3806664, 0.596582, 0.9779508, 1.651779, 2.840824, 4.941448");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.05134617, 0.05551184, 0.06242828, 0.07392729, 0.09310707, 0.1248064, 0.1775573, 0.2685043, 0.4325451", \
                        "0.05135905, 0.05552029, 0.06244377, 0.07394341, 0.09313409, 0.1248349, 0.1776007, 0.2685417, 0.4325597", \
                        "0.05136244, 0.05553316, 0.06246577, 0.07397404, 0.09317023, 0.1248673, 0.1776265, 0.2685617, 0.4325789", \
                        "0.05137593, 0.0555376, 0.06247905, 0.07399469, 0.09318691, 0.124867, 0.1776179, 0.2685648, 0.4325833", \
                        "0.05137963, 0.05555071, 0.06247799, 0.07398345, 0.09315704, 0.1248276, 0.1775777, 0.2685413, 0.4325817", \
                        "0.05139828, 0.0555792, 0.06252129, 0.07401353, 0.09314997, 0.1247834, 0.1775233, 0.2684971, 0.4325629", \
                        "0.05156673, 0.05578665, 0.06278407, 0.07426263, 0.09328905, 0.1247745, 0.1774417, 0.2684107, 0.4325137", \
                        "0.05784501, 0.06203047, 0.06892133, 0.08002941, 0.09856757, 0.1292373, 0.1806053, 0.2703281, 0.4334059", \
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
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.2285208, 0.2526875, 0.2949351, 0.3713751, 0.5007311, 0.7280063, 1.130749, 1.83543, 3.07865", \
                        "0.2315984, 0.2559721, 0.2984988, 0.3752569, 0.5049454, 0.732495, 1.135646, 1.840474, 3.083796", \
                        "0.2410163, 0.2655525, 0.3083539, 0.3854817, 0.5156616, 0.7436873, 1.147368, 1.852498, 3.096014", \
                        "0.2656567, 0.2901498, 0.3329623, 0.4101872, 0.5407304, 0.7693033, 1.173581, 1.879217, 3.123098", \
                        "0.3234991, 0.3478674, 0.3905045, 0.4675286, 0.5979959, 0.8267739, 1.231595, 1.937883, 3.182344", \
                        "0.4485802, 0.4728573, 0.5153419, 0.592461, 0.7226249, 0.9511224, 1.356443, 2.063104, 3.308194", \
                        "0.7135058, 0.7377002, 0.7800738, 0.8571082, 0.9870446, 1.215216, 1.620618, 2.327054, 3.572341", \
                        "1.260584, 1.290987, 1.341332, 1.425568, 1.556736, 1.784975, 2.190341, 2.896502, 4.141515", \
                        "2.349468, 2.394173, 2.466274, 2.581728, 2.754402, 3.016207, 3.427172, 4.134194, 5.379512");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.03381297, 0.0377739, 0.04449776, 0.05588998, 0.07538017, 0.1090415, 0.1676077, 0.2705232, 0.4517108", \
                        "0.03830431, 0.04226555, 0.04898931, 0.06038842, 0.0798775, 0.1135384, 0.1721839, 0.2751016, 0.456289", \
                        "0.04775289, 0.05170964, 0.05843174, 0.06982917, 0.08931927, 0.1229817, 0.1817167, 0.2846364, 0.4658242", \
                        "0.0673552, 0.07124601, 0.07790177, 0.08925947, 0.1087389, 0.1424071, 0.2011419, 0.3040685, 0.4852602", \
                        "0.1052894, 0.110147, 0.1180154, 0.1305473, 0.1504487, 0.1841445, 0.242935, 0.3459106, 0.5271347", \
                        "0.1733286, 0.1803388, 0.1914301, 0.2084318, 0.2341053, 0.2729955, 0.333412, 0.4366468, 0.6180471", \
                        "0.291649, 0.3028266, 0.3203665, 0.3467878, 0.3852119, 0.4397568, 0.5175421, 0.6322125, 0.8150061", \
                        "0.4940444, 0.5129713, 0.5425014, 0.5865168, 0.649346, 0.7358101, 0.8523032, 1.009548, 1.230855", \
                        "0.8292494, 0.8632461, 0.9159186, 0.9935011, 1.10222, 1.248302, 1.439008, 1.68473, 2.00403");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1901159, 0.2303823, 0.3011204, 0.4251264, 0.6431215, 1.026787, 1.703315, 2.894697, 4.997065", \
                        "0.1901399, 0.2303636, 0.3010684, 0.4251267, 0.6431219, 1.026787, 1.703265, 2.894657, 4.997044", \
                        "0.1901193, 0.230424, 0.3010972, 0.4251603, 0.6431325, 1.026746, 1.703232, 2.894643, 4.997041", \
                        "0.1901252, 0.2304267, 0.3011481, 0.4251727, 0.6431343, 1.026726, 1.703211, 2.894637, 4.997045", \
                        "0.1901244, 0.230424, 0.3011453, 0.4251691, 0.643134, 1.026726, 1.703203, 2.894637, 4.997051", \
                        "0.1901423, 0.2304368, 0.3011531, 0.4251601, 0.6431323, 1.026726, 1.703212, 2.894633, 4.997047", \
                        "0.1969596, 0.2350851, 0.3029932, 0.425284, 0.6431341, 1.026726, 1.703223, 2.894636, 4.997047", \
                        "0.2572879, 0.2960149, 0.3598065, 0.4663477, 0.6643571, 1.030376, 1.703221, 2.894635, 4.997047", \
                        "0.3939101, 0.441632, 0.5183952, 0.6378371, 0.8304963, 1.14796, 1.751331, 2.896911, 4.997047");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.02882693, 0.03472824, 0.04505643, 0.0631294, 0.09494324, 0.1511817, 0.2508448, 0.4269297, 0.738204", \
                        "0.02879623, 0.03469649, 0.04502203, 0.06309309, 0.09491725, 0.1511692, 0.2508309, 0.4269288, 0.7382093", \
                        "0.02870859, 0.03463199, 0.04497904, 0.06306983, 0.09490361, 0.151168, 0.2508417, 0.4269347, 0.7382109", \
                        "0.02933756, 0.03496429, 0.04494156, 0.06282935, 0.09480123, 0.1511423, 0.2508349, 0.4269336, 0.7382109", \
                        "0.03692088, 0.04248771, 0.05201161, 0.06801884, 0.09744235, 0.1516188, 0.2507801, 0.4269295, 0.7382091", \
                        "0.05412452, 0.06102684, 0.07230281, 0.09031473, 0.1194287, 0.1677116, 0.2581407, 0.4277391, 0.7382059", \
                        "0.08845235, 0.09854227, 0.1143178, 0.1380843, 0.1733623, 0.2267537, 0.3117239, 0.4600241, 0.7477848", \
                        "0.1551108, 0.1711992, 0.1957919, 0.2314776, 0.2813473, 0.3501971, 0.4484953, 0.5991815, 0.8493527", \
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
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.2157494, 0.2386101, 0.2783467, 0.3476301, 0.4699285, 0.6882832, 1.079173, 1.776208, 3.013805", \
                        "0.2205449, 0.2436383, 0.283836, 0.3539414, 0.4772773, 0.6963609, 1.087455, 1.783923, 3.020794", \
                        "0.2268655, 0.2501955, 0.2909674, 0.3622757, 0.4874886, 0.7086752, 1.101134, 1.79776, 3.033949", \
                        "0.2382111, 0.2621319, 0.303911, 0.3768351, 0.504328, 0.7283717, 1.123807, 1.822218, 3.058728", \
                        "0.2687148, 0.2929843, 0.3353759, 0.4093211, 0.5383999, 0.7645867, 1.162604, 1.863607, 3.101894", \
                        "0.3289924, 0.3534267, 0.3961395, 0.4706198, 0.6006445, 0.8282627, 1.228151, 1.93131, 3.171818", \
                        "0.4391742, 0.4638013, 0.5067815, 0.5817525, 0.7130377, 0.9415087, 1.342692, 2.047485, 3.289824", \
                        "0.6374126, 0.661957, 0.7047786, 0.7793873, 0.9100532, 1.139191, 1.542245, 2.248195, 3.492009", \
                        "0.9768422, 1.001179, 1.043655, 1.117868, 1.247962, 1.476377, 1.87838, 2.585482, 3.831051");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.3007311, 0.3073192, 0.3169014, 0.3303766, 0.3492682, 0.3765674, 0.4172008, 0.4807946, 0.5846342", \
                        "0.2999451, 0.3065984, 0.3162697, 0.3298681, 0.3488673, 0.3762782, 0.4171684, 0.4808206, 0.5846952", \
                        "0.3049648, 0.3115988, 0.3212736, 0.3349223, 0.3539862, 0.381481, 0.4224253, 0.4861317, 0.5900408", \
                        "0.3255254, 0.3320508, 0.3416129, 0.3551895, 0.3742309, 0.4017403, 0.442766, 0.506484, 0.6103988", \
                        "0.3787157, 0.3851211, 0.3945333, 0.4079478, 0.4269088, 0.4543782, 0.495422, 0.5591013, 0.6629797", \
                        "0.4993705, 0.5056959, 0.5149987, 0.5282866, 0.5471985, 0.574667, 0.615707, 0.6793476, 0.7831708", \
                        "0.7646572, 0.7709311, 0.7801923, 0.7934951, 0.8124793, 0.8400746, 0.8812746, 0.944969, 1.048787", \
                        "1.330453, 1.337642, 1.348118, 1.36283, 1.383182, 1.41201, 1.454539, 1.51914, 1.62333", \
                        "2.415581, 2.425574, 2.439976, 2.459902, 2.486638, 2.522053, 2.569719, 2.638314, 2.745576");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1901112, 0.2303944, 0.3011364, 0.4251295, 0.6431263, 1.02679, 1.703223, 2.894671, 4.997087", \
                        "0.1901627, 0.2303611, 0.3010745, 0.4251292, 0.6431269, 1.026791, 1.703213, 2.894635, 4.997039", \
                        "0.1901785, 0.2304489, 0.3011099, 0.4251747, 0.6431367, 1.026743, 1.703205, 2.894635, 4.99704", \
                        "0.1901851, 0.2304473, 0.3011517, 0.4251795, 0.6431332, 1.026753, 1.703211, 2.894629, 4.997041", \
                        "0.1901673, 0.2304479, 0.3011496, 0.4251821, 0.6431321, 1.026753, 1.703212, 2.894632, 4.997047", \
                        "0.1786392, 0.2207909, 0.2948671, 0.4249013, 0.6431276, 1.026754, 1.703212, 2.894629, 4.997041", \
                        "0.1606813, 0.2013072, 0.2730149, 0.4005347, 0.6232291, 1.01566, 1.703209, 2.894631, 4.997041", \
                        "0.1574872, 0.1972379, 0.2672679, 0.3905044, 0.6084515, 0.9950963, 1.677597, 2.881943, 4.997041", \
                        "0.1610439, 0.1996051, 0.2684488, 0.3906549, 0.6069907, 0.9892477, 1.665363, 2.860595, 4.971196");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.05136169, 0.05554985, 0.06255053, 0.07424732, 0.09367955, 0.1255242, 0.1782739, 0.2690389, 0.4328489", \
                        "0.05137599, 0.05556988, 0.06258737, 0.07429768, 0.09374133, 0.125577, 0.1783063, 0.2690595, 0.4328581", \
                        "0.05138775, 0.055592, 0.06261711, 0.07433725, 0.09378517, 0.1256062, 0.1783155, 0.2690773, 0.4328636", \
                        "0.05139528, 0.05560103, 0.06262421, 0.07431639, 0.09373412, 0.1255585, 0.178268, 0.269058, 0.4328536", \
                        "0.05140005, 0.05559357, 0.06261305, 0.07426947, 0.09361377, 0.1253884, 0.1781297, 0.2689692, 0.4328205", \
                        "0.05146176, 0.05569679, 0.06272812, 0.07434259, 0.09355753, 0.1252111, 0.1779271, 0.2688397, 0.4327589", \
                        "0.05187751, 0.05618144, 0.06324148, 0.07475243, 0.09375812, 0.1251788, 0.1777561, 0.2686613, 0.4326647", \
                        "0.06408459, 0.06816977, 0.0747946, 0.08534055, 0.1027678, 0.132555, 0.1834243, 0.2724909, 0.4344953", \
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
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1690992, 0.1945278, 0.2379306, 0.3149983, 0.4446048, 0.6716354, 1.074131, 1.77812, 3.020566", \
                        "0.1704247, 0.1961556, 0.240263, 0.3183112, 0.4489351, 0.6768071, 1.079952, 1.78434, 3.027034", \
                        "0.1781126, 0.2035534, 0.2476691, 0.3262719, 0.458025, 0.6871283, 1.091338, 1.796468, 3.039644", \
                        "0.2019191, 0.2266996, 0.2700526, 0.3481009, 0.4801208, 0.7102943, 1.115876, 1.822214, 3.066271", \
                        "0.2595906, 0.2838714, 0.32644, 0.4034357, 0.534472, 0.7644282, 1.170885, 1.878639, 3.124061", \
                        "0.3847432, 0.4087471, 0.4508601, 0.5274303, 0.6573625, 0.8860329, 1.292294, 2.000488, 3.247217", \
                        "0.647133, 0.6730657, 0.7153887, 0.7916682, 0.9209969, 1.148686, 1.554066, 2.261127, 3.507815", \
                        "1.168706, 1.204585, 1.26175, 1.353531, 1.490139, 1.717757, 2.122596, 2.828535, 4.073937", \
                        "2.203004, 2.260663, 2.348411, 2.480227, 2.667818, 2.942341, 3.358679, 4.065217, 5.310246");
                }
                cell_fall ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.02967898, 0.03366008, 0.04040599, 0.05182174, 0.07132753, 0.1049988, 0.1635237, 0.2664437, 0.4476315", \
                        "0.03363192, 0.03761264, 0.04435886, 0.05577886, 0.07528597, 0.1089597, 0.1676034, 0.2705258, 0.4517162", \
                        "0.04265406, 0.04661849, 0.05335187, 0.06476806, 0.08427788, 0.117958, 0.1766637, 0.2795912, 0.4607852", \
                        "0.06313855, 0.06691533, 0.07346087, 0.08476131, 0.1042214, 0.1378933, 0.1966273, 0.2995612, 0.4807592", \
                        "0.1006498, 0.1062931, 0.1151319, 0.1284725, 0.148282, 0.1817521, 0.2404202, 0.3433325, 0.5245192", \
                        "0.1625589, 0.1712719, 0.1848588, 0.2052258, 0.2347636, 0.2764768, 0.3363419, 0.4389628, 0.620006", \
                        "0.2643465, 0.2783155, 0.3000103, 0.3322763, 0.3784988, 0.4426606, 0.5300695, 0.6481878, 0.828481", \
                        "0.4290078, 0.4524297, 0.4885372, 0.5416564, 0.6166363, 0.7188737, 0.855347, 1.03551, 1.273824", \
                        "0.6830141, 0.7242644, 0.7873069, 0.8788409, 1.005653, 1.174879, 1.395604, 1.680213, 2.047779");
                }
                rise_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.1432995, 0.182818, 0.2525691, 0.3753913, 0.5921404, 0.9744935, 1.649544, 2.839705, 4.940919", \
                        "0.143336, 0.1828769, 0.2525552, 0.3753912, 0.5921404, 0.9744935, 1.649513, 2.839704, 4.940919", \
                        "0.1433563, 0.1828936, 0.2526036, 0.3753911, 0.5921016, 0.9744683, 1.649513, 2.839704, 4.940919", \
                        "0.1433728, 0.1829049, 0.2526251, 0.3754056, 0.5920752, 0.9744508, 1.649513, 2.839705, 4.940919", \
                        "0.1433859, 0.1829129, 0.2526329, 0.3754083, 0.5920764, 0.9744497, 1.649513, 2.839705, 4.940919", \
                        "0.1436355, 0.1830151, 0.2526587, 0.37541, 0.5920749, 0.9744507, 1.649513, 2.839704, 4.940919", \
                        "0.1628207, 0.1978825, 0.2615839, 0.3774735, 0.5921028, 0.9744508, 1.649513, 2.839704, 4.940919", \
                        "0.2286579, 0.2687283, 0.3337749, 0.4361884, 0.6252249, 0.9826216, 1.649513, 2.839705, 4.940919", \
                        "0.3757075, 0.4255913, 0.5030503, 0.6203828, 0.8103193, 1.118925, 1.708712, 2.844076, 4.940919");
                }
                fall_transition ("wovel_xor2_1") {
                    index_1 ("0.01, 0.02175, 0.04729, 0.1028, 0.2236, 0.4862, 1.057, 2.299, 5");
                    index_2 ("0.0005, 0.0008825, 0.001558, 0.002749, 0.004852, 0.008564, 0.01512, 0.02668, 0.04709");
                    values ("0.02908452, 0.03492248, 0.04519465, 0.06321469, 0.09498813, 0.1512033, 0.2508536, 0.4269347, 0.7382103", \
                        "0.02898768, 0.03484257, 0.04512777, 0.06315883, 0.09494875, 0.151184, 0.2508429, 0.4269356, 0.7382101", \
                        "0.02855297, 0.03455433, 0.04496737, 0.06306861, 0.09491129, 0.1511708, 0.2508317, 0.4269351, 0.7382088", \
                        "0.03014513, 0.03542832, 0.04500807, 0.06257584, 0.09468624, 0.1511156, 0.2508224, 0.4269344, 0.7382084", \
                        "0.04291593, 0.04888141, 0.05823984, 0.07254984, 0.0995712, 0.1518084, 0.2507395, 0.4269267, 0.7382107", \
                        "0.06673039, 0.07547677, 0.08887636, 0.1086589, 0.1372729, 0.1797509, 0.2628341, 0.4277319, 0.7382068", \
                        "0.110964, 0.1247378, 0.1453413, 0.1748148, 0.2158019, 0.27218, 0.3506604, 0.4807259, 0.7522305", \
                        "0.1961559, 0.2188209, 0.2519107, 0.2977976, 0.3593792, 0.441002, 0.5500744, 0.6986839, 0.9152439", \
                        "0.3670792, 0.4061012, 0.4615384, 0.5356295, 0.6310888, 0.7527121, 0.910002, 1.118023, 1.400364");
                }
            }
        }
    }
}
