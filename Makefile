# Konref build

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/konref.toml
CORE_CONFIG := signoff/konref_core.toml

.PHONY: all netlists models layout layout-png reference verilog taps test signoff blocks buffer crossings tc-mismatch error-budget noise datasheet clean

all: netlists models layout

# Regenerate the typed-out netlists
netlists:
	$(PYTHON) -m konref.divider
	$(PYTHON) -m konref.tree

# Write the model headers of the stand-alone decks
models:
	$(PYTHON) -m konref.models

# Draw the core into build/gds/konref_core.gds (Magic makes the device cells in build/layout)
# Keep its printed report, whose series metal the model bench reads, in build/layout/konref_core.txt
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/konref_core.py > build/layout/konref_core.txt || { cat build/layout/konref_core.txt; rm -f build/layout/konref_core.txt; exit 1; }
	cat build/layout/konref_core.txt

# Render the drawn core into doc/konref_core.png
layout-png: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/konref_core.gds -rd png=doc/konref_core.png -rd width=1600

# Run the reference at typical: VREF and supply current
reference: all
	signoff sim $(CONFIG) dc --corner tt
	signoff sim $(CONFIG) supply --corner tt

# Compare the behavioural view with the pin logic's truth table: ngspice, then Icarus
TAPS ?= verilog/model_lines.txt
verilog: models
	$(PYTHON) verilog/truth_table.py build/verilog/truth_table.txt --log build/verilog/logic_table.log
	iverilog -g2012 -Wall -I verilog -o build/verilog/konref_tb.vvp verilog/konref.sv verilog/konref_tb.sv
	vvp -n build/verilog/konref_tb.vvp +table=build/verilog/truth_table.txt +taps=$(TAPS)

# Write the view's tap table from the model bench's lines
taps:
	$(PYTHON) -m konref.taps $(TAPS)

# Run the view's bench and the tests, then the whole sign-off: the drawn core, then the reference
test: all verilog
	$(PYTHON) -m pytest -q tests
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# Run the sign-off alone
signoff: all
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# Run each block's own bench at tt
blocks: models
	for deck in benches/blocks/*.sp; do echo "block bench $$deck"; ngspice -b $$deck || exit 1; done

# Run the output buffer's block benches at tt, ss_cold and ff_hot, and its mismatch bench at tt, outside CI
# Each deck's three header lines (model header, temperature, supply) are rewritten into a copy.
BUFFER_DECKS := buffer_loop buffer_settling buffer_startup buffer_psrr
BUFFER_CORNERS := tt:27:3.3 ss_cold:-40:2.5 ff_hot:125:4.0
buffer: models
	mkdir -p build/buffer
	@status=0; for deck in $(BUFFER_DECKS); do for point in $(BUFFER_CORNERS); do \
	  corner=$${point%%:*}; rest=$${point#*:}; temperature=$${rest%%:*}; supply=$${rest#*:}; \
	  copy=build/buffer/$${deck}_$$corner.sp; \
	  sed -e "s#^\.include build/models/tt\.spice#.include build/models/$$corner.spice#" \
	      -e "s#^\.param temperature=27#.param temperature=$$temperature#" \
	      -e "s#^\.param supply=3\.3#.param supply=$$supply#" benches/blocks/$$deck.sp > $$copy; \
	  echo "block bench $$deck at $$corner"; \
	  ngspice -b $$copy > build/buffer/$${deck}_$$corner.log 2>&1; \
	  grep -E '^[a-z_0-9]+ = |^PASS|^FAIL' build/buffer/$${deck}_$$corner.log; \
	  grep -q '^PASS' build/buffer/$${deck}_$$corner.log || status=1; \
	done; done; \
	echo "block bench buffer_mismatch at tt"; \
	ngspice -b benches/blocks/buffer_mismatch.sp > build/buffer/buffer_mismatch_tt.log 2>&1; \
	grep -E '^[a-z_0-9]+ = |^PASS|^FAIL' build/buffer/buffer_mismatch_tt.log; \
	grep -q '^PASS' build/buffer/buffer_mismatch_tt.log || status=1; \
	exit $$status

# Record the trimmed box over 30 fixed seeds at tt and 3.3 V, outside CI
RECORD ?= doc/tc_mismatch_after.md
TITLE ?= Trimmed box over mismatch seeds
tc-mismatch: all
	$(PYTHON) benches/tc_mismatch.py $(RECORD) --title "$(TITLE)"

# Rank the constant errors that the trim leaves, outside CI
error-budget: models
	$(PYTHON) benches/error_budget.py build/error_budget.md

# Run each block's shortest bench at the crossing corners, outside CI, and rewrite doc/crossings.md
crossings: all
	$(PYTHON) benches/crossings.py

# Estimate the output noise at tt on the extracted core and split it by device group, outside CI
NOISE_RECORD ?= build/noise.md
noise: all
	$(PYTHON) benches/noise.py $(NOISE_RECORD)

# Simulate the datasheet's curves at tt on the extracted core into doc/, outside CI
datasheet: all
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
