===============
jeage datasheet
===============

1 Design
========

jeage writes Liberty for sky130_fd_sc_hd cells in which the age of the
devices is a corner. Each cell is extracted from the kit GDS with Magic 8.3
and characterised in ngspice 45 at 1.80 V and 25 C with the model section tt
of the combined sky130 library. The tt corner uses the extracted netlist.
Each aged corner gives every PMOS its own NBTI threshold shift, from the share
of time its gate sits low under a named workload and the age of the corner,
applies it as a source in series with the gate, and characterises that
netlist in the same way. One Liberty file is written per cell and corner. Each
cell carries delay and transition tables, internal energy tables, leakage per
input state and pin capacitance. The delay and transition tables sit on the
kit's index vectors with points added wherever linear interpolation between
them would miss the simulation. The sequential cell, the constraint arcs and
the path, Monte Carlo and SSTA studies of the architecture are not built yet
and stand in ``signoff/pending``.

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
   * - stress
     - ``build/stress/WORKLOAD/CELL.csv``
     - ngspice ``.op``, ``decks/spice/stress.sp``
   * - age
     - ``build/shift/CORNER/CELL.csv``
     - Python, ``src/jeage/nbti.py``
   * - netlist
     - ``build/netlist/CORNER/CELL.sp``
     - Python, ``src/jeage/ageing.py``
   * - characterise
     - ``build/measure/CORNER/CELL.json``
     - ngspice, ``decks/spice/arc.sp``
   * - liberty
     - ``build/lib/CORNER/CELL.lib``
     - Python with liberty-parser
   * - merge
     - ``build/lib/CORNER.lib``
     - ``make merge``

2 Normal operation
==================

``make`` builds the CI sample, and ``make test`` runs the tests, which read
what ``make`` wrote. The sample is nor3_4, mux2i_2, inv_1 and nand2_1 at tt
(``signoff/jeage-ci.toml``), inv_1 at the three eol corners combined into
eol_worst (``signoff/jeage-ci-aged.toml``), nand2_1 and buf_4 at eol_idle
(``signoff/jeage-ci-map.toml``), and sdfxtp_1 at tt with a fixed subset of
its constraints (``signoff/sdfxtp_1.toml``, section 14). signoff judges every
cell of a configuration at every corner in it, so the aged corners carry the
smallest sample that the eol_worst test and the mapping test need, and buf_4
gives Yosys the third cell class that its mapper needs at eol_idle.
``make release`` builds every cell and corner of ``signoff/jeage.toml``,
combines eol_worst and runs ``signoff run --release`` on it. Before any simulation the
flow prints, for each cell, the count of side states and of the screening and
halved-grid jobs and transients. Results are cached in ``build/cache`` under the
SHA-256 of the deck text, the ngspice version and every included file, so an
interrupted build resumes where it stopped.

Only a run of ``signoff run`` that ends in SIGNOFF PASS is signed off. The
liberty stage reads ``signoff/pending``, and a cell named there as left out
of a corner (a row ``jeage:liberty:CELL/CORNER/present``) is written to
``build/lib/left_out/`` instead of the corner's library. The flow does not
measure the gate itself at that stage. The row carries the error measured by
the run that found the miss. After signoff, ``make gates`` reads signoff's
reference table and fails when any cell in a written library has a median
error over 10 % against the kit, or has no entry. The same stage fails when
a row of ``signoff/pending`` names an unmet accuracy figure (a row whose check
is figures, reference, median, arcs, offgrid, constraints, setup, hold, idvg
or paths), or names a left-out cell or corner that is still in its written
library. CI runs this stage after ``signoff run``.

3 Extraction
============

Magic reads the kit GDS, extracts the cell flat with coupling capacitance, and
runs ``extresist`` with resistance on the signal nets while the supply nets
VPWR, VGND, VPB and VNB stay lumped. The same run writes two netlists with
``ext2spice`` and ``cthresh 0``, one with ``extresist on`` and one with
capacitance only. The ``.subckt`` line is rewritten to the port order of the
kit's schematic netlist. A product check compares the extracted devices with
the kit's schematic by model, count and total width per model, and a
difference over 1 % stops the extraction with the cause. A Magic version other
than 8.3, a missing kit file or a netlist that cannot be read also stop the
run with an error that names it.

Resistance extraction must add resistance and nothing else, and Magic 8.3 adds
capacitance twice. ``extresist`` gives every piece of a split net a share of
the net's coupling as capacitance to substrate, while ``ext2spice`` keeps the
coupling capacitors as well. inv_1 Y carries 96.10 aF to substrate in the
``.ext`` file and 388.90 aF in Magic's resistance netlist, beside 292.80 aF of
coupling. Where ``extresist`` renames a net whole, so that no node keeps the
net's own name, ``ext2spice`` instead drops the net's couplings and its own
substrate capacitance and puts the couplings' total on substrate. Every
internal net of a221oi_1 and fa_1 is renamed this way. The flow therefore
writes the capacitors of the resistance netlist anew from the ``.ext`` file
(``src/jeage/parasitics.py``). Each net's substrate capacitance is its
``.ext`` value, spread over the net's pieces in the proportions of Magic's
netlist, and each coupling takes its ``.ext`` value, on the pieces that carry
it or, where Magic dropped it, spread over the renamed net's pieces. Magic
writes every capacitor under 1 aF as zero in both netlists, and the repair
follows that rule for the values it writes.

A product check holds the repair. For every net, the total capacitance of the
resistance netlist must equal that of the capacitance-only netlist within
1 %, since splitting a net into pieces moves its capacitance and cannot add
any, and a net missing from either netlist is an error. The check runs in
every extraction and prints the cell's worst net, as ``make`` and ``make
library CONFIG=signoff/jeage.toml`` show. Over the cells of this release no
net differs by more than 0.003 %, while Magic's own resistance netlist of
inv_1 puts 681.68 aF on Y against 388.89 aF (``tests/test_extract.py``).

Source and drain resistance is counted once, by the model cards. The cards of
sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__nfet_01v8 give every device
``rsh`` times a default ``nrd = nrs = 0.14/w``, about 259 Ohm a side for a
1 um PMOS and 75 Ohm for a 1 um NMOS, and Magic adds its diffusion sheet and
diffusion contact resistance on top. Magic therefore extracts with a derived
copy of the kit's technology file in which the resistances named under
``[extraction]`` in ``tech/kit.toml`` are zero, and no netlist sets ``nrd`` or
``nrs``. The other way to count the resistance once, Magic's resistance with
``nrd = nrs = 0``, is not taken, because with the supplies lumped every source
on a rail would then have no resistance at all. The linear-region
on-resistance of the inv_1 PMOS in the cell is 4302.4 Ohm against 4295.0 Ohm
for the same device alone under its card, and of the NMOS 1468.2 Ohm against
1451.0 Ohm. With the resistance counted twice they were 4524.6 and 1598.9
Ohm (``reports/extraction_repairs.md``, run ``make extraction-repairs``).

