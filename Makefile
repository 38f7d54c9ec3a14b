CONFIG := signoff/titratedtaps.toml
BLOCKS := signoff/blocks.toml
SWEEPS := benches/sweeps.toml
CORNER ?= tt
SIM := signoff sim

BLOCK_BENCHES := pump_match pump_leakage pfd_release tap_sampler divider window buffers

.PHONY: test loop signoff line_char $(BLOCK_BENCHES)

test:
	python3 -m pytest -q

# MAIN JOB: the closed transistor loop at one corner
loop:
	$(SIM) $(CONFIG) loop --corner $(CORNER)

# BLOCK BENCHES, one corner each
$(BLOCK_BENCHES):
	$(SIM) $(BLOCKS) $@ --corner $(CORNER)

# LONG SWEEPS, outside CI
line_char:
	$(SIM) $(SWEEPS) line --corner $(CORNER)

signoff:
	signoff run $(CONFIG)
	signoff run $(BLOCKS)
