# ==============================================================================
# Makefile: ridgedrive build, benches and checks
# ==============================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all setup build sizing typical test signoff check bench clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: sizing

sizing: build/sizing/gmid.csv

build/sizing/gmid.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/sizing --jobs 4

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------
typical: setup build
	for bench in idle tone4k fullscale; do \
	  signoff sim signoff/ridgedrive.toml $$bench --corner tt || exit 1; \
	done

# One bench at one corner while designing: make bench BENCH=idle CORNER=slow_cold
bench: build
	signoff sim signoff/ridgedrive.toml $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
