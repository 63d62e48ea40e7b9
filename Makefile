PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/awabridge.toml
JOBS ?= $(shell nproc)

.PHONY: all setup psp channel sine channel-runs record test signoff bench clean

all: channel

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

# PSP 103 with Newton limiting, built from the kit's own Verilog-A source for the stand-in channel runs
PSP_SOURCE = $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103
psp: build/osdi/psp103.osdi
build/osdi/psp103.osdi: models/psp103_limit.patch
	@command -v openvaf >/dev/null || { echo "openvaf is missing"; exit 1; }
	rm -rf build/psp103
	mkdir -p build/osdi
	cp -r $(PSP_SOURCE) build/psp103
	patch -p1 -s -d build/psp103 < models/psp103_limit.patch
	openvaf -D__NGSPICE__ -o $@ build/psp103/psp103.va

# Channel runs go to the stand-in: the sign-off deck at its corner on the limited PSP build
STANDIN = $(PYTHON) -m awabridge.standin

# Whole channel at the typical corner through enable and ten carrier periods, with a plot of its output
channel: setup psp
	$(STANDIN) period --corner typical --out build/channel
	$(PYTHON) -m awabridge.plot build/channel/channel.txt build/channel/channel_typical.png --title "awabridge through enable, typical corner (schematic)"

# The 1 kHz sine run at typical, about three hours of CPU
sine: setup psp
	$(STANDIN) sine --corner typical --out build/standin/sine/typical
	$(PYTHON) -m awabridge.plot build/standin/sine/typical/sine.txt build/standin/sine/typical/sine_typical.png

# Every channel run of benches/channel_runs.txt, then the table of results in doc/channel-runs.md.
# A failed run is recorded as failed, so the table is written whatever the runs return.
channel-runs: setup psp
	-grep -v '^#' benches/channel_runs.txt | xargs -P $(JOBS) -L 1 $(STANDIN)
	$(MAKE) record

record:
	$(PYTHON) -m awabridge.record build/standin doc/channel-runs.md

test: setup psp
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# One bench at one corner while designing: make bench BENCH=halfbridge CORNER=typical
BENCH ?= halfbridge
CORNER ?= typical
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 1 --out build/bench/$(BENCH)

clean:
	rm -rf build

# One sg13_hv_nmos in an isolated p-well: Magic draws it from layout/isolated_nmos.tcl, then signoff extracts and matches it
ISOLATED = build/isolated_nmos
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: isolated-nmos
isolated-nmos:
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	rm -rf $(ISOLATED)
	mkdir -p $(ISOLATED)
	cd $(ISOLATED) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/isolated_nmos.tcl < /dev/null > magic.log 2>&1
	@test -s $(ISOLATED)/isolated_nmos.gds || { echo "Magic wrote no GDS; see $(ISOLATED)/magic.log"; exit 1; }
	$(SIGNOFF) extract tests/cases/isolated_nmos/isolated_nmos.toml isolated_nmos -j 1 --out $(ISOLATED)/signoff --to $(ISOLATED)/extracted

# Half-bridge: Magic draws it from layout/halfbridge.tcl (stack, drive and gate blocks), then signoff extracts and matches
# the stack and the whole cell. The extracted half-bridge carries some 20,000 fingers, so its parallel fingers are merged
# into one device each for simulation (halfbridge_merged.spice, the netlist that signoff/halfbridge.toml simulates).
LAYOUT = build/layout
.PHONY: layout layout-gds layout-drc
layout-gds:
	@command -v magic >/dev/null || { echo "magic is missing"; exit 1; }
	rm -rf $(LAYOUT)
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/halfbridge.tcl < /dev/null > magic.log 2>&1
	@test -s $(LAYOUT)/halfbridge.gds || { echo "Magic wrote no GDS; see $(LAYOUT)/magic.log"; exit 1; }

layout: layout-gds
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	$(SIGNOFF) extract tests/cases/stack/stack.toml stack -D build=$(LAYOUT) -j 1 --out $(LAYOUT)/signoff --to $(LAYOUT)/extracted
	$(SIGNOFF) extract tests/cases/halfbridge/halfbridge.toml halfbridge -D build=$(LAYOUT) -j 1 --out $(LAYOUT)/signoff_halfbridge --to $(LAYOUT)/extracted
	$(PYTHON) -m awabridge.merge $(LAYOUT)/extracted/halfbridge.spice $(LAYOUT)/halfbridge_merged.spice

# The kit's KLayout deck on one thread, without the density rules of a finished chip (about 9 minutes)
DRC_DECK = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
layout-drc:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	@test -s $(LAYOUT)/halfbridge.gds || { echo "$(LAYOUT)/halfbridge.gds is missing; run make layout"; exit 1; }
	rm -rf $(LAYOUT)/drc
	$(PYTHON_EXE) $(DRC_DECK) --path=$(abspath $(LAYOUT)/halfbridge.gds) --topcell=halfbridge --run_dir=$(abspath $(LAYOUT)/drc) \
	  --mp=1 --density_thr=1 --no_density

# Mismatch of the matched blocks, fixed-seed samples at each corner into build/mismatch
# The comparator bench takes several minutes a sample, so it gets 15 samples and the others 30.
MISMATCH = build/mismatch
.PHONY: mismatch
mismatch: setup
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) comparator --corner $$corner --samples 15 -j 1 --out $(MISMATCH)/comparator_$$corner; \
	  for bench in mismatch_ota mismatch_network carrier; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 30 -j 1 --out $(MISMATCH)/$${bench}_$$corner; \
	  done; \
	done

# Each block's shortest bench once at every corner of benches/crossings.toml, one run after another, into
# build/crossings, then the tables in doc/crossings.md. A run that fails on the kit's PSP build is repeated
# on the limited build in a folder of its own, and a failed run is recorded as failed.
# The half-bridge takes its stack bench, which turns each stack on through the level shifter within 4 us.
CROSSINGS = build/crossings
CROSSING_CORNERS = benches/crossings.toml
CROSSING_NAMES = $(shell $(PYTHON) -c 'import sys, tomllib; print(*(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' $(CROSSING_CORNERS))
CROSSING_BENCHES = bias_sequence divider rail ota_loop gmc_loop carrier comparator stack
.PHONY: crossings
crossings: setup psp
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_NAMES); do \
	    run="$(STANDIN) $$bench --corner $$corner --corners $(CROSSING_CORNERS)"; \
	    rm -rf $(CROSSINGS)/$$bench/$$corner/limited; \
	    $$run --kit --out $(CROSSINGS)/$$bench/$$corner || $$run --out $(CROSSINGS)/$$bench/$$corner/limited || true; \
	  done; \
	done
	$(PYTHON) -m awabridge.crossings $(CROSSINGS) $(CROSSING_CORNERS) doc/crossings.md $(CROSSING_BENCHES)
