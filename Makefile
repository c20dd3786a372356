PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEM ?= xschem
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = leith_rail_bias leith_rail_amp leith_rail_pass leith_rail_boost leith_rail_ref
NETLIST_DIR = build/netlist
VENV = build/venv
PYTHON = $(VENV)/bin/python
CONFIG = signoff/leith_rail.toml
CORE_CONFIG = signoff/leith_rail_core.toml
TC_CONFIG = signoff/leith_rail_tc.toml

# cells of the tc configuration; spice/resistor_bodies.toml holds the res_xhigh_po bodies of each
# one's extraction (dummies included), and a cell whose extraction holds fewer fails tc_netlists
TC_CELLS = leith_rail_top leith_rail_core leith_rail_ref leith_rail_bias leith_rail_amp leith_rail_pass leith_rail_boost

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR = build/layout
# leaves first: the core reads their cells
LAYOUT_CELLS ?= leith_rail_bias leith_rail_amp leith_rail_pass leith_rail_boost leith_rail_ref leith_rail_core leith_rail_top

.PHONY: netlist clean venv test signoff check table size layout picture plots model_temperature model_mismatch tc_netlists slopes

# xschem exits 1 without a netlist when HOME has no .xschem, as in CI
netlist:
	mkdir -p $$HOME/.xschem $(NETLIST_DIR)
	@set -e; for cell in $(CELLS); do \
	  rm -f $(NETLIST_DIR)/$$cell.spice; \
	  echo "xschem: $$cell"; \
	  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(NETLIST_DIR) -N $$cell.spice xschem/$$cell.sch; \
	  if [ ! -s $(NETLIST_DIR)/$$cell.spice ]; then echo "$$cell: no netlist written" >&2; exit 1; fi; \
	  if ! grep -q "^\.subckt $$cell " $(NETLIST_DIR)/$$cell.spice; then echo "$$cell: no .subckt line" >&2; exit 1; fi; \
	done
	cat $(foreach cell,$(CELLS),$(NETLIST_DIR)/$(cell).spice) spice/leith_rail_core.spice > $(NETLIST_DIR)/leith_rail_core.spice
	cat $(NETLIST_DIR)/leith_rail_core.spice spice/leith_rail_top.spice > $(NETLIST_DIR)/leith_rail_top.spice

# Magic draws each cell headless from its script; the GDS and .mag files stay under build/
layout:
	mkdir -p $(LAYOUT_DIR)
	@set -e; for cell in $(LAYOUT_CELLS); do \
	  echo "magic: $$cell"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > $(LAYOUT_DIR)/$$cell.log 2>&1 \
	    || { tail -20 $(LAYOUT_DIR)/$$cell.log >&2; exit 1; }; \
	  [ -s $(LAYOUT_DIR)/$$cell.mag ] || { echo "$$cell: no layout written" >&2; exit 1; }; \
	done

# the layout picture in doc/, from the drawn core
picture: layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gds.tcl < /dev/null > $(LAYOUT_DIR)/gds.log 2>&1
	klayout -zz -r layout/picture.py

clean:
	rm -rf $(NETLIST_DIR)

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest

test: netlist $(PYTHON)
	$(PYTHON) -m pytest -q tests

# the extracted cells for the tc configuration, each res_xhigh_po at its corner's temperature,
# since ngspice drops the combined card's coefficient; corners come from the limits file
tc_netlists: netlist layout
	rm -rf build/tc
	signoff extract $(CORE_CONFIG) $(TC_CELLS)
	python3 spice/tc_netlists.py $(TC_CONFIG) build/extracted

# the drawn core's DRC, LVS and own row, then every row at every corner on its extraction, and
# again with the resistors at temperature; the pending list is printed first. The two model
# configurations share no files and leave cores idle on their own, so they run side by side;
# each one's output is printed whole, and make fails if either run fails.
signoff: netlist layout tc_netlists $(PYTHON)
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	signoff run $(CORE_CONFIG)
	@mkdir -p build/logs; status=0; \
	signoff run $(CONFIG) > build/logs/signoff_main.log 2>&1 & main=$$!; \
	signoff run $(TC_CONFIG) > build/logs/signoff_tc.log 2>&1 & tc=$$!; \
	wait $$main || status=1; wait $$tc || status=1; \
	echo "signoff run $(CONFIG)"; cat build/logs/signoff_main.log; \
	echo "signoff run $(TC_CONFIG)"; cat build/logs/signoff_tc.log; \
	exit $$status

# CI's test command
check: test signoff

# benches at every corner, then both results tables; the tables are printed even when a sign-off
# run fails, and make then fails with it
table: netlist layout tc_netlists $(PYTHON)
	@status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(TC_CONFIG) || status=1; \
	cat build/signoff/leith_rail/spec/table.md || status=1; \
	echo; \
	cat build/signoff/leith_rail_tc/spec/table.md || status=1; \
	exit $$status

# one counted sizing run from the chosen sizes, written under build/size; a finished record is
# copied into runs/ by hand
size: $(PYTHON)
	$(PYTHON) -m sizing --population 32 --generations 14 --batch 8 --workers 6 --seed 1 --start runs/size/chosen.json

# the model's long records, outside CI: each writes its record into runs/model_records/
model_temperature: netlist layout $(PYTHON)
	$(PYTHON) -m model.records temperature

model_mismatch: netlist layout $(PYTHON)
	$(PYTHON) -m model.records mismatch

# the stand-alone top's start from supply ramps of 0.1 to 100 ms to 1.4, 1.6 and 1.8 V at each
# corner and at tt 0 C, outside CI (about 20 minutes on four cores); its record is
# runs/reference/slopes.txt
slopes: tc_netlists $(PYTHON)
	$(PYTHON) benches/supply_slopes.py --workers 4 > runs/reference/slopes.txt

# the datasheet's curves on the extracted core (doc/curves/*.png and curves.txt); the noise
# density is plotted from a model bench run at tt
plots: netlist layout $(PYTHON)
	$(VENV)/bin/pip install --quiet matplotlib
	signoff sim $(CONFIG) model --corner tt --out build/plots_model
	$(PYTHON) doc/curves/plot.py --noise build/plots_model/spec/model/tt/noise_density.txt
