# =============================================================================
# Makefile    build, tests and sign-off of the Docafe channel
# =============================================================================
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid check test signoff channel clean

all: gmid

# ---------------------------------------------------------------- gm/ID tables
gmid: build/gmid/gmid_hv_nmos_tt_27C.csv

build/gmid/gmid_hv_nmos_tt_27C.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid --corner tt --temp 27
	$(PYTHON) tools/gmid.py build/gmid --corner ss --temp -40
	$(PYTHON) tools/gmid.py build/gmid --corner ff --temp 85

# ---------------------------------------------------------------- tests and sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in \
	    *"SIGNOFF PASS"*|*"SIGNOFF OPEN"*) ;; \
	    *) status=1 ;; \
	  esac; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------- main job
channel:
	signoff sim signoff/docafe.toml channel --corner typical

clean:
	rm -rf build
