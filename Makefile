PYTHON ?= python3
CASES := $(sort $(wildcard tests/cases/*.toml))
CONFIGS := signoff/primitives.toml
RINGED := $(patsubst tests/cases/%.toml,build/gds/%.gds,$(shell grep -l -E '^primitive = "(mirror|diffpair)"' $(CASES)))

.PHONY: all setup cells lef rules test check clean

all: setup cells

setup:
	$(PYTHON) -m pip install -q -e ".[test]"

cells:
	rm -rf build/gds build/spice build/lef
	$(PYTHON) -m kotprim build $(CASES)

# The committed LEF views under lef/ are held equal to the build by [[rebuilt]].
lef: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

# The guard-ring rule on every case that holds a MOS device (the mirrors and diff pairs)
rules: cells
	$(PYTHON) -m kotprim check $(RINGED)

test:
	$(PYTHON) -m pytest -q

check: cells test rules
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build
