PYTHON ?= python3
CASES := $(sort $(wildcard tests/cases/*.toml))
CONFIGS := signoff/primitives.toml signoff/lowpass.toml signoff/lowpass_crossings.toml signoff/lowpass_parts.toml \
           signoff/lowpass_centre.toml
RINGED := $(patsubst tests/cases/%.toml,build/gds/%.gds,$(shell grep -l -E '^primitive = "(mirror|diffpair|transistor)"' $(CASES)))
PARTS := $(patsubst %,build/parts/gds/%.gds,lp_gm lp_loads lp_cmfb lp_bias)

.PHONY: all setup cells lowpass parts model extracted views symbols example datasheet montecarlo drive lef rules test \
        check clean

all: setup views

setup:
	$(PYTHON) -m pip install -q -e ".[test]"

cells:
	rm -rf build/gds build/spice build/lef
	$(PYTHON) -m kotprim build $(CASES)

# The lowpass block: its schematic netlist from its kotprim cells, then its GDS and LEF from its parts
lowpass: cells
	$(PYTHON) designs/lowpass/sizing.py --netlist build/spice/lowpass.spice
	$(PYTHON) designs/lowpass/layout.py block

# The parts of lowpass as GDS, SPICE and LEF under build/parts, for signoff/lowpass_parts.toml
parts:
	$(PYTHON) designs/lowpass/layout.py parts

# The Verilog-A model of lowpass, which signoff/lowpass.toml runs beside the extracted netlist
model:
	mkdir -p build/va
	openvaf designs/lowpass/lowpass.va -o build/va/lowpass.osdi

# Magic's extraction of lowpass with capacitance only, the netlist that signoff/lowpass.toml signs off, as
# build/extracted/lowpass.spice. signoff extract signoff/lowpass_centre.toml writes the same file with wire
# resistance, so this target extracts again every time.
extracted: lowpass
	signoff extract signoff/lowpass.toml lowpass

# Every view of lowpass that a user takes: the cells, the block's schematic netlist, GDS and LEF, the Verilog-A
# model, the extracted netlist, the symbols and the example schematic's netlist
views: cells lowpass model extracted symbols example

# The xschem symbols of every case and of lowpass under build/symbols, and their committed copies under symbols/,
# which tests/test_symbols.py holds equal to what kotprim symbol writes
symbols: lowpass
	rm -rf build/symbols
	$(PYTHON) -m kotprim symbol $(CASES) --subckt build/spice/lowpass.spice --name lowpass
	mkdir -p symbols
	rm -f symbols/*.sym
	cp build/symbols/*.sym symbols/

# The example schematic of lowpass with its bench sources, netlisted by xschem into build/xschem
example:
	mkdir -p build/xschem
	xschem -q -x -n -s -r --rcfile designs/lowpass/xschem/xschemrc -o build/xschem designs/lowpass/xschem/lowpass_bench.sch

# The datasheet of lowpass, doc/lowpass_datasheet.md, from the last signoff runs of every configuration that signs
# the block off, under build/signoff, and from the drive studies' build/drive/drive.json and
# build/drive_rc/drive.json (DRIVE and DRIVE_RC for others). Neither is run here. COMMIT=sha names the runs' commit
# where the working tree differs from HEAD, and DRIVE_RUN="text" says where the drive studies ran where a tree
# differed from the commit it names.
DRIVE ?= build/drive/drive.json
DRIVE_RC ?= build/drive_rc/drive.json
datasheet:
	$(PYTHON) designs/lowpass/datasheet.py collect --run signoff/lowpass.toml=build/signoff/lowpass \
	  --run signoff/lowpass_crossings.toml=build/signoff/lowpass_crossings \
	  --run signoff/lowpass_centre.toml=build/signoff/lowpass_centre --drive $(DRIVE) --drive $(DRIVE_RC) \
	  $(if $(COMMIT),--commit $(COMMIT)) $(if $(DRIVE_RUN),--drive-run "$(DRIVE_RUN)")
	$(PYTHON) designs/lowpass/datasheet.py write

# 300 mismatch samples of the ac bench at tt, outside CI, first on the schematic, whose spread is recorded in
# designs/lowpass/montecarlo.toml for the mismatch budget's test, then on the extracted netlist.
montecarlo: lowpass model
	signoff sim signoff/lowpass.toml ac --schematic --corner tt --samples 300
	$(PYTHON) designs/lowpass/montecarlo.py --netlist schematic --samples 300
	signoff sim signoff/lowpass.toml ac --corner tt --samples 300

# The drive study of lowpass, outside CI: the least source resistance, the largest source capacitance and DC
# common-mode current, the largest load resistance and the range of output voltage at which the specification's
# ac rows hold, the input common mode and a combined source, at every corner and crossing of
# signoff/lowpass_drive.toml on the extraction with capacitance only, then at the crossing that binds Rs and Cs on
# the extraction with wire resistance, signoff/lowpass_drive_rc.toml (doc/lowpass_drive.md)
drive: lowpass
	$(PYTHON) designs/lowpass/drive.py --out build/drive
	$(PYTHON) designs/lowpass/drive.py --config signoff/lowpass_drive_rc.toml --out build/drive_rc

# The committed LEF views under lef/ (the block's under lef/block) are held equal to the build by [[rebuilt]].
lef: cells lowpass
	mkdir -p lef/block
	cp build/lef/*.lef lef/
	cp build/block/lowpass.lef lef/block/

# The guard-ring rule on every case that holds a MOS device (mirrors, diff pairs and transistors), on every part
# of lowpass that holds one and on the block
rules: cells parts lowpass
	$(PYTHON) -m kotprim check $(RINGED) $(PARTS) build/gds/lowpass.gds

test:
	$(PYTHON) -m pytest -q

# The configurations run at the same time, each printing its own wall time.
check: cells lowpass parts model extracted test rules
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
