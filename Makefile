# Honquad build and checks

CONFIG := signoff/honquad.toml
CORE_CONFIG := signoff/honquad_core.toml
PYTHON ?= python3
CORNERS ?= tt,slow,fast
JOBS ?= 4

.PHONY: all check test signoff pending lo layout picture model flow model-fit datasheet datasheet-plots tuning settle crossings trim-no-overlap power-on clean

all: check

# run the known-answer tests, then the whole sign-off of the drawn core and of the whole circuit, then print what is
# open; the two sign-offs run one after the other, so that neither runs more simulations than the machine has cores,
# and either one's failure fails the target
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	status=0; signoff run $(CORE_CONFIG) || status=1; signoff run $(CONFIG) || status=1; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# run the LO at the typical corner
lo:
	signoff sim $(CONFIG) lo --corner tt --samples 0

# draw the core into build/layout
layout:
	$(PYTHON) layout/honquad_core.py build/layout/honquad_core.gds

# draw the core's picture for the README
picture: layout
	$(PYTHON) layout/picture.py build/layout/honquad_core.gds doc/core_layout.png

# compile the behavioural model, which the sign-off configuration loads into every deck
model: build/model/honquad.osdi

build/model/honquad.osdi: model/honquad.va
	mkdir -p $(@D)
	openvaf $< -o $@

# run the count logic through the stock OpenROAD flow into build/flow, on two cores
flow:
	NUM_CORES=2 sh flow/run.sh build/flow

# fit the model on the extracted core at each corner, write the fits into model/corner_fits.json for the model
# bench, and record the trim table in doc/trim_table.rst
MODEL_FIT := build/model_fit
model-fit: model
	rm -rf $(MODEL_FIT)
	signoff sim $(CONFIG) model_fit --corner $(CORNERS) --samples 0 --out $(MODEL_FIT)
	$(PYTHON) benches/model_corners.py model/corner_fits.json $(MODEL_FIT)/spec/model_fit/*/fit.json \
		--source "signoff sim $(CONFIG) model_fit --corner $(CORNERS) --samples 0 on commit $$(git rev-parse --short HEAD)"
	$(PYTHON) benches/trim_table.py --command "signoff sim $(CONFIG) model_fit --corner $(CORNERS) --samples 0" \
		--commit $$(git rev-parse --short HEAD) doc/trim_table.rst $(MODEL_FIT)/spec/model_fit/*/fit.json

# run the benches behind the datasheet's plots into build/datasheet and draw the plots into doc/; needs matplotlib
DATASHEET := build/datasheet
datasheet: picture
	rm -rf $(DATASHEET)
	signoff sim $(CONFIG) lo --corner tt --samples 0 --out $(DATASHEET)/lo
	signoff sim $(CONFIG) startup --corner slow --samples 0 --out $(DATASHEET)/startup
	signoff sim $(CONFIG) noise --corner $(CORNERS) --samples 0 --out $(DATASHEET)/noise -j 3
	signoff sim $(CONFIG) model_fit --corner $(CORNERS) --samples 0 --out $(DATASHEET)/model_fit -j 3
	signoff sim $(CONFIG) supply_step --corner $(CORNERS) --samples 0 --out $(DATASHEET)/supply_step -j 3
	$(MAKE) datasheet-plots RUNS=$(DATASHEET) COMMIT=$$(git rev-parse --short HEAD)

# draw the plots from runs already made, such as a whole sign-off's build/signoff/honquad/spec
datasheet-plots:
	$(PYTHON) benches/datasheet_plots.py $(RUNS) doc --commit $(COMMIT)

# ramp the supply with en tied to it, at slow and fast side by side, into build/power_on; about 40 minutes
power-on:
	rm -rf build/power_on
	signoff sim $(CONFIG) power_on --corner slow,fast --samples 0 --out build/power_on -j 2

# run the whole circuit for 1 us from the start kick at codes 0, 8 and 15, and through a code step from 15 to 0 and
# back, at each corner, and record the settled frequencies against the short records in doc/settling.rst; about
# 20 minutes of CPU a run
SETTLE := build/settle
SETTLE_STEP := --at code=15 --at code_after=0 --at step_at=300.0031e-9 --at step_back=600.0031e-9
settle:
	rm -rf $(SETTLE)
	status=0; signoff sim $(CONFIG) settle --corner $(CORNERS) --samples 0 --at code=0,8,15 --out $(SETTLE)/start \
		-j $(JOBS) & start=$$!; \
	signoff sim $(CONFIG) settle --corner $(CORNERS) --samples 0 $(SETTLE_STEP) --out $(SETTLE)/step -j 3 || status=1; \
	wait $$start || status=1; exit $$status
	$(PYTHON) benches/settle_table.py $(SETTLE)/start $(SETTLE)/step --commit $$(git rev-parse --short HEAD) \
		--command "signoff sim $(CONFIG) settle --corner $(CORNERS) --samples 0 --at code=0,8,15, and again with $(SETTLE_STEP)" \
		> doc/settling.rst