The two repairs move inv_1 A to Y rise at the first grid point (0.01 ns and
0.0005 pF) as given below, from the same report. The kit's table gives 20.34
ps and 14.54 ps.

.. list-table::
   :header-rows: 1

   * - Netlist
     - cell_rise ps
     - rise_transition ps
   * - Magic's resistance netlist, before both repairs
     - 27.97
     - 23.69
   * - coupling repair alone
     - 25.49
     - 20.71
   * - both repairs, the flow's netlist
     - 25.36
     - 20.50
   * - both repairs, Magic's resistance with nrd = nrs = 0
     - 24.04
     - 19.21
   * - kit schematic with the extracted capacitors, no junction areas
     - 20.71
     - 15.62
   * - kit schematic, no parasitics
     - 17.20
     - 11.77

The supplies are lumped for a physical reason. A lone cell feeds each rail
from a single port, so all its current flows along the full rail, while in a
placed row the rails abut on both sides and are strapped to the power grid.
Rail resistance inside one cell therefore overstates the drop that the cell
sees, and that drop belongs to the grid's IR analysis, not to cell timing.
Resistance on the signal nets is real wiring of the cell and stays.

The median error against the kit's tt tables of each treatment is given
below, from ``reports/extraction.md`` (run ``make extraction-study``).

.. list-table::
   :header-rows: 1

   * - Treatment
     - nor3_4 %
     - a221oi_1 %
     - Both %
   * - Resistance on signal nets, supplies lumped (chosen)
     - 6.24
     - 6.93
     - 6.52
   * - Resistance on every net
     - 5.94
     - 7.49
     - 6.66
   * - Capacitance only
     - 8.32
     - 6.34
     - 7.21

With both repairs in place the three treatments lie within 2.4 points of each
other for either cell, and the choice between them no longer decides whether
a cell meets the bound.

4 Simulation
============

Every deck is rendered from a template in ``decks/spice/`` and run as
``ngspice -b`` with one thread in a run folder of its own, and with
``gmin=1e-15``, which signoff's runs share through ``[spice] options``. The
default gmin of 1e-12 S adds some 2 pA per junction, more than the cells
leak. A job covers one cell, corner, arc and side state and steps through its
grid points inside ``.control``, so the model library is parsed once per job.
The cells of a corner are characterised side by side, while one limit, the
``-j`` count, holds the number of ngspice processes, and a job that two cells
reach, such as the threshold deck of a shared device geometry, runs once.
Each grid point runs two transients, one for each input edge, and each starts
from the DC state before its edge, so that no edge inherits the charge that a
previous one left on the internal nodes of a stack. signoff's runs start each
edge from DC as well. The convention has a measured size. On nor3_4 A to Y
rise, an edge that follows the opposite edge 10 ns earlier is faster by 9.5
ps of cell_rise at every load index, which is 6.1 % at the first and 0.9 % at
the last, and its rise transition differs by 0.3 ps or less, each a median
over the seven slews (``reports/extraction.md`` section 2, run ``make
extraction-study``). The three-state arcs of ebufn_4 run one edge a point, from
``decks/spice/enable_point.sp`` and ``decks/spice/disable_point.sp`` (section
8). Delay runs from 50 % of the input to 50 % of the output and transition
from 20 % to 80 %, as the kit header states. The input is a straight ramp whose full swing lasts slew/0.6. A
failed measure, a non-finite result, an ngspice error or a killed process
raises an error that names the deck.

The transient runs with a maximum step of 5 ps, and each transient settles
for 3 ns plus 50 ns per pF of load, rounded up to a whole 10 ps. ngspice 45
steps 0.5, 1, 2 and 4 ps after the input ramp and then the maximum step, and a
stop that fell on that grid left a last step of some 1e-21 s, which aborted
five transients of inv_8 at 0.66275 pF with 'Timestep too small'. The rounding
keeps every stop half a step off the grid. Against a 1 ps maximum step, at all
49 grid points and in all four tables of one arc, the 5 ps step differs by
0.202 ps at most on a221oi_1 A1 to Y and 0.386 ps on nand2_1 A to Y, within a
limit of 0.5 ps, and by 0.632 ps on inv_1 A to Y fall_transition at 0.01 ns
and 0.0005 pF, which misses it and stands in ``signoff/pending``
(``reports/step_control.md``, run ``make step-control``).

5 Arcs and tables
=================

Arcs come from each output's function. For each related pin, the side-input
states that make the output follow the pin are found by Boolean difference.
Every state is simulated at the four corners of the kit's grid, and each state
that is the slowest of its timing sense at any corner for either edge is kept.
At each grid point the written delay is that of the slowest kept state and the
written transition is taken from that same state, so one table may hold
several states. A non-unate arc gets one timing group for each sense, each
from the states of that sense.

The kept states run on the kit's grid with the midpoint of every slew and
load interval added, 13 by 13 points in place of 7 by 7. Where bilinear
interpolation of the table misses a midpoint by more than half the bound of
the arcs check (5 % or 2 ps, whichever is larger), the midpoint's slew or load
becomes an index point of that timing group. Midpoints along one axis are
judged first, and the centres of cells after them against the table with
those points. The added points of every arc and the worst miss before and
after, as a share of the bound, are listed in ``reports/index_points.md``
(run ``jeage index-points``). On nor3_4 every arc gains the slews 87.8,
202.4, 466.5 and 1075.4 ps, and the worst miss falls from 2.06 of the bound
(C to Y cell_fall at 1075.4 ps and 6.07 fF) to 0.43. Internal energy is
written on the kit's own grid, from the slowest state of either sense.

Each side state runs two transients at every point, one per input edge. The
counts of every cell are given below. ``jeage count CELL`` prints the first
two, and ``make library CONFIG=signoff/jeage.toml`` prints all of them at tt as
it runs. The three-state arcs of ebufn_4 are not screened and run one edge a
point, as section 8 describes, so its four enable and disable states add 248
transients to the 234 of A to Z, on the load grid of section 8.

