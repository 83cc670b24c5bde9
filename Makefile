PYTHON ?= python3
CONFIG := signoff/maavik.toml
CORNER ?= tt
BENCH ?= lna_ac
CORES ?= $(shell nproc)

SEQUENCER_VVP := build/rtl/st_sequencer.vvp

.PHONY: all build rtl test signoff sim threshold gmid clean

all: build test signoff

build: rtl

rtl: $(SEQUENCER_VVP)

$(SEQUENCER_VVP): rtl/st_sequencer.sv rtl/st_sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test: build
	$(PYTHON) -m pytest -q tests

# every row at every corner, the main job
signoff: build
	signoff run $(CONFIG) -j $(CORES)

# one bench at one corner while designing, e.g. make sim BENCH=lna_noise CORNER=ss_hot
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the gain at which the self-test verdict flips, mismatch off
threshold: build
	$(PYTHON) -m maavik.threshold --corner $(CORNER)

# gm/ID and fT of the input device against current density, into doc/gmid.csv and doc/gmid.png
gmid:
	signoff sim benches/design.toml gmid --corner tt,ss_hot,ff_cold --out build/gmid
	$(PYTHON) benches/gmid_plot.py build/gmid/spec/gmid/*/gmid_sweep.txt

clean:
	rm -rf build spec
