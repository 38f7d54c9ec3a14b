CONFIG := signoff/titratedtaps.toml
BLOCKS := signoff/blocks.toml
SWEEPS := benches/sweeps.toml
CROSSINGS := benches/crossings.toml
CORNER ?= tt
PYTHON ?= python3
SIM := signoff sim

BLOCK_BENCHES := pump_match pump_leakage pfd_release tap_sampler divider window buffers

# Bench or corner names of a sign-off configuration
TOML_NAMES := import sys, tomllib; print(*(entry["name"] for entry in tomllib.load(open(sys.argv[1], "rb"))[sys.argv[2]]))

.PHONY: packages test loop loop_2ghz ripple line mismatch model search agree logic flow noise signoff crossings line_check plots $(BLOCK_BENCHES)

# PYTHON PACKAGES
# Every target installs what the project imports first, so a fresh virtual environment
# needs nothing typed before make.
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: packages
	$(PYTHON) -m pytest -q

# MAIN JOB: the closed transistor loop at one corner
loop: packages
	$(SIM) $(CONFIG) loop --corner $(CORNER)

# LOOP AT 2.0 GHZ, outside CI
# Every corner runs even after a failure, and make fails at the end.
loop_2ghz: packages
	@status=0; \
	for corner in tt ss ff; do \
	  echo "== loop_2ghz at $$corner"; \
	  $(SIM) $(CONFIG) loop_2ghz --corner $$corner --out build/loop_2ghz/$$corner || status=1; \
	done; \
	exit $$status

# SUPPLY RIPPLE, one corner
ripple: packages
	$(SIM) $(CONFIG) ripple --corner $(CORNER)

# LINE BENCH, one corner at wire x1 and x2
line: packages
	$(SIM) $(CONFIG) line --corner $(CORNER)

# LINE MISMATCH, 20 fixed seeds at tt
mismatch: packages
	$(SIM) $(CONFIG) mismatch --corner tt

# MODEL BENCHES, one corner each: bandwidth and peaking, lock from reset, agreement
model search agree: packages
	$(SIM) $(CONFIG) $@ --corner $(CORNER)

# RANDOM JITTER ESTIMATE, at ss alone, where its row is judged
noise: packages
	$(SIM) $(CONFIG) noise --corner ss

# LOGIC BENCH, at tt alone
logic: packages
	$(SIM) $(CONFIG) logic --corner tt

# LOGIC THROUGH THE STOCK FLOW, no simulation corner
flow: packages
	$(SIM) $(CONFIG) flow --corner tt

# BLOCK BENCHES, one corner each
$(BLOCK_BENCHES): packages
	$(SIM) $(BLOCKS) $@ --corner $(CORNER)

# CROSSINGS, outside CI
# Every bench runs at every corner even after a failure, and make fails at the end.
crossings: packages
	@benches="$$($(PYTHON) -c '$(TOML_NAMES)' $(CROSSINGS) bench)" && \
	corners="$$($(PYTHON) -c '$(TOML_NAMES)' $(CROSSINGS) corner)" && \
	test -n "$$benches" && test -n "$$corners" || { echo "no bench or corner in $(CROSSINGS)" >&2; exit 1; }; \
	status=0; \
	for bench in $$benches; do for corner in $$corners; do \
	  echo "== $$bench at $$corner"; \
	  $(SIM) $(CROSSINGS) $$bench --corner $$corner || status=1; \
	done; done; \
	exit $$status

# LONG SWEEPS, outside CI
line_check: packages
	$(SIM) $(SWEEPS) line_check --corner $(CORNER)

# PLOTS from the last make signoff
plots: packages
	$(PYTHON) doc/plots.py build/signoff/titratedtaps

signoff: packages
	signoff run $(CONFIG)
	signoff run $(BLOCKS)
