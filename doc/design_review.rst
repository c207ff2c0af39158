============================
walef design review findings
============================

1 Findings of the first review
==============================

The findings below come from the design review of the plan, held before any design work. Each gives
the failing case, its severity, the fix taken into the design, and the test or run that covers it. A
finding whose part is not built yet says so, and its part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1.1
     - The writer faults were planted in ``walef fit`` while their build only merged files, so the
       merged library never changed and the faults check failed every run.
     - high
     - Liberty is written by its own step (``walef liberty``, run by ``make lib``) from the corner's
       model file, the committed one with the entries of a finished fit in place of their own
       (datasheet, section 4.6). The writer faults build with ``cargo build --release && make lib``. The
       inv_1 fault refits inv_1 alone with ``--jobs 1``, and ``make lib`` puts its entry in place of
       inv_1's in the tt library.
     - ``signoff`` faults check: ``nand3_rise_fall_swapped``, ``capacitance_pf_as_ff`` and
       ``inv1_nmos_length``, each caught by ``arcs``, and ``xnor2_sense_flipped``, caught by
       ``liberty``, on the three libraries that ``make lib`` writes (row 7.1).
   * - 1.2
     - A sense flipped in the arc derivation waits for an output edge that never comes, so the arc is
       dropped and no sense is left to judge.
     - high
     - The sense fault is planted in the writer's ``timing_sense``: the group of xnor2_1 A with
       ``when`` "B" is written negative_unate.
     - ``signoff`` faults check, ``xnor2_sense_flipped``: caught by the liberty item
       ``sg13g2_xnor2_1/tt/senses`` (A-Y@B negative_unate against the function, both edges; datasheet,
       section 5.2).
   * - 1.3
     - An arc accepted at 4.8 % plus table interpolation gave 5.3 % between grid points, and the
       plan's proof points missed the arithmetic midpoints that ``signoff`` uses.
     - high
     - The Liberty grid is the fit lattice. Every arithmetic midpoint is a proof point. The 4.5 % or
       1.8 ps bound is applied to the model at grid and proof points and to the written table
       (bilinear, through the writer's own ``group_tables``) at every proof point. A table miss where
       the model holds adds a grid point in that interval, up to 11 an axis.
     - ``walef fit`` acceptance (``build/tt/accuracy.md``), the ``signoff`` arcs check between grid
       points, and the unit tests ``refinement_stops_at_the_axis_limit`` and
       ``lattice_holds_grid_midpoints_and_drawn_points``.
   * - 1.4
     - sta with the SDF annotated repeats the calculator's delays, so a swapped table would pass the
       path check.
     - high
     - Paths are timed by sta from the Liberty alone, with ``set_case_analysis``; the SDF run
       only shows that it reads clean.
     - ``walef check`` in CI: the gated sta figure reads the merged library alone (``tcl/path.tcl``,
       modes ``disabled`` and ``case``), and the SDF is read only by a third run of each path and
       edge, held to the calculator's total within 0.1 ps. Unit test ``sta_disabled_against_the_tables``
       holds one sta arrival to a hand sum of Liberty table values within 0.1 ps.
   * - 1.5
     - ABC's Liberty mapper stops on a library with no 2-input gate.
     - high
     - The plan first mapped by ``abc -g NAND,XNOR,MUX`` and a techmap until a 2-input gate was in
       the library. This release characterises sg13g2_nand2_1 and sg13g2_nor2_1 and maps with
       ``abc -liberty`` onto the merged library, whose tables each name a template of their own size.
     - ``walef check`` in CI maps ``tests/cases/adder.v`` onto the eight cells (``tcl/map.tcl``) and
       proves it (``tcl/prove.tcl``). Unit test ``mapping_two_gates_on_written_library`` maps a
       two-gate design onto a library that walef's writer makes in the test, and
       ``mapping_library_without_buffer`` shows that ABC fails, and the step with it, where a library
       lacks a needed gate.
   * - 1.6
     - The domain ended at 160 ps of slew and h 0.5, so ordinary paths left it.
     - medium-high
     - h runs from 0.25 to 8 and slew from s_ref / 4 to s_max, the largest output slew of the
       characterised cells at h = 8, found as the fixed point of three probe rounds driven by their
       own slew. At tt with the six cells, and again with eight, the domain was 11.42 ps to
       382.69 ps with a straight input ramp, and is 11.42 ps to 400.21 ps with the driver edge, set
       by xnor2_1 A>Y (B = 0) rising each time. buf_8 driving inv_1 has h = 0.360 with the ramp and
       0.349 with the edge (3.222 fF / 9.229 fF). The
       domain step ``walef domain`` finds it over the whole cell list of each corner, and the fit
       refuses an arc edge whose output slew at h = 8 passes the committed s_max.
     - ``walef domain --check`` on the sample at every corner in CI (``make domains``), which repeats
       s_ref, the driver edge, the probe of the arc edge that the committed file of ``domains/`` names
       as setting s_max and the sample's probes, and fails where a figure differs from that file (row
       7.5). ``make libraries`` runs the whole step over every cell. Unit test
       ``a_cell_past_s_max_is_refused_with_both_slews`` refuses a made-up probe just past s_max. ``walef
       delay`` refuses a stage whose h or input slew lies outside the domain (unit tests
       ``domain_bounds`` and ``later_stage_outside_the_domain``), and times buf_8 driving inv_1 at
       h = 0.354 and 0.365 (inv_1 A falling and rising). ``walef check`` times the same stage pair in path
       ``long`` of ``tests/cases/paths.txt`` three ways.
   * - 1.7
     - Ranking corners by the current at the upper point always tied.
     - medium
     - Sections are ranked by Vgs at the upper point, lowest fastest. Sections within 0.1 mV of each
       other are named together, in name order.
     - Unit tests ``ranking_in_both_orders``, ``ranking_ties`` and
       ``report_names_corners_in_either_order``, and ``walef devices`` at mos_tt, mos_ff and mos_ss in
       ``make test`` (0.4828, 0.5300 and 0.5794 V for the nMOS at 250 µA).
   * - 1.8
     - The K-formula fault died at the slope guard instead of on Vth.
     - medium
     - The formula is one function with no check. The sweep is checked before it is called: every
       point present and finite, Vgs rising with Id.
     - Unit test ``worked_pmos_case``, with K and Vth asserted apart, run by the
       ``k_formula_roots_swapped`` fault of ``signoff``; unit tests ``falling_sweep_fails`` and
       ``empty_and_garbled_sweeps_fail``.
   * - 1.9
     - The whole library does not fit a CI run, and ``[[rebuilt]]`` blocked sampling.
     - medium, later
     - CI fits the fixed sample of ``tests/cases/sample.txt`` at tt, ss and ff from the committed
       domain. ``make lib`` writes every corner's whole library from the committed model file with the
       sample's fresh entries in place of their own, ``signoff`` judges those three libraries, and
       ``[[rebuilt]]`` holds each to ``lib/walef_sg13g2_<corner>.lib``. Each committed model file names
       the digest of the sources that its numbers come from (datasheet, section 4.6).
     - ``make fit``, ``make lib``, ``make identity`` (``walef identity``, every entry of the sample's
       fresh model file byte for byte that of the committed one) and ``signoff run`` in CI, and the
       reduced ``walef domain --check`` of every corner (row 7.5). Unit test
       ``committed_model_files_name_the_sources_digest`` fails, naming ``make libraries``, where the
       checked-out sources give another digest than a committed model file names, and unit test
       ``digest_moves_with_a_bench_byte_and_not_with_the_check`` holds which files move it. The CI
       times are in section 8 of the datasheet.
   * - 1.10
     - ``signoff`` gives each fault check one core while ``--jobs`` took every core.
     - low
     - The inv_1 fault builds with ``--jobs 1``, and ``--jobs`` defaults to ``WALEF_JOBS`` before the
       core count.
     - The ``signoff`` faults check, and ``pool::jobs``.

