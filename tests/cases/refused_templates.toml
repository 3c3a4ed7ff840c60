# Each case makes one edit to spec/template.toml. agave template, agave cdl
# and agave layout must refuse the result with a message that names the file,
# the key and the reason, and must write no file.

[[case]]
id = "met1_pitch_zero"
edit = ["met1_pitch = 0.37", "met1_pitch = 0"]
key = "tracks.met1_pitch"
reason = "must be positive"

[[case]]
id = "mcon_pitch_zero"
edit = ["mcon_pitch = 0.48", "mcon_pitch = 0"]
key = "rails.mcon_pitch"
reason = "differs from row.site_width"

[[case]]
id = "overhang_nan"
edit = ["overhang = 0.19", "overhang = nan"]
key = "well.overhang"
reason = "is not a finite number"

[[case]]
id = "hvi_bottom_above_top"
edit = ["hvi_bottom = -0.40", "hvi_bottom = 4.50"]
key = "markers.hvi_bottom"
reason = "is not below markers.hvi_top"

[[case]]
id = "misspelt_key"
edit = ["height = 4.07", "heigth = 4.07"]
key = "row.heigth"
reason = "is not a known key"

[[case]]
id = "unknown_rule"
edit = ['"poly.13" = 0.50', '"poly.13" = 0.50' , '"poly.99" = 0.50']
key = 'rules."poly.99"'
reason = "is not a rule that the engine reads"

[[case]]
id = "missing_rule"
edit = ['"li.3" = 0.17', '']
key = 'rules."li.3"'
reason = "is missing"

[[case]]
id = "li1_pitch_off_site"
edit = ["li1_pitch = 0.48", "li1_pitch = 0.50"]
key = "tracks.li1_pitch"
reason = "differs from row.site_width"

[[case]]
id = "li1_offset_off_half_site"
edit = ["li1_offset = 0.24", "li1_offset = 0.25"]
key = "tracks.li1_offset"
reason = "is not half of row.site_width"

[[case]]
id = "row_height_off_met1_pitch"
edit = ["height = 4.07", "height = 4.08"]
key = "row.height"
reason = "is not a whole number of tracks.met1_pitch"

[[case]]
id = "met1_offset_off_half_pitch"
edit = ["met1_offset = 0.185", "met1_offset = 0.19"]
key = "tracks.met1_offset"
reason = "is not half of tracks.met1_pitch"

[[case]]
id = "tap_sites_zero"
edit = ["sites = 2", "sites = 0"]
key = "tap.sites"
reason = "= 0 is outside 1 to 8"

[[case]]
id = "well_line_under_nwell_8"
edit = ["line = 1.59", "line = 0.995"]
key = "well.line"
reason = "closer than nwell.8"

[[case]]
id = "met2_pitch_missing"
edit = ["met2_pitch = 0.46\n", ""]
key = "tracks.met2_pitch"
reason = "is missing"

[[case]]
id = "met4_offset_past_pitch"
edit = ["met4_offset = 0.46", "met4_offset = 0.92"]
key = "tracks.met4_offset"
reason = "lies outside one tracks.met4_pitch"

[[case]]
id = "tap_distance_missing"
edit = ["distance = 14.00\n", ""]
key = "tap.distance"
reason = "is missing"

[[case]]
id = "tap_row_pitch_missing"
edit = ["row_pitch = 27.84\n", ""]
key = "tap.row_pitch"
reason = "is missing"

[[case]]
id = "tap_row_pitch_one_site_over"
edit = ["row_pitch = 27.84", "row_pitch = 28.32"]
key = "tap.row_pitch"
reason = "is not the 27.840 um of whole sites in twice tap.distance"

[[case]]
id = "tap_row_pitch_one_site_under"
edit = ["row_pitch = 27.84", "row_pitch = 27.36"]
key = "tap.row_pitch"
reason = "is not the 27.840 um of whole sites in twice tap.distance"
