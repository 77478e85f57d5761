PYTHON ?= python3
SIGNOFF ?= signoff
# a python with the klayout module, for the layout plot
PYTHON_EXE ?= python3

COSIM_LIB = build/cosim/vanbor_ctrl.so
LAYOUT_GDS = build/layout/vanbor_bandgap.gds
COSIM_SOURCES = cosim/vanbor_ctrl_cosim.sv rtl/vanbor_ctrl.sv cosim/build.sh

.PHONY: all cosim sim cosim-check logic pytest signoff test clean layout layout-plot recorded-r2 recorded-r3 recorded-r7 ramp100-seeds crossings headroom model-records

all: cosim

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES)
	sh cosim/build.sh

# whole circuit at the typical corner
sim: $(COSIM_LIB) $(LAYOUT_GDS)
	$(SIGNOFF) sim signoff/vanbor.toml trip --corner tt --samples 0 --at temp=27

# controller alone in ngspice: bit length, search length and the supply dip
cosim-check: $(COSIM_LIB)
	mkdir -p build/tb
	sed 's#\$$ROOT#$(CURDIR)#g' tb/ctrl_cosim.sp > build/tb/ctrl_cosim.sp
	cd build/tb && ngspice -b ctrl_cosim.sp > ctrl_cosim.log 2>&1
	$(PYTHON) tb/check_cosim.py build/tb/ctrl_cosim.log

# controller alone in Icarus: self-checking bench and reset test
logic:
	sh tb/run.sh

# bandgap core layout, gds and mag in build/layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/vanbor_bandgap.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/vanbor_bandgap.tcl < /dev/null

# layout plot for doc/, from the built gds
layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) doc/bandgap_layout.png 900

# controller through the stock OpenROAD flow, slack at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# routed controller plot for doc/, from the gds that make flow leaves
FLOW_GDS = build/flow/orfs/results/sky130hd/vanbor_ctrl/base/6_final.gds

.PHONY: flow-plot
flow-plot:
	test -f $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(FLOW_GDS) doc/vanbor_ctrl_layout.png 700

pytest:
	$(PYTHON) -m pytest -q tests

# bandgap and crossing run beside vanbor, the longest, so that the wall time is vanbor's alone; each
# log is printed whole once all three have ended, and any verdict but exit 0 fails the target
SIGNOFF_LOGS = build/signoff-logs

signoff: $(COSIM_LIB) $(LAYOUT_GDS)
	mkdir -p $(SIGNOFF_LOGS)
	$(SIGNOFF) run signoff/vanbor.toml > $(SIGNOFF_LOGS)/vanbor.log 2>&1 & vanbor_pid=$$!; \
	$(SIGNOFF) run signoff/bandgap.toml > $(SIGNOFF_LOGS)/bandgap.log 2>&1; bandgap=$$?; \
	$(SIGNOFF) run signoff/crossing.toml > $(SIGNOFF_LOGS)/crossing.log 2>&1; crossing=$$?; \
	wait $$vanbor_pid; vanbor=$$?; \
	cat $(SIGNOFF_LOGS)/bandgap.log $(SIGNOFF_LOGS)/vanbor.log $(SIGNOFF_LOGS)/crossing.log; \
	echo "exit status: bandgap $$bandgap, vanbor $$vanbor, crossing $$crossing"; \
	test $$bandgap -eq 0 && test $$vanbor -eq 0 && test $$crossing -eq 0

test: cosim cosim-check pytest signoff

# design review runs at a chosen corner and seed, results in build/recorded/
# R2, R3 and R7 run with the extracted core that `signoff run signoff/vanbor.toml` writes
CORE ?= build/signoff/vanbor/netlists/vanbor_bandgap.spice
CORE_READY = test -f $(CORE) || { echo "no extracted core $(CORE): run signoff/vanbor.toml first"; exit 1; }
RECORDED = $(PYTHON) benches/recorded.py
SS_COLD = --process ss --res high --cap high --vdd 1.62
FF_HOT = --process ff --res low --cap low --vdd 1.98
TT = --process tt --vdd 1.8

