# ==============================================================================
# Makefile  build, simulation and test targets of eupslew
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DRAWN   := eupslew_ota eupslew_bias eupslew_fb
MACRO   := eupslew_csa
BLOCKS  := $(DRAWN) eupslew_clkgen
CROSSINGS := ss_cold,ss_cold_hv,ff_hot_lv_cmin,ff_hot_lv_cmax,ss_cold_cmax_rlow,ss_hot_cmax_rlow,ff_cold_cmin_rhigh,ff_hot_cmin_rhigh,ss_mid,ff_mid
CROSSING_BENCHES := boost fb bias quiescent clkgen step model
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
OPENVAF ?= openvaf
JOBS    ?= $(shell nproc)
comma   := ,
space   := $(empty) $(empty)
GRID    := $(subst $(space),$(comma),$(foreach supply,1v08 1v14 1v20 1v26 1v32,$(foreach temp,m20 10 27 50 85,tt_$(supply)_$(temp)c))),$(CORNERS)

.PHONY: all model gds plots datasheet logic flow typical corners boost crossings unit signoff test mismatch-step clean

all: test

# ------------------------------------------------------------------------------
# OTA model
# ------------------------------------------------------------------------------

LIBERTY     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
LOGIC_VIEWS := $(foreach process,tt ss ff,build/model/eupslew_clkgen_logic_$(process).spice)

model: build/model/eupslew_ota.osdi $(LOGIC_VIEWS)

build/model/eupslew_ota.osdi: model/eupslew_ota.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# clock generator as XSPICE logic, the three processes from one run
$(LOGIC_VIEWS) &: cells/eupslew_clkgen.spice eupslew/logic_view.py \
                  $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib \
                  $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib \
                  $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m eupslew.logic_view build/model

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# routed clock generator and the hash of its sources
CLKGEN_GDS     := build/gds/eupslew_clkgen.gds
CLKGEN_SOURCES := $(sort $(shell find rtl flow/clkgen -type f)) flow/clkgen_flow.py
CLKGEN_HASH    := $(shell sha256sum $(CLKGEN_SOURCES) | sha256sum | cut -c1-64)

# Every drawn cell from its script, which reads the sizes from cells/CELL.spice,
# then the macro around them, its abstract and the wire loads that its
# extraction gives the benches. Always redrawn, because a planted fault may
# patch the SPICE file alone. The kit's PCell library writes and deletes a
# fixed file in the temporary folder when it loads, so each KLayout run gets a
# folder of its own: two fault copies drawing at once otherwise lose the
# library.
gds: $(CLKGEN_GDS)
	mkdir -p build/gds build/lef
	for cell in $(DRAWN) $(MACRO); do \
	  scratch=$$(mktemp -d) || exit 1; \
	  TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    $(KLAYOUT) -zz -r layout/$$cell.py -rd gds=build/gds/$$cell.gds; \
	  status=$$?; rm -rf $$scratch; test $$status -eq 0 || exit 1; \
	done
	$(PYTHON) layout/lef.py build/gds/$(MACRO).gds build/lef/$(MACRO).lef
	$(SIGNOFF) extract signoff/eupslew.toml $(BLOCKS)
	$(SIGNOFF) extract signoff/$(MACRO).toml $(MACRO)
	$(PYTHON) -m eupslew.wires cells/$(MACRO).spice build/extracted build/wires/eupslew_wires.spice

# The routed clock generator is remade when the hash of its sources differs
# from the one kept beside its GDS, not by file times, which a copied tree
# need not keep. The hash is taken before the flow runs and written after the
# copy, so a failed or outdated run is redone. The flow must work in
# build/flow, even under signoff.
ifneq ($(CLKGEN_HASH),$(shell cat $(CLKGEN_GDS).sha256 2>/dev/null))
$(CLKGEN_GDS): clkgen-sources-changed
endif

.PHONY: clkgen-sources-changed
clkgen-sources-changed:

$(CLKGEN_GDS):
	mkdir -p build/gds
	rm -f $@.sha256
	env -u SIGNOFF_DIR $(PYTHON) flow/clkgen_flow.py
	cp build/flow/results/ihp-sg13g2/clkgen/base/6_final.gds $@
	echo $(CLKGEN_HASH) > $@.sha256

# pictures of the drawn cells for the documents
plots: gds
	for cell in $(DRAWN) $(MACRO); do \
	  $(PYTHON) layout/plot.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# datasheet plots and the table of characteristics, from the last run of
# make signoff (RUN names that run in the generated files)
RUN ?= the last run of make signoff
datasheet: plots
	$(PYTHON) -m eupslew.datasheet build/signoff/eupslew/spec doc "$(RUN)"

# ------------------------------------------------------------------------------
# Simulation while designing
# ------------------------------------------------------------------------------

# whole amplifier at typical, figures printed
typical:
	$(SIGNOFF) sim signoff/eupslew.toml step --corner tt --out build/typical

# clock generator's logic bench, figures printed
logic:
	$(SIGNOFF) sim signoff/eupslew.toml clkgen_tb --out build/logic

