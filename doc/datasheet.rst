===============
jeage datasheet
===============

1 Design
========

jeage writes Liberty for sky130_fd_sc_hd cells in which the age of the
devices is a corner. This release holds the age-zero flow, which extracts each
cell from the kit GDS with Magic 8.3, characterises it in ngspice 45 at the tt
corner (1.80 V, 25 C, model section tt of the combined sky130 library) and
writes one Liberty file per cell and corner. The ageing corners, workloads and
studies of the architecture are not built yet and stand in
``signoff/pending``. Each cell carries delay and transition tables, internal
energy tables, leakage per input state and pin capacitance.

Each stage reads one input from disk and writes one output, so any stage can
be rerun alone. The stages of this release are listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Output
     - Tool
   * - extract
     - ``build/netlist/tt/CELL.sp``
     - Magic, ``decks/magic/extract.tcl``
   * - characterise
     - ``build/measure/tt/CELL.json``
     - ngspice, ``decks/spice/arc.sp``
   * - liberty
     - ``build/lib/tt/CELL.lib``
     - Python with liberty-parser
   * - merge
     - ``build/lib/tt.lib``
     - ``make merge``

2 Normal operation
==================

``make`` builds the CI sample named in ``signoff/jeage-ci.toml``, and
``make test`` runs the tests. ``make library CONFIG=signoff/jeage.toml``
builds every cell of the release configuration. Before any simulation the
flow prints, for each cell, the count of side states and of the screening and
full-grid jobs and transients. Results are cached in ``build/cache`` under the
SHA-256 of the deck text, the ngspice version and every included file, so an
interrupted build resumes where it stopped.

Only a run of ``signoff run`` that ends in SIGNOFF PASS is signed off. A cell
whose model misses an accuracy gate is written to ``build/lib/left_out/``
instead of the corner's library, and its row in ``signoff/pending`` names it
with its measured error.

3 Extraction
============

Magic reads the kit GDS, extracts the cell flat with coupling capacitance, and
runs ``extresist`` with resistance on the signal nets while the supply nets
VPWR, VGND, VPB and VNB stay lumped. ``ext2spice`` writes the netlist with
``cthresh 0`` and ``extresist on``. The ``.subckt`` line is rewritten to the
port order of the kit's schematic netlist. A product check compares the
extracted devices with the kit's schematic by model, count and total width
per model, and a difference over 1 % stops the extraction with the cause. A
Magic version other than 8.3, a missing kit file or a netlist that cannot be
read also stop the run with an error that names it.

The supplies are lumped for a physical reason. A lone cell feeds each rail
from a single port, so all its current flows along the full rail, while in a
placed row the rails abut on both sides and are strapped to the power grid.
Rail resistance inside one cell therefore overstates the drop that the cell
sees, and that drop belongs to the grid's IR analysis, not to cell timing.
Resistance on the signal nets is real wiring of the cell and stays. Of the two
cells, nor3_4 has a single side state per arc and so compares with the kit
without any convention in the way, and it agrees best with this treatment.

The median error against the kit's tt tables of each treatment is given
below, from ``reports/extraction.md`` (run ``make extraction-study``).

.. list-table::
   :header-rows: 1

   * - Treatment
     - nor3_4 %
     - a221oi_1 %
     - Both %
   * - Resistance on signal nets, supplies lumped (chosen)
     - 6.34
     - 20.89
     - 13.97
   * - Resistance on every net
     - 11.38
     - 26.11
     - 19.69
   * - Capacitance only
     - 8.52
     - 6.50
     - 7.45

Capacitance only brings a221oi_1 within the bound, and every arc class of both
cells under 10 %, because two errors cancel, as section 6 explains. It is not
chosen for that reason.

4 Simulation
============

Every deck is rendered from a template in ``decks/spice/`` and run as
``ngspice -b`` with one thread in a run folder of its own, and with
``gmin=1e-15``, which signoff's runs share through ``[spice] options``. The
default gmin of 1e-12 S adds some 2 pA per junction, more than the cells
leak. A job covers one cell, corner, arc and side state and steps through its
grid points inside ``.control``, so the model library is parsed once per job.
Each grid point runs two transients, one for each input edge, and each starts
from the DC state before its edge, so that no edge inherits the charge that a
previous one left on the internal nodes of a stack. Delay runs from 50 % of
the input to 50 % of the output and transition from 20 % to 80 %, as the kit
header states. The input is a straight ramp whose full swing lasts slew/0.6. A
failed measure, a non-finite result, an ngspice error or a killed process
raises an error that names the deck.

