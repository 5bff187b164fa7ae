# mobsca build, benches and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= gain
CORNER ?= tt

.PHONY: all setup demo sim tables pytest signoff test clean

all: tables

include tables/tables.mk

# Python packages the scripts and tests import
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the amplifier's transient at tt, with its printed figures
demo: setup
	signoff sim signoff/mobsca.toml gain --corner tt

# one bench at one corner, for example make sim BENCH=noise CORNER=ss_hot
sim:
	signoff sim signoff/mobsca.toml $(BENCH) --corner $(CORNER)

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole; a SIGNOFF FAIL stops the run
signoff:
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
