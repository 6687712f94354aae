# shuntpeak — IR-UWB receive front end on IHP SG13G2.
# `make` runs every milestone bench and writes the design notes; `make test` runs the tests.
SHELL := /bin/bash
COMMA := ,
PY_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
# Tools must see the IHP kit, whatever PDK the machine sets globally.
export PDK := ihp-sg13g2
export MPLBACKEND := Agg
# Nothing is written to HOME (CI runs with an empty one): matplotlib's and pip's caches live in build/.
export MPLCONFIGDIR := $(CURDIR)/build/.cache/matplotlib
export PIP_CACHE_DIR := $(CURDIR)/build/.cache/pip

.PHONY: all sysdeps venv test test-long pvt lna lna_nc comparator composite layout size-lna clean kpex system system-worst ber bias squarer integrator lna-layout

# Every block: its check at tt and its recorded worst corners, then its design note from
# that check. A block that misses a row still gets its note (the verdict is in the note and
# in build/BLOCK/BLOCK_datasheet.md); `make` ends non-zero if any check missed.
# The run ends with the one list of unmet figures (python -m shuntpeak unmet), which takes in the
# checks this run recorded as missed (build/.failed).
all: lna_nc lna lna-layout comparator composite layout bias squarer integrator system
	$(PY) -m shuntpeak unmet
	@if [ -s build/.failed ]; then echo "checks that missed: $$(cat build/.failed)"; rm -f build/.failed; exit 1; fi

# Debian packages the project uses beyond the machine's image: pdftotext (the kit's process
# specification, tests/test_spiral.py) and the venv module of Debian's Python (klayout-pex's venv).
# Installed once (as root, as on this kind of machine); .ci/run runs `apt-get update` first.
APT_PKGS := poppler-utils python3-venv
sysdeps:
	@dpkg -s $(APT_PKGS) >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	  apt-get install -y -qq --no-install-recommends $(APT_PKGS) >/dev/null; }

$(STAMP): requirements.txt requirements-dev.txt pyproject.toml
	$(PY_BOOT) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements-dev.txt
	# the `shuntpeak` console script (editable: the checkout is the package)
	$(PY) -m pip install -q --no-deps -e .
	touch $(STAMP)

venv: $(STAMP)

CHECK = mkdir -p build; $(PY) -m shuntpeak check
# a check that runs and misses is recorded, the note is still written; a refusal stops make
define check_or_record
	$(CHECK) $(1) || { rc=$$?; [ $$rc -eq 1 ] && echo "$(1)" >> build/.failed || exit $$rc; }
endef

lna: $(STAMP)
	$(call check_or_record,lna --corners tt$(COMMA)extremes)
	$(PY) -m shuntpeak report lna

# The whole LNA laid out (issue 10): the cell and its picture, DRC (full deck + antenna), LVS
# against the simulated netlist, spiral geometry, PEX, then the extracted check at tt and the
# recorded worst corners (build/lna/lna_datasheet.md: schematic and extracted side by side).
lna-layout: $(STAMP)
	$(PY) -m shuntpeak.blocks.lna.layout --png docs/img/lna_layout.png
	$(PY) -m shuntpeak drc lna
	$(PY) -m shuntpeak lvs lna
	$(PY) -m shuntpeak geomcheck lna
	$(PY) -m shuntpeak pex lna
	$(call check_or_record,lna --corners tt$(COMMA)extremes --source extracted --quick)

lna_nc: $(STAMP)
	$(call check_or_record,lna_nc --corners tt$(COMMA)ss/wcs/wcs/85$(COMMA)ff/bcs/bcs/-40)
	$(PY) -m shuntpeak report lna_nc

comparator: $(STAMP)
	$(call check_or_record,comparator --corners tt$(COMMA)extremes)
	$(PY) -m shuntpeak report comparator

# The bias cell (issues 8, 21): its check at tt and the recorded worst corners, then its layout,
# DRC, LVS, PEX and the same check on the extracted netlist (build/bias/bias_datasheet.md puts
# the two side by side).
bias: $(STAMP)
	$(call check_or_record,bias --corners tt$(COMMA)extremes)
	$(call check_or_record,bias --source extracted --corners tt$(COMMA)extremes)
	$(PY) -m shuntpeak.views lef bias
	$(PY) -m shuntpeak.views veriloga bias

