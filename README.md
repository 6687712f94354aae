# shuntpeak

An impulse-radio UWB (3.1–10.6 GHz) receive front end on the IHP SG13G2 open PDK,
1.2 V CMOS only: LNA, squaring energy detector, gm-C integrate-and-dump, clocked
StrongARM comparator, shared bias cell. Python package `shuntpeak/`; ngspice, KLayout
and the kit's DRC/LVS decks from `$PDK_ROOT` (default `/opt/pdk`).

## Set-up (a fresh machine of the `chip` kind)

    make          # creates .venv, checks every block at tt and its worst corners, writes the design notes
    make test     # creates .venv, runs the tests (short form of every bench; this is CI)

`make test` is what CI runs (`.ci/run`: it installs the Debian packages it uses, checks the
tools with one line for each that is missing, runs the tests and prints the list of unmet
figures). Nothing is skipped: a missing tool or kit stops the run with one line naming it.
The tests run in two processes, longest file first by its measured cost (`tests/costs.yaml`);
each design's extraction flow (layout, DRC, LVS, PEX) runs once per test run and is shared by
every test file that needs it (`tests/shared_flows.py`). Every run prints a time table (per
test file, per process, per design against its share of the 2 × 40 min budget) and writes it
to `build/test_times.json`; `python tests/costs.py update` copies those seconds into
`tests/costs.yaml`.
`make test-long` runs the long forms (tests/ with SHUNTPEAK_LONG=1 and the long-only tests of
tests_long/: every block over the full 135-corner matrix, full Monte Carlo, the full layout
sweep); `make pvt BLOCK=lna` the matrix of one block.
`make size-lna` re-derives the LNA sizing over tt and its recorded worst corners. `make ber` runs the
pulse-detection bench's long form (BER curve and sensitivity of the whole chain at transistor
level; `python -m shuntpeak.blocks.system.ber --help`; `make ber CORNERS=tt,extremes BITS=128` for the
chain's recorded worst corners, 128 bits a point: about 50 min a corner on 5 processes). `make system-worst` ranks all 135 corners for the chain's
sensitivity (its `.noise` and the squarer's and integrator's full-matrix rows). `make test`
runs the test files in `TEST_PROCS` processes (default 2). `make kpex`
installs klayout-pex, the second extraction engine. Everything generated goes to `build/`
(git-ignored).

## The list of unmet figures

    shuntpeak unmet [--strict]      # printed at the end of every CI run and of `make`

One table of every spec row that misses wherever it was measured (corner, schematic or
extracted, worst figure, limit, margin) and every item of the specification that is not built yet (a
block's view, the full front-end layout, a planted fault that fails less than it must, an
ideal element standing in for a block, an option). It is computed, never typed: the
checklist `shuntpeak/checklist.yaml` joined with the committed records of the last measurements
(spec.yaml `extremes`, `matrix`, `also_missed`, `supply`, `ber`; `tests/cases/*_extracted.*`),
with what the planted faults' tests measured in this tree (`build/faults/`, below) and with the
checks `make` recorded as missed; every recorded value
is judged again against its limit. A row is printed `out of reach` instead of `miss` only with a
written analysis and three recorded attempts (spec.yaml `out_of_reach`). `--strict` exits 1
while the list holds an item: no release, tag or sign-off claim before that.
`check` writes each multi-corner run as such a record (`record.yaml` beside its results).

## One interface for every block

    shuntpeak check BLOCK [--corners SET] [--source schematic|extracted] [--quick]
                          [--rows ID,...] [--seeds N] [--workers N]
    shuntpeak report BLOCK          # the design note, from the last check
    shuntpeak tools                 # one line for each missing tool or kit file (exit 2)
    shuntpeak --help                # the blocks and the commands each supports

