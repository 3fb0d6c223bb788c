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

.PHONY: tran noise margins test signoff layout extract model datasheet clean

# ---- simulation -------------------------------------------------------------
# The channel is simulated from its drawn layout, so each run builds it first.
tran: extract
	signoff sim $(CONFIG) tran --corner $(CORNER) --at q=$(Q) --at cdet=$(CDET) \
	    --at bw0=$(bw0) --at bw1=$(bw1)

noise: extract
	signoff sim $(CONFIG) noise --corner $(CORNER)

# device probes exist on the schematic only
margins:
	signoff sim $(CONFIG) openloop --corner $(CORNER) --at probe=1 --schematic

# ---- checks -----------------------------------------------------------------
# The channel's configuration runs beside the unit tests and the other
# configurations in turn, each lane on every core. The second lane runs at a
# lower priority, so the channel's rows finish first and its planted faults,
# which rebuild the layout one at a time, leave their idle cores to it. The
# logs are printed once both lanes end.
LONG  := signoff/preamp.toml
LANE  := $(filter-out %.limits.toml $(LONG),$(CONFIGS))

test: extract
	@mkdir -p build/logs; rm -f build/logs/*; \
	( signoff run $(LONG) -j 8 > build/logs/$(notdir $(LONG)).log 2>&1; \
	  echo $$? > build/logs/$(notdir $(LONG)).rc ) & \
	nice -n 10 $(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1; echo $$? > build/logs/pytest.rc; \
	for config in $(LANE); do \
	    nice -n 10 signoff run $$config -j 8 > build/logs/$$(basename $$config).log 2>&1; \
	    echo $$? > build/logs/$$(basename $$config).rc; \
	done; wait; \
	status=0; for name in pytest $(notdir $(LANE) $(LONG)); do \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

signoff: extract
	signoff run $(CONFIG)

# ---- layout -----------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -f build/layout/preamp_core.gds build/layout/preamp_bw.gds build/layout/preamp_bias.gds \
	    build/layout/preamp.gds
	$(MAGIC) layout/preamp_core.tcl </dev/null
	test -s build/layout/preamp_core.gds
	$(MAGIC) layout/preamp_bw.tcl </dev/null
	test -s build/layout/preamp_bw.gds
	$(MAGIC) layout/preamp_bias.tcl </dev/null
	test -s build/layout/preamp_bias.gds
	$(MAGIC) layout/preamp.tcl </dev/null
	test -s build/layout/preamp.gds

# Magic's netlist is taken with the reduced one switched off. Identical
# fingers then become one instance with m and floating resistor bodies join
# their neighbour, so every testbench runs at schematic speed.
# The core keeps its own reduced netlist for signoff/core.toml. The channel's
# serves every testbench of signoff/preamp.toml.
extract: layout
	signoff extract signoff/core.toml preamp_core -D reduced=""
	$(PYTHON) tools/reduce_extraction.py build/extracted/preamp_core.spice \
	    build/extracted/preamp_core_reduced.spice
	signoff extract signoff/preamp.toml preamp -D reduced=""
	$(PYTHON) tools/reduce_extraction.py build/extracted/preamp.spice \
	    build/extracted/preamp_reduced.spice

# ---- model and datasheet ----------------------------------------------------
# The sweeps of detector capacitance and charge at every corner, on the model
# and on the extracted channel, too long for CI. They rewrite model/records/.
model: extract
	$(PYTHON) model/sweep.py

# The sign-off values are taken as they stand and made only where a run is
# missing, so a clean clone draws, extracts and signs off first. The model's
# records are committed, but the step waveforms are not, so a clean clone
# also runs make model, which remakes both.
datasheet:
	if [ ! -s build/layout/preamp.gds ]; then $(MAKE) extract; fi
	for config in preamp core bw bias channel; do \
	    [ -s build/signoff/$$config/spec/values.csv ] || signoff run signoff/$$config.toml || exit 1; \
	done
	[ -d build/model/steps ] || $(MAKE) model
	$(PYTHON) tools/datasheet.py --readme README.md
	$(PYTHON) tools/paref_plot.py

clean:
	rm -rf build
