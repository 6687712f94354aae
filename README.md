# shuntpeak

An impulse-radio UWB (3.1–10.6 GHz) receive front end on the IHP SG13G2 open PDK,
1.2 V CMOS only: LNA, squaring energy detector, gm-C integrate-and-dump, clocked
StrongARM comparator, shared bias cell. Python package `shuntpeak/`; ngspice, KLayout
and the kit's DRC/LVS decks from `$PDK_ROOT` (default `/opt/pdk`).

## Set-up (a fresh machine of the `chip` kind)

    make          # creates .venv, runs every milestone bench, writes docs and build/ results
    make test     # creates .venv, runs the tests (short form of every bench; this is CI)

`make test-long` runs the long forms (full corner sweeps, full Monte Carlo).
Everything generated goes to `build/` (git-ignored).

## Layout of the code

- `shuntpeak/pdk.py` — kit location, tool environment, corners
- `shuntpeak/spice.py` — jinja2 decks, ngspice runs, result reading
- `shuntpeak/spec.py` — spec files, checks, datasheets
- `shuntpeak/spiral.py` — lumped spiral model from drawn geometry
- `shuntpeak/blocks/<block>/` — one folder per block: netlist template, sizing, benches, spec
- `shuntpeak/layout/`, `shuntpeak/verify/` — gdstk generators; DRC, LVS, geomcheck, PEX
- `docs/` — design notes and committed plots

Command line: `python -m shuntpeak check lna [--corners tt,slow,fast] [--quick]`,
`check comparator`, `drc|lvs|geomcheck|pex CELL`.
