# Each case makes one edit to tests/cases/probe_stack.toml. Both agave cdl and
# agave layout must refuse the result with a message that names the file, the
# key and the reason, and must write no file.

[[case]]
id = "name_two_folders_up"
edit = ['name = "case__probe_stack"', 'name = "../../escaped"']
key = "name"
reason = "is not a name of letters, digits and underscores"

[[case]]
id = "name_absolute"
edit = ['name = "case__probe_stack"', 'name = "/tmp/agave_escaped"']
key = "name"
reason = "is not a name of letters, digits and underscores"

[[case]]
id = "pin_name_with_space"
edit = ['name = "B"', 'name = "A B"']
key = "pin 2: name"
reason = "is not a name"

[[case]]
id = "pin_name_with_semicolon"
edit = ['name = "Y"', 'name = "Y;"']
key = "pin 3: name"
reason = "is not a name"

[[case]]
id = "device_name_with_space"
edit = ['name = "MNA"', 'name = "MN 0"']
key = "device MN 0: name"
reason = "is not a name"

[[case]]
id = "sites_wraps"
edit = ["sites = 5", "sites = 4294967299"]
key = "sites"
reason = "= 4294967299 is outside 1 to 56"

[[case]]
id = "sites_past_the_tap_pitch"
edit = ["sites = 5", "sites = 57"]
key = "sites"
reason = "= 57 is outside 1 to 56, the most that fit between taps 27.840 um apart"

[[case]]
id = "sites_huge_real"
edit = ["sites = 5", "sites = 1e8"]
key = "sites"
reason = "is not a whole number"

[[case]]
id = "met1_tracks_past_the_free_tracks"
edit = ["sites = 5", "sites = 5\nmet1_tracks = 10"]
key = "met1_tracks"
reason = "= 10 is outside 0 to 9"

[[case]]
id = "met1_tracks_negative"
edit = ["sites = 5", "sites = 5\nmet1_tracks = -1"]
key = "met1_tracks"
reason = "= -1 is outside 0 to 9"

[[case]]
id = "clocks_unknown_net"
edit = ["probes = [\"n1\"]", "probes = [\"n1\"]\nclocks = [\"CLK\"]"]
key = "clocks"
reason = "names CLK, which is not a pin or an inner net"

[[case]]
id = "track_wraps"
edit = ["track = 3", "track = 4294967297"]
key = "pin 2: track"
reason = "= 4294967297 is outside 0 to 4"

[[case]]
id = "nf_wraps"
edit = ["nf = 1", "nf = 4294967297"]
key = "device MNA: nf"
reason = "= 4294967297 is outside 1 to 16"

[[case]]
id = "width_nan"
edit = ["w = 0.60", "w = nan"]
key = "device MNA: w"
reason = "is not a finite number"

[[case]]
id = "length_nan"
edit = ["l = 0.50", "l = nan"]
key = "device MNA: l"
reason = "is not a finite number"

[[case]]
id = "input_joins_no_device"
edit = ['''[[pin]]
name = "Y"''', '''[[pin]]
name = "C"
direction = "input"
track = 0

[[pin]]
name = "Y"''']
key = "pin 3: name"
reason = "C joins no device"

[[case]]
id = "no_output"
edit = ['''direction = "output"
track = 2
function = "!(A&B)"''', '''direction = "input"
track = 2''']
key = "pin"
reason = "has no output; a logic cell needs one"

[[case]]
id = "nmos_drain_on_substrate"
edit = ['d = "n1"', 'd = "VNB"']
key = "device MNA: d"
reason = "is VNB, which only the bodies may join"

[[case]]
id = "garbled_function"
edit = ['function = "!(A&B)"', 'function = "(((B"']
key = "pin 3: function"
reason = "has no ) for the ( at column 3"

[[case]]
id = "garbled_number"
edit = ["w = 0.60", "w = 0.6.0"]
key = "bad.toml:33: w = 0.6.0"
reason = "parsing"

[[case]]
id = "pin_name_verilog_keyword"
edit = ['name = "B"', 'name = "wire"']
key = "pin 2: name"
reason = "\"wire\" is a Verilog keyword"

[[case]]
id = "name_systemverilog_keyword"
edit = ['name = "case__probe_stack"', 'name = "logic"']
key = "name"
reason = "\"logic\" is a Verilog keyword"
