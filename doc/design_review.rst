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
     - Liberty is written by its own step (``walef liberty``, run by ``make lib``) from the fit files.
       The writer faults build with ``cargo build --release && make lib``. The inv_1 fault refits
       inv_1 alone with ``--jobs 1``.
     - ``signoff`` faults check: ``nand3_rise_fall_swapped``, ``capacitance_pf_as_ff`` and
       ``inv1_nmos_length``, each caught by ``arcs``.
   * - 1.2
     - A sense flipped in the arc derivation waits for an output edge that never comes, so the arc is
       dropped and no sense is left to judge.
     - high
     - The sense fault is to be planted in the writer's ``timing_sense``.
     - Not built yet: xnor2_1 is not characterised (``walef-spec:fault-xnor2-sense``).
   * - 1.3
     - An arc accepted at 4.8 % plus table interpolation gave 5.3 % between grid points, and the
       plan's proof points missed the arithmetic midpoints that ``signoff`` uses.
     - high
     - The Liberty grid is the fit lattice. Every arithmetic midpoint is a proof point. The 4.5 % or
       1.8 ps bound is applied to the model at grid and proof points and to the written table
       (bilinear, through the writer's own ``group_tables``) at every proof point. A table miss where
       the model holds adds a grid point in that interval, up to 15 an axis.
     - ``walef fit`` acceptance (``build/tt/accuracy.md``), the ``signoff`` arcs check between grid
       points, and the unit tests ``refinement_stops_at_the_axis_limit`` and
       ``lattice_holds_grid_midpoints_and_drawn_points``.
   * - 1.4
     - sta with the SDF annotated repeats the calculator's delays, so a swapped table would pass the
       path check.
     - high
     - Paths are to be timed by sta from the Liberty alone, with ``set_case_analysis``; the SDF run
       only shows that it reads clean.
     - Not built yet (``walef-spec:check``).
   * - 1.5
     - ABC's Liberty mapper stops on a library with no 2-input gate.
     - high
     - The adder is to be mapped by ``abc -g NAND,XNOR,MUX`` and a techmap onto the characterised
       cells until a 2-input gate is in the library.
     - Not built yet (``walef-spec:mapping``).
   * - 1.6
     - The domain ended at 160 ps of slew and h 0.5, so ordinary paths left it.
     - medium-high
     - h runs from 0.25 to 8 and slew from s_ref / 4 to s_max, the largest output slew of the
       characterised cells at h = 8, found as the fixed point of three probe rounds driven by their
       own slew. At tt with inv_1 and nand3_1 the domain is 11.4 ps to 214.2 ps.
     - ``walef fit`` at tt (the domain line of its log and the fit files). The path cases that use it
       are not built yet (``walef-spec:check``).
   * - 1.7
     - Ranking corners by the current at the upper point always tied.
     - medium
     - Corners are to be ranked by Vgs at the upper point, lowest fastest.
     - Not built yet (``walef-spec:devices``).
   * - 1.8
     - The K-formula fault died at the slope guard instead of on Vth.
     - medium
     - The formula is to be a pure function with no check; the sweep checks its data.
     - Not built yet (``walef-spec:devices``, ``walef-spec:fault-k-formula``).
   * - 1.9
     - The whole library does not fit a CI run, and ``[[rebuilt]]`` blocked sampling.
     - medium, later
     - CI characterises the fixed sample of ``tests/cases/cells.txt``, and ``[[rebuilt]]`` holds that
       sample's library.
     - The CI times of section 6 of the datasheet.
   * - 1.10
     - ``signoff`` gives each fault check one core while ``--jobs`` took every core.
     - low
     - The inv_1 fault builds with ``--jobs 1``, and ``--jobs`` defaults to ``WALEF_JOBS`` before the
       core count.
     - The ``signoff`` faults check, and ``pool::jobs``.

2 Cases of the second review
============================

The cases below were found by reading the plan and the specification. Both hold for the plan as
written, and both concern the path calculator, which is not built yet. Their rules are written into
the pending rows of that part.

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
     - ``walef delay`` is to carry both output edges through a stage that has both senses and choose
       the slowest whole path at the end. Such a path is to be added to ``paths.txt`` and timed by sta
       without case analysis.
     - Not built yet (``walef-spec:delay-both-edges``).
   * - 2.2
     - ``walef delay`` reads the fit file, which keeps the coefficients of an arc that missed its
       bound, and would time a path through it without a word.
     - high
     - Each edge of each arc in the fit file carries its acceptance (``accepted``, with the worst
       error and where it occurred). ``walef delay`` is to stop on a rejected arc, naming it and its
       measured error, with a test on one rejected arc.
     - The fit file's acceptance is written by ``walef fit`` now; the calculator is not built yet
       (``walef-spec:delay-rejected-arc``).
