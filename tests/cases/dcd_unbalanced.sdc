# The clock edge is the bench's ramp, 0 to 100% in 0.1 ns, read between the
# Liberty's slew thresholds of 20% and 80%.
source $::env(PWM_BLOCK_DIR)/limits.sdc

create_clock -name clock -period $pwm_clock_period_ns [get_ports clock]
set_input_transition 0.06 [get_ports clock]

set_input_delay 0 -clock clock [list [get_ports pwm_d] [get_ports pwm_n_d]]
set_output_delay 0 -clock clock [list [get_ports pwm] [get_ports pwm_n]]
set_load $pwm_output_load_pf [list [get_ports pwm] [get_ports pwm_n]]
