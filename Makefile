PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/awabridge.toml
JOBS ?= $(shell nproc)

.PHONY: all setup channel sine test signoff bench clean

all: channel

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

# Whole channel at the typical corner through enable and ten carrier periods, with a plot of its output
channel: setup
	$(SIGNOFF) sim $(CONFIG) period --corner typical -j 1 --out build/channel
	$(PYTHON) -m awabridge.plot build/channel/spec/period/typical/channel.txt build/channel/channel_typical.png --title "awabridge through enable, typical corner (schematic)"

# The 1 kHz sine run at typical, about five hours of CPU at present
sine: setup
	$(SIGNOFF) sim $(CONFIG) sine --corner typical -j 1 --out build/sine
	$(PYTHON) -m awabridge.plot build/sine/spec/sine/typical/sine.txt build/sine/sine_typical.png

test: setup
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
