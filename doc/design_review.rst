===================
jeage design review
===================

1 Purpose
=========

The table in section 2 is the project's own record of findings R1 to R13
of the design review of the architecture, given in its section 1, Findings,
and of findings E1 to E5 and V1 to V5, given in its section 3, Review
after the ageing runs. Each finding keeps its number, and its row gives the failing case, the
severity, the fix in the flow and the test or run that covers it. Where
nothing in the repository covers a finding yet, the row says open and names
the part of the flow that will cover it. Finding R13 comes from a probe run
made after the review. Section 7 records findings P1 to P5 and K1 to K4 of
the review after the flip-flop, given in its section 5, in the same form.

The coverage column states what the repository holds now, which is the
age-zero flow and the aged corners of the combinational and three-state
cells, with the NBTI model, the workloads, the planted faults and the
fault-impact study, and the scan flip-flop sdfxtp_1 at tt and at every aged
corner. Section numbers in the rows refer to the architecture.

2 Findings
==========

The table below lists findings R1 to R13, E1 to E5 and V1 to V5 of the
design review of the architecture with their fixes and their present
coverage.

.. list-table::
   :header-rows: 1
   :widths: 7 35 9 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a stress step restarted each cycle, a PMOS at DF = 1 (SCE of
       sdfxtp_1 at eol_idle) reaches N^(1/4) = 16 times the static shift,
       about 1 V. At DF = 0.9 the periodic shift is 1.4 to 1.6 times the
       static one.
     - High
     - A stress phase continues from the equivalent static time of the
       present shift, δv is added once, and DF = 1 uses the static formula.
     - The long-term form of section 6 takes no cycle count, so it cannot
       diverge in N. ``tests/test_nbti.py`` shows at DF 0.1, 0.5, 0.9 and
       0.99 that the shift rises with DF, never exceeds the static shift,
       equals it at DF = 1, and that the rejected cycle-by-cycle form falls
       with N while the implemented one takes no N.
   * - R2
     - Table I gives A in mV/nm/C^0.5, so the shift changes by a factor of
       10 to 100 with the unit read for the oxide capacitance. With F/cm2
       the paper's own conditions give 18 to 21 % of the threshold at 5
       years against 22.7 % in Table II.
     - High
     - The reading is chosen by a comparison with Table II at the paper's
       conditions, and the comparison is printed. It is a comparison and
       not a calibration, so no coefficient is tuned to close a gap.
     - ``doc/nbti_model.rst`` section 4 prints the comparison (``make
       nbti-tables``, printed by CI). The static column was compared, and
       with F/cm2 it gives 17.9 % of the threshold at 5 years against
       Table II's 22.7 %. At duty 0.5 the same reading gives 9.3 %, a gap
       that stands in ``signoff/pending`` as
       ``flow:model:table_two_duty``.
       ``tests/test_nbti.py::test_only_the_f_per_cm2_reading_lies_within_a_factor_of_two_of_table_two``
       holds the chosen reading.
   * - R3
     - At a CLK transition of 1.5 ns the shortest full-swing pulse is
       2.5 ns, outside the bracket of -1 to +2 ns, so an unchecked search
       returns 2.000 ns. A hold trial judged by Q taking the new value lands
       at -0.098 ns against a boundary of -0.069 ns, 29 ps off a 2 ps
       bound.
     - High
     - Both ends of the bracket are simulated first and exactly one must
       pass. A hold trial passes when Q keeps its old value. Pulse width is
       searched from slew/0.6, with 14 steps.
     - ``src/jeage/constraints.py`` runs each search in one ngspice process
       with the bisection inside ``.control``, and Python judges every
       trial again. ``tests/test_constraints.py`` holds a bracket whose
       both ends pass and one whose both ends fail, a trial just inside and
       just outside the 10 % push-out, a garbled measure and one real search
       against plain decks at the found value and one step below it. The
       off-grid check of each table against a direct search, within 2 ps,
       runs in CI on the CI subset and in the release on every table
       (``reports/sdfxtp_1.md``, ``make flop-report``).
   * - R4
     - A 10 kOhm pull to ground holds an enabled high Z of ebufn_4 at
       1.42 V, so the 10 % disable point and the 80 % slew point of the
       enable arc are never reached. With a capacitive load the disable
       time becomes R·C, about 280 ps against the kit's 48 ps.
     - High
     - Z is set by an initial condition for enable. Disable is timed on the
       output-stage current falling to 10 %, and this definition is
       compared with signoff's at one point.
     - The enable arc starts Z at the other rail by ``.ic`` with no pull.
       signoff 1.6c does not simulate disable arcs (``make
       three-state-arcs``), so the disable arc takes case S5's definition,
       and ``tests/test_three_state_arcs.py`` checks one point against a
       second simulation with Z held by a capacitor.
   * - R5
     - The first load index of ebufn_4 (0.0005 pF plus 0.0052 pF of Z)
       already holds the pin capacitance of Z, which OpenSTA adds again. A
       deck loaded with the index value counts 5.2 fF twice, about +28 ps or
       +30 % at the first point.
     - Medium
     - The deck loads the index value less the pin capacitance, once
       signoff's convention is read from its report.
     - signoff's decks load Z with the index value, and OpenSTA's
       report_dcalc adds the Z capacitance (``tests/test_threestate.py``).
       The tables follow OpenSTA, as row E4 gives.
   * - R6
     - nor3_4 C to Y fall at 1.5 ns spans -51 to +23 ps in the kit, and the
       ebufn_4 disable moves from -4.9 ps to about -41 ps with ageing. The
       ratio of 8.4 doubles the fit error of its class.
     - Medium
     - The fit is k = Σ aged·fresh / Σ fresh², and three_state_disable arcs
       are left out with a note in the report.
     - Open. The derate fit (section 13), with tests of a negative and a
       near-zero fresh delay.
   * - R7
     - For mux2i_2 A1 to Y rise the envelope netlist gives the A1 PMOS its
       idle shift and the !S PMOS its uniform shift, about 1 % slower than
       any listed workload. The plan also held two rules for the
       transition.
     - Low
     - The gap is reported per arc, and an arc whose gap fails is left out
       and listed. The transition always comes from the source of the
       largest delay.
     - ``tests/test_worst.py`` checks every value of the built eol_worst
       against the three eol corners, the transition taken from the corner
       of the largest delay, with unequal values in every order, and its
       leakage, internal power and pin capacitance against the largest of
       the three. ``reports/ageing.md`` section 2 gives, per timing table,
       the gap to each of the three eol netlists and says which netlist
       reproduces every table of a cell. signoff's arcs check judges
       eol_worst on the closest of them, so an arc whose gap fails would
       miss there and be left out (T1).
   * - R8
     - A CI sample of a221oi_1, sdfxtp_1, inv_1 and nand2_1 at tt and
       eol_skewed needs 8216 transients and 84 model parses. That is 60 to
       245 minutes on 2 cores before signoff, faults and Monte Carlo.
     - High
     - CI runs a list of (cell, corner) pairs that reaches each gate once,
       screens side states at four grid points, and is timed on two cores
       with ``taskset -c 0,1``.
     - ``reports/budget.md`` gives the measured time of every stage of
       ``.ci/run`` on eight cores and on two (run ``jeage budget`` over the
       logs of the two runs): 1802 s and 2649 s against the 2700 s of the
       plan. The CI sample is nor3_4, mux2i_2, inv_1 and nand2_1 at tt,
       inv_1 at the three eol corners and eol_worst, nand2_1 and buf_4 at
       eol_idle, and sdfxtp_1 at tt with a fixed subset of its constraints.
       The cells of a corner are characterised side by side under one limit
       on ngspice processes, so that no core waits on one cell's last job.
       The release cells and the other aged corners run in ``make
       release``, not in CI.
   * - R9
     - The budget held no Monte Carlo or SSTA. The 900 Monte Carlo decks cost
       2 hours of model parsing alone on 2 cores and 3.5 to 8.4 CPU hours
       in all.
     - High
     - The n+1 SSTA runs share one ngspice process through ``alter``.
       Clark's maximum is tested against a numpy sample, and the full Monte
       Carlo runs in the release.
     - Open. Monte Carlo and SSTA (sections 14 and 15).
   * - R10
     - Seven characterised corners need 39,700 to 45,800 transients, 1.2 to
       5.7 hours on 8 cores, too long for one uninterrupted run.
     - High
     - Side states are screened, bisection at aged corners starts from the
       tt value plus or minus 200 ps, and the release resumes from the
       cache. About 21,400 transients remain, 0.7 to 2.7 hours on 8 cores.
     - Open. The release run (section 17), measured on its first full run.
   * - R11
     - The complement patch on A1 leaves no trace under uniform or
       eol_worst, and rebuilding a corner inside a fault copy takes 30 to
       120 minutes.
     - High
     - Each ``[[fault]]`` is a cheap value command, and
       ``reports/fault_impact.md`` simulates the affected arc at a few
       points at eol_skewed. The hours fault moves a rising arc by about
       5.5 % against a 5 % bound, so its margin is printed.
     - The three ``[[fault]]`` entries of both configurations, each a value
       command (``make idvg``, ``make stress-check``, ``make age-check``), and
       ``reports/fault_impact.md`` (``make fault-impact``).
   * - R12
     - a221oi_1 has 21 side states (9 for C1 alone), fa_1 has 18 side states
       and sdfxtp_1 has 108 to 144 searches. The plan first gave 50 to 750
       and about 1600. Each grid point runs two transients, one per input
       edge, so a221oi_1 needs 2058 transients on the kit's 7 by 7 grid for
       every state, twice the figure first given.
     - Medium
     - The counts are computed by code from the functions and grids, and
       printed before a run.
     - ``tests/test_logic.py``, which compares the count of a221oi_1 with a
       hand count made apart from the code (21 side states, 168 screening
       transients, and at most 7098 transients on the halved 13 by 13 grid
       that the index points of section 5 need). The plan that ``jeage
       build`` prints before each run.
   * - R13
     - With Magic's resistance extraction on every net, nor3_4 is 10.9 %
       slower than the kit's tables at the median of 96 random comparisons.
       That is past the 10 % bound and would drop the tt corner. Lumped
       supplies give 5.9 % and capacitance only gives 8.3 %.
     - High
     - The supply treatment is an engineering choice stated with its
       reason, and the median of all three treatments is reported for every
       cell.
     - ``reports/extraction.md`` (run ``make extraction-study``) gives the
       median of all three treatments for both cells. After the repairs of
       E1 and E2, nor3_4 is at 6.24 % with the supplies lumped, 5.94 % with
       resistance on every net and 8.32 % with capacitance only, so the
       treatment no longer decides the bound. Section 3 of
       ``doc/datasheet.rst`` states the choice (supplies lumped, resistance
       on signal nets) and its reason.
   * - E5
     - ``nbti_on_nmos.patch`` aged every device, so the PMOS kept their
       shifts and a221oi_1 A1 to Y rise at eol_skewed moved by at most
       +0.36 ps. ``stress_complement_a1.patch`` complemented every pin of
       a221oi_1, so A1, A2, B1 and B2 all swapped under skewed. The study
       then gave the point with the largest share of the tolerance as the
       largest move, -12.60 ps for hours_as_seconds, while its table held
       -54.20 ps.
     - High
     - ``nbti_on_nmos.patch`` inverts the device filter of
       ``aged_devices``, so every NMOS ages and no PMOS does.
       ``stress_complement_a1.patch`` complements the stress fraction of
       the a221oi_1 A1 PMOS alone. The study covers whole tables and gives
       the largest move and the largest share of the tolerance as two
       figures (section 16).
     - signoff's faults check. With the NMOS patch ``make idvg`` finds an
       NMOS that moves, and the bench prints 'an NMOS shows a shift'. With
       the complement patch ``make stress-check`` finds the A1 PMOS
       fraction under skewed away from the hand value of 0.1.
       ``reports/fault_impact.md`` (``make fault-impact``) gives for each
       fault its largest move in ps and its largest share of the 5 % or
       2 ps tolerance, each with its table, arc and point.
   * - V3
     - Running two faults over every cell at eol_idle and eol_uniform
       characterises four whole corners, 3 to 18 CPU hours, and the budget
       held no row for it.
     - Medium
     - One cell per fault over all its timing tables, at the corner where
       the fault acts most, about 1,000 transients. The release runs the
       study, with a row in the budget table (section 16).
     - ``make fault-impact`` characterises every timing table of one cell
       at every point of the halved grid, with each patch and without it.
       nbti_on_nmos and hours_as_seconds run on nor3_4 at eol_idle, and
       stress_complement_a1 on a221oi_1 at eol_skewed. The release runs it
       and CI does not, and ``reports/budget.md`` holds its measured time.
   * - V4
     - Under skewed the A1 PMOS of a221oi_1 has a stress fraction of 0.1,
       and the complement patch gives it 0.9. The move on A1 to Y rise was
       0.96 of the 5 % or 2 ps tolerance, so the fault was set up to stay
       a miss.
     - Medium
     - A second workload case in ``tests/cases/``, A1 at 0.99 against A2 at
       0.01, takes the A1 PMOS from 0.01 to 0.99, which the review puts at
       about 1.4 times the tolerance by the slope of the first case. The
       skewed case is kept and stays listed if it misses (section 16).
     - ``make fault-impact`` runs stress_complement_a1 on a221oi_1 at
       eol_skewed and again under
       ``tests/cases/workload_a1_extreme.toml``.
       ``reports/fault_impact.md`` gives both cases, and a fault whose
       largest share of the tolerance stays under 1 stays a listed row in
       ``signoff/pending``. On the repaired extraction the fault reaches
       1.070 of the tolerance under skewed and 1.606 under the workload
       case, so no row stands for it.
   * - E1
     - Magic 8.3's ``extresist`` gives every piece of a split net a share of
       the net's coupling as capacitance to substrate, while ``ext2spice``
       keeps the coupling too. inv_1 Y carries 96.10 aF to substrate in the
       ``.ext`` file and 388.90 aF after ``extresist``, with 292.80 aF of
       coupling kept, and A to Y rise at the first grid point is 2.4 ps slow.
       Where ``extresist`` renames a net whole, as it does every internal
       net of a221oi_1 and fa_1, ``ext2spice`` drops the net's couplings
       and its own substrate capacitance and puts the couplings on
       substrate.
     - High
     - The capacitors of the resistance netlist are written anew from the
       ``.ext`` file (``src/jeage/parasitics.py``). Each net's substrate
       capacitance is its ``.ext`` value, spread over its pieces in the
       netlist's proportions, and a dropped coupling is written back. A
       product check compares every net's total capacitance with the
       capacitance-only netlist of the same Magic run, within 1 %, and
       stops the extraction otherwise (section 3).
     - The check runs in every extraction, so in CI on every extracted
       cell, and prints each cell's worst net. ``tests/test_parasitics.py``
       holds cases just past 1 % on both sides, a net missing from either
       netlist and garbled ``.ext`` lines, and ``tests/test_extract.py``
       shows that Magic's own inv_1 netlist fails the check (Y at 681.68 aF
       against 388.89 aF) and the flow's passes. ``reports/cell_medians.md``
       (``make cell-medians``) gives the kit medians after the repair.
   * - E2
     - The cards of sky130_fd_pr__pfet_01v8_hvt and nfet_01v8 hold ``rsh``
       times a default ``nrd = nrs = 0.14/w``, and Magic adds diffusion
       and diffusion contact resistance on top. The inv_1 PMOS shows
       4524.6 Ohm of linear-region resistance in the cell against 4295.0
       Ohm for the device alone, and the NMOS 1598.9 against 1451.0 Ohm.
     - Medium
     - The model's resistance is kept. Magic extracts with a derived
       technology file in which the diffusion sheet and diffusion contact
       resistances of ``tech/kit.toml`` are zero. The other choice,
       ``nrd = nrs = 0`` with Magic's resistance, would leave every source
       on a lumped rail with none.
     - ``reports/extraction_repairs.md`` (``make extraction-repairs``)
       gives the on-resistance of the extracted PMOS and NMOS of inv_1 on
       every netlist and of the devices alone: 4302.4 against 4295.0 Ohm
       and 1468.2 against 1451.0 Ohm with the model's choice, and inv_1 at
       the first grid point under both choices. ``tests/test_extract.py``
       checks the derived technology file and the drain resistance it
       leaves.
   * - E3
     - With no parasitics at all, the kit's schematic of inv_1 rises 1.30
       times slower than the kit's table at the heaviest load of the first
       slew row, where parasitics hardly matter, while its fall agrees.
       No extraction brings such a cell to the kit.
     - Finding
     - No table is scaled toward the kit. A kit-consistency report gives,
       for every built cell and the support candidates, the bare schematic
       against the kit at the heaviest load and the corrected extraction at
       the lightest, and the per-cell kit median stays the gate.
     - ``reports/kit_consistency.md`` (``make kit-consistency``) repeats
       the review's heaviest-load ratios within 0.01. After the repairs of
       E1 and E2, inv_1 and nand2_1 meet the per-cell median (9.51 and
       8.95 %, ``reports/cell_medians.md``) although their rise tables lie
       21 to 26 % from the kit at the median of their classes.
   * - V5
     - The bare schematic at 0.01 ns and 0.0005 pF is 12 to 41 % faster
       than the kit for every candidate, so a light-load screen of the bare
       schematic flags them all.
     - Medium
     - The screen takes the bare schematic at the heaviest load and the
       corrected extraction at the lightest load, and a cell is screened in
       when the median of its eight end errors is within the 10 % of the
       gate.
     - ``reports/kit_consistency.md`` section 2 screens inv_4, inv_6,
       inv_8, nand2_2, nand2_4 and buf_4 in. Section 3 sets the screen
       beside the full kit median of every characterised cell. The screen
       put no cell in that misses, and put four cells out that pass, so it
       is a screen and the gate decides.
   * - V2
     - signoff judges every cell at every corner of its configuration, so
       sdfxtp_1's constraints at tt and three eol corners would cost 4 times
       1,700 to 2,300 transients, 45 minutes to 4.5 hours on two cores.
     - High
     - sdfxtp_1 has its own configuration at tt alone, one setup trial is
       timed before the list is sized, each search runs in one ngspice
       process, and the aged corners of other cells leave CI first
       (section 17).
     - ``signoff/sdfxtp_1.toml`` runs whole in CI with a fixed subset of
       the constraints that reaches setup, hold and pulse width. The aged
       corners of CI now hold inv_1 alone (``signoff/jeage-ci-aged.toml``),
       and nand2_1 and buf_4 at eol_idle for the mapping test
       (``signoff/jeage-ci-map.toml``). ``make trial-time`` times one setup
       trial, and ``reports/budget.md`` gives the measured times of
       ``.ci/run`` on two cores and on eight.
   * - E4
     - The ebufn_4 decks loaded Z with the full index value so that
       signoff's arcs check held, and Z's own capacitance then counted
       twice in every OpenSTA lookup, which adds it to the set load.
     - High
     - The index is the total capacitance of the net, and each deck loads
       Z with the index less the Z capacitance measured at its corner
       before the arcs. The grid keeps the kit's points at least 0.5 fF
       above that capacitance and gains the point 0.5 fF above it, and
       ``max_capacitance`` is the largest index less Z. Liberty carries one
       Z capacitance, since OpenSTA adds a rise or fall capacitance to the
       lookups of that edge (section 5).
     - ``make three-state-load``, in CI, compares OpenSTA's delay and slew
       of A to Z and of the enable arc at 0.50, 50.09 and 215.53 fF with
       direct ngspice runs, worst 0.14 of the 5 % or 2 ps bound
       (``reports/three_state_load.md``). ``tests/test_zcheck.py`` holds a
       point just past the bound, a line that does not parse and a missing
       report, and ``tests/test_grid.py`` and
       ``tests/test_three_state_arcs.py`` the grid and the deck loads.
   * - V1
     - Under signoff 1.6c ebufn_4 cannot enter the signed-off library in
       either convention. signoff's decks put the full index on Z, 9.41 fF
       more than OpenSTA's convention assumes, and in signoff's convention
       the kit median was 12.26 %.
     - High
     - ebufn_4 is written under ``build/lib/left_out/`` and stands on a
       row of ``signoff/pending`` that starts with 'tool:', with the
       project's stand-in check of row E4.
     - ``make three-state-arcs``: 14 of 16 delay and slew items fail, A to
       Z rise at 0.01 ns and 34.11 fF at 192.4 ps in the table against
       231.4 ps in signoff's run and 231.09 ps in the flow's deck with the
       full index on Z. ``make cell-medians`` gives 16.36 % in OpenSTA's
       convention, so the cell misses the median as well. The row gives
       these figures, and requirement 3's ebufn_4 is stated as undelivered
       in the signed-off library (``doc/datasheet.rst`` section 8).