# R2: first report with the largest positive offset, SEED from the offset_before_cal_sigma samples
recorded-r2: $(COSIM_LIB)
	test -n "$(SEED)" || { echo "recorded-r2 needs SEED=n"; exit 1; }
	$(CORE_READY)
	mkdir -p build/recorded && rm -f build/recorded/r2.txt
	for temp in -20 85; do \
	  $(RECORDED) benches/ramp10.sp --core $(CORE) $(SS_COLD) --temp $$temp --seed $(SEED) --out build/recorded/r2_ss_$$temp \
	    --post "$(PYTHON) -m vanbor.extract ramp ramp10.txt" --label "r2 ss $$temp C seed $(SEED)" \
	    >> build/recorded/r2.txt || exit 1; \
	done; cat build/recorded/r2.txt

# R3: drift with the largest-offset seed at each corner
recorded-r3: $(COSIM_LIB)
	test -n "$(SEED)" || { echo "recorded-r3 needs SEED=n"; exit 1; }
	$(CORE_READY)
	mkdir -p build/recorded && rm -f build/recorded/r3.txt
	$(RECORDED) "$(PYTHON) benches/drift.py" --core $(CORE) --command $(TT) --temp 27 --seed $(SEED) \
	  --out build/recorded/r3_tt --label "r3 tt seed $(SEED)" >> build/recorded/r3.txt
	$(RECORDED) "$(PYTHON) benches/drift.py" --core $(CORE) --command $(SS_COLD) --temp -20 --seed $(SEED) \
	  --out build/recorded/r3_ss_cold --label "r3 ss_cold seed $(SEED)" >> build/recorded/r3.txt
	$(RECORDED) "$(PYTHON) benches/drift.py" --core $(CORE) --command $(FF_HOT) --temp 85 --seed $(SEED) \
	  --out build/recorded/r3_ff_hot --label "r3 ff_hot seed $(SEED)" >> build/recorded/r3.txt
	cat build/recorded/r3.txt

# R7: the hand-over transient at ss and ff at both temperature ends
recorded-r7: $(COSIM_LIB)
	$(CORE_READY)
	mkdir -p build/recorded && rm -f build/recorded/r7.txt
	for temp in -20 85; do \
	  $(RECORDED) benches/handover.sp --core $(CORE) $(SS_COLD) --temp $$temp --out build/recorded/r7_ss_$$temp \
	    --label "r7 ss $$temp C" >> build/recorded/r7.txt || exit 1; \
	  $(RECORDED) benches/handover.sp --core $(CORE) $(FF_HOT) --temp $$temp --out build/recorded/r7_ff_$$temp \
	    --label "r7 ff $$temp C" >> build/recorded/r7.txt || exit 1; \
	done; cat build/recorded/r7.txt

# the 100 us ramp from 0 V with the clock running from the start, 30 mismatch seeds at tt: the residual
# offset after a calibration whose search may start while VDD still rises, beside the corner rows of
# ramp100 in signoff/vanbor.toml; JOBS runs at once, one ngspice thread each
SEEDS ?= $(shell seq 1 30)
JOBS ?= 8