# sweep the tuning curves at codes 0, 8 and 15 and record them in doc/tuning.rst; each point runs 116 ns so that the
# bias settles before its record, so the curves take every 0.2 V
tuning:
	signoff sim $(CONFIG) tuning --corner $(CORNERS) --at code=0,8,15 \
		--at vtune=0.2,0.4,0.6,0.8,1.0,1.2,1.4,1.6 --out build/tuning -j $(JOBS)
	$(PYTHON) benches/tuning_table.py build/tuning $$(git rev-parse --short HEAD) > doc/tuning.rst

# run the shortest bench of each block once at the crossings of the corners, outside CI, and record them in
# doc/crossings.rst; each of these runs simulates one point at a time, so make -j sets how many run at once
CROSSINGS := crossings/honquad_crossings.toml
CROSSING_DIR ?= build/crossings
CROSSING_RUNS = slow_hot/lo slow_hot/startup slow_hot/prescaler_low_drive \
	fast_low_supply/lo fast_low_supply/startup fast_low_supply/prescaler fast_low_supply/prescaler_low_drive \
	ss_passives_low/trim ss_passives_low/lo ff_passives_high/trim ff_passives_high/lo \
	sf_cold/prescaler sf_hot/prescaler fs_cold/prescaler fs_hot/prescaler \
	sf_cold/prescaler_low_drive sf_hot/prescaler_low_drive fs_cold/prescaler_low_drive fs_hot/prescaler_low_drive \
	$(LOW_SUPPLY_RUNS)

# The vbias mirror has the least headroom at 1.62 V, so the gate bias and the supply step run there at every process
# at -40 and 85 C (ss at -40 C is the sign-off's slow corner), and the gate bias also at the skewed corners.
LOW_SUPPLY_RUNS := slow_hot/gate_bias slow_hot/supply_step fast_low_supply/gate_bias fast_low_supply/supply_step \
	slow/gate_bias slow/supply_step fast_cold_low_supply/gate_bias fast_cold_low_supply/supply_step \
	typical_cold_low_supply/gate_bias typical_cold_low_supply/supply_step \
	typical_hot_low_supply/gate_bias typical_hot_low_supply/supply_step \
	sf_cold/gate_bias sf_hot/gate_bias fs_cold/gate_bias fs_hot/gate_bias

# The low drive lies under the smallest core amplitude that lo measured at the crossings, 344.1 mV differential peak
# on the extracted core (``signoff sim crossings/honquad_crossings.toml lo --corner fast_low_supply`` in make
# crossings on commit b4d4552), below the prescaler bench's own drive.
ARGS_prescaler := --at fin=1.6e9
ARGS_prescaler_low_drive := --at fin=1.6e9 --at ain=0.280
ARGS_trim_no_overlap := --at mim_overlap=0

crossings:
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)
	git rev-parse --short HEAD > $(CROSSING_DIR)/commit
	git status --porcelain --untracked-files=no -- cells benches crossings > $(CROSSING_DIR)/changes
	$(MAKE) $(CROSSING_RUNS:%=$(CROSSING_DIR)/%/sim.log)
	git diff --name-only $$(cat $(CROSSING_DIR)/commit) -- cells layout benches signoff crossings > $(CROSSING_DIR)/moved
	$(PYTHON) benches/crossings_table.py $(CROSSING_DIR) doc/crossings.rst $(CROSSING_RUNS)

# trim at fast and at the passives-low crossing with Magic's MIM overlap taken out of the extracted netlist, outside
# CI, and record it in its own section of doc/crossings.rst
NO_OVERLAP_DIR ?= build/trim_no_overlap
NO_OVERLAP_RUNS := fast/trim_no_overlap ss_passives_low/trim_no_overlap

trim-no-overlap:
	rm -rf $(NO_OVERLAP_DIR)
	mkdir -p $(NO_OVERLAP_DIR)
	git rev-parse --short HEAD > $(NO_OVERLAP_DIR)/commit
	git status --porcelain --untracked-files=no -- cells benches crossings honquad > $(NO_OVERLAP_DIR)/changes
	$(MAKE) $(NO_OVERLAP_RUNS:%=$(NO_OVERLAP_DIR)/%/sim.log)
	git diff --name-only $$(cat $(NO_OVERLAP_DIR)/commit) -- cells layout benches signoff crossings honquad > $(NO_OVERLAP_DIR)/moved
	$(PYTHON) benches/crossings_table.py --no-overlap $(NO_OVERLAP_DIR) doc/crossings.rst $(NO_OVERLAP_RUNS)

# record the command and its exit status beside the log, so that a failed run is recorded too
define record_run
@mkdir -p $(@D)
@echo "signoff sim $(CROSSINGS) $(patsubst %_low_drive,%,$(patsubst %_no_overlap,%,$(*F))) --corner $(*D) --samples 0$(if $(ARGS_$(*F)), $(ARGS_$(*F))) --out $(@D)/out" > $(@D)/command
@echo "running $(*F) at $(*D)"
@$$(cat $(@D)/command) > $(@D)/sim.log.part 2>&1; echo $$? > $(@D)/status; mv $(@D)/sim.log.part $@
endef

$(CROSSING_DIR)/%/sim.log:
	$(record_run)

$(NO_OVERLAP_DIR)/%/sim.log:
	$(record_run)

clean:
	rm -rf build
