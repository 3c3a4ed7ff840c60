# Each case makes one edit to spec/characterisation.toml (file = "grid") or
# to the locked limits (file = "limits") and runs agave char on inv_1 at the
# case's corner. It must refuse the result before any ngspice run with a
# message that names the file, the key and the reason, and must write and
# remove no file.

[[case]]
id = "slews_eleven_entries"
file = "grid"
edit = ["slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]", "slews_ns = [0.04, 0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2, 1.6, 2.0]"]
key = "slews_ns"
reason = "holds 11 entries, outside 2 to 10"

[[case]]
id = "loads_one_entry"
file = "grid"
edit = ["loads_ff = [1, 4, 10, 20, 35, 55, 80]", "loads_ff = [4]"]
key = "loads_ff"
reason = "holds 1 entries, outside 2 to 10"

[[case]]
id = "slew_of_1e6_ns"
file = "grid"
edit = ["slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]", "slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 1e6]"]
key = "slews_ns"
reason = "entry 7 = 1e+06 ns is outside 0.01 to 10 ns"

[[case]]
id = "slew_just_past_most"
file = "grid"
edit = ["slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]", "slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 10.01]"]
key = "slews_ns"
reason = "entry 7 = 10.01 ns is outside 0.01 to 10 ns"

[[case]]
id = "slew_nan"
file = "grid"
edit = ["slews_ns = [0.04, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]", "slews_ns = [nan, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0]"]
key = "slews_ns"
reason = "entry 1 is not a finite number"

[[case]]
id = "load_infinite"
file = "grid"
edit = ["loads_ff = [1, 4, 10, 20, 35, 55, 80]", "loads_ff = [1, 4, 10, 20, 35, 55, inf]"]
key = "loads_ff"
reason = "entry 7 is not a finite number"

[[case]]
id = "load_just_past_most"
file = "grid"
edit = ["loads_ff = [1, 4, 10, 20, 35, 55, 80]", "loads_ff = [1, 4, 10, 20, 35, 55, 1000.1]"]
key = "loads_ff"
reason = "entry 7 = 1000.1 fF is outside 0.1 to 1000 fF"

[[case]]
id = "load_falling"
file = "grid"
edit = ["loads_ff = [1, 4, 10, 20, 35, 55, 80]", "loads_ff = [1, 4, 10, 20, 35, 80, 55]"]
key = "loads_ff"
reason = "entry 7 = 55 fF does not rise above the entry before"

[[case]]
id = "edge_points_1e7"
file = "grid"
edit = ["edge_points = 10", "edge_points = 1e7"]
key = "edge_points"
reason = "is not a whole number"

[[case]]
id = "edge_points_ten_million"
file = "grid"
edit = ["edge_points = 10", "edge_points = 10000000"]
key = "edge_points"
reason = "= 10000000 is outside 2 to 100"

[[case]]
id = "edge_points_just_past_most"
file = "grid"
edit = ["edge_points = 10", "edge_points = 101"]
key = "edge_points"
reason = "= 101 is outside 2 to 100"

[[case]]
id = "edge_points_not_whole"
file = "grid"
edit = ["edge_points = 10", "edge_points = 2.5"]
key = "edge_points"
reason = "is not a whole number"

[[case]]
id = "bisection_steps_1e9"
file = "grid"
edit = ["bisection_steps = 13", "bisection_steps = 1e9"]
key = "bisection_steps"
reason = "is not a whole number"

[[case]]
id = "bisection_steps_a_billion"
file = "grid"
edit = ["bisection_steps = 13", "bisection_steps = 1000000000"]
key = "bisection_steps"
reason = "= 1000000000 is outside 1 to 20"

[[case]]
id = "bisection_steps_just_past_most"
file = "grid"
edit = ["bisection_steps = 13", "bisection_steps = 21"]
key = "bisection_steps"
reason = "= 21 is outside 1 to 20"

[[case]]
id = "misspelt_settle"
file = "grid"
edit = ["settle_ns = 5", "setle_ns = 5"]
key = "setle_ns"
reason = "is not a known key"

[[case]]
id = "settle_just_past_most"
file = "grid"
edit = ["settle_ns = 5", "settle_ns = 50.1"]
key = "settle_ns"
reason = "= 50.1 ns is outside 0.5 to 50 ns"

[[case]]
id = "step_just_past_most"
file = "grid"
edit = ["step_ps = 25", "step_ps = 500.1"]
key = "step_ps"
reason = "= 500.1 ps is outside 1 to 500 ps"

[[case]]
id = "delay_threshold_nan"
file = "grid"
edit = ["delay_threshold = 0.5", "delay_threshold = nan"]
key = "delay_threshold"
reason = "is not a finite number"

[[case]]
id = "slew_upper_below_delay"
file = "grid"
edit = ["slew_upper_threshold = 0.8", "slew_upper_threshold = 0.45"]
key = "slew_upper_threshold"
reason = "= 0.45 does not lie above delay_threshold"

[[case]]
id = "constraint_range_nan"
file = "grid"
edit = ["constraint_range_ns = [-3, 3]", "constraint_range_ns = [nan, 3]"]
key = "constraint_range_ns"
reason = "entry 1 is not a finite number"

