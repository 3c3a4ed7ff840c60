PYTHON ?= /usr/bin/python3
JOBS ?= $(shell nproc)
AGAVE := build/bin/agave
TEMPLATE := spec/template.toml
CELLS := $(sort $(wildcard cells/*.toml))
ENGINE_SOURCES := $(wildcard engine/CMakeLists.txt engine/src/*.cpp engine/src/*/*.cpp engine/include/agave/*.hpp)

.PHONY: all engine cells views verilog models liberty characterise bench-char constraint-step platform block clock-check agreement probe drc-feol expected test ctest pytest signoff bench-engine study-aoi21 study-aoi21-sizing study-nand2 study-pn clean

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

# agave char at each corner as a process of its own. The arguments are the
# Liberty file with CORNER for the corner's name, the netlist folder and the
# cell sources.
define characterise_corners
	@status=0; pids=; \
	for corner in $(CORNERS); do \
	  $(AGAVE) char --corner $$corner --grid $(CHAR_GRID) --netlists $(2) --out $(subst CORNER,$$corner,$(1)) $(3) & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status
endef

characterise: build/extracted.stamp
	$(call characterise_corners,$(CHAR_OUT)/agave__CORNER.lib,build/extracted,$(LIB_SOURCES))

liberty: build/lib.stamp

# prints each corner's wall time and count of transient runs
bench-char: build/extracted.stamp
	@$(MAKE) --no-print-directory characterise CHAR_OUT=build/bench-char

# dfxtp_1 at both corners with the constraint searches at half their step,
# into tests/cases/constraint_step/, which tests/test_constraints.py compares
# with the committed Liberty files. It runs after the library, whose run
# folders it reuses.
CONSTRAINT_STEP := tests/cases/constraint_step

constraint-step: build/lib.stamp
	mkdir -p $(CONSTRAINT_STEP)
	{ echo '# written by make constraint-step from $(CHAR_GRID), with constraint_step_ps halved'; \
	  awk '/^constraint_step_ps = / { print "constraint_step_ps = " $$3 / 2; next } { print }' $(CHAR_GRID); \
	} > $(CONSTRAINT_STEP)/characterisation.toml
	$(MAKE) --no-print-directory characterise CHAR_GRID=$(CONSTRAINT_STEP)/characterisation.toml \
	  CHAR_OUT=$(CONSTRAINT_STEP) LIB_SOURCES=cells/dfxtp_1.toml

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

# OpenSTA times a netlist at each corner into CLOCK_FOLDER: the clock latency
# of every register clock pin and each output's rise and fall arrival with
# its arcs. The arguments are the folder, the netlist, its top, its SDC, its
# SPEF or nothing, and Liberty files besides the library's.
CLOCK_OUTPUTS := pwm pwm_n

define clock_reports
	mkdir -p $(1)
	for corner in $(CORNERS); do \
	  PWM_BLOCK_DIR=$(CURDIR)/block/pwm CLOCK_CORNER=$$corner CLOCK_REPORT=$(1)/$$corner.rpt \
	  CLOCK_OUTPUTS="$(CLOCK_OUTPUTS)" CLOCK_LIBERTY="build/lib/agave__$$corner.lib $(6)" \
	  CLOCK_NETLIST=$(2) CLOCK_TOP=$(3) CLOCK_SDC=$(4) $(if $(5),CLOCK_SPEF=$(5)) \
	  sta -no_init -exit scripts/clock_report.tcl > $(1)/$$corner.sta.log 2>&1 \
	  || { cat $(1)/$$corner.sta.log; exit 1; }; \
	done
endef

CLOCK_FOLDER := build/clock

$(CLOCK_FOLDER)/reports.stamp: build/lib.stamp $(BLOCK_RESULTS)/6_final.gds scripts/clock_report.tcl
	rm -rf $(CLOCK_FOLDER)
	$(call clock_reports,$(CLOCK_FOLDER),$(BLOCK_RESULTS)/6_final.v,agave_pwm,block/pwm/pwm.sdc,$(BLOCK_RESULTS)/6_final.spef)
	touch $@

# skew, distortion and the cells of each output path of the routed block
clock-check: $(CLOCK_FOLDER)/reports.stamp
	tclsh scripts/clock_check.tcl --limits block/pwm/limits.sdc --bench benches/dcd.sp \
	  --outputs "$(CLOCK_OUTPUTS)" --corners "$(CORNERS)" --reports $(CLOCK_FOLDER)

# OpenSTA's distortion against the distortion bench's, on the routed block
# and on a copy of its path whose drivers are the deliberately unbalanced
# case tests/cases/driver_unbalanced.toml, laid out, extracted and
# characterised here.
AGREEMENT := build/agreement
UNBALANCED := case__driver_unbalanced
comma := ,
space := $(subst ,, )
CORNER_LIST := $(subst $(space),$(comma),$(strip $(CORNERS)))

agreement: $(CLOCK_FOLDER)/reports.stamp build/extracted.stamp
	rm -rf $(AGREEMENT)
	mkdir -p $(AGREEMENT)/block $(AGREEMENT)/copy
	signoff sim signoff/agave.toml dcd --corner $(CORNER_LIST) --out $(AGREEMENT)/block/sim > $(AGREEMENT)/block/sim.out
	for corner in $(CORNERS); do cp $(AGREEMENT)/block/sim/spec/dcd/$$corner/run.log $(AGREEMENT)/block/$$corner.log; done
	$(AGAVE) cdl --template $(TEMPLATE) --out $(AGREEMENT)/cdl tests/cases/driver_unbalanced.toml
	$(AGAVE) layout --template $(TEMPLATE) --mag $(AGREEMENT)/mag --lef $(AGREEMENT)/lef tests/cases/driver_unbalanced.toml
	signoff extract tests/cases/dcd_unbalanced.toml $(UNBALANCED) --to $(AGREEMENT)/extracted --out $(AGREEMENT)/extraction
	sed -E '/^x(pwm|pwm_n)_driver /s/agave__clkbuf_4$$/$(UNBALANCED)/' benches/dcd.sp > $(AGREEMENT)/dcd_unbalanced.sp
	$(call characterise_corners,$(AGREEMENT)/$(UNBALANCED)__CORNER.lib,$(AGREEMENT)/extracted,tests/cases/driver_unbalanced.toml)
	$(call clock_reports,$(AGREEMENT)/copy,tests/cases/dcd_unbalanced.v,dcd_unbalanced,tests/cases/dcd_unbalanced.sdc,,$(AGREEMENT)/$(UNBALANCED)__$$corner.lib)
	signoff sim tests/cases/dcd_unbalanced.toml dcd_unbalanced --corner $(CORNER_LIST) --out $(AGREEMENT)/copy/sim > $(AGREEMENT)/copy/sim.out
	for corner in $(CORNERS); do cp $(AGREEMENT)/copy/sim/spec/dcd_unbalanced/$$corner/run.log $(AGREEMENT)/copy/$$corner.log; done
	status=0; \
	for path in block copy; do \
	  reports=$(AGREEMENT)/$$path; [ $$path = block ] && reports=$(CLOCK_FOLDER); \
	  echo "agreement on the $$path path"; \
	  tclsh scripts/distortion_agreement.tcl --limits block/pwm/limits.sdc --outputs "$(CLOCK_OUTPUTS)" \
	    --corners "$(CORNERS)" --reports $$reports --bench-logs $(AGREEMENT)/$$path || status=1; \
	done; \
	exit $$status

# engine cases that sign-off judges on their own, in a configuration of theirs
PROBE_CASES := $(addprefix tests/cases/,search_nand2.toml search_aoi21.toml split_tg.toml split_mux2.toml \
  split_pair.toml tg_latch.toml driver_unbalanced.toml) cells/tap_1.toml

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
	scripts/stage clock-check $(MAKE) --no-print-directory clock-check
	scripts/stage agreement $(MAKE) --no-print-directory agreement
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
