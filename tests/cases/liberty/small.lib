/* A small library in the form that agave verilog reads. Rise and fall
   tables differ everywhere, so a swapped pair or a wrong entry shows. */
library (agave_case) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1, pf) ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1.0 ;
    default_max_transition : 2.0 ;
    default_max_capacitance : 0.05 ;
    nom_voltage : 3.3 ;
    nom_temperature : 25 ;

    lu_table_template (delay_4x4) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.05, 0.55, 0.8, 2.0") ;
        index_2 ("0.002, 0.008, 0.0135, 0.05") ;
    }

    lu_table_template (load_first_4x4) {
        variable_1 : total_output_net_capacitance ;
        variable_2 : input_net_transition ;
        index_1 ("0.002, 0.008, 0.0135, 0.05") ;
        index_2 ("0.05, 0.55, 0.8, 2.0") ;
    }

    cell (agave_case__tap_1) {
        area : 3.9072 ;
        pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }
        pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }
    }

    cell (agave_case__inv_1) {
        area : 4.8840 ;
        pin (A) {
            direction : input ;
            capacitance : 0.0025 ;
            rise_capacitance : 0.0024 ;
            fall_capacitance : 0.0025 ;
            max_transition : 2.0 ;
        }
        pin (Y) {
            direction : output ;
            function : "!A" ;
            max_capacitance : 0.05 ;
            max_transition : 2.0 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_4x4) {
                    values ("0.2000, 0.2200, 0.2400, 0.2600", \
                           "0.3000, 0.3200, 0.3400, 0.3600", \
                           "0.4000, 0.4200, 0.4400, 0.4600", \
                           "0.5000, 0.5200, 0.5400, 0.5600");
                }
                cell_fall (delay_4x4) {
                    values ("0.1500, 0.1800, 0.2100, 0.2400", \
                           "0.2300, 0.2600, 0.2900, 0.3200", \
                           "0.3100, 0.3400, 0.3700, 0.4000", \
                           "0.3900, 0.4200, 0.4500, 0.4800");
                }
                rise_transition (delay_4x4) {
                    values ("0.1100, 0.1900, 0.2600, 0.7100", \
                           "0.2100, 0.2900, 0.3600, 0.8100", \
                           "0.3100, 0.3900, 0.4600, 0.9100", \
                           "0.4100, 0.4900, 0.5600, 1.0100");
                }
                fall_transition (delay_4x4) {
                    values ("0.0900, 0.1500, 0.2000, 0.5300", \
                           "0.1700, 0.2300, 0.2800, 0.6100", \
                           "0.2500, 0.3100, 0.3600, 0.6900", \
                           "0.3300, 0.3900, 0.4400, 0.7700");
                }
            }
        }
    }

    cell (agave_case__nand2_1) {
        area : 5.8608 ;
        pin (A) {
            direction : input ;
            capacitance : 0.0025 ;
        }
        pin (B) {
            direction : input ;
            capacitance : 0.0030 ;
        }
        pin (Y) {
            direction : output ;
            function : "!(A&B)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_4x4) {
                    values ("0.2400, 0.2600, 0.2800, 0.3000", \
                           "0.3400, 0.3600, 0.3800, 0.4000", \
                           "0.4400, 0.4600, 0.4800, 0.5000", \
                           "0.5400, 0.5600, 0.5800, 0.6000");
                }
                cell_fall (delay_4x4) {
                    values ("0.1900, 0.2200, 0.2500, 0.2800", \
                           "0.2700, 0.3000, 0.3300, 0.3600", \
                           "0.3500, 0.3800, 0.4100, 0.4400", \
                           "0.4300, 0.4600, 0.4900, 0.5200");
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                cell_rise (load_first_4x4) {
                    values ("0.2800, 0.3800, 0.4800, 0.5800", \
                           "0.3000, 0.4000, 0.5000, 0.6000", \
                           "0.3200, 0.4200, 0.5200, 0.6200", \
                           "0.3400, 0.4400, 0.5400, 0.6400");
                }
                cell_fall (load_first_4x4) {
                    values ("0.1700, 0.2500, 0.3300, 0.4100", \
                           "0.2000, 0.2800, 0.3600, 0.4400", \
                           "0.2300, 0.3100, 0.3900, 0.4700", \
                           "0.2600, 0.3400, 0.4200, 0.5000");
                }
            }
        }
    }

    cell (agave_case__aoi21_1) {
        area : 6.3492 ;
        pin (A1) {
            direction : input ;
            capacitance : 0.0028 ;
        }
        pin (A2) {
            direction : input ;
            capacitance : 0.0027 ;
        }
        pin (B1) {
            direction : input ;
            capacitance : 0.0026 ;
        }
        pin (Y) {
            direction : output ;
            function : "!((A1&A2)|B1)" ;
            timing () {
                related_pin : "A1" ;
                timing_sense : negative_unate ;
                cell_rise (delay_4x4) {
                    values ("0.3000, 0.3200, 0.3400, 0.3600", \
                           "0.4000, 0.4200, 0.4400, 0.4600", \
                           "0.5000, 0.5200, 0.5400, 0.5600", \
                           "0.6000, 0.6200, 0.6400, 0.6600");
                }
                cell_fall (delay_4x4) {
                    values ("0.2100, 0.2400, 0.2700, 0.3000", \
                           "0.2900, 0.3200, 0.3500, 0.3800", \
                           "0.3700, 0.4000, 0.4300, 0.4600", \
                           "0.4500, 0.4800, 0.5100, 0.5400");
                }
            }
            timing () {
                related_pin : "A2" ;
                timing_sense : negative_unate ;
                cell_rise (delay_4x4) {
                    values ("0.3100, 0.3300, 0.3500, 0.3700", \
                           "0.4100, 0.4300, 0.4500, 0.4700", \
                           "0.5100, 0.5300, 0.5500, 0.5700", \
                           "0.6100, 0.6300, 0.6500, 0.6700");
                }
                cell_fall (delay_4x4) {
                    values ("0.2200, 0.2500, 0.2800, 0.3100", \
                           "0.3000, 0.3300, 0.3600, 0.3900", \
                           "0.3800, 0.4100, 0.4400, 0.4700", \
                           "0.4600, 0.4900, 0.5200, 0.5500");
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                when : "!A1&!A2" ;
                cell_rise (delay_4x4) {
                    values ("0.4100, 0.4300, 0.4500, 0.4700", \
                           "0.5100, 0.5300, 0.5500, 0.5700", \
                           "0.6100, 0.6300, 0.6500, 0.6700", \
                           "0.7100, 0.7300, 0.7500, 0.7700");
                }
                cell_fall (delay_4x4) {
                    values ("0.2500, 0.2800, 0.3100, 0.3400", \
                           "0.3300, 0.3600, 0.3900, 0.4200", \
                           "0.4100, 0.4400, 0.4700, 0.5000", \
                           "0.4900, 0.5200, 0.5500, 0.5800");
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                when : "!A1&A2" ;
                cell_rise (delay_4x4) {
                    values ("0.3600, 0.3800, 0.4000, 0.4200", \
                           "0.4600, 0.4800, 0.5000, 0.5200", \
                           "0.5600, 0.5800, 0.6000, 0.6200", \
                           "0.6600, 0.6800, 0.7000, 0.7200");
                }
                cell_fall (delay_4x4) {
                    values ("0.2700, 0.3000, 0.3300, 0.3600", \
                           "0.3500, 0.3800, 0.4100, 0.4400", \
                           "0.4300, 0.4600, 0.4900, 0.5200", \
                           "0.5100, 0.5400, 0.5700, 0.6000");
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                when : "A1&!A2" ;
                cell_rise (delay_4x4) {
                    values ("0.3800, 0.4000, 0.4200, 0.4400", \
                           "0.4800, 0.5000, 0.5200, 0.5400", \
                           "0.5800, 0.6000, 0.6200, 0.6400", \
                           "0.6800, 0.7000, 0.7200, 0.7400");
                }
                cell_fall (delay_4x4) {
                    values ("0.2600, 0.2900, 0.3200, 0.3500", \
                           "0.3400, 0.3700, 0.4000, 0.4300", \
                           "0.4200, 0.4500, 0.4800, 0.5100", \
                           "0.5000, 0.5300, 0.5600, 0.5900");
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                cell_rise (delay_4x4) {
                    values ("0.4100, 0.4300, 0.4500, 0.4700", \
                           "0.5100, 0.5300, 0.5500, 0.5700", \
                           "0.6100, 0.6300, 0.6500, 0.6700", \
                           "0.7100, 0.7300, 0.7500, 0.7700");
                }
                cell_fall (delay_4x4) {
                    values ("0.2700, 0.3000, 0.3300, 0.3600", \
                           "0.3500, 0.3800, 0.4100, 0.4400", \
                           "0.4300, 0.4600, 0.4900, 0.5200", \
                           "0.5100, 0.5400, 0.5700, 0.6000");
                }
            }
        }
    }
}
