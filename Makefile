# -----------------------------------------------------------------------------
# Makefile  Simulation, sign-off and view targets
# -----------------------------------------------------------------------------
export PDK       := ihp-sg13g2
PYTHON           ?= python3
CONFIG           := signoff/preamp.toml
CONFIGS          := $(wildcard signoff/*.toml)
CORNER           ?= typ
Q                ?= 12f
CDET             ?= 50p
BW               ?= 00

bw1 := $(shell echo $(BW) | cut -c1)
bw0 := $(shell echo $(BW) | cut -c2)

.PHONY: tran noise test signoff layout extract model datasheet clean

# ---- simulation -------------------------------------------------------------
tran:
	signoff sim $(CONFIG) tran --corner $(CORNER) --at q=$(Q) --at cdet=$(CDET) \
	    --at bw0=$(bw0) --at bw1=$(bw1)

noise:
	signoff sim $(CONFIG) noise --corner $(CORNER)

# ---- checks -----------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

signoff:
	signoff run $(CONFIG)

# ---- views not yet built ----------------------------------------------------
layout extract model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