.. list-table::
   :header-rows: 1

   * - Cell
     - Side states
     - Screening transients
     - States kept
     - Halved-grid transients
   * - nor3_4
     - 3
     - 24
     - 3
     - 1014
   * - a221oi_1
     - 21
     - 168
     - 7
     - 2366
   * - mux2i_2
     - 6
     - 48
     - 6
     - 2028
   * - fa_1
     - 18
     - 144
     - 16
     - 5408
   * - inv_1
     - 1
     - 8
     - 1
     - 338
   * - nand2_1
     - 2
     - 16
     - 2
     - 676
   * - ebufn_4
     - 5
     - 8
     - 1
     - 482
   * - inv_4
     - 1
     - 8
     - 1
     - 338
   * - inv_6
     - 1
     - 8
     - 1
     - 338
   * - inv_8
     - 1
     - 8
     - 1
     - 338
   * - nand2_2
     - 2
     - 16
     - 2
     - 676
   * - nand2_4
     - 2
     - 16
     - 2
     - 676
   * - buf_4
     - 1
     - 8
     - 1
     - 338

Input pin capacitance is the charge drawn through the pin over a full swing at
the first grid point of the pin's first side state, divided by VDD, for each
edge. On nor3_4 pin A it is 9.330 fF rising and 9.439 fF falling, against
9.351 fF and 9.498 fF from a second simulation that charges and discharges
the pin with a constant 10 uA (``pytest -s tests/test_pin_capacitance.py``).
The enable pin of a three-state cell takes its rising charge from the disable
edge and its falling charge from the enable edge. The ``max_capacitance`` of
an output is the largest load of its index.

Each edge's internal energy is the energy that the supplies VPWR and VPB
deliver from the start of the edge to the end of its transient, less the
leakage of the state it settles in over that time and half the load's C V².
That split follows ``switching_power_split_model`` of the kit header, so
OpenSTA's switching power adds the other half once per edge. The energy of
each grid point comes from the same side state as its delay. At the largest
load of nor3_4 A to Y (153.8 fF) and the fastest slew, half the load's C V² is
0.2492 pJ, and the written energies are 0.3066 pJ rising and -0.2379 pJ
falling (``pytest -s tests/test_power.py``).

Leakage is written for every input state from one operating point each, and
``cell_leakage_power`` is their mean. With all inputs of nor3_4 low it is
2.488 pW, against 2.700 pW for twelve NMOS devices held off, each simulated
alone (the same test).

6 Accuracy
==========

CI runs every check of ``signoff run`` on the CI sample
(``signoff/jeage-ci.toml``, ``signoff/jeage-ci-aged.toml``,
``signoff/jeage-ci-map.toml`` and ``signoff/sdfxtp_1.toml``), on the
written library and the same extracted netlists, and the release runs it on
``signoff/jeage.toml``, every cell built. The reference check interpolates
the kit's tables at every point of the written tables. signoff pools its
median over the cells of a corner, so ``make gates`` reads the same table and
judges each cell against the specification's bound of 10 %. The medians of
every cell at tt are given below, from ``make cell-medians``
(``reports/cell_medians.md``), which runs the reference check on the cells of
the tt library and on those left out with their own tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - Median abs error %
     - cell_rise %
     - cell_fall %
     - rise_transition %
     - fall_transition %
   * - nor3_4
     - 6.24
     - 6.65
     - 4.77
     - 8.52
     - 4.49
   * - a221oi_1
     - 6.93
     - 11.01
     - 3.14
     - 10.37
     - 3.64
   * - mux2i_2
     - 6.58
     - 8.97
     - 3.34
     - 13.38
     - 5.05
   * - fa_1
     - 9.07
     - 11.41
     - 5.27
     - 10.82
     - 5.66
   * - inv_1
     - 9.51
     - 26.45
     - 3.18
     - 21.08
     - 3.95
   * - nand2_1
     - 8.95
     - 17.81
     - 5.60
     - 18.22
     - 6.59
   * - inv_4
     - 2.91
     - 2.22
     - 4.02
     - 1.62
     - 3.93
   * - inv_6
     - 4.09
     - 2.93
     - 5.22
     - 4.60
     - 4.06
   * - inv_8
     - 4.52
     - 3.45
     - 5.96
     - 4.52
     - 4.05
   * - nand2_2
     - 4.48
     - 7.06
     - 1.87
     - 6.01
     - 2.66
   * - nand2_4
     - 3.02
     - 2.29
     - 3.13
     - 2.95
     - 4.15
   * - buf_4
     - 3.13
     - 0.54
     - 7.10
     - 1.04
     - 4.82
   * - ebufn_4, left out
     - 16.36
     - 17.42
     - 3.32
     - 26.68
     - 14.98

The medians per arc class gate nothing, since the specification bounds the
median of a cell's tables taken together. The median signed error at each of
the kit's load indices is given in ``reports/tt_errors.md`` (drawn by ``make
histograms CONFIG=signoff/jeage.toml`` from the release run).

The rise tables of the small cells lie furthest from the kit, inv_1 by 26.45 %
in cell_rise at the median of the class, while their fall tables lie within
3.18 to 6.59 %. The reason is the kit's own tables and not the extraction.
The bare kit schematic, with no parasitics at all, rises 1.30 times slower
than the kit's table for inv_1 and 1.19 times for nand2_1 at the heaviest
load of the first slew row, where parasitics hardly matter, and falls within
6 % of it (``reports/kit_consistency.md``, run ``make kit-consistency``). The
kit's tables were therefore made with device behaviour that the machine's
model library does not give, and no table is scaled toward them. The stronger
inverters and NAND2 cells lie within 15 % of the kit at both ends of the first
slew row, and their medians lie within 2.91 to 4.52 %.

nor3_4 rises faster than the kit, by 4.9 % of cell_rise at the first load
index and 10.1 % at the last, a median over the seven slews
(``reports/extraction.md`` section 2, run ``make extraction-study``). The DC
start of each edge adds 9.5 ps at every load index, which is 6.1 % at the
first. The extraction gives Y 2.17 fF of wire capacitance, and junctions of
1.053 um2 on the twelve NMOS drains and 0.540 um2 on the four PMOS drains,
while the kit's schematic gives its devices no junction area at all.

Since section 5 takes each point's transition from the state whose delay is
written there, a transition table can be faster than the output edge of
another state, as on mux2i_2 from A0 and A1 to Y at slow input slews. On
a221oi_1 the written rise tables lie 8.6 to 12.3 % above the kit at the
median of each table and the fall tables 1.3 to 6.8 %, and one state of each
pin holds every point of its table (``reports/side_states_a221oi_1.md``, run
``jeage side-states a221oi_1``). No state is picked for its agreement with
the kit, because a default arc whose delay is faster than that of some state
of the cell is optimistic in STA.

7 Cells
=======

