# ---------------------------------------------------------------------------
# Makefile -- netlists, benches, tests and sign-off for llacap
# ---------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/llacap.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := ccii mirror_in mirror_out squarer bias opamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES  := ceq phase codes node thd lpf filter offset noise opamp ccii squarer bias ceqmm
PACKAGES := numpy scipy pytest

.PHONY: all deps netlists decks test pytest signoff results clean

# ---- Main job: every bench at tt ----------------------------------------------
all: deps netlists decks
	@rm -rf build/typical && mkdir -p build/typical
	@$(MAKE) --no-print-directory -j8 $(BENCHES:%=build/typical/%.txt)
	@echo; echo "Figures at tt, schematic, no mismatch:"; cat $(BENCHES:%=build/typical/%.txt)

# signoff sim exits 1 for a missed row as well as for a run that failed.  A
# missed row still prints the bench's figures and a 'row ..., missed' line, so
# only a run without them stops the job.
build/typical/%.txt: netlists decks
	@$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 > $@.log 2>&1 || \
	  { grep -q '^$* tt: ' $@.log && grep -q '^row .*, missed' $@.log && \
	    ! grep -q '^SIGNOFF \(ERROR\|FAIL\)' $@.log; } || { cat $@.log; exit 1; }
	@grep -v '^Not a sign-off' $@.log > $@

# ---- Set-up ------------------------------------------------------------------
deps:
	@$(PYTHON) -c "import $(shell echo $(PACKAGES) | tr ' ' ',')" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet -r requirements.txt

netlists: $(NETLISTS)

# Leaf cells: xschem schematic to SPICE subcircuit.  An empty HOME makes
# xschem exit 1 without a netlist, so its folder is made first.
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

decks: benches/codes.sp

benches/codes.sp: benches/codes.py
	$(PYTHON) $<

# ---- Tests and sign-off ---------------------------------------------------------
test: deps netlists decks pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists decks
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	$(MAKE) --no-print-directory results; \
	exit $$status

# Worst corner of every row of the last sign-off run
results:
	@echo; echo "Worst corner of each row (build/signoff/llacap/spec/values.csv):"
	@$(PYTHON) -m llacap_measure table $(CONFIG) build/signoff/llacap/spec/values.csv

clean:
	rm -rf build
