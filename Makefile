# ------------------------------------------------------------------------------
# Makefile    Pitvane build, tests, sign-off and plots
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup build test unit signoff lock behavioural plots clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Nothing is compiled yet; the Python is checked for syntax
build:
	$(PYTHON) -m compileall -q pitvane tests scripts

test: setup unit signoff

# pytest exits 5 when it collects nothing, which counts as a failure here too
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: the typical transistor lock at N = 20
# ------------------------------------------------------------------------------

lock: setup
	signoff sim signoff/pitvane.toml loop --corner tt --out build/lock
	PYTHONPATH=. $(PYTHON) scripts/plot_lock.py build/lock doc/lock_tt.png

behavioural:
	mkdir -p build/behavioural
	cp model/loop_behavioural.sp build/behavioural/
	cd build/behavioural && ngspice -b loop_behavioural.sp > loop_behavioural.log
	$(PYTHON) -m pitvane.behavioural build/behavioural/loop_behavioural.txt

# ------------------------------------------------------------------------------
# Plots (generated; doc/*.png are committed with these targets)
# ------------------------------------------------------------------------------

plots: doc/tuning_tt.png doc/lock_tt.png

doc/tuning_tt.png: setup
	signoff sim signoff/pitvane.toml tuning --corner tt --out build/tuning
	$(PYTHON) scripts/plot_tuning.py build/tuning $@

doc/lock_tt.png: lock

clean:
	rm -rf build