squarer: $(STAMP)
	$(call check_or_record,squarer --corners tt$(COMMA)extremes --quick)

integrator: $(STAMP)
	$(call check_or_record,integrator --corners tt$(COMMA)extremes --quick)
	$(PY) -m shuntpeak report integrator

# the pulse-detection bench: the chain at transistor level, CI form at tt and its recorded worst
# corner, then its note (docs/pulse_bench.md) and the system frame (docs/system.md)
system: $(STAMP)
	$(call check_or_record,system --corners tt$(COMMA)extremes --quick)
	$(PY) -m shuntpeak report system
	$(PY) -m shuntpeak.system

# long form of the pulse bench: the BER curve and the sensitivity at tt (CORNERS=... for more)
# (BITS a point: 48 resolve the implementation loss to about ±1 dB, 128 to a few tenths)
CORNERS ?= tt
BITS ?= 64
ber: $(STAMP)
	$(PY) -m shuntpeak.blocks.system.ber --corners $(CORNERS) --bits $(BITS)
	$(PY) -m shuntpeak report system

# the chain's worst corners for sensitivity over the full matrix: the chain's .noise at every
# corner and the squarer's and integrator's full-matrix rows (run their `make pvt` first, --quick)
system-worst: $(STAMP)
	$(PY) -m shuntpeak.blocks.system.worst --corners pvt

# the stand-in for the extracted flow: layout, DRC, LVS, geomcheck, PEX, the same bench
composite: $(STAMP)
	$(call check_or_record,composite --corners tt$(COMMA)extremes --source extracted)

# Physical verification of the composite cell (nmos, rppd, cap_cmim, spiral): DRC, LVS,
# spiral geometry check, extraction with the spiral models stitched in.
layout: $(STAMP)
	$(PY) -m shuntpeak drc composite
	$(PY) -m shuntpeak lvs composite
	$(PY) -m shuntpeak geomcheck composite
	$(PY) -m shuntpeak pex composite

# Re-derive the LNA sizing (hand start, then scipy over tt and the recorded worst corners).
size-lna: $(STAMP)
	$(PY) -m shuntpeak size lna --from-hand

# Short form of every bench (CI). The test files run in TEST_PROCS processes, one file per
# process at a time (pytest-xdist --dist loadfile: a file's module fixtures are built once),
# longest file first by its measured cost (tests/costs.yaml; --no-loadscope-reorder keeps that
# order); each design's extraction flow runs once per run, shared by every file and process
# (tests/shared_flows.py). Every run ends with the time table (per file, per process, per
# design against its budget); `python tests/costs.py update` takes the last run's seconds into
# tests/costs.yaml. Nothing is skipped: a missing tool stops the run with one line naming it.
TEST_PROCS ?= 2
PYTEST_DIST := -n $(TEST_PROCS) --dist loadfile --no-loadscope-reorder
test: sysdeps $(STAMP) kpex
	$(PY) -m shuntpeak tools
	$(PY) -m pytest -q $(PYTEST_DIST) --durations=25 tests

# Long form: the tests above in their long variants (SHUNTPEAK_LONG=1: the full PVT matrix, full
# Monte Carlo, the full layout sweep) and the long-only tests of tests_long/.
test-long: sysdeps $(STAMP) kpex
	$(PY) -m shuntpeak tools
	SHUNTPEAK_LONG=1 $(PY) -m pytest -q $(PYTEST_DIST) tests tests_long

# The full matrix of one block: make pvt BLOCK=lna
pvt: $(STAMP)
	$(PY) -m shuntpeak check $(BLOCK) --corners pvt

# klayout-pex (second extraction engine: python -m shuntpeak pex CELL --engine kpex).
# It needs Python >= 3.12, so it gets its own venv, from Debian's Python (3.13 on this kind).
KPEX_PY ?= /usr/bin/python3
KPEX_VENV := .venv-kpex
$(KPEX_VENV)/.installed: requirements-kpex.txt
	$(KPEX_PY) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q -r requirements-kpex.txt
	touch $@

kpex: $(KPEX_VENV)/.installed

clean:
	rm -rf build
