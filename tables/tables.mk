# gm/ID and inverter delay tables, one ngspice run a file, so make -j8 runs at most 8 at once

TABLE_FOLDER := build/tables
TABLE_DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
TABLE_CORNERS := tt ss_hot ff_cold ss_cold
TABLE_SCRIPTS := tables/spice.py tables/lookup.py

GMID_TABLES := $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),$(TABLE_FOLDER)/gmid_$(device)_$(corner).csv))
INVERTER_TABLES := $(foreach corner,$(TABLE_CORNERS),$(TABLE_FOLDER)/inverter_$(corner).csv)

.PHONY: tables summary

tables: $(GMID_TABLES) $(INVERTER_TABLES)

summary: tables/summary.csv

# device names hold underscores, so every table gets its own rule
define gmid_rule
$(TABLE_FOLDER)/gmid_$(1)_$(2).csv: tables/gmid.py $(TABLE_SCRIPTS)
	python3 tables/gmid.py $(1) $(2) $$@
endef
$(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),$(eval $(call gmid_rule,$(device),$(corner)))))

$(TABLE_FOLDER)/inverter_%.csv: tables/inverter.py $(TABLE_SCRIPTS)
	python3 tables/inverter.py $* $@

tables/summary.csv: tables/summary.py tables/gmid.py $(TABLE_SCRIPTS) $(GMID_TABLES)
	python3 tables/summary.py --tables $(TABLE_FOLDER) --output $@
