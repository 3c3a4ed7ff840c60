# written by make constraint-step from spec/characterisation.toml, with constraint_step_ps halved
# Index values of every Liberty table. The slews reach the slowest output
# slew of inv_1 and clkbuf_4 at ss with the largest load, and the loads
# reach past the block's 50 fF port load to the clock tree's largest net.
slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]
loads_ff = [1, 4, 10, 20, 35, 55, 80]

# Delays are taken at the delay threshold of input and output, slews between
# the lower and upper thresholds, as shares of the supply. The driver is a
# straight ramp from rail to rail.
delay_threshold = 0.5
slew_lower_threshold = 0.2
slew_upper_threshold = 0.8
driver = "ramp"

# Each edge is its own run from the operating point, held for its ramp plus
# settle_ns. The time step is at most step_ps, and at most the ramp over
# edge_points. An output edge with fewer than edge_points time points between its
# slew thresholds is run again at a step of its slew over edge_points plus
# two, since crossings are read by linear interpolation.
settle_ns = 5
step_ps = 25
edge_points = 10

# The flip-flop's setup, hold and pulse width tables are indexed by three of
# the slews, for the clock and for the data. Each entry is the least time at
# which the flip-flop still stores the new value with a CLK to Q delay no
# longer than that at the passing end of the search, pushed out by pushout.
# The search halves its bracket bisection_steps times, over
# constraint_range_ns for setup and hold and from 0 to width_high_ns for
# pulse width.
#
# Every flip-flop run first stores a level with a clock pulse of preamble_ns,
# since the operating point of a flip-flop may take either state. Its time
# step is at most clocked_step_ps, and the CLK to Q tables hold the output
# edge to edge_points as above. The setup, hold and pulse width searches run
# at a step of at most constraint_step_ps, fine enough to resolve the race
# between D and the clock phases at the master's input.
constraint_slews_ns = [0.04, 0.4, 2.0]
pushout = 0.1
bisection_steps = 13
constraint_range_ns = [-3, 3]
width_high_ns = 6
preamble_ns = 1.5
clocked_step_ps = 100
constraint_step_ps = 2.5