ramp100-seeds: $(COSIM_LIB)
	$(CORE_READY)
	mkdir -p build/recorded/ramp100 && rm -f build/recorded/ramp100_seeds.txt build/recorded/ramp100/*.txt
	echo $(SEEDS) | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c '$(RECORDED) benches/ramp100.sp --core $(CORE) $(TT) \
	  --temp 27 --seed {} --out build/recorded/ramp100/seed_{} --post "$(PYTHON) -m vanbor.extract ramp ramp100.txt" \
	  --label "seed {}" > build/recorded/ramp100/seed_{}.txt 2>&1 || echo "seed {}: run failed" >> build/recorded/ramp100/seed_{}.txt'
	for seed in $(SEEDS); do grep -E "^seed $$seed: (residual_signed_uv|code|release_us|escape_ns|early_release_ns|residual_window_us) = |run failed" \
	  build/recorded/ramp100/seed_$$seed.txt; done > build/recorded/ramp100_seeds.txt
	cat build/recorded/ramp100_seeds.txt

# reset response against the supply's edge rate, a dip to 1.0 V after release, at every corner
EDGE_RATES = 0.1e6 0.2e6 0.5e6 1e6 2e6

.PHONY: edge-records
edge-records: $(COSIM_LIB) $(LAYOUT_GDS)
	mkdir -p build/recorded && rm -f build/recorded/edge.txt
	for rate in $(EDGE_RATES); do \
	  $(RECORDED) benches/edge.sp $(TT) --temp 27 --param edge_rate=$$rate --out build/recorded/edge/tt_$$rate --label "tt $$rate" >> build/recorded/edge.txt || exit 1; \
	  $(RECORDED) benches/edge.sp $(SS_COLD) --temp -20 --param edge_rate=$$rate --out build/recorded/edge/ss_cold_$$rate --label "ss_cold $$rate" >> build/recorded/edge.txt || exit 1; \
	  $(RECORDED) benches/edge.sp $(FF_HOT) --temp 85 --param edge_rate=$$rate --out build/recorded/edge/ff_hot_$$rate --label "ff_hot $$rate" >> build/recorded/edge.txt || exit 1; \
	done; grep -E 'fall_vdd_v|delay_ns' build/recorded/edge.txt

# saturation margin of each analog transistor, slow and cold, just under the falling threshold
headroom: $(COSIM_LIB)
	mkdir -p build/recorded
	$(PYTHON) benches/headroom.py benches/headroom.sp --out build/recorded/headroom \
	  --process ss --res high --cap high --temp -20 --vdd 1.46 > build/recorded/headroom.txt
	cat build/recorded/headroom.txt

# each block's own bench at the corner crossings that the specification's ranges allow
# the calibration bench is left out: it sweeps its own temperatures over 64 operating points, about
# 12 minutes a run, and opamp_offset is the shorter bench of the same block
BLOCK_BENCHES = $(filter-out benches/blocks/calibration.sp,$(wildcard benches/blocks/*.sp))
CROSSINGS = "ss -20 1.62 typical" "ff 85 1.62 typical" "ss -20 1.62 low" "ff 85 1.98 high" \
	"sf 27 1.8 typical" "fs 27 1.8 typical"

crossings:
	mkdir -p build/recorded && rm -f build/recorded/crossings.txt
	for crossing in $(CROSSINGS); do \
	  set -- $$crossing; \
	  for deck in $(BLOCK_BENCHES); do \
	    name=$$(basename $$deck .sp); \
	    $(RECORDED) $$deck --process $$1 --temp $$2 --vdd $$3 --res $$4 --cap $$4 \
	      --out build/recorded/crossings/$$1_$$2_$$3_$$4/$$name --label "$$1 $$2 C $$3 V rc $$4 $$name" \
	      >> build/recorded/crossings.txt || echo "$$1 $$2 C $$3 V rc $$4 $$name: run failed" >> build/recorded/crossings.txt; \
	  done; \
	done; cat build/recorded/crossings.txt

clean:
	rm -rf build

# threshold model records from the block runs of the last `signoff run signoff/vanbor.toml`:
# the thresholds over temperature in 1 C steps, the search, and 2000 samples at every corner
MODEL_RUNS ?= build/signoff/vanbor/spec/model
MODEL_BLOCKS = $(foreach corner,tt ss_cold ff_hot,$(MODEL_RUNS)/$(corner)/blocks.json)

model-records:
	for blocks in $(MODEL_BLOCKS); do test -f $$blocks || { echo "no $$blocks: run signoff/vanbor.toml first"; exit 1; }; done
	mkdir -p build/recorded
	$(PYTHON) -m vanbor.model curve $(MODEL_BLOCKS) --step 1 > build/recorded/model_curve.txt
	$(PYTHON) -m vanbor.model search $(MODEL_BLOCKS) > build/recorded/model_spread.txt
	$(PYTHON) -m vanbor.model spread $(MODEL_BLOCKS) --samples 2000 >> build/recorded/model_spread.txt
	cat build/recorded/model_spread.txt

# datasheet figures in doc/ from the values and model block runs of the last `signoff run signoff/vanbor.toml`;
# the only target that needs matplotlib
VALUES ?= build/signoff/vanbor/spec/values.csv

.PHONY: figures
figures:
	$(PYTHON) doc/figures.py $(VALUES) $(MODEL_RUNS)
