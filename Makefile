# ------------------------------------------------------------------------------
# Makefile    Pitvane build, tests, sign-off and plots
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup build test unit signoff lock lock-corners behavioural logic plots clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

VERILOG_A := $(wildcard model/*.va)
OSDI      := $(patsubst model/%.va,build/model/%.osdi,$(VERILOG_A))

# The Verilog-A models are compiled here, and the Python is checked for syntax
build: $(OSDI)
	$(PYTHON) -m compileall -q pitvane tests scripts

build/model/%.osdi: model/%.va model/pitvane_fit.vams
	mkdir -p build/model
	openvaf $< -o $@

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
# Whole transistor lock at N = 20 from the preset, outside CI (about two hours)
# ------------------------------------------------------------------------------

lock: setup
	signoff sim signoff/pitvane.toml lock --corner $(CORNER) --out build/lock_$(CORNER)
	PYTHONPATH=. $(PYTHON) scripts/plot_lock.py build/lock_$(CORNER) build/lock_$(CORNER).png

lock-corners:
	$(MAKE) -j3 lock-tt lock-slow lock-fast

lock-%:
	$(MAKE) lock CORNER=$*

# The fitted model at the typical corner, with its fit.json and figures
behavioural: build
	signoff sim signoff/pitvane.toml model --corner tt --out build/model_tt

# ------------------------------------------------------------------------------
# Logic bench and its tuning table (tb/tuning_tt.svh is generated and committed)
# ------------------------------------------------------------------------------

logic:
	signoff sim signoff/pitvane.toml logic --corner tt --out build/logic

# The table needs only the fit, which the model bench writes before its own
# runs, so a failure of those runs is left to that bench's rows.
tb/tuning_tt.svh: tb/make_tuning_table.py $(wildcard circuits/*.spice pitvane/*.py)
	-signoff sim signoff/pitvane.toml model --corner tt --out build/model_tt
	$(PYTHON) tb/make_tuning_table.py build/model_tt/spec/model/tt/fit.json $@

# ------------------------------------------------------------------------------
# Plots (generated; doc/*.png are committed with these targets)
# ------------------------------------------------------------------------------

plots: doc/tuning_tt.png doc/lock_tt.png

doc/tuning_tt.png: setup
	signoff sim signoff/pitvane.toml tuning --corner tt --out build/tuning
	$(PYTHON) scripts/plot_tuning.py build/tuning $@

doc/lock_tt.png:
	$(MAKE) lock CORNER=tt
	cp build/lock_tt.png $@

clean:
	rm -rf build