# xschem testbench of the amplifier netlisted into build/xschem. xschem keeps
# its state under HOME and crashes without one, so it gets a folder there.
.PHONY: xschem
xschem:
	mkdir -p build/xschem/home && HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x --rcfile=xschem/xschemrc -o build/xschem -N eupslew_csa_tb.spice xschem/eupslew_csa_tb.sch

# clock generator through ORFS into build/flow, with its timing figures
flow:
	$(PYTHON) flow/clkgen_flow.py

# step bench at the five corners
corners:
	$(SIGNOFF) sim signoff/eupslew.toml step --corner $(CORNERS) -j $(JOBS) --out build/corners

# output current and mirror gain of the OTA block
boost:
	$(SIGNOFF) sim signoff/eupslew.toml boost --corner $(CORNERS) -j $(JOBS) --out build/boost

# step bench with 20 fixed mismatch seeds at the fast-hot and slow corners,
# its table kept in doc/results
mismatch-step:
	mkdir -p doc/results
	$(SIGNOFF) sim flow/mismatch_step.toml step -j $(JOBS) --out build/mismatch-step \
	  | tee build/mismatch-step.log
	{ echo "Generated by make mismatch-step from build/mismatch-step/spec/table.md."; \
	  echo; cat build/mismatch-step/spec/table.md; } > doc/results/mismatch_step.md

# step bench into the SAR ADC's track-and-hold at the five corners, kept out
# of CI, its table kept in doc/results
.PHONY: application
application:
	mkdir -p doc/results
	$(SIGNOFF) sim flow/application.toml application --corner $(CORNERS) -j 2 \
	  --out build/application | tee build/application.log
	{ echo "Generated by make application from build/application/spec/table.md."; \
	  echo; cat build/application/spec/table.md; } > doc/results/application.md

# supply rejection of the integrate phase at the five corners, kept out of CI,
# its table kept in doc/results and its curves drawn into doc/psrr.png. The
# log is written before it is shown, so that a corner that fails stops the
# target and leaves the recorded table and plot as they were.
.PHONY: psrr
psrr:
	mkdir -p doc/results
	$(SIGNOFF) sim flow/psrr.toml psrr --corner $(CORNERS) -j 1 \
	  --out build/psrr > build/psrr.log 2>&1; status=$$?; cat build/psrr.log; exit $$status
	{ echo "Generated by make psrr from build/psrr/spec/table.md."; \
	  echo; cat build/psrr/spec/table.md; } > doc/results/psrr.md
	$(PYTHON) -m eupslew.psrr build/psrr/spec doc/psrr.png "the last run of make psrr"

# each block's shortest bench, the step bench and the model bench at the
# crossings of the ranges, once, with the table kept in doc/results (failures too)
crossings: gds model
	rm -rf build/crossings
	mkdir -p doc/results build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim flow/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  echo "$$bench $$?" >> build/crossings/status; \
	done
	$(PYTHON) flow/crossings_table.py build/crossings "$(CROSSING_BENCHES)" "$(CROSSINGS)" \
	  > doc/results/crossings.md

# model bench at 25 points of supply and temperature at typical and at the
# five corners, kept out of CI, with the record of each fit in doc/results
# (failures too). The target fails where a point misses the model's check.
.PHONY: model-grid
model-grid: gds model
	rm -rf build/model-grid
	mkdir -p doc/results build/model-grid
	$(SIGNOFF) sim flow/model_grid.toml model --corner $(GRID) --samples 0 -j $(JOBS) \
	  --out build/model-grid > build/model-grid.log 2>&1; echo $$? > build/model-grid/status
	$(PYTHON) flow/model_grid_table.py build/model-grid $(GRID) "$(RUN)" \
	  > doc/results/model_grid.md

# long records on the fast view, kept out of CI, each with its table in
# doc/results and its plot: the 256-charge ramp at the five corners, the
# 1024-cycle spectrum and the speed against the transistors at tt. The wall
# time of each run is recorded beside its status.
.PHONY: linearity spectrum speed
linearity: LONG_CORNERS := $(CORNERS)
linearity: LONG_JOBS := 5
linearity: LONG_PLOT := doc/linearity.png
spectrum speed: LONG_CORNERS := tt
spectrum speed: LONG_JOBS := 1
spectrum: LONG_PLOT := doc/spectrum.png
linearity spectrum speed: gds model
	rm -rf build/$@
	mkdir -p doc/results build/$@
	start=$$(date +%s); \
	$(SIGNOFF) sim flow/long_records.toml $@ --corner $(LONG_CORNERS) --samples 0 \
	  -j $(LONG_JOBS) --out build/$@ > build/$@.log 2>&1; \
	echo $$? > build/$@/status; echo $$(( $$(date +%s) - start )) > build/$@/seconds
	$(PYTHON) flow/long_records_table.py $@ build/$@ $(LONG_CORNERS) "$(RUN)" \
	  $$(cat build/$@/seconds) $(LONG_PLOT) > doc/results/$@.md
	exit $$(cat build/$@/status)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: gds model
	$(PYTHON) -m pytest -q tests

signoff: gds model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
