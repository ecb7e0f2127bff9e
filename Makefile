# BEICOR: benches, tests and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup reference test pytest signoff resistors decoder clean

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# whole reference at typical: vref in both ranges and the supply current
reference: setup
	signoff sim signoff/beicor.toml function --corner tt_27C_1v20

pytest: setup
	$(PYTHON) -m pytest -q tests

# pytest, then every configuration; OPEN passes, FAIL and ERROR do not
signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

resistors: setup
	$(PYTHON) spice/resistors.py

decoder:
	python3 spice/decoder.py

clean:
	rm -rf build
