# spanlock build and checks

CONFIG := signoff/spanlock.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

# benches under signoff call python3, so the project's environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test unit rtl signoff lock osc plots pending venv clean

all: rtl

-include rtl/rtl.mk

# Python environment from requirements.txt, made once and reused
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# unit tests of the measurements and fits
unit: venv
	$(PYTHON) -m pytest -q tests

# whole sign-off, then the open items
signoff: venv
	@signoff run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit rtl-test signoff

# transistor lock run at the typical corner
lock: venv
	signoff sim $(CONFIG) loop --corner tt

osc: venv
	signoff sim $(CONFIG) osc --corner tt

# plots for the README from the last lock and osc runs
plots: venv
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