The transient runs with a maximum step of 5 ps. On a221oi_1 A1 to Y, at all 49
grid points and in all four tables, it differs from a 1 ps maximum step by
0.210 ps at most, against a limit of 0.5 ps (``reports/step_control.md``, run
``jeage stepcheck a221oi_1 A1``).

5 Arcs and tables
=================

Arcs come from each output's function. For each related pin, the side-input
states that make the output follow the pin are found by Boolean difference.
Every state is simulated at the four corners of the kit's grid, and the full
7 by 7 grid is run for each state that is slowest at any corner for either
edge. At each grid point the written delay is that of the slowest state and
the written transition is taken from that same state.

The counts of the two cells are given below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Side states
     - Screening transients
     - States kept
     - Full-grid transients
   * - nor3_4
     - 3
     - 12
     - 3
     - 147
   * - a221oi_1
     - 21
     - 84
     - 10
     - 490

Input pin capacitance is the charge drawn through the pin over a full swing at
the first grid point of the pin's first side state, divided by VDD, for each
edge. On nor3_4 pin A it is 9.742 fF, against 9.790 fF from a second
simulation that charges the pin with a constant 10 uA
(``pytest -s tests/test_pin_capacitance.py``). The ``max_capacitance`` of an
output is the largest load of its index.

Each edge's internal energy is the energy that the supplies VPWR and VPB
deliver from the start of the edge to the end of its transient, less the
leakage of the state it settles in over that time and half the load's C V².
That split follows ``switching_power_split_model`` of the kit header, so
OpenSTA's switching power adds the other half once per edge. The energy of
each grid point comes from the same side state as its delay. At the largest
load of nor3_4 A to Y (153.8 fF) and the fastest slew, half the load's C V² is
0.2492 pJ, and the written energies are 0.3171 pJ rising and -0.2400 pJ
falling (``pytest -s tests/test_power.py``).

Leakage is written for every input state from one operating point each, and
``cell_leakage_power`` is their mean. With all inputs of nor3_4 low it is
2.488 pW, against 2.700 pW for twelve NMOS devices held off, each simulated
alone (the same test).

6 Accuracy
==========

The sign-off of the CI sample runs every check of ``signoff run`` on the
written library and the same extracted netlists. Its reference check puts
nor3_4 at a median error of 6.34 % against the kit over all delays and
transitions, within the bound of 10 %. Taken per arc class, the medians of
nor3_4 are given below, from ``reports/tt_errors.md`` (run ``signoff run
signoff/jeage-ci.toml``, drawn by ``make histograms``).

.. list-table::
   :header-rows: 1

   * - Arc class
     - Median abs error %
   * - cell_rise
     - 6.02
   * - cell_fall
     - 4.98
   * - rise_transition
     - 11.23
   * - fall_transition
     - 5.12

The rise transitions of nor3_4 lie 11.23 % from the kit at the median, over
10 %. The error falls with load, from a median of 27.0 % at the first load
index to 2.3 % at the last, so it lies in the cell's own output edge rather
than in its drive. At the first grid point of A to Y the extraction with
resistance gives 112.3 ps and the capacitance-only one 80.4 ps
(``make extraction-study``). The figure stands in ``signoff/pending``.

a221oi_1 is left out of the tt library. Its tables hold the slowest side
state, as Liberty's convention without ``when`` requires, and its median
error against the kit is 20.89 %. The kit's tables of this cell follow another
state. At the four grid corners, one side state of each pin agrees with the
kit within 1.8 to 7.7 %, while the slowest lies 18.0 to 23.0 % above it
(``reports/side_states_a221oi_1.md``, run ``jeage side-states a221oi_1``).
Capacitance-only extraction hides this offset by leaving out the wiring
resistance of the pull-up stack, as finding F2 of ``doc/design_review.rst``
records.
