# jeage

jeage writes Liberty for sky130_fd_sc_hd cells in which device age is a corner. Cells are
extracted from the kit GDS with Magic and characterised in ngspice (delay, transition, internal
energy, leakage per state and pin capacitance). At each aged corner every PMOS carries its own
NBTI threshold shift, from the reaction-diffusion model and the share of time its gate sits low
under a named workload, applied as a source in series with its gate. The Liberty is read by
OpenSTA and Yosys. The cells the specification names are nor3_4, a221oi_1, mux2i_2, fa_1 and
ebufn_4, and the support cells for mapping and paths are inv_1, nand2_1, inv_4, inv_6, inv_8,
nand2_2, nand2_4 and buf_4, at tt, age_1s, age_1e4s, age_1e8s, eol_uniform, eol_skewed, eol_idle and
eol_worst. What is not built or not met yet is listed in `signoff/pending`.

## 1 Commands

Two commands do all the set-up on a fresh machine and run the tests. The first builds, by
default, the CI sample into `build/lib/`: nor3_4, mux2i_2, inv_1 and nand2_1 at tt
(`signoff/jeage-ci.toml`), inv_1 at the three eol corners and the combined corner eol_worst
(`signoff/jeage-ci-aged.toml`), nand2_1 and buf_4 at eol_idle (`signoff/jeage-ci-map.toml`),
and the scan flip-flop sdfxtp_1 at tt with a fixed subset of its constraints on the committed
grid (`signoff/sdfxtp_1.toml`). Every extraction checks, net by net,
that the resistance netlist carries the capacitance of the capacitance-only one within 1 %.
The second runs the tests, which read what the first wrote.

    make
    make test

Among the tests, Yosys maps two small designs (a 4-bit ripple adder and four 2-to-1 muxes)
with the merged tt and eol_idle libraries, through ABC's classic mapper:
`abc -script +strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map -liberty LIB`.
Both designs map to library cells alone, and Yosys proves each equivalent to its source.
Yosys's default `abc -liberty LIB` stops on a library that holds no buffer cell, such as the
merged tt library of the CI sample.

Both commands create the Python environment in `.venv` on first use, and every make target
runs the tree's own `src` first on the path. `make merge CORNER=tt` joins the per-cell files of
a corner into `build/lib/tt.lib`, `make signoff` runs the sign-off of the CI sample, and `make
gates` then judges each cell's median against the kit and the accuracy rows of the pending
list. `make cell-medians` gives the per-cell and per-class kit medians of every release cell
at tt, written or left out (`reports/cell_medians.md`).

The ageing targets are the following. `make aged-netlists` writes the stress tables, shift tables
and aged netlists of every release cell and aged corner, `make idvg` runs the Id-Vg bench of the
aged netlists, `make shifts` writes `reports/shifts.md`, `make nbti-tables` writes the tables of
`doc/nbti_model.rst`, `make eol-worst` combines the end-of-life corners of the CI sample, and
`make fault-impact` characterises every timing table of one cell per planted fault, with the
fault and without (`reports/fault_impact.md`). `make release` builds every cell and corner of
`signoff/jeage.toml`, sdfxtp_1 included, and signs it off with `--release`, and `make
ageing-report` then writes `reports/ageing.md`, with the flip-flop's aged CLK to Q, setup, hold
and pulse width per corner. `make three-state-arcs` runs signoff's
liberty and arcs checks on ebufn_4 alone, `make three-state-load` builds ebufn_4 at tt and
compares OpenSTA's reading of its Z tables with direct ngspice runs (`reports/three_state_load.md`,
run by CI), and `make extraction-study` repeats the supply treatment and light-load studies of
the datasheet.

The flip-flop targets are the following. Every corner of sdfxtp_1 searches its setup, hold
and pulse width on one committed grid, `tech/constraint_grid.toml`, which `make
constraint-grid` makes from the rounds of added points at tt and eol_idle. It goes on from the
rounds that the committed grid records, and `jeage constraint-grid --restart` starts again on
the kit's grid. The release takes the constraints of tt and eol_idle from the last round's
data, which it refuses when they were searched on another grid or netlist, so a release on a
fresh machine first runs `jeage constraint-grid --restart`, which makes the committed grid
again with its data. `make flop`
builds sdfxtp_1 at tt with the CI subset of its constraints on that grid, and `make flop
CONSTRAINTS=all` with every search. An aged corner of sdfxtp_1 starts each search from the tt
value of the same subset, which must be built first. Each build checks every cell of every
table against direct searches, at the centre and the four edge midpoints at tt and eol_idle
and at the centres elsewhere, and prints its count of searches before it runs. `make
flop-report` reads the release's constraint data of every corner and writes
`reports/sdfxtp_1.md`, and `make trial-time` times one setup and one hold trial and the model
parse. `make z-capacitance` takes the disabled Z capacitance of ebufn_4 apart
(`reports/z_capacitance.md`). `make release` ends with sdfxtp_1 and `signoff run
signoff/sdfxtp_1.toml --release`.

The extraction targets are the following. `make extraction-repairs` compares the on-resistance
of the extracted inv_1 devices with the devices alone and simulates inv_1 at the first grid
point on every netlist from the extraction before the repairs to the bare kit schematic
(`reports/extraction_repairs.md`). `make kit-consistency` sets the bare kit schematic and the
extraction against the kit's tables at the two ends of the first slew row, for every built
cell and for the support candidates of `tech/kit.toml`, after `make cell-medians`
(`reports/kit_consistency.md`). `make step-control` compares the decks' maximum step with a
1 ps step on a221oi_1, inv_1 and nand2_1 (`reports/step_control.md`).

## 2 Tools

The flow needs the tools below on PATH and the kits under `$PDK_ROOT`.

| tool | use |
|---|---|
| Magic 8.3 | extraction with resistance and coupling capacitance |
| ngspice 45 | every simulation |
| OpenSTA and Yosys | reading the written Liberty, through signoff |
| signoff | the project's sign-off of the written models |

Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. Items that are not built
or not met yet stand in `signoff/pending`, one row each with its reason, and CI prints that list.

## 3 Python packages

The package `jeage` imports numpy, scipy, pandas, matplotlib, pytest and liberty-parser. Every
one of them is served by the package registry under that name, so none was replaced.

## 4 Documents

The datasheet is `doc/datasheet.rst`. The project's record of the design review findings is
`doc/design_review.rst`, the derivation of the NBTI shift is `doc/nbti_model.rst`, and short
reports of measured figures are under `reports/`. Committed Liberty samples are under `liberty/`.
