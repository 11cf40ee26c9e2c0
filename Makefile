PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG := signoff/cobring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ss_cold_hv,ff_hot_lv,tt_lv,tt_hv,ss_cold_rc_low,ss_hot_rc_low,ff_hot_rc_high,ff_cold_rc_high
JOBS ?= 8

.PHONY: setup layout lo check signoff crossings mismatch plots

setup: build/setup.done

build/setup.done: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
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

# TESTS
check: setup layout
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS
# Each block's shortest bench and the whole LO at the corners that CI does not run.
crossings: setup layout
	signoff sim crossings/crossings.toml core ldo buffer lo startup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# MISMATCH BEYOND TT
mismatch: setup layout
	signoff sim $(CONFIG) lo --corner tt,ss_hot,ff_cold --samples 30 -j $(JOBS) --out build/mismatch

# PLOTS
plots: layout
	$(KLAYOUT_PYTHON) doc/plots/plot_layout.py build/gds/cobring_core.gds doc/plots/core_layout.png
