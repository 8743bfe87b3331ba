CORNER ?= tt
SEED ?= 7
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := $(shell python3 -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('signoff/ibazo.limits.toml', 'rb'))['corner']))")
CROSSINGS := $(shell python3 -c "import tomllib; print(' '.join(c['name'] for c in tomllib.load(open('crossings/crossings.toml', 'rb'))['corner']))")
PACKAGES := numpy scipy matplotlib pytest klayout
GDS := build/gds/core.gds

.PHONY: sim mc layout extract picture crossings temperature curves datasheet check test packages corner

# Each row keeps its own photocurrents. A sweep of every row over all three would judge
# the 1 nA latency rows at 10 pA.
sim: corner $(GDS)
	signoff sim signoff/ibazo.toml ramps steps --corner $(CORNER) --samples 0 --out build/sim/$(CORNER)
	signoff sim signoff/ibazo.toml ramps --corner $(CORNER) --at iph=1e-10 --samples 0 --out build/sim/$(CORNER)_100pA

mc: corner $(GDS)
	signoff sim signoff/ibazo.toml ramps --corner $(CORNER) --at iph=1e-10 --samples 30 --seed $(SEED) --out build/mc/$(CORNER)_seed$(SEED)
	$(PYTHON) -m ibazo.samples build/mc/$(CORNER)_seed$(SEED) ramps threshold_on threshold_off

$(GDS): layout/core.py | packages
	@mkdir -p $(dir $@)
	$(PYTHON) layout/core.py $@

layout: $(GDS)

picture: $(GDS)
	$(PYTHON) layout/picture.py $(GDS) doc/core_layout.png

extract: corner $(GDS)
	signoff extract signoff/core.toml core
	signoff sim signoff/ibazo.toml ramps --corner $(CORNER) --at iph=1e-10 --samples 0 --out build/extract/$(CORNER)

# Each block's shortest bench once at the crossings that are not corners, outside CI
crossings: $(GDS)
	@status=0; for crossing in $(CROSSINGS); do \
	    signoff sim crossings/crossings.toml ramps steps idle noise stability amp_stability startup \
	        --corner $$crossing --samples 0 --out build/crossings/$$crossing || status=1; \
	done; \
	$(PYTHON) -m ibazo.corners build/crossings $(CROSSINGS) > build/crossings/corners.md && \
	mv build/crossings/corners.md doc/corners.md && exit $$status

# The thresholds at 0 C and 70 C at tt on bench sources and on the generator, outside CI
TEMPERATURES := tt_0c tt_70c

temperature: $(GDS)
	@status=0; for corner in $(TEMPERATURES); do \
	    signoff sim crossings/temperature.toml ramps ramps_generator --corner $$corner --samples 0 \
	        --out build/temperature/$$corner || status=1; \
	done; exit $$status

# The datasheet's sweep, outside CI: build/curves/ and its record.md, which names the commit.
# A tree whose design files differ from that commit would give curves of no commit, so it is refused.
DESIGN_FILES := cells benches layout signoff

curves: $(GDS)
	@if [ -n "$$(git status --porcelain -- $(DESIGN_FILES))" ]; then \
	    echo "curves: error: $(DESIGN_FILES) differ from the commit; commit them first:" >&2; \
	    git status --short -- $(DESIGN_FILES) >&2; exit 1; fi
	$(PYTHON) -m ibazo.curves --out build/curves

# doc/datasheet.md and its plots, from the last make check and make curves
datasheet: packages
	$(PYTHON) -m ibazo.plots build/curves doc
	$(PYTHON) -m ibazo.datasheet --signoff build/signoff --curves build/curves --out doc/datasheet.md

check: packages test $(GDS)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: packages
	$(PYTHON) -m pytest -q tests

# Debian's own python3 is externally managed, so every Python step runs in this environment,
# signoff's post scripts and the model bench too.
packages:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, klayout.db" 2>/dev/null || { \
	    python3 -m venv $(VENV) && \
	    $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES); }

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; known corners: $(CORNERS)" >&2; exit 2;; esac
