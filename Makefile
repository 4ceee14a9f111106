PYTHON ?= python3
CASES := $(sort $(wildcard tests/cases/*.toml))
CONFIGS := signoff/primitives.toml signoff/lowpass.toml signoff/lowpass_parts.toml
RINGED := $(patsubst tests/cases/%.toml,build/gds/%.gds,$(shell grep -l -E '^primitive = "(mirror|diffpair|transistor)"' $(CASES)))
PARTS := $(patsubst %,build/parts/gds/%.gds,lp_gm lp_loads lp_cmfb lp_bias)

.PHONY: all setup cells lowpass parts montecarlo lef rules test check clean

all: setup cells

setup:
	$(PYTHON) -m pip install -q -e ".[test]"

cells:
	rm -rf build/gds build/spice build/lef
	$(PYTHON) -m kotprim build $(CASES)

# The lowpass schematic: its kotprim cells, then the block that instantiates them
lowpass: cells
	$(PYTHON) designs/lowpass/sizing.py --netlist build/spice/lowpass.spice

# The parts of lowpass as GDS, SPICE and LEF under build/parts, for signoff/lowpass_parts.toml
parts:
	$(PYTHON) designs/lowpass/layout.py

# 300 mismatch samples of the ac bench at tt, outside CI, on the schematic until the layout exists. The spread is
# recorded in designs/lowpass/montecarlo.toml, which the mismatch budget's test reads.
montecarlo: lowpass
	signoff sim signoff/lowpass.toml ac --schematic --corner tt --samples 300
	$(PYTHON) designs/lowpass/montecarlo.py

# The committed LEF views under lef/ are held equal to the build by [[rebuilt]].
lef: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

# The guard-ring rule on every case that holds a MOS device (mirrors, diff pairs and transistors) and on every
# part of lowpass that holds one
rules: cells parts
	$(PYTHON) -m kotprim check $(RINGED) $(PARTS)

test:
	$(PYTHON) -m pytest -q

# The configurations run at the same time, each printing its own wall time.
check: cells lowpass parts test rules
	@status=0; pids=""; for config in $(CONFIGS); do \
	  ( start=$$(date +%s); signoff run $$config > build/$$(basename $$config .toml).signoff.txt 2>&1; \
	    code=$$?; echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s" \
	    >> build/$$(basename $$config .toml).signoff.txt; exit $$code ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.txt; done; \
	exit $$status

clean:
	rm -rf build
