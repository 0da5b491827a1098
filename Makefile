# =============================================================================
# Makefile    build, tests and sign-off of the Docafe channel
# =============================================================================
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid layout extract layout_png rules check test signoff channel overload opseeds noise_hot clean

all: gmid layout extract

# ---------------------------------------------------------------- gm/ID tables
gmid: build/gmid/gmid_hv_nmos_tt_27C.csv

build/gmid/gmid_hv_nmos_tt_27C.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid --corner tt --temp 27
	$(PYTHON) tools/gmid.py build/gmid --corner ss --temp -40
	$(PYTHON) tools/gmid.py build/gmid --corner ff --temp 85

# ---------------------------------------------------------------- drawn preamp core
layout: build/gds/preamp.gds

build/pcells/preamp_pcells.gds: layout/pcells.py
	$(KLAYOUT_PYTHON) layout/pcells.py $@

build/gds/preamp.gds: layout/preamp.py build/pcells/preamp_pcells.gds
	$(PYTHON) layout/preamp.py build/pcells/preamp_pcells.gds $@

# Magic's netlist of the core, and the copy with its fingers merged that the
# channel's benches simulate
extract: build/extracted/preamp_merged.spice

build/extracted/preamp.spice: build/gds/preamp.gds circuits/preamp.spice
	signoff extract signoff/preamp.toml preamp

build/extracted/preamp_merged.spice: build/extracted/preamp.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

layout_png: build/gds/preamp.gds
	klayout -zz -r layout/snapshot.py -rd gds=build/gds/preamp.gds -rd png=doc/preamp_layout.png -rd size=900

# LU.b and wide-metal spacing on the drawn core; never rebuilds the GDS
rules:
	$(PYTHON) tools/layout_rules.py build/gds/preamp.gds

# ---------------------------------------------------------------- tests and sign-off
check: test rules signoff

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

# ---------------------------------------------------------------- design runs outside CI
# dead time after 100 and 400 fC in range B, full-scale rate in range A
overload:
	for corner in typical slow fast; do \
	  signoff sim signoff/docafe.toml overload --corner $$corner || exit 1; \
	done

# operating point over 64 seeds a corner on every core;
# OPSEEDS_FLAGS="--samples 4 -j 2" for a short try
OPSEEDS_FLAGS ?=
opseeds:
	$(PYTHON) tools/op_seeds.py $(OPSEEDS_FLAGS)

# range B noise at 85 C with 150 nA of leakage, for the datasheet; not a row.
# enc_b is specified with the 1 nA detector, so its rows miss here and
# signoff sim exits 1; any other failure (2, a crash) stops the target.
noise_hot:
	@signoff sim signoff/docafe.toml noise --corner typical,slow,fast --at temp=85 --at leakage=150e-9 --out build/signoff/noise_hot; \
	status=$$?; [ $$status -le 1 ] || exit $$status; \
	grep -H '^enc_e = ' build/signoff/noise_hot/spec/noise/*/run.log

clean:
	rm -rf build
