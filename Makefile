VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := ids_inv_1 ids_tap_1 ids_c2_1 ids_c2s_1 ids_xor2_1 ids_fac_1 ids_cd2_1
RULES := rules/idle_spacer_rules.toml
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := build/lef/ids_hv_site.lef $(CELLS:%=build/lef/%.lef)
LIBS := build/lib/idle_spacer_tt_3p30V_25C.lib build/lib/idle_spacer_ss_3p00V_125C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)

.DELETE_ON_ERROR:

.PHONY: all netlists gds lef extracted lib verilog views datasheets block density hardening test signoff clean

all: $(PYTHON) netlists gds lef lib verilog block

# PYTHON PACKAGES
$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)
gds: $(GDS)
lef: $(LEFS)
extracted: build/extracted/cells.stamp
lib: $(LIBS)
verilog: $(VERILOG)

# SCHEMATICS
# xschem stops without a netlist when HOME has no .xschem. Runs started
# together share temporary folder names, so each gets a TMPDIR of its own.
# Exit 10 (open or undriven nets) still writes a netlist, which is deleted.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(HOME)/.xschem $(@D)
	tmp=$$(mktemp -d) && \
	TMPDIR=$$tmp xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	  --netlist_path $(@D) --netlist_filename $(@F) $< </dev/null; \
	status=$$?; rm -rf $$tmp; test $$status -eq 0 && test -s $@ && ! grep -q 'IS MISSING' $@

# LAYOUT
build/gds/%.gds: layout/%.py layout/template.py layout/generate.py $(RULES) | $(PYTHON)
	$(PYTHON) layout/generate.py $* $@

# ABSTRACTS
build/lef/ids_hv_site.lef: layout/write_site.py $(RULES) | $(PYTHON)
	$(PYTHON) layout/write_site.py $@

build/lef/%.lef: build/gds/%.gds verilog/%.v layout/write_lef.py | $(PYTHON)
	$(PYTHON) layout/write_lef.py $< verilog/$*.v $@

# EXTRACTION AND CHARACTERISATION
# The characteriser works on the very netlists that signoff simulates.
build/extracted/cells.stamp: $(GDS) $(NETLISTS) $(LEFS)
	signoff extract signoff/idle_spacer.toml $(CELLS)
	@touch $@

