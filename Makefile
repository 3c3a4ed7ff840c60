PYTHON ?= /usr/bin/python3
JOBS ?= $(shell nproc)
AGAVE := build/bin/agave
TEMPLATE := spec/template.toml
CELLS := $(sort $(wildcard cells/*.toml))
ENGINE_SOURCES := $(wildcard engine/CMakeLists.txt engine/src/*.cpp engine/src/*/*.cpp engine/include/agave/*.hpp)

.PHONY: all engine cells views verilog models liberty characterise bench-char platform block probe drc-feol expected test ctest pytest signoff bench-engine study-aoi21 study-aoi21-sizing study-nand2 study-pn clean

STAMP := build/cells.stamp
STUDIES ?= build/studies
PN_SWEEP_REPORT ?= doc/pn_sweep

all: cells liberty verilog block

engine: $(AGAVE)

$(AGAVE): $(ENGINE_SOURCES)
	cmake -S engine -B build/engine -DCMAKE_BUILD_TYPE=Release
	cmake --build build/engine -j $(JOBS) --target agave
	touch $@

cells: $(STAMP)

# All three commands run even when one fails, so that every view in build/
# is either new or absent, and the stamp is written only when all pass.
$(STAMP): $(AGAVE) $(TEMPLATE) $(CELLS)
	@rm -f $@
	status=0; \
	$(AGAVE) template --template $(TEMPLATE) --lef build/lef/agave_site.lef --tracks build/tracks.info \
	  --make-tracks build/make_tracks.tcl --tapcell build/tapcell.tcl --pdn build/pdn.tcl || status=1; \
	$(AGAVE) cdl --template $(TEMPLATE) --out build/cdl $(CELLS) || status=1; \
	$(AGAVE) layout --template $(TEMPLATE) --mag build/mag --lef build/lef $(CELLS) || status=1; \
	if [ $$status -ne 0 ]; then exit 1; fi
	touch $@

# copies the built views over the committed ones, which signoff's rebuilt compares
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	cp build/tracks.info spec/tracks.info
	cp build/make_tracks.tcl platform/make_tracks.tcl
	cp build/tapcell.tcl platform/tapcell.tcl
	cp build/pdn.tcl platform/pdn.tcl

# Verilog models from the typical Liberty just built, into build/verilog,
# which sign-off's rebuilt compares with verilog/
verilog: $(AGAVE) build/lib.stamp
	$(AGAVE) verilog --lib build/lib/agave__tt_025C_3v30.lib --out build/verilog

# copies the built Liberty files and Verilog models over the committed ones
models: verilog
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Liberty of the characterised cells at both corners, into build/lib, which
# sign-off's rebuilt compares with lib/. Extraction writes the netlists that
# sign-off simulates, and the corners run as two processes.
CORNERS := tt_025C_3v30 ss_085C_3v00
CHAR_CELLS := inv_1 inv_2 nand2_1 aoi21_1 clkbuf_4 buf_2 tiehilo_1 dfxtp_1
LIB_SOURCES := $(addprefix cells/,$(addsuffix .toml,$(CHAR_CELLS) tap_1 fill_1 fill_2 fill_4 fill_8))
CHAR_GRID := spec/characterisation.toml
CHAR_OUT ?= build/lib

build/extracted.stamp: $(STAMP)
	signoff extract signoff/agave.toml $(addprefix agave__,$(CHAR_CELLS))
	touch $@

build/lib.stamp: $(AGAVE) build/extracted.stamp $(CHAR_GRID) signoff/agave.limits.toml
	@rm -f $@
	$(MAKE) --no-print-directory characterise CHAR_OUT=build/lib
	touch $@

characterise: build/extracted.stamp
	@status=0; pids=; \
	for corner in $(CORNERS); do \
	  $(AGAVE) char --corner $$corner --grid $(CHAR_GRID) --out $(CHAR_OUT)/agave__$$corner.lib $(LIB_SOURCES) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

liberty: build/lib.stamp

# prints each corner's wall time and count of transient runs
bench-char: build/extracted.stamp
	@$(MAKE) --no-print-directory characterise CHAR_OUT=build/bench-char

# The block's platform, assembled from platform/, the kit's technology LEF,
# RC rules and layer properties, and the built views. Magic writes each
# cell's GDS from its .mag, as sign-off judges it.
PLATFORM_DIR := build/platform/agave
PLATFORM_SOURCES := $(addprefix platform/,config.mk make_tracks.tcl tapcell.tcl pdn.tcl fastroute.tcl agave.lyt write_gds.tcl)
KIT := $(PDK_ROOT)/sky130A

platform: build/platform.stamp

build/platform.stamp: $(STAMP) build/lib.stamp $(PLATFORM_SOURCES)
	@rm -f $@
	rm -rf $(PLATFORM_DIR)
	mkdir -p $(PLATFORM_DIR)/lef $(PLATFORM_DIR)/lib $(PLATFORM_DIR)/gds
	cp $(filter-out platform/write_gds.tcl,$(PLATFORM_SOURCES)) $(PLATFORM_DIR)/
	cp $(KIT)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef $(PLATFORM_DIR)/lef/agave.tlef
	cp $(KIT)/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre $(PLATFORM_DIR)/rcx_patterns.rules
	cp $(KIT)/libs.tech/klayout/tech/sky130A.lyp $(PLATFORM_DIR)/agave.lyp
	cp $(FLOW_HOME)/platforms/sky130hd/setRC.tcl $(PLATFORM_DIR)/setRC.tcl
	{ grep -E '^(VERSION|BUSBITCHARS|DIVIDERCHAR) ' build/lef/agave_site.lef; \
	  for lef in build/lef/agave_site.lef $(sort $(wildcard build/lef/agave__*.lef)); do \
	    sed -e '/^#/d' -e '/^VERSION /d' -e '/^BUSBITCHARS /d' -e '/^DIVIDERCHAR /d' -e '/^END LIBRARY/d' $$lef; \
	  done; echo 'END LIBRARY'; } > $(PLATFORM_DIR)/lef/agave_cells.lef
	cp build/lib/*.lib $(PLATFORM_DIR)/lib/
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/sky130A.magicrc \
	  platform/write_gds.tcl build/mag $(PLATFORM_DIR)/gds > build/platform_gds.log 2>&1
	test $$(ls $(PLATFORM_DIR)/gds | wc -l) -eq $$(ls build/mag/*.mag | wc -l)
	touch $@

# The PWM block through OpenROAD-flow-scripts, in its own work folder.
BLOCK_WORK := build/block/pwm
BLOCK_RESULTS := $(BLOCK_WORK)/results/agave/pwm/base
BLOCK_SOURCES := $(filter-out %_tb.v,$(wildcard block/pwm/*))

block: $(BLOCK_RESULTS)/6_final.gds

$(BLOCK_RESULTS)/6_final.gds: build/platform.stamp $(BLOCK_SOURCES)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	$(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/pwm/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS)

# engine cases that sign-off judges on their own, in a configuration of theirs
PROBE_CASES := $(addprefix tests/cases/,search_nand2.toml search_aoi21.toml split_tg.toml split_mux2.toml \
  split_pair.toml tg_latch.toml) cells/tap_1.toml

probe: $(AGAVE)
	rm -rf build/probe
	$(AGAVE) cdl --template $(TEMPLATE) --out build/probe/cdl $(PROBE_CASES)
	$(AGAVE) layout --template $(TEMPLATE) --time --mag build/probe/mag --lef build/probe/lef $(PROBE_CASES)
	signoff run tests/cases/engine_probe.toml --only drc,lvs

# The kit's full KLayout deck with its FEOL section on, over every cell's GDS
# and the routed block, because sign-off's decks do not check hvdifftap.18
# and .24. The deck is copied into build/ with the one switch changed.
FEOL_LAYOUTS := $(patsubst cells/%.toml,$(PLATFORM_DIR)/gds/agave__%.gds,$(CELLS)) $(BLOCK_RESULTS)/6_final.gds

drc-feol: build/platform.stamp $(BLOCK_RESULTS)/6_final.gds
	rm -rf build/drc_feol
	$(PYTHON) scripts/drc_feol.py --out build/drc_feol $(FEOL_LAYOUTS)

expected: $(AGAVE)
	$(AGAVE) layout --template $(TEMPLATE) --mag tests/cases/expected --lef tests/cases/expected \
	  tests/cases/probe_buf.toml tests/cases/search_nand2.toml tests/cases/search_aoi21.toml
	$(AGAVE) cdl --template $(TEMPLATE) --out tests/cases/expected tests/cases/probe_stack.toml tests/cases/inv_fingers.toml

test: all
	scripts/stage ctest $(MAKE) --no-print-directory ctest
	scripts/stage pytest $(MAKE) --no-print-directory pytest
	scripts/stage probe $(MAKE) --no-print-directory probe
	scripts/stage drc-feol $(MAKE) --no-print-directory drc-feol
	scripts/stage signoff $(MAKE) --no-print-directory signoff

ctest: $(STAMP)
	cmake --build build/engine -j $(JOBS) --target engine_tests
	ctest --test-dir build/engine --output-on-failure -j $(JOBS)

pytest: $(STAMP)
	$(PYTHON) -m pytest -q -rxX tests

signoff: $(STAMP)
	signoff run signoff/agave.toml

# lays out every cell once, printing each cell's time, rip-ups and met1 tracks
bench-engine: $(AGAVE)
	@start=$$(date +%s%N); \
	status=0; \
	$(AGAVE) layout --time --template $(TEMPLATE) --mag build/bench/mag --lef build/bench/lef $(CELLS) || status=1; \
	echo "total: $$(( ($$(date +%s%N) - start) / 1000000 )) ms for $(words $(CELLS)) cells"; \
	exit $$status

clean:
	rm -rf build

# Each study deck is run behind a wrapper that reads the kit's models, because
# ngspice's .lib does not expand $(PDK_ROOT).
build/studies/%.out: studies/%.sp
	mkdir -p build/studies
	printf '* %s\n.lib "%s/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.include %s\n' \
	  "$*" "$(PDK_ROOT)" "$(CURDIR)/$<" > build/studies/$*.sp
	cd build/studies && OMP_NUM_THREADS=1 ngspice -b $*.sp > $*.partial 2>&1
	mv build/studies/$*.partial $@

study-aoi21: build/studies/aoi21_side_states.out
	grep '^state' $<

study-nand2: build/studies/nand2_stack.out
	grep '^variant' $<

study-aoi21-sizing: build/studies/aoi21_sizing.out
	grep '^variant' $<

# P/N sweep of doc/pn_sweep.rst. ngspice is held to one thread, and the
# report and its plot are written only when the whole run parses.
study-pn: $(AGAVE)
	@test -n "$(PDK_ROOT)" || { echo "study-pn: PDK_ROOT is not set"; exit 1; }
	mkdir -p $(STUDIES)
	printf '* P/N sweep\n.lib "%s/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.include %s\n' \
	  "$(PDK_ROOT)" "$(CURDIR)/benches/pn_sweep.sp" > $(STUDIES)/pn_sweep.sp
	@start=$$(date +%s%N); \
	cd $(STUDIES) && OMP_NUM_THREADS=1 ngspice -b pn_sweep.sp > pn_sweep.out 2>&1; \
	status=$$?; \
	echo "study-pn: ngspice ran $$(( ($$(date +%s%N) - start) / 1000000 )) ms, exit $$status"; \
	exit $$status
	$(AGAVE) sweep --out $(PN_SWEEP_REPORT) $(STUDIES)/pn_sweep.out
