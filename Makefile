PYTHON ?= python3
CONFIG := signoff/skirl.toml

.PHONY: setup test signoff sweep pending rules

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