The reviewers also found four parts of the plan sound. The following table gives the figure of the
review and the run of this release that bears on it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Review figure
     - This release
   * - Cost of the fit transients
     - 2,484 transients took about 220 s on one core at tt.
     - The fit of the six cells (36 side states, 9,240 arc runs, one input edge each) took
       3 min 25 s and 3 min 15 s on 8 workers in two runs of ``make fit-time`` (26 min 25 s and
       24 min 59 s of CPU), and 12 min 14 s in a CI run pinned to 2 cores (datasheet, section 8).
   * - Starting fit forms over 10 ps to 160 ps
     - inv_1 held at 3.7 % and a221oi_1 A1 at 1.7 %.
     - Over 11.42 ps to 367.79 ps the starting forms missed on a221oi_1, nand3_1 and buf_8 (1.23, 1.08
       and 1.32 of the bound). The forms of that release held every arc edge of the six cells within
       0.948 of the bound over 11.42 ps to 382.69 ps, mux2_1 A0 and A1 falling the closest. With the
       driver edge they hold the eight cells within 0.971 over 11.42 ps to 400.21 ps (datasheet,
       sections 4.3 and 5.1).
   * - Table refinement
     - About 11 points an axis are needed.
     - At tt the refinement grew mux2_1's lattice to 9 × 9, and the other five cells held at 8 × 8. The
       refinement is held by the unit tests ``refinement_stops_at_the_axis_limit`` and
       ``table_that_still_misses_at_the_axis_limit_is_listed``.
   * - Plain netlists against the kit's tables
     - 4.1 % to 6.7 % at the median.
     - 3.55 % at the median over the six cells, from the ``reference`` check of ``signoff`` (datasheet,
       section 5.2).

