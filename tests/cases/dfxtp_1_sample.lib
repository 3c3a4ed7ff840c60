/* A hand-written test input in the form of the project's Liberty files, holding
   one dfxtp_1 group. Rise and fall, setup and hold, and the high and low
   pulse widths differ at every entry. */
library ("agave_sample") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 3.3;
    nom_temperature : 25;
    operating_conditions ("tt_025C_3v30") {
        process : 1.0;
        voltage : 3.3;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_3v30";
    voltage_map ("VPWR", 3.3);
    voltage_map ("VPB", 3.3);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    default_max_transition : 2;
    default_max_capacitance : 0.08;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_leakage_power_density : 0.0;
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
        index_2 ("0, 1");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
        index_2 ("0, 1");
        values ("0, 0.0666667", "0, 0.166667", "0, 0.333333", "0, 0.666667", "0, 1.16667", "0, 2", "0, 3.33333");
    }
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
        index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
    }
    power_lut_template ("power_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
        index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
    }
    power_lut_template ("input_power_template") {
        variable_1 : input_transition_time;
        index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
    }
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.04, 0.4, 2");
        index_2 ("0.04, 0.4, 2");
    }
    lu_table_template ("width_template") {
        variable_1 : related_pin_transition;
        index_1 ("0.04, 0.4, 2");
    }
    cell ("agave__dfxtp_1") {
        area : 50.7936;
        cell_leakage_power : 0.2;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.2;
            related_pg_pin : "VPWR";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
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
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.004;
            rise_capacitance : 0.004;
            fall_capacitance : 0.0039;
            max_transition : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!D&!Q";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.003144, 0.00321, 0.00332, 0.00354, 0.00387, 0.00442, 0.0053");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.003144, 0.00321, 0.00332, 0.00354, 0.00387, 0.00442, 0.0053");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("width_template") {
                    index_1 ("0.04, 0.4, 2");
                    values ("0.21, 0.25, 0.4");
                }
                fall_constraint ("width_template") {
                    index_1 ("0.04, 0.4, 2");
                    values ("0.3, 0.33, 0.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.0029;
            max_transition : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.1108, 0.1288, 0.2088", \
                        "0.1, 0.118, 0.198", \
                        "0.052, 0.07, 0.15");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.1612, 0.1828, 0.2788", \
                        "0.1504, 0.172, 0.268", \
                        "0.1024, 0.124, 0.22");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.0204, 0.0096, -0.0384", \
                        "0.0348, 0.024, -0.024", \
                        "0.0988, 0.088, 0.04");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("-0.0094, -0.0166, -0.0486", \
                        "0.0032, -0.004, -0.036", \
                        "0.0592, 0.052, 0.02");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.08;
            max_transition : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.08118, 0.08124, 0.08136, 0.08156, 0.08186, 0.08226, 0.08276", \
                        "0.08142, 0.08148, 0.0816, 0.0818, 0.0821, 0.0825, 0.083", \
                        "0.08182, 0.08188, 0.082, 0.0822, 0.0825, 0.0829, 0.0834", \
                        "0.08262, 0.08268, 0.0828, 0.083, 0.0833, 0.0837, 0.0842", \
                        "0.08382, 0.08388, 0.084, 0.0842, 0.0845, 0.0849, 0.0854", \
                        "0.08582, 0.08588, 0.086, 0.0862, 0.0865, 0.0869, 0.0874", \
                        "0.08902, 0.08908, 0.0892, 0.0894, 0.0897, 0.0901, 0.0906");
                }
                fall_power ("power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.07413, 0.07416, 0.07422, 0.07432, 0.07447, 0.07467, 0.07492", \
                        "0.07431, 0.07434, 0.0744, 0.0745, 0.07465, 0.07485, 0.0751", \
                        "0.07461, 0.07464, 0.0747, 0.0748, 0.07495, 0.07515, 0.0754", \
                        "0.07521, 0.07524, 0.0753, 0.0754, 0.07555, 0.07575, 0.076", \
                        "0.07611, 0.07614, 0.0762, 0.0763, 0.07645, 0.07665, 0.0769", \
                        "0.07761, 0.07764, 0.0777, 0.0778, 0.07795, 0.07815, 0.0784", \
                        "0.08001, 0.08004, 0.0801, 0.0802, 0.08035, 0.08055, 0.0808");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.43, 0.4468, 0.4804, 0.5364, 0.6204, 0.7324, 0.8724", \
                        "0.4366, 0.4534, 0.487, 0.543, 0.627, 0.739, 0.879", \
                        "0.4476, 0.4644, 0.498, 0.554, 0.638, 0.75, 0.89", \
                        "0.4696, 0.4864, 0.52, 0.576, 0.66, 0.772, 0.912", \
                        "0.5026, 0.5194, 0.553, 0.609, 0.693, 0.805, 0.945", \
                        "0.5576, 0.5744, 0.608, 0.664, 0.748, 0.86, 1", \
                        "0.6456, 0.6624, 0.696, 0.752, 0.836, 0.948, 1.088");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.0613, 0.0928, 0.1558, 0.2608, 0.4183, 0.6283, 0.8908", \
                        "0.0625, 0.094, 0.157, 0.262, 0.4195, 0.6295, 0.892", \
                        "0.0645, 0.096, 0.159, 0.264, 0.4215, 0.6315, 0.894", \
                        "0.0685, 0.1, 0.163, 0.268, 0.4255, 0.6355, 0.898", \
                        "0.0745, 0.106, 0.169, 0.274, 0.4315, 0.6415, 0.904", \
                        "0.0845, 0.116, 0.179, 0.284, 0.4415, 0.6515, 0.914", \
                        "0.1005, 0.132, 0.195, 0.3, 0.4575, 0.6675, 0.93");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.3779, 0.3908, 0.4166, 0.4596, 0.5241, 0.6101, 0.7176", \
                        "0.3833, 0.3962, 0.422, 0.465, 0.5295, 0.6155, 0.723", \
                        "0.3923, 0.4052, 0.431, 0.474, 0.5385, 0.6245, 0.732", \
                        "0.4103, 0.4232, 0.449, 0.492, 0.5565, 0.6425, 0.75", \
                        "0.4373, 0.4502, 0.476, 0.519, 0.5835, 0.6695, 0.777", \
                        "0.4823, 0.4952, 0.521, 0.564, 0.6285, 0.7145, 0.822", \
                        "0.5543, 0.5672, 0.593, 0.636, 0.7005, 0.7865, 0.894");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.0489, 0.0732, 0.1218, 0.2028, 0.3243, 0.4863, 0.6888", \
                        "0.0501, 0.0744, 0.123, 0.204, 0.3255, 0.4875, 0.69", \
                        "0.0521, 0.0764, 0.125, 0.206, 0.3275, 0.4895, 0.692", \
                        "0.0561, 0.0804, 0.129, 0.21, 0.3315, 0.4935, 0.696", \
                        "0.0621, 0.0864, 0.135, 0.216, 0.3375, 0.4995, 0.702", \
                        "0.0721, 0.0964, 0.145, 0.226, 0.3475, 0.5095, 0.712", \
                        "0.0881, 0.1124, 0.161, 0.242, 0.3635, 0.5255, 0.728");
                }
            }
        }
    }
}