3 Second review
===============

A second review of the architecture, by reading alone with nothing
simulated, gave five further cases. Each case names the section of the
architecture it concerns, and its status gives the rule the flow will follow.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Case
     - Failing case
     - Status
   * - S1, NBTI model (section 6)
     - The cycle-by-cycle model depends on the cycle count N. At DF = 0.5
       each recovery at cycle n removes a fraction near √(η(1 - DF)/n), so
       the shift at a fixed age falls as N^(-1/8), about 8 % for each
       doubling of N. With η near 0.35 and N = 65536 the shift is about
       18 % of the static one. Adding squared shifts per phase instead
       gives the static shift times (DF/(4η(1 - DF)))^(1/4), which is over
       twice the static shift at DF = 0.99.
     - Built, as T5 fixes it. The model takes the stress equation over the
       accumulated stress time and the recovery equation over the
       accumulated relaxation time, and ``doc/nbti_model.rst`` section 7
       tabulates it beside the cycle-by-cycle form at N = 1024 and 65536.
       ``tests/test_nbti.py::test_shift_takes_no_cycle_count_while_the_cycle_form_depends_on_it``
       and ``::test_cycle_form_falls_some_eight_percent_a_doubling`` cover
       it.
   * - S2, Liberty (sections 9 and 16)
     - The plan writes leakage, internal power and pin capacitance, but no
       project check compares any of them at one point with a hand
       calculation or a second simulation. Storing the supply energy of an
       edge as internal power counts the load's C V² twice. For inv_1
       driving 10 fF on a rising edge the load's share is 32 fJ.
     - Fixed. Each edge's internal energy is its supply energy less the
       leakage of the state it settles in and half the load's C V², as the
       kit header's split model asks, and leakage is written per input
       state. ``tests/test_power.py`` compares one point of each with a hand
       calculation (the energy at the largest load against ±½ C V², and the
       all-low leakage of nor3_4 against twelve NMOS off currents), and
       ``tests/test_pin_capacitance.py`` compares the pin capacitance with a
       constant-current charge of the pin.
   * - S3, worst-workload corner (section 12)
     - The envelope netlist is faster on falling outputs, because a more
       aged PMOS opposes the fall less. For nor3_4 C to Y fall at 1.5 ns
       the gap is near 7 ps against a 2 ps bound, so a correct arc would be
       dropped from eol_worst.
     - Not built yet and listed in ``signoff/pending``. Superseded by T1,
       which measured the gap on the kit's schematic inv_1.
   * - S4, stress fractions (section 7)
     - A low gate counts as full stress even when the PMOS source is far
       from VDD. In the series stack of nor3_4 under uniform, the PMOS next
       to Y is fully stressed only when all three inputs are low, a
       fraction of 0.125 and not 0.5.
     - Built, as T4 fixes it. The corners keep the specification's
       definition, and ``reports/shifts.md`` gives the source-gated
       fraction beside it (0.125 for the nor3_4 PMOS next to Y under
       uniform), checked by
       ``tests/test_stress.py::test_nor3_4_stack_fractions_against_the_hand_calculation``.
   * - S5, three-state output (section 11)
     - When Z sits on a capacitive load, no drive current flows before the
       edge. Timing the disable arc on the output-stage current falling to
       10 % of its value before the edge then times 10 % of leakage.
     - Built. signoff 1.6c states that it does not simulate the disable
       arc, so Z is held by an ideal source at VDD/2 and the arc is timed
       to the fall of its current to 10 % (``doc/datasheet.rst`` section
       8).