(`shuntpeak` is the console script of `pyproject.toml`; `.venv/bin/python -m shuntpeak` is
the same.) Corner sets: `tt`; a corner `mos/res/cap/temp[/vdd]` such as `ss/wcs/bcs/85` or
`tt/typ/typ/27/1.14`; `extremes`, the block's worst corners found from the full matrix and
recorded with their evidence in its `spec.yaml`; `pvt`, all 135 corners at 1.2 V; `vdd`, tt
and each extreme at 1.14 and 1.26 V. `--source extracted` lays the block out, runs DRC, LVS
against the netlist the benches simulate, the spiral geometry check and PEX, then the same
benches on the extracted netlist; it refuses to simulate a layout that is not clean.
`--rows` judges only the rows named and runs only the benches they need (blocks whose
`measure` takes `rows`).
Exit status: 0 pass, 1 a check ran and missed, 2 a refusal (one line: unknown block, corner,
row or cell, impossible spiral, missing kit or a kit other than ihp-sg13g2 in
`SHUNTPEAK_PDK`, `report` before `check`).

Each block folder `shuntpeak/blocks/BLOCK/` has the same parts: `netlist.py` (`build()`,
the one source of the simulated netlist and of the LVS reference; it holds the design and
nothing else), `measure.py`
(`measure(netlist, corners, opts)`: its benches on any netlist), `spec.yaml` (rows with
min/typ/max, the specification's figure and the reason, pins, `extremes`), `layout.py` when it has one,
`report.py`. Results and a datasheet (schematic and extracted side by side) go to
`build/BLOCK/`.

## Planted faults

A planted fault is a deliberate bug kept with the tests, never a switch in the product: a patch
`tests/faults/<design>/<fault>.patch` (its first line says that it is a deliberate test bug and
what it breaks). Its test (`tests/planted.py`) copies the tree, applies the patch (`git apply
--check` first: a patch that no longer applies fails its test, named), and runs the real command
in the copy (`python -m shuntpeak check|drc|lvs|geomcheck ...`, the copy importing its own
package). `tests/faults/faults.yaml` holds what each must fail and why, never a result; each test
writes what it measured to `build/faults/`, and `shuntpeak unmet` lists a fault that fails less
than it must. `tests/test_planted.py` scans the package for fault switches (parameters,
keywords, tables, options, cell-name tokens, template text). To write a new one: copy the file,
plant the bug in the copy, `python tests/faults/mkpatch.py DESIGN/FAULT "what it breaks"
PATH=COPY`.

## Design notes

- `docs/lna.md` — the LNA: netlist, sizing, spirals, hand analysis vs ngspice, spec table
  with the specification's figures, tt and worst-corner results, the full-matrix table, comparison
- `docs/lna_nc.md` — the comparison LNA (Zhao et al.'s topology on SG13G2)
- `docs/comparator.md` — the clocked StrongARM comparator (generated from its last check)
- `docs/bias.md` — the shared bias cell
- `docs/integrator.md` — the gm-C integrate-and-dump; `docs/system.md` — the system frame
  (written by `python -m shuntpeak.system`)
- `docs/pulse_bench.md` — the pulse-detection bench: Gaussian monocycles through the five
  blocks at transistor level, BER and sensitivity (`check system`, `make ber`)
- `docs/layout_flow.md`, `docs/extraction.md` — generators, DRC/LVS, spiral geometry check, PEX
- `docs/ci.md` — what each CI short form must catch and how it is sized; shared flows, batched DRC

## Layout of the code

- `shuntpeak/pdk.py` — kit location, tool environment, corners and corner sets
- `shuntpeak/block.py`, `shuntpeak/check.py` — the block interface and the one check
- `shuntpeak/spice.py` — jinja2 decks, ngspice runs, result reading
- `shuntpeak/spec.py` — spec files, verdicts, worst corners, datasheets
- `shuntpeak/checklist.yaml`, `shuntpeak/unmet.py` — the specification as a checklist; the list of unmet figures
- `shuntpeak/rfbench.py`, `shuntpeak/rfplots.py` — the RF benches (scikit-rf) and their plots
- `shuntpeak/spiral.py` — lumped spiral model from drawn geometry
- `shuntpeak/blocks/<block>/` — one folder per block (above)
- `shuntpeak/layout/`, `shuntpeak/verify/` — gdstk generators; DRC, LVS (`cdl.py` turns the
  simulated netlist into the LVS reference), geomcheck, PEX, and `flow.py` (layout → extracted
  netlist)
