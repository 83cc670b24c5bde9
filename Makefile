PYTHON ?= python3
CONFIG := signoff/maavik.toml
CORNER ?= tt
BENCH ?= lna_ac
CORES ?= $(shell nproc)

SEQUENCER_VVP := build/rtl/st_sequencer.vvp
LAYOUT_CELLS := lna_core lna_bias st_switch
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all build rtl layout extracted layout_png wide_space test signoff sim threshold gmid mismatch_300 crossed flow plots osdi two_tone rc_record rc_threshold clean

all: build test signoff

build: rtl layout extracted osdi

rtl: $(SEQUENCER_VVP)

# one drawing script a block, each writing build/layout/CELL.gds
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p $(dir $@)
	klayout -zz -r $< -rd output=$@

# the kit's width-dependent metal spaces on each drawn block, which the kit's deck does not report
wide_space: layout
	$(PYTHON) -m maavik.wide_space $(LAYOUT_CELLS:%=build/layout/%.gds)

# extracted netlists with each device's fingers merged, which the whole-circuit rows simulate
extracted: $(LAYOUT_CELLS:%=build/extracted/%_merged.spice)

build/extracted/%_merged.spice: build/layout/%.gds spice/%.spice signoff/%.toml maavik/fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m maavik.fingers build/extracted/$*.spice $@

# the lna's verilog-a model, which [spice] osdi loads into every simulation
MODEL_OSDI := build/maavik_lna.osdi
osdi: $(MODEL_OSDI)

$(MODEL_OSDI): model/maavik_lna.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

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

# the gain at which the self-test verdict flips, mismatch off, e.g.
# make threshold CORNER=ff_hot TESTER_MHZ=25 ANTENNA=open THRESHOLD_OUT=build/mine
TESTER_MHZ ?= 100
ANTENNA ?= 50
THRESHOLD_OUT ?= build/threshold
threshold: build
	$(PYTHON) -m maavik.threshold --corner $(CORNER) --tester-mhz $(TESTER_MHZ) --antenna $(ANTENNA) --out $(THRESHOLD_OUT)

# gm/ID and fT of the input device against current density, into doc/gmid.csv and doc/gmid.png
gmid:
	signoff sim benches/design.toml gmid --corner tt,ss_hot,ff_cold --out build/gmid
	$(PYTHON) benches/gmid_plot.py build/gmid/spec/gmid/*/gmid_sweep.txt

# receive figures and self-test thresholds with the drawn blocks extracted finger by finger,
# capacitance only against RC, at the corners where wiring resistance costs most. rc_threshold
# runs 16 threshold searches of several minutes each
RC_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
RC_JOBS ?= 3
rc_record: build
	$(PYTHON) -m maavik.rc_record --corners $(RC_CORNERS) --jobs $(RC_JOBS) --out build/rc_record

rc_threshold: build
	$(PYTHON) -m maavik.rc_record --threshold --corners $(RC_CORNERS) --jobs $(RC_JOBS) --out build/rc_threshold

clean:
	rm -rf build spec

# pictures of the drawn blocks, doc/CELL_layout.png
layout_png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# 300 mismatch samples at the tightest corner of each self-test row, then their margins in dB
mismatch_300: build
	signoff sim benches/mismatch.toml selftest --corner ss_cold --at target_gain_db=17.5 -j $(CORES) --out build/mismatch_ss_cold
	signoff sim benches/mismatch.toml selftest --corner ff_hot --at target_gain_db=14.5 -j $(CORES) --out build/mismatch_ff_hot
	$(PYTHON) -m maavik.mismatch build/mismatch_ss_cold/spec/selftest --corner ss_cold --target 17.5 --expect pass
	$(PYTHON) -m maavik.mismatch build/mismatch_ff_hot/spec/selftest --corner ff_hot --target 14.5 --expect fail

# the blocks' short benches at pairings of process, supply, temperature and passives that the
# five sign-off corners leave out, no mismatch
CROSSED := ss_cold_hv,ff_hot_lv,ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs
crossed: build
	signoff sim benches/crossed.toml lna_ac lna_noise lna_sp startup lna_bias_current st_switch_ron --corner $(CROSSED) -j $(CORES) --out build/crossed_short
	signoff sim benches/crossed.toml top --corner $(CROSSED) -j $(CORES) --out build/crossed_top
	signoff sim benches/crossed.toml selftest --corner $(CROSSED) --at target_gain_db=0,17.5,14.5 -j $(CORES) --out build/crossed_selftest

# the sequencer through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh

# datasheet curves of the receive benches at the five corners, and the self-test thresholds
plots: build
	signoff sim $(CONFIG) lna_ac lna_sp lna_noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(CORES) --out build/plots
	$(PYTHON) doc/plots.py build/plots

# the transistors' two-tone intercept at five corners against the model's, into build/two_tone
two_tone: build
	$(PYTHON) benches/two_tone.py --out build/two_tone
