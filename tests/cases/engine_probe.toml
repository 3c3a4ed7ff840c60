# Sign-off of the engine's own cases, which make probe builds into build/probe.
# It is no part of the library's sign-off and includes none of its limits.
name = "engine_probe"
kind = "cells"
kit = "sky130"

[library]
cells = ["case__search_nand2", "case__search_aoi21", "case__split_tg", "case__split_mux2", "case__split_pair",
         "case__tg_latch", "case__driver_unbalanced", "agave__tap_1"]
layout = "build/probe/mag/{cell}.mag"
schematic = "build/probe/cdl/{cell}.cdl"
lef = ["build/probe/lef/{cell}.lef", "lef/agave_site.lef"]
tap = "agave__tap_1"
