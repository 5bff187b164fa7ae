# mobsca build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= gain
CORNER ?= tt

.PHONY: all setup demo sim tables layout crossings pytest signoff test clean

all: tables layout

include tables/tables.mk

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the drawn core, from the gdstk scripts (Magic draws the kit devices once into build/layout)
layout:
	$(PYTHON) layout/core.py build/gds/core.gds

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

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a SIGNOFF FAIL stops the run
signoff: layout
	$(MAKE) -j8 tables
	@for config in signoff/mobsca.toml $(filter-out signoff/mobsca.toml signoff/mobsca.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: setup pytest signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