The cells of this release are given below with their timing groups, side
states, median error against the kit and the corners whose library holds
them. The counts come from ``jeage count CELL``, and the medians from ``make
cell-medians``. The support cells after nand2_1 were screened by the
kit-consistency report and joined when their full median passed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Timing groups
     - Side states
     - Kit median %
     - Corners present
   * - nor3_4
     - A, B, C to Y, negative unate
     - 3
     - 6.24
     - tt and every aged corner
   * - a221oi_1
     - A1, A2, B1, B2, C1 to Y, negative unate
     - 21
     - 6.93
     - tt and every aged corner
   * - mux2i_2
     - A0, A1 to Y negative unate, S to Y one group of each sense
     - 6
     - 6.58
     - tt and every aged corner
   * - fa_1
     - A, B, CIN to COUT positive unate, and to SUM one group of each sense
     - 18
     - 9.07
     - tt and every aged corner
   * - inv_1
     - A to Y, negative unate
     - 1
     - 9.51
     - tt and every aged corner
   * - nand2_1
     - A, B to Y, negative unate
     - 2
     - 8.95
     - tt and every aged corner
   * - inv_4
     - A to Y, negative unate
     - 1
     - 2.91
     - tt and every aged corner
   * - inv_6
     - A to Y, negative unate
     - 1
     - 4.09
     - tt and every aged corner
   * - inv_8
     - A to Y, negative unate
     - 1
     - 4.52
     - tt and every aged corner
   * - nand2_2
     - A, B to Y, negative unate
     - 2
     - 4.48
     - tt and every aged corner
   * - nand2_4
     - A, B to Y, negative unate
     - 2
     - 3.02
     - tt and every aged corner
   * - buf_4
     - A to X, positive unate
     - 1
     - 3.13
     - tt and every aged corner
   * - ebufn_4
     - A to Z positive unate, TE_B to Z three_state_enable and three_state_disable
     - 5
     - 16.36
     - none, left out (tt tables under build/lib/left_out/)

Each cell's Liberty carries area from the LEF size, the kit's pg_pin groups,
pin capacitance, function, one internal_power group per related pin of each
combinational arc and leakage per input state, the disabled states of ebufn_4
included. Z of ebufn_4 carries ``three_state : "(TE_B)"`` and its capacitance
with the driver off, and its tables are indexed as section 8 describes.

8 Three-state output
====================

ebufn_4 drives Z from A while TE_B is low, and Z floats while TE_B is high.
The A to Z arc runs with TE_B held low, as a combinational arc. The TE_B arcs
run one edge a point, one job for each level of A, and are not screened.

The enable arc (``three_state_enable``, negative unate) times TE_B falling
from 50 % to Z at 50 %. Z floats at the other rail before the edge, set there
by ``.ic`` with no resistive pull, so it leaves that rail only when the driver
turns on. Its tables follow the halved-grid rule of section 5.

signoff 1.6c notes that it does not simulate ``three_state_disable`` entries,
in its run on an ebufn_4-only library (``make three-state-arcs``, which runs
``signoff run signoff/ebufn_4.toml --only liberty,arcs`` and reports under
``build/signoff/ebufn_4/``). The disable arc therefore takes the definition of
case S5 of ``doc/design_review.rst``. Z is held by an ideal source at half the
supply, so that the output stage drives current into it before the edge, and
the delay runs from TE_B at 50 % to the moment that current has fallen to a
tenth of its value before the edge. The held output makes the delay
independent of the load, so each slew is simulated once and its value written
at every load. Liberty's cell_fall is the 1 to Z delay and cell_rise the 0 to
Z delay. In ``build/measure/tt/sky130_fd_sc_hd__ebufn_4.json``, which ``make
library CONFIG=signoff/jeage.toml`` writes, the 1 to Z delay is 39.8 ps at the
fastest TE_B slew and -97.3 ps at the slowest, against 41.4 ps and -94.4 ps in
the kit's tt Liberty, and the 0 to Z delay runs from 49.0 ps to 129.1 ps.
Negative delays are written as they come. A
disabled output has no edge of its own, so the transitions of the disable
group are the scalar zero that Liberty and the kit use. At the fastest slew a
second simulation, with Z held by 100 pF set to half the supply and timed by
measures of its own, gives 39.15 ps against 39.82 ps
(``pytest -s tests/test_three_state_arcs.py``).

The capacitance of Z with the driver off is the charge drawn over a full
swing driven onto Z with TE_B high. It is 9.41 fF with A high, 9.88 fF rising
and 8.94 fF falling, and 8.56 fF with A low. The larger mean is written as
Z's ``capacitance`` alone, as the kit writes it. OpenSTA adds an output's
``rise_capacitance`` to rising lookups and its ``fall_capacitance`` to falling
ones, and with one figure the convention below holds on both edges. A
constant current of 5 uA gives 9.94 fF rising and 8.91 fF falling with A high,
against 9.88 fF and 8.94 fF from the swing (``pytest -s
tests/test_threestate.py``). The kit writes 5.20 fF.

The figure is taken apart in ``reports/z_capacitance.md`` (``make
z-capacitance``), which removes one group of the netlist at a time and
measures the rest with the same swing. With A high the gates of the output
PMOS sit at 0 V, so those devices conduct once Z rises past their threshold,
and Z then charges their channels and the node behind them. That part is
6.74 fF of the 9.41 fF. The extracted wire on Z gives 0.89 fF, the Z-side
area and sidewall junctions 0.39 fF for the PMOS and 0.38 fF for the NMOS,
and the rest of the NMOS 1.01 fF, and the parts add to the total. The NMOS
junction part by hand, from the netlist's areas and perimeters and the
card's cj and cjsw, is 0.385 fF against 0.378 fF simulated.

OpenSTA looks a Z table up at the load set on the net plus the capacitance of
Z. ``report_dcalc`` on a one-instance netlist with a load of 0.0005 pF looks Z
up at 0.0036 pF, on a test library whose Z capacitance is 0.0031 pF (the same
test). The load index of every Z table is therefore the total capacitance of
the net, Z's own included, and each deck loads Z with the index value less
the Z capacitance of its corner, which the flow measures before the arcs. The
grid keeps the kit's load points that lie at least 0.5 fF above that
capacitance and leads them with the point 0.5 fF above it, so that no deck
puts less than 0.5 fF on Z. Points are then added by the rule of section 5.
At tt the grid is 9.91, 15.69, 34.11, 84.90 and 224.94 fF, and
``max_capacitance`` is the largest index less Z, 215.53 fF. The enable arc
takes the same grid, and so does the disable arc, whose values do not depend
on the load.

