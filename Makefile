# boxwell-sense: `make` builds every view into build/, `make test` runs the unit tests and sign-off

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
VARIANTS := core always_on

.PHONY: all views test unit rings outline estimate extracted signoff pending lock clean

all: views

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(VENV)/installed
	$(PY) -m boxwell.build $(BUILD)

unit: views
	$(PY) -m pytest -q tests

# every device of every laid-out block inside a closed ring of its well's tap
rings: views
	$(PY) -m boxwell.ring_check $(BUILD)/gds --blocks

# outline, gate area and ratio of each laid-out block against its share of the area budget
outline: views
	$(PY) -m boxwell.outline $(BUILD)

# each monitor's outline: laid-out blocks from their LEF, the rest at a laid-out block's ratio, and the top
# wiring; an estimate over the limit passes only while the area row stands open in signoff/pending
estimate: views
	$(PY) -m boxwell.estimate $(BUILD) --pending signoff/pending

# the extracted netlists of the laid-out blocks, which the study's extracted benches simulate
extracted: views
	for cell in delay_line mode_switches follower; do signoff extract signoff/nbti_monitor.toml $$cell || exit 1; done

# signoff exits 0 on PASS and OPEN, and 1 on FAIL or ERROR
signoff: views
	signoff run signoff/primitives.toml
	@set -e; for variant in $(VARIANTS); do \
	  signoff run signoff/nbti_monitor.toml -D variant=$$variant -D top=nbti_monitor_$$variant; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit rings outline estimate signoff pending

# copies the locked specification in while working; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf $(BUILD)
