PYTHON ?= python3
BUILD ?= build

# pytest runs on every core that the process may use, as signoff does
WORKERS ?= $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

.PHONY: all install layout models views test clean

all: install layout models views

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# only GDS, netlists and the own extraction from the sources in this folder; the faults rebuild
# with this, so that each is judged on its own extraction
layout:
	$(PYTHON) -m thali.build --out $(BUILD)
	$(PYTHON) -m thali.extraction --config signoff/tia.toml --build $(BUILD) \
		--define core_extracted= --define tia_extracted= tia_core tia

# photodiode model and PRBS7 source, committed beside their generator
models:
	$(PYTHON) -m thali.photodiode --out $(BUILD)/models

# hand-over views of the TIA; the committed copies in views/ are compared with these
views: layout
	$(PYTHON) -m thali.views.lef --build $(BUILD) --out $(BUILD)/views
	$(PYTHON) -m thali.views.symbol --out $(BUILD)/views
	openvaf views/tia.va -o $(BUILD)/views/tia.osdi

# signoff runs even when pytest fails, so that one run shows both
test: all
	@status=0; \
	$(PYTHON) -m pytest -q -n $(WORKERS) || status=1; \
	signoff run signoff/tia.toml || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