The project's own check stands in for signoff's arcs check on these tables.
OpenSTA reads them on a one-instance netlist with ``set_load`` on Z and an
input transition of 0.01 ns, at the lightest external load (0.50 fF), at the
midpoint of the middle interval (50.09 fF) and at the heaviest (215.53 fF).
ngspice simulates the extracted cell with the same external load and input
ramp, each edge from DC. Each delay and slew of A to Z and of the enable arc,
both edges, must agree within 5 % or 2 ps. The worst of the 24 points is A to
Z fall delay at 50.09 fF, 222.46 ps in OpenSTA against 224.04 ps in ngspice,
0.14 of the bound (``reports/three_state_load.md``). ``make
three-state-load`` builds ebufn_4 at tt and runs the check, and CI runs it.

signoff 1.6c loads Z in its decks with the full index value, 9.41 fF more
than the tables assume at every point it draws. In its arcs check on the
ebufn_4-only library (``make three-state-arcs``) 14 of the 16 delay and slew
items fail. A to Z rise at 0.01 ns and 34.11 fF is 192.4 ps in the table
against 231.4 ps in signoff's run, and the flow's own deck with the full index
on Z gives 231.09 ps. At the first point, 0.01 ns and 9.91 fF, the table gives
87.04 ps and the flow's deck with the full index on Z 129.87 ps. Loaded as
signoff loads, the cell's kit median was 12.26 %. In OpenSTA's convention
``make cell-medians`` gives 16.36 % (cell_rise 17.42 %, cell_fall 3.32 %,
rise_transition 26.68 % and fall_transition 14.98 %), because the kit's rise
tables at the same total capacitance lie slower than the flow's, as the bare
schematic does too (0.82 of the kit at the heaviest load,
``reports/kit_consistency.md``). ebufn_4 is therefore out of the signed-off
library under either convention. Its tables are written under
``build/lib/left_out/``, and its row of ``signoff/pending`` starts with
'tool:'. Requirement 3's ebufn_4 arcs and Z capacitance are not delivered in
the signed-off library.

9 Ageing model
==============

Every PMOS of an aged netlist carries its own NBTI threshold shift, from the
reaction-diffusion model of the paper on an equivalent circuit for NBTI with
the coefficients of its Table I. The coefficients are published 45 nm values
applied to sky130 as an assumption, not a sky130 calibration.
``doc/nbti_model.rst`` derives the implemented form, gives the unit of every
term and prints the comparison with the paper's Table II. Over an age ``t``, a
device whose gate is low a fraction ``DF`` of the time shifts by
``sqrt(Kv) (DF t)^(1/4) (1 - sqrt(eta (1 - DF))) + dv``, the stress equation over
the accumulated stress time and the recovery equation over the accumulated
relaxation time. The form takes no cycle count, rises with ``DF`` and never
exceeds the static shift of the same age.

The threshold and oxide that enter ``Kv`` are read in ngspice at the corner,
one job per device geometry. The threshold magnitude is the gate drive at
which the drain current reaches 100 nA times W/L with 50 mV across the
device, and the oxide thickness and permittivity are those that ``showmod``
prints for the model bin ngspice selects. The sky130_fd_pr__pfet_01v8_hvt
devices of the cells have 4.23 nm of oxide and thresholds of 0.870 V (w =
0.42 um), 0.893 V (w = 0.94 um) and 0.897 V (w = 1 um) at 25 C, as the device
table of ``reports/shifts.md`` gives them (``make shifts``, after ``make
aged-netlists``). The stress bias is VGS = -VDD and VDS = 0.

10 Workloads and stress fractions
=================================

A workload in ``workloads/NAME.toml`` gives the probability of logic 1 of each
input and the duty of each clock. The shipped workloads are given below.

.. list-table::
   :header-rows: 1

   * - Workload
     - Content
   * - uniform
     - every input 0.5, clock duty 0.5
   * - skewed
     - a221oi_1 A1 0.9, A2 0.1, B1 0.8, B2 0.2, every other input 0.5
   * - idle
     - every data input 0.1, scan enable (SCE) 0.0, clock duty 0.5

The reader rejects a probability outside 0 to 1, a pin or cell that the
specified and support cells lack, a missing section and a file that is missing or cannot be
parsed, each with an error that names the file and the entry.

The stress fraction of a PMOS is the share of time its gate sits low, as the
specification defines it. The flow enumerates every input vector, reads the
level of every device node from one ngspice operating point per vector of the
extracted tt netlist, so that internal inverters are covered, and weighs each
vector by the product of its pin probabilities, taking the inputs as
independent. A gate between 10 % and 90 % of the supply in some vector stops
the stage. From the same operating points ``reports/shifts.md`` (``make
shifts``) gives for every PMOS the fraction with its source also within
0.1 V of VDD and the shift it would give. A node that no rail or input reaches
through resistors and conducting devices in some vector is named there and
not given a level (a_320_309 of ebufn_4, the stack nodes of nor3_4 and
a221oi_1, and a_1163_413 of fa_1). The corners use the specification's fraction, which is
conservative for rising arcs. For the nor3_4 PMOS next to Y under uniform it
is 0.5, where the source-gated fraction is 0.125.

A flip-flop holds a stored value that no operating point sets, so sdfxtp_1
takes its states from short transients instead, one for each of the 32
levels of CLK, D, SCD, SCE and the stored value IQ, all in one ngspice job.
Each transient raises the clock with the inputs of ``next_state`` set to
store the state's value (the fewest inputs moved from the state's own
levels), lowers it again for a state with the clock low, then moves the
inputs to the state's levels and reads every device node 2.5 ns later. A
state whose Q or CLK ends more than 10 % of the supply from its level stops
the stage. The clock is high with the probability of the workload's duty,
each input with its own probability, and the stored value is 1 with the
probability that ``next_state`` is 1 under the workload, every factor taken
as independent. The weights are summed as exact fractions, so that a gate
low in every weighted state has a fraction of exactly 1 and takes the
static shift. Under idle the scan enable is never set, so the two PMOS on
SCE are stressed all the time and shift by 52.5 mV at end of life, the most
of any device of the cell, while the PMOS on the inverted SCE carries
none.

``tests/test_flop_stress.py`` sets the flow against a hand calculation under
``tests/cases/workload_flop_hand.toml`` (clock duty 0.3, D 0.2, SCD 0.7, SCE
0.4, so that IQ is 1 with probability 0.4 x 0.7 + 0.6 x 0.2 = 0.40). In the
clock path the PMOS on CLK is stressed 0.7 of the time and those on the
inverted clock 0.3. In the scan mux the PMOS on SCD is stressed 0.3 of the
time, on SCE 0.6 and on the inverted SCE 0.4. The PMOS whose gate falls when
1 is stored is stressed 0.40 of the time.

11 Aged netlists and the Id-Vg bench
====================================

