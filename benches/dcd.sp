* duty-cycle distortion of the pwm block's output path at the port load

* The path is the block's: the clock buffer that drives the output registers,
* each register, and its output driver into the port load. pwm's register
* stores low, high and low on three rising clock edges, and pwm_n's register
* stores the complement, so each output rises once and falls once. An arrival
* runs from the clock buffer's input at 50% to the port at 50%.

* The port load is the block limits' pwm_output_load_pf, which the clock
* check compares with this line.
.param port_load = 50f

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclock clock 0 pulse(0 {vdd} 1n 0.1n 0.1n 9.9n 20n)
vpwm_d pwm_d 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
vpwm_n_d pwm_n_d 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd})

* clock buffer with the routed block's eight clock sinks on its output
xclock_buffer clock vgnd vgnd vpwr vpwr clock_leaf agave__clkbuf_4
xsink1 clock_leaf vgnd vgnd vgnd vpwr vpwr sink1_q agave__dfxtp_1
xsink2 clock_leaf vgnd vgnd vgnd vpwr vpwr sink2_q agave__dfxtp_1
xsink3 clock_leaf vgnd vgnd vgnd vpwr vpwr sink3_q agave__dfxtp_1
xsink4 clock_leaf vgnd vgnd vgnd vpwr vpwr sink4_q agave__dfxtp_1
xsink5 clock_leaf vgnd vgnd vgnd vpwr vpwr sink5_q agave__dfxtp_1
xsink6 clock_leaf vgnd vgnd vgnd vpwr vpwr sink6_q agave__dfxtp_1

* pwm output path
xpwm_register clock_leaf pwm_d vgnd vgnd vpwr vpwr pwm_q agave__dfxtp_1
xpwm_driver pwm_q vgnd vgnd vpwr vpwr pwm agave__clkbuf_4
cpwm pwm 0 {port_load}

* pwm_n output path
xpwm_n_register clock_leaf pwm_n_d vgnd vgnd vpwr vpwr pwm_n_q agave__dfxtp_1
xpwm_n_driver pwm_n_q vgnd vgnd vpwr vpwr pwm_n agave__clkbuf_4
cpwm_n pwm_n 0 {port_load}

.tran 5p 50n

* arrivals from the second and third clock edges
.meas tran pwm_rise trig v(clock) val={vdd/2} rise=2 targ v(pwm) val={vdd/2} td=21n rise=1
.meas tran pwm_fall trig v(clock) val={vdd/2} rise=3 targ v(pwm) val={vdd/2} td=41n fall=1
.meas tran pwm_n_fall trig v(clock) val={vdd/2} rise=2 targ v(pwm_n) val={vdd/2} td=21n fall=1
.meas tran pwm_n_rise trig v(clock) val={vdd/2} rise=3 targ v(pwm_n) val={vdd/2} td=41n rise=1

* arcs of each edge, for the share of each in the distortion
.meas tran clock_buffer_rise trig v(clock) val={vdd/2} rise=2 targ v(clock_leaf) val={vdd/2} rise=2
.meas tran pwm_register_rise trig v(clock_leaf) val={vdd/2} rise=2 targ v(pwm_q) val={vdd/2} td=21n rise=1
.meas tran pwm_register_fall trig v(clock_leaf) val={vdd/2} rise=3 targ v(pwm_q) val={vdd/2} td=41n fall=1
.meas tran pwm_driver_rise trig v(pwm_q) val={vdd/2} td=21n rise=1 targ v(pwm) val={vdd/2} td=21n rise=1
.meas tran pwm_driver_fall trig v(pwm_q) val={vdd/2} td=41n fall=1 targ v(pwm) val={vdd/2} td=41n fall=1
.meas tran pwm_n_register_fall trig v(clock_leaf) val={vdd/2} rise=2 targ v(pwm_n_q) val={vdd/2} td=21n fall=1
.meas tran pwm_n_register_rise trig v(clock_leaf) val={vdd/2} rise=3 targ v(pwm_n_q) val={vdd/2} td=41n rise=1
.meas tran pwm_n_driver_fall trig v(pwm_n_q) val={vdd/2} td=21n fall=1 targ v(pwm_n) val={vdd/2} td=21n fall=1
.meas tran pwm_n_driver_rise trig v(pwm_n_q) val={vdd/2} td=41n rise=1 targ v(pwm_n) val={vdd/2} td=41n rise=1

.meas tran pwm_rise_ps param='pwm_rise*1e12'
.meas tran pwm_fall_ps param='pwm_fall*1e12'
.meas tran pwm_n_rise_ps param='pwm_n_rise*1e12'
.meas tran pwm_n_fall_ps param='pwm_n_fall*1e12'

* Each output's rise minus fall keeps its sign for the comparison with
* OpenSTA. The judged figure is the worst absolute value, because a late
* fall gives a negative difference that a lone maximum would pass.
.meas tran pwm_rise_minus_fall_ps param='pwm_rise_ps-pwm_fall_ps'
.meas tran pwm_n_rise_minus_fall_ps param='pwm_n_rise_ps-pwm_n_fall_ps'
.meas tran distortion_ps param='max(abs(pwm_rise_minus_fall_ps),abs(pwm_n_rise_minus_fall_ps))'

.end