4 Findings of the age-zero runs
===============================

The runs of the age-zero flow and its tests gave the findings below. Each
row names the run or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 7 45 48

   * - Finding
     - Case
     - Status
   * - F1
     - The a221oi_1 tables from the slowest side state, which section 5 and
       signoff's arcs check require, lay 20.59 % from the kit at the median
       against a bound of 10 %, while one state of each pin agreed with the
       kit within 1.8 to 7.7 % at the grid corners. The offset was read as
       the kit's tables following faster states.
     - Decided, and the reading withdrawn. The slowest state is kept,
       because a default arc faster than some state of the cell is
       optimistic in STA, and no state is picked by its agreement with the
       kit. The offset came from finding E1: every internal net of a221oi_1
       is renamed whole by ``extresist``, so its couplings lay on substrate
       and its pull-up stack was slow. With the repairs a221oi_1 is at
       6.93 % (``reports/cell_medians.md``, run ``make cell-medians``) and
       joins tt and every aged corner. Its written rise tables lie 8.6 to
       12.3 % above the kit, each held by one state at every point
       (``reports/side_states_a221oi_1.md``, run ``jeage side-states
       a221oi_1``).
   * - F2
     - Capacitance-only extraction brings a221oi_1 and both cells together
       within the bound, with every arc class of both cells under 10 %
       (``reports/extraction.md``, run ``make extraction-study``). It does
       so because leaving out the wiring resistance of the pull-up stack
       cancels the side-state offset of F1, while nor3_4, which has one
       state per arc, moves further from the kit.
     - Handled. The treatment stays as chosen on physical grounds, and the
       datasheet says why. The reading of a cancellation is withdrawn with
       F1: the capacitance-only netlist was the one netlist without the
       double count of E1. After the repairs the chosen treatment gives
       a221oi_1 6.93 % against 6.34 % for capacitance only
       (``reports/extraction.md``, run ``make extraction-study``).
   * - F3
     - The tests found three faults in the flow. Liberty's XOR bound looser
       than AND, a result of nan or -INF passed as a number, and a
       ``.subckt`` line that Magic wraps onto a continuation lost its last
       ports.
     - Fixed, each with its test in ``tests/test_logic.py``,
       ``tests/test_spice.py`` and ``tests/test_netlist.py``.
   * - F4
     - The cache key skipped an included file that could not be found, so a
       missing model file left the key unchanged. It also read the section
       openers of the model library as file names.
     - Fixed. A missing include is an error that names the file, and the
       key follows every nested include (``tests/test_spice.py``).
   * - F5
     - Each edge was simulated after the previous one, so a rising output
       of nor3_4 started with the PMOS stack's internal nodes still partly
       charged, and the table lay below signoff's runs, which start each
       edge from the DC state.
     - Fixed. Each edge runs its own transient from the DC state before it,
       and signoff's arcs check passes on every item. The size of the
       convention is measured per load index in ``reports/extraction.md``
       (run ``make extraction-study``).
   * - F6
     - The rise transitions of nor3_4 lay over 10 % from the kit at the
       median of their class on the kit's grid, while signoff's reference
       figure over all classes lay within the bound.
     - Decided. The specification bounds the median of a cell's delay and
       transition tables taken together, so the gates stage of CI judges
       each cell's median, and the medians per class are reported with
       their histograms in ``reports/tt_errors.md`` and gate nothing. The
       row left ``signoff/pending``.
   * - F7
     - Magic wrote the parasitics of one cell in a different order, with
       different node numbers, on every run, since its hash tables follow
       pointer values and the length of its paths. Every cache key changed
       with each extraction, so a build could not resume from the cache.
     - Fixed. Magic runs with relative paths and without address
       randomisation, and ``tests/test_extract.py`` extracts a cell twice
       in folders of different names and compares the text.
   * - F8
     - The datasheet read the tables as the slowest side state, yet
       transitions follow the state of the written delay, so mux2i_2's A0
       and A1 transitions can be faster than another state's edge.
     - Decided. Datasheet section 6 says so.

