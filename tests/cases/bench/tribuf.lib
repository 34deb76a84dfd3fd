/* a made-up three-state buffer (tests/cases/bench/tribuf.spice) whose tables are its closed-form delays and
   transitions at each index less the written own capacitance of the edge */
library ("tribuf_tt_025C_1v80") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    nom_process : 1 ;
    nom_temperature : 25 ;
    nom_voltage : 1.8 ;
    capacitive_load_unit (1, "pf") ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8 ;
        process : 1 ;
        temperature : 25 ;
    }
    default_operating_conditions : "tt_025C_1v80" ;
    lu_table_template (tribuf_load) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.02, 0.05, 0.1, 0.2") ;
        index_2 ("0.0035, 0.006, 0.012, 0.024") ;
    }
    lu_table_template (tribuf_slew) {
        variable_1 : input_net_transition ;
        index_1 ("0.02, 0.05, 0.1, 0.2") ;
    }
    cell ("tribuf") {
        pin ("A") {
            direction : input ;
            capacitance : 0.001 ;
        }
        pin ("EN_B") {
            direction : input ;
            capacitance : 0.001 ;
        }
        pin ("Z") {
            direction : output ;
            function : "A" ;
            three_state : "EN_B" ;
            capacitance : 0.0025 ;
            rise_capacitance : 0.002 ;
            fall_capacitance : 0.003 ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (tribuf_load) {
                    values ("0.02557305, 0.04235846, 0.08356322, 0.1665482", \
                            "0.03055453, 0.04633613, 0.08557931, 0.1675597", \
                            "0.03376678, 0.05390791, 0.09267226, 0.1711586", \
                            "0.03488957, 0.05859508, 0.1078158, 0.1853445") ;
                }
                rise_transition (tribuf_load) {
                    values ("0.05023721, 0.08331023, 0.1663553, 0.3327106", \
                            "0.06516768, 0.09194223, 0.1678765, 0.3327106", \
                            "0.1056163, 0.1214886, 0.1838845, 0.335753", \
                            "0.2020249, 0.208091, 0.2429773, 0.3677689") ;
                }
                cell_fall (tribuf_load) {
                    values ("0.01291216, 0.02232205, 0.04644769, 0.09598963", \
                            "0.01464877, 0.02695396, 0.05007502, 0.09774473", \
                            "0.01497864, 0.02929754, 0.05827839, 0.1039417", \
                            "0.01499992, 0.02995727, 0.06399678, 0.1208147") ;
                }
                fall_transition (tribuf_load) {
                    values ("0.02701765, 0.04398565, 0.09152584, 0.1913086", \
                            "0.05202275, 0.06074432, 0.09903469, 0.191995", \
                            "0.1006226, 0.1040455, 0.1266814, 0.205285", \
                            "0.2000651, 0.2012452, 0.2099126, 0.2588175") ;
                }
            }
            timing () {
                related_pin : "EN_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise (tribuf_load) {
                    values ("0.02426015, 0.04158883, 0.08317766, 0.1663553", \
                            "0.02192074, 0.04158879, 0.08317766, 0.1663553", \
                            "0.006592843, 0.03440767, 0.08317759, 0.1663553", \
                            "-0.03949185, -0.0001557444, 0.06881534, 0.1663552") ;
                }
                rise_transition (tribuf_load) {
                    values ("0.05017884, 0.08335696, 0.1663553, 0.3327106", \
                            "0.06191832, 0.09099487, 0.1679945, 0.3327106", \
                            "0.08600543, 0.1130949, 0.1819897, 0.335989", \
                            "0.12163, 0.1592511, 0.2261898, 0.3639795") ;
                }
                cell_fall (tribuf_load) {
                    values ("0.009661022, 0.02079442, 0.04574771, 0.09565431", \
                            "-3.893611e-05, 0.01720383, 0.04574771, 0.09565431", \
                            "-0.02446283, -7.787222e-05, 0.04015447, 0.09565431", \
                            "-0.08341121, -0.04892566, 0.007971462, 0.08585965") ;
                }
                fall_transition (tribuf_load) {
                    values ("0.02587025, 0.0438243, 0.09155538, 0.1913086", \
                            "0.03981278, 0.05654744, 0.09834586, 0.192129", \
                            "0.05630377, 0.07962555, 0.1194909, 0.2041214", \
                            "0.07962555, 0.1126075, 0.167024, 0.2454889") ;
                }
            }
            timing () {
                related_pin : "EN_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise (tribuf_slew) {
                    values ("0.01333333, 0.03333333, 0.06666667, 0.1333333") ;
                }
                cell_fall (tribuf_slew) {
                    values ("0.01333333, 0.03333333, 0.06666667, 0.1333333") ;
                }
            }
        }
    }
}
