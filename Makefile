PYTHON := python3
TABLES_BUILD := build/tables
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN ?= build/signoff/sarp
RUN_NAME ?= R11

.PHONY: check test signoff benches layout layout-plot tables clean-tables rules crossings fault-model model-sweeps \
	datasheet-rows plots

# Tests, our own layout rules, the sign-off of every configuration, then the
# planted CB fault against the sign-off's model fit
check: test rules signoff fault-model

test:
	$(PYTHON) -m pytest -q tests

# Each run must end in SIGNOFF PASS or SIGNOFF OPEN; anything else stops make
signoff: benches layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Our own LU.b and wide-line spacing checks on the drawn pair
rules: layout
	$(PYTHON) layout/rules.py build/gds/sarp_pair.gds --cell sarp_pair

# The one-unit CB fault must move the model's fitted gate drive and its SFDR,
# against the fit as built in the sign-off run RUN
fault-model: benches
	$(PYTHON) tests/fault_cb_model.py --run $(RUN) --build build/fault_model

# SFDR of the model against input frequency and amplitude at each corner,
# from the model bench's fits in RUN, outside CI
model-sweeps:
	$(PYTHON) tools/model_sweeps.py --run $(RUN) --name $(RUN_NAME)

# The shortest bench of each block at the crossings of the specification's
# ranges, once, outside CI
crossings: benches layout
	signoff run crossings/sarp_crossings.toml

# Decks that a script writes
benches: benches/cdac.sp

benches/cdac.sp: benches/make_cdac.py
	$(PYTHON) benches/make_cdac.py

# The drawn pair from its script and the kit's PCells, with the junctions of
# its wells on CB's top, and its picture in doc/plots
layout:
	$(PYTHON) layout/sarp_pair.py --output build/gds/sarp_pair.gds --wells spice/sarp_pair_wells.spice

layout-plot: layout
	$(PYTHON) layout/plot_pair.py --gds build/gds/sarp_pair.gds --output doc/plots/sarp_pair.png

# The datasheet's table of rows and its plots from a sign-off run folder; name
# the run with RUN_NAME whenever RUN is given
datasheet-rows:
	$(PYTHON) tools/datasheet_table.py $(RUN) $(RUN_NAME) --output doc/datasheet_rows.rst

plots:
	$(PYTHON) tools/plot_spectrum.py $(RUN) --name $(RUN_NAME) --output doc/plots/sfdr_spectrum.png
	$(PYTHON) tools/plot_pedestal.py $(RUN) --name $(RUN_NAME) --output doc/plots/pedestal_seeds.png
	$(PYTHON) tools/plot_phases.py $(RUN) --name $(RUN_NAME) --output doc/plots/phases.png
	$(PYTHON) tools/plot_switch.py $(RUN) --name $(RUN_NAME) --output doc/plots/switch_vs_input.png

# Sizing tables and their plots from the kit models
tables:
	@start=$$(date +%s); \
	$(PYTHON) tables/sweep_mos.py --build $(TABLES_BUILD) && \
	$(PYTHON) tables/sweep_logic.py --build $(TABLES_BUILD) && \
	$(PYTHON) tables/plot_tables.py; \
	status=$$?; \
	echo "make tables: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean-tables:
	rm -rf $(TABLES_BUILD)
