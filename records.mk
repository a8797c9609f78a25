# ---------------------------------------------------------------------------
# records.mk -- long records of the model and transistors, outside CI
# ---------------------------------------------------------------------------
# Included by the Makefile.  Each record-% target writes doc/records/; none
# is part of `make test`.  At most three ngspice processes run at once.

RECORD_INPUTS := $(NETLISTS) benches/codes.sp build/model/llacap.osdi build/layout/core.gds \
                 benches/model.py benches/model/blocks.sp circuits/llacap.spice
RECORD_MODEL  := build/records/model/spec/model
RECORD_TOOLS  := benches/records/common.py

.PHONY: record-settling record-codesteps record-ceq record-offset200 records

records: record-settling record-codesteps record-ceq record-offset200

# ---- Model bench at tt, slow and fast ---------------------------------------
# header.spice and llacap.model of each corner.  signoff sim exits 1 when the
# row model_agrees is missed as well as when a run fails, so each corner's
# figures and card are checked instead of its exit status.
build/records/model.done: $(RECORD_INPUTS)
	@mkdir -p build/records
	@$(SIGNOFF) sim $(CONFIG) model -j 3 --corner tt,slow,fast --samples 0 \
	  --out build/records/model > build/records/model.log 2>&1; \
	for corner in tt slow fast; do \
	  grep -q "^model $$corner: model_ceq0_pf=" build/records/model.log && \
	  test -s $(RECORD_MODEL)/$$corner/llacap.model && test -s $(RECORD_MODEL)/$$corner/header.spice || \
	  { cat build/records/model.log; echo "model bench: no figures or card at $$corner"; exit 1; }; \
	done; \
	! grep -q '^SIGNOFF \(ERROR\|FAIL\)' build/records/model.log || { cat build/records/model.log; exit 1; }
	@touch $@

# ---- Records on the model -------------------------------------------------------
record-settling: build/records/model.done benches/records/settling.py $(RECORD_TOOLS)
	$(PYTHON) benches/records/settling.py doc/records/settling.rst doc/records/settling.png

record-codesteps: build/records/model.done benches/records/codesteps.py $(RECORD_TOOLS)
	$(PYTHON) benches/records/codesteps.py doc/records/codesteps.rst doc/records/codesteps.png

record-ceq: build/records/model.done benches/records/ceq.py $(RECORD_TOOLS)
	$(PYTHON) benches/records/ceq.py doc/records/ceq.rst doc/records/ceq.png

# ---- Offset on transistors, 200 samples at tt ------------------------------------
# The extracted core at code 7, one ngspice process a sample, three at once.
# A missed offset_sigma row exits 1 with every sample's figure printed, so
# the script judges the run from its folder and log.
record-offset200: netlists decks model build/layout/core.gds benches/records/offset200.py $(RECORD_TOOLS)
	@mkdir -p build/records
	-$(SIGNOFF) sim $(CONFIG) offset -j 3 --corner tt --samples 200 > build/records/offset200.log 2>&1
	$(PYTHON) benches/records/offset200.py build/records/offset200.log \
	  build/signoff/llacap.sim.offset doc/records/offset200.rst
