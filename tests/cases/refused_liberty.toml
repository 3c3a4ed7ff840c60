# Each case makes edits to tests/cases/liberty/small.lib, given as pairs of
# the text before and after. agave verilog must report the refused cell on a
# line that starts with the label and names the file, the line of the text
# `at` in the edited file, the key and the reason. It must write the models of
# the other cells, remove the older model of each cell in `removed`, and
# write nothing outside its folder. {root} stands for the test's own folder.

[[case]]
id = "cell_two_folders_up"
edit = ["cell (agave_case__inv_1)", 'cell ("../../escaped")']
at = 'cell ("../../escaped")'
label = "verilog"
key = 'cell "../../escaped"'
reason = "is not a name of letters, digits and underscores starting with a letter"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = []

[[case]]
id = "cell_absolute"
edit = ["cell (agave_case__inv_1)", 'cell ("{root}/escaped")']
at = '/escaped")'
label = "verilog"
key = 'cell "{root}/escaped"'
reason = "is not a name of letters, digits and underscores starting with a letter"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = []

[[case]]
id = "cell_with_space"
edit = ["cell (agave_case__inv_1)", 'cell ("inv 1")']
at = 'cell ("inv 1")'
label = "verilog"
key = 'cell "inv 1"'
reason = "is not a name of letters, digits and underscores starting with a letter"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = []

[[case]]
id = "cell_keyword"
edit = ["cell (agave_case__inv_1)", "cell (module)"]
at = "cell (module)"
label = "verilog"
key = 'cell "module"'
reason = "is a Verilog keyword"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = []

[[case]]
id = "pin_keyword"
edit = ["pin (A) {", "pin (wire) {"]
at = "pin (wire) {"
label = "agave_case__inv_1"
key = 'cell agave_case__inv_1: pin "wire"'
reason = "is a Verilog keyword"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]

[[case]]
id = "pin_with_space"
edit = ["pin (A) {", 'pin ("A B") {']
at = 'pin ("A B") {'
label = "agave_case__inv_1"
key = 'cell agave_case__inv_1: pin "A B"'
reason = "is not a name of letters, digits and underscores starting with a letter"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]

[[case]]
id = "pin_twice"
edit = ["pin (B) {", "pin (A) {"]
at = "pin (A) {\n            direction : input ;\n            capacitance : 0.0030"
label = "agave_case__nand2_1"
key = "cell agave_case__nand2_1: pin A"
reason = "is given again, first at line 89"
written = ["agave_case__aoi21_1", "agave_case__inv_1", "agave_case__tap_1"]
removed = ["agave_case__nand2_1"]

[[case]]
id = "pin_of_a_supply_name"
edit = ["pin (A) {", "pin (VPWR) {", 'function : "!A"', 'function : "!VPWR"', 'related_pin : "A"', 'related_pin : "VPWR"']
at = "pin (VPWR) {\n"
label = "agave_case__inv_1"
key = "cell agave_case__inv_1: pin VPWR"
reason = "has a name that the model declares"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]

[[case]]
id = "cell_twice"
edit = ["cell (agave_case__nand2_1)", "cell (agave_case__inv_1)"]
at = "cell (agave_case__inv_1) {\n        area : 5.8608"
label = "agave_case__inv_1"
key = "cell agave_case__inv_1"
reason = "is given again, first at line 42"
written = ["agave_case__aoi21_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]

[[case]]
id = "negative_delay"
edit = ['values ("0.2000, 0.2200', 'values ("-0.2000, 0.2200']
at = 'values ("-0.2000'
label = "agave_case__inv_1"
key = "cell agave_case__inv_1: cell_rise"
reason = "holds -0.2, and a delay is not negative"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]

[[case]]
id = "negative_transition"
edit = ['values ("0.1100, 0.1900', 'values ("0.1100, -0.1900']
at = 'values ("0.1100'
label = "agave_case__inv_1"
key = "cell agave_case__inv_1: rise_transition"
reason = "holds -0.19, and a transition is not negative"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]

[[case]]
id = "negative_slew_index"
edit = ["cell_rise (delay_4x4) {", "cell_rise (delay_4x4) {\n                    index_1 (\"-0.05, 0.55, 0.8, 2.0\") ;"]
at = 'index_1 ("-0.05'
label = "agave_case__inv_1"
key = "cell agave_case__inv_1: index_1"
reason = "starts at -0.05, and a transition is not negative"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]

[[case]]
id = "negative_capacitance"
edit = ["capacitance : 0.0030 ;", "capacitance : -0.0030 ;"]
at = "capacitance : -0.0030 ;"
label = "agave_case__nand2_1"
key = "cell agave_case__nand2_1: pin B: capacitance"
reason = "-0.003 is negative"
written = ["agave_case__aoi21_1", "agave_case__inv_1", "agave_case__tap_1"]
removed = ["agave_case__nand2_1"]

[[case]]
id = "negative_max_capacitance"
edit = ["            max_capacitance : 0.05 ;", "            max_capacitance : -0.05 ;"]
at = "max_capacitance : -0.05 ;"
label = "agave_case__inv_1"
key = "cell agave_case__inv_1: pin Y: max_capacitance"
reason = "-0.05 is negative"
written = ["agave_case__aoi21_1", "agave_case__nand2_1", "agave_case__tap_1"]
removed = ["agave_case__inv_1"]
