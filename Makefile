# mobsca build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= gain
CORNER ?= tt

.PHONY: all setup demo sim tables layout layout-core layout-bias layout-clkgen floorplan crossings ripple-paths mode-window supply-step-sweep supply-step-paths plots records datasheet pytest signoff test clean

all: tables layout

include tables/tables.mk

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the drawn cells, from the gdstk scripts (Magic draws the kit devices once into build/layout)
layout: layout-core layout-bias layout-clkgen

layout-core:
	$(PYTHON) layout/core.py build/gds/core.gds

layout-bias:
	$(PYTHON) layout/bias.py build/gds/bias.gds

layout-clkgen:
	$(PYTHON) layout/clkgen.py build/gds/clkgen.gds

# the floor plan of the three drawn cells and the top-level wires' lengths, by hand
floorplan: layout
	$(PYTHON) layout/floorplan.py

# the amplifier's transient at tt, with its printed figures
demo: setup layout
	signoff sim signoff/mobsca.toml gain --corner tt

# one bench at one corner, for example make sim BENCH=noise CORNER=ss_hot
sim: layout
	signoff sim signoff/mobsca.toml $(BENCH) --corner $(CORNER)

# the crossings outside the sign-off corners, by hand; figures go to build/crossings.log
CROSSING_CORNERS := ss_passives_low ff_passives_high ff_cold_low_supply
crossings: layout
	@rm -f build/crossings.log
	@for bench in gain linearity loop_hold loop_autozero; do \
	  (for corner in $(CROSSING_CORNERS); do \
	    signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner | grep "^$$bench " >> build/crossings.log; \
	  done) & \
	done; \
	(for corner in $(CROSSING_CORNERS); do \
	  signoff sim signoff/crossings/crossings.toml noise --corner $$corner --at temp=125 | grep "^noise " >> build/crossings.log; \
	done) & \
	wait
	@cat build/crossings.log

# the supply-ripple paths of doc/ripple.rst, by hand on the schematic, at every corner
RIPPLE_CORNERS := tt,ss_hot,ff_cold,ss_cold,ff_hot
ripple-paths:
	signoff sim signoff/paths/paths.toml supply_paths --corner $(RIPPLE_CORNERS) -j 5 --out build/ripple_paths

# the window before the rise of clk in which a change of gain5 spoils that cycle's sample, by
# hand on the extracted core at every corner; the deck is written by benches/mode/window.py. Each
# corner's deck holds 16 copies of the amplifier and takes about 6.5 GB, so three run at once.
mode-window: layout
	$(PYTHON) benches/mode/window.py
	signoff sim signoff/mode/mode.toml mode_window --corner $(RIPPLE_CORNERS) -j 3 --out build/mode_window

# supply steps at the sampling edges, the full sweep of offsets, by hand on the extracted cells at
# every corner; the decks are written by benches/step/sweep.py. Each holds 17 copies of the
# amplifier and takes about 6.5 GB, so three run at once. benches/step/report.py reads their logs
# and writes doc/supply_step_table.rst and doc/supply_step.png.
STEP_DECKS := sweep_1 sweep_2 sweep_3 sweep_4 sweep_5
supply-step-sweep: layout
	$(PYTHON) benches/step/sweep.py
	@for deck in $(STEP_DECKS); do \
	  signoff sim signoff/step/step.toml $$deck --corner $(RIPPLE_CORNERS) -j 3 --out build/supply_step/$$deck || exit 1; \
	done
	$(PYTHON) benches/step/report.py

# the supply step's paths, each supply group and each group of vdda's wiring capacitors stepped
# alone at the corner's worst offset across p1e, by hand on the extracted cells (7 GB a corner)
supply-step-paths: layout
	signoff sim signoff/step/step.toml paths --corner $(RIPPLE_CORNERS) -j 2 --out build/supply_step_paths

# the datasheet's plots, by hand: extracted-core runs drawn into doc/*.png by doc/plots.py
# Each signoff sim empties its bench's folder, so a bench's corners go in one call.
PLOTS_CONFIG := signoff/plots/plots.toml
plots: setup layout
	@signoff sim $(PLOTS_CONFIG) loop_hold --corner ss_hot,ff_cold -j 1 & hold=$$!; \
	signoff sim $(PLOTS_CONFIG) loop_autozero --corner ss_hot,ff_cold -j 1 & autozero=$$!; \
	signoff sim $(PLOTS_CONFIG) model --corner ff_cold --at temp=125 -j 1 & model=$$!; \
	signoff sim $(PLOTS_CONFIG) cycle --corner ss_hot -j 1 && \
	signoff sim $(PLOTS_CONFIG) noise_density --corner ff_cold --at temp=125 -j 1; status=$$?; \
	wait $$hold || status=1; \
	wait $$autozero || status=1; \
	wait $$model || status=1; \
	exit $$status
	$(PYTHON) doc/plots.py

# the model's long records: SNR and SNDR against input frequency and a slow ramp, with the
# model's parameters from its bench at every corner; writes doc/records_table.rst and two PNGs
RECORD_CORNERS := tt ss_hot ff_cold ss_cold ff_hot
records: setup layout
	signoff sim signoff/mobsca.toml model --out build/records -j 5
	$(PYTHON) model/records.py $(foreach corner,$(RECORD_CORNERS),$(corner)=build/records/spec/model/$(corner)/params.json)

# the datasheet's generated tables, beside the extracted run that make signoff leaves in
# build/signoff/mobsca: the same rows on the schematic, and the model at 125 C. The schematic run
# ends in SIGNOFF FAIL, because x_coupling needs the extracted core, so only its figures are used.
datasheet: setup layout
	@test -f build/signoff/mobsca/spec/values.csv || { echo "datasheet: run make signoff first"; exit 1; }
	-signoff run signoff/mobsca.toml --only spec -D core_layout= -D bias_layout= -D clkgen_layout= --out build/datasheet/schematic
	signoff sim signoff/mobsca.toml model --corner tt,ss_hot,ff_cold,ff_hot --at temp=125 --out build/datasheet/model_125
	$(PYTHON) doc/datasheet_tables.py

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a SIGNOFF FAIL stops the run
# Seven at a time, because five copies of the ripple benches beside the supply-step bench on every
# core took more than the machine's 23 GB and ngspice was killed.
signoff: layout
	$(MAKE) -j8 tables
	@for config in signoff/mobsca.toml $(filter-out signoff/mobsca.toml signoff/mobsca.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j 7 || exit 1; \
	done

test: setup pytest signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
