# shuntpeak

An impulse-radio UWB (3.1–10.6 GHz) receive front end on the IHP SG13G2 open PDK,
1.2 V CMOS only: LNA, squaring energy detector, gm-C integrate-and-dump, clocked
StrongARM comparator, shared bias cell. Python package `shuntpeak/`; ngspice, KLayout
and the kit's DRC/LVS decks from `$PDK_ROOT` (default `/opt/pdk`).

## Set-up (a fresh machine of the `chip` kind)

    make          # creates .venv, runs every milestone bench, writes docs and build/ results
    make test     # creates .venv, runs the tests (short form of every bench; this is CI)

`make test-long` runs the long forms (full corner sweeps, full Monte Carlo, the full
layout sweep). `make size-lna` re-derives the LNA sizing (hand start, then scipy over five
corners; about 15 minutes on 8 cores). `make kpex` installs klayout-pex, the second
extraction engine. Everything generated goes to `build/` (git-ignored).

## Design notes

- `docs/lna.md` — the LNA: netlist, sizing, spirals, hand analysis vs ngspice, spec table
  with the brief's figures, corner results, comparison with the noise-cancelling LNA
- `docs/lna_nc.md` — the comparison LNA (paper 001 topology on SG13G2)
- `docs/comparator.md` — the clocked StrongARM comparator
- `docs/layout_flow.md`, `docs/extraction.md` — generators, DRC/LVS, spiral geometry check, PEX

## Layout of the code

- `shuntpeak/pdk.py` — kit location, tool environment, corners
- `shuntpeak/spice.py` — jinja2 decks, ngspice runs, result reading
- `shuntpeak/spec.py` — spec files, checks, datasheets
- `shuntpeak/spiral.py` — lumped spiral model from drawn geometry
- `shuntpeak/blocks/<block>/` — one folder per block: netlist template, sizing, benches, spec
- `shuntpeak/layout/`, `shuntpeak/verify/` — gdstk generators; DRC, LVS, geomcheck, PEX
- `docs/` — design notes and committed plots

Command line (`.venv/bin/python -m shuntpeak …`): `check lna [--corners tt,slow,fast]
[--quick] [--fault NAME]`, `size lna`, `report lna`, `check comparator`, `report lna_nc`,
`drc|lvs|geomcheck|pex CELL` (CELL a registry name such as `nmos_w10_l0.13_ng4`,
`spiral_n3_w4_s2.1_d40` or `composite`).