5 Review of the revised plan
============================

The revised plan was read again after the age-zero runs, and the review gave
findings T1 to T5, given in its section 2. The table below lists each with
its failing case, severity, fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 7 35 9 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - No single netlist reproduces eol_worst. Rising outputs are slowest
       with the most aged PMOS and falling outputs with the least aged, so
       on inv_1 A to Y fall at 1.5 ns and 0.5 fF the eol_idle netlist lies
       4.7 ps from the table's eol_uniform value, past the 2 ps bound.
     - High
     - eol_worst stays the per-point maximum of the three eol corners and is
       not put in a signoff configuration. A project test of equality with
       the three signed-off eol corners and a read by OpenSTA and Yosys
       stand in, under a pending row that starts with 'tool:'.
     - ``reports/ageing.md`` section 2 (``jeage ageing-report``) measured the
       gap of every eol_worst table to each eol netlist. The eol_uniform
       netlist lies within the tolerance of every table of nor3_4, mux2i_2
       and fa_1, while the eol_idle netlist misses two, so the premise of
       this finding holds for the most aged netlist only. ``jeage worst``
       now writes, per cell, the netlist of the combined corner whose
       tables lie closest as eol_worst's netlist, and signoff judges
       eol_worst in both configurations. ``tests/test_worst.py`` keeps the
       equality test and the OpenSTA and Yosys read in CI.
   * - T2
     - A series resistance on Y cannot cause the fixed excess of nor3_4 at
       light load, since its error would grow with load, and each PMOS
       drain strip on Y carries one contact cut.
     - Medium
     - The two terms that fit a fixed excess, the DC start and the
       capacitance of the output node, are measured per load index, and
       the extraction changes only for a physical error found that way.
     - ``reports/extraction.md`` (run ``make extraction-study``), which
       gives both terms per load index beside the excess.
   * - T3
     - The kit's ebufn_4 disable arc triggers near TE_B = 0.8 V, while a
       10 % current criterion triggers near 1.1 V, about 0.4 ns later.
       signoff re-simulates the disable arc, and a missed delay cannot be
       pending, so ebufn_4 would leave every corner.
     - High
     - The flow adopts the disable definition that signoff applies, read
       from its deck on an ebufn_4-only library before the tables are
       written.
     - signoff 1.6c notes that it does not simulate
       ``three_state_disable`` entries (``make three-state-arcs``), so the
       definition of case S5 applies, checked at one point by a second
       simulation in ``tests/test_three_state_arcs.py``.
   * - T4
     - The source-gated stress fraction departs from the specification,
       which takes the share of time the gate sits low. For the nor3_4
       PMOS next to Y it gives 0.125 where the specification gives 0.5, and
       it is undefined for ebufn_4's output PMOS while Z floats.
     - Medium
     - The corners use the specification's fraction, which is conservative
       for rising arcs, and ``reports/shifts.md`` gives both fractions and
       both shifts per PMOS, with floating nodes named.
     - ``reports/shifts.md`` (``make shifts``) gives both fractions and
       both shifts of every PMOS and names the undriven nodes (Z of
       ebufn_4). ``tests/test_stress.py`` checks a221oi_1 under skewed and
       the nor3_4 stack against hand calculations, and a made-up stack for
       the floating share.
   * - T5
     - A factor of DF alone drops the paper's recovery equation, so a
       change of η changes no shift, and the squared-shift continuation
       exceeds the static shift above DF = 4η/(1 + 4η).
     - Medium
     - The stress equation is applied over the accumulated stress time
       DF·t and the recovery equation over the accumulated relaxation time
       (1 - DF)·t, and the rejected forms are tabulated beside it.
     - ``tests/test_nbti.py::test_changing_eta_changes_the_shift``, the
       other model tests of that file, and Table 3 of
       ``doc/nbti_model.rst``.

