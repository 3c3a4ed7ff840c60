/* agave__tt_025C_3v30, written by agave char from tests/cases/constraint_step/characterisation.toml */
library ("agave__tt_025C_3v30") {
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
        cell_leakage_power : 0.198069;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.198862;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.222024;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.178019;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.177506;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.198867;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.222014;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.187974;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.199288;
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
            capacitance : 0.003496;
            rise_capacitance : 0.003496;
            fall_capacitance : 0.00347502;
            max_transition : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!D&!Q";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.0780328, 0.0770929, 0.0774081, 0.0807644, 0.0965591, 0.111483, 0.142175");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.111806, 0.109467, 0.110325, 0.113093, 0.127833, 0.145211, 0.175262");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.0728043, 0.0722111, 0.0729719, 0.0764341, 0.0922378, 0.107158, 0.138002");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.108493, 0.105914, 0.106253, 0.109368, 0.124757, 0.141134, 0.171352");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("width_template") {
                    index_1 ("0.04, 0.4, 2");
                    values ("0.336182, 0.413818, 0.656982");
                }
                fall_constraint ("width_template") {
                    index_1 ("0.04, 0.4, 2");
                    values ("0.336182, 0.453369, 0.906006");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00825142;
            rise_capacitance : 0.00825142;
            fall_capacitance : 0.00821352;
            max_transition : 2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!CLK";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("-0.000626455, -0.00220965, -0.00188895, 0.00547536, 0.0268314, 0.0500688, 0.0890473");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.0897596, 0.0890125, 0.088788, 0.0995208, 0.112682, 0.130798, 0.166568");
                }
            }
            internal_power () {
                when : "CLK";
                rise_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("-0.00630221, -0.00634129, -0.00632482, -0.00632874, -0.0063305, -0.00633122, -0.00633138");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    values ("0.00625151, 0.00628947, 0.00629719, 0.00631526, 0.00632297, 0.00632668, 0.00632839");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.0336914, 0.128174, 0.41748", \
                        "-0.0344238, 0.0593262, 0.362549", \
                        "-0.149414, -0.0527344, 0.320068");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.0183105, 0.124512, 0.412354", \
                        "-0.0285645, 0.0761719, 0.344971", \
                        "-0.0827637, 0.0512695, 0.339111");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.101074, 0.0776367, 0.22998", \
                        "0.176514, 0.126709, 0.200684", \
                        "0.292969, 0.209473, 0.0791016");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.04, 0.4, 2");
                    index_2 ("0.04, 0.4, 2");
                    values ("0.0241699, -0.0241699, 0.0541992", \
                        "0.0739746, -0.0205078, 0.0161133", \
                        "0.12085, -0.013916, -0.177979");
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
                    values ("0.193005, 0.19092, 0.18986, 0.189657, 0.190483, 0.191216, 0.190121", \
                        "0.192184, 0.190117, 0.189355, 0.189191, 0.189817, 0.190301, 0.189312", \
                        "0.192656, 0.190578, 0.189913, 0.189984, 0.190981, 0.191972, 0.196742", \
                        "0.197423, 0.195356, 0.194614, 0.194555, 0.195165, 0.195995, 0.195335", \
                        "0.207266, 0.205226, 0.204212, 0.204194, 0.205067, 0.206086, 0.205595", \
                        "0.225997, 0.223904, 0.22322, 0.223092, 0.223678, 0.224661, 0.229572", \
                        "0.258607, 0.256513, 0.255722, 0.255644, 0.256348, 0.257432, 0.26344");
                }
                fall_power ("power_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.18212, 0.179835, 0.178935, 0.179028, 0.17981, 0.180882, 0.180861", \
                        "0.18129, 0.179156, 0.178351, 0.178461, 0.178789, 0.179727, 0.179708", \
                        "0.181469, 0.179357, 0.178568, 0.178836, 0.179621, 0.180978, 0.180961", \
                        "0.185945, 0.183757, 0.182864, 0.182901, 0.183182, 0.183441, 0.183485", \
                        "0.196031, 0.193663, 0.192607, 0.192677, 0.193512, 0.194415, 0.194401", \
                        "0.215595, 0.212999, 0.211959, 0.211866, 0.2126, 0.213805, 0.220034", \
                        "0.250474, 0.247582, 0.246199, 0.245874, 0.246224, 0.24734, 0.250271");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.458632, 0.500688, 0.569294, 0.666525, 0.798197, 0.963538, 1.16309", \
                        "0.472593, 0.514707, 0.583793, 0.681144, 0.812143, 0.976921, 1.17647", \
                        "0.49889, 0.541, 0.610348, 0.707793, 0.838584, 1.00278, 1.20579", \
                        "0.546561, 0.588707, 0.658104, 0.755606, 0.886227, 1.05012, 1.24978", \
                        "0.594535, 0.636734, 0.705498, 0.802897, 0.933489, 1.09707, 1.29664", \
                        "0.647542, 0.689565, 0.758764, 0.855969, 0.98658, 1.15046, 1.35367", \
                        "0.702028, 0.743937, 0.812843, 0.910001, 1.04024, 1.20397, 1.40788");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.0730988, 0.1126, 0.183835, 0.291185, 0.451819, 0.669636, 0.948311", \
                        "0.073106, 0.112682, 0.183881, 0.291271, 0.451671, 0.669701, 0.948254", \
                        "0.0731274, 0.112703, 0.183846, 0.291126, 0.451601, 0.669939, 0.951015", \
                        "0.0731251, 0.112716, 0.183601, 0.291556, 0.451586, 0.669804, 0.948511", \
                        "0.0737587, 0.113296, 0.183681, 0.291302, 0.451415, 0.669795, 0.948534", \
                        "0.0731821, 0.112595, 0.184053, 0.291304, 0.451618, 0.669563, 0.952309", \
                        "0.0728373, 0.112397, 0.18374, 0.291932, 0.452175, 0.670174, 0.952712");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.428396, 0.474258, 0.547849, 0.647646, 0.778614, 0.942097, 1.1396", \
                        "0.442304, 0.488332, 0.562206, 0.661956, 0.792101, 0.955272, 1.15277", \
                        "0.468155, 0.514297, 0.588265, 0.688221, 0.818526, 0.981301, 1.17881", \
                        "0.516536, 0.562599, 0.636502, 0.736418, 0.866661, 1.02947, 1.22708", \
                        "0.567185, 0.613186, 0.687071, 0.787022, 0.917449, 1.08045, 1.27795", \
                        "0.62405, 0.670088, 0.744212, 0.84417, 0.974617, 1.13769, 1.34179", \
                        "0.685262, 0.731689, 0.806032, 0.906242, 1.03671, 1.19975, 1.40328");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2");
                    index_2 ("0.001, 0.004, 0.01, 0.02, 0.035, 0.055, 0.08");
                    values ("0.0751557, 0.114032, 0.179933, 0.27515, 0.415419, 0.609833, 0.858026", \
                        "0.0752186, 0.114631, 0.179917, 0.274989, 0.415551, 0.609768, 0.857971", \
                        "0.0751631, 0.11475, 0.179848, 0.274756, 0.415447, 0.609411, 0.858183", \
                        "0.0753999, 0.114664, 0.179986, 0.275047, 0.415603, 0.609518, 0.858432", \
                        "0.0767063, 0.115581, 0.18062, 0.275631, 0.415837, 0.609752, 0.858565", \
                        "0.0775758, 0.116308, 0.181873, 0.276579, 0.41638, 0.610552, 0.863901", \
                        "0.0804319, 0.118948, 0.18437, 0.278412, 0.417873, 0.610876, 0.863542");
                }
            }
        }
    }
}