``make aged-netlists`` writes, for each cell and aged corner, the stress table
``build/stress/WORKLOAD/CELL.csv``, the shift table
``build/shift/CORNER/CELL.csv`` and the aged netlist
``build/netlist/CORNER/CELL.sp``. Each PMOS instance line gets a new gate node
and a source ``V<device> <gate>__nbti<k> <gate> DC <shift>``, so the device sees
its gate raised by the shift. NMOS lines are left as they are, and the
subcircuit keeps its name and ports. The corner stays out of the netlist's
text, so corners that give equal shifts give equal netlists and share their
cached results (nor3_4, mux2i_2 and fa_1 age alike under uniform and skewed).

The Id-Vg bench (``make idvg``, deck ``decks/spice/idvg.sp``) sweeps, for each
device geometry of the release cells, the device with the largest shift of
any aged corner, once from its fresh line and once from its aged line with
the series source, and reads the threshold by constant current. A PMOS must
show its applied shift within 5 %, and an NMOS must move by less than 5 % of
the largest series source applied to any benched device. A PMOS of an aged
netlist that its shift table lacks fails the bench too. ``reports/idvg.md``
gives each device. The worst PMOS error is 0.002 % and no NMOS moves.
sdfxtp_1 brings two PMOS geometries that no other cell has, W/L 0.64/0.15
and 0.75/0.15, and the bench takes the first on its SCE device X6 at
eol_idle, whose 52.46 mV is the largest shift of the library.

12 Aged corners
===============

``corners.toml`` holds every corner with its age in its unit (s, h, d or y, a
year being 365 days), and one function converts it to seconds. The corners
are given below. Each shares the kit's typical process at 1.80 V and 25 C, and
its library is named ``jeage_sky130_fd_sc_hd__tt_025C_1v80_CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Age
     - Workload
     - Made from
   * - tt
     - 0
     - none
     - the extracted netlist
   * - age_1s, age_1e4s, age_1e8s
     - 1 s, 1e4 s, 1e8 s
     - uniform
     - the aged netlist
   * - eol_uniform, eol_skewed, eol_idle
     - 87600 h
     - uniform, skewed, idle
     - the aged netlist
   * - eol_worst
     - 87600 h
     - all three
     - the per-point maximum of the three eol corners

A characterised aged corner runs the flow of section 5 on the aged netlist
and is signed off by signoff with ``unlike_kit``, since its tables differ from
the kit's fresh ones by design. A cell left out of tt is left out of every
aged corner, and its aged tables are written under ``build/lib/left_out/``.
In the release run (``signoff run signoff/jeage.toml --release``, a step
of ``make release``) signoff's arcs check passed all 2956 items of the
thirteen cells of the library over tt, the six characterised aged corners
and eol_worst, sdfxtp_1 among them, and its faults check caught all three
planted faults. The run ends SIGNOFF OPEN, on the eight liberty items of
ebufn_4, which is left out of every corner and stands in
``signoff/pending``.

The ageing of the tt library over its cells is given below as the ratio k of
aged to fresh values, fitted by least squares on the values themselves at the
kit's grid points (``reports/ageing.md``, run ``make ageing-report``).

.. list-table::
   :header-rows: 1

   * - Corner
     - cell_rise k
     - cell_fall k
     - rise_transition k
     - fall_transition k
   * - age_1s
     - 1.0072
     - 1.0036
     - 1.0066
     - 1.0001
   * - age_1e4s
     - 1.0093
     - 1.0047
     - 1.0086
     - 1.0002
   * - age_1e8s
     - 1.0313
     - 1.0160
     - 1.0288
     - 1.0007
   * - eol_uniform
     - 1.0396
     - 1.0203
     - 1.0366
     - 1.0008
   * - eol_skewed
     - 1.0407
     - 1.0203
     - 1.0379
     - 1.0008
   * - eol_idle
     - 1.0518
     - 1.0291
     - 1.0453
     - 1.0012

Only a221oi_1 has inputs that the skewed workload sets, so eol_skewed equals
eol_uniform for every other cell. The falling delays of the single-stage
cells shrink a little with age (k of 0.994 for nor3_4 and 0.999 for inv_1 at
eol_idle), since an aged PMOS opposes the fall less, while those of mux2i_2,
fa_1 and buf_4 grow (1.021, 1.041 and 1.045), since their inner stages rise
through aged PMOS.

eol_worst (``make eol-worst``) holds at each point the largest delay of the
three eol corners, with the transition of the same corner, and takes the
largest leakage, energy and pin capacitance. Where the three corners carry
different added index points, eol_worst carries their union, with values
from the halved grid that each measurement keeps. ``tests/test_worst.py``
checks every built eol_worst table, leakage state, internal power table and
pin capacitance against the three eol corners, and reads the merged file
with OpenSTA and Yosys, failing on any warning.

Rising outputs are slowest with the most aged PMOS and falling outputs with
the least aged, so no eol netlist gives every eol_worst value exactly. The
gap of every eol_worst table to each eol netlist, as a share of the tolerance
of 5 % or 2 ps, is given in ``reports/ageing.md`` section 2 (``make
ageing-report``). The most aged netlist, eol_idle, misses a falling table of
nor3_4 and of every inverter and NAND2 cell (nor3_4 C to Y
cell_fall by 1.28 of the tolerance, inv_1 A to Y cell_fall by 1.74, nand2_4 A
to Y cell_fall by 2.15) and fa_1 CIN to COUT rise_transition by 1.86, and eol_skewed misses a221oi_1 A1 to Y
cell_rise by 1.07. Each cell of the library still has an eol netlist within
the tolerance of all its tables. It is eol_uniform for every cell but two, with
largest shares from 0.64 (a221oi_1) to 0.87 (inv_6 and inv_8), and eol_idle
for mux2i_2 (0.62) and buf_4 (0.30). ``make eol-worst``
therefore writes, for each cell, the netlist of the combined corner whose
largest share is least as ``build/netlist/eol_worst/CELL.sp``, and signoff
judges eol_worst on it in both configurations like any other corner.

13 Planted faults
=================

Three planted faults stand in ``tests/faults/`` as patches whose first lines
say that they are deliberate test bugs. Each is a ``[[fault]]`` entry of both
signoff configurations, caught by a value command, as the table below gives.

.. list-table::
   :header-rows: 1

   * - Patch
     - Fault
     - Caught by
   * - ``nbti_on_nmos.patch``
     - the device filter of the ageing stage inverted, so every NMOS ages
       and no PMOS does
     - ``make idvg``: an NMOS shows a shift, and the PMOS lack their shifts
   * - ``stress_complement_a1.patch``
     - the stress fraction of the a221oi_1 A1 PMOS alone replaced by its
       complement
     - ``make stress-check``: the A1 PMOS under skewed against 0.1
   * - ``hours_as_seconds.patch``
     - an age in hours read as seconds
     - ``make age-check``: the eol ages against 3.1536e8 s and their shift