2 Cases of the second review
============================

The cases below were found by reading the plan and the specification. Both hold for the plan as
written, and both concern the path calculator, ``walef delay``, which carries their rules.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2.1
     - On ``xnor2_1:A>Y a221oi_1:C1>Y`` the locally slowest state of each stage (Y rising) gives 87 ps,
       while the slowest whole path (Y falling, then a221oi_1 rising) is 140 ps and is never printed.
       The check simulates the chosen state and sta follows it by case analysis, so all three agree.
     - high
     - ``walef delay`` carries both output edges through a stage that has both senses and prints the
       slowest whole path with the state of every stage. Adding such a path to ``paths.txt`` and
       timing it with sta belongs to the check.
     - Unit test ``locally_slowest_edge_is_not_on_the_slowest_path`` on made-up fits (52 ps / 50 ps,
       then 35 ps / 90 ps: 140 ps with B = 0, and 87 ps only where ``--state`` fixes B = 1).
       ``walef check`` runs this path (``xnor_aoi`` in ``tests/cases/paths.txt``) in ngspice in all 18
       combinations of side states and holds the calculator's slowest path to the simulator's slowest
       within 10 %.
   * - 2.2
     - ``walef delay`` reads the fit file, which keeps the coefficients of an arc that missed its
       bound, and would time a path through it without a word.
     - high
     - Each edge of each arc in the fit file, and in the model file that ``walef delay`` now reads,
       carries its acceptance (``accepted``, with the worst error and where it occurred). ``walef
       delay`` stops on a pin of which any state missed, as the library leaves that pin out, and names
       each missed arc edge with its measured error.
     - Unit test ``rejected_arc_stops_the_run`` (a missed output fall named with its delay error, and
       an edge that was never fitted named with its reason).

3 Review of the plan changes for state groups, hand estimates and the calculator
================================================================================

These findings come from a review of the plan's sections on pin capacitance, the fit points, the
models, the hand estimates, acceptance, the Liberty groups and tables, and the path calculator. A row
whose part is not built yet names its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 3.1
     - xnor2_1 A, output rise: the slowest side state changes at 7.5 fF, between lattice points, so a
       group without ``when`` that follows the slowest state interpolates 76.9 ps at 8.2 fF against
       97.0 ps simulated (21 % low).
     - high
     - A pin of several states gets one group per state, each with ``when`` and ``sdf_cond``, and no
       group without ``when``. A pin of one state keeps one group without them.
     - The ``signoff`` arcs check on all 36 groups of the six cells, each simulated in the state of its
       ``when`` (303 items, among them the positive and negative groups of xnor2_1 A and B and of
       mux2_1 S), its liberty check on the sense of every group, and the writer's unit tests
       ``liberty_writer_cell``, ``liberty_writer_both_senses`` (both states in either order),
       ``liberty_writer_conditions_of_mux2_s`` and ``liberty_writer_conditions_of_a221oi``.
   * - 3.2
     - Where one missed state of xnor2_1 A is dropped alone, OpenSTA never times a rising A to a rising
       Y, and for a221oi_1 C1 the next-slowest state is 4.6 % optimistic.
     - high
     - A miss in any state leaves out every group of that related pin to that output, and each arc edge
       of the pin is listed by name with its own measured error.
     - The writer's unit test ``liberty_writer_one_missed_state_leaves_out_the_pin`` (the missed state
       given first and last), and the report's unit test ``miss_keys_name_cell_corner_arc_and_edge``.
       No state missed at tt in this release, on six cells.
   * - 3.3
     - a221oi_1 A1 into inv_1: the locally faster state hands on a larger slew and makes the whole path
       about 2 ps (1.4 %) slower.
     - medium
     - ``walef delay`` carries every (edge, state) candidate forward, drops a candidate whose arrival and
       slew are both no larger than another's on the same edge, and prints the slowest whole path with
       every state named.
     - Unit tests ``faster_state_with_larger_slew_makes_the_slower_path`` (the review's 69.9 ps /
       58.2 ps and 68.2 ps / 67.6 ps into 0.386 ps a ps of slew, 104.29 ps through the faster state,
       with a third, dominated state dropped, in three orders of the states) and
       ``dominated_candidates``.
   * - 3.4
     - The single-stage rule gives xnor2_1 A with B = 1 a hand g of 3.59, where Y rises through P4 after
       net1 falls and the kit's slopes agree with 1.80.
     - medium
     - The hand-g rule is chosen per state from the transistors that carry the output's current in
       it, by switch levels on the netlist's stages. Where the output moves only through an earlier
       stage, the output stage's own g on the edge multiplies the width ratio.
     - Unit tests ``hand_g_of_xnor2_a`` (1.80 on the rise with B = 1, 3.59 on the fall and with
       B = 0), ``hand_g_of_nand3_b``, ``hand_g_of_buf_8``, ``hand_g_of_mux2`` and
       ``hand_g_of_a221oi_a1_counts_parallel_paths`` on the kit's netlists. At tt xnor2_1 A with B = 1
       rising fitted g 2.08 against the hand 1.80 (datasheet, section 5.3).
   * - 3.5
     - A tau taken as the sum of rise and fall halves every g, and swapped edges print nand3_1 B rise g
       2.2 and fall 1.1.
     - medium
     - None needed: ``walef crosscheck`` compares tau, g and p of nand3_1 B per edge with separate
       ``ngspice -b`` runs.
     - ``walef crosscheck`` in ``make test`` (tau within 3 %, g within 5 %; datasheet, section 5.4).
       The hand estimates stand beside the fitted figures in the effort table, with the unit tests
       ``hand_tau_by_hand`` and ``effort_table_gives_hand_figures_beside_fitted``. The effort table
       gives one row per side state and edge, with the slowest state of each pin marked (unit tests
       ``slowest_state_in_either_order`` and ``slowest_state_marked_in_the_table``). The calculator's
       delays, slews, g, h, f, F and P are held to a hand calculation on made-up fits by the unit test
       ``two_stages_by_hand``, and its whole path to a chained ``ngspice -b`` run by the crosscheck
       (datasheet, section 5.5).

