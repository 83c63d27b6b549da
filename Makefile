# spanlock build and checks

PYTHON ?= python3
CONFIG := signoff/spanlock.toml

.PHONY: all test unit rtl signoff lock osc plots pending clean

all: rtl

-include rtl/rtl.mk

# unit tests of the measurements and fits
unit:
	$(PYTHON) -m pytest -q tests

# whole sign-off, then the open items
signoff:
	@signoff run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: unit rtl-test signoff

# transistor lock run at the typical corner
lock:
	signoff sim $(CONFIG) loop --corner tt

osc:
	signoff sim $(CONFIG) osc --corner tt

# plots for the README from the last lock and osc runs
plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