A value check cannot show how far a fault moves the timing, so ``make
fault-impact`` applies each patch to a copy of the code, ages one cell with
it at the corner where the fault acts most, and characterises every timing
table of that cell on the faulty netlist and on the clean one, at every
point of the halved grid (``reports/fault_impact.md``). The NMOS fault and
the hours fault run on nor3_4 at eol_idle, and the complement fault on
a221oi_1 at eol_skewed and again under the workload case
``tests/cases/workload_a1_extreme.toml`` (A1 0.99 against A2 0.01). For each
case the report gives the largest move in ps and the largest move as a share
of the tolerance of 5 % or 2 ps, each with its table, arc and point. They
are given below.

.. list-table::
   :header-rows: 1

   * - Case
     - Largest move
     - Largest share of the tolerance
   * - nbti_on_nmos, nor3_4 at eol_idle
     - -114.63 ps, A to Y cell_rise at 1.5 ns and 0.154 pF
     - 26.781, C to Y cell_fall at 1.5 ns and 0.0061 pF
   * - hours_as_seconds, nor3_4 at eol_idle
     - -88.98 ps, A to Y cell_rise at 1.5 ns and 0.154 pF
     - 2.978, C to Y cell_fall at 1.5 ns and 0.0005 pF
   * - stress_complement_a1, a221oi_1 at eol_skewed
     - +40.50 ps, A1 to Y cell_rise at 1.5 ns and 0.0549 pF
     - 1.070, A1 to Y cell_rise at 1.5 ns and 0.0005 pF
   * - stress_complement_a1, workload case
     - +60.11 ps, A1 to Y cell_rise at 1.5 ns and 0.0549 pF
     - 1.606, A1 to Y cell_rise at 1.5 ns and 0.0005 pF

Every case moves a table past the tolerance, the complement fault under
skewed by 1.070 of it. The largest shares of the NMOS and hours faults lie on C to Y
cell_fall at the slowest input slew, where the delay is near zero and the
tolerance is the 2 ps floor. The release runs the study and CI does not, and
``reports/budget.md`` gives its measured time.

14 Scan flip-flop
=================

sdfxtp_1 is built from the same repaired Magic extraction, with its devices
checked against the kit's schematic and on the kit's grids, at tt and at
every aged corner. At tt it has its own signoff configuration,
``signoff/sdfxtp_1.toml``, since signoff judges every cell of a
configuration at every corner in it, and the release configuration
``signoff/jeage.toml`` holds it at every corner. ``make flop`` builds it at
tt with the CI subset of its constraints, and ``make flop CONSTRAINTS=all``
with every search. Its aged corners are built by the release alone
(section 15).

CLK to Q is written as a rising_edge group, non_unate, with both edges of Q.
Each point sets Q to the old value with an earlier CLK edge, moves the data,
and times the measured CLK edge at the point's slew and load, and one
transient gives both Q edges. The four routes by which data reaches the
flip-flop (SCE low with SCD at either level and D moving, SCE high with D at
either level and SCD moving) are screened at the four grid corners. The
slowest route of each edge then runs the halved grid, D with SCD high for the
rise and SCD with D low for the fall, in 12 jobs and 414 transients. No
midpoint missed half the bound, so the tables keep the kit's points.

The pins carry their capacitance from the charge over a full swing, each in
a stated state, and clock or nextstate_type as the kit gives them. Leakage is
written for the 32 states of CLK, D, SCD, SCE and Q with ``when``. Q is a
stored value, so each state is reached by a transient that captures it, and
the supply current is read after the state has settled. The input pins carry
internal power by their own transition with Q unchanged, D, SCD and SCE with
CLK high where the master latch holds, and Q carries the power of the clock
edge that moves it. The Liberty holds the ff group with the kit's next state
and the test_cell with the signal_type of SCD, SCE and Q.

The constraints follow section 10 of the plan. Setup and hold of D, SCD and
SCE to the rising CLK are searched on one committed grid,
``tech/constraint_grid.toml``, rising and falling, with SCE at both stored
levels where D and SCD differ and the larger of the two written. A setup
trial passes when Q takes the new value and the CLK to Q delay stays within
10 % of its value with a long setup. A hold trial passes when Q keeps the
captured value within the same 10 %. Both ends of the bracket, -1 to +2 ns
at tt, are simulated first, and a search fails unless exactly one end
passes. Fourteen bisection steps follow, and the passing end is written.
The CLK pulse widths are searched from slew/0.6, the shortest full-swing
pulse, to 1 ns more. Both ends are simulated, the floor is written where the
floor and the top pass, and a search whose floor passes while its top fails
stops the run. Q carries the kit's first load. The searches of one side
state and data edge share an ngspice process, eight at most, with the
bisection inside ``.control``, and Python judges every trial again from its
measures. Each search is cached under the deck it would have alone, so a
search reached again in another group is not run twice.

The reference trial of a setup or hold search moves the data 1.5 ns clear of
the clock ramp, plus half of both ramps, the clock phases before the measured
edge last a ramp and 1 ns, and a trial ends 1.5 ns after the measured edge.
``make trial-time`` times one setup and one hold trial alone at the kit's
slowest grid point, where the frame is longest, and the model parse without
them.

The grid is made by the rounds of ``make constraint-grid`` at tt and at
eol_idle, the corner that moves furthest from tt. A round searches the grid
at both corners, eol_idle from the tt values, and checks every cell of every
table against a direct bisection at its centre and at the midpoints of its
four edges, within the specification's 2 ps. A check search starts from the
table's own value plus or minus 16 ps, with eight steps, and widens to 200 ps
a side and then to the full bracket when both ends agree. A missed edge
midpoint adds its coordinate on that axis and a missed centre adds both, and
a check point that becomes a grid point keeps its search as the grid value.
In the first round the clock slew at which each pulse-width table meets its
floor is found by bisection, below 0.2 ps of slew, at both corners, and
written as an index point. Where the larger SCE state changes between two
neighbours along the data slew and the check between them misses while each
state alone holds it, the data slew of the swap is found by bisection and
written as an index point. The rounds stop when no point is added or after
a fixed count of rounds of added points, and the grid of the last round is
written with its rounds. A later run goes on from the rounds that the
committed grid records. Its data are the constraints of tt and eol_idle, and
a build of either corner refuses them when they were searched on another grid
or netlist.

