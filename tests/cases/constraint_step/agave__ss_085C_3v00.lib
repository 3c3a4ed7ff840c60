/* agave__ss_085C_3v00, written by agave char from tests/cases/constraint_step/characterisation.toml */
library ("agave__ss_085C_3v00") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_voltage : 3;
    nom_temperature : 85;
    operating_conditions ("ss_085C_3v00") {
        process : 1.0;
        voltage : 3;
        temperature : 85;
    }
    default_operating_conditions : "ss_085C_3v00";
    voltage_map ("VPWR", 3);
    voltage_map ("VPB", 3);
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
        cell_leakage_power : 0.376635;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.326214;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.459838;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.367043;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.369405;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.326143;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.459718;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.317131;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.387586;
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
            capacitance : 0.00342303;
            rise_capacitance : 0.00341942;
            fall_capacitance : 0.00342303;
            max_transition : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!D&!Q";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.0658265, 0.0645769, 0.0638522, 0.0640363, 0.0682318, 0.0771526, 0.0899094");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.0918138, 0.0904534, 0.0900522, 0.091161, 0.0939748, 0.103726, 0.116014");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.061755, 0.0605127, 0.0600781, 0.0603962, 0.0646105, 0.0735845, 0.086484");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.0895285, 0.0879146, 0.0873457, 0.0880589, 0.0911158, 0.1005, 0.112768");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("width_template") {
                    index_1 ("0.04, 0.4, 2");
                    values ("0.481934, 0.563965, 0.943359");
                }
                fall_constraint ("width_template") {
                    index_1 ("0.04, 0.4, 2");
                    values ("0.484863, 0.571289, 1.01587");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00827003;
            rise_capacitance : 0.00827003;
            fall_capacitance : 0.00812805;
            max_transition : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!CLK";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("-0.00215266, -0.00208923, -0.00228148, 0.000931992, 0.00768372, 0.0227082, 0.0424534");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.0760079, 0.0757368, 0.0729163, 0.0720699, 0.083009, 0.0896682, 0.105135");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("-0.00531256, -0.00535734, -0.00534226, -0.00534464, -0.00534621, -0.00534694, -0.00534719");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.00526879, 0.00531316, 0.00531958, 0.00533507, 0.00534243, 0.00534602, 0.00534768");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.0725098, 0.164062, 0.602051", \
                        "-0.0153809, 0.0732422, 0.506104", \
                        "-0.216797, -0.126709, 0.350098");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.0358887, 0.151611, 0.498779", \
                        "-0.0270996, 0.0820312, 0.418213", \
                        "-0.144287, -0.0168457, 0.374268");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.134033, 0.0974121, 0.218994", \
                        "0.226318, 0.173584, 0.215332", \
                        "0.418945, 0.339844, 0.153076");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.0285645, -0.0454102, 0.0146484", \
                        "0.0966797, -0.00585938, 0.00585938", \
                        "0.199219, 0.0732422, -0.162598");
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
                    values ("0.156617, 0.155277, 0.154599, 0.154782, 0.155086, 0.154615, 0.142636", \
                        "0.155834, 0.154616, 0.154044, 0.154007, 0.154275, 0.153861, 0.141677", \
                        "0.155347, 0.154188, 0.15362, 0.153729, 0.154206, 0.153842, 0.14235", \
                        "0.156365, 0.155059, 0.154632, 0.154749, 0.155278, 0.155, 0.145142", \
                        "0.160146, 0.158961, 0.158377, 0.158394, 0.158865, 0.158734, 0.151504", \
                        "0.168058, 0.166786, 0.166163, 0.165966, 0.1659, 0.165847, 0.159928", \
                        "0.18249, 0.181315, 0.180778, 0.180919, 0.181413, 0.183279, 0.181017");
                }
                fall_power ("power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.147524, 0.146167, 0.145811, 0.14584, 0.146726, 0.147027, 0.149506", \
                        "0.146769, 0.145584, 0.145262, 0.145497, 0.145926, 0.146181, 0.14809", \
                        "0.146195, 0.145, 0.144744, 0.14502, 0.145593, 0.145819, 0.14744", \
                        "0.14689, 0.145707, 0.145419, 0.145741, 0.146439, 0.146489, 0.147818", \
                        "0.15045, 0.149143, 0.14877, 0.149005, 0.149428, 0.149722, 0.150898", \
                        "0.158496, 0.157098, 0.156596, 0.156758, 0.15724, 0.157284, 0.159001", \
                        "0.17353, 0.172038, 0.171372, 0.171471, 0.172021, 0.174432, 0.174496");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.644163, 0.70459, 0.800442, 0.934146, 1.11009, 1.32655, 1.60757", \
                        "0.659491, 0.720194, 0.816141, 0.948826, 1.12455, 1.34101, 1.61953", \
                        "0.68787, 0.748955, 0.845232, 0.978442, 1.15456, 1.37105, 1.64588", \
                        "0.746712, 0.807301, 0.904054, 1.0371, 1.21261, 1.42917, 1.69994", \
                        "0.819002, 0.88002, 0.976274, 1.10907, 1.28463, 1.5011, 1.77197", \
                        "0.902024, 0.962984, 1.05929, 1.19253, 1.36856, 1.58513, 1.85673", \
                        "0.995648, 1.05661, 1.1529, 1.28599, 1.46187, 1.68759, 1.9523");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.104451, 0.159541, 0.254999, 0.398109, 0.609456, 0.897797, 1.27102", \
                        "0.104505, 0.160791, 0.254999, 0.398102, 0.609482, 0.897811, 1.2705", \
                        "0.104513, 0.160719, 0.25467, 0.397925, 0.609708, 0.897896, 1.271", \
                        "0.104467, 0.159516, 0.254983, 0.398274, 0.610159, 0.898025, 1.2711", \
                        "0.104515, 0.16093, 0.255027, 0.397886, 0.60963, 0.89733, 1.27041", \
                        "0.104268, 0.160073, 0.254698, 0.397923, 0.610682, 0.898115, 1.27111", \
                        "0.104201, 0.160496, 0.254864, 0.398186, 0.610067, 0.902229, 1.2709");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.603062, 0.665908, 0.767082, 0.902999, 1.07883, 1.2965, 1.57418", \
                        "0.618487, 0.681754, 0.782838, 0.918054, 1.0934, 1.31094, 1.58624", \
                        "0.646603, 0.710176, 0.811697, 0.947431, 1.12325, 1.3407, 1.61075", \
                        "0.704893, 0.768521, 0.870006, 1.00555, 1.181, 1.39857, 1.66494", \
                        "0.779383, 0.842741, 0.944229, 1.08011, 1.25636, 1.47411, 1.74421", \
                        "0.867051, 0.930697, 1.03226, 1.16822, 1.34451, 1.56224, 1.83229", \
                        "0.96717, 1.03119, 1.13294, 1.269, 1.44542, 1.66889, 1.934");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.105359, 0.160515, 0.250344, 0.380836, 0.574369, 0.838774, 1.1847", \
                        "0.105372, 0.160536, 0.250371, 0.380786, 0.574379, 0.838743, 1.18374", \
                        "0.105359, 0.160383, 0.250148, 0.380994, 0.574252, 0.838835, 1.18537", \
                        "0.105385, 0.160499, 0.250519, 0.380874, 0.573866, 0.839007, 1.1849", \
                        "0.106326, 0.160619, 0.250374, 0.380969, 0.574341, 0.839223, 1.18509", \
                        "0.107416, 0.161982, 0.25229, 0.382366, 0.574758, 0.839622, 1.18527", \
                        "0.109834, 0.16489, 0.254294, 0.383921, 0.575531, 0.844437, 1.18576");
                }
            }
        }
    }
}
