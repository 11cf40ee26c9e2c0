PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG := signoff/cobring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_hv,ff_hot_lv,tt_lv,tt_hv,ss_cold_rc_low,ss_hot_rc_low,ff_hot_rc_high,ff_cold_rc_high
JOBS ?= 8
comma := ,

.PHONY: setup layout lo model model-sets model-check model-records band flow check signoff crossings mismatch startup-mismatch plots

setup: build/setup.done

build/setup.done: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@for tool in iverilog vvp yosys openroad; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH"; exit 1; }; done
	@test -n "$(FLOW_HOME)" && test -d "$(FLOW_HOME)" || { echo "FLOW_HOME does not name the ORFS flow folder"; exit 1; }
	@$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "$(KLAYOUT_PYTHON) has no klayout module"; exit 1; }
	mkdir -p build
	touch $@

# RING CORE LAYOUT
layout: build/gds/cobring_core.gds

build/gds/cobring_core.gds: layout/cobring_core.py
	$(KLAYOUT_PYTHON) layout/cobring_core.py --out $@

# WHOLE LO AT TT
lo: setup layout
	signoff sim $(CONFIG) lo --corner tt

# OSCILLATOR MODEL
# make model CODE=5 VC=0.35 CORNER=tt prints the model's frequency, duty and skew at that point,
# from the parameter set that make model-sets wrote for the corner.
CORNER ?= tt
CODE ?= 5
VC ?= 0.35
MODEL_CORNERS := tt ss_hot ss_cold ff_hot ff_cold

model:
	$(PYTHON) benches/model.py --probe tests/cases/model_$(CORNER).fit $(CODE) $(VC)

# Fits of the five corners by the model bench, copied into tests/cases. The run's model_frequency
# row misses while the committed sets are the ones being replaced, so its verdict is not what stops
# the copy; a corner without a fit does.
model-sets: setup layout
	-signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j 5 --out build/model_sets
	$(PYTHON) benches/model.py --collect build/model_sets tests/cases --corners $(subst $(eval) ,$(comma),$(MODEL_CORNERS))

# The model bench on the committed sets at the five corners, and those sets against the whole LO at
# every code at both ends of vc.
model-check: setup layout
	signoff sim $(CONFIG) model model_sweep --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j $(JOBS) --out build/model_check

# Every code over the whole control range at every corner, from the model alone.
model-records:
	mkdir -p build/model_records
	@for corner in $(MODEL_CORNERS); do \
	  $(PYTHON) benches/model.py --records tests/cases/model_$$corner.fit build/model_records/$$corner.csv || exit 1; \
	done

# BAND SEARCH
band: setup
	signoff sim $(CONFIG) band --corner tt

# BAND-SEARCH FLOW
flow: setup
	signoff sim $(CONFIG) flow --corner tt

# TESTS
check: setup layout
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS
# Each block's shortest bench and the whole LO at the corners that CI does not run.
crossings: setup layout
	signoff sim crossings/crossings.toml core ldo buffer lo startup channel --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# MISMATCH BEYOND TT
mismatch: setup layout
	signoff sim $(CONFIG) lo --corner tt,ss_hot,ff_cold --samples 30 -j $(JOBS) --out build/mismatch

# START-UP OVER MISMATCH
# The cold and in-phase starts of the startup bench over 30 samples at tt; the in-phase start is
# the evidence that the cross-coupled pairs, not the hold, set antiphase.
startup-mismatch: setup layout
	signoff sim $(CONFIG) startup --corner tt --samples 30 -j $(JOBS) --out build/startup_mismatch

# PLOTS
# The mismatch plot reads the samples of the last sign-off run, and the model plot the model bench's
# runs of make model-check.
MISMATCH_RUN ?= build/signoff/cobring/spec/lo
MODEL_RUNS ?= build/model_check/spec/model

plots: setup layout model-records
	$(KLAYOUT_PYTHON) doc/plots/plot_layout.py build/gds/cobring_core.gds doc/plots/core_layout.png
	signoff sim $(CONFIG) startup_wave --corner tt --out build/plots/startup
	$(PYTHON) doc/plots/plot_waves.py --startup build/plots/startup/spec/startup_wave/tt/startup_wave.txt --out doc/plots/startup.png
	signoff sim $(CONFIG) loop --corner tt --out build/plots/loop
	$(PYTHON) doc/plots/plot_waves.py --loop build/plots/loop/spec/loop/tt --out doc/plots/loop_gain.png
	$(PYTHON) doc/plots/plot_waves.py --mismatch $(MISMATCH_RUN) --out doc/plots/mismatch.png
	signoff sim $(CONFIG) bandplan --corner tt --out build/plots/bandplan
	$(PYTHON) doc/plots/plot_waves.py --model build/model_records --fit-runs $(MODEL_RUNS) --bandplan-log build/plots/bandplan/spec/bandplan/tt/run.log --out doc/plots/model_tuning.png

# TRANSIENT-NOISE CROSS-CHECK
# The noise bench's jitter per stage against a seeded trrandom transient at its own band point,
# outside CI: make noise-transient NOISE_CORNERS=tt,ss_cold
NOISE_CORNERS ?= tt
.PHONY: noise-transient
noise-transient: setup layout
	$(PYTHON) benches/noise_transient.py --corner $(NOISE_CORNERS) --out build/noise_transient
