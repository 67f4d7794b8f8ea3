PYTHON ?= .venv/bin/python
KIT = $(PDK_ROOT)/ihp-sg13g2
MAGIC = magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF ?= signoff

.PHONY: all gds netlists views lef xschem extract pexcheck ratios proof gmid gmcell-char shaper-long shaper-parts shaper-cost update-views rules test check clean

all: gds netlists views extract

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

gds: .venv/installed
	rm -rf build/gds
	$(PYTHON) -m samsha.build gds --out build/gds

netlists: .venv/installed
	$(PYTHON) -m samsha.netlist --out cells
	$(PYTHON) -m samsha.netlist --sizing gmcell --out cells
	$(PYTHON) -m samsha.netlist --sizing shaper_cell --out cells
	$(PYTHON) -m samsha.benches

views: lef xschem

# magic writes no origin line, so the generator is named in a lef comment
lef: gds
	rm -rf build/lef && mkdir -p build/lef
	for gds in build/gds/*.gds; do \
	  cell=$$(basename $$gds .gds); \
	  $(MAGIC) scripts/lef.tcl $$gds $$cell build/lef > build/lef/$$cell.log 2>&1 || exit 1; \
	  { echo "# $$cell: written by scripts/lef.tcl (Magic) from the layout of samsha.build"; cat build/lef/$$cell.lef; } > build/lef/$$cell.tmp; \
	  mv build/lef/$$cell.tmp build/lef/$$cell.lef; \
	done

xschem: netlists
	$(PYTHON) -m samsha.views --out build/xschem
	$(PYTHON) -m samsha.views --sizing gmcell --out build/xschem
	$(PYTHON) -m samsha.views --sizing shaper_cell --out build/xschem

extract: gds
	rm -rf build/pex && mkdir -p build/pex
	for gds in build/gds/*.gds; do \
	  cell=$$(basename $$gds .gds); \
	  mkdir -p build/pex/$$cell; \
	  $(MAGIC) scripts/extract.tcl $$gds $$cell build/pex/$$cell > build/pex/$$cell/magic.log 2>&1 || exit 1; \
	  test -s build/pex/$$cell/$$cell.spice || { echo "extract: no netlist for $$cell"; exit 1; }; \
	done

# the own extraction against the sign-off's, pair by pair, on what make extract left
pexcheck:
	$(SIGNOFF) extract signoff/primitives.toml
	$(PYTHON) -m samsha.pexcheck signoff/primitives.toml

# exact charge model over the capacitor ratios and the bandwidth code; writes sizing/shaper.toml, doc/ratios
# and the proof page's comparison of the conventional filter
ratios: .venv/installed
	$(PYTHON) -m samsha.ratios --out build/ratios --doc doc/ratios --proof-doc doc/proof --sizing sizing/shaper.toml

# ideal-switch benches against the paper's equations and the exact charge model at the ratios; writes doc/proof
proof: .venv/installed
	$(PYTHON) -m samsha.proof --out build/proof --doc doc/proof --sizing sizing/shaper.toml

# gm/Id of the gm-cell's unit fingers at the sign-off corners, for its hand sizing
gmid: .venv/installed
	$(PYTHON) -m samsha.gmid --build build/gmid --out doc/datasheets/gmid.csv

# the gm-cell's characterisation that CI leaves out: long real-load record, settling, supply-ramp start,
# noise and the two-start comparison
gmcell-char: netlists
	$(SIGNOFF) run signoff/gmcell_char.toml

# the shaper's schematic characterisation that CI leaves out: the long reference run at tt (with a ten times
# smaller step and without the output load as well), the window residuals at ss, the open code bits and the
# history nodes at ss and ff, and the cost of 3 us at every corner, one run at a time
shaper-long: netlists
	$(SIGNOFF) sim signoff/shaper_char.toml long long_fine long_bare -j 3 --corner tt --schematic --out build/signoff/shaper_long

shaper-parts: netlists
	$(SIGNOFF) sim signoff/shaper_char.toml settle openbit history_low history_mid history_high -j 3 --corner ss,ff --schematic --out build/signoff/shaper_parts

shaper-cost: netlists
	$(SIGNOFF) sim signoff/shaper_char.toml cost -j 1 --corner tt,ss,ff --schematic --out build/signoff/shaper_cost

update-views: views
	cp build/lef/*.lef lef/
	cp build/xschem/*.sym xschem/

rules: gds
	$(PYTHON) -m samsha.rules guard build/gds/*.gds
	$(PYTHON) -m samsha.rules array build/gds/caparray_*.gds

test: .venv/installed
	$(PYTHON) -m pytest -q -rx

check: all rules test
	status=0; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	$(MAKE) --no-print-directory pexcheck || status=1; \
	$(SIGNOFF) run signoff/gmcell.toml || status=1; \
	$(SIGNOFF) run signoff/shaper.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
