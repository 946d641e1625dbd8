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
``signoff/pending``.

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
     - 5.10
     - 19.66
     - 13.96
   * - Resistance on every net
     - 10.48
     - 24.63
     - 19.53
   * - Capacitance only
     - 8.88
     - 5.49
     - 6.51

Capacitance only brings a221oi_1 within the bound because two errors cancel,
as section 6 explains, and it is not chosen for that reason.

4 Simulation
============

Every deck is rendered from a template in ``decks/spice/`` and run as
``ngspice -b`` with one thread in a run folder of its own. A job covers one
cell, corner, arc and side state and steps through its grid points inside
``.control``, so the model library is parsed once per job. Delay runs from 50 %
of the input to 50 % of the output and transition from 20 % to 80 %, as the
kit header states. The input is a straight ramp whose full swing lasts
slew/0.6. A failed measure, a non-finite result, an ngspice error or a killed
process raises an error that names the deck.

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
(``tests/test_pin_capacitance.py``). The ``max_capacitance`` of an output is
the largest load of its index.

6 Accuracy
==========

The sign-off of the CI sample runs every check of ``signoff run`` on the
written library and the same extracted netlists. The error of each arc class
against the kit is in ``reports/tt_errors.md``, drawn from the per-entry
errors of that run.

a221oi_1 is left out of the tt library. Its tables hold the slowest side
state, as Liberty's convention without ``when`` requires, and its median
error against the kit is 19.66 %. The kit's tables of this cell follow another
state. At the four grid corners, one side state of each pin agrees with the
kit within 1.8 to 8.4 %, while the slowest lies 15.3 to 23.0 % above it
(``reports/side_states_a221oi_1.md``, run ``jeage side-states a221oi_1``).
Capacitance-only extraction hides this offset by leaving out the wiring
resistance of the pull-up stack, as finding F2 of ``doc/design_review.rst``
records. Leakage and internal power are not written yet.
