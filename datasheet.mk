# ---------------------------------------------------------------------------
# datasheet.mk -- the datasheet's table of rows and its curves
# ---------------------------------------------------------------------------
# Included by the Makefile.  Neither target is part of `make test`.

DATASHEET_GOAL   := $(.DEFAULT_GOAL)
DATASHEET_COMMIT  = $(shell git describe --always --dirty --abbrev=7 2>/dev/null)
DATASHEET_VALUES := build/signoff/llacap/spec/values.csv
DATASHEET_RUN    ?= last signoff run of signoff/llacap.toml in build/signoff/llacap (make test) \
                    at commit $(DATASHEET_COMMIT), corners tt, slow and fast with the rows' \
                    mismatch samples, extracted core with bias and buffer as schematics
CURVE_BENCHES    := codes phase lpf filter
CURVE_RUNS       := build/curves/spec
CURVE_RUN        ?= signoff sim signoff/llacap.toml $(CURVE_BENCHES) --corner tt --samples 0 \
                    (make curves) at commit $(DATASHEET_COMMIT), extracted core with bias and \
                    buffer as schematics

.PHONY: datasheet-rows curves

# ---- Table of rows from the last sign-off run --------------------------------
datasheet-rows:
	@test -n "$(DATASHEET_COMMIT)" || { echo "datasheet-rows: not a git checkout, no commit to name"; exit 1; }
	@$(PYTHON) -m llacap_measure datasheet $(CONFIG) $(DATASHEET_VALUES) \
	  --run "$(strip $(DATASHEET_RUN))" > doc/datasheet_rows.rst.new || \
	  { rm -f doc/datasheet_rows.rst.new; exit 1; }
	@mv doc/datasheet_rows.rst.new doc/datasheet_rows.rst
	@echo "doc/datasheet_rows.rst written"

# ---- Curves from transistor runs at tt -----------------------------------------
# signoff sim exits 1 for a missed row (phase_code7 and ka_low are pending), so
# only a run that printed no figures for a bench stops the curves.
curves: netlists decks model build/layout/core.gds doc/curves.py
	@test -n "$(DATASHEET_COMMIT)" || { echo "curves: not a git checkout, no commit to name"; exit 1; }
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) $(CURVE_BENCHES) -j 3 --corner tt --samples 0 \
	  --out build/curves > build/curves.log 2>&1 || \
	  { ! grep -q '^SIGNOFF \(ERROR\|FAIL\)' build/curves.log; } || { cat build/curves.log; exit 1; }
	@for bench in $(CURVE_BENCHES); do \
	  grep -q "^$$bench tt: " build/curves.log || { echo "curves: $$bench printed no figures"; cat build/curves.log; exit 1; }; \
	done
	$(PYTHON) doc/curves.py $(CURVE_RUNS) doc --run "$(strip $(CURVE_RUN))"

.DEFAULT_GOAL := $(DATASHEET_GOAL)
