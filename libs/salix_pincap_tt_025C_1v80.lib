library ("salix_pincap_tt_025C_1v80") {
    define(salix_miller_rise_capacitance,pin,float);
    define(salix_miller_fall_capacitance,pin,float);
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    input_threshold_pct_rise : 50.000000000 ;
    input_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_derate_from_library : 1.0000000000 ;
    nom_process : 1.0000000000 ;
    nom_temperature : 25.000000000 ;
    nom_voltage : 1.8000000000 ;
    capacitive_load_unit (1.0000000000, "pf") ;
    voltage_map ("VSS", 0.0000000000) ;
    voltage_map ("KAPWR", 1.8000000000) ;
    voltage_map ("LOWLVPWR", 1.8000000000) ;
    voltage_map ("VGND", 0.0000000000) ;
    voltage_map ("VNB", 0.0000000000) ;
    voltage_map ("VPB", 1.8000000000) ;
    voltage_map ("VPWR", 1.8000000000) ;
    voltage_map ("VPWRIN", 1.8000000000) ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000 ;
        process : 1.0000000000 ;
        temperature : 25.000000000 ;
        tree_type : "balanced_tree" ;
    }
    default_operating_conditions : "tt_025C_1v80" ;
    default_max_transition : 1.5 ;
    lu_table_template (salix_mux2i_1_1) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
        index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
    }
    lu_table_template (salix_ebufn_4_1) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
        index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
    }
    lu_table_template (salix_ebufn_4_2) {
        variable_1 : input_net_transition ;
        index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.009600000 ;
        cell_footprint : "sky130_fd_sc_hd__mux2i" ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("A0") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            capacitance : 0.00175306 ;
            rise_capacitance : 0.001845722 ;
            fall_capacitance : 0.001660398 ;
            rise_capacitance_range (0.001247685, 0.001845722) ;
            fall_capacitance_range (0.001291991, 0.001660398) ;
            salix_miller_rise_capacitance : 0.0001402685 ;
            salix_miller_fall_capacitance : 2.87963e-05 ;
            max_transition : 1.5 ;
        }
        pin ("A1") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            capacitance : 0.001752995 ;
            rise_capacitance : 0.001845417 ;
            fall_capacitance : 0.001660574 ;
            rise_capacitance_range (0.001247602, 0.001845417) ;
            fall_capacitance_range (0.001292037, 0.001660574) ;
            salix_miller_rise_capacitance : 0.0001402037 ;
            salix_miller_fall_capacitance : 2.883333e-05 ;
            max_transition : 1.5 ;
        }
        pin ("S") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            capacitance : 0.003944431 ;
            rise_capacitance : 0.004217731 ;
            fall_capacitance : 0.00367113 ;
            rise_capacitance_range (0.004020148, 0.004217731) ;
            fall_capacitance_range (0.003605222, 0.003698824) ;
            salix_miller_rise_capacitance : 2.399074e-05 ;
            salix_miller_fall_capacitance : -3.407407e-06 ;
            max_transition : 1.5 ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A0&!S) | (!A1&S)" ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            max_capacitance : 0.07 ;
            max_transition : 1.5 ;
            timing () {
                related_pin : "A0" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.05985867, 0.06985267, 0.09236867, 0.1421747, 0.2536647, 0.5114257, 1.116687", \
                        "0.06345467, 0.07349467, 0.09626467, 0.1466487, 0.2588217, 0.5170997, 1.122667", \
                        "0.075998, 0.08582, 0.108364, 0.158849, 0.271665, 0.530749, 1.13689", \
                        "0.1089693, 0.1189413, 0.1407763, 0.1905433, 0.3031173, 0.5627793, 1.169733", \
                        "0.1661503, 0.1811723, 0.2114903, 0.2671033, 0.3782203, 0.6371503, 1.244503", \
                        "0.2522747, 0.2744717, 0.3193947, 0.4014267, 0.5402867, 0.7987967, 1.404707", \
                        "0.31659, 0.34333, 0.39796, 0.49847, 0.66855, 0.95006, 1.55402", \
                        "0.39019, 0.42138, 0.48559, 0.60505, 0.80858, 1.14067, 1.74751") ;
                }
                rise_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.0628448, 0.0756043, 0.1051291, 0.171945, 0.323573, 0.67646, 1.50687", \
                        "0.0627539, 0.075574, 0.105129, 0.171945, 0.323574, 0.676459, 1.506869", \
                        "0.064155, 0.075792, 0.105051, 0.171943, 0.323574, 0.676459, 1.506871", \
                        "0.080054, 0.088635, 0.111676, 0.172512, 0.323585, 0.676462, 1.506878", \
                        "0.117163, 0.127218, 0.148868, 0.195836, 0.327725, 0.676466, 1.506878", \
                        "0.174312, 0.187822, 0.216878, 0.27334, 0.382699, 0.68658, 1.50687", \
                        "0.21619, 0.23234, 0.26746, 0.33471, 0.45529, 0.72628, 1.50687", \
                        "0.2624, 0.28096, 0.3224, 0.40254, 0.54227, 0.80174, 1.52408") ;
                }
                cell_fall (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.02466627, 0.02846147, 0.03679417, 0.05481467, 0.09461467, 0.1860947, 0.4004437", \
                        "0.02972867, 0.03353467, 0.04193167, 0.06006367, 0.09998367, 0.1915457, 0.4059377", \
                        "0.04134, 0.045593, 0.054061, 0.072173, 0.112233, 0.203924, 0.418394", \
                        "0.05633033, 0.06290233, 0.07579133, 0.09917733, 0.1404073, 0.2321593, 0.4467083", \
                        "0.07089133, 0.08077533, 0.1005783, 0.1364393, 0.1966373, 0.2963573, 0.5106603", \
                        "0.07509967, 0.08989067, 0.1196597, 0.1737617, 0.2645197, 0.4110867, 0.6469567", \
                        "0.066826, 0.08501, 0.12175, 0.18867, 0.30114, 0.48237, 0.76787", \
                        "0.04796, 0.06978, 0.11392, 0.19453, 0.33031, 0.54912, 0.89194") ;
                }
                fall_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.0191748, 0.02351, 0.0335597, 0.0564862, 0.1087379, 0.230346, 0.51645", \
                        "0.0197955, 0.0236999, 0.0335445, 0.056485, 0.108737, 0.230345, 0.516451", \
                        "0.027548, 0.030234, 0.037539, 0.057452, 0.108717, 0.230346, 0.51645", \
                        "0.043431, 0.047226, 0.055562, 0.072399, 0.114221, 0.230335, 0.516455", \
                        "0.072099, 0.077348, 0.088629, 0.110845, 0.152407, 0.246528, 0.516446", \
                        "0.11896, 0.126503, 0.142944, 0.174486, 0.230306, 0.329416, 0.55132", \
                        "0.155215, 0.16433, 0.184335, 0.222939, 0.2903, 0.40571, 0.61835", \
                        "0.19701, 0.20774, 0.23148, 0.27767, 0.35807, 0.49271, 0.72409") ;
                }
            }
            timing () {
                related_pin : "A1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.05975467, 0.06976067, 0.09229467, 0.1421187, 0.2536227, 0.5113927, 1.116657", \
                        "0.06339667, 0.07344967, 0.09623767, 0.1466377, 0.2588217, 0.5171067, 1.122667", \
                        "0.075954, 0.08579, 0.108354, 0.158858, 0.271686, 0.530778, 1.13691", \
                        "0.1089563, 0.1189313, 0.1407583, 0.1905513, 0.3031453, 0.5628183, 1.169773", \
                        "0.1661463, 0.1811713, 0.2114923, 0.2671033, 0.3782383, 0.6371873, 1.244543", \
                        "0.2522767, 0.2744757, 0.3194017, 0.4014367, 0.5402967, 0.7988167, 1.404747", \
                        "0.31659, 0.34334, 0.39797, 0.49849, 0.66856, 0.95007, 1.55405", \
                        "0.39019, 0.42139, 0.4856, 0.60506, 0.80859, 1.14068, 1.74754") ;
                }
                rise_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.0628676, 0.0756389, 0.1051665, 0.171982, 0.323611, 0.676497, 1.506909", \
                        "0.0627343, 0.075583, 0.105161, 0.171981, 0.323613, 0.676497, 1.506902", \
                        "0.064124, 0.075768, 0.105049, 0.171978, 0.323612, 0.676497, 1.506911", \
                        "0.080027, 0.08862, 0.111666, 0.172517, 0.323624, 0.6765, 1.506915", \
                        "0.117148, 0.127202, 0.14885, 0.195832, 0.327739, 0.676507, 1.506918", \
                        "0.174316, 0.187823, 0.216862, 0.273327, 0.382703, 0.68661, 1.50692", \
                        "0.2162, 0.23235, 0.26745, 0.33471, 0.45528, 0.7263, 1.5069", \
                        "0.2624, 0.28097, 0.3224, 0.40254, 0.54226, 0.80175, 1.52411") ;
                }
                cell_fall (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.02482327, 0.02861697, 0.03694647, 0.05495267, 0.09473267, 0.1861977, 0.4005377", \
                        "0.02981867, 0.03363067, 0.04202967, 0.06015367, 0.1000557, 0.1916027, 0.4059877", \
                        "0.041362, 0.045621, 0.054104, 0.072231, 0.112276, 0.203951, 0.418412", \
                        "0.05633633, 0.06290933, 0.07580033, 0.09919533, 0.1404443, 0.2321773, 0.4467113", \
                        "0.07089233, 0.08077333, 0.1005763, 0.1364383, 0.1966453, 0.2963853, 0.5106633", \
                        "0.07509567, 0.08988567, 0.1196527, 0.1737537, 0.2645147, 0.4110867, 0.6469767", \
                        "0.066821, 0.085, 0.12174, 0.18866, 0.30113, 0.48236, 0.76789", \
                        "0.04796, 0.06977, 0.11391, 0.19452, 0.33029, 0.54911, 0.89194") ;
                }
                fall_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.0192493, 0.0235725, 0.0336021, 0.0564862, 0.1086911, 0.230282, 0.516379", \
                        "0.0198653, 0.0237708, 0.0336074, 0.056495, 0.108694, 0.23028, 0.51638", \
                        "0.027588, 0.030278, 0.03759, 0.057486, 0.108693, 0.230282, 0.51638", \
                        "0.04344, 0.047241, 0.055583, 0.072431, 0.114226, 0.230288, 0.516384", \
                        "0.072095, 0.077349, 0.088636, 0.110859, 0.152425, 0.246511, 0.516393", \
                        "0.118951, 0.126496, 0.142942, 0.17449, 0.230316, 0.329418, 0.55128", \
                        "0.155203, 0.164318, 0.184332, 0.222936, 0.29032, 0.40572, 0.61834", \
                        "0.197, 0.20772, 0.23148, 0.27767, 0.35807, 0.49272, 0.72408") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.06898367, 0.07849367, 0.1002467, 0.1491787, 0.2599057, 0.5170817, 1.121887", \
                        "0.07493567, 0.08453267, 0.1064707, 0.1556837, 0.2666877, 0.5240537, 1.128967", \
                        "0.08919, 0.098736, 0.120657, 0.170013, 0.281343, 0.53905, 1.14419", \
                        "0.1200783, 0.1296943, 0.1515663, 0.2008303, 0.3122763, 0.5703633, 1.175913", \
                        "0.1747313, 0.1876403, 0.2148713, 0.2692323, 0.3809643, 0.6392743, 1.245273", \
                        "0.2605987, 0.2796987, 0.3183597, 0.3905267, 0.5224767, 0.7845567, 1.391137", \
                        "0.32404, 0.34776, 0.39565, 0.48345, 0.63697, 0.91801, 1.52546", \
                        "0.39721, 0.4254, 0.48273, 0.58788, 0.76775, 1.08206, 1.69803") ;
                }
                rise_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.051481, 0.064037, 0.093237, 0.159869, 0.31171, 0.664987, 1.495837", \
                        "0.051497, 0.064032, 0.093236, 0.159873, 0.311715, 0.664991, 1.495842", \
                        "0.051563, 0.064099, 0.093295, 0.159936, 0.311777, 0.665049, 1.495875", \
                        "0.05625, 0.067785, 0.095161, 0.160107, 0.311931, 0.665201, 1.496", \
                        "0.076292, 0.087918, 0.113705, 0.171471, 0.314281, 0.665314, 1.496131", \
                        "0.117196, 0.13081, 0.159707, 0.219085, 0.346396, 0.67243, 1.4962", \
                        "0.15044, 0.16617, 0.19885, 0.26315, 0.39276, 0.69708, 1.49667", \
                        "0.18685, 0.20532, 0.24327, 0.31535, 0.45274, 0.74508, 1.51001") ;
                }
                cell_fall (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.02718977, 0.03084657, 0.03897837, 0.05678367, 0.09641267, 0.1877697, 0.4020187", \
                        "0.03189067, 0.03556767, 0.04373767, 0.06158467, 0.1012467, 0.1926277, 0.4068937", \
                        "0.041645, 0.045656, 0.054143, 0.072084, 0.111861, 0.203325, 0.417651", \
                        "0.05669033, 0.06215333, 0.07322833, 0.09444633, 0.1357633, 0.2275123, 0.4420013", \
                        "0.07370933, 0.08209333, 0.09885733, 0.1294743, 0.1826653, 0.2812413, 0.4964393", \
                        "0.08239767, 0.09543967, 0.1215367, 0.1687027, 0.2474697, 0.3771967, 0.6099367", \
                        "0.07729, 0.09373, 0.12671, 0.18616, 0.28488, 0.44344, 0.70709", \
                        "0.06205, 0.08217, 0.12258, 0.19547, 0.31626, 0.50839, 0.81365") ;
                }
                fall_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.0180955, 0.0224083, 0.0323935, 0.0552368, 0.107429, 0.229082, 0.515306", \
                        "0.0180174, 0.0223545, 0.0323876, 0.055246, 0.10744, 0.229094, 0.515322", \
                        "0.020546, 0.024354, 0.033618, 0.055578, 0.107458, 0.229126, 0.515365", \
                        "0.029848, 0.033946, 0.043207, 0.062901, 0.110267, 0.229165, 0.515394", \
                        "0.048483, 0.054052, 0.065531, 0.087817, 0.132502, 0.238376, 0.515518", \
                        "0.081094, 0.089229, 0.105437, 0.134988, 0.187527, 0.290334, 0.536496", \
                        "0.107012, 0.11705, 0.136957, 0.17261, 0.23349, 0.34388, 0.57782", \
                        "0.13689, 0.14909, 0.17318, 0.21586, 0.28697, 0.40924, 0.64746") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.08455667, 0.09412067, 0.1159327, 0.1648777, 0.2755587, 0.5326707, 1.137437", \
                        "0.08999267, 0.09958867, 0.1214937, 0.1705857, 0.2814067, 0.5386167, 1.143447", \
                        "0.099948, 0.109569, 0.131567, 0.18088, 0.291993, 0.549468, 1.1545", \
                        "0.1129373, 0.1226233, 0.1446783, 0.1941073, 0.3054463, 0.5631733, 1.168393", \
                        "0.1263433, 0.1359703, 0.1579893, 0.2075333, 0.3191393, 0.5770763, 1.182493", \
                        "0.1317217, 0.1413787, 0.1634127, 0.2128737, 0.3244767, 0.5827567, 1.188367", \
                        "0.12589, 0.13565, 0.15774, 0.20717, 0.31874, 0.577, 1.18283", \
                        "0.11096, 0.12098, 0.1433, 0.19277, 0.30432, 0.56258, 1.16852") ;
                }
                rise_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.051268, 0.063847, 0.093122, 0.159837, 0.311712, 0.665024, 1.495913", \
                        "0.051421, 0.064019, 0.093313, 0.160036, 0.3119, 0.665167, 1.496004", \
                        "0.051497, 0.064093, 0.093412, 0.16018, 0.312098, 0.665396, 1.496208", \
                        "0.051895, 0.064383, 0.093644, 0.160314, 0.312166, 0.665493, 1.496346", \
                        "0.052072, 0.064583, 0.093835, 0.160576, 0.312386, 0.665521, 1.49638", \
                        "0.053025, 0.065313, 0.094181, 0.160635, 0.312546, 0.665795, 1.49645", \
                        "0.05462, 0.06662, 0.09491, 0.16091, 0.31261, 0.66592, 1.49659", \
                        "0.05733, 0.06894, 0.09651, 0.16157, 0.3128, 0.66597, 1.4967") ;
                }
                cell_fall (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.06259267, 0.06644867, 0.07486267, 0.09292867, 0.1326887, 0.2241017, 0.4383837", \
                        "0.06876767, 0.07262767, 0.08104567, 0.09911967, 0.1388907, 0.2303227, 0.4446387", \
                        "0.084606, 0.088478, 0.096927, 0.115034, 0.154834, 0.246287, 0.460619", \
                        "0.1176423, 0.1216083, 0.1302203, 0.1484983, 0.1884013, 0.2799083, 0.4942693", \
                        "0.1714733, 0.1756213, 0.1845423, 0.2032883, 0.2436223, 0.3353903, 0.5497943", \
                        "0.2541037, 0.2587587, 0.2684377, 0.2879937, 0.3288867, 0.4208767, 0.6356767", \
                        "0.31581, 0.321, 0.33152, 0.35196, 0.39348, 0.48564, 0.70044", \
                        "0.38635, 0.39214, 0.40361, 0.4253, 0.46778, 0.56028, 0.77506") ;
                }
                fall_transition (salix_mux2i_1_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.05, 1.5") ;
                    index_2 ("0.0005, 0.0011, 0.0025, 0.0057, 0.013, 0.03, 0.07") ;
                    values ("0.019241, 0.023477, 0.033295, 0.055821, 0.107694, 0.229229, 0.515452", \
                        "0.019241, 0.023479, 0.033292, 0.055829, 0.107714, 0.229269, 0.515512", \
                        "0.019255, 0.023496, 0.033325, 0.055847, 0.107726, 0.229274, 0.515527", \
                        "0.020103, 0.024191, 0.033847, 0.056196, 0.107805, 0.229297, 0.515533", \
                        "0.021832, 0.025985, 0.035347, 0.057325, 0.108601, 0.229584, 0.515545", \
                        "0.026048, 0.029929, 0.038817, 0.059692, 0.109708, 0.230121, 0.51598", \
                        "0.02961, 0.03339, 0.04216, 0.06223, 0.11102, 0.23042, 0.51622", \
                        "0.03352, 0.03751, 0.04624, 0.0658, 0.11303, 0.23101, 0.51629") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        area : 16.265600000 ;
        cell_footprint : "sky130_fd_sc_hd__ebufn" ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            capacitance : 0.001875435 ;
            rise_capacitance : 0.001958861 ;
            fall_capacitance : 0.001792009 ;
            rise_capacitance_range (0.001957241, 0.002026963) ;
            fall_capacitance_range (0.001791009, 0.001813407) ;
            salix_miller_rise_capacitance : 4.444444e-06 ;
            salix_miller_fall_capacitance : 4.435185e-06 ;
            max_transition : 1.5 ;
        }
        pin ("TE_B") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            capacitance : 0.005770051 ;
            rise_capacitance : 0.005939852 ;
            fall_capacitance : 0.00560025 ;
            rise_capacitance_range (0.005767639, 0.005939852) ;
            fall_capacitance_range (0.005371259, 0.00562237) ;
            salix_miller_rise_capacitance : -2.034259e-05 ;
            salix_miller_fall_capacitance : 9.259259e-09 ;
            max_transition : 1.5 ;
        }
        pin ("Z") {
            direction : output ;
            function : "(A)" ;
            three_state : "(TE_B)" ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            capacitance : 0.005567449 ;
            rise_capacitance : 0.005329463 ;
            fall_capacitance : 0.005805435 ;
            rise_capacitance_range (0.004356519, 0.005329463) ;
            fall_capacitance_range (0.004497185, 0.005805435) ;
            max_capacitance : 0.2258054 ;
            max_transition : 1.5 ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.06468367, 0.06917167, 0.08043067, 0.1098717, 0.1860767, 0.3881697, 0.9372967", \
                        "0.07023067, 0.07472267, 0.08595967, 0.1153487, 0.1915617, 0.3937177, 0.9428567", \
                        "0.08337, 0.087822, 0.098914, 0.127924, 0.203949, 0.406441, 0.95587", \
                        "0.1100013, 0.1143843, 0.1252653, 0.1536193, 0.2291953, 0.4321503, 0.9822233", \
                        "0.1460363, 0.1508113, 0.1620313, 0.1901483, 0.2650463, 0.4678213, 1.018463", \
                        "0.1832267, 0.1892307, 0.2022387, 0.2312377, 0.3050777, 0.5072367, 1.057987", \
                        "0.20512, 0.21296, 0.2298, 0.26366, 0.33753, 0.5379, 1.08822") ;
                }
                rise_transition (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.024426, 0.029247, 0.04207, 0.078252, 0.178066, 0.452111, 1.203521", \
                        "0.024457, 0.029251, 0.042092, 0.078259, 0.178065, 0.45211, 1.203516", \
                        "0.024469, 0.029264, 0.04211, 0.078261, 0.178065, 0.452111, 1.203515", \
                        "0.025895, 0.030427, 0.042842, 0.078423, 0.178083, 0.452116, 1.203516", \
                        "0.030059, 0.034289, 0.045796, 0.079839, 0.178566, 0.452155, 1.203522", \
                        "0.038384, 0.042762, 0.053322, 0.084001, 0.179736, 0.452845, 1.20362", \
                        "0.05194, 0.057, 0.06849, 0.09623, 0.18364, 0.45396, 1.20437") ;
                }
                cell_fall (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.09482067, 0.09848167, 0.1063007, 0.1220507, 0.1533327, 0.2246797, 0.4125727", \
                        "0.1010697, 0.1047297, 0.1125447, 0.1283027, 0.1596047, 0.2309637, 0.4188617", \
                        "0.116637, 0.120282, 0.128072, 0.143791, 0.175083, 0.246459, 0.434369", \
                        "0.1535643, 0.1572023, 0.1649483, 0.1805913, 0.2118833, 0.2833433, 0.4713173", \
                        "0.2314713, 0.2355083, 0.2439573, 0.2605483, 0.2924903, 0.3642173, 0.5522813", \
                        "0.3522427, 0.3572967, 0.3680367, 0.3887867, 0.4252267, 0.4993667, 0.6875467", \
                        "0.53707, 0.54332, 0.55682, 0.58343, 0.62911, 0.70966, 0.89818") ;
                }
                fall_transition (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.018496, 0.020652, 0.025378, 0.036795, 0.067497, 0.154929, 0.403739", \
                        "0.018478, 0.020643, 0.025379, 0.036792, 0.067493, 0.154929, 0.403738", \
                        "0.018499, 0.020656, 0.025386, 0.036815, 0.067507, 0.15493, 0.403739", \
                        "0.018884, 0.021003, 0.025722, 0.037045, 0.067672, 0.154956, 0.40375", \
                        "0.023135, 0.025276, 0.02998, 0.040436, 0.069407, 0.155369, 0.403774", \
                        "0.033403, 0.036078, 0.041773, 0.052966, 0.07918, 0.16013, 0.40472", \
                        "0.0499, 0.05292, 0.05984, 0.07363, 0.09981, 0.17201, 0.40822") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise (salix_ebufn_4_2) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    values ("0.03200877, 0.03750567, 0.049634, 0.06371233, 0.07964033, 0.08825167, 0.06947") ;
                }
                cell_fall (salix_ebufn_4_2) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    values ("0.03516377, 0.03089567, 0.027944, 0.01637733, -0.001459667, -0.03610733, -0.10843") ;
                }
                rise_transition (scalar) {
                    values ("0") ;
                }
                fall_transition (scalar) {
                    values ("0") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.03627657, 0.04023377, 0.05004867, 0.07664967, 0.1493347, 0.3491137, 0.8972127", \
                        "0.04337167, 0.04730067, 0.05711467, 0.08372867, 0.1564177, 0.3561967, 0.9042957", \
                        "0.057675, 0.061744, 0.071651, 0.098282, 0.170972, 0.370753, 0.91885", \
                        "0.08174633, 0.08708933, 0.09954433, 0.1289123, 0.2019053, 0.4017683, 0.9499033", \
                        "0.1204933, 0.1285923, 0.1469823, 0.1869483, 0.2708343, 0.4715483, 1.019943", \
                        "0.1718697, 0.1854097, 0.2156537, 0.2776837, 0.3931867, 0.6174867, 1.167247", \
                        "0.2275, 0.2511, 0.3029, 0.4058, 0.58483, 0.88823, 1.47517") ;
                }
                rise_transition (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.0245423, 0.0292732, 0.0419992, 0.078093, 0.178048, 0.45211, 1.203515", \
                        "0.024464, 0.029228, 0.04195, 0.078108, 0.178049, 0.452111, 1.203522", \
                        "0.025703, 0.030169, 0.042436, 0.078161, 0.178048, 0.452111, 1.203519", \
                        "0.033667, 0.038217, 0.04972, 0.082188, 0.178281, 0.45212, 1.203514", \
                        "0.052, 0.057242, 0.070686, 0.103865, 0.189717, 0.45226, 1.203526", \
                        "0.090794, 0.097309, 0.113658, 0.152091, 0.239685, 0.47345, 1.20352", \
                        "0.16669, 0.17558, 0.19677, 0.2456, 0.34764, 0.57699, 1.23272") ;
                }
                cell_fall (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.05712267, 0.05962367, 0.06535667, 0.07844667, 0.1078617, 0.1787467, 0.3666137", \
                        "0.06324467, 0.06574867, 0.07147967, 0.08456967, 0.1139837, 0.1848677, 0.3727357", \
                        "0.079237, 0.081735, 0.08747, 0.100564, 0.129982, 0.200866, 0.388733", \
                        "0.1144443, 0.1171063, 0.1230803, 0.1363953, 0.1659453, 0.2369013, 0.4247913", \
                        "0.1723183, 0.1757423, 0.1829853, 0.1980133, 0.2291523, 0.3011693, 0.4892983", \
                        "0.2589517, 0.2634337, 0.2729117, 0.2914927, 0.3264077, 0.4010167, 0.5901367", \
                        "0.39514, 0.40112, 0.41364, 0.43767, 0.47987, 0.56046, 0.75141") ;
                }
                fall_transition (salix_ebufn_4_1) {
                    index_1 ("0.01, 0.025, 0.06, 0.14, 0.32, 0.7, 1.5") ;
                    index_2 ("0.006305435, 0.007205435, 0.009605435, 0.01630544, 0.03480544, 0.08580544, 0.2258054") ;
                    values ("0.011317, 0.013595, 0.019067, 0.032523, 0.065616, 0.154581, 0.403733", \
                        "0.011331, 0.013608, 0.019079, 0.032536, 0.065614, 0.154578, 0.403733", \
                        "0.011275, 0.013558, 0.019077, 0.032537, 0.065617, 0.154582, 0.403734", \
                        "0.012747, 0.014778, 0.019972, 0.033061, 0.065819, 0.154625, 0.403746", \
                        "0.016755, 0.018837, 0.023865, 0.036119, 0.067856, 0.155498, 0.403799", \
                        "0.023716, 0.025878, 0.031067, 0.043182, 0.073192, 0.158119, 0.40449", \
                        "0.03401, 0.03625, 0.04182, 0.05475, 0.08457, 0.16467, 0.40595") ;
                }
            }
        }
    }
}