$(LIBS) &: build/extracted/cells.stamp $(LEFS) $(wildcard char/*.py) | $(PYTHON)
	$(PYTHON) char/characterise.py --out build/lib --runs build/char

build/verilog/%.v: verilog/%.v build/lib/idle_spacer_tt_3p30V_25C.lib char/verilog_delays.py char/liberty.py | $(PYTHON)
	$(PYTHON) char/verilog_delays.py $< build/lib/idle_spacer_tt_3p30V_25C.lib $@

# COMMITTED VIEWS
# Committed views are refreshed only on request, so signoff's rebuilt check
# compares them with a fresh build. Datasheets are written from the committed
# Liberty.
views: lef lib verilog
	cp $(LEFS) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	$(MAKE) datasheets

datasheets: | $(PYTHON)
	$(PYTHON) char/datasheet.py --out doc/datasheets

# BLOCK
# OpenROAD runs the project's own Tcl on one thread. The results of an
# earlier run are removed first, and the flow and the merge write each result
# under a temporary name, so a failed step leaves none behind.
BLOCK_FLOW := block/flow.tcl block/groups.tcl block/placement.tcl
BLOCK_ROUTED := build/block/adder4.odb build/block/adder4.def build/block/adder4_routed.v build/block/adder4.lef \
  build/block/adder4_summary.txt

block: build/block/adder4.gds doc/reports/adder4.png build/extracted/adder4.spice

$(BLOCK_ROUTED) &: block/adder4.v block/adder4_groups.txt $(BLOCK_FLOW) $(RULES) $(wildcard lef/*.lef) lib/idle_spacer_tt_3p30V_25C.lib
	@mkdir -p build/block
	rm -f $(BLOCK_ROUTED) build/block/adder4.gds build/block/adder4_drc.rpt build/block/adder4_wire_length.csv
	BLOCK_NETLIST=block/adder4.v BLOCK_GROUPS=block/adder4_groups.txt BLOCK_OUT=build/block \
	  openroad -no_init -no_splash -threads 1 -exit block/flow.tcl > build/block/flow.log 2>&1 \
	  || { grep -E '^(Error|\[ERROR)' build/block/flow.log; \
	       echo "make block: the flow stopped in step '$$(sed -n 's/^== \(.*\) (.*/\1/p' build/block/flow.log | tail -1)', see build/block/flow.log"; exit 1; }
	@cat build/block/adder4_summary.txt

# The block's LVS reference, from the same netlist as the flow.
build/netlist/adder4.spice: block/adder4.v block/write_spice.py $(NETLISTS) | $(PYTHON)
	$(PYTHON) block/write_spice.py $< $@

# The benches simulate the block as signoff extracts it.
build/extracted/adder4.spice: build/block/adder4.gds build/block/adder4.lef build/netlist/adder4.spice
	signoff extract signoff/idle_spacer.toml adder4

build/block/adder4.gds: build/block/adder4.def block/write_gds.py $(GDS) | $(PYTHON)
	$(PYTHON) block/write_gds.py $< $@

doc/reports/adder4.png: build/block/adder4.gds block/picture.py | $(PYTHON)
	$(PYTHON) block/picture.py $< $@ --scratch build/block/adder4.png.part

# DENSITY
# The kit's runner exits 1 on a marker and on a crash alike, so its status is
# kept in a file and the report script judges it against the database. The
# deck's log is appended to, so every run starts from an empty folder.
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
DENSITY_RUN := build/density/adder4_adder4_density.lyrdb build/density/adder4_adder4_density.log \
  build/density/run_drc.log build/density/run_drc.status

$(DENSITY_RUN) &: build/block/adder4.gds $(KIT_DRC)/run_drc.py $(KIT_DRC)/rule_decks/density.drc | $(PYTHON)
	rm -rf build/density && mkdir -p build/density
	$(PYTHON) $(KIT_DRC)/run_drc.py --path=build/block/adder4.gds --topcell=adder4 --density_only \
	  --density_thr=1 --run_dir=build/density > build/density/run_drc.log 2>&1; \
	  echo $$? > build/density/run_drc.status

density: $(DENSITY_RUN)
	$(PYTHON) rules/density_report.py --deck $(KIT_DRC)/rule_decks/density.drc \
	  --database build/density/adder4_adder4_density.lyrdb --log build/density/adder4_adder4_density.log \
	  --runner-log build/density/run_drc.log --runner-status $$(cat build/density/run_drc.status) \
	  --summary doc/reports/density.md

# HARDENING RULES
# The GDS files are not prerequisites here: a missing one must fail the run,
# and a damaged copy must be checked as it is. The routed block is judged with
# its group list.
hardening:
	$(PYTHON) rules/hardening.py $(GDS) --block build/block/adder4.gds --groups block/adder4_groups.txt

# DENSITY TEST CASES
DENSITY_CASES := $(addprefix build/density_cases/,fail.lyrdb fail.log pass.lyrdb pass.log runner.log \
  garbled.lyrdb missing_rule.lyrdb no_rules.lyrdb)

$(DENSITY_CASES) &: tests/cases/density/make_cases.py $(KIT_DRC)/run_drc.py $(KIT_DRC)/rule_decks/density.drc | $(PYTHON)
	rm -rf build/density_cases && mkdir -p build/density_cases
	$(PYTHON) tests/cases/density/make_cases.py --out build/density_cases

# The density test reads the deck's run on the block, which is built here
# without its verdict, so a failing density rule stops only make density.
test: all $(DENSITY_RUN) $(DENSITY_CASES)
	$(PYTHON) -m pytest -q tests
	$(MAKE) hardening

signoff: all
	signoff run signoff/idle_spacer.toml

clean:
	rm -rf build