6 Findings of the aged flip-flop runs
=====================================

The runs that age sdfxtp_1 gave the findings below. Each row names the run
or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 7 45 48

   * - Finding
     - Case
     - Status
   * - G1
     - A hold trial stopped 3 ns after the later of the clock edge and the
       bracket's top. At tt the top is 2 ns, so the stop lay after the
       reference trial's data move 4 ns after the edge. A warm-started
       bracket near zero put the stop before that move, and the frame check
       refused every aged hold search before any deck ran.
     - Fixed. A hold trial now stops at least 0.5 ns after the reference
       trial's last data move. At tt the top still sets the stop, so the tt
       decks and their cached results are unchanged.
       ``tests/test_constraints.py`` frames every warm search of the trial
       grid and checks the tt stop.
   * - G2
     - Summed in floating point, the stress fraction of the two PMOS on SCE
       under idle came to 0.9999999999999998 in place of 1, so their shift
       fell short of the static form that the plan requires at DF = 1.
     - Fixed. State weights and fractions are summed as exact fractions of
       the workload's probabilities, so that a gate low in every weighted
       state gives exactly 1. ``tests/test_flop_stress.py`` checks the idle
       fraction and that the shift equals the static shift.
   * - G3
     - The plan runs a fixed count of 14 bisection steps, which leaves 0.18
       ps on the 3 ns tt bracket. On the 0.4 ns bracket of an aged corner
       the same count leaves 0.024 ps and costs three trials a search more
       than the plan's 0.2 ps needs.
     - Decided. An aged corner runs a fixed count of 11 steps, which leaves
       0.195 ps. ``tests/test_constraints.py`` checks that 11 is the least
       count below 0.2 ps on that bracket.
   * - G4
     - With one search to a process, the 8.5 to 10.5 s model parse is some
       30 % of an aged search of 14 trials of 1.3 to 1.9 s each.
     - Handled. At an aged corner, the searches of one side state and data
       edge run up to eight to a process, each printing under its own
       prefix, as section 17 of the plan allows. An ngspice test in
       ``tests/test_constraints.py`` runs two warm searches alone and
       grouped, in separate build folders so that neither reads the
       other's cache, and finds the same values and reference delays.
   * - G5
     - The skewed workload sets no pin of sdfxtp_1, so eol_skewed and
       eol_uniform give the cell the same netlist, yet a deck title that
       named the corner would search it twice.
     - Handled. Grouped decks leave the corner out of their title, and the
       aged corners share one cache, so eol_skewed reads the results of
       eol_uniform.

