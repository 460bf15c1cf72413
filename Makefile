# boxwell-sense: `make` builds every view into build/, `make test` runs the unit tests and sign-off

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
VARIANTS := core always_on
# cores: the unit tests' workers, each monitor's sign-off, and the jobs of make test that run at once
UNIT_WORKERS ?= 4
SIGNOFF_JOBS ?= 4
TEST_JOBS ?= 7

.PHONY: all views blocks pictures extracted-runs test unit rings outline estimate extracted signoff signoff-primitives \
	pending study tables lock clean

all: views

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the views are built again only when a generator source is newer than the last whole build
SOURCES := $(shell find boxwell -name '*.py' -not -path '*/__pycache__/*')
$(BUILD)/.views: $(VENV)/installed $(SOURCES)
	$(PY) -m boxwell.build $(BUILD)
	touch $@

views: $(BUILD)/.views

# the pictures of the monitors' tops in the layout reference, written from the built GDS; not part of make test
pictures: views
	$(PY) -m boxwell.pictures $(BUILD)/gds doc/pictures $(foreach variant,$(VARIANTS),nbti_monitor_$(variant))

# the primitives and blocks without the monitors' tops, for a fault that leaves a block no top can join
blocks: $(VENV)/installed
	rm -f $(BUILD)/.views
	$(PY) -m boxwell.build $(BUILD) --blocks

# the unit tests in parallel workers, each test file in one worker, so that a file's shared builds run once
unit: views
	@start=$$(date +%s); status=0; $(PY) -m pytest -q -n $(UNIT_WORKERS) --dist loadfile tests || status=$$?; \
	  echo "time: unit tests $$(( $$(date +%s) - start )) s"; exit $$status

# every device of every laid-out block inside a closed ring of its well's tap
rings: views
	$(PY) -m boxwell.checks.ring_check $(BUILD)/gds --blocks

# outline, gate area and ratio of each laid-out block against its share of the area budget
outline: views
	$(PY) -m boxwell.checks.outline $(BUILD)

# each monitor's outline: laid-out blocks from their LEF, the rest at a laid-out block's ratio, and the top
# wiring; an estimate over the limit passes only while the area row stands open in signoff/pending
estimate: views
	$(PY) -m boxwell.checks.estimate $(BUILD) --pending signoff/pending

# the extracted netlists of the laid-out blocks, which the study's extracted benches simulate
extracted: views
	for cell in delay_line mode_switches follower; do signoff extract signoff/nbti_monitor.toml $$cell || exit 1; done
	for variant in $(VARIANTS); do signoff extract signoff/nbti_monitor.toml extractor_$$variant -D variant=$$variant \
	  -D top=nbti_monitor_$$variant || exit 1; done

# the study's runs, each kept as doc/runs/RUN/VARIANT.csv, then its tables; not part of make test
RUN := benches/study_run.sh
study: views
	$(RUN) study core "extract aging line supply vcdl rail budget tempco shares"
	$(RUN) study always_on "extract aging line supply vcdl rail budget tempco shares"
	$(RUN) supply_range core "extract aging line" --at vdd=1.14,1.2,1.26
	$(RUN) supply_range always_on "extract aging line" --at vdd=1.14,1.2,1.26
	$(RUN) supply_range always_on_l025 "extract aging line" --at vdd=1.14,1.2,1.26
	$(RUN) mismatch core mismatch --corner tt_27,ss_m40,ff_125 --samples 40
	$(RUN) mismatch always_on mismatch --corner tt_27,ss_m40,ff_125 --samples 40
	$(RUN) cold_samples core aging --corner ss_m40,ff_m40 --at vdd=1.14 --samples 40
	$(RUN) cold_samples always_on aging --corner ss_m40,ff_m40 --at vdd=1.14 --samples 40
	$(RUN) cold_samples always_on_l025 aging --corner ss_m40,ff_m40 --at vdd=1.14 --samples 40
	$(RUN) subtraction core_subtraction "vcdl supply extract"
	$(RUN) study core_loop "extract aging line supply budget vcdl"
	$(RUN) study always_on_loop "extract aging line supply budget vcdl"
	$(RUN) supply_range core_loop "extract aging line" --at vdd=1.14,1.2,1.26
	$(RUN) supply_range always_on_loop "extract aging line" --at vdd=1.14,1.2,1.26
	$(RUN) mismatch core_loop mismatch --corner tt_27 --samples 40
	$(RUN) mismatch always_on_loop mismatch --corner tt_27 --samples 40
	$(RUN) cold_samples core_loop aging --corner ss_m40,ff_m40 --at vdd=1.14 --samples 40
	$(RUN) cold_samples always_on_loop aging --corner ss_m40,ff_m40 --at vdd=1.14 --samples 40
	for variant in core always_on core_loop always_on_loop; do $(RUN) gate $$variant gate --corner tt_27 || exit 1; done
	$(MAKE) extracted-runs
	$(MAKE) tables

# the whole monitor's rows on the extracted top beside the schematic's, and the comparison of capacitance alone
# with resistance and capacitance at tt 27 C, ss -40 C and ff 125 C on both monitors; the extracted run is each
# variant's sign-off run
extracted-runs: views
	@set -e; for variant in $(VARIANTS); do \
	  $(RUN) schematic $$variant "extract aging line supply vcdl tempco"; \
	  $(RUN) schematic_samples $$variant mismatch --corner tt_27 --samples 40; \
	  signoff run signoff/nbti_monitor.toml -D variant=$$variant -D top=nbti_monitor_$$variant; \
	  mkdir -p doc/runs/extracted; \
	  cp build/signoff/nbti_monitor-$$variant/spec/values.csv doc/runs/extracted/$$variant.csv; done
	@set -e; for variant in $(VARIANTS); do \
	  $(RUN) capacitance $$variant "extract aging line vcdl" --extracted --corner tt_27,ss_m40,ff_125 -D parasitics=c; \
	  $(RUN) resistance $$variant "extract aging line vcdl" --extracted --corner tt_27,ss_m40,ff_125 -D parasitics=rc --samples 0; \
	  $(PY) -m boxwell.checks.parasitics doc/runs/capacitance/$$variant.csv doc/runs/resistance/$$variant.csv; done

# the study's result tables, written from doc/runs/
tables: $(VENV)/installed
	$(PY) -m boxwell.study_tables doc/monitor_study.rst doc/runs

# signoff exits 0 on PASS and OPEN, and 1 on FAIL or ERROR; the primitives and both monitors run side by side
signoff: signoff-primitives $(addprefix signoff-,$(VARIANTS))

signoff-primitives: views
	@start=$$(date +%s); status=0; signoff run signoff/primitives.toml -j 1 || status=$$?; \
	  echo "time: signoff primitives $$(( $$(date +%s) - start )) s"; exit $$status

signoff-%: views
	@start=$$(date +%s); status=0; \
	  signoff run signoff/nbti_monitor.toml -D variant=$* -D top=nbti_monitor_$* -j $(SIGNOFF_JOBS) || status=$$?; \
	  echo "time: signoff $* $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the checks share the machine's cores: the unit tests' workers and each monitor's sign-off run side by side,
# each job's output held together; signoff/pending is printed whatever they end in
test: views
	@status=0; $(MAKE) --no-print-directory -k -j $(TEST_JOBS) --output-sync=target unit rings outline estimate \
	  signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# copies the locked specification in while working; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf $(BUILD)
