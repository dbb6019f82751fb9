PYTHON ?= python3
CONFIG := signoff/skirl.toml

.PHONY: setup test signoff sweep table mismatch supply crossings pending rules

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

sweep:
	$(PYTHON) -m skirl.sweep runs/code_sweep.md

rules:
	$(PYTHON) -m layout.rules build/skirl_core.gds --cell skirl_core

table:
	$(PYTHON) -m skirl.sweep --table

mismatch:
	$(PYTHON) -m skirl.records mismatch --corner slow_hot --samples 300

supply:
	$(PYTHON) -m skirl.records supply

crossings:
	$(PYTHON) -m skirl.records crossings