4 Review of the fit over the wider domain
=========================================

These findings come from a review of the plan's sections on the domain, the models, acceptance and
the tables, after a run on four cells widened the slew axis to 366 ps. They concern a221oi_1 and buf_8, and
hold as well for mux2_1 and xnor2_1, which this release adds at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 4.1
     - Two slew bands split at 64.6 ps with errors of +0.3 and -0.3 of the bound make a 2.7 % step,
       and a table line on each side interpolates across it with half the step as error.
     - high
     - The bands are blended across their overlap with a weight linear in log s.
     - Unit tests ``blended_slew_has_no_step`` (at the band edge and both ends of the overlap, within
       1e-6 ps) and ``blend_weight_in_log_slew``. At tt the blended slew model held every arc edge of the
       six cells within 0.569 of the bound (a221oi_1 C1, rise; datasheet, section 5.1).
   * - 4.2
     - An 8 × 8 grid apart from the lattice holds 64 entries a table with no run behind them.
     - high
     - The grid stays the fit lattice, so every entry is a simulated fit point.
     - Built: ``walef fit`` accepts the model at every grid point (``build/tt/accuracy.md``), and the
       ``signoff`` arcs check simulates one grid point of every table.
   * - 4.3
     - An interpolation share fixed in advance removes buf_8 at 1.06 of the bound, where one more line
       would cut the interpolation error about fourfold.
     - medium
     - A table miss where the model holds adds a lattice line.
     - Built: the refinement of ``walef fit`` and the unit test ``refinement_stops_at_the_axis_limit``.
       At tt it grew mux2_1 to 9 × 9, and the other cells held at 8 × 8 (buf_8 within 0.591 of the
       bound).
   * - 4.4
     - 36 side states at 12 × 12 with grid points simulated need up to 67 minutes of a 2-core CI.
     - medium
     - Refinement stops at 11 points an axis (229 points a side state); a table that still misses is a
       listed miss.
     - Unit test ``table_that_still_misses_at_the_axis_limit_is_listed`` and the CI step times of the
       datasheet, section 8.
   * - 4.5
     - The input slew of buf_8 acts on its first stage, so holding the saturating term within 10 % needs
       C0 near ten times the top load, beyond any range set from the load.
     - high
     - The time constant is searched as t0 + t1 C / C_top, with t0 and t1 from 0 to 20 s_max, and a
       search that ends on a range edge is named in the fit log and the fit file.
     - Unit tests ``delay_time_constant_far_past_a_fixed_capacitance`` and
       ``delay_time_constant_past_the_range_is_named``. At tt buf_8's delay held within 0.591 of the
       bound, rise at t0 = 1.86 ns and t1 = 0.37 ns, fall with t0 on the top of its range (datasheet,
       section 4.3). mux2_1, also driven through an output inverter, ended t0 or t1 on the top on all
       eight of its A0 and A1 edges and held within 0.948 with the straight ramp (0.971 with the
       driver edge).

5 Review of the check, the mapping and the corners
==================================================

