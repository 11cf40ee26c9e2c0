PYTHON ?= python3
CONFIG := signoff/cobring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup lo check signoff plots

setup: build/setup.done

build/setup.done: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	mkdir -p build
	touch $@

# WHOLE LO AT TT
lo: setup
	signoff sim $(CONFIG) lo --corner tt

# TESTS
check: setup
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
