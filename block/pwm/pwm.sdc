current_design agave_pwm

# The flow copies this file into its results before reading it, so the
# limits are found through PWM_BLOCK_DIR rather than beside it.
source $::env(PWM_BLOCK_DIR)/limits.sdc

create_clock -name clk -period $pwm_clock_period_ns [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay [expr {0.2 * $pwm_clock_period_ns}] -clock clk [list [get_ports rst] [get_ports duty*]]
set_driving_cell -lib_cell agave__buf_2 -pin X [list [get_ports rst] [get_ports duty*]]

set_output_delay [expr {0.2 * $pwm_clock_period_ns}] -clock clk [list [get_ports pwm] [get_ports pwm_n]]
set_load $pwm_output_load_pf [list [get_ports pwm] [get_ports pwm_n]]