7 Findings of the review after the flip-flop
============================================

The fifth review of the plan read the landing of sdfxtp_1 at every corner
and gave findings P1 to P7 and K1 to K5, given in its section 5. The table
below lists those that concern the constraint tables, P1 to P5 and K1 to
K4, each with its failing case, severity, fix and the test or run that
covers it. P6, P7 and K5 concern the CI budget and the workloads and are
left to the issue that builds them.

.. list-table::
   :header-rows: 1
   :widths: 7 35 9 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Each constraint table was checked at one point, the centre of its
       first cell for a rise table and of its last cell for a fall table.
       An independent probe found 4 of 12 off-grid points of D's tables
       beyond 2 ps on the eol_idle sample and 2 of 4 on the CI tt Liberty,
       each in a cell where no check ran.
     - High
     - Every cell of every table is checked against direct bisection, at
       its centre and the midpoints of its four edges at tt and eol_idle
       and at its centre at the other simulated corners. A table that
       misses anywhere is left out of its corner and listed.
     - ``constraints.check_points`` and ``off_grid_check``, with
       ``tests/test_constraints.py`` (a 3 by 3 grid gives 4 centres and 12
       edge midpoints, each once); the release's checks per table and
       corner in ``reports/sdfxtp_1.md`` (``make flop-report``); CI checks
       every cell of its subset tables at tt.
   * - P2
     - The pulse width is the larger of an intrinsic width and the floor
       slew/0.6, and the eol_idle tables spanned that kink. On the
       committed eol_idle sample at 13e97aa the rise table read 196.06 ps
       at a clock slew of 0.102 ns against 178.61 ps by direct search
       (+17.45 ps), and the fall table 364.42 ps at 0.194 ns against
       337.19 ps (+27.23 ps).
     - High
     - The clock slew at which the floor starts to pass is found by
       bisection, below 0.2 ps of slew, at tt and at eol_idle, and written
       as an index point of the one grid. Each build of a corner whose
       kink the grid records searches it again and stops when it lands
       more than two resolutions away.
     - ``constraintgrid.kink_search`` with its tests; the direct searches
       at both points, before in this row and after in section 5 of
       ``reports/sdfxtp_1.md``.
   * - P3
     - A pulse search whose floor passed was written as the floor without
       looking at its top, so a frame in which the longer pulse fails gave
       the floor.
     - Medium
     - Both ends of every pulse search are simulated, and a search whose
       floor passes and whose top fails stops the run.
     - ``tests/test_constraints.py`` runs a fake deck in which the floor
       passes and the top fails, and the search raises.
   * - P4
     - CI's pulse-width table lay where every value is the floor, so its
       check compared 1.6667 ns with 1.6667 ns and bisected nothing.
     - Medium
     - CI's pulse table runs from the first index point to the tt kink, so
       its points and checks bisect, and CI searches the kink again.
     - ``CI_SUBSET`` in ``src/jeage/constraints.py``; ``make flop`` in CI
       prints the kink it found beside the grid's.
   * - P5
     - eol_worst of the flip-flop was matched to its netlist on CLK to Q
       alone, while its constraint tables are per-point maxima over the
       three eol corners.
     - Medium
     - The eol corners share one grid, eol_worst is checked at every cell
       centre against the largest of the three corners' direct searches,
       and the ageing report gives the constraint gaps to the netlist that
       eol_worst is signed off on beside its CLK to Q gaps.
     - ``constraints.combined_check`` and ``ageingreport.constraint_gaps``
       with their tests; the eol_worst rows of ``reports/sdfxtp_1.md``.
   * - K1
     - A check at a cell's centre alone cancels a saddle, since setup
       tables bend in opposite senses along the two slews, and the SCE
       table bends where its larger stored state changes.
     - High
     - The four edge midpoints are checked beside the centre, and where
       the larger SCE state changes between neighbouring points along the
       data slew, the slew of the swap is found by bisection and written
       as an index point.
     - ``tests/test_constraints.py`` holds a saddle that passes at the
       centre and misses at an edge midpoint, and two states that swap
       inside a cell; ``constraintgrid.swap_search`` with its test.
   * - K2
     - Rounds of added points in CI break its budget and form a chain of
       dependent stages.
     - High
     - The release's rounds write the committed grid
       ``tech/constraint_grid.toml`` with their generator (``make
       constraint-grid``), and CI builds its subset on it with no rounds.
       Check searches start from the table's own value plus or minus 16 ps
       with 8 steps and widen when both ends agree.
     - The count of grid and check searches that ``make flop`` prints
       before it runs; ``tests/test_constraints.py`` for the widening.
   * - K3
     - Separate grids per aged corner would make eol_worst's per-point
       maximum span a kink or take values that no simulation made.
     - High
     - One grid for every corner, the union of the points that the checks
       at tt and eol_idle need, with both corners searched and checked on
       the same grid in every round.
     - ``constraintgrid.refine_grid``; every build reads the committed grid
       and the rounds' data must match it.
   * - K4
     - The release cost of the constraints was understated about tenfold.
     - Medium
     - Check points that become grid points keep their search as the grid
       value, check searches are warm-started, the trial frame is
       shortened, and the counts of grid and check searches are computed
       by code and printed before every build.
     - ``jeage build`` prints the plan of every corner. Each corner's
       constraint data hold the wall and CPU time of the run that wrote
       them, which a replay from the cache brings near zero, so the release's
       time per corner is not yet measured apart.
