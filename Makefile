# Shrelo pixel column

SIGNOFF ?= signoff
CONFIG  := signoff/shrelo.toml
CORNER  ?= tt
PYTHON  ?= python3
PYTHON_EXE ?= python3

.PHONY: all build layout merged pixel-figures step step10n threshold threshold-fast yield bench test check crossed array-size scene-range dark ramp pixel plot model pnr clean

all: build

build: cosim benches/rest_pixel.spice layout merged build/rest/rest_drawn.spice

# PIXEL LAYOUT
# The Magic script draws the pixel and its probe variant (the two loops left open) and writes both
# as .mag and GDS. Magic exits 0 after a script error, so the script prints "layout done" last.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout/pixel.mag build/layout/pixel_probe.mag build/layout/pixel.gds

layout: $(LAYOUT)

$(LAYOUT) &: layout/pixel.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pixel.tcl > magic.log 2>&1 < /dev/null
	@grep -q "^layout done" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^pixel pitch" build/layout/magic.log

# The netlists that the benches simulate: Magic's extraction through signoff (the two variables
# blanked so that it writes its own), then the parallel units merged by tools/merge_parallel.py.
MERGED := build/merged/pixel.spice build/merged/pixel_probe.spice

merged: $(MERGED)

$(MERGED) &: $(LAYOUT) tools/merge_parallel.py $(wildcard cells/*.spice)
	$(SIGNOFF) extract $(CONFIG) pixel pixel_probe -D pixel_netlist= -D probe_netlist=
	mkdir -p build/merged
	$(PYTHON) tools/merge_parallel.py build/extracted/pixel.spice build/merged/pixel.spice
	$(PYTHON) tools/merge_parallel.py build/extracted/pixel_probe.spice build/merged/pixel_probe.spice

# drawing, DRC, LVS and extraction of the pixel, then every bench on its extraction
pixel: build
	$(SIGNOFF) run signoff/pixel.toml
	@$(MAKE) --no-print-directory pixel-figures
	$(SIGNOFF) run signoff/shrelo.toml --only spec

# the drawn pixel's size and wiring capacitance, from the layout log and the pixel's sign-off report
pixel-figures:
	@grep "^pixel pitch" build/layout/magic.log
	@$(PYTHON) -c 'import json; f = json.load(open("build/signoff/pixel/report.json"))["figures"]; \
	    print("pixel area %.1f um2, wiring capacitance %.1f fF (extracted)" % (f["pixel.area_um2"], f["pixel.wiring_fF"]))'

# the layout plot of the datasheet
plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/layout/pixel.gds pixel doc/pixel_layout.png

# the rest of the array in the benches, a flat copy of the pixel
benches/rest_pixel.spice: tools/rest_pixel.py $(wildcard cells/*.spice)
	$(PYTHON) tools/rest_pixel.py

# the same copy of the pixel's extraction, for the start-up benches (benches/array_drawn.spice)
build/rest/rest_drawn.spice: build/merged/pixel.spice tools/rest_pixel.py
	mkdir -p build/rest
	$(PYTHON) tools/rest_pixel.py --extracted build/merged/pixel.spice --output $@

# ONE BENCH AT ONE CORNER
# step and threshold list every event after the figures
RUNS = build/signoff/shrelo.sim.$@/spec/$@/$(CORNER)

step step10n threshold: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)
	@cat $(RUNS)/post.log

# the timed model's light sweep: its threshold and latency at each level, its parameters and its
# check against the transistors, all from runs on the extracted pixel at this corner
model: build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)
	@cat $(RUNS)/sweep.txt

# any other bench: make bench BENCH=settle
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# OWN TESTS
test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-tb
	$(MAKE) logic
	tests/cosim/run_smoke.sh

# SIGN-OFF
check: test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pixel-figures || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# RECORDS OUTSIDE CI
# crossed corners: the short benches of every block at the crossings of process, supply,
# temperature and passives that the locked corners leave out
CROSSED_CORNERS := ff_low_cold,ff_low_hot,ss_high_cold,sf,fs,ss_low_passives,ff_high_passives
CROSSED_BENCHES := headroom loops settle crosstalk scene powerup light step10n

crossed: build
	$(SIGNOFF) sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 2 \
	    --out build/signoff/crossed

# smallest array per bias cell: the crosstalk bench with fewer pixels
ARRAY_SIZES := 12,16,20,24,32

array-size: build
	-$(SIGNOFF) sim signoff/shrelo.toml crosstalk --corner tt,slow,slow_hot,fast --at npix=$(ARRAY_SIZES) -j 2 \
	    --out build/signoff/array-size

# intra-scene range: the scene bench with dimmer and brighter pixels than its rows use
DIM_RATIOS := 0.1,0.05,0.033,0.02
BRIGHT_RATIOS := 3,4,5,6

# Rows miss beyond the range by design, so make goes on past a failing sweep.
scene-range: build
	-$(SIGNOFF) sim signoff/shrelo.toml scene --corner tt,slow,slow_hot,fast --at dim=$(DIM_RATIOS) -j 2 \
	    --out build/signoff/scene-dim
	-$(SIGNOFF) sim signoff/shrelo.toml scene --corner tt,slow,slow_hot,fast --at bright=$(BRIGHT_RATIOS) -j 2 \
	    --out build/signoff/scene-bright

# dark pixel at the hot corners: Mp1's drain junction against the 1 pA dark current
dark: build
	$(SIGNOFF) sim signoff/records/dark.toml dark --corner fast,slow_hot --out build/signoff/dark

# ramp rate of the thresholds at the hot corners: ON and OFF at 1 nA at 0.05, 0.01 and 0.002 % per us
RAMP_CORNERS ?= fast,slow_hot

ramp: build
	$(SIGNOFF) sim signoff/ramp/ramp.toml ramp --corner $(RAMP_CORNERS) -j 2 --out build/signoff/ramp

# the threshold on 16 % ramps at 0.1 % per us with a reversal, every event listed after the figures
FAST_CORNERS := tt,slow,slow_hot,fast

threshold-fast: build
	$(SIGNOFF) sim signoff/records/threshold_fast.toml threshold_fast --corner $(FAST_CORNERS) -j 2 \
	    --out build/signoff/threshold-fast
	@for corner in $$(echo $(FAST_CORNERS) | tr , ' '); do echo "== $$corner"; \
	  cat build/signoff/threshold-fast/spec/threshold_fast/$$corner/post.log; done

# yield: the mismatch bench at slow and fast, 30 seeds each; signoff's own sigma rows may miss at
# these corners, so make goes on to the record, which fails on any missing seed
YIELD_CORNERS := slow,fast
YIELD_SAMPLES := 30

yield: build
	-$(SIGNOFF) sim $(CONFIG) mismatch --corner $(YIELD_CORNERS) --samples $(YIELD_SAMPLES) -j 4 \
	    --out build/signoff/yield
	$(PYTHON) tools/yield_record.py build/signoff/yield/spec/mismatch --corners $(YIELD_CORNERS) \
	    --samples $(YIELD_SAMPLES)

# the model's curves at 1 nA with parameters from the model bench at these corners: the first ON and
# OFF threshold against ramp rate, and every readout event after the whole array steps by +20 % and
# -20 % and back. The bench runs two simulations itself, so its corners go one at a time.
CURVE_CORNERS := tt,fast,slow_hot

.PHONY: model-curves plots

model-curves: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CURVE_CORNERS) -j 1 --out build/signoff/model-curves
	$(PYTHON) model/curves.py --corners $(CURVE_CORNERS) build/signoff/model-curves build/model-curves

# The datasheet's plots in doc/plots/ take the model curves and runs that must be there first:
# a whole sign-off run of signoff/shrelo.toml in PLOT_RUN (make check), make threshold-fast and
# make scene-range. make ramp is drawn when its folder exists. matplotlib goes into a venv of its own.
# PLOT_NOTE heads each plot's note, for example "circuit of commit 0a04a05".
PLOT_RUN ?= build/signoff/shrelo
PLOT_NOTE ?=
PLOT_VENV := build/plot-venv

$(PLOT_VENV)/bin/python:
	$(PYTHON_EXE) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet 'matplotlib~=3.10.0'

plots: model-curves $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python tools/plots.py --run $(PLOT_RUN) --model build/signoff/model-curves \
	    --curves build/model-curves --fast build/signoff/threshold-fast --ramp build/signoff/ramp \
	    --scene-dim build/signoff/scene-dim --scene-bright build/signoff/scene-bright \
	    --model-corners $(CURVE_CORNERS) --note "$(PLOT_NOTE)" --out doc/plots


# READOUT LAYOUT
# the readout at N = 64 through the stock OpenROAD flow into build/pnr, which it empties first, then
# the worst slack of the slow and fast corners, the routing violations and the die area of the layout
pnr:
	flow/run.sh

clean:
	rm -rf build

include rtl/rules.mk
