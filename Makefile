# shuntpeak — IR-UWB receive front end on IHP SG13G2.
# `make` runs every milestone bench and writes the design notes; `make test` runs the tests.
SHELL := /bin/bash
PY_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
# Tools must see the IHP kit, whatever PDK the machine sets globally.
export PDK := ihp-sg13g2
export MPLBACKEND := Agg

.PHONY: all venv test test-long lna lna_nc comparator layout size-lna clean kpex

all: lna_nc lna comparator layout

$(STAMP): requirements.txt
	$(PY_BOOT) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $(STAMP)

venv: $(STAMP)

# LNA milestone 1: corner check (exit status is the verdict), then plots and docs/lna.md
lna: $(STAMP)
	$(PY) -m shuntpeak report lna
	$(PY) -m shuntpeak check lna --corners tt,slow,fast,sf,fs

lna_nc: $(STAMP)
	$(PY) -m shuntpeak report lna_nc

comparator: $(STAMP)
	$(PY) -m shuntpeak check comparator

# Physical verification of the composite cell (nmos, rppd, cap_cmim, spiral): DRC, LVS,
# spiral geometry check, extraction with the spiral models stitched in.
layout: $(STAMP)
	$(PY) -m shuntpeak drc composite
	$(PY) -m shuntpeak lvs composite
	$(PY) -m shuntpeak geomcheck composite
	$(PY) -m shuntpeak pex composite

# Re-derive the LNA sizing (hand start, then scipy over three corners); rewrites sizing.yaml.
size-lna: $(STAMP)
	$(PY) -m shuntpeak size lna --from-hand

# Short form of every bench (CI).
test: $(STAMP)
	$(PY) -m pytest -q tests

# Long form: full corner sweeps and full Monte Carlo.
test-long: $(STAMP)
	SHUNTPEAK_LONG=1 $(PY) -m pytest -q tests

# klayout-pex (second extraction engine: python -m shuntpeak pex CELL --engine kpex).
# It needs Python >= 3.12, so it gets its own venv.
KPEX_PY ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV := .venv-kpex
$(KPEX_VENV)/.installed: requirements-kpex.txt
	$(KPEX_PY) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q -r requirements-kpex.txt
	touch $@

kpex: $(KPEX_VENV)/.installed

clean:
	rm -rf build
