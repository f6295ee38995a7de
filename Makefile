# ------------------------------------------------------------------------------
# Makefile    Pitvane build, tests, sign-off and plots
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup build test unit signoff lock lock-corners behavioural logic flow plots datasheet clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

VERILOG_A := $(wildcard model/*.va)
OSDI      := $(patsubst model/%.va,build/model/%.osdi,$(VERILOG_A))

# The Verilog-A models and the drawn oscillator are built here, and the Python
# is checked for syntax
build: $(OSDI) layout build/extracted/vco_fingers.spice
	$(PYTHON) -m compileall -q pitvane tests scripts

build/model/%.osdi: model/%.va model/pitvane_fit.vams
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Drawn oscillator (the GDS is built, never committed)
# ------------------------------------------------------------------------------

# KLayout's Python, which loads the kit's PCells
PYTHON_EXE ?= $(PYTHON)

.PHONY: layout
layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.py
	$(PYTHON_EXE) layout/vco.py $@

# signoff matches the layout and writes Magic's netlist, one device a finger.
# The benches run it with like fingers joined under m, which gives the same
# ring frequency to the last digit in less than half the time.
build/extracted/vco.spice: build/layout/vco.gds circuits/vco.spice circuits/vco_stage.spice circuits/biasgen.spice
	signoff extract signoff/vco.toml vco

build/extracted/vco_fingers.spice: build/extracted/vco.spice pitvane/fingers.py
	$(PYTHON) -m pitvane.fingers $< $@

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

# The fitted model at the typical corner, with its fit.json and figures.
# signoff sim exits 1 for a missed row and for a bench that never finished
# alike. Only a finished bench leaves measured rows in spec/table.md, so the
# target fails when there are none, and otherwise lists the rows and exits 0.
MODEL_TABLE := build/model_tt/spec/table.md

MODEL_PROGRESS := build/model_tt/spec/model/tt/progress.log

# signoff sim prints the bench's output only at its end, so the bench's
# progress log is followed while it runs
behavioural: build
	@rm -rf build/model_tt/spec; status=0; \
	echo "behavioural: model bench at tt, one line as each run starts and ends"; \
	signoff sim signoff/pitvane.toml model --corner tt --out build/model_tt > build/model_tt.log 2>&1 & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(MODEL_PROGRESS) 2>/dev/null; \
	wait $$sim || status=$$?; \
	cat build/model_tt.log; \
	if [ $$status -gt 1 ] || ! grep -Eq '\| (met|missed|measured) [^|]*\|$$' $(MODEL_TABLE) 2>/dev/null; then \
		echo "behavioural: the model bench did not finish (signoff sim exit $$status)"; \
		[ $$status -gt 1 ] && exit $$status; exit 1; \
	fi; \
	awk -F' *[|] *' 'NR > 2 { \
		split($$9, status, " "); \
		kind = status[1] == "not" ? "Not measured" : toupper(substr(status[1], 1, 1)) substr(status[1], 2); \
		stretch = $$9 ~ /stretch/ ? ", stretch" : ""; \
		value = $$4 == "" ? "" : ": " $$4 ($$5 == "" ? "" : " " $$5) " (" $$3 stretch ")"; \
		rows[kind] = rows[kind] "  " $$2 value "\n" } \
	END { \
		printf "\nModel at tt, rows of %s\n", FILENAME; \
		split("Met,Missed,Measured,Not measured", order, ","); \
		for (k = 1; k <= 4; k++) if (order[k] in rows) printf "%s\n%s", order[k], rows[order[k]] }' $(MODEL_TABLE)

# ------------------------------------------------------------------------------
# Shortest bench of each block at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

# make -j2 crossings runs two benches at a time. Each run keeps its printout in
# build/crossings/BENCH-CORNER.log and its tables under the folder of that name.
# A missed row leaves the run in place, and a bench that left any row not
# measured fails the target. The cold rows of signoff/pitvane.toml add a run
# at -40 C to each oscillator bench run here.
CROSSINGS       := slow_cold fast_hot_low fast_wcs slow_bcs
CROSSING_BENCH  := osc pfdcp divider bias preset
CROSSING_SAMPLE := fast_wcs slow_bcs
CROSSING_RUNS   := $(foreach bench,$(CROSSING_BENCH) ring,$(foreach corner,$(CROSSINGS),$(bench)-$(corner))) \
                   $(foreach corner,$(CROSSING_SAMPLE),pfdcp_samples-$(corner))
CROSSING_TABLES := $(foreach run,$(CROSSING_RUNS),build/crossings/$(run)/spec/table.md)

.PHONY: crossings
crossings: $(CROSSING_TABLES)
	@for table in $(CROSSING_TABLES); do echo "== $$table"; tail -n +3 $$table; done

# run folder, configuration, bench and options
define crossing_run
build/crossings/$(1)/spec/table.md: | build
	@rm -rf build/crossings/$(1); mkdir -p build/crossings; status=0; \
	signoff sim -j 1 $(2) $(3) --corner $(lastword $(subst -, ,$(1))) $(4) --out build/crossings/$(1) \
		> build/crossings/$(1).log 2>&1 || status=$$$$?; \
	tail -n 3 build/crossings/$(1).log; \
	if [ $$$$status -gt 1 ] || ! grep -Eq '\| (met|missed|measured) [^|]*\|$$$$' $$@ 2>/dev/null \
		|| grep -q '| not measured |' $$@; then \
		echo "crossings: $(3) did not finish at $(lastword $(subst -, ,$(1))) (signoff sim exit $$$$status)"; \
		rm -f $$@; exit 1; \
	fi
endef

$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,osc-$(corner),crossings/pitvane.toml,osc,)))
$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,pfdcp-$(corner),crossings/pitvane.toml,pfdcp,--samples 0)))
$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,divider-$(corner),crossings/pitvane.toml,divider,)))
$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,bias-$(corner),crossings/pitvane.toml,bias,)))
$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,preset-$(corner),crossings/pitvane.toml,preset,)))
$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,ring-$(corner),crossings/vco.toml,ring,)))
$(foreach corner,$(CROSSING_SAMPLE),$(eval $(call crossing_run,pfdcp_samples-$(corner),crossings/pitvane.toml,pfdcp,--samples 10)))

# ------------------------------------------------------------------------------
# Logic bench, flow and tuning table (tb/tuning_tt.svh is generated and committed)
# ------------------------------------------------------------------------------

logic:
	signoff sim signoff/pitvane.toml logic --corner tt --out build/logic

# The logic through ORFS on ihp-sg13g2, about six minutes on two cores
flow:
	signoff sim signoff/pitvane.toml flow --corner tt --out build/flow

# The table needs only the fit, which the model bench writes before its own
# runs, so a failure of those runs is left to that bench's rows.
tb/tuning_tt.svh: tb/make_tuning_table.py $(wildcard circuits/*.spice pitvane/*.py)
	-signoff sim signoff/pitvane.toml model --corner tt --out build/model_tt
	$(PYTHON) tb/make_tuning_table.py build/model_tt/spec/model/tt/fit.json $@

# ------------------------------------------------------------------------------
# Plots (generated; doc/*.png are committed with these targets)
# ------------------------------------------------------------------------------

plots: doc/tuning_tt.png doc/lock_tt.png doc/phase_noise_tt.png doc/hop_tt.png doc/layout_vco.png

doc/tuning_tt.png: setup
	signoff sim signoff/pitvane.toml tuning --corner tt --out build/tuning
	$(PYTHON) scripts/plot_tuning.py build/tuning $@

doc/lock_tt.png:
	$(MAKE) lock CORNER=tt
	cp build/lock_tt.png $@

# The model bench runs the noise budget at tt and leaves its table behind
doc/phase_noise_tt.png: build
	-signoff sim signoff/pitvane.toml model --corner tt --out build/model_tt
	$(PYTHON) scripts/plot_phase_noise.py build/model_tt/spec/model/tt $@

# The model bench's hop run leaves its waves and schedule behind
doc/hop_tt.png: build
	-signoff sim signoff/pitvane.toml model --corner tt --out build/model_tt
	PYTHONPATH=. $(PYTHON) scripts/plot_hop.py build/model_tt/spec/model/tt $@

doc/layout_vco.png: build/layout/vco.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/vco.gds $@

# ------------------------------------------------------------------------------
# Datasheet row table (generated into doc/datasheet.rst between its markers)
# ------------------------------------------------------------------------------

# Reads the values that the last signoff run of each configuration left
datasheet:
	$(PYTHON) scripts/datasheet_rows.py doc/datasheet.rst \
		signoff/pitvane.toml build/signoff/pitvane/spec/values.csv \
		signoff/vco.toml build/signoff/vco/spec/values.csv
	$(PYTHON) scripts/run_time.py doc/datasheet.rst build/signoff/pitvane

clean:
	rm -rf build
