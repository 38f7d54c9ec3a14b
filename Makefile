CONFIG := signoff/titratedtaps.toml
BLOCKS := signoff/blocks.toml
CORNER ?= tt
SIM := signoff sim

.PHONY: test loop signoff $(BLOCK_BENCHES)

test:
	python3 -m pytest -q

# MAIN JOB: the transistor loop at one corner
loop:
	$(SIM) $(CONFIG) loop --corner $(CORNER)

# BLOCK BENCHES, one corner each
BLOCK_BENCHES := pump_match pump_leakage pfd_release tap_sampler divider window buffers line_char
$(BLOCK_BENCHES):
	$(SIM) $(BLOCKS) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)
	signoff run $(BLOCKS)