These findings come from a review of the plan's changed sections on the flow, the corners, the arcs,
the domain, the tables, the check, CI, the budgets and the repository, after a run of the six cells at
tt showed that ABC cannot read the written library, that sta merges slews over every arc into a pin
under case analysis, and that a chained stage's real input waveform moves its delay. A row whose part
is not built yet names its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 5.1
     - ``make libraries`` at ss leaves out an arc and ``signoff/pending`` lists it, while CI fits only
       the sample at ss, so the comparison of the misses reads the row as a miss that now passes.
     - high
     - At a sampled corner only the fitted cells' rows are compared. ``make libraries`` writes each
       corner's whole miss list beside its library, and a test holds the pending rows to that list.
     - ``walef misses`` judges an arc row or a cell row of the corner only where its cell was fitted,
       so CI's sample fits at every corner leave the rows of other cells standing (unit test
       ``listed_misses_outside_the_sample_stand``, which also holds that a miss of a sample cell is
       still named). ``make libraries`` writes ``lib/misses/<corner>.txt``, and unit test
       ``committed_miss_lists_match_the_pending_list`` holds every corner's rows of
       ``signoff/pending`` to it with the whole cell list as fitted. Unit test
       ``pending_rows_against_a_committed_miss_list_in_both_directions`` fails that comparison on a
       row that the list lacks and on a listed miss that no row names.
   * - 5.2
     - The locked cell list named six cells, so a library of eight fails ``liberty``, and walef.toml
       may not set the list again.
     - medium
     - The lock names the eight cells. A cell not characterised yet stands on ``signoff/pending`` as
       ``walef:liberty:CELL/CORNER/present``.
     - The lock names the eight cells, and this release characterises all of them at tt, so
       ``signoff run`` in CI judges sg13g2_nand2_1 and sg13g2_nor2_1 in its liberty, logic and arcs
       checks and no row of theirs stands on ``signoff/pending``.
   * - 5.3
     - xnor2_1 Y rises with A rising when B = 1 and with A falling when B = 0, so one IOPATH without
       ``COND`` cannot hold both input edges, and OpenSTA applies it to every ``when`` group.
     - medium
     - One SDF for each input edge, each IOPATH with the ``COND`` of its state, read by an sta run for
       that edge with the calculator's case analysis and the side arcs disabled.
     - ``walef delay --sdf`` writes one file for each input edge, with the other output edge of each
       IOPATH left empty, and the unit test ``sdf_of_each_input_edge`` holds the ``COND`` of each
       state through xnor2_1. ``walef check`` reads each file back in sta for every path of
       ``tests/cases/paths.txt``. Path ``xnor_a`` passes xnor2_1 A>Y with B = 0 on the rising input
       and B = 1 on the falling one, and both totals equal the calculator's within 0.1 ps. Unit test
       ``sta_sdf_delays`` reads a ``COND`` IOPATH beside a decoy of the other state.
   * - 5.4
     - Under case analysis alone OpenSTA merges the slews of the side inputs' arcs into the carry
       chain (+9.7 % on a three-stage path in a review run), so a correct library can fail the mapping
       figure, or pass only because that pessimism cancels the waveform error.
     - medium
     - The gated carry-path figure disables every arc from a pin whose net is constant, and the run
       with case analysis alone is reported beside it.
     - ``walef check`` in CI: ``tcl/adder.tcl`` finds the constant pins by OpenSTA's own propagation
       (``sta::pin_sim_logic_value``) after ``set_case_analysis`` and cuts their arcs in a fresh run
       before any timing query. The gated carry figure and the run with case analysis alone are both in
       the report. Unit test ``carry_runs_against_sta`` applies the same gate to a two-bit adder on the
       kit netlists.
   * - 5.5
     - The plan gave 10 minutes of a 2-core CI to the tt fit of eight cells where six had taken
       12 min 14 s, and each arcs fault re-simulates three whole libraries.
     - medium
     - The budget table takes the measured 2-core factors, each arcs fault names its own cell's items,
       and each fit counts its runs against a stated budget.
     - ``walef fit --budget`` counts every ngspice run of the fit and stops before a round that would
       pass the budget, naming each arc with its runs of refinement, most first. CI gave the whole tt
       fit 12,000 then. Now ``make libraries`` gives each whole fit 17,400 (row 6.1) and CI each
       corner's sample 3,000 (unit test ``run_budget_holds_at_its_limit_and_names_the_arcs_past_it``,
       one run past the budget and one at it). The three arcs faults name their own items (``arcs:sg13g2_inv_1/tt/*``,
       ``arcs:sg13g2_nand3_1/tt/*`` and ``arcs:sg13g2_inv_1/tt/capacitance/*``), so a fault run
       simulates one cell at tt. The CI step times at 8 cores and pinned to 2 cores are in section 8
       of the datasheet.
   * - 5.6
     - A wrong choice of side state costs a few percent, which the 10 % path gate does not catch. ABC
       skips a pin's table whose index differs from its first group's.
     - low
     - The choice of state is held by the calculator's unit tests, and the check's report names both
       sets of states. Refinement adds a grid point for every side state of the pin.
     - Unit tests ``faster_state_with_larger_slew_makes_the_slower_path`` and
       ``locally_slowest_edge_is_not_on_the_slowest_path``. The report of ``walef check`` names the
       calculator's states and the simulator's slowest states of every path and edge. The lattice is
       one grid for the whole cell (the fit file's ``grid``), so every group of a pin has the same
       index, and each table names the template of its size (unit tests
       ``liberty_writer_template_of_each_size`` and ``liberty_merge_keeps_each_template_once``).

6 Review of the driver edge, the drive strengths and sizing
===========================================================

These findings come from a review of the plan's changed sections on a gate-shaped driver edge, the
check at every corner, eleven drive strengths and sizing by effort, after every timed path of the
three corners came out fast against the chained kit netlists. Every part is built: the driver edge
(6.6), the check at every corner (6.2), the drive strengths (6.1, 6.4) and sizing by effort (6.3, 6.5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 6.1
     - The run budget stayed at 12,000 while 58 side states ask 58 × 242 = 14,036 runs in the first
       round alone, so the tt fit would stop before its first transient.
     - high
     - 300 runs a side state (17,400 for 58), given with the runs that justify it.
     - The whole fit of the nineteen cells runs under a budget of 17,400 at every corner in ``make
       libraries``, while CI fits only the sample, under 3,000 a corner (row 1.9). Unit test
       ``run_budget_holds_at_its_limit_and_names_the_arcs_past_it`` holds the limit, a lattice of
       17,401 runs against 17,400 naming its arcs. The runs that the whole fits made are in datasheet
       section 6.1, and the CI step times at 8 and 2 cores in section 8.
   * - 6.2
     - Path ``xnor_a`` starts at 15 ps, below the ss domain's 16.86 ps, so the calculator refuses it
       and a check at ss would fail every CI run.
     - high
     - A path outside one corner's domain is timed there by sta and ngspice alone and named with the
       figure that leaves the domain, and at least two sample paths lie inside every corner's domain.
     - ``walef check`` at ss and ff in CI (``make check-corners``), with the calculator and sta on the
       whole model file and library that ``make lib`` writes for the corner (datasheet, section 6.6),
       and unit tests ``paths_outside_a_made_up_domain_are_named``, ``paths_just_past_each_limit`` and
       ``paths_with_cells_not_fitted``. Paths ``sample_all`` and ``sample_xnor_b`` were added. The check
       fails at a corner where the calculator times fewer than two sample paths, and unit test
       ``sample_paths_start_inside_every_committed_domain`` holds their first slews.
   * - 6.3
     - inv_1 then inv into 200 fF has f = 8.3. inv_8 puts the last stage at h = 8.9 and inv_16 puts
       inv_1 at h = 15, so no size can be timed.
     - medium-high
     - Candidates that leave h = 0.25 to 8 are dropped and counted, and ``--buffers`` appends
       inverter pairs until the stage effort lies inside the domain.
     - ``walef size`` drops and counts every combination with a stage outside the domain. With the
       fitted figures the case has f = 7.291 at tt (inv_1's C_in is 3.222 fF and the larger
       inverters' g 0.847 to 0.918), below 8, and still no combination lies inside, so ``--buffers``
       also appends a pair where none does (datasheet, section 9). Unit tests
       ``h_on_the_domain_top_is_kept_and_past_it_dropped`` (h = 8.0 kept, 8.01 dropped),
       ``pairs_for_the_domain_top_and_the_best_count`` and ``buffers_where_no_size_fits``, command-line
       tests ``size_refuses_bad_input`` and ``size_prints_the_sizing_and_json`` (the case itself at tt,
       refused without ``--buffers`` and sized with two inverters appended), and the case in
       ``tests/cases/sizing.txt``, sized, chained in ngspice and gated by ``walef check`` at every
       corner (datasheet, section 5.8).
   * - 6.4
     - inv_8 into inv_1 is h = 0.13, below the domain's 0.25, so such a path is refused.
     - medium
     - The range stays 0.25 to 8, sizing keeps every stage inside it, and the datasheet names the
       limit.
     - ``walef delay`` refuses a stage whose h lies outside the fitted domain (unit tests
       ``domain_bounds`` and ``later_stage_outside_the_domain``). Command-line test
       ``large_cell_driving_a_unit_one_is_refused`` gives buf_16 (17 fF, made up) driving inv_1
       (2 fF), refused as stage 1 at h 0.1176, and holds 4.25 fF (h = 0.25) as timed and 4.2 fF as
       refused. The datasheet names the limit in section 5.5.
   * - 6.5
     - mux2_2 has the input capacitance of mux2_1 while g falls from 1.00 to 0.51, so a choice by
       input capacitance with one g for the family picks by noise.
     - medium
     - Every size keeps its own fitted g and p, and every size of a two-stage family is a candidate
       that the calculator times.
     - ``walef size`` takes g and p of each size from its own fit (the mean of rise and fall of the
       pin's slowest state) and offers every size of a family whose pin moves the output through an
       earlier stage. Unit test ``two_stage_family_by_the_load`` gives made-up mux2_1 and mux2_2 of
       equal C_in, where mux2_2 is chosen into 20 fF and mux2_1 into 2 fF, and the sizing cases of
       ``walef check`` size mux2 and buf stages against the exhaustive best (datasheet, section 5.8).
   * - 6.6
     - inv_1's output dips 3 % to 4.4 % of the swing the wrong way before it moves, which a Liberty
       table from 0 to 1 cannot hold.
     - low
     - The driver shape starts at its last crossing of the starting rail.
     - Unit test ``made_up_edge_lands_on_its_crossings`` (a made-up edge with a 4 % dip is taken
       from its last crossing of 0 V, and its mirror gives the same times), and ``refuses_bad_edges``
       (an edge that does not start at [0, 0] or does not rise to 1 is refused). The check's study
       at every corner reports the cost of one edge against inv_1's own edge for each direction:
       0.14, 0.39 and 0.15 points of mean stage error at tt, ss and ff in ``make libraries`` at commit
       61dbc84 (datasheet, section 2.2).

7 Review of the model files, the sample at every corner and the hv cells
=========================================================================

These findings come from a review of the plan's changed sections on committed model files, a sample
fitted at every corner, the high-voltage devices and the level shifters, after the 2-core CI run of
the drive strengths took 57 min 50 s of its 60, with the whole tt fit as 24 minutes of it. Of these
parts the model files with the sample at every corner (7.1, 7.5), the early stop at 2 % (7.2), the
hand-calculation parameters of the hv devices (datasheet, section 3) and the level shifters' fit and
libraries (7.3, 7.4, datasheet section 4.7) are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 7.1
     - CI fits only the sample, ``make lib`` writes the sample's library to ``build/``, and
       ``signoff`` judges the committed whole library, which no patch touches, so every fault is
       reported as not caught. Pointing ``signoff`` at the build library instead leaves 15 of the 19
       locked cells missing.
     - high
     - ``make lib`` writes every corner's whole library from the committed model file
       (``lib/model/<corner>.json``) with the entry of every cell of a finished fit in
       ``build/<corner>/`` put in place of its own. ``signoff`` judges those three libraries, and
       ``[[rebuilt]]`` holds each to ``lib/walef_sg13g2_<corner>.lib``. A fault in the Liberty writer
       then reaches every cell of the three, and the refit of the inv_1 fault replaces inv_1's entry in
       the tt library.
     - The five faults of ``signoff run`` in CI, whose ``[[fault]]`` entries are unchanged.
       ``make identity`` runs ``walef identity`` at tt, ss and ff after the sample fit and fails,
       naming each cell and the first line of its entry that differs with both texts, where an entry of
       the fresh model file is not byte for byte the committed one. Unit test
       ``a_model_file_times_a_path_as_its_fit_files_do`` holds the calculator's figures from a model
       file equal to those from the fit files that it was written from (datasheet, section 4.6).
   * - 7.2
     - A run stops as soon as its output is within 5 % of its rail, so a run that reaches its settle
       time never came that close and fails any 2 % test, while a run that stopped is never held to
       2 %. An output that stalls at 96 % of its swing is accepted.
     - medium
     - Arc runs stop once the input has crossed 50 % and the output lies within 2 % of its rail
       (pin-charge runs only after the input edge), and the stop is the settled test, so that a run
       that reaches its planned end, or stops with its output more than 2 % from its rail, fails as
       unsettled. The check's chained runs and the adder's carry runs follow the same rule, and the
       crosscheck's separate decks must end within 2 % of the rail.
     - Unit tests ``only_stopped_runs_within_two_percent_settle`` (1.9 % and 2.1 % from the rail,
       stopped and not, on both output edges, of which only the stopped run at 1.9 % passes),
       ``run_ends_are_taken_with_their_rounding``, ``garbled_arc_runs_fail``,
       ``arc_runs_in_the_engine_stop_or_fail`` (real inv_1 runs),
       ``only_stopped_engine_runs_within_two_percent_settle``, ``garbled_engine_runs_fail``,
       ``run_ends_within_the_slack_are_the_planned_end``, ``end_is_the_last_time_point``,
       ``direct_decks_measure_the_final_level`` and ``direct_runs_must_settle_within_two_percent``. In
       a one-off run the fits of inv_1, nand3_1 and xnor2_1 at tt wrote the same fit files byte for
       byte with the 5 % and the 2 % stop, and ``make libraries`` at commit 488881a wrote libraries,
       effort tables, miss lists and check summaries equal in every figure to those of the 5 % stop
       at all three corners (datasheet, section 2.1).
   * - 7.3
     - The io LEF holds only pads, fillers and the corner, so ``walef liberty`` finds no area for
       sg13g2_LevelUp, and ``signoff/walef_io.toml`` needs a locked limits file of its own name.
     - medium
     - The area is the bounding box of the GDS cell (95.2 µm²), written by a project script beside
       its generator. The lock holds ``walef_io.limits.toml``, and the configuration stands on the
       pending list until it is built.
     - ``lib/io/area.py`` writes ``lib/io/area.toml`` (95.19 µm² for each cell, 4.75 µm by
       20.04 µm), which ``walef io`` reads, and unit test ``io_area_against_the_gds`` holds the file to
       the bounding boxes that a klayout script of the test reads from the GDS. ``signoff/walef_io.toml``
       includes the locked ``walef_io.limits.toml``, and ``signoff lock`` passes with both limits
       files. CI runs ``signoff run signoff/walef_io.toml`` whole on the three libraries that
       ``walef io`` writes, and its liberty check holds their area to the other views.
   * - 7.4
     - The core domain's top of 400 ps at tt is a 20 to 80 % slew. Scaled as a 10 to 90 % index it
       stands for an edge whose 10 to 90 % slew is near 600 ps, 50 % past the table's last index,
       which no check covers.
     - medium
     - The level shifter's slew axis is the core domain converted by the driver edge's own ratio of
       its 10 to 90 % interval to its 20 to 80 % one.
     - ``walef io`` converts the core domain's slews by the committed driver edge's ratio (1.5102),
       for example 11.42 ps to 400.21 ps at tt to 17.25 ps to 604.40 ps, writes them to
       ``domains/io_<corner>.toml``, and fits both level shifters on that axis. Unit tests
       ``slews_from_20_80_to_10_90`` and ``slew_axis_converted_at_both_ends`` hold the conversion on a
       made-up edge with known crossings at both ends of the axis, and ``make io`` in CI holds each
       fresh domain file to the committed one. ``signoff``'s arcs check runs each table at one grid
       point and one point between grid points, with the driver edge scaled to the io header's
       thresholds.
   * - 7.5
     - With the sample fit, the domain step still probed every cell at every corner (592 runs a
       corner, 5 min 20 s for three corners in the 2-core CI run of commit a59aaa0), and ``signoff``
       re-simulates every judged library. At 58 cells the run passes 60 minutes, and the 1.5 V corners
       add about 10 minutes each.
     - medium
     - CI's domain check (``walef domain --check`` on ``tests/cases/sample.txt``, ``make domains``)
       repeats only the reference pins, s_ref, the driver edge, the probe of the arc that sets s_max,
       which must give slew_max exactly, and the sample's probes, each at most slew_max, and writes
       what it did and did not repeat to ``build/<corner>/domain-check.txt``. ``make libraries`` runs
       the whole step. Section 9 of the plan gives the cost per cell and per corner, and the 1.5 V
       corners get their own budget before they are built.
     - Unit tests ``s_max_arc_labels_are_read``, ``a_garbled_s_max_arc_is_refused``,
       ``an_s_max_arc_of_no_arc_of_its_cell_is_refused``, ``repeated_figures_that_are_equal_pass``,
       ``a_figure_differing_in_its_last_digit_fails_by_name``,
       ``a_listed_probe_at_slew_max_passes_and_one_past_it_fails``,
       ``every_probe_past_slew_max_is_named_in_either_order``,
       ``a_missing_or_garbled_committed_file_fails_before_any_run`` and
       ``a_listed_cell_outside_the_committed_file_is_refused_before_any_run``. The reduced check made
       74 runs at each corner on 2 workers, in 13.3 s at tt, 14.0 s at ss and 9.4 s at ff (datasheet,
       section 4.2). The clean-clone CI runs took 10 min 2 s on 8 cores (commit 488881a) and 30 min 0 s
       pinned to 2 cores with nothing else running (commit 974dfe9), against 57 min 50 s at a59aaa0,
       with the domain check in 17 s and 28 s and the three sample fits in 2 min 38 s and 8 min 37 s
       (datasheet, section 8).

After this review, a study of whole paths took out again the driver edge from a chain of inv_1 gates
that the plan then held. Cut stages alone favour it (-0.1 % against -3.9 % for the adopted edge of
inv_1 into a capacitor of its own C_in), but over the ten path edges of the check at tt, with the pin
charge taken over the whole edge, it leaves the paths 1.0 % to 5.5 % slow, where the adopted edge leaves
them between -2.2 % and +1.4 %. It does better only with a pin charge cut at 80 % of the swing, which lies about 1.5
times below the charge over the swing that ``signoff`` holds within a factor of 1.35. The driver edge
of datasheet section 2.2 therefore stays.