[[case]]
id = "constraint_range_infinite"
file = "grid"
edit = ["constraint_range_ns = [-3, 3]", "constraint_range_ns = [-3, inf]"]
key = "constraint_range_ns"
reason = "entry 2 is not a finite number"

[[case]]
id = "constraint_range_just_past_least"
file = "grid"
edit = ["constraint_range_ns = [-3, 3]", "constraint_range_ns = [-10.01, 3]"]
key = "constraint_range_ns"
reason = "entry 1 = -10.01 ns is outside -10 to 10 ns"

[[case]]
id = "constraint_slews_nan"
file = "grid"
edit = ["constraint_slews_ns = [0.04, 0.4, 2.0]", "constraint_slews_ns = [0.04, nan, 2.0]"]
key = "constraint_slews_ns"
reason = "entry 2 is not a finite number"

[[case]]
id = "pushout_just_past_most"
file = "grid"
edit = ["pushout = 0.1", "pushout = 0.51"]
key = "pushout"
reason = "= 0.51 is outside 0.01 to 0.5"

[[case]]
id = "width_high_just_past_most"
file = "grid"
edit = ["width_high_ns = 6", "width_high_ns = 20.1"]
key = "width_high_ns"
reason = "= 20.1 ns is outside 0.1 to 20 ns"

[[case]]
id = "preamble_infinite"
file = "grid"
edit = ["preamble_ns = 1.5", "preamble_ns = inf"]
key = "preamble_ns"
reason = "is not a finite number"

[[case]]
id = "clocked_step_just_past_least"
file = "grid"
edit = ["clocked_step_ps = 100", "clocked_step_ps = 0.99"]
key = "clocked_step_ps"
reason = "= 0.99 ps is outside 1 to 500 ps"

[[case]]
id = "constraint_step_just_past_least"
file = "grid"
edit = ["constraint_step_ps = 5", "constraint_step_ps = 0.99"]
key = "constraint_step_ps"
reason = "= 0.99 ps is outside 1 to 500 ps"

[[case]]
id = "driver_not_ramp"
file = "grid"
edit = ['driver = "ramp"', 'driver = "sine"']
key = "driver"
reason = "= \"sine\" is not \"ramp\", the only waveform written"

[[case]]
id = "grid_garbled"
file = "grid"
edit = ["settle_ns = 5", "settle_ns = = 5"]
key = "characterisation.toml:20: settle_ns = = 5"
reason = "could not determine value type"

[[case]]
id = "supply_zero"
file = "limits"
edit = ["vdd = 3.3", "vdd = 0"]
key = "corner tt_025C_3v30: vdd"
reason = "= 0 V is outside 1.5 to 5.5 V"

[[case]]
id = "supply_negative"
file = "limits"
edit = ["vdd = 3.3", "vdd = -3.3"]
key = "corner tt_025C_3v30: vdd"
reason = "= -3.3 V is outside 1.5 to 5.5 V"

[[case]]
id = "supply_nan"
file = "limits"
edit = ["vdd = 3.3", "vdd = nan"]
key = "corner tt_025C_3v30: vdd"
reason = "is not a finite number"

[[case]]
id = "supply_just_past_most"
file = "limits"
edit = ["vdd = 3.3", "vdd = 5.51"]
key = "corner tt_025C_3v30: vdd"
reason = "= 5.51 V is outside 1.5 to 5.5 V"

[[case]]
id = "temperature_1e6"
file = "limits"
edit = ["temp = 25", "temp = 1e6"]
key = "corner tt_025C_3v30: temp"
reason = "= 1e+06 C is outside -55 to 150 C"

[[case]]
id = "temperature_just_past_least"
file = "limits"
edit = ["temp = 25", "temp = -55.1"]
key = "corner tt_025C_3v30: temp"
reason = "= -55.1 C is outside -55 to 150 C"

[[case]]
id = "corner_misspelt_key"
file = "limits"
edit = ["temp = 25", "temp = 25\ntmep = 25"]
key = "corner tt_025C_3v30: tmep"
reason = "is not a known key"

[[case]]
id = "corner_process_no_section"
file = "limits"
edit = ['process = "tt"', 'process = "nokit"']
key = "corner tt_025C_3v30: process"
reason = "has no section nokit"

[[case]]
id = "corner_name_escapes"
file = "limits"
corner = "../../../victim"
edit = ['name = "tt_025C_3v30"', 'name = "../../../victim"']
key = "corner 1: name"
reason = "\"../../../victim\" is not a name of letters, digits and underscores starting with a letter"

[[case]]
id = "corner_name_keyword"
file = "limits"
corner = "wire"
edit = ['name = "tt_025C_3v30"', 'name = "wire"']
key = "corner 1: name"
reason = "\"wire\" is a Verilog keyword"

[[case]]
id = "corner_given_twice"
file = "limits"
corner = "ss_085C_3v00"
edit = ['name = "tt_025C_3v30"', 'name = "ss_085C_3v00"']
key = "corner 2: name"
reason = "\"ss_085C_3v00\" names a second corner"

[[case]]
id = "corner_absent"
file = "limits"
corner = "ff_n40C_3v60"
edit = ['name = "tt_025C_3v30"', 'name = "tt_025C_3v30"']
key = "corner"
reason = "no corner is named \"ff_n40C_3v60\""