The committed grid holds one round of added points. On the kit's 3 by 3
grids 354 of the 392 check rows of tt and eol_idle missed 2 ps, and the
midpoints with the four kinks gave 5 by 5 setup and hold grids and an 8-point
pulse index. On those, 828 of 1,372 check rows still miss, by the bend of
the surfaces along both slews, and the misses ask for 50 more index points
(``reports/sdfxtp_1.md`` section 2, ``make flop-report``). Every constraint
table of tt and eol_idle therefore misses somewhere, the pulse-width tables
at one or two points of their first interval, and each is left out of those
corners and listed in ``signoff/pending`` with its worst figure, until
further rounds add the points it needs. The next round, as ``make
constraint-grid`` counts it before it runs, takes 3,364 check searches at tt.

The table below gives the kit medians of sdfxtp_1 from ``make flop-report``.
The delay and transition median is the per-cell check. The library holds no
constraint table now, so signoff's reference check compares none, and the
report compares each searched table with the kit's at the kit's grid points
instead, which is not gated, since the specification bounds the constraints
against direct runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Median abs error %
   * - CLK to Q, every delay and transition entry
     - 5.22
   * - cell_rise
     - 3.36
   * - cell_fall
     - 4.05
   * - rise_transition
     - 14.47
   * - fall_transition
     - 3.86

CI builds the fixed subset of ``CI_SUBSET`` in ``src/jeage/constraints.py``
on the committed grid, with no rounds: the D hold_rising and SCE setup_rising
rise tables over the grid points from 0.01 to 0.5 ns in both slews, and the
CLK high pulse (rise_constraint) from 0.01 ns to its tt kink, 31 grid
searches and 50 check searches, which ``make flop`` prints before it runs.
Every cell of those tables is checked at tt at its centre and four edge
midpoints, the pulse table's points below the kink bisect, and the kink is
searched again and must land within two resolutions of the grid's. CI signs
off that Liberty with ``signoff/sdfxtp_1.toml``.

``.ci/run`` takes 2649 s on two cores and 1802 s on eight
(``reports/budget.md``, ``jeage budget``), against the plan's 2700 s on two
cores. On eight cores the build is bound by the two grid jobs of sdfxtp_1's
CLK to Q, one for each kept route, each of which runs its 169 points in
turn.

15 Aged scan flip-flop
======================

Each aged corner of sdfxtp_1 is built on its aged netlist, with the stress
fractions of section 10, by the same flow as at tt, and the release builds
all six. CLK to Q screens the four routes again at each corner and runs the
halved grid for those kept, two routes at age_1s, age_1e4s and age_1e8s
(338 transients) and three at the eol corners (507 transients).

The constraints of every aged corner are searched on the committed grid, so
that every corner's table has the same index. tt and eol_idle take the data
of the last round of ``make constraint-grid``, which searched and checked
that grid at every point. Each search of the other aged corners starts from
the tt value of its own point, side state and data edge, with the bracket at
that value plus or minus 200 ps, and a pulse width bracket never starts below
its floor. Eleven bisection steps leave 0.195 ps, below the plan's 0.2 ps,
and a bracket whose ends agree widens to the full one. These corners are
checked at the centre of every cell, which is a sample, and eol_worst at the
same centres against the largest of the three end-of-life corners' direct
searches, which it reuses. A table that misses anywhere is left out of its
corner and of eol_worst and stands in ``signoff/pending`` with its worst
figure. The decks leave the corner out of their title, so eol_skewed, whose
netlist equals that of eol_uniform since the skewed workload sets no pin of
sdfxtp_1, reads eol_uniform's results. Every build prints its count of grid
and check searches before it runs, and each corner's constraint data hold
the wall and CPU time of the run that wrote them, near zero after a replay
from the cache. ``reports/sdfxtp_1.md`` (``make
flop-report``, after ``make release``) gives per corner and table the count
of check points, the misses and the worst error, and the pulse widths at the
clock slews where finding P2 of the design review read the eol_idle tables
across their kink.

eol_worst takes CLK to Q by the rule of section 12, and for each constraint
point the largest setup, the largest hold and the longest pulse width of the
three eol corners, a larger value being the more pessimistic for each.
Input power takes the largest at each point, and the ff and test_cell
groups must agree at the three corners. A table that one corner left out
has no maximum, so eol_worst leaves it out too, and the build stops unless
``signoff/pending`` lists it. ``jeage worst`` then holds every written value
of every cell's eol_worst file equal to the largest of the three corners
(delays with their transitions, leakage, internal power, pin capacitance,
setup, hold and pulse width tables) and stops on any other. For sdfxtp_1 all
three eol netlists lie within the tolerance of every CLK to Q table, and
eol_uniform is closest, at 0.24 of the tolerance, so it is written as the
eol_worst netlist.

In the release run at 13e97aa signoff passed every item of sdfxtp_1 at every
corner, then with its constraint tables. The release on the committed grid
rebuilt sdfxtp_1 at every corner and not the other cells, so ``signoff run
signoff/jeage.toml --release`` was not run on it. On the CI tt Liberty, which
holds no constraint table now, ``signoff run signoff/sdfxtp_1.toml`` ends
SIGNOFF PASS, with arcs 21 of 21.

The ageing of sdfxtp_1 is given below as the ratio k of aged to fresh values
by least squares, with the mean change of each constraint kind over every
point of its tables (``reports/ageing.md`` section 3, ``make
ageing-report``). These figures are those of the release at 13e97aa, whose
constraint tables were checked at one point each. The release on the
committed grid leaves every constraint table out of every corner after its
check of every cell, so ``make ageing-report`` was not run again on it, and
the report's constraint gaps of eol_worst to its netlist have no table to
compare yet. Setup grows with age and hold falls further below zero, so
an aged flip-flop needs its data earlier and may release it sooner. Hold
moves most at eol_idle, where the two PMOS on SCE are stressed all the time,
and CLK to Q rises less there than at eol_uniform (k of 1.0201 against
1.0311). Under idle the PMOS whose gate falls when 1 is stored are stressed
0.1 of the time, against 0.5 under uniform, and no run here sets the rise
apart device by device.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to Q cell_rise k
     - CLK to Q cell_fall k
     - Setup mean change ps
     - Hold mean change ps
     - Pulse width mean change ps
   * - age_1s
     - 1.0056
     - 1.0023
     - +2.18
     - -1.39
     - +0.58
   * - age_1e4s
     - 1.0073
     - 1.0030
     - +2.84
     - -1.82
     - +0.77
   * - age_1e8s
     - 1.0245
     - 1.0101
     - +9.58
     - -6.12
     - +2.56
   * - eol_uniform, eol_skewed
     - 1.0311
     - 1.0129
     - +12.12
     - -7.73
     - +3.28
   * - eol_idle
     - 1.0201
     - 1.0161
     - +13.02
     - -11.86
     - +3.88
   * - eol_worst
     - 1.0311
     - 1.0161
     - +14.59
     - -6.59
     - +4.01
