======================================
walef: logical-effort models of SG13G2
======================================

1 Design
========

walef characterises the combinational cells of the IHP SG13G2 library (ihp-sg13g2 0.3.0) with its own
ngspice runs and fits two models to every arc: a delay model and an output-slew model, both over
electrical effort h and input slew. Liberty tables, the logical-effort figures and the misses list are
all read from those fits, and hand estimates of g and tau from the netlist stand beside them. This
release holds the six cells of the specification and the two-input gates that the mapping needs at three
corners, the typical (mos_tt, 1.20 V, 25 °C), the slow (mos_ss, 1.08 V, 125 °C) and the fast (mos_ff,
1.32 V, -40 °C), each bound to the kit's Liberty header of that corner: sg13g2_inv_1, the reference for
tau and for the reference slew, sg13g2_nand3_1, sg13g2_a221oi_1 with its 21 side states, sg13g2_mux2_1
and sg13g2_xnor2_1, whose select and data pins have both senses, the two-stage sg13g2_buf_8,
sg13g2_nand2_1 and sg13g2_nor2_1, and the drive strengths that sizing chooses from: sg13g2_inv_2, inv_4,
inv_8 and inv_16, buf_1, buf_2, buf_4 and buf_16, nand2_2, nor2_2 and mux2_2, nineteen cells in all.
Beside the cells, walef extracts the hand-calculation parameters K, µCox and Vth of the lv and hv
devices at the tt, ff and ss model sections, and fits the kit's two level shifters on the hv devices,
sg13g2_LevelUp and sg13g2_LevelUpInv, into a library of two supplies at each corner (section 4.7). ``walef delay`` times a path of these cells stage by stage from the
corner's model file, ``walef size`` chooses the drive strengths of a path's free stages by logical
effort (section 5.8), and ``walef check`` holds the calculator, the sized paths and the written library
to chained ngspice runs and to sta on fixed paths, and maps, proves and times an adder on the library.

The flow has seven steps. The first stands alone, and each later one reads the files of an earlier one.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Result
   * - 1
     - ``walef devices --devices lv,hv --corner mos_tt,mos_ff,mos_ss``
     - K, µCox and Vth of sg13g2_lv_nmos, sg13g2_lv_pmos, sg13g2_hv_nmos and sg13g2_hv_pmos, their
       spread over the sections
   * - 2
     - ``walef domain --corner tt``
     - the corner's domain over the whole cell list, ``domains/tt.toml``
   * - 3
     - ``walef fit --cells tests/cases/cells.txt --corner tt``
     - one fit file per cell, the corner's model file ``model.json`` (section 4.6), effort table,
       proof results, misses
   * - 3
     - ``walef io --corner tt``
     - the level shifters' domain, fit, model file and library ``walef_sg13g2_io_tt.lib`` (section 4.7)
   * - 4
     - ``walef liberty``, then ``walef merge`` (``make lib``)
     - the corner's whole model file, the committed one with the entries of a finished fit in place of
       their own, one whole library per cell from it, merged into ``walef_sg13g2_tt.lib``
   * - 5
     - ``walef delay --path 'inv_1:A>Y nand3_1:B>Y mux2_1:A1>X' --slew 40ps --load 8fF``
     - delay, slew and logical effort of each stage and of the path, for each input edge, from the
       committed model file ``lib/model/tt.json`` or the one given by ``--model``
   * - 5
     - ``walef size --path 'inv_1:A>Y nand2:B>Y inv:A>Y' --slew 40ps --load 120fF``
     - the effort sizing of every free stage, beside the smallest sizes and the best of every
       combination of sizes, from the same model file
   * - 6
     - ``walef check``
     - the paths of ``tests/cases/paths.txt`` by the calculator on a model file, chained ngspice and sta
       on a library, gated at 10 %, the sized paths of ``tests/cases/sizing.txt`` against chained
       ngspice, the SDF read back, error histograms by arc class, and the adder mapped by Yosys,
       proved and its carry path timed
   * - 7
     - ``signoff run signoff/walef.toml``, ``signoff run signoff/walef_io.toml``
     - the sign-off verdicts on the three libraries that ``make lib`` writes and on the three level
       shifter libraries that ``walef io`` writes

``make libraries`` runs steps 2 to 4 and 6 at every corner on the whole cell list and commits the
domains, the model files ``lib/model/C.json``, the libraries ``lib/walef_sg13g2_C.lib``, their miss
lists, effort tables and check summaries (``lib/check/C.txt``), then fits the level shifters at every
corner and commits their domains, model files and libraries. Step 5 reads the model file that step 3
writes, so on a fresh clone ``walef delay`` times the example path from the committed
``lib/model/tt.json`` as soon as walef is built, with no fit. ``make lib`` writes every corner's whole
library from its committed model file, with the entry of every cell of a finished fit in
``build/C/`` put in place of its own. CI fits only the sample of ``tests/cases/sample.txt`` (inv_1,
nand3_1, xnor2_1 and buf_8), at every corner, writes the three whole libraries in that way, holds
every fresh entry byte for byte to the committed model file (the identity test, section 4.6) and runs
the check at every corner. It fits the two level shifters whole at every corner and holds each fresh
domain and model entry to the committed one. ``signoff`` judges the three libraries that ``make lib`` wrote in
``build/lib/``, and its ``[[rebuilt]]`` view holds each to ``lib/walef_sg13g2_C.lib`` (Liberty figures
within 1 %). Every bench drives its inputs with one gate-shaped driver edge (section 2.2), which the
Liberty declares and ``signoff`` is given.

2 Simulation engine
===================

2.1 Engine and benches
----------------------

walef links libngspice and declares its shared API in one FFI module, from sharedspice.h. The output
callback collects the simulator's text, the data callbacks stream the saved vectors of every
accepted time point, and the exit callback marks the instance dead. Work is spread over ``walef
worker`` processes, one ngspice instance each, which exchange one JSON line per run with the parent.
Each worker runs in its own folder under ``build/tt/run/`` with a copy of the kit's ``.spiceinit``,
``PDK=ihp-sg13g2``, ``OMP_NUM_THREADS=1`` and ``set num_threads=1``.

One bench circuit per cell is loaded once. Every input of the cell is a PWL source of the driver edge
(section 2.2) between its own ``from`` and ``to`` levels, whose points are ``.param`` expressions of
its start and of its time scale, so logic, pin-capacitance and arc runs all change the same circuit by
``alterparam`` and ``reset``. Each arc point is two runs, one for each input edge, and each run starts
from the DC operating point of the state before its edge. A pin-capacitance run stops at the first
time point after the input edge where the output lies within 2 % of the supply from its rail (ngspice
``stop when``). Every other arc run counts no charge and may stop once the input has crossed its 50 %
level, at the first time point where the output lies within 2 % of its rail, which is past its 80 %
trip point. Every run ends at the latest after a settle time of 4.5 s_max.

The stop is the run's settled test. The end time of every arc run, its last accepted time point, is
one of its measures. A run that ended at its planned end (the input edge and the settle time, within
a rounding slack of 1e-9 of the run's length) did not stop and fails as unsettled ("reached its settle
time"), and so does a run whose final output lies more than 2 % of the supply from its rail. The runs
of the driver edge of section 2.2, which measure the output up to 99 % of its swing, run to the settle
time and must end within 1 % of their rail. A run also fails on a non-zero return, an error line, a
call of the exit callback or a missing crossing. A failed run is kept with its reason and is given no
value. A worker that dies is started again and its run tried once more.

The release of the drive strengths stopped at 5 % of the rail and held a run that reached its settle
time to 5 % as well, which accepted an output that stalls between 95 % and 98 % of its swing (design
review 7.2). The runs of the check and of the crosscheck are held to 2 % as well. The check's chained
runs (section 5.6) stop once every stage output lies within 2 % of its rail, under the same rule. The
adder's carry runs (section 5.7), which stopped at 1 % and were held to 2 % at their end, now stop at
2 % under the same rule. The crosscheck's separate ``ngspice -b`` decks (section 5.4) had no settled
guard. They now measure the output one step before their end, and it must lie within 2 % of its rail.
All 36 decks did, the furthest 0.055 mV from its rail.

A one-off run on 2026-12-21 fitted inv_1, nand3_1 and xnor2_1 at tt (1,995 runs on 3 workers, the
machine otherwise quiet) with the 5 % stop of commit 2f58aa2 and with the 2 % stop. The following table
gives the times. The fit files of every run were the same byte for byte, so no delay, slew, model
parameter, capacitance or worst point moved (3,872 delays and slews compared).

.. list-table::
   :header-rows: 1

   * - Stop
     - Fits timed
     - CPU time
     - Wall time
   * - 5 % of the rail (commit 2f58aa2)
     - 2
     - 5 min 28 s and 5 min 33 s
     - 1 min 54 s and 1 min 56 s
   * - 2 % of the rail
     - 3
     - 5 min 56 s
     - 2 min 3 s

The 2 % stop costs about 7 % more CPU time on these cells.

``make libraries`` at commit 488881a (8 workers, 26 min 13 s for three corners of nineteen cells) wrote
libraries, effort tables, miss lists and check summaries whose every figure equals that of commit
2f58aa2, the 5 % stop's, at tt, ss and ff. The libraries differ only in their first comment line. The
domain files moved in their last digits: s_ref, slew_min, slew_max and s_max_drive at tt and ff and
s_max_drive at ss, by at most 1e-25 s (slew_max at tt, 4.0020994057794856e-10 s against
4.0020994057794846e-10 s). That move does not come from the stop. The whole domain step at tt with the
2 % stop alone gave the file of 2f58aa2 byte for byte (a one-off run, 34 s on 8 workers). It comes from
the reading of the workers' results, which this release parses with ``serde_json``'s exact float
reader (``float_roundtrip``), where the default reader could miss the last place. Every figure that
the documents give to the digits shown is unchanged.

The bench conventions are given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - input edge
     - the driver edge of section 2.2, scaled in time so that its 20 % and 80 % crossings (the
       thresholds of the kit header) lie the slew apart, mirrored for a falling input, from the DC
       state of the side inputs and the input's starting level
   * - delay
     - input 50 % to output 50 %
   * - output slew
     - output 20 % to 80 %, derate 1
   * - pin capacitance
     - charge drawn from the input source over the input's own edge, from its start to its end where
       it lies within 1 % of its rail, divided by VDD, rise and fall, at the reference slew with the
       output loaded at h = 4
   * - load
     - ideal capacitor to ground, h times C_in of the arc's input pin
   * - simulator options
     - ``method=gear reltol=1e-4``, largest time step 1 ps, the same options in ``[spice]`` of
       ``signoff/walef.toml``
   * - crossings
     - linear interpolation between accepted time points, in walef's own code

With a 1 ps largest step, delays and slews of inv_1 over 16 points of the domain were within
0.062 ps of a run with a 0.1 ps step and ``reltol=1e-6``. A 2 ps step gave 0.24 ps and no step limit
3.4 ps. A one-off run of the same kind on a221oi_1 A1>Y (A2 = 1, B1 = B2 = C1 = 0) at five points
(slew 11.4 ps and 366 ps at h = 0.25 and 8, and 60 ps at h = 2), through the in-process engine with
the step changed and not kept as a command, found the 1 ps step within 0.026 ps of a 0.5 ps step and
a 2 ps step within 0.13 ps. At these steps ngspice takes every step at the limit, so the run time
follows the simulated time, which the early stop cuts.

Earlier releases measured both edges in one transient, the second edge after a settle time of 4.5
s_max. On a221oi_1 the second edge then depends on how long an internal node of the pull-up has been
left floating. The same one-off run gave the output rise delays of the following table for A1>Y
(A2 = 1, B1 = B2 = C1 = 0), against a run of that edge alone from its DC state.

.. list-table::
   :header-rows: 1

   * - Point
     - After 0.8 ns
     - After 1.65 ns
     - After 3 ns
     - After 6 ns
     - From the DC state
   * - slew 11.4 ps, h = 0.25
     - 69.17 ps
     - 70.44 ps
     - 71.29 ps
     - 72.17 ps
     - 78.54 ps
   * - slew 366 ps, h = 0.25
     - 148.94 ps
     - 150.99 ps
     - 152.70 ps
     - 154.65 ps
     - 169.70 ps
   * - slew 60 ps, h = 2
     - 123.08 ps
     - 124.48 ps
     - 125.43 ps
     - 126.41 ps
     - 133.32 ps

The edge that starts from its DC state does not depend on any time chosen by walef, and ``signoff``
starts its own runs from the side state (its report names the state, such as ``from A=0 B=1 C=1``).
Stopping once the output has settled moved no delay or slew by more than 0.015 ps. Two runs of
``walef fit`` on the four cells of the release before, one that ended each run at a settle time scaled with
its load and one with the stop, agreed within 0.015 ps on every point (2026-12-20, 8 workers), and the
CPU time of the fit fell from 28 min 27 s to 15 min 45 s. The step, stop and two-edge figures of this
section were measured with the straight input ramp of those releases.

The driver edge approaches its rail slowly, and the arc runs of the release before went on to its end
for the pin charge. Two fits of inv_1, nand3_1 and xnor2_1 (1,995 runs, 4 workers each, run side by side
on four cores each, 2026-12-21), one with that stop and one with the 5 % stop, agreed within 0.013 ps on
every delay and slew of the 3,872 compared, and took 318 s and 271 s of CPU. The stop was also left at
1 % of the rail with only the charge dropped. That fit took 350 s against 380 s for the old stop beside
it. A larger largest step was tried and left out. At 1/40 of the input slew it cut the CPU time by half,
but xnor2_1's output slews at h = 0.25 to 0.41 with a 402 ps input moved by up to 2.5 % (0.9 ps), and by
up to 0.8 % with ``chgtol=1e-18``, against 0.15 % for the 1 ps step with that option. Over the eight
cells that both libraries hold, the fit points of ``make libraries`` at commit f8a7cb3 (the 5 % stop)
and at commit 61dbc84 (the stop before it) at tt, ss and ff gave 30,024 delays and slews at the same
kind, h and slew to 0.001 ps, and the largest difference was 0.0145 ps (a221oi_1 output fall slew at
tt). s_ref moved by 0.0002 ps at tt and 0.0008 ps at ss, and s_max by 0.0002 ps at both, so the lattice
slews moved by as little.

2.2 Driver edge
---------------

Every bench drives its inputs with one gate-shaped edge in place of a straight ramp. A stage inside a
path is driven by the stage before it, whose output has slower tails than a ramp of the same 20 % to
80 % slew, and tables measured with a ramp left every path of the check fast against the chained kit
netlists (section 2.3).

The edge is the output of inv_1 at h = 1, driven by a ramp of s_ref, which the domain step records at
tt. Its rising and its falling output are each sampled at 41 shares of the swing (0 to 0.975 in steps
of 0.025, then 0.99), taking the last crossing of each level, so that the wrong-way dip before the edge
(design review 6.6) is left out and the edge starts at its last crossing of the starting rail. The
times of each edge are taken from its own 50 % crossing in units of its own 20 % to 80 % interval, the
falling edge mirrored, and the two edges are averaged. The mean is shifted to start at 0 and rounded
to four decimals, and its 99 % point is written as the end rail. ``domains/tt.toml`` holds it as
``edge``, and every corner uses it. The following table gives points of the edge against a straight
ramp, in 20 % to 80 % intervals from the edge's start.

.. list-table::
   :header-rows: 1

   * - Share of the swing
     - Driver edge
     - Straight ramp
   * - 0.2
     - 0.6858
     - 0.3333
   * - 0.5
     - 1.2189
     - 0.8333
   * - 0.8
     - 1.6858
     - 1.3333
   * - 0.9
     - 1.9376
     - 1.5000
   * - 1 (0.99 measured)
     - 2.6687
     - 1.6667

The tails of the two inv_1 edges differ, and the one edge serves both because ``signoff`` takes one
waveform for the whole configuration. The domain step writes the largest time difference at equal
share between the rising and the falling edge of each corner's own inv_1, and at ss and ff between
that corner's own mean edge and tt's. The following table gives them from ``domains/<corner>.toml``,
written by ``make libraries`` at commit 61dbc84 (section 6), in 20 % to 80 % intervals.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - rising against falling inv_1 edge
     - 0.3648
     - 0.3510
     - 0.2581
   * - own mean edge against tt's
     -
     - 0.0085
     - 0.0300

s_ref itself and the edge are measured with a ramp, since the edge is taken at s_ref. The first guess
of every pin's load, inv_1's capacitance at 40 ps, is also taken with a ramp in the domain step and in
the fit alike, so that both load every pin the same way and the fit's s_max probe repeats the domain
step's exactly. Every later run of the domain step and every run of the fit, the crosscheck, the
benchmark, the check's chained decks (the path's first input) and the adder's carry decks (cin) uses
the edge. Pin capacitance is the charge over the whole edge, which is longer than a ramp of the same
slew, so it rose: inv_1 A is 3.297 fF rise and 3.148 fF fall at tt (mean 3.222 fF), against 2.938 fF
and 2.849 fF with the ramp, and the kit gives 2.867 fF.

The same edge is declared to the tools that read the library. The Liberty header holds a
``lu_table_template`` (``driver_waveform_template``) whose ``variable_2`` is ``normalized_voltage``
and a ``normalized_driver_waveform`` named ``walef_driver_edge``. Its index_1 holds the slews of the
fit grids of the library's cells, its index_2 the 41 shares, and each value is the time in ns at
which the edge of that slew reaches that share. Every input pin names it by ``driver_waveform_rise``
and ``driver_waveform_fall``, and ``walef merge`` keeps one and refuses files whose waveforms differ.
``signoff/walef.toml`` gives ``signoff`` the same points as ``[models] waveform``, and unit test
``signoff_drives_with_the_domain_edge`` holds the two equal to the written digits.

The tests of the edge are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - ``made_up_edge_lands_on_its_crossings``
     - a made-up edge with a dip and known 20, 50 and 80 % crossings lands on its normalised times,
       the dip is left out, and its mirror falls through the same times
   * - ``committed_edge_against_separate_runs``
     - inv_1 at h = 1 from a ramp of s_ref in separate ``ngspice -b`` decks, normalised in the test's
       own code without walef's normalisation: its mean edge lies within 0.01 intervals of the committed edge at six shares (0.0031 in the
       run at commit d13dc33)
   * - ``driver_edge_source_alone_in_the_engine``
     - the committed edge as a PWL source alone in walef's engine: 20 % to 80 % within 0.05 ps of
       40 ps rising and falling and of 160 ps
   * - ``falling_edges_are_scaled_between_their_own_levels``
     - scaling with unequal rise and fall thresholds
   * - ``liberty_writer_driver_waveform_by_hand``
     - one ``normalized_driver_waveform`` value against a calculation in the test
   * - ``signoff_drives_with_the_domain_edge``
     - ``[models] waveform`` equals the domain's edge, and a change of one point is found
   * - ``driver_edge_refused_before_any_simulation``
     - a tt domain without the edge, or with a garbled or non-monotonic one, stops the fit and the
       domain step before any run

``walef check`` repeats the study of architecture section 2.4 on its own paths at the corner that it
runs. Every stage from the second on is cut from its driver and driven alone, the rest of its chain kept
as its load, by each edge at the 20 % to 80 % slew measured at its input in the chained run. Its
delay is compared with the chained one, and the figures are reported and not gated. The following
table gives the mean with the extremes in parentheses over the 74 stages of each corner (the 54 of
the earlier paths and 20 of the three paths through the drive strengths), from
``lib/check/<corner>.txt`` of ``make libraries`` at commit f8a7cb3.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - ss
     - ff
   * - straight ramp
     - -5.33 % (-12.21 % to -0.47 %)
     - -5.91 % (-13.89 % to -0.49 %)
     - -4.58 % (-10.34 % to -0.48 %)
   * - driver edge
     - -4.60 % (-10.42 % to -0.25 %)
     - -4.89 % (-12.55 % to -0.23 %)
     - -4.23 % (-8.56 % to +0.30 %)
   * - inv_1 own direction, h = 1
     - -4.37 % (-10.21 % to -0.01 %)
     - -4.39 % (-11.90 % to +0.29 %)
     - -4.00 % (-8.73 % to -0.30 %)
   * - inv_1 own direction, h = 2
     - -1.47 % (-5.79 % to +1.57 %)
     - -1.59 % (-6.99 % to +1.60 %)
     - -1.51 % (-5.70 % to +3.26 %)
   * - inv_1 own direction, h = 4
     - -0.21 % (-3.68 % to +3.68 %)
     - -0.75 % (-5.27 % to +2.33 %)
     - +0.33 % (-3.02 % to +6.28 %)

The one edge for both directions costs 0.23, 0.49 and 0.23 points of mean error at tt, ss and ff
against inv_1's own edge at h = 1 for each direction. The cut stages run fast with the driver edge
because that edge is taken into a capacitor. A capacitor draws no Miller charge, so the edge's upper
tail is shorter than that of a node loaded by a gate input, and a stage cut from its chain sees a
sharper input than it does there. The pin capacitance is the charge over the whole edge, which holds
the Miller charge that a gate input draws, so in the tables each stage drives a larger load than a
capacitor of the gate's early charge would give. Over a path the two errors cancel, since the stage
before is slowed by the load about as much as the stage after is sped up by the edge. A stage cut from
its chain keeps the real load of the stage after it, so it shows the edge's share alone. The cut-stage
mean of the driver edge, -4.60 % at tt, lies near the -3.9 % that the review study of architecture
section 2.4 found on other paths. The table of that section gives the edges that the study compared,
into a capacitor and into one or two inv_1 gates, with the pin charge taken over the whole edge or up to
80 % or 90 % of the swing. A gate-loaded edge with the charge cut at 80 % halves the spread of the
whole-path error, but it gives inv_1 A a capacitance of 2.77 fF, about 1.5 times below the charge over
the whole swing that ``signoff`` compares within a factor of 1.35, and inv_16 lies likewise. The
capacitor edge with the charge over the whole edge therefore stays.

What remains of a path's error beyond the fit belongs to the table model, which drives every stage
with one edge from an ideal source into an ideal load, where a real driver's impedance and tail vary
with the cell. ``walef check`` measures this floor on its own paths at every corner. Each stage of
each path and input edge is run alone in walef's engine at the calculator's side states, driven by
the driver edge at the slew that the stage before gave in the same sum, into a capacitor of the next
pin's rise or fall capacitance from the model file by the edge that reaches it, the last stage into
the path's load. The sum of the stage delays is the path as a calculator of perfect tables would time
it. Its error against the chained run is the floor, and the calculator's error less the floor's is the
fit's share. The following table gives the mean with the extremes in parentheses over the 28 paths
and edges of each corner, from ``lib/check/<corner>.txt`` of ``make library-checks`` at commit
a14aaab (102 stage runs a corner). At ss the calculator does not time ``xnor_a``, whose 15 ps input
lies below the ss domain, so its error and the fit's share are taken over 26 rows there.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - calculator error
     - -1.04 % (-4.13 % to +1.29 %)
     - -1.30 % (-4.14 % to +1.15 %)
     - -0.63 % (-4.34 % to +1.56 %)
   * - floor error
     - -0.69 % (-3.37 % to +1.11 %)
     - -1.00 % (-3.41 % to +0.91 %)
     - -0.31 % (-3.44 % to +1.46 %)
   * - fit's share, points
     - -0.35 (-1.20 to +0.39)
     - -0.35 (-1.19 to +0.50)
     - -0.32 (-1.23 to +0.54)

The floor lies within -3.44 % and +1.46 % at the three corners, near the -2.2 % to +1.4 % of the
review study at tt, and the fit adds at most 1.23 points to it on any path. The largest calculator
errors are mostly floor: ``aoi_chain`` lies at -4.13 % and -3.47 % at tt, of which the floor gives
-3.37 % and -2.72 % and the fit -0.76 and -0.75 points, and likewise at ss and ff. The fit's share is
negative on 19 of the 28 rows at tt, 18 of 26 at ss and 19 of 28 at ff, so the calculator lies below
the sum of perfect tables more often than above it. It is largest in magnitude on ``example``,
``long`` and ``sizes_mixed``, -0.66 to -1.23 points at the three corners. The unit tests of the floor hold the
sum and errors of made-up stages given in both orders, the next pin's capacitance taken by the edge
that reaches it with rise and fall unequal in both orders, a failed stage run failing its row with its
reason, and one stage of nand2_1 in the engine against a deck written in the test and run by ``ngspice
-b`` (0.005 ps apart, within 0.5 ps).

2.3 Before and after
--------------------

The following tables compare the straight ramp with the driver edge. The ramp figures come from
``walef check`` at commit b27d0ce (3 workers, 2026-12-20), on the whole fit at tt and on whole fits of
ss and ff in a build folder of their own whose libraries equalled the committed ones byte for byte. The
driver-edge figures come from ``make libraries`` at commit 61dbc84 (``lib/check/<corner>.txt``). The
kit medians are ``signoff``'s, from section 6.5 for the ramp and from the CI run of section 8 for the
driver edge. The first table gives the whole-path error against the chained kit netlists as ramp /
driver edge. The calculator does not time ``xnor_a`` at ss, whose 15 ps input lies below the
domain.

.. csv-table::
   :header: "Path, input", "tt calculator", "tt sta", "ss calculator", "ss sta", "ff calculator", "ff sta"

   "example, rise", "-4.61 % / -2.03 %", "-4.68 % / -2.16 %", "-5.13 % / -2.67 %", "-5.14 % / -2.71 %", "-4.06 % / -1.40 %", "-4.22 % / -1.56 %"
   "example, fall", "-4.63 % / -2.91 %", "-4.68 % / -3.00 %", "-5.16 % / -3.30 %", "-5.17 % / -3.33 %", "-4.33 % / -2.43 %", "-4.44 % / -2.54 %"
   "xnor_a, rise", "-3.86 % / -1.42 %", "-3.97 % / -1.60 %", "- / -", "-3.95 % / -1.47 %", "-3.38 % / -0.94 %", "-3.52 % / -1.13 %"
   "xnor_a, fall", "-3.90 % / -1.54 %", "-2.38 % / -0.21 %", "- / -", "-2.59 % / -0.26 %", "-3.27 % / -1.05 %", "-1.74 % / +0.31 %"
   "mux_select, rise", "-1.62 % / -0.67 %", "-1.65 % / -0.71 %", "-1.41 % / -0.61 %", "-1.46 % / -0.68 %", "-1.44 % / -0.22 %", "-1.47 % / -0.31 %"
   "mux_select, fall", "-1.44 % / -0.45 %", "-1.41 % / -0.37 %", "-1.56 % / -0.53 %", "-1.63 % / -0.57 %", "-1.03 % / -0.15 %", "-0.83 % / -0.02 %"
   "buf_driving, rise", "-0.22 % / +1.29 %", "-0.24 % / +1.21 %", "-0.52 % / +1.15 %", "-0.52 % / +1.11 %", "-0.09 % / +1.56 %", "-0.15 % / +1.50 %"
   "buf_driving, fall", "-4.50 % / +0.33 %", "-4.52 % / +0.22 %", "-5.48 % / -0.28 %", "-5.50 % / -0.33 %", "-2.83 % / +1.26 %", "-2.89 % / +1.19 %"
   "buf_driven, rise", "-3.21 % / -0.27 %", "-3.23 % / -0.38 %", "-3.78 % / -0.41 %", "-3.80 % / -0.52 %", "-2.41 % / +0.04 %", "-2.50 % / -0.08 %"
   "buf_driven, fall", "-2.10 % / +0.71 %", "-2.31 % / +0.50 %", "-2.61 % / +0.65 %", "-2.80 % / +0.45 %", "-1.56 % / +0.58 %", "-1.77 % / +0.40 %"
   "aoi_chain, rise", "-5.66 % / -4.13 %", "-5.70 % / -4.21 %", "-5.78 % / -4.14 %", "-5.81 % / -4.20 %", "-5.74 % / -4.34 %", "-5.79 % / -4.41 %"
   "aoi_chain, fall", "-6.25 % / -3.47 %", "-6.30 % / -3.52 %", "-6.94 % / -4.13 %", "-6.99 % / -4.23 %", "-5.61 % / -3.25 %", "-5.67 % / -3.37 %"
   "long, rise", "-2.71 % / -0.10 %", "-2.83 % / -0.25 %", "-3.28 % / -0.24 %", "-3.34 % / -0.33 %", "-2.33 % / +0.11 %", "-2.58 % / -0.16 %"
   "long, fall", "-2.58 % / -0.03 %", "+0.90 % / +3.13 %", "-3.12 % / -0.32 %", "+0.52 % / +3.19 %", "-1.99 % / +0.38 %", "+0.93 % / +3.03 %"
   "wide, rise", "-2.42 % / -1.18 %", "-2.23 % / -1.03 %", "-2.51 % / -1.33 %", "-2.15 % / -0.99 %", "-1.83 % / -1.00 %", "-1.82 % / -0.93 %"
   "wide, fall", "-1.82 % / -0.50 %", "-0.76 % / +0.55 %", "-1.86 % / -0.73 %", "-1.36 % / +0.59 %", "-1.46 % / -0.49 %", "-0.70 % / +0.33 %"
   "xnor_aoi, rise", "-1.74 % / -0.88 %", "-1.76 % / -0.92 %", "-1.64 % / -0.93 %", "-1.65 % / -0.94 %", "-1.83 % / -0.90 %", "-1.84 % / -0.95 %"
   "xnor_aoi, fall", "-1.45 % / -1.00 %", "-0.66 % / -0.15 %", "-1.53 % / -0.96 %", "-0.64 % / -0.06 %", "-1.80 % / -1.16 %", "-0.89 % / -0.13 %"
   "sample_all, rise", "-4.57 % / -0.86 %", "+2.93 % / +6.59 %", "-5.48 % / -1.55 %", "+2.24 % / +6.30 %", "-3.46 % / +0.90 %", "+3.08 % / +0.57 %"
   "sample_all, fall", "-4.26 % / -0.74 %", "-4.41 % / -0.99 %", "-4.71 % / -1.15 %", "-3.92 % / -1.34 %", "-3.21 % / -0.45 %", "-2.66 % / +0.03 %"
   "sample_xnor_b, rise", "-5.28 % / -2.21 %", "-5.42 % / -2.44 %", "-5.93 % / -2.94 %", "-6.03 % / -3.14 %", "-4.40 % / -1.35 %", "-4.77 % / -1.77 %"
   "sample_xnor_b, fall", "-3.20 % / -0.95 %", "+0.53 % / +3.07 %", "-3.92 % / -1.67 %", "-0.19 % / +2.32 %", "-2.01 % / +0.23 %", "+0.97 % / +3.56 %"

The following table gives the remaining figures of each corner as ramp / driver edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - carry path of the mapped adder, sta against SPICE, cin rise
     - -9.02 % / -5.24 %
     - -9.51 % / -5.47 %
     - -8.03 % / -4.63 %
   * - the same, cin fall
     - -7.45 % / -4.30 %
     - -8.08 % / -4.48 %
     - -6.05 % / -3.64 %
   * - kit median error (``signoff`` reference)
     - 3.64 % / 2.86 %
     - 3.38 % / 2.82 %
     - 3.68 % / 3.08 %
   * - largest error of the fit, share of the acceptance bound
     - 0.948 / 0.971
     - 0.931 / 0.979
     - 0.980 / 0.967
   * - misses of the fit
     - 0 / 0
     - 0 / 0
     - 0 / 0

With the ramp every path and edge of the calculator was fast, by 0.09 % to 6.94 %. With the driver
edge the calculator lies from -4.34 % to +1.56 %, and its largest errors stay on ``aoi_chain``. sta
with the side arcs disabled moved the same way, and its largest figure is now +6.59 %
(``sample_all``, rising input, tt), where OpenSTA takes the slew of xnor2_1 in its positive state over
both ``when`` groups of the pin (section 5.6). Every gate of the check passed at every corner in both
runs.

3 Device parameters
===================

3.1 Method
----------

``walef devices`` repeats the diode-connected sweep of "Estimating Hand Calculation Parameters (K, µCox,
Vth)" on the kit's lv devices (subcircuits sg13_lv_nmos and sg13_lv_pmos of ``cornerMOSlv.lib``). Each
device has its gate tied to its drain and is fed by an ideal current source, swept by a DC analysis from
50 µA to 250 µA in 10 µA steps. The pMOS source and bulk sit at 1.2 V, and its Vgs is that supply less
the gate voltage. Two points of the sweep, 100 µA and 250 µA unless ``--points`` names others, give

.. code-block:: text

   m    = (sqrt(Id1) - sqrt(Id2)) / (Vgs1 - Vgs2)
   K    = m^2
   Vth  = Vgs1 - sqrt(Id1) / m
   µCox = 2 K L / W

with Id = K (Vgs - Vth)^2 in saturation. The formula is one function that checks nothing. Before it is
called, the sweep must hold every point, and Vgs must rise with Id over the whole sweep, else the run
is an error and no figure is written. Beside the extracted Vth, the report gives PSP's own
operating-point ``vth`` at both points, as a comparison only.

Two geometries are extracted. The reference geometry is that of the note (W = 10 µm, L = 0.5 µm). The
cell geometry is that of the devices of sg13g2_inv_1, read from the kit netlist (nMOS 0.74 µm, pMOS
1.12 µm, both 0.13 µm long). The run is at 27 °C, the models' TNOM, unless ``--temp`` is given. All four
devices of one model section stand in one circuit, each with its own source and its own DC sweep, and one
worker runs the four sweeps of a section in turn, so that the models of a section load once.

``--devices lv,hv`` adds the hv devices (subcircuits sg13_hv_nmos and sg13_hv_pmos of
``cornerMOShv.lib``, at the same model sections) with the same sweep, points and formula. Their pMOS
source and bulk sit at the io supply of 3.3 V. The reference geometry is again 10 µm by 0.5 µm, above
the hv minimum length of 0.45 µm, and the cell geometry is that of the output inverter of
sg13g2_LevelUp, the two hv devices on its output ``o`` in the kit's io netlist ``sg13g2_io.spi`` (nMOS
1.9 µm, pMOS 3.9 µm, both 0.45 µm long). The lv and hv devices of a section stand in two circuits, since
each loads its own corner library and supply. The report gives each kind under a heading of its own,
with the lv block as the lv run alone prints it. With no ``--devices`` the command runs the lv devices
alone, and its report and files are those of the release before, byte for byte (both binaries run at
mos_tt, mos_ff and mos_ss, ``cmp`` of the printed report and the four files). An unknown kind, or a
model section that a kind's corner library lacks, is refused with the kinds or sections that exist.

Given several sections, the report adds the spread of each figure and names the fastest and slowest
section of each device by Vgs at the upper point. The current there is forced, so the lowest Vgs marks
the strongest device. Sections whose Vgs lie within 0.1 mV of each other are named together, because a
DC operating point at ``reltol=1e-4`` settles Vgs to about 50 µV. ``build/devices/`` receives the
figures (``devices.csv``), every sweep point (``sweeps.csv``), the printed report (``devices.md``) and a
chart of sqrt(Id) against Vgs with the two points and the line through them (``sqrt_id.svg``).

3.2 Results
-----------

The following table gives the figures of ``walef devices --corner mos_tt,mos_ff,mos_ss`` at 27 °C
(walef 0.1.0, the ``devices`` step of ``make test``, 2026-12-20; ``build/devices/devices.md``).

.. list-table::
   :header-rows: 1

   * - Section
     - Device
     - W / L (µm)
     - Vgs at 100 / 250 µA (V)
     - K (A/V²)
     - µCox (A/V²)
     - Vth (V)
     - PSP vth at 100 / 250 µA (V)
   * - mos_tt
     - lv_nmos
     - 10 / 0.5
     - 0.4241 / 0.5300
     - 3.011e-3
     - 3.011e-4
     - 0.2419
     - 0.2543 / 0.2543
   * - mos_tt
     - lv_pmos
     - 10 / 0.5
     - 0.7199 / 0.9357
     - 7.248e-4
     - 7.248e-5
     - 0.3484
     - 0.3657 / 0.3668
   * - mos_tt
     - lv_nmos
     - 0.74 / 0.13
     - 0.8809 / 1.1405
     - 5.011e-4
     - 1.760e-4
     - 0.4341
     - 0.4568 / 0.4562
   * - mos_tt
     - lv_pmos
     - 1.12 / 0.13
     - 0.9153 / 1.2244
     - 3.537e-4
     - 8.210e-5
     - 0.3836
     - 0.4085 / 0.3992
   * - mos_ff
     - lv_nmos
     - 10 / 0.5
     - 0.3786 / 0.4828
     - 3.108e-3
     - 3.108e-4
     - 0.1992
     - 0.2100 / 0.2100
   * - mos_ff
     - lv_pmos
     - 10 / 0.5
     - 0.6677 / 0.8804
     - 7.462e-4
     - 7.462e-5
     - 0.3016
     - 0.3194 / 0.3204
   * - mos_ff
     - lv_nmos
     - 0.74 / 0.13
     - 0.8153 / 1.0573
     - 5.767e-4
     - 2.026e-4
     - 0.3989
     - 0.3992 / 0.3986
   * - mos_ff
     - lv_pmos
     - 1.12 / 0.13
     - 0.8347 / 1.1165
     - 4.252e-4
     - 9.871e-5
     - 0.3497
     - 0.3479 / 0.3394
   * - mos_ss
     - lv_nmos
     - 10 / 0.5
     - 0.4717 / 0.5794
     - 2.915e-3
     - 2.915e-4
     - 0.2865
     - 0.3004 / 0.3004
   * - mos_ss
     - lv_pmos
     - 10 / 0.5
     - 0.7685 / 0.9850
     - 7.207e-4
     - 7.207e-5
     - 0.3960
     - 0.4104 / 0.4115
   * - mos_ss
     - lv_nmos
     - 0.74 / 0.13
     - 0.9468 / 1.2390
     - 3.956e-4
     - 1.390e-4
     - 0.4440
     - 0.5098 / 0.5090
   * - mos_ss
     - lv_pmos
     - 1.12 / 0.13
     - 0.9926 / 1.3172
     - 3.206e-4
     - 7.443e-5
     - 0.4341
     - 0.4739 / 0.4642

The following table gives the spread of the same run over the three sections. The spread of K is
given in percent of its mean, and that of a voltage in mV. mos_ff is the fastest and mos_ss the
slowest section of every device and geometry.

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (µm)
     - K, min to max (spread)
     - Vth, min to max (spread)
     - Vgs at 250 µA, ff / tt / ss (V)
   * - lv_nmos
     - 10 / 0.5
     - 2.915e-3 to 3.108e-3 (6.4 %)
     - 0.1992 to 0.2865 V (87.3 mV)
     - 0.4828 / 0.5300 / 0.5794
   * - lv_pmos
     - 10 / 0.5
     - 7.207e-4 to 7.462e-4 (3.5 %)
     - 0.3016 to 0.3960 V (94.4 mV)
     - 0.8804 / 0.9357 / 0.9850
   * - lv_nmos
     - 0.74 / 0.13
     - 3.956e-4 to 5.767e-4 (36.9 %)
     - 0.3989 to 0.4440 V (45.1 mV)
     - 1.0573 / 1.1405 / 1.2390
   * - lv_pmos
     - 1.12 / 0.13
     - 3.206e-4 to 4.252e-4 (28.5 %)
     - 0.3497 to 0.4341 V (84.4 mV)
     - 1.1165 / 1.2244 / 1.3172

The corners move mainly Vth at the reference geometry, where K changes by 3.5 % to 6.4 %. At the cell
geometry the square law holds less well. The upper point needs a Vgs near or above the 1.2 V supply,
where velocity saturation bends sqrt(Id) below the straight line of the lower currents, so the
extracted K is lower and the extracted Vth higher than at the long channel. These are the figures that
a hand estimate of an inverter's delay can use, with that caveat.

For scale, the following table sets the tt figures of the reference geometry beside those of the
note's own worked cases, which come from a commercial 130 nm process at a 1.5 V supply, each at the
note's two points (nMOS 121.6 and 244.2 µA, pMOS 89.3 and 245.6 µA).

.. list-table::
   :header-rows: 1

   * - Device, W / L 10 / 0.5 µm
     - K (A/V²)
     - µCox (A/V²)
     - Vth (V)
     - Simulator's threshold (V)
   * - SG13G2 lv_nmos, mos_tt
     - 3.011e-3
     - 3.011e-4
     - 0.2419
     - 0.2543 (PSP vth)
   * - 130 nm nMOS of the note
     - 3.291e-3
     - 3.291e-4
     - 0.2121
     - 0.2567
   * - SG13G2 lv_pmos, mos_tt
     - 7.248e-4
     - 7.248e-5
     - 0.3484
     - 0.3657 (PSP vth)
   * - 130 nm pMOS of the note
     - 6.429e-4
     - 6.429e-5
     - 0.2011
     - 0.2494

The following table gives the hv devices from ``walef devices --devices lv,hv --corner
mos_tt,mos_ff,mos_ss`` at 27 °C (walef at commit 5591324, 2026-12-21, the ``devices`` step of ``make
test`` from then on; ``build/devices/devices.md``). The lv rows of the same run are those of the table
above to the digits given.

.. csv-table::
   :header: "Section", "Device", "W / L (µm)", "Vgs at 100 / 250 µA (V)", "K (A/V²)", "µCox (A/V²)", "Vth (V)", "PSP vth at 100 / 250 µA (V)"

   "mos_tt", "hv_nmos", "10 / 0.5", "0.9155 / 1.0788", "1.267e-3", "1.267e-4", "0.6345", "0.6332 / 0.6312"
   "mos_tt", "hv_pmos", "10 / 0.5", "1.1750 / 1.5090", "3.028e-4", "3.028e-5", "0.6004", "0.6379 / 0.6414"
   "mos_tt", "hv_nmos", "1.9 / 0.45", "1.1877 / 1.6002", "1.985e-4", "9.403e-5", "0.4780", "0.6171 / 0.6104"
   "mos_tt", "hv_pmos", "3.9 / 0.45", "1.4439 / 1.9657", "1.240e-4", "2.862e-5", "0.5458", "0.6294 / 0.6342"
   "mos_ff", "hv_nmos", "10 / 0.5", "0.8478 / 1.0065", "1.342e-3", "1.342e-4", "0.5748", "0.5720 / 0.5701"
   "mos_ff", "hv_pmos", "10 / 0.5", "1.1012 / 1.4229", "3.265e-4", "3.265e-5", "0.5478", "0.5775 / 0.5807"
   "mos_ff", "hv_nmos", "1.9 / 0.45", "1.1029 / 1.4931", "2.218e-4", "1.051e-4", "0.4314", "0.5482 / 0.5418"
   "mos_ff", "hv_pmos", "3.9 / 0.45", "1.3553 / 1.8473", "1.395e-4", "3.220e-5", "0.5088", "0.5651 / 0.5693"
   "mos_ss", "hv_nmos", "10 / 0.5", "0.9824 / 1.1509", "1.190e-3", "1.190e-4", "0.6925", "0.6934 / 0.6914"
   "mos_ss", "hv_pmos", "10 / 0.5", "1.2494 / 1.5971", "2.793e-4", "2.793e-5", "0.6510", "0.6980 / 0.7019"
   "mos_ss", "hv_nmos", "1.9 / 0.45", "1.2753 / 1.7170", "1.731e-4", "8.202e-5", "0.5153", "0.6855 / 0.6785"
   "mos_ss", "hv_pmos", "3.9 / 0.45", "1.5339 / 2.0939", "1.077e-4", "2.485e-5", "0.5701", "0.6934 / 0.6989"

mos_ff is the fastest and mos_ss the slowest section of every hv device, as for the lv devices. Over
the three sections K spreads by 12.0 % (nMOS) and 15.6 % (pMOS) at the reference geometry and by 24.6 %
and 25.8 % at the level shifter's, and Vth by 117.7 mV, 103.3 mV, 83.9 mV and 61.3 mV. At the reference
geometry the hv nMOS has 0.42 times the K of the lv nMOS at mos_tt and a Vth 0.39 V higher, and the hv
pMOS 0.42 times the lv pMOS's K and a Vth 0.25 V higher. At the level shifter's short channel the
extracted Vth lies 0.14 V (nMOS) and 0.08 V (pMOS) below PSP's own at mos_tt, where at 10 µm by
0.5 µm the two agree within 0.002 V (nMOS) and 0.04 V (pMOS), so the square law of two points fits the
short hv devices less well than the long ones.

3.3 Checks
----------

The formula is held to the note's worked cases by the unit tests ``worked_pmos_case`` and
``worked_nmos_case``, each figure to half a unit of its tenth significant digit (pMOS: K 6.429193863e-4,
Vth 0.2010996077 V, µCox 6.429193863e-5). The ranking is tested on unequal Vgs given in both orders, on
equal Vgs (both sections named, in name order) and on values 0.09 mV and 0.11 mV apart, just inside and
just past the tie limit. One point of the sweep is compared with a second simulation by the
command-line test ``devices_point_against_second_simulation``: a deck of its own, with the pMOS source
at 1.5 V and ngspice's default options, solves the operating point at 100 µA with ``ngspice -b``. The
following table gives its result at mos_tt, where the bound is 1 mV.

.. list-table::
   :header-rows: 1

   * - Figure at 100 µA
     - walef
     - Second simulation
   * - Vgs, lv_nmos 10 / 0.5
     - 0.424106 V
     - 0.424106 V
   * - Vgs, lv_pmos 10 / 0.5
     - 0.719862 V
     - 0.719861 V
   * - PSP vth, lv_nmos
     - 0.254325 V
     - 0.254325 V
   * - PSP vth, lv_pmos
     - 0.365712 V
     - 0.365712 V

The hv devices have a test of the same kind, ``devices_hv_against_second_simulation``. Its deck, at
``reltol=1e-6`` with the pMOS source at the bench's 3.3 V, gives at mos_tt 0.915505 V for the hv nMOS
and 1.175049 V for the hv pMOS, both equal to walef's to the microvolt, within its bound of 0.1 mV. The
same test works K and Vth of the hv nMOS out again from the two points of its row in ``devices.csv``
(within 1e-6 of each), holds the level shifter's geometry (1.9 µm and 3.9 µm by 0.45 µm) read from the
io netlist, and holds the lv block of the ``lv,hv`` report equal to the report of the lv run alone. The
unit tests ``hv_corners_in_either_order`` (mos_ff fastest and mos_ss slowest on unequal hv Vgs in both
orders), ``device_kinds`` (``xv`` and a kind named twice refused), ``sections_are_the_kit_files`` (a
section that ``cornerMOShv.lib`` lacks refused with its sections), ``one_output_device_of_each_polarity``
and ``decoded_vgs_follows_the_polarity`` (the hv pMOS Vgs taken from 3.3 V) hold the rest, and
``devices_refuse_bad_input`` refuses ``--devices xv``, an hv section that does not exist and the kit
``nokit`` on the command line. Lengths in the io netlist carry a unit (``l=0.45um``), which the netlist
reader takes as SPICE does, ignoring the letters after the scale (``kit_spice_numbers``).

4 Characterisation
==================

4.1 Logic and arcs
------------------

Every input vector is applied as an operating point. An output must settle within 10 % of a rail,
and reads 1 above VDD/2. The truth table gives the Liberty function as a minimal sum of products and
the arcs: an input has an arc to an output in every side state where the output depends on it. Ports
that drive only gates are inputs. The side states of this release are given in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Side states
     - Sense
   * - inv_1, inv_2, inv_4, inv_8, inv_16
     - A
     - 1
     - negative
   * - nand2_1, nand2_2
     - A, B
     - 1 each (the other high)
     - negative
   * - nor2_1, nor2_2
     - A, B
     - 1 each (the other low)
     - negative
   * - nand3_1
     - A, B, C
     - 1 each (the other two high)
     - negative
   * - a221oi_1
     - A1, A2, B1, B2
     - 3 each (the partner high, C1 low, the other pair not both high)
     - negative
   * - a221oi_1
     - C1
     - 9 (neither pair both high)
     - negative
   * - mux2_1, mux2_2
     - A0
     - 2 (S low, A1 either)
     - positive
   * - mux2_1, mux2_2
     - A1
     - 2 (S high, A0 either)
     - positive
   * - mux2_1, mux2_2
     - S
     - 1 (A0 high, A1 low) / 1 (A0 low, A1 high)
     - negative / positive
   * - xnor2_1
     - A, B
     - 1 (the other low) / 1 (the other high)
     - negative / positive
   * - buf_1, buf_2, buf_4, buf_8, buf_16
     - A
     - 1
     - positive

The nineteen cells of ``tests/cases/cells.txt`` hold 58 side states and 116 arc edges, as the log of
``make libraries`` at commit f8a7cb3 lists them. The eleven drive strengths inv_2 to inv_16, buf_1,
buf_2, buf_4, buf_16, nand2_2, nor2_2 and mux2_2 hold 18 of them, each with the side states of the other
sizes of its family. Before any run, the netlist is split into channel-connected stages, and a cell
whose stages feed back on themselves (a latch or flip-flop such as dfrbp_1) is refused, as is a cells
file that names a cell twice.

4.2 Domain and lattice
----------------------

A corner's domain is found by a step of its own, ``walef domain --corner C``, over the whole cell list
of ``tests/cases/cells.txt``, and written to ``domains/C.toml``. s_ref is the output slew of inv_1 at
h = 4 driven by a ramp of that same slew, after three fixed-point rounds. s_max is the largest output
slew of the listed cells at h = 8 driven by the driver edge at that same slew, after three rounds of
a probe over every arc, each round driven by the largest slew of the round before. The domain is h
from 0.25 to 8 and input slew from s_ref / 4 to s_max. The file holds these figures with every digit of the number
found, the arc edge that sets s_max, the input slew of the round that found it, the cells and the
runs, under a first line that names the command.

``walef fit`` reads the corner's domain file and refuses, before any simulation, one that is missing
or garbled, one of another corner (its name, section, supply or temperature), and one made from a cell
list that lacks a cell to fit. It then drives every arc of its own cells at h = 8 with the input slew of
the domain's last probe round and refuses any arc edge whose output slew lies past s_max, naming the
cell, the edge and both slews, so that no table holds slews outside the domain. For a cell of the
domain's own list this run repeats the domain step's, and the arc edge that set s_max gives s_max again
exactly. A sample of cells is therefore fitted on the grid of the whole library. The fit lattice starts at 8 × 8 points, log-spaced on both axes, and is
also the Liberty grid. Proof points are the arithmetic midpoint of every interval in both axes (49 at
8 × 8) and 8 points drawn uniformly in log space with the seed 20261219.

The figures of the domain at tt are given in the following table, from ``make libraries`` at commit
f8a7cb3 (8 workers, 2026-12-21), which wrote ``domains/tt.toml``, and from the fit files of that run
(``build/libraries/tt/fit``). C_in is taken from the charge that the pin draws over the whole driver
edge, until the input lies within 1 % of its rail. The domain step made 592 runs over the nineteen cells,
against 392 over the eight cells of the run of commit 61dbc84. None of the eleven new cells moved the
domain. xnor2_1 A>Y with B = 0, output rise, still sets s_max, and s_ref, the slew axis and the C_in of
inv_1 and buf_8 equal those of the earlier run to the digits given (the full digits of s_ref moved from
45.6968 ps to 45.6971 ps). The domains of ss and ff are in section 6.1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - C_in of inv_1 A, rise / fall
     - 3.297 fF / 3.148 fF
   * - C_in of buf_8 A, mean of rise and fall
     - 9.229 fF
   * - s_ref
     - 45.70 ps
   * - slew axis
     - 11.42 ps to 400.21 ps
   * - arc edge that sets s_max
     - xnor2_1 A>Y (B = 0), output rise
   * - h axis
     - 0.25 to 8
   * - C_in of inv_16 A, mean of rise and fall (the largest pin)
     - 42.586 fF
   * - h of buf_8 driving inv_1
     - 0.349 (3.222 fF / 9.229 fF), inside the axis
   * - runs of the domain step
     - 592
   * - points per side state
     - 121 (64 grid, 49 midpoints, 8 drawn), two runs each; 153 on mux2_1's 9 × 9 lattice

CI does not run the whole domain step, whose probes grow with the cell list. ``make domains`` runs
``walef domain --corner C --cells tests/cases/sample.txt --check`` at tt, ss and ff, which repeats only
part of the step and holds it to the committed ``domains/C.toml``. It repeats the logic and the
reference pins, s_ref by the same three fixed-point rounds, the driver edge (at tt the edge and
``edge_rise_fall``, at ss and ff ``edge_rise_fall`` and ``edge_against_tt``), the pins of the prepared
cells, one probe of the arc edge that the file names as setting s_max (``s_max_arc``) at the input slew
of its last round (``s_max_drive``), which must give slew_max exactly, and the probes of every arc edge
of the listed cells at that slew, each at most slew_max. s_ref, slew_min, slew_max and the edge figures
are compared in the file's own text forms, so a difference in the last digit fails by name. The runs,
the cell list and the h range are not repeated, and the report, ``build/C/domain-check.txt``, says so.
A missing or garbled committed file, and a listed cell that the committed file does not hold, fail
before any run. Without ``--check`` the step is the whole step, which ``make libraries`` runs over every
cell. A whole step at tt over ``tests/cases/cells.txt`` on 2 workers wrote a file byte-identical to
``domains/tt.toml``, and a committed copy with s_ref one digit off failed the check with ``s_ref:
committed 4.569705991251725e-11, found 4.569705991251724e-11`` and ``run make libraries and commit``. The
following table gives the runs and times of the check with ``--jobs 2`` from the project's root.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - runs of the check over the sample
     - 74
     - 74
     - 74
   * - time of the check on 2 workers
     - 13.3 s
     - 14.0 s
     - 9.4 s
   * - runs of the whole step over the nineteen cells
     - 592
     - 592
     - 592

The whole step took 5 min 20 s for the three corners in the 2-core CI run of commit a59aaa0
(section 8).

4.3 Models
----------

The delay model of each side state and output edge is

.. code-block:: text

   d(C, s) = c0 + c1 C + c2 s + c3 s^2 / (s + t0 + t1 C / C_top)

with C = h · C_in in fF, s in ps and C_top the top load of the arc. t0 and t1 are searched from 0 to
20 s_max (8.00 ns at tt), so that no range is in fF. The output-slew model is fitted in two slew bands
split at the geometric middle of the slew axis, each reaching 1.7 times past the split, and each band is

.. code-block:: text

   o(C, s)^2 = a0 + a1 C + a2 C^2 + a3 s + a4 s^2 + a5 s C + a6 s^2 C / (C + k s + C1)

Across the overlap (39.77 ps to 114.95 ps around 67.62 ps at tt) the two bands' slews are blended with
a weight linear in log s, so the model has no step. The linear coefficients are fitted on the grid
points so that the largest error over the acceptance bound is least (Lawson's iteratively reweighted
least squares, each point weighted by 1 / max(y, 40 ps)). t0 and t1, and k (from 10^-3 to 10^3 times
the band's top load over its top slew) and C1 (0 to 20 times the band's top load) of each band, are
found by a grid search followed by a pattern search inside those ranges. A search that ends on an edge
of its range is named in the fit log and in the fit file (``at_range_edge``). The delay model holds 6
fitted parameters and each slew band 9.

Five forms were fitted to the same points. The following table gives the worst error of each over
every grid and proof point of each cell, as a share of the acceptance bound. The points are those of
``walef fit`` on the four cells at commit 1f6dff3 (8 × 8 lattice), refitted by a one-off harness that is
not kept as a command. The first delay row and the first slew row are the forms of the release before
this one, whose delay model bounded the time constant as k (C + C0) with C0 at most 30 fF and whose
slew model was one band without C1.

.. list-table::
   :header-rows: 1

   * - Forms
     - inv_1
     - nand3_1
     - a221oi_1
     - buf_8
   * - delay, k (C + C0), C0 up to 30 fF
     - 0.339
     - 0.440
     - 0.547
     - 1.324
   * - delay, t0 + t1 C / C_top
     - 0.345
     - 0.447
     - 0.547
     - 0.557
   * - slew, one band, C + k s
     - 0.797
     - 1.081
     - 1.227
     - 0.433
   * - slew, one band, C + k s + C1
     - 0.516
     - 0.884
     - 1.042
     - 0.416
   * - slew, two blended bands, C + k s + C1
     - 0.314
     - 0.351
     - 0.564
     - 0.344

The same harness on the points of the release before, measured with two edges in one transient, gave
the same ranking (two blended bands 0.313 to 0.565, one band with C1 0.418 to 1.020).

In the fit at tt of ``make libraries`` at commit f8a7cb3, the search ended on an edge of its range 75
times on 50 of the 116 arc edges, as the fit's log names them and the following table counts them
(rise / fall). Every search of the inverters, nand2_1, nand2_2, nand3_1, nor2_1, nor2_2, buf_2, buf_4,
buf_8 and buf_16 ended inside its range. The eight cells of the run of commit 61dbc84 account for 55 of
the 75, against 51 in that run.

.. list-table::
   :header-rows: 1

   * - Parameter, edge of its range
     - a221oi_1
     - buf_1
     - mux2_1
     - mux2_2
     - xnor2_1
   * - delay t1, top (20 s_max)
     - 5 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - delay t1, floor (0)
     - 0 / 0
     - 0 / 0
     - 0 / 1
     - 0 / 1
     - 0 / 0
   * - delay t0, top (20 s_max)
     - 0 / 0
     - 0 / 0
     - 0 / 4
     - 3 / 4
     - 0 / 0
   * - lower slew band k, either end
     - 15 / 2
     - 1 / 0
     - 4 / 4
     - 5 / 3
     - 4 / 2
   * - upper slew band k, either end
     - 0 / 1
     - 0 / 1
     - 5 / 3
     - 1 / 0
     - 2 / 1
   * - lower slew band C1, top (20 C_top)
     - 1 / 1
     - 0 / 0
     - 0 / 0
     - 0 / 1
     - 0 / 0

Where t0 or t1 ends at its top, the saturating term is nearly s^2 / t, which the other terms absorb.
The two searches that ended on the floor, t1 of S>X (A0 = 1, A1 = 0) on the output fall of mux2_1 and
of mux2_2, leave a saturating term that does not depend on C. buf_8 settled inside the range on both
edges, at t0 = 281 ps and t1 = 42 ps on the rise and t0 = 477 ps and t1 = 74 ps on the fall. Where k
ends at either end, the last term of the band has become nearly linear in s C or in s^2, which another
term of the band repeats.

The delay form is weakest on mux2_1, whose output inverter is driven by the fixed slew of the
internal net6. At fast inputs the delay of A0 and A1 is concave in C (on A0, output fall, at 11.42 ps,
the slope falls from 7.18 ps/fF between the grid loads 0.73 fF and 1.20 fF to 2.65 ps/fF between
14.26 fF and 23.40 fF), while the form is linear in C once the saturating term has faded. In the fit
at tt of ``make libraries`` at commit f8a7cb3, the model of A0 and A1, output fall, with the other data
input low lies 2.1 % to 4.3 % low at the h midpoints 2.10 and 2.68 at every slew, and the written table
of A1 (A0 = 0, S = 1) lies 4.37 % low at 2.10 and 101.60 ps, which is 0.971 of the acceptance bound.
These figures equal those of the run of commit 61dbc84. The lattice of mux2_1 grew to 9 × 9 at tt.
These two arc edges come closest to the bound at every corner (section 6), and a form with a term
concave in C has not been tried yet. mux2_2 has the same input stage and an output inverter twice as
wide. Its delay is concave as well (on A0, output fall, at 11.42 ps, 4.68 ps/fF falling to 1.86 ps/fF
over the same h), and its arc edges reach at most 0.699 of the bound at tt (section 5.1).

4.4 Acceptance
--------------

The specification's bound on unseen points is 5 % or 2 ps, whichever is larger. walef accepts an arc
edge at 4.5 % or 1.8 ps, for the model at every grid and proof point and for the written table of its
own side state (bilinear between grid entries, from the same routine that writes the Liberty) at every
proof point. Where the table misses at a proof point and the model holds there, the lattice gains the
midpoint of that interval and the cell is fitted again, up to 11 points an axis (229 points a side
state). A table that still misses is a listed miss. A miss in any side state leaves out every group of
that related pin to that output, and each of the pin's arc edges is written to ``build/tt/misses.txt``
with its key and its own measured error, the ones that held marked as left out with the pin. ``walef
misses`` fails CI where that list and ``signoff/pending`` disagree.

In ``make libraries`` at commit f8a7cb3 no arc edge missed at any corner, and ``lib/misses/<corner>.txt``
holds no line. Only mux2_1 at tt needed the lattice to grow, to 9 × 9 (a slew line at 116.03 ps and an
h line at 2.392). The largest share of the bound is 0.971 at tt, 0.979 at ss and 0.967 at ff, each on
mux2_1 A0 or A1 with the other data input low, output fall (sections 5.1, 6.2 and 6.3).

4.5 Hand estimates
------------------

Two estimates from the netlist stand beside the fitted figures and are not gated. Both are written
into the fit files (``hand_g`` of every arc edge, ``hand_tau`` in the file of inv_1) and into the
effort table.

The hand g of a side state and output edge is found by switch levels. The netlist is split into
channel-connected stages, and the levels of each stage's nets follow from the inputs in signal order.
In the state after the input edge, the on channels between the output and its rail (VDD for a rise,
VSS for a fall) are taken as conductances in proportion to width (w times m), so that series widths
add as 1/W and parallel widths add. Where a transistor of the pin carries current in that network,
the hand g is the pin's gate width (every nMOS and pMOS gate that it drives) over the gate width of an
inverter at inv_1's p/n ratio (1.12 µm / 0.74 µm) whose pull-up or pull-down equals the network.
Otherwise the output moves only through an earlier stage, and the hand g is the pin's gate width over
the gate width of the output stage's transistors whose gate net switches, times the output stage's own
g on that edge. That own g is 1 where the output stage is an inverter at inv_1's ratio (buf_1 to buf_16,
mux2_1, mux2_2, xnor2_1 output rise), and 2 where xnor2_1's Y falls through N3 and N4 in series. The
switch levels must agree with the simulated arc, or the fit stops. The unit tests of
``src/fit/hand.rs`` hold the rule to the hand calculations given in the following table, on the kit's
netlists.

.. list-table::
   :header-rows: 1

   * - Pin and state
     - Rule
     - Calculation
     - Hand g
   * - inv_4 A, rise / fall
     - own path
     - 4.48 + 2.96 µm over 4.48 (1 + 0.74 / 1.12) µm / 2.96 (1 + 1.12 / 0.74) µm
     - 1.0 / 1.0
   * - nand2_2 A (B = 1), output rise
     - own path
     - 2.24 + 1.44 µm over 2.24 + 1.48 µm
     - 0.989
   * - nand2_2 A (B = 1), output fall
     - own path
     - 3.68 µm over 1.44 / 2 µm times (1 + 1.12 / 0.74)
     - 2.033
   * - nand3_1 B, output rise
     - own path
     - 1.86 µm over 1.12 + 0.74 µm
     - 1.0
   * - nand3_1 B, output fall
     - own path
     - 1.86 µm over 0.74 / 3 µm times (1 + 1.12 / 0.74)
     - 3.0
   * - a221oi_1 A1 (A2 = 1, B1 = B2 = C1 = 0), rise / fall
     - own path
     - P0, P1 beside P4, then P2, is 0.448 µm / N0 and N1 in series
     - 2.5 / 2.0
   * - a221oi_1 A1 (A2 = 1, B1 = 1, B2 = C1 = 0), rise
     - own path
     - three 1.12 µm pMOS in series
     - 3.0
   * - buf_8 A
     - earlier stage
     - 2.22 + 3.36 µm over 5.92 + 8.96 µm
     - 0.375
   * - xnor2_1 A (B = 1), output rise
     - earlier stage
     - 3.34 µm over P4 and N3, 1.86 µm
     - 1.80
   * - xnor2_1 A (B = 1), output fall
     - earlier stage
     - 1.80 times the own g of N3 and N4 in series, 1.86 / 0.93
     - 3.59
   * - xnor2_1 A (B = 0), both edges
     - own path
     - 3.34 µm over 0.56 + 0.37 µm
     - 3.59
   * - mux2_1 A0 (S = 0, A1 either), both edges
     - earlier stage
     - 1.00 + 0.74 µm over 1.86 µm
     - 0.935
   * - mux2_1 S, both senses and edges
     - earlier stage
     - 1.00 + 0.84 + 0.74 + 0.55 µm over 1.86 µm
     - 1.683

The nMOS of nand2_2 are 1.44 µm wide, not twice the 0.74 µm of nand2_1, so its hand g is not that of
nand2_1 on either edge.

The hand tau is C_inv VDD / (K_n (VDD - Vth_n)^2). The fit runs the diode-connected sweep of ``walef
devices`` on inv_1's own nMOS (0.74 µm / 0.13 µm) at the corner's model section and temperature
(``mos_tt`` and 25 °C at tt) with the same two points (100 µA and 250 µA), and takes C_inv from its own
measurement of inv_1 A. The unit test ``hand_tau_by_hand`` holds the formula to 4.8066 ps for 2.894 fF,
1.2 V, 1.0e-3 A/V^2 and 0.35 V.

4.6 Model files
---------------

``walef fit`` writes the corner's model file, ``build/C/model.json``, beside the fit files. It holds the
fitted models of every cell of the fit without their fit points, and it is what the calculator and the
Liberty writer read. ``make libraries`` copies it to ``lib/model/C.json`` and commits it. Its keys are
given in the following table, in the order in which they are written. Slews are in seconds and
capacitances in farads, as in the fit files.

.. list-table::
   :header-rows: 1

   * - Key
     - Holds
   * - ``format``
     - ``walef model 1``, so that a fit file given in its place is refused
   * - ``generator``
     - the program and command that wrote it, such as ``walef 0.1.0: walef fit --cells FILE --corner C``
   * - ``corner``, ``vdd``, ``temp``
     - the corner, its supply and its temperature
   * - ``iovdd``
     - only in a level shifter's model file (section 4.7), the io supply
   * - ``digest``
     - ``sha256:`` and 64 hex digits, the digest of the sources that its numbers come from (below)
   * - ``fresh``
     - only in a file that ``walef liberty`` merged, the fresh model file that it took entries from,
       that file's digest and the cells taken
   * - ``domain``
     - ``h_min``, ``h_max``, ``slew_min``, ``slew_max`` and ``s_ref`` of the corner's domain
   * - ``edge``
     - the 41 points of the driver edge (section 2.2)
   * - ``cells``
     - one entry a cell, by its name

Each cell entry holds the keys of the following table.

.. list-table::
   :header-rows: 1

   * - Key
     - Holds
   * - ``area``
     - the cell's area in µm², from the kit LEF
   * - ``inputs``
     - for each input pin its ``name``, ``rise_capacitance``, ``fall_capacitance`` and ``gate_width``
       (the drawn gate width of every nMOS and pMOS that the pin drives)
   * - ``outputs``
     - for each output its ``name`` and ``function``
   * - ``grid``
     - the fit lattice, which is the Liberty grid, in slew and h
   * - ``arcs``
     - for each side state its ``arc``, ``c_in``, its ``edges`` by output edge, ``unfitted`` (an
       output edge not fitted, with its reason, only where there is one) and ``hand_g``
   * - ``hand_tau``
     - the hand estimate of tau, in the entry of inv_1 alone

Each output edge of an arc holds ``g`` and ``p`` in units of tau, read from the delay model at s_ref
over h = 1 to 8 as the effort table reads them and left out only where inv_1 gives no tau, the
``delay`` and ``slew`` models (form and parameters), ``delay_worst`` and ``slew_worst`` (the proof's
worst share of the bound with its error in percent and ps, its h and slew, whether the model or the
table, and the kind of point), and ``accepted``. It holds no fit point. Objects are written one key a
line, and lists of numbers (a model's parameters, the grid and the edge) on one line each. Numbers are
written in Rust's shortest form that reads back exactly (``serde_json`` with ``float_roundtrip``), so a
file reads back bit for bit.

``walef delay`` and ``walef check`` read ``lib/model/C.json`` unless given ``--model FILE``, and
``walef delay`` names the file that it reads on stderr (``walef: models of FILE``). ``walef check``
reads ``lib/walef_sg13g2_C.lib`` unless given ``--lib FILE``, so on a fresh clone both read committed
files. ``make check`` and ``make check-corners`` give both files that ``make lib`` wrote,
``build/lib/C/model.json`` and ``build/lib/C/walef_sg13g2_C.lib``. The check's driver-edge study takes
inv_1's C_in from the model file. A reader refuses a model file with a message that names the file and
the cause, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Model file refused
     - The message names, beside the file
   * - missing
     - where ``make libraries`` and ``walef fit`` write model files
   * - garbled
     - that it is garbled
   * - not a model file, such as a fit file given in its place
     - that it is not a walef model file
   * - of another corner
     - both corners
   * - with a domain that differs from ``domains/C.toml``
     - the keys that differ, and ``make libraries``
   * - with a driver edge that differs from that of ``domains/tt.toml``
     - the first point that differs, and ``make libraries``
   * - lacking a cell of the path
     - the cells that it lacks and those that it holds

The calculator's figures from a model file equal those from the fit files that it was written from.
Unit test ``a_model_file_times_a_path_as_its_fit_files_do`` times inv_1 into xnor2_1 A both ways, with
two side states and slew models of two unequal bands, and finds the report text and JSON equal and tau
equal to the bit.

``walef liberty --corner C [--model FILE]`` reads the committed model file (``lib/model/C.json`` by
default) and, where ``build/C/fit.done`` stands, the fresh ``build/C/model.json``, and refuses either
where it does not serve the corner, as a reader does. A fit folder without ``fit.done``, left over from a
fit that did not finish, is not taken. It writes ``build/lib/C/model.json``, the committed file with
the entry of every fresh cell put in place of its own, whose ``digest`` stays the committed file's and
whose ``fresh`` key names the fresh file, its digest and its cells. A fresh file whose corner, domain
or driver edge differs from the committed one is refused. From the merged file it writes one Liberty
file per cell, and ``walef merge`` joins them into ``build/lib/C/walef_sg13g2_C.lib``. ``make lib`` does
this at tt, ss and ff. A fault in the Liberty writer (the nand3_1 swap, pF written as fF, the xnor2_1
sense) therefore reaches every cell of the three libraries that ``signoff`` judges, and the inv_1 fault,
``walef fit --cells inv_1 --jobs 1 && make lib``, puts its refit entry in place of inv_1's in the tt
library. The ``[[fault]]`` entries are unchanged. In CI the fresh fit is the sample at every corner.

``walef identity --corner C [--model FILE]`` holds every cell entry of ``build/C/model.json`` byte for
byte to the same cell's entry of ``lib/model/C.json``, on the raw text of each entry. It fails naming
each cell that differs, the first line of its entry that differs with both texts, and ``run make
libraries and commit its outputs``. ``make identity`` runs it at tt, ss and ff after the sample fit, so
a change of the fit that moves any number of a sample cell fails CI until ``make libraries`` has been
run and its outputs committed.

The identity test holds only the sample's four cells, so a change that moves only other cells passes
it. Each model file therefore names the digest of the sources that its numbers come from. The digest
is the sha256 of the lines ``<sha256 of the file>  <path>`` of the sources, one a line in byte order of
their paths, which is what ``sha256sum FILES | sha256sum`` prints from the project's root. The sources
are those of ``model_file::SOURCES`` and the corner's domain files, as the following table gives. A
folder stands for every file in it, so a new file there moves the digest.

.. list-table::
   :header-rows: 1

   * - Source
     - Files
   * - ``decks/``
     - every file, now ``cell.sp`` and ``device.sp``
   * - ``src/``
     - ``cell.rs``, ``cells.rs``, ``files.rs``, ``kit.rs``, ``logic.rs``, ``model.rs`` and
       ``model_file.rs``
   * - ``src/fit/``
     - every file, now ``bench.rs``, ``characterise.rs``, ``devices.rs``, ``domain.rs``, ``effort.rs``,
       ``forms.rs``, ``hand.rs``, ``misses.rs``, ``mod.rs``, ``prepare.rs`` and ``report.rs``
   * - ``src/liberty/``
     - every file, now ``header.rs``, ``merge.rs``, ``mod.rs``, ``table.rs`` and ``writer.rs``
   * - ``src/spice/``
     - ``driver.rs``, ``engine.rs``, ``ffi.rs``, ``mod.rs``, ``pool.rs`` and ``wave.rs``
   * - ``tests/cases/``
     - ``cells.txt``
   * - ``domains/``
     - ``C.toml`` of the corner, and ``tt.toml`` for the driver edge

Every other file of the repository lies outside the digest, and so do the kit and the ngspice build.
The sources of the following table lie outside it by design, and a change to them does not move the
digest.

.. list-table::
   :header-rows: 1

   * - Outside the digest
     - Holds
   * - ``src/check/``
     - the check
   * - ``src/path/``
     - the calculator
   * - ``src/main.rs``
     - the command line, with the defaults of ``--budget`` and ``--lattice``, whose change the digest
       would not flag
   * - ``src/plot.rs``
     - the plots
   * - ``src/tool.rs``
     - the runs of the other tools
   * - ``src/spice/batch.rs``
     - the separate ``ngspice -b`` runs of the check
   * - ``Cargo.toml`` and ``Cargo.lock``
     - the crate versions
   * - ``doc/`` and ``README.md``
     - the documents

A change of the sources, comments included, is therefore followed by ``make libraries`` in the same
change, and a change of the check, the calculator or the documents is not. ``walef fit`` takes the
digest from the files below its working folder before any run, so a fit started outside the project's
root fails at once (``walef fit runs from the project's root``). From the project's root, the digest of
corner ``C`` is recomputed as follows, and the model file names it as ``sha256:`` followed by the 64
digits printed.

.. code-block:: text

   C=tt
   sha256sum $(printf '%s\n' decks/* src/cell.rs src/cells.rs src/files.rs src/fit/* src/kit.rs \
       src/liberty/* src/logic.rs src/model.rs src/model_file.rs src/spice/driver.rs \
       src/spice/engine.rs src/spice/ffi.rs src/spice/mod.rs src/spice/pool.rs src/spice/wave.rs \
       tests/cases/cells.txt domains/$C.toml domains/tt.toml | LC_ALL=C sort -u) | sha256sum

The tests of the model file and its digest are given in the following table.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - ``model_file_reads_back_as_the_fit_without_points``
     - a model file reads back equal, gives the fit file of its cell again without points, and holds g
       and p of each edge
   * - ``model_file_keeps_every_bit``
     - a capacitance and a model parameter a few units of the last place past a round number read
       back bit for bit
   * - ``missing_garbled_and_foreign_model_files_are_refused``
     - a missing file, a file cut in half, a fit file and a file with an unknown key are refused
   * - ``a_model_file_of_another_corner_domain_or_edge_is_refused``
     - a file of another corner, one whose slew_max is moved in its last place, and one whose
       driver edge differs at one point, at tt and against ``tt.toml`` at ss, are refused by name
   * - ``a_cell_that_the_file_lacks_is_named``
     - a path cell that the file lacks is refused, naming the cells that it holds
   * - ``a_fresh_entry_takes_the_place_of_the_committed_one_alone``
     - the merge replaces the refitted cell's entry alone, keeps the committed digest, names the fresh
       file's, and refuses a fresh file of another corner or domain
   * - ``identity_fails_on_an_entry_changed_in_one_digit``
     - an entry changed in its last bit fails naming the cell and the line with both texts, and a cell
       that the committed file lacks fails by name
   * - ``a_model_file_times_a_path_as_its_fit_files_do``
     - the calculator's report and JSON from a model file equal those from its fit files
   * - ``digest_is_that_of_sha256sum``
     - the digest equals sha256 over the listing of ``sha256sum``, and sha256 of "abc" equals the
       vector of FIPS 180-2
   * - ``digest_moves_with_a_bench_byte_and_not_with_the_check``
     - one byte of ``src/fit/bench.rs`` moves the digest, a change to ``src/check/paths.rs`` does not,
       and a missing domain file fails
   * - ``every_source_is_in_or_out_of_the_digest``
     - every file under ``src/`` is a source of the digest or outside it by the second table
   * - ``committed_model_files_name_the_sources_digest``
     - each committed model file names the digest of the checked-out sources, else it fails naming
       ``make libraries``

4.7 Level shifters
------------------

The kit's io library holds two level shifters, sg13g2_LevelUp and sg13g2_LevelUpInv, which take a core
signal at VDD to the io supply through an lv inverter, a cross-coupled hv pair and an hv output
inverter. They are the cells of the hv devices of section 3. ``walef io --corner C`` fits both with the
lattice, fit, acceptance and refinement of sections 4.2 to 4.4, which it calls unchanged, and writes
their library of two supplies.

The bench is the cell bench on the deck template ``decks/io.sp``. It reads each cell as the kit's
``sg13g2_io.spi`` writes it (ports ``vdd``, ``iovdd``, ``vss``, ``i`` and ``o``), loads
``cornerMOSlv.lib`` and ``cornerMOShv.lib`` at the corner's section, and feeds ``vdd`` and ``iovdd``
from the header of the corner's io Liberty file. That header must map ``vdd`` to the core corner's
VDD, ``vss`` to 0 V and ``iovdd`` above VDD, at the corner's temperature. The input swings to VDD and
the output is measured against the io supply: delays run from 50 % of VDD at ``i`` to 50 % of the io
supply at ``o``, slews lie between 10 % and 90 % of the io supply, and a run settles within 2 % of the io
rail. The function comes from the operating points at both input levels, each output within 10 % of a
rail of the io supply. The area is the bounding box of the GDS cell, which ``lib/io/area.py`` writes to
``lib/io/area.toml``, because the io LEF has no macro of either cell.

The domain, written to ``domains/io_C.toml``, takes h from 0.25 to 8 on each cell's own C_in, and the
core domain's slews converted from 20 to 80 % to the io header's 10 to 90 % by the ratio of the
committed driver edge's own intervals (1.5102, design review 7.4). C_in is the charge drawn over the
input edge at the converted s_ref into four times C_in, over VDD, in two rounds from 20 fF. The lattice
starts at 8 × 8 with its midpoints and the 8 drawn points of section 4.2, 242 runs a cell, within a
budget of 3,000 runs a corner. g and p are the fitted delay's slope and intercept in h at s_ref over the
tau of the corner's committed inv_1 (section 5.3). The hand g is C_in times C·V/(K (V − Vth)²) of the
output inverter's hv device at the io supply, with K and Vth from the sweep of section 3 at the
corner's section and temperature (the pMOS for a rising output, the nMOS for a falling one), over the
same tau. It leaves out the cross-coupled stage, whose delay falls in p.

The library ``walef_sg13g2_io_C.lib`` has the io header's units and thresholds, ``voltage_map`` of
``vdd``, ``iovdd`` and ``vss``, a ``pg_pin`` for each (``vdd`` and ``iovdd`` primary power, ``vss``
primary ground), ``related_power_pin`` ``vdd`` on ``i`` and ``iovdd`` on ``o``, ``level_shifter_data_pin``
on ``i``, and ``is_level_shifter : true`` with ``level_shifter_type : LH``. A cell whose arc misses its
bound is left out of the library, and ``walef io`` then fails unless ``signoff/pending`` holds its row
``walef_io:liberty:CELL/C/present``, as it fails on a row of a cell that is written. In CI (``make io``)
the run also fails where its domain file or a model entry differs from the committed one.
``make libraries`` runs it with ``--fresh`` and commits the domain, ``lib/model/io_C.json``, the library
and the report ``lib/io/C.md``.

The following table gives the domain and pin capacitance at the three corners (``make libraries`` on
the sources of commit b4e8b05, committed as 8fb1836, ``lib/io/<corner>.md``). Both cells were found as ``o = i`` (LevelUp) and
``o = !i`` (LevelUpInv), have 95.19 µm² (4.75 µm by 20.04 µm), and settled in the first round of 498
runs a corner, so no lattice grew.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - io header
     - typ_1p2V_3p3V_25C
     - slow_1p08V_3p0V_125C
     - fast_1p32V_3p6V_m40C
   * - VDD, io supply
     - 1.2 V, 3.3 V
     - 1.08 V, 3.0 V
     - 1.32 V, 3.6 V
   * - slew axis, 10 to 90 % (ps)
     - 17.25 to 604.40
     - 25.47 to 885.16
     - 12.46 to 409.87
   * - s_ref, 10 to 90 % (ps)
     - 69.01
     - 101.88
     - 49.85
   * - LevelUp C_in, rise / fall (fF)
     - 18.131 / 18.275
     - 17.134 / 17.297
     - 19.283 / 19.405
   * - LevelUpInv C_in, rise / fall (fF)
     - 18.582 / 18.112
     - 17.423 / 17.141
     - 19.964 / 19.235

The following table gives the worst error of the model and of the written tables over every point of
each arc edge, against the bound of 5 % or 2 ps, from the same run. Every edge was accepted.

.. list-table::
   :header-rows: 1

   * - Cell, output
     - Delay, tt
     - Slew, tt
     - Delay, ss
     - Slew, ss
     - Delay, ff
     - Slew, ff
   * - LevelUp, rise
     - -2.14 %
     - +1.40 %
     - -1.78 %
     - -0.87 %
     - -2.18 %
     - +1.31 %
   * - LevelUp, fall
     - -2.47 %
     - -0.91 %
     - -1.99 %
     - -0.84 %
     - -2.60 %
     - -1.05 %
   * - LevelUpInv, rise
     - -2.06 %
     - +1.40 %
     - -1.77 %
     - -0.88 %
     - -2.10 %
     - -1.37 %
   * - LevelUpInv, fall
     - -2.49 %
     - -0.91 %
     - -1.99 %
     - -0.84 %
     - -2.69 %
     - -1.05 %

The largest share of the bound is 0.597 (LevelUpInv delay, output fall, ff). The following table gives g
and p against each corner's tau (8.602 ps at tt, 12.963 ps at ss, 6.010 ps at ff), with the hand g
beside them.

.. list-table::
   :header-rows: 1

   * - Cell, output
     - g / p / hand g, tt
     - g / p / hand g, ss
     - g / p / hand g, ff
   * - LevelUp, rise
     - 4.993 / 61.25 / 7.390
     - 5.205 / 101.05 / 7.605
     - 5.054 / 44.28 / 7.371
   * - LevelUp, fall
     - 5.287 / 70.93 / 4.390
     - 5.108 / 94.48 / 4.847
     - 5.796 / 65.80 / 4.175
   * - LevelUpInv, rise
     - 5.032 / 62.23 / 7.449
     - 5.232 / 101.57 / 7.634
     - 5.114 / 45.30 / 7.469
   * - LevelUpInv, fall
     - 5.314 / 70.26 / 4.425
     - 5.120 / 93.64 / 4.865
     - 5.854 / 65.53 / 4.230

A level shifter's delay is mostly parasitic. p is 44 to 102 tau, so at h = 4 the effort term is 17 % to
31 % of the delay. The hand g lies 46 % to 48 % above the fitted g on the rise (the hv pMOS) and 5 % to
28 % below it on the fall (the hv nMOS), so the square law of two points at the currents of the section 3
sweep does not give the output devices' drive at the io supply to better than half. The hand figures are
estimates and are not gated.

Unit test ``each_shifter_against_ngspice_batch`` runs each cell at tt at the point of its pin
capacitance (s_ref of ``domains/io_tt.toml``, four times its committed C_in) on both input edges, in
walef's engine and in a deck written in the test and run by ``ngspice -b`` at a 0.1 ps step. The
following table gives its figures (``cargo test -- --nocapture`` on commit 8fb1836).

.. list-table::
   :header-rows: 1

   * - Cell, input
     - Delay, engine (ps)
     - Delay, ngspice -b (ps)
     - Delay, committed model (ps)
     - C_in, committed (fF)
     - Charge over VDD, ngspice -b (fF)
   * - LevelUp, rise
     - 704.753
     - 704.766
     - 698.662
     - 18.1311
     - 18.1380
   * - LevelUp, fall
     - 806.421
     - 806.441
     - 792.046
     - 18.2751
     - 18.2706
   * - LevelUpInv, rise
     - 801.700
     - 801.714
     - 787.284
     - 18.5815
     - 18.5871
   * - LevelUpInv, fall
     - 714.600
     - 714.610
     - 708.503
     - 18.1118
     - 18.1092

The test holds the delays within 0.5 ps, the charges within 0.5 % and the committed model within the
bound of 5 % or 2 ps of ``ngspice -b``. ``signoff run signoff/walef_io.toml`` judges the three libraries.
In the clean-clone CI run of commit 8fb1836 (section 8) OpenSTA and Yosys read them with no warning,
the logic held in ngspice on the kit's io netlist with ``iovdd`` biased from the corner's ``vddio``,
and all 48 delay and slew items, at a grid point and between grid points of every table, lay within
5 % or 2 ps of signoff's own runs. The largest were on the delay of an output fall: -2.35 % at tt
(LevelUp), -1.91 % at ss (LevelUp) and +2.44 % at ff (LevelUpInv). No slew item passed 1.21 %. Its pin charge over the swing is
20.17 fF to 21.33 fF, 10 % to 11 % above the charge over the input edge that walef writes, within its
factor of 1.35, for the reason of section 5.2. The kit ships no timing of these cells, so signoff's
reference check has no kit table to compare with at any corner and reports that as not applicable. The
crosscheck of the test above and the proof points of the fit stand in for it.

``signoff/walef_io.toml`` carries two faults of its own, given in the following table with what caught
them in the same CI run. With the bench's output measured against VDD, walef's own fit also misses its bound
on the output fall's slew (1.077 and 1.093 of it), leaves both cells out and fails on their missing
pending rows, so that fault is held by the unit test, which fails first.

.. list-table::
   :header-rows: 1

   * - Fault
     - Failing item
     - Measured
   * - the output's ``related_power_pin`` written as the inputs' ``vdd``
     - arcs, ``sg13g2_LevelUp/tt/delay/i-o/fall``
     - table 736.1 ps against 863.9 ps in signoff's run (-14.8 %)
   * - the bench's output measured against VDD in place of the io supply
     - unit test ``delay_between_two_supplies``
     - the test's trip points move from 1.65 V, 2.97 V and 0.33 V to those of 1.2 V

The tests are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - ``io_header_at_tt``, ``io_headers_of_the_corners``
     - the io header at tt, and at every corner its 10 % and 90 % slews, 50 % trip points, units
       (1 ns, 1 pF) and the three voltages, against the core corner's VDD and temperature
   * - ``io_supplies_refused_without_voltage_map``, ``supplies_of_the_corner``
     - a header without ``voltage_map`` or without ``iovdd``, a map given twice or garbled, and supplies
       or a temperature that do not match the corner, each refused
   * - ``io_cell_without_its_io_supply``, ``shifter_needs_its_pins_and_supplies``,
       ``bench_of_two_supplies``
     - a level shifter without its ``iovdd`` port or its output refused; the bench deck with both model
       libraries and both supplies, and an io supply not above VDD refused
   * - ``slews_from_20_80_to_10_90``, ``slew_axis_converted_at_both_ends``
     - the conversion on a made-up edge whose crossings are known (5/3), at both ends of the axis, and
       the committed edge's ratio between 1.45 and 1.6
   * - ``delay_between_two_supplies``
     - the bench's trip points for an input at 1.2 V and an output at 3.3 V (0.6 V, 1.65 V, 2.97 V and
       0.33 V), its stop at 66 mV, the delay and slew of made-up crossings (130 ps, 80 ps), settling at
       60 mV passed and at 70 mV refused, a rising output at 1.2 V refused, and a garbled run refused
   * - ``io_domain_written_and_read_back``, ``committed_io_domains_parse``
     - the domain file written and read back, a garbled or out-of-order file refused, and the three
       committed files
   * - ``hand_slopes_of_the_output_devices``
     - the hand figure of K 2e-4 A/V² and Vth 0.5 V at 3.3 V (2104.59 s/F, 37.88 ps on 18 fF), the pMOS
       for a rise and the nMOS for a fall with the rows in both orders, and a missing device or a Vth
       above the supply refused
   * - ``pending_rows_of_left_out_cells``
     - a cell left out with and without its pending row, and a row for a written cell, in both orders
   * - ``each_shifter_against_ngspice_batch``
     - the table above
   * - ``liberty_writer_level_shifter``, ``liberty_writer_refuses_supplies_that_disagree``,
       ``liberty_writer_level_shifter_read_by_sta_and_yosys``, ``liberty_merge_level_shifters``
     - the supply groups and attributes of a level shifter's library, read back; supplies that
       disagree with the header refused; a library read by sta and Yosys with no warning; two level
       shifters merged, and a core and a level shifter library refused in either order
   * - ``io_area_file``, ``io_area_against_the_gds``
     - the area file's reader (a missing cell, an area that is not width times height, a garbled file)
       and the committed file against the GDS bounding boxes read by a klayout script of the test

5 Results at tt
===============

5.1 Accuracy on unseen points
-----------------------------

The figures of this section come from ``make libraries`` at commit f8a7cb3 (8 workers, 2026-12-21;
``build/libraries/tt/accuracy.md``). No arc edge missed (``lib/misses/tt.txt`` lists none), and every
pin of the nineteen cells stands in the library. mux2_1's tables missed between grid points where its
model held, so its lattice grew to 9 × 9 (a slew line at 116.03 ps and an h line at 2.392), and the
other cells held at 8 × 8. The following table gives the worst proof-point error of every side state
and output edge. The last column is the largest error over every grid and proof point as a share of
the acceptance bound.

.. csv-table::
   :header: "Cell", "Pin", "Side state", "Output", "Delay, model", "Delay, table", "Slew, model", "Slew, table", "Share of bound"
   :widths: 8, 6, 14, 5, 12, 12, 12, 12, 6

   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",rise,-0.90 % (-1.29 ps),-1.26 % (-2.40 ps),-0.20 % (-0.14 ps),+0.35 % (+0.29 ps),0.280
   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",fall,-1.68 % (-1.99 ps),-1.91 % (-2.26 ps),+0.42 % (+0.19 ps),+0.61 % (+0.28 ps),0.425
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",rise,-0.73 % (-1.78 ps),-1.12 % (-2.43 ps),-0.19 % (-0.56 ps),+0.30 % (+0.21 ps),0.249
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",fall,-1.66 % (-1.42 ps),-1.88 % (-2.20 ps),+0.34 % (+0.23 ps),+0.51 % (+0.47 ps),0.419
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",rise,-0.85 % (-1.32 ps),-1.18 % (-2.35 ps),-0.21 % (-0.13 ps),+0.28 % (+0.25 ps),0.262
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",fall,-1.72 % (-1.46 ps),-1.92 % (-2.23 ps),+0.49 % (+0.23 ps),+0.71 % (+0.56 ps),0.427
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",rise,-0.71 % (-1.16 ps),-1.04 % (-2.41 ps),-0.13 % (-0.08 ps),+0.27 % (+0.16 ps),0.230
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",fall,-1.57 % (-1.32 ps),-1.96 % (-3.54 ps),+0.23 % (+0.12 ps),+0.36 % (+0.18 ps),0.435
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",rise,-0.65 % (-1.25 ps),-0.99 % (-2.63 ps),-0.21 % (-0.67 ps),+0.28 % (+0.24 ps),0.220
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",fall,-1.53 % (-1.38 ps),-1.93 % (-3.45 ps),-0.21 % (-0.28 ps),+0.33 % (+0.22 ps),0.429
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",rise,-0.75 % (-1.65 ps),-1.15 % (-2.53 ps),-0.19 % (-0.23 ps),+0.26 % (+0.18 ps),0.256
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",fall,-1.58 % (-1.42 ps),-1.98 % (-3.51 ps),-0.22 % (-0.10 ps),+0.33 % (+0.22 ps),0.440
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",rise,-0.70 % (-0.75 ps),-1.18 % (-1.92 ps),+0.26 % (+0.12 ps),+0.39 % (+0.20 ps),0.261
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",fall,-1.05 % (-1.12 ps),-1.54 % (-1.78 ps),+0.66 % (+0.22 ps),+0.83 % (+0.27 ps),0.343
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",rise,-0.63 % (-0.97 ps),-0.77 % (-1.19 ps),-0.30 % (-0.23 ps),+0.38 % (+1.16 ps),0.171
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",fall,-0.98 % (-1.05 ps),-1.42 % (-1.33 ps),-0.39 % (-0.61 ps),+0.52 % (+0.42 ps),0.317
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",rise,+0.66 % (+0.93 ps),-0.78 % (-1.05 ps),-0.29 % (-0.24 ps),+0.37 % (+1.06 ps),0.174
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",fall,-0.97 % (-1.04 ps),-1.38 % (-1.48 ps),+0.63 % (+0.21 ps),+0.69 % (+0.30 ps),0.307
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",rise,-0.61 % (-0.99 ps),-1.02 % (-1.87 ps),-0.17 % (-0.14 ps),+0.35 % (+0.89 ps),0.227
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",fall,-0.83 % (-0.65 ps),-1.31 % (-1.91 ps),+0.33 % (+0.11 ps),+0.43 % (+0.14 ps),0.291
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",rise,-0.54 % (-0.94 ps),-0.80 % (-1.79 ps),-0.22 % (-0.29 ps),+0.33 % (+1.09 ps),0.178
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",fall,-0.92 % (-1.35 ps),-1.57 % (-2.59 ps),+0.19 % (+0.09 ps),+0.37 % (+0.30 ps),0.348
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",rise,-0.58 % (-0.90 ps),-0.95 % (-1.95 ps),-0.23 % (-0.17 ps),+0.41 % (+1.29 ps),0.212
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",fall,-0.89 % (-0.70 ps),-1.56 % (-2.57 ps),+0.34 % (+0.11 ps),+0.44 % (+0.14 ps),0.347
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",rise,-1.08 % (-2.72 ps),-1.70 % (-4.28 ps),+0.84 % (+0.30 ps),+1.01 % (+0.36 ps),0.377
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",fall,+0.80 % (+0.30 ps),-1.55 % (-1.39 ps),+0.47 % (+0.16 ps),-0.83 % (-0.55 ps),0.345
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",rise,-1.27 % (-2.53 ps),-1.54 % (-4.56 ps),-0.47 % (-0.29 ps),+0.45 % (+0.26 ps),0.341
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",fall,-0.74 % (-0.36 ps),-1.57 % (-1.42 ps),-0.67 % (-0.33 ps),-1.00 % (-0.53 ps),0.350
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",rise,-1.17 % (-0.82 ps),-1.69 % (-1.19 ps),-0.66 % (-1.03 ps),+0.81 % (+0.39 ps),0.376
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",fall,-0.76 % (-0.36 ps),-1.61 % (-1.44 ps),+0.49 % (+0.15 ps),-0.82 % (-0.54 ps),0.357
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",rise,-1.34 % (-4.01 ps),-1.64 % (-4.92 ps),+0.38 % (+0.25 ps),-0.44 % (-0.45 ps),0.365
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",fall,-0.74 % (-0.36 ps),-1.56 % (-1.41 ps),-0.67 % (-0.33 ps),-0.99 % (-0.52 ps),0.347
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",rise,-1.24 % (-1.67 ps),-1.58 % (-2.13 ps),-0.39 % (-0.67 ps),+0.49 % (+0.42 ps),0.351
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",fall,-0.72 % (-0.35 ps),-1.57 % (-1.43 ps),+1.10 % (+0.28 ps),+1.27 % (+0.32 ps),0.348
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",rise,-1.38 % (-2.47 ps),-1.72 % (-1.98 ps),-0.32 % (-0.52 ps),+0.38 % (+0.35 ps),0.383
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",fall,-0.74 % (-0.36 ps),-1.60 % (-1.45 ps),-0.66 % (-0.33 ps),-0.95 % (-0.50 ps),0.355
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",rise,+1.47 % (+0.70 ps),-1.71 % (-4.85 ps),-0.65 % (-1.48 ps),+0.68 % (+0.31 ps),0.379
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",fall,-0.77 % (-0.37 ps),-1.59 % (-1.42 ps),+0.52 % (+0.16 ps),-0.81 % (-0.53 ps),0.353
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",rise,-1.38 % (-2.47 ps),-1.72 % (-1.98 ps),-0.32 % (-0.52 ps),+0.38 % (+0.35 ps),0.383
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",fall,-0.74 % (-0.36 ps),-1.60 % (-1.45 ps),-0.66 % (-0.33 ps),-0.95 % (-0.50 ps),0.355
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",rise,+1.58 % (+0.83 ps),-1.75 % (-1.63 ps),-0.65 % (-0.39 ps),+0.61 % (+0.34 ps),0.389
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",fall,-0.76 % (-0.37 ps),-1.63 % (-1.46 ps),+0.56 % (+0.16 ps),-0.80 % (-0.53 ps),0.362
   buf_1,A>X,,rise,-1.54 % (-2.08 ps),-2.13 % (-2.88 ps),-0.37 % (-0.12 ps),+0.59 % (+0.33 ps),0.473
   buf_1,A>X,,fall,-2.09 % (-1.59 ps),-2.43 % (-3.46 ps),+0.36 % (+0.15 ps),+0.47 % (+0.20 ps),0.540
   buf_2,A>X,,rise,-1.76 % (-1.27 ps),-2.19 % (-3.28 ps),+0.88 % (+0.15 ps),+0.56 % (+0.31 ps),0.486
   buf_2,A>X,,fall,-2.27 % (-1.76 ps),-2.43 % (-2.15 ps),+0.76 % (+0.13 ps),+0.49 % (+0.15 ps),0.540
   buf_4,A>X,,rise,-1.99 % (-1.87 ps),-2.17 % (-2.04 ps),-0.45 % (-0.16 ps),-0.62 % (-0.20 ps),0.481
   buf_4,A>X,,fall,-1.82 % (-1.35 ps),-2.11 % (-3.30 ps),+0.51 % (+0.13 ps),+0.59 % (+0.15 ps),0.468
   buf_8,A>X,,rise,-1.76 % (-1.18 ps),-2.10 % (-3.19 ps),-0.50 % (-0.16 ps),-0.70 % (-0.20 ps),0.467
   buf_8,A>X,,fall,-1.99 % (-1.48 ps),-2.19 % (-3.44 ps),+0.51 % (+0.13 ps),+0.58 % (+0.15 ps),0.487
   buf_16,A>X,,rise,-1.75 % (-1.15 ps),-2.10 % (-3.13 ps),-0.53 % (-0.16 ps),-0.68 % (-0.19 ps),0.466
   buf_16,A>X,,fall,-1.96 % (-1.42 ps),-2.21 % (-3.42 ps),+0.54 % (+0.13 ps),+0.61 % (+0.15 ps),0.492
   inv_1,A>Y,,rise,-0.80 % (-0.54 ps),-1.70 % (-1.34 ps),+0.44 % (+0.16 ps),-1.16 % (-0.78 ps),0.377
   inv_1,A>Y,,fall,-0.99 % (-0.45 ps),-1.82 % (-1.46 ps),-0.52 % (-0.28 ps),-1.25 % (-0.75 ps),0.405
   inv_2,A>Y,,rise,-1.01 % (-0.61 ps),-1.84 % (-1.11 ps),+0.39 % (+0.17 ps),-1.18 % (-0.74 ps),0.408
   inv_2,A>Y,,fall,-1.19 % (-0.75 ps),-2.03 % (-1.49 ps),-0.46 % (-0.23 ps),-1.31 % (-0.74 ps),0.452
   inv_4,A>Y,,rise,-1.04 % (-1.13 ps),-1.85 % (-1.29 ps),+0.39 % (+0.16 ps),-1.20 % (-0.74 ps),0.412
   inv_4,A>Y,,fall,-1.25 % (-0.76 ps),-2.09 % (-1.49 ps),-0.41 % (-0.23 ps),-1.27 % (-0.70 ps),0.465
   inv_8,A>Y,,rise,-1.10 % (-0.63 ps),-1.91 % (-1.31 ps),-0.37 % (-0.20 ps),-1.22 % (-0.75 ps),0.424
   inv_8,A>Y,,fall,-1.28 % (-0.77 ps),-2.13 % (-1.49 ps),-0.43 % (-0.21 ps),-1.23 % (-0.67 ps),0.472
   inv_16,A>Y,,rise,+1.11 % (+0.50 ps),-1.87 % (-1.27 ps),-0.37 % (-0.20 ps),-1.22 % (-0.74 ps),0.417
   inv_16,A>Y,,fall,-1.30 % (-0.78 ps),-2.14 % (-1.49 ps),-0.40 % (-0.19 ps),-1.23 % (-0.67 ps),0.475
   mux2_1,A0>X,"A1=0, S=0",rise,-2.12 % (-2.44 ps),-2.23 % (-2.57 ps),-0.53 % (-0.20 ps),+0.55 % (+0.34 ps),0.495
   mux2_1,A0>X,"A1=0, S=0",fall,-4.33 % (-6.52 ps),-4.36 % (-6.56 ps),+1.43 % (+0.85 ps),-1.50 % (-0.54 ps),0.968
   mux2_1,A0>X,"A1=1, S=0",rise,-3.38 % (-3.80 ps),-3.50 % (-3.93 ps),-1.48 % (-0.44 ps),+1.01 % (+0.67 ps),0.778
   mux2_1,A0>X,"A1=1, S=0",fall,-2.78 % (-4.24 ps),-2.81 % (-4.28 ps),-0.53 % (-0.19 ps),+0.98 % (+0.22 ps),0.627
   mux2_1,A1>X,"A0=0, S=1",rise,-2.11 % (-2.43 ps),-2.22 % (-2.55 ps),-0.54 % (-0.20 ps),+0.55 % (+0.34 ps),0.494
   mux2_1,A1>X,"A0=0, S=1",fall,-4.34 % (-6.53 ps),-4.37 % (-6.57 ps),+1.45 % (+0.87 ps),-1.52 % (-0.55 ps),0.971
   mux2_1,A1>X,"A0=1, S=1",rise,-3.36 % (-3.78 ps),-3.48 % (-3.91 ps),-1.48 % (-0.44 ps),+1.01 % (+0.67 ps),0.773
   mux2_1,A1>X,"A0=1, S=1",fall,-2.77 % (-4.23 ps),-2.80 % (-4.27 ps),-0.52 % (-0.19 ps),+0.99 % (+0.22 ps),0.625
   mux2_1,S>X,"A0=1, A1=0",rise,-1.51 % (-2.21 ps),-1.58 % (-2.32 ps),+0.48 % (+0.33 ps),+0.49 % (+0.34 ps),0.352
   mux2_1,S>X,"A0=1, A1=0",fall,-2.43 % (-4.11 ps),-2.46 % (-4.70 ps),+0.57 % (+0.46 ps),-0.69 % (-0.24 ps),0.547
   mux2_1,S>X,"A0=0, A1=1",rise,-1.97 % (-2.02 ps),-2.16 % (-3.44 ps),-0.60 % (-0.21 ps),+0.53 % (+0.36 ps),0.479
   mux2_1,S>X,"A0=0, A1=1",fall,-2.94 % (-4.20 ps),-3.19 % (-7.18 ps),-0.68 % (-0.25 ps),-0.68 % (-0.24 ps),0.709
   mux2_2,A0>X,"A1=0, S=0",rise,-1.98 % (-2.35 ps),-2.13 % (-4.33 ps),+0.48 % (+0.19 ps),+0.55 % (+0.21 ps),0.473
   mux2_2,A0>X,"A1=0, S=0",fall,-3.00 % (-4.92 ps),-3.08 % (-5.07 ps),-1.16 % (-0.49 ps),-1.15 % (-0.45 ps),0.685
   mux2_2,A0>X,"A1=1, S=0",rise,-3.06 % (-3.50 ps),-3.14 % (-3.60 ps),+1.06 % (+0.45 ps),+0.99 % (+0.42 ps),0.699
   mux2_2,A0>X,"A1=1, S=0",fall,-2.16 % (-3.65 ps),-2.24 % (-3.80 ps),-0.70 % (-0.22 ps),+0.76 % (+0.20 ps),0.499
   mux2_2,A1>X,"A0=0, S=1",rise,-1.98 % (-2.35 ps),-2.12 % (-4.32 ps),+0.47 % (+0.18 ps),+0.54 % (+0.21 ps),0.472
   mux2_2,A1>X,"A0=0, S=1",fall,-3.00 % (-4.93 ps),-3.09 % (-5.07 ps),-1.18 % (-0.50 ps),-1.15 % (-0.46 ps),0.686
   mux2_2,A1>X,"A0=1, S=1",rise,-3.04 % (-3.48 ps),-3.13 % (-3.58 ps),+1.06 % (+0.45 ps),+0.99 % (+0.42 ps),0.695
   mux2_2,A1>X,"A0=1, S=1",fall,-2.14 % (-3.63 ps),-2.23 % (-3.78 ps),-0.65 % (-0.22 ps),+0.75 % (+0.19 ps),0.496
   mux2_2,S>X,"A0=1, A1=0",rise,-1.95 % (-3.04 ps),-2.03 % (-3.15 ps),+0.55 % (+0.31 ps),+0.55 % (+0.32 ps),0.450
   mux2_2,S>X,"A0=1, A1=0",fall,-2.30 % (-4.06 ps),-2.31 % (-4.09 ps),+0.49 % (+0.28 ps),-0.64 % (-0.21 ps),0.513
   mux2_2,S>X,"A0=0, A1=1",rise,-2.49 % (-2.77 ps),-2.62 % (-4.48 ps),+0.56 % (+0.32 ps),+0.62 % (+0.35 ps),0.582
   mux2_2,S>X,"A0=0, A1=1",fall,-2.73 % (-4.11 ps),-2.80 % (-5.79 ps),+0.64 % (+0.37 ps),-0.60 % (-0.21 ps),0.622
   nand2_1,A>Y,"B=1",rise,+0.73 % (+0.27 ps),-1.45 % (-1.23 ps),+0.54 % (+0.16 ps),-0.92 % (-0.66 ps),0.323
   nand2_1,A>Y,"B=1",fall,-0.82 % (-1.45 ps),-1.49 % (-3.21 ps),+0.59 % (+0.17 ps),-0.91 % (-0.68 ps),0.331
   nand2_1,B>Y,"A=1",rise,-0.63 % (-0.43 ps),-1.30 % (-0.89 ps),+0.62 % (+0.17 ps),-0.84 % (-0.63 ps),0.289
   nand2_1,B>Y,"A=1",fall,-0.71 % (-0.43 ps),-1.19 % (-1.49 ps),-0.43 % (-0.11 ps),+0.47 % (+0.19 ps),0.265
   nand2_2,A>Y,"B=1",rise,-0.85 % (-0.40 ps),-1.77 % (-1.33 ps),+0.38 % (+0.16 ps),-1.10 % (-0.73 ps),0.392
   nand2_2,A>Y,"B=1",fall,+1.21 % (+0.34 ps),-1.45 % (-2.95 ps),+0.67 % (+0.17 ps),-1.01 % (-0.70 ps),0.321
   nand2_2,B>Y,"A=1",rise,-0.69 % (-0.36 ps),-1.46 % (-1.31 ps),+0.39 % (+0.15 ps),-0.94 % (-0.66 ps),0.324
   nand2_2,B>Y,"A=1",fall,+0.64 % (+1.30 ps),-1.22 % (-1.40 ps),-0.32 % (-0.17 ps),-0.49 % (-0.29 ps),0.271
   nand3_1,A>Y,"B=1, C=1",rise,-0.59 % (-0.32 ps),-1.32 % (-1.20 ps),+0.51 % (+0.16 ps),-0.81 % (-0.40 ps),0.294
   nand3_1,A>Y,"B=1, C=1",fall,+1.36 % (+0.62 ps),-1.59 % (-4.09 ps),+0.68 % (+0.25 ps),+0.84 % (+0.30 ps),0.353
   nand3_1,B>Y,"A=1, C=1",rise,+0.85 % (+0.24 ps),-1.22 % (-0.90 ps),+0.77 % (+0.20 ps),-0.74 % (-0.59 ps),0.271
   nand3_1,B>Y,"A=1, C=1",fall,-0.46 % (-0.43 ps),-0.70 % (-0.83 ps),-0.41 % (-0.18 ps),+0.39 % (+0.49 ps),0.156
   nand3_1,C>Y,"A=1, B=1",rise,-0.89 % (-0.66 ps),-1.28 % (-0.95 ps),+0.90 % (+0.24 ps),-0.81 % (-0.66 ps),0.284
   nand3_1,C>Y,"A=1, B=1",fall,-0.89 % (-0.87 ps),-1.09 % (-1.67 ps),-0.28 % (-0.11 ps),+0.33 % (+0.64 ps),0.242
   nor2_1,A>Y,"B=0",rise,-1.03 % (-0.66 ps),-1.39 % (-1.87 ps),+0.55 % (+0.16 ps),+0.57 % (+0.20 ps),0.309
   nor2_1,A>Y,"B=0",fall,-0.82 % (-0.42 ps),-1.42 % (-0.97 ps),-0.45 % (-0.28 ps),-0.96 % (-0.64 ps),0.315
   nor2_1,B>Y,"A=0",rise,-1.17 % (-2.92 ps),-1.81 % (-4.52 ps),-0.90 % (-0.29 ps),+1.09 % (+0.32 ps),0.403
   nor2_1,B>Y,"A=0",fall,-0.91 % (-0.42 ps),-1.65 % (-1.39 ps),+0.53 % (+0.17 ps),-0.94 % (-0.59 ps),0.367
   nor2_2,A>Y,"B=0",rise,-1.24 % (-0.70 ps),-1.47 % (-1.55 ps),-0.56 % (-0.14 ps),+0.49 % (+0.18 ps),0.326
   nor2_2,A>Y,"B=0",fall,-0.95 % (-0.45 ps),-1.54 % (-1.42 ps),-0.45 % (-0.26 ps),-1.02 % (-0.64 ps),0.342
   nor2_2,B>Y,"A=0",rise,+1.51 % (+0.44 ps),-1.83 % (-4.24 ps),-0.76 % (-0.24 ps),-0.87 % (-0.71 ps),0.407
   nor2_2,B>Y,"A=0",fall,-1.09 % (-0.58 ps),-1.88 % (-1.43 ps),+0.46 % (+0.17 ps),-0.96 % (-0.56 ps),0.419
   xnor2_1,A>Y,"B=0",rise,-1.10 % (-1.08 ps),-1.51 % (-2.70 ps),-0.19 % (-0.09 ps),+0.37 % (+1.20 ps),0.335
   xnor2_1,A>Y,"B=0",fall,-1.05 % (-0.85 ps),-1.51 % (-2.49 ps),+0.24 % (+0.09 ps),+0.36 % (+0.80 ps),0.335
   xnor2_1,A>Y,"B=1",rise,-1.61 % (-1.53 ps),-2.00 % (-3.82 ps),-0.47 % (-0.14 ps),+0.40 % (+0.28 ps),0.445
   xnor2_1,A>Y,"B=1",fall,-1.18 % (-1.47 ps),-1.37 % (-2.60 ps),-0.18 % (-0.06 ps),+0.28 % (+0.26 ps),0.304
   xnor2_1,B>Y,"A=0",rise,-1.25 % (-2.18 ps),-1.66 % (-2.89 ps),+0.46 % (+0.22 ps),+0.61 % (+0.28 ps),0.370
   xnor2_1,B>Y,"A=0",fall,-1.35 % (-0.94 ps),-2.03 % (-2.97 ps),+0.41 % (+0.11 ps),+0.41 % (+0.78 ps),0.450
   xnor2_1,B>Y,"A=1",rise,-1.82 % (-1.94 ps),-1.96 % (-2.09 ps),-0.42 % (-0.16 ps),+0.48 % (+0.31 ps),0.435
   xnor2_1,B>Y,"A=1",fall,-0.74 % (-1.00 ps),-1.24 % (-2.18 ps),-0.21 % (-0.09 ps),+0.39 % (+0.33 ps),0.275

No error in the table passes 4.5 %. The largest is the written delay of mux2_1 A1>X (A0 = 0, S = 1,
output fall) at -4.37 %, 0.971 of the bound (section 4.3), and no slew error passes 1.52 % (the written
slew of the same arc edge). Of the eleven new cells, mux2_2 A0>X (A1 = 1, S = 0, output rise) has the
largest delay errors, -3.06 % for the model and -3.14 % for the table, and no slew error of theirs passes
1.31 % (the written slew of inv_2, output fall). Section 6.7 sets the same figures of the new cells at
ss and ff beside these. The largest share of the bound of each group of cells is given in the following
table.

.. list-table::
   :header-rows: 1

   * - Cells
     - Largest share of the bound
     - Arc edge
   * - inv_1 to inv_16
     - 0.475
     - inv_16 A>Y, output fall
   * - nand2_1, nand2_2, nor2_1, nor2_2
     - 0.419
     - nor2_2 B>Y (A = 0), output fall
   * - buf_1 to buf_16
     - 0.540
     - buf_1 and buf_2 A>X, output fall
   * - nand3_1
     - 0.353
     - A>Y (B = C = 1), output fall
   * - a221oi_1
     - 0.440
     - A2>Y (A1 = 1, B1 = 0, B2 = 1, C1 = 0), output fall
   * - xnor2_1
     - 0.450
     - B>Y (A = 0), output fall
   * - mux2_2
     - 0.699
     - A0>X (A1 = 1, S = 0), output rise
   * - mux2_1
     - 0.971
     - A1>X (A0 = 0, S = 1), output fall

Of the 80 rows of the eight cells of the run of commit 61dbc84, 38 differ from that run's in at least
one digit, by at most 0.007 in share of the bound, because the arc runs of this release stop earlier
(section 2.1).

5.2 Sign-off
------------

``signoff run signoff/walef.toml`` in the clean-clone CI run of commit 767d390 (pinned to 6 cores,
2026-12-21), on the tt library built there and the ss and ff libraries of ``make libraries`` at commit
f8a7cb3, ended with ``SIGNOFF PASS``: rebuilt 3 of 3, liberty 183 of 183, reference 3 of 3, logic 57
of 57, arcs 1494 of 1494 and faults 5 of 5 passed, and no ``walef:`` row stands on
``signoff/pending``. ``signoff`` drove every cell with the driver edge of ``[models] waveform`` (its
items say ``models.waveform``). Every timing group of the nineteen cells at tt was judged by each of
the three checks, as given in the following table from its ``report.json``. The rows of ss and ff are
in section 6.5.

The clean-clone CI runs of commits 488881a (8 cores) and 974dfe9 (2 cores) ran ``signoff`` on the
three whole libraries that ``make lib`` wrote from the committed model files of ``make libraries`` at
488881a, with the fresh sample in place of its entries (section 4.6), and each ended with ``SIGNOFF
PASS`` on the same counts of items, the same kit medians (3.79 %, 3.80 % and 3.98 % at tt, ss and ff)
and the same largest arcs items as the figures of this section and of section 6.5, since the tables
are those of commit f8a7cb3 to every printed digit (section 2.1).

.. list-table::
   :header-rows: 1

   * - Check
     - Items at tt
     - What was judged
   * - logic
     - 19 of 19 passed
     - every input vector of each cell against its ``function``
   * - liberty
     - 61 of 61 passed
     - OpenSTA and Yosys read the library with its ``normalized_driver_waveform``; per cell, its
       presence, its pins, its tables and the sense of every group against the function (``senses``:
       0 arcs against the function on all nineteen cells)
   * - arcs
     - 498 of 498 passed
     - a delay and a slew of each table at one grid point and one point between grid points, each
       group simulated from the state that its ``when`` names (items such as
       ``sg13g2_xnor2_1/tt/delay/A-Y@B/rise``), and the capacitance of every input pin

The largest differences at tt, four of them on mux2_1 and one on mux2_2, are given in the following
table, with the difference worked from the values that each item prints. The median error against
the kit's own tables was 3.79 % over the 12,268 entries of the nineteen cells
(``kit_median_error_tt_plain_pct``), against a bound of 25 % for plain netlists. Over the 8,404
entries of the eight cells of the release before it is 2.86 %, as it was then, and 3.64 % with the
straight ramp (section 2.3). The median rose because the buffers lie furthest from the kit: buf_16 by
16.1 % (signoff's item names it), and buf_8, buf_4 and buf_2 by 14.3 %, 13.1 % and 9.4 % (medians of
each cell's entries in ``models/reference.tt.csv``), while ``signoff``'s own simulation of the same
buffers' tables passed (the largest arcs difference of a buffer at tt is 2.00 %, buf_2 delay fall).

.. list-table::
   :header-rows: 1

   * - Item
     - Table
     - ngspice
     - Difference
   * - mux2_1 A1-X (A0&S) delay rise, between grid points
     - 88.61 ps
     - 91.55 ps
     - -3.21 %
   * - mux2_1 A1-X (A0&S) delay rise, grid point
     - 123.2 ps
     - 127.0 ps
     - -2.99 %
   * - mux2_2 A1-X (A0&S) delay rise, between grid points
     - 100.5 ps
     - 103.4 ps
     - -2.80 %
   * - mux2_1 A1-X (A0&S) delay fall, between grid points
     - 157.3 ps
     - 161.8 ps
     - -2.78 %
   * - mux2_1 S-X (!A0&A1) delay fall, between grid points
     - 199.9 ps
     - 205.6 ps
     - -2.77 %

The five fault patches of ``tests/faults/`` were each caught on the value that they move, as given in
the following table. The sense flip on xnor2_1 was caught by the liberty check, on its item
``sg13g2_xnor2_1/tt/senses``, which found the group ``A-Y@B`` written negative_unate where by the
function Y rises as A rises. The three faults in the writer's tables and the netlist reader were caught
by the arcs check. The K-formula fault was caught by the unit test ``worked_pmos_case``, which its
``[[fault]]`` entry runs and whose Vth assertion it must print.

.. list-table::
   :header-rows: 1

   * - Fault
     - Failing item
     - Measured
   * - xnor2_1 A with ``when`` "B" written negative_unate
     - liberty, ``sg13g2_xnor2_1/tt/senses``
     - 2 arcs go against the function (A-Y@B negative_unate on both edges)
   * - nand3_1 rise and fall swapped in the writer
     - nand3_1 delay A-Y fall
     - table 94.02 ps against 149.7 ps in ngspice (-37.2 %)
   * - pin capacitance in pF written as fF
     - inv_1 capacitance A
     - 3222 fF against 3.744 fF
   * - inv_1 nMOS length doubled in the netlist reader
     - inv_1 slew A-Y fall
     - table 149 ps against 131.9 ps (+13.0 %)
   * - square roots swapped in the K formula
     - unit test ``worked_pmos_case``, on Vth
     - Vth 0.9466 V against 0.2011 V, K unchanged

The arcs check measures pin charge over a longer window than walef, so its figure for inv_1 A
includes Miller charge drawn after the input edge has ended. With the straight ramp walef's 2.894 fF
lay within 1 % of the kit's own 2.867 fF and ``signoff`` gave 3.748 fF. With the driver edge walef's
3.222 fF lies 12 % above the kit's and 14 % below ``signoff``'s 3.744 fF, within the check's factor of
1.35. The capacitance is proved tighter by the crosscheck of section 5.4.

5.3 Logical effort
------------------

tau is the slope per unit h of inv_1's delay at s_ref over h = 1 to 8, mean of rise and fall. g and p
come from the straight line through d(h, s_ref) over h = 1 to 8. The slew term is ∂d/∂s at h = 4, and
the output slew is o(4, s_ref) with its slope per unit h. ``build/tt/effort.md`` holds one row per
side state and output edge (rise, fall and their mean) with every figure and the hand estimates of
section 4.5, and marks the slowest state of each pin on each edge by d(4, s_ref). Where states tie,
each of them is marked. The figures of tau from ``make libraries`` at commit f8a7cb3
(``build/libraries/tt/effort.md``, committed as ``lib/effort/tt.md``) are given in the following table.
They are those of the run of commit 61dbc84 to the digits given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - tau, fitted
     - 8.602 ps
   * - K_n and Vth_n of inv_1's nMOS (0.74 µm / 0.13 µm) at mos_tt, 25 °C
     - 5.0419e-4 A/V^2 and 0.4359 V
   * - C_inv, VDD
     - 3.222 fF, 1.2 V
   * - tau, hand estimate
     - 13.136 ps
   * - fitted over hand tau
     - 0.655

A separate run of ``walef devices --corner mos_tt --temp 25`` on 2026-12-20 gave the same K_n and Vth_n
as the fit file of inv_1 to the tenth digit (5.041906022e-4 A/V^2 and 0.435896253 V at Vgs 0.8812 V and
1.1401 V).

The following table gives, for every side state of the nineteen cells, the fitted g against the hand g
on each edge, the mean p, the rule of the hand g, and the edges on which the state is the slowest of
its pin, from the same run (``build/libraries/tt/effort.csv``, three digits as in ``effort.md``).

.. csv-table::
   :header: "Cell", "Pin", "State", "Sense", "Rise g / hand", "Fall g / hand", "Mean g / hand", "Mean p", "Hand rule", "Slowest on"
   :widths: 7, 5, 13, 6, 9, 9, 9, 6, 8, 7

   a221oi_1,A1>Y,A2&!B1&!B2&!C1,negative,"2.510 / 2.500","1.573 / 2.000","2.041 / 2.250",8.354,own path,"fall"
   a221oi_1,A1>Y,A2&B1&!B2&!C1,negative,"3.024 / 3.000","1.566 / 2.000","2.295 / 2.500",9.660,own path,"rise, mean"
   a221oi_1,A1>Y,A2&!B1&B2&!C1,negative,"3.016 / 3.000","1.564 / 2.000","2.290 / 2.500",8.666,own path,""
   a221oi_1,A2>Y,A1&!B1&!B2&!C1,negative,"2.647 / 2.500","1.668 / 2.000","2.158 / 2.250",9.312,own path,"fall"
   a221oi_1,A2>Y,A1&B1&!B2&!C1,negative,"3.217 / 3.000","1.661 / 2.000","2.439 / 2.500",10.744,own path,"rise, mean"
   a221oi_1,A2>Y,A1&!B1&B2&!C1,negative,"3.186 / 3.000","1.659 / 2.000","2.423 / 2.500",9.800,own path,""
   a221oi_1,B1>Y,!A1&!A2&B2&!C1,negative,"2.499 / 2.500","1.461 / 2.000","1.980 / 2.250",6.859,own path,""
   a221oi_1,B1>Y,A1&!A2&B2&!C1,negative,"3.051 / 3.000","1.463 / 2.000","2.257 / 2.500",8.470,own path,"rise, fall, mean"
   a221oi_1,B1>Y,!A1&A2&B2&!C1,negative,"3.044 / 3.000","1.461 / 2.000","2.252 / 2.500",7.501,own path,""
   a221oi_1,B2>Y,!A1&!A2&B1&!C1,negative,"2.632 / 2.500","1.537 / 2.000","2.085 / 2.250",7.834,own path,""
   a221oi_1,B2>Y,A1&!A2&B1&!C1,negative,"3.204 / 3.000","1.540 / 2.000","2.372 / 2.500",9.606,own path,"rise, fall, mean"
   a221oi_1,B2>Y,!A1&A2&B1&!C1,negative,"3.192 / 3.000","1.537 / 2.000","2.364 / 2.500",8.649,own path,""
   a221oi_1,C1>Y,!A1&!A2&!B1&!B2,negative,"2.049 / 2.000","0.828 / 1.000","1.438 / 1.500",4.318,own path,""
   a221oi_1,C1>Y,A1&!A2&!B1&!B2,negative,"2.610 / 2.500","0.828 / 1.000","1.719 / 1.750",5.217,own path,""
   a221oi_1,C1>Y,!A1&A2&!B1&!B2,negative,"2.588 / 2.500","0.827 / 1.000","1.707 / 1.750",4.467,own path,""
   a221oi_1,C1>Y,!A1&!A2&B1&!B2,negative,"2.616 / 2.500","0.828 / 1.000","1.722 / 1.750",5.404,own path,""
   a221oi_1,C1>Y,A1&!A2&B1&!B2,negative,"3.161 / 3.000","0.828 / 1.000","1.994 / 2.000",6.730,own path,"rise, fall, mean"
   a221oi_1,C1>Y,!A1&A2&B1&!B2,negative,"3.161 / 3.000","0.827 / 1.000","1.994 / 2.000",5.751,own path,""
   a221oi_1,C1>Y,!A1&!A2&!B1&B2,negative,"2.599 / 2.500","0.827 / 1.000","1.713 / 1.750",4.646,own path,""
   a221oi_1,C1>Y,A1&!A2&!B1&B2,negative,"3.161 / 3.000","0.827 / 1.000","1.994 / 2.000",5.751,own path,""
   a221oi_1,C1>Y,!A1&A2&!B1&B2,negative,"3.145 / 3.000","0.827 / 1.000","1.986 / 2.000",4.816,own path,""
   buf_1,A>X,any,positive,"0.944 / 0.747","0.808 / 0.747","0.876 / 0.747",6.647,earlier stage,"rise, fall, mean"
   buf_2,A>X,any,positive,"0.597 / 0.441","0.547 / 0.441","0.572 / 0.441",7.340,earlier stage,"rise, fall, mean"
   buf_4,A>X,any,positive,"0.464 / 0.325","0.403 / 0.325","0.433 / 0.325",8.031,earlier stage,"rise, fall, mean"
   buf_8,A>X,any,positive,"0.456 / 0.375","0.434 / 0.375","0.445 / 0.375",7.174,earlier stage,"rise, fall, mean"
   buf_16,A>X,any,positive,"0.439 / 0.375","0.418 / 0.375","0.429 / 0.375",7.034,earlier stage,"rise, fall, mean"
   inv_1,A>Y,any,negative,"1.103 / 1.000","0.897 / 1.000","1.000 / 1.000",3.241,own path,"rise, fall, mean"
   inv_2,A>Y,any,negative,"1.012 / 1.000","0.823 / 1.000","0.918 / 1.000",2.995,own path,"rise, fall, mean"
   inv_4,A>Y,any,negative,"0.966 / 1.000","0.787 / 1.000","0.876 / 1.000",2.921,own path,"rise, fall, mean"
   inv_8,A>Y,any,negative,"0.943 / 1.000","0.770 / 1.000","0.856 / 1.000",2.889,own path,"rise, fall, mean"
   inv_16,A>Y,any,negative,"0.933 / 1.000","0.761 / 1.000","0.847 / 1.000",2.867,own path,"rise, fall, mean"
   mux2_1,A0>X,!A1&!S,positive,"1.092 / 0.935","1.234 / 0.935","1.163 / 0.935",10.905,earlier stage,"rise, mean"
   mux2_1,A0>X,A1&!S,positive,"1.170 / 0.935","1.054 / 0.935","1.112 / 0.935",11.000,earlier stage,"fall"
   mux2_1,A1>X,!A0&S,positive,"1.091 / 0.935","1.236 / 0.935","1.163 / 0.935",10.891,earlier stage,"rise, mean"
   mux2_1,A1>X,A0&S,positive,"1.170 / 0.935","1.055 / 0.935","1.113 / 0.935",11.013,earlier stage,"fall"
   mux2_1,S>X,A0&!A1,negative,"1.862 / 1.683","1.683 / 1.683","1.773 / 1.683",15.689,earlier stage,"rise, fall, mean"
   mux2_1,S>X,!A0&A1,positive,"1.871 / 1.683","1.696 / 1.683","1.784 / 1.683",12.109,earlier stage,""
   mux2_2,A0>X,!A1&!S,positive,"0.649 / 0.468","0.845 / 0.468","0.747 / 0.468",12.310,earlier stage,"rise, mean"
   mux2_2,A0>X,A1&!S,positive,"0.734 / 0.468","0.703 / 0.468","0.719 / 0.468",12.413,earlier stage,"fall"
   mux2_2,A1>X,!A0&S,positive,"0.648 / 0.468","0.846 / 0.468","0.747 / 0.468",12.294,earlier stage,"rise"
   mux2_2,A1>X,A0&S,positive,"0.734 / 0.468","0.704 / 0.468","0.719 / 0.468",12.427,earlier stage,"fall, mean"
   mux2_2,S>X,A0&!A1,negative,"1.076 / 0.841","1.098 / 0.841","1.087 / 0.841",17.173,earlier stage,"rise, fall, mean"
   mux2_2,S>X,!A0&A1,positive,"1.082 / 0.841","1.102 / 0.841","1.092 / 0.841",13.621,earlier stage,""
   nand2_1,A>Y,any,negative,"1.037 / 1.000","1.488 / 2.000","1.263 / 1.500",3.937,own path,"rise, fall, mean"
   nand2_1,B>Y,any,negative,"1.067 / 1.000","1.531 / 2.000","1.299 / 1.500",4.512,own path,"rise, fall, mean"
   nand2_2,A>Y,any,negative,"0.945 / 0.989","1.385 / 2.033","1.165 / 1.511",3.546,own path,"rise, fall, mean"
   nand2_2,B>Y,any,negative,"0.970 / 0.989","1.426 / 2.033","1.198 / 1.511",4.047,own path,"rise, fall, mean"
   nand3_1,A>Y,any,negative,"0.999 / 1.000","2.095 / 3.000","1.547 / 2.000",4.748,own path,"rise, fall, mean"
   nand3_1,B>Y,any,negative,"1.030 / 1.000","2.152 / 3.000","1.591 / 2.000",5.643,own path,"rise, fall, mean"
   nand3_1,C>Y,any,negative,"1.063 / 1.000","2.178 / 3.000","1.620 / 2.000",6.042,own path,"rise, fall, mean"
   nor2_1,A>Y,any,negative,"2.130 / 2.000","0.875 / 1.000","1.502 / 1.500",4.803,own path,"rise, fall, mean"
   nor2_1,B>Y,any,negative,"2.077 / 2.000","0.837 / 1.000","1.457 / 1.500",4.066,own path,"rise, fall, mean"
   nor2_2,A>Y,any,negative,"1.948 / 2.000","0.806 / 1.000","1.377 / 1.500",4.289,own path,"rise, fall, mean"
   nor2_2,B>Y,any,negative,"1.886 / 2.000","0.771 / 1.000","1.328 / 1.500",3.644,own path,"rise, fall, mean"
   xnor2_1,A>Y,!B,negative,"3.651 / 3.591","2.624 / 3.591","3.137 / 3.591",6.762,own path,"rise, mean"
   xnor2_1,A>Y,B,positive,"1.836 / 1.796","2.657 / 3.591","2.246 / 2.694",9.472,earlier stage,"fall"
   xnor2_1,B>Y,!A,negative,"3.273 / 3.591","2.335 / 3.591","2.804 / 3.591",5.849,own path,"rise, mean"
   xnor2_1,B>Y,A,positive,"1.608 / 1.796","2.206 / 3.591","1.907 / 2.694",9.084,earlier stage,"fall"

On the rise the fitted g lies from 6.7 % below to 10.3 % above the hand g where the pin's own pMOS move
the output: the inverters 1.10 (inv_1) falling to 0.93 (inv_16) against 1.0, nand2_1 1.04 and 1.07
against 1.0, nand2_2 0.945 and 0.970 against 0.989, nand3_1 1.00 to 1.06 against 1.0, nor2_1 2.08 and
2.13 and nor2_2 1.89 and 1.95 against 2.0, and a221oi_1 2.05 to 3.22 against 2.0 to 3.0. The a221oi_1
states part as the netlist predicts, 2.0 where every other pMOS conducts, 2.5 where one pair conducts
through one device and 3.0 where both do. xnor2_1 with the other input low rises through its own path at
3.65 (A) and 3.27 (B) against 3.59. On the fall the series nMOS conduct better than their hand sum of
1/W: nand2_1 falls at 1.49 and 1.53 against 2.0, nand2_2 at 1.38 and 1.43 against 2.03, nand3_1 at 2.10
to 2.18 against 3.0, the a221oi_1 pairs at 1.46 to 1.67 against 2.0, and xnor2_1 at 2.21 to 2.66 against
3.59, on both rules. A single nMOS falls below the hand g as well, the inverters at 0.90 (inv_1) to 0.76
(inv_16), nor2_1 at 0.84 and 0.88 and nor2_2 at 0.77 and 0.81, all against 1.0. Where the output moves
through an output inverter driven by an earlier stage, the fitted g stands above the hand g by 0.0 % to
81 %: buf_1 to buf_16 by 8 % to 43 % (buf_8 0.43 and 0.46 against 0.375), mux2_1 A0 and A1 1.05 to 1.24
against 0.935, mux2_2 A0 and A1 0.65 to 0.85 against 0.468, mux2_1 S 1.68 to 1.87 against 1.68 and
mux2_2 S 1.08 to 1.10 against 0.841. xnor2_1 rises through P4 at 1.84 (A) and 1.61 (B) against the hand
1.80 of review case 3.4. The rule takes the earlier stage's delay as constant with the load, and this
release does not measure how far it is not. The hand tau takes the whole swing at the square-law current
at VDD, and the fitted tau, taken at the 50 % point, is 0.655 of it. Neither estimate is gated.

Where the cell list holds two or more drive strengths of one family, ``effort.md`` ends with a
table for each family that sets its sizes side by side, and ``families.csv`` holds the same rows. A
family is the cell name without its final drive number (``_N``), and a cell whose name does not end
in one belongs to no family. Each row gives, for one size and pin in the pin's slowest state by the
mean d(4, s_ref), the fitted g and p on each edge, the mean hand g, C_in and the drawn gate width on
the pin (every nMOS and pMOS gate it drives, kept in the fit file from the kit netlist), the last
two also as ratios to the smallest size's. Under each table the spread of the mean g and p across
sizes is given as a percentage of the smallest size's value. A pin that the library holds in some
sizes only is left out of its family's table and named, and a fit file without C_in or gate width
for a tabled pin, or two fit files of one size, stop the report.

The family tables at tt of ``make libraries`` at commit f8a7cb3 (``lib/effort/tt.md``) are summed up in
the following table, with the mean g and p, the mean hand g, C_in and both ratios to the smallest size
of the family. Every pin of the five families stands in every size, so no pin is left out.

.. csv-table::
   :header: "Cell", "Pin", "State", "g, mean", "p, mean", "Hand g", "C_in", "C_in ratio", "Gate width ratio"
   :widths: 8, 5, 8, 6, 6, 6, 7, 6, 6

   buf_1,A>X,any,0.876,6.647,0.747,2.748 fF,1.000,1.000
   buf_2,A>X,any,0.572,7.340,0.441,3.153 fF,1.147,1.180
   buf_4,A>X,any,0.433,8.031,0.325,4.192 fF,1.525,1.741
   buf_8,A>X,any,0.445,7.174,0.375,9.229 fF,3.358,4.014
   buf_16,A>X,any,0.429,7.034,0.375,17.760 fF,6.463,8.029
   inv_1,A>Y,any,1.000,3.241,1.000,3.222 fF,1.000,1.000
   inv_2,A>Y,any,0.918,2.995,1.000,5.830 fF,1.809,2.000
   inv_4,A>Y,any,0.876,2.921,1.000,11.066 fF,3.434,4.000
   inv_8,A>Y,any,0.856,2.889,1.000,21.572 fF,6.694,8.000
   inv_16,A>Y,any,0.847,2.867,1.000,42.586 fF,13.216,16.000
   mux2_1,A0>X,!A1&!S,1.163,10.905,0.935,2.925 fF,1.000,1.000
   mux2_2,A0>X,!A1&!S,0.747,12.310,0.468,2.783 fF,0.952,1.000
   mux2_1,A1>X,!A0&S,1.163,10.891,0.935,2.927 fF,1.000,1.000
   mux2_2,A1>X,A0&S,0.719,12.427,0.468,2.785 fF,0.951,1.000
   mux2_1,S>X,A0&!A1,1.773,15.689,1.683,5.341 fF,1.000,1.000
   mux2_2,S>X,A0&!A1,1.087,17.173,0.841,5.342 fF,1.000,1.000
   nand2_1,A>Y,any,1.263,3.937,1.500,3.027 fF,1.000,1.000
   nand2_2,A>Y,any,1.165,3.546,1.511,5.429 fF,1.793,1.978
   nand2_1,B>Y,any,1.299,4.512,1.500,3.155 fF,1.000,1.000
   nand2_2,B>Y,any,1.198,4.047,1.511,5.661 fF,1.794,1.978
   nor2_1,A>Y,any,1.502,4.803,1.500,3.170 fF,1.000,1.000
   nor2_2,A>Y,any,1.377,4.289,1.500,5.763 fF,1.818,2.000
   nor2_1,B>Y,any,1.457,4.066,1.500,3.002 fF,1.000,1.000
   nor2_2,B>Y,any,1.328,3.644,1.500,5.442 fF,1.813,2.000

Logical effort takes g and p to be the same at every size of a family. The spread of the mean g and p
across sizes, in percent of the smallest size's value, is given under each family table of
``effort.md``, and the families depart from a size-independent g and p as follows:

- the inverters lose 15.3 % of g from inv_1 to inv_16 (1.000 to 0.847) and 11.5 % of p (3.241 to
  2.867). C_in grows slower than the gate width, to 13.216 times inv_1's against 16 times at inv_16,
  and g follows C_in over gate width (0.826 at inv_16) within 2.5 % at every size,
- nand2_2 has 1.79 times the C_in of nand2_1 on both pins against 1.98 times the gate width, and a g
  7.8 % lower on both pins (1.165 against 1.263 on A, 1.198 against 1.299 on B), with p 9.9 % and
  10.3 % lower,
- nor2_2 has 1.82 and 1.81 times the C_in of nor2_1 against twice the gate width, and a g 8.3 % and
  8.8 % lower (1.377 against 1.502 on A, 1.328 against 1.457 on B), with p 10.7 % and 10.4 % lower,
- the buffers spread the most of the library, 51.1 % in g and 20.8 % in p. C_in of buf_2 and buf_4 is
  1.15 and 1.53 times buf_1's, while their output inverters are 2 and 4 times as wide, so g falls from
  0.876 to 0.572 and 0.433. From buf_4 to buf_16 both stages grow together and g stays from 0.429 to
  0.445, with buf_4 below buf_8. The fitted g follows the hand g (the first stage's gate width over the
  output inverter's, 0.747, 0.441, 0.325, 0.375 and 0.375) and lies 14 % to 33 % above it on the mean
  edge,
- mux2_2 has the input stage of mux2_1 and an output inverter twice as wide, so each pin drives the same
  gate width, and its C_in is 0.95 times mux2_1's on A0 and A1 and equal on S. g falls by 35.7 % (A0),
  38.2 % (A1) and 38.7 % (S), where the hand g halves, and p rises by 12.9 %, 14.1 % and 9.5 %. The two
  states of mux2_2 A1 lie 0.17 ps apart at d(4, s_ref), so its row is the state A0 = 1, while those of
  mux2_1 A1 and of both A0 pins have the other data input low.

The single-stage families therefore lose 7.8 % to 15.3 % of their g from the unit size because C_in
grows slower than the gate width, and a size-independent g holds within that. The two-stage families do
not follow their input capacitance at all. The C_in of buf_2, buf_4 and mux2_2 is 1.15, 1.53 and 0.95
times that of the unit size while the drive doubles or quadruples, and g falls by a third to a half, so
a two-stage family cannot be sized by input capacitance, and its g must be taken per size from the fit.

5.4 Crosscheck
--------------

``walef crosscheck`` compares each figure that ``signoff`` does not simulate again with separate
``ngspice -b`` runs of the kit's netlist, measured by ngspice's own ``.meas``. It also runs the
example path of section 5.5 whole. The following table gives its result for the cell figures on the
tt fit of the clean-clone CI run of commit 767d390 (``make crosscheck``, 2026-12-21,
``build/tt/crosscheck.md``), which equals that of ``make libraries`` at commit f8a7cb3 (signoff's
``rebuilt`` item). The direct tau, g and p come from lines through direct delays at h = 1 to 8. Every
figure equals that of the eight-cell run of commit 5d62371 to the digits given except the rise p of
nand3_1 B>Y, 4.5357 against 4.535.

.. list-table::
   :header-rows: 1

   * - Figure
     - walef
     - Direct
     - Difference
     - Bound
   * - tau, inv_1
     - 8.602 ps
     - 8.484 ps
     - +1.40 %
     - 3 %
   * - g / p, nand3_1 B>Y output fall
     - 2.152 / 6.751
     - 2.167 / 6.901
     - -0.71 % / -2.17 %
     - 5 % / 10 %
   * - g / p, nand3_1 B>Y output rise
     - 1.030 / 4.536
     - 1.028 / 4.659
     - +0.18 % / -2.64 %
     - 5 % / 10 %
   * - slew term, inv_1 output fall
     - 0.4414
     - 0.4588
     - -3.80 %
     - 10 %
   * - output slew, inv_1 rise / fall
     - 60.65 / 46.11 ps
     - 60.48 / 45.99 ps
     - +0.29 % / +0.26 %
     - 3 %
   * - pin capacitance, inv_1 A rise / fall
     - 3.2966 / 3.1481 fF
     - 3.3061 / 3.1563 fF
     - -0.29 % / -0.26 %
     - 2 %

The direct runs follow the fit's bench, one input edge a deck from its DC state and driven by the
driver edge, but run to the full settle time without the early stop.

5.5 Path delay
--------------

``walef delay`` times a path of fitted cells from the corner's model file (section 4.6), once for a
rising and once for a falling input. Each stage drives the next stage's pin capacitance for the edge
that reaches it (``rise_capacitance`` when the stage output rises, ``fall_capacitance`` when it falls),
and the last stage drives ``--load``. A stage's h is its load over C_in of its own pin, and its input
slew is the output slew of the stage before. Delay and output slew come from the fitted models, not from
the written tables. Every side state of a stage is tried, and a pin with both senses hands on both
output edges. After each stage a candidate whose arrival and slew are both no larger than another's on
the same edge is dropped, and the slowest whole path is printed with the state of every stage. g and p
of a stage are those of the model file, read from the delay model of its state and output edge at s_ref
over h = 1 to 8, as in the effort table, and f = g·h. The path effort F is the product of the stage
efforts and P the sum of p.

The command stops where a stage's pin has a state that missed its bound in the fit, naming each missed
arc edge with its measured error, because the library leaves that pin out. It also stops where a
candidate's h or input slew lies outside the fitted domain (h 0.25 to 8, slew 11.42 ps to 400.21 ps at
tt), naming the stage, its state and the figure. Nothing is extrapolated.

The lower limit of h matters most between drive strengths. A large cell cannot drive a unit one
inside the domain: inv_8 into inv_1 is h = 3.222 / 21.572 = 0.149 and buf_16 into inv_1 is 3.222 /
17.76 = 0.181 at tt (pin capacitances of section 5.3), so ``walef delay`` refuses such a stage by
name and h. A cell whose C_in is at most four times that of the pin that it drives stays inside. The
fit's tables do not reach below h = 0.25, and tables down to the kit's smallest loads are a later
release.

The following table gives the specification's example path on the fit of section 5.1, from ``walef
delay --corner tt --path 'inv_1:A>Y nand3_1:B>Y mux2_1:A1>X' --slew 40ps --load 8fF`` with the release
binary of ``make libraries`` at commit f8a7cb3, run on a copy of that run's fit files (tau 8.602 ps,
2026-12-21), before the calculator read model files. A model file gives the figures of the fit files
that it was written from (section 4.6). Times are in ps and loads in fF.

.. list-table::
   :header-rows: 1

   * - Input
     - Stage
     - Edges
     - Side state
     - Load
     - h
     - Slew in
     - Delay
     - Slew out
     - g
     - p
     - f
   * - rise
     - inv_1 A>Y
     - rise>fall
     - none
     - 3.051
     - 0.947
     - 40.00
     - 31.78
     - 18.81
     - 0.897
     - 3.195
     - 0.849
   * - rise
     - nand3_1 B>Y
     - fall>rise
     - A=1 C=1
     - 3.025
     - 0.990
     - 18.81
     - 36.03
     - 30.16
     - 1.030
     - 4.536
     - 1.020
   * - rise
     - mux2_1 A1>X
     - rise>rise
     - A0=0 S=1
     - 8.000
     - 2.733
     - 30.16
     - 103.42
     - 45.14
     - 1.091
     - 9.743
     - 2.982
   * - fall
     - inv_1 A>Y
     - fall>rise
     - none
     - 3.057
     - 0.949
     - 40.00
     - 34.31
     - 23.82
     - 1.103
     - 3.286
     - 1.046
   * - fall
     - nand3_1 B>Y
     - rise>fall
     - A=1 C=1
     - 2.830
     - 0.927
     - 23.82
     - 67.65
     - 50.49
     - 2.152
     - 6.751
     - 1.994
   * - fall
     - mux2_1 A1>X
     - fall>fall
     - A0=1 S=1
     - 8.000
     - 2.733
     - 50.49
     - 136.97
     - 43.68
     - 1.055
     - 12.846
     - 2.884

The rising input gives 171.23 ps to a rising X with a 45.14 ps slew (F 2.582, P 17.474), and the falling
input 238.93 ps to a falling X with a 43.68 ps slew (F 6.016, P 22.883). Both mux2_1 states were carried
to the end on each edge, because neither was slower and of larger slew at once. On the falling input
A0 = 0 gives 134.22 ps with a 50.89 ps slew (``--state 3:A0=0,S=1``), where A0 = 1 gives 136.97 ps with
43.68 ps. The path totals, the falling input's stages and the slews out of nand3_1 and mux2_1 equal
those of the fit of commit 61dbc84 to the digits given. inv_1's output slew on the rising input is
18.81 ps against 18.80 ps, nand3_1's rise p 4.536 against 4.535, and the rising input's F and P moved in
the last digit.

``walef crosscheck`` (the run of section 5.4) runs the same path whole as one ``ngspice -b`` deck of the
chained kit netlists for each input edge, with each side input tied to a rail at the state that
``walef delay`` chose, the driver edge at the same 40 ps slew on the input and the same ideal load.
Stage delays and slews are measured at the Liberty thresholds on the chained nets. The whole path is
gated at the specification's 10 %, and the stage figures are reported only. The method text of
``crosscheck.md`` still names a straight input ramp, but the two decks in
``build/libraries/tt/crosscheck`` hold the driver edge. The following table gives the result, with
``walef delay`` from the run above on the fit of commit f8a7cb3 and ngspice from the crosscheck run of
section 5.4. The chained decks do not depend on the fit, and the check of section 5.6 gives the same
ngspice figures to two decimals.

.. list-table::
   :header-rows: 1

   * - Input
     - Figure
     - walef delay
     - ngspice
     - Difference
   * - rise
     - inv_1 A>Y delay / slew
     - 31.775 / 18.805 ps
     - 29.988 / 18.305 ps
     - +5.96 % / +2.73 %
   * - rise
     - nand3_1 B>Y delay / slew
     - 36.034 / 30.161 ps
     - 35.030 / 29.575 ps
     - +2.87 % / +1.98 %
   * - rise
     - mux2_1 A1>X delay / slew
     - 103.423 / 45.144 ps
     - 109.755 / 45.404 ps
     - -5.77 % / -0.57 %
   * - rise
     - whole path
     - 171.233 ps
     - 174.773 ps
     - -2.03 %
   * - fall
     - inv_1 A>Y delay / slew
     - 34.308 / 23.821 ps
     - 32.536 / 23.134 ps
     - +5.45 % / +2.97 %
   * - fall
     - nand3_1 B>Y delay / slew
     - 67.652 / 50.492 ps
     - 67.131 / 48.908 ps
     - +0.78 % / +3.24 %
   * - fall
     - mux2_1 A1>X delay / slew
     - 136.972 / 43.676 ps
     - 146.430 / 44.341 ps
     - -6.46 % / -1.50 %
   * - fall
     - whole path
     - 238.932 ps
     - 246.096 ps
     - -2.91 %

Both whole paths are within the 10 % bound, 2.03 % and 2.91 % fast. The stages differ more than the
paths. inv_1 is 5.96 % and 5.45 % slow and nand3_1 0.78 % and 2.87 % slow against the chain, while
mux2_1, which the chain drives with the real output of nand3_1, is 5.77 % and 6.46 % fast. Section 5.6
sets the same stages against the written table at the input slew that ngspice gave them.

The choice of state moves the path as review case 3.3 found. On ``a221oi_1:A1>Y inv_1:A>Y`` (40 ps, 8 fF,
rising input) the state A2=1 B1=0 B2=0 C1=0 is locally the slowest, 68.52 ps with a 58.16 ps slew,
while A2=1 B1=1 B2=0 C1=0 takes 66.88 ps and hands on 68.73 ps. ``walef delay`` prints the second, a
127.82 ps path, against 125.58 ps through the first (``--state 1:A2=1,B1=0,B2=0,C1=0``), both from the
binary of commit f8a7cb3 on the fit of section 5.1, as with the binary of commit 5d62371 on the fit of
commit 61dbc84.

5.6 Check
---------

``walef check`` times every path of ``tests/cases/paths.txt`` for a rising and a falling input three
ways. The calculator gives the slowest whole path and the state of every stage, as ``walef delay`` does.
ngspice runs the kit netlists chained in one deck a path, through walef's own workers, with the side
inputs tied to the rails, the driver edge at the path's input slew and the same ideal load, and measures
each stage's 50 % crossing and 20 % to 80 % slew. A chained run stops once every stage output lies
within 2 % of its rail, and one that reaches its end without stopping fails as unsettled (section 2.1;
the run of this section stopped at 1 %). Every combination of side states is run, which gives the
simulator's own slowest path. sta 3.1.0 reads the merged library and a Verilog netlist of the path
(instances ``stage1`` to ``stageN``), sets the input transition, the load, ``set_case_analysis`` on the
side inputs at the calculator's states and ``set_disable_timing`` on every arc from a side input, and
prints the arrival and slew at each stage output (``tcl/path.tcl``). A second sta run keeps the arcs
from the side inputs (case analysis alone), and a third reads the SDF that ``walef delay --sdf`` writes
for that input edge.

Four figures are gated on every path and edge, and a miss fails the check and CI. The calculator and
sta are each held to ngspice at the calculator's states, and the calculator's slowest path to the
simulator's slowest over every combination, within the specification's 10 % of the whole path. The
SDF read back must give the calculator's total within 0.1 ps. Stage figures, sta with case analysis
alone and the table's delay at each stage's simulated input slew are reported beside them and are not
gated. The floor of the table model and the fit's share of each path error (section 2.2) follow in
the report and the summary, also not gated. A path that names a missed arc or a cell that the library lacks is an error of the file, before
any chained run. A path that leaves the corner's domain, or holds a cell that the model file lacks, is
timed by sta and ngspice alone (section 6.6).

The following table gives the paths of the file. Together they pass every cell of the library but
nand2_1 and nor2_1, which only the mapped adder of section 5.7 holds, both senses of xnor2_1 and of the
S pins of mux2_1 and mux2_2, buf_8 driving and driven, and a221oi_1 through all five of its pins, with
input slews of 15 ps to 150 ps and loads of 2 fF to 300 fF. Path ``xnor_aoi`` is review case 2.1. The
three ``sizes`` paths pass each of the eleven drive strengths at least once. ``sizes_up`` fans up from
inv_1 through inv_4 to buf_16 into 120 fF, ``sizes_inv`` runs inv_2, inv_8 and inv_16 into 300 fF, and
``sizes_mixed`` passes the other new sizes and inv_2 again. The last two paths hold cells of the CI
sample alone and lie inside the domain of every corner, and the check fails at a corner where the
calculator times fewer than two such paths on both edges (section 6.6).

.. list-table::
   :header-rows: 1

   * - Path
     - Slew
     - Load
     - Stages
     - Combinations
   * - example
     - 40 ps
     - 8 fF
     - inv_1:A>Y nand3_1:B>Y mux2_1:A1>X
     - 2
   * - xnor_a
     - 15 ps
     - 2 fF
     - xnor2_1:A>Y inv_1:A>Y nand3_1:A>Y
     - 2
   * - mux_select
     - 150 ps
     - 20 fF
     - mux2_1:S>X inv_1:A>Y a221oi_1:A1>Y
     - 6
   * - buf_driving
     - 60 ps
     - 20 fF
     - inv_1:A>Y buf_8:A>X a221oi_1:C1>Y
     - 9
   * - buf_driven
     - 100 ps
     - 12 fF
     - a221oi_1:B2>Y buf_8:A>X xnor2_1:B>Y
     - 6
   * - aoi_chain
     - 25 ps
     - 5 fF
     - nand3_1:C>Y a221oi_1:C1>Y a221oi_1:A2>Y mux2_1:A0>X
     - 54
   * - long
     - 80 ps
     - 10 fF
     - inv_1:A>Y xnor2_1:B>Y mux2_1:S>X buf_8:A>X inv_1:A>Y
     - 4
   * - wide
     - 120 ps
     - 3 fF
     - buf_8:A>X mux2_1:A1>X xnor2_1:A>Y a221oi_1:B1>Y
     - 12
   * - xnor_aoi
     - 40 ps
     - 8 fF
     - xnor2_1:A>Y a221oi_1:C1>Y
     - 18
   * - sizes_up
     - 40 ps
     - 120 fF
     - inv_1:A>Y inv_4:A>Y buf_16:A>X
     - 1
   * - sizes_inv
     - 30 ps
     - 300 fF
     - inv_2:A>Y inv_8:A>Y inv_16:A>Y
     - 1
   * - sizes_mixed
     - 60 ps
     - 25 fF
     - buf_1:A>X nand2_2:B>Y mux2_2:S>X nor2_2:A>Y buf_2:A>X buf_4:A>X inv_2:A>Y
     - 2
   * - sample_all
     - 80 ps
     - 10 fF
     - inv_1:A>Y nand3_1:B>Y xnor2_1:A>Y buf_8:A>X
     - 2
   * - sample_xnor_b
     - 80 ps
     - 6 fF
     - inv_1:A>Y xnor2_1:B>Y nand3_1:A>Y inv_1:A>Y
     - 2

The figures of this section come from the check that ``make libraries`` ran at commit f8a7cb3 on the fit
of section 5.1 (242 chained runs on 8 workers, 2026-12-21; ``build/libraries/tt/check/check.txt``, whose
summary is committed as ``lib/check/tt.txt``). All 114 gates passed, 112 on the paths and two on the
carry path of section 5.7. The following table gives the whole paths in ps. The errors of the
calculator, sta and the slowest path are against ngspice, and "over sta" is sta with case analysis
alone against sta with the side arcs disabled.

.. csv-table::
   :header: "Path, input", "Edges", "Calculator", "SPICE", "Error", "sta", "Error", "sta, case only", "Over sta", "SPICE slowest", "Error", "SDF read back"

   "example, rise", "rise>rise", "171.23", "174.77", "-2.03 %", "171.01", "-2.15 %", "172.00", "+0.58 %", "174.77", "-2.03 %", "171.23"
   "example, fall", "fall>fall", "238.93", "246.10", "-2.91 %", "238.72", "-3.00 %", "238.72", "+0.00 %", "246.10", "-2.91 %", "238.93"
   "xnor_a, rise", "rise>fall", "141.24", "143.27", "-1.42 %", "140.98", "-1.60 %", "141.28", "+0.21 %", "143.27", "-1.42 %", "141.24"
   "xnor_a, fall", "fall>fall", "163.63", "166.20", "-1.54 %", "165.85", "-0.21 %", "166.15", "+0.18 %", "166.20", "-1.54 %", "163.63"
   "mux_select, rise", "rise>rise", "437.48", "440.43", "-0.67 %", "437.29", "-0.71 %", "438.15", "+0.19 %", "440.43", "-0.67 %", "437.48"
   "mux_select, fall", "fall>rise", "469.46", "471.57", "-0.45 %", "469.81", "-0.37 %", "470.66", "+0.18 %", "471.57", "-0.45 %", "469.46"
   "buf_driving, rise", "rise>rise", "373.15", "368.40", "+1.29 %", "372.87", "+1.21 %", "372.87", "+0.00 %", "368.40", "+1.29 %", "373.15"
   "buf_driving, fall", "fall>fall", "187.07", "186.46", "+0.33 %", "186.87", "+0.22 %", "186.87", "+0.00 %", "186.46", "+0.33 %", "187.07"
   "buf_driven, rise", "rise>fall", "313.61", "314.45", "-0.27 %", "313.26", "-0.38 %", "316.39", "+1.00 %", "314.45", "-0.27 %", "313.61"
   "buf_driven, fall", "fall>rise", "417.48", "414.53", "+0.71 %", "416.62", "+0.51 %", "416.62", "+0.00 %", "414.53", "+0.71 %", "417.48"
   "aoi_chain, rise", "rise>fall", "414.18", "432.01", "-4.13 %", "413.85", "-4.20 %", "413.95", "+0.03 %", "432.01", "-4.13 %", "414.18"
   "aoi_chain, fall", "fall>rise", "347.24", "359.72", "-3.47 %", "347.05", "-3.52 %", "359.45", "+3.57 %", "359.72", "-3.47 %", "347.24"
   "long, rise", "rise>rise", "422.42", "422.83", "-0.10 %", "421.76", "-0.25 %", "424.79", "+0.72 %", "422.83", "-0.10 %", "422.42"
   "long, fall", "fall>rise", "423.07", "423.19", "-0.03 %", "436.43", "+3.13 %", "439.46", "+0.69 %", "423.19", "-0.03 %", "423.07"
   "wide, rise", "rise>rise", "359.49", "363.79", "-1.18 %", "360.06", "-1.03 %", "360.14", "+0.02 %", "363.79", "-1.18 %", "359.49"
   "wide, fall", "fall>rise", "418.38", "420.48", "-0.50 %", "422.80", "+0.55 %", "422.87", "+0.02 %", "420.48", "-0.50 %", "418.38"
   "xnor_aoi, rise", "rise>rise", "217.61", "219.55", "-0.88 %", "217.54", "-0.92 %", "217.59", "+0.03 %", "219.55", "-0.88 %", "217.61"
   "xnor_aoi, fall", "fall>rise", "241.80", "244.23", "-1.00 %", "243.86", "-0.15 %", "243.92", "+0.02 %", "244.23", "-1.00 %", "241.80"
   "sizes_up, rise", "rise>rise", "162.45", "162.60", "-0.10 %", "162.17", "-0.26 %", "162.17", "+0.00 %", "162.60", "-0.10 %", "162.45"
   "sizes_up, fall", "fall>fall", "176.88", "177.00", "-0.06 %", "176.63", "-0.21 %", "176.63", "+0.00 %", "177.00", "-0.06 %", "176.88"
   "sizes_inv, rise", "rise>fall", "146.10", "147.42", "-0.89 %", "145.95", "-0.99 %", "145.95", "+0.00 %", "147.42", "-0.89 %", "146.10"
   "sizes_inv, fall", "fall>rise", "163.86", "165.07", "-0.73 %", "163.72", "-0.82 %", "163.72", "+0.00 %", "165.07", "-0.73 %", "163.86"
   "sizes_mixed, rise", "rise>fall", "478.54", "489.98", "-2.33 %", "478.25", "-2.39 %", "480.43", "+0.46 %", "489.98", "-2.33 %", "478.54"
   "sizes_mixed, fall", "fall>fall", "494.28", "503.92", "-1.91 %", "493.92", "-1.98 %", "496.10", "+0.44 %", "503.92", "-1.91 %", "494.28"
   "sample_all, rise", "rise>rise", "262.88", "265.15", "-0.85 %", "282.61", "+6.59 %", "283.56", "+0.34 %", "265.15", "-0.85 %", "262.88"
   "sample_all, fall", "fall>rise", "342.19", "344.74", "-0.74 %", "341.32", "-0.99 %", "341.51", "+0.06 %", "344.74", "-0.74 %", "342.19"
   "sample_xnor_b, rise", "rise>rise", "232.62", "237.87", "-2.21 %", "232.07", "-2.44 %", "232.07", "+0.00 %", "237.87", "-2.21 %", "232.62"
   "sample_xnor_b, fall", "fall>rise", "244.87", "247.23", "-0.95 %", "254.82", "+3.07 %", "254.82", "+0.00 %", "247.23", "-0.95 %", "244.87"

On every path and edge the simulator's slowest combination of side states was the one that the
calculator chose, so the slowest-against-slowest gate gave the calculator's own errors. The calculator
lies from -4.13 % (``aoi_chain``, rising input) to +1.29 % (``buf_driving``, rising input) off ngspice,
and it is slower than ngspice on ``buf_driving`` with either input and on ``buf_driven`` with a falling
one. On the three ``sizes`` paths it is 0.06 % to 2.33 % fast, most on ``sizes_mixed``. The largest
error of sta is +6.59 % (``sample_all``, rising input). sta with the side arcs disabled lies within
0.26 % of the calculator on 22 of the 28 paths and edges. On the other six, the falling inputs of
``xnor_a``, ``long``, ``wide``, ``xnor_aoi`` and ``sample_xnor_b`` and the rising input of
``sample_all``, it is 0.85 % to 7.51 % slower, because each passes xnor2_1 in its positive state and
OpenSTA takes the output slew as the largest over both ``when`` groups of the stage's own pin. On
``sample_all`` the xnor2_1 stage hands on 111.00 ps in sta against the calculator's 52.97 ps, and buf_8
after it takes 85.41 ps against 65.25 ps. Case analysis alone adds up to 3.57 % more on the check's paths (``aoi_chain``,
falling input), from the slews of the arcs of the constant side inputs; elsewhere it can take a path
past 10 % (section 10). The SDF read back equalled the
calculator's total on every path and edge within 0.001 ps. The eleven paths of the run of commit 61dbc84
give that run's whole-path figures again within 0.02 ps.

The following table gives every stage in ps and fF. The state is the calculator's, and "table at
SPICE slew" is the written table's delay at the input slew that ngspice gave the stage in the chain
and at the calculator's load. Its difference from the chained delay holds the shape of the driving
waveform against the driver edge of the benches, the difference between the next gate's real input and
its Liberty capacitance, and the table's own error of up to 4.5 %.

.. csv-table::
   :header: "Path, input", "Stage", "State", "Edges", "Load", "Calculator", "SPICE", "sta", "Table at SPICE slew", "Waveform and load", "Slew, calculator", "Slew, SPICE", "Slew, sta"

   "example, rise", "inv_1:A>Y", "-", "rise>fall", "3.051", "31.78", "29.99", "31.57", "31.57", "-5.00 %", "18.81", "18.30", "18.80"
   "example, rise", "nand3_1:B>Y", "A=1 C=1", "fall>rise", "3.025", "36.03", "35.03", "36.02", "35.79", "-2.13 %", "30.16", "29.57", "30.17"
   "example, rise", "mux2_1:A1>X", "A0=0 S=1", "rise>rise", "8.000", "103.42", "109.76", "103.42", "103.18", "+6.37 %", "45.14", "45.40", "47.77"
   "example, fall", "inv_1:A>Y", "-", "fall>rise", "3.057", "34.31", "32.54", "34.10", "34.10", "-4.58 %", "23.82", "23.13", "23.85"
   "example, fall", "nand3_1:B>Y", "A=1 C=1", "rise>fall", "2.830", "67.65", "67.13", "67.64", "67.39", "-0.39 %", "50.49", "48.91", "50.54"
   "example, fall", "mux2_1:A1>X", "A0=1 S=1", "fall>fall", "8.000", "136.97", "146.43", "136.98", "136.41", "+7.34 %", "43.68", "44.34", "50.88"
   "xnor_a, rise", "xnor2_1:A>Y", "B=0", "rise>fall", "3.148", "55.78", "53.56", "55.77", "55.77", "-3.96 %", "41.75", "42.07", "41.75"
   "xnor_a, rise", "inv_1:A>Y", "-", "fall>rise", "2.738", "33.77", "35.26", "33.54", "33.64", "+4.80 %", "23.03", "25.36", "23.05"
   "xnor_a, rise", "nand3_1:A>Y", "B=1 C=1", "rise>fall", "2.000", "51.69", "54.45", "51.67", "52.47", "+3.77 %", "44.19", "45.93", "44.25"
   "xnor_a, fall", "xnor2_1:A>Y", "B=1", "fall>fall", "3.148", "80.66", "78.22", "80.64", "80.64", "-3.01 %", "35.57", "35.56", "41.75"
   "xnor_a, fall", "inv_1:A>Y", "-", "fall>rise", "2.738", "31.71", "33.67", "33.54", "31.55", "+6.72 %", "21.83", "24.39", "23.05"
   "xnor_a, fall", "nand3_1:A>Y", "B=1 C=1", "rise>fall", "2.000", "51.27", "54.31", "51.67", "52.13", "+4.18 %", "44.13", "45.88", "44.25"
   "mux_select, rise", "mux2_1:S>X", "A0=0 A1=1", "rise>rise", "3.297", "131.68", "129.96", "131.56", "131.56", "-1.21 %", "29.02", "29.06", "29.04"
   "mux_select, rise", "inv_1:A>Y", "-", "rise>fall", "3.102", "27.93", "28.72", "27.86", "27.86", "+3.06 %", "16.95", "18.97", "16.98"
   "mux_select, rise", "a221oi_1:A1>Y", "A2=1 B1=1 B2=0 C1=0", "fall>rise", "20.000", "277.88", "281.76", "277.88", "278.67", "+1.11 %", "300.12", "300.16", "300.09"
   "mux_select, fall", "mux2_1:S>X", "A0=1 A1=0", "fall>rise", "3.297", "164.24", "161.45", "164.07", "164.07", "-1.60 %", "27.73", "27.62", "29.04"
   "mux_select, fall", "inv_1:A>Y", "-", "rise>fall", "3.102", "27.43", "28.39", "27.86", "27.29", "+4.02 %", "16.72", "18.81", "16.98"
   "mux_select, fall", "a221oi_1:A1>Y", "A2=1 B1=1 B2=0 C1=0", "fall>rise", "20.000", "277.79", "281.73", "277.88", "278.60", "+1.12 %", "300.12", "300.16", "300.09"
   "buf_driving, rise", "inv_1:A>Y", "-", "rise>fall", "9.043", "55.40", "49.77", "55.18", "55.18", "-9.80 %", "38.40", "35.08", "38.43"
   "buf_driving, rise", "buf_8:A>X", "-", "fall>fall", "2.709", "63.46", "64.54", "63.39", "62.01", "+4.08 %", "13.77", "14.36", "13.80"
   "buf_driving, rise", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "20.000", "254.28", "254.09", "254.29", "254.48", "-0.15 %", "314.14", "314.21", "314.02"
   "buf_driving, fall", "inv_1:A>Y", "-", "fall>rise", "9.414", "62.20", "55.17", "62.02", "62.02", "-11.04 %", "50.39", "47.33", "50.46"
   "buf_driving, fall", "buf_8:A>X", "-", "rise>rise", "3.280", "61.34", "65.62", "61.33", "60.01", "+9.36 %", "13.29", "14.74", "13.31"
   "buf_driving, fall", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "rise>fall", "20.000", "63.53", "65.66", "63.52", "64.28", "+2.15 %", "80.13", "80.64", "80.22"
   "buf_driven, rise", "a221oi_1:B2>Y", "A1=1 A2=0 B1=1 C1=0", "rise>fall", "9.043", "113.18", "104.44", "112.94", "112.94", "-7.53 %", "91.72", "92.24", "91.87"
   "buf_driven, rise", "buf_8:A>X", "-", "fall>fall", "4.468", "84.43", "92.45", "84.33", "84.45", "+9.47 %", "16.46", "18.35", "16.45"
   "buf_driven, rise", "xnor2_1:B>Y", "A=1", "fall>fall", "12.000", "116.01", "117.56", "115.99", "116.86", "+0.60 %", "90.54", "90.40", "90.54"
   "buf_driven, fall", "a221oi_1:B2>Y", "A1=1 A2=0 B1=1 C1=0", "fall>rise", "9.414", "211.61", "194.32", "211.49", "211.49", "-8.12 %", "186.81", "203.37", "187.04"
   "buf_driven, fall", "buf_8:A>X", "-", "rise>rise", "5.015", "104.68", "115.45", "103.96", "107.94", "+6.96 %", "19.84", "23.88", "19.80"
   "buf_driven, fall", "xnor2_1:B>Y", "A=1", "rise>rise", "12.000", "101.19", "104.76", "101.17", "102.74", "+1.96 %", "63.08", "62.98", "130.49"
   "aoi_chain, rise", "nand3_1:C>Y", "A=1 B=1", "rise>fall", "2.709", "72.00", "71.11", "71.98", "71.98", "-1.20 %", "49.54", "48.35", "49.57"
   "aoi_chain, rise", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "3.155", "113.13", "114.49", "113.12", "112.73", "+1.56 %", "109.41", "115.73", "109.47"
   "aoi_chain, rise", "a221oi_1:A2>Y", "A1=1 B1=1 B2=0 C1=0", "rise>fall", "2.829", "94.15", "101.37", "93.88", "95.88", "+5.73 %", "72.17", "75.71", "72.25"
   "aoi_chain, rise", "mux2_1:A0>X", "A1=1 S=0", "fall>fall", "5.000", "134.91", "145.04", "134.87", "136.03", "+6.62 %", "35.22", "35.93", "42.53"
   "aoi_chain, fall", "nand3_1:C>Y", "A=1 B=1", "fall>rise", "3.280", "41.90", "39.52", "41.85", "41.85", "-5.58 %", "35.32", "34.72", "35.39"
   "aoi_chain, fall", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "rise>fall", "3.103", "35.20", "37.02", "35.12", "34.86", "+6.19 %", "33.03", "38.01", "33.11"
   "aoi_chain, fall", "a221oi_1:A2>Y", "A1=1 B1=1 B2=0 C1=0", "fall>rise", "3.021", "147.93", "151.14", "147.94", "149.70", "+0.96 %", "108.16", "109.18", "108.16"
   "aoi_chain, fall", "mux2_1:A0>X", "A1=0 S=0", "rise>rise", "5.000", "122.21", "132.04", "122.14", "122.48", "+7.81 %", "34.90", "36.19", "38.93"
   "long, rise", "inv_1:A>Y", "-", "rise>fall", "4.468", "48.85", "47.47", "48.50", "48.50", "-2.13 %", "30.11", "30.40", "30.04"
   "long, rise", "xnor2_1:B>Y", "A=0", "fall>rise", "5.365", "79.59", "75.10", "79.56", "79.69", "-5.76 %", "77.36", "80.10", "77.38"
   "long, rise", "mux2_1:S>X", "A0=1 A1=0", "rise>fall", "9.043", "182.86", "186.72", "182.66", "183.55", "+1.73 %", "46.46", "43.79", "46.45"
   "long, rise", "buf_8:A>X", "-", "fall>fall", "3.148", "66.98", "68.39", "66.90", "65.80", "+3.94 %", "14.13", "14.74", "14.17"
   "long, rise", "inv_1:A>Y", "-", "fall>rise", "10.000", "44.14", "45.14", "44.15", "44.42", "+1.63 %", "46.58", "47.26", "46.64"
   "long, fall", "inv_1:A>Y", "-", "fall>rise", "5.015", "54.04", "50.02", "53.71", "53.71", "-6.87 %", "38.83", "37.47", "38.79"
   "long, fall", "xnor2_1:B>Y", "A=1", "rise>rise", "5.365", "89.09", "89.39", "89.02", "88.54", "+0.96 %", "37.71", "37.50", "77.38"
   "long, fall", "mux2_1:S>X", "A0=1 A1=0", "rise>fall", "9.043", "168.82", "170.25", "182.66", "168.61", "+0.98 %", "46.45", "43.77", "46.45"
   "long, fall", "buf_8:A>X", "-", "fall>fall", "3.148", "66.98", "68.39", "66.90", "65.79", "+3.94 %", "14.13", "14.74", "14.17"
   "long, fall", "inv_1:A>Y", "-", "fall>rise", "10.000", "44.14", "45.14", "44.15", "44.41", "+1.64 %", "46.58", "47.26", "46.64"
   "wide, rise", "buf_8:A>X", "-", "rise>rise", "3.025", "85.58", "84.27", "85.12", "85.12", "-1.00 %", "16.30", "16.04", "16.26"
   "wide, rise", "mux2_1:A1>X", "A0=0 S=1", "rise>rise", "5.457", "89.70", "90.39", "89.68", "89.59", "+0.89 %", "35.56", "37.09", "38.55"
   "wide, rise", "xnor2_1:A>Y", "B=0", "rise>fall", "3.026", "63.22", "65.22", "64.26", "63.73", "+2.34 %", "41.46", "40.80", "41.63"
   "wide, rise", "a221oi_1:B1>Y", "A1=1 A2=0 B2=1 C1=0", "fall>rise", "3.000", "120.98", "123.92", "121.00", "120.74", "+2.63 %", "94.54", "95.56", "94.60"
   "wide, fall", "buf_8:A>X", "-", "fall>fall", "2.830", "92.93", "91.40", "92.47", "92.47", "-1.15 %", "16.97", "16.71", "16.95"
   "wide, fall", "mux2_1:A1>X", "A0=1 S=1", "fall>fall", "5.356", "116.98", "117.95", "116.98", "116.89", "+0.91 %", "36.05", "36.35", "43.03"
   "wide, fall", "xnor2_1:A>Y", "B=1", "fall>fall", "3.026", "89.51", "88.77", "92.36", "89.58", "-0.90 %", "35.00", "33.66", "41.63"
   "wide, fall", "a221oi_1:B1>Y", "A1=1 A2=0 B2=1 C1=0", "fall>rise", "3.000", "118.96", "122.36", "121.00", "118.53", "+3.23 %", "94.50", "95.32", "94.60"
   "xnor_aoi, rise", "xnor2_1:A>Y", "B=0", "rise>fall", "2.709", "63.51", "63.12", "63.43", "63.43", "-0.48 %", "39.90", "38.62", "39.96"
   "xnor_aoi, rise", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "8.000", "154.10", "156.43", "154.11", "153.67", "+1.80 %", "168.69", "170.65", "168.65"
   "xnor_aoi, fall", "xnor2_1:A>Y", "B=1", "fall>fall", "2.709", "89.84", "89.23", "89.76", "89.76", "-0.59 %", "33.39", "32.29", "39.96"
   "xnor_aoi, fall", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "8.000", "151.95", "155.00", "154.11", "151.59", "+2.25 %", "168.76", "170.39", "168.65"
   "sizes_up, rise", "inv_1:A>Y", "-", "rise>fall", "10.799", "51.42", "47.36", "51.28", "51.28", "-7.64 %", "39.53", "39.43", "39.70"
   "sizes_up, rise", "inv_4:A>Y", "-", "fall>rise", "18.102", "36.66", "35.76", "36.53", "36.43", "-1.84 %", "27.39", "28.89", "27.48"
   "sizes_up, rise", "buf_16:A>X", "-", "rise>rise", "120.000", "74.37", "79.48", "74.37", "75.02", "+5.94 %", "38.47", "38.90", "38.49"
   "sizes_up, fall", "inv_1:A>Y", "-", "fall>rise", "11.334", "59.73", "54.07", "59.59", "59.59", "-9.26 %", "54.01", "63.08", "54.25"
   "sizes_up, fall", "inv_4:A>Y", "-", "rise>fall", "17.418", "38.21", "39.78", "38.12", "40.72", "-2.31 %", "23.83", "29.38", "23.85"
   "sizes_up, fall", "buf_16:A>X", "-", "fall>fall", "120.000", "78.94", "83.15", "78.92", "81.40", "+2.14 %", "33.69", "34.03", "33.68"
   "sizes_inv, rise", "inv_2:A>Y", "-", "rise>fall", "21.045", "44.81", "40.84", "44.76", "44.76", "-8.76 %", "36.25", "34.55", "36.35"
   "sizes_inv, rise", "inv_8:A>Y", "-", "fall>rise", "43.632", "38.21", "38.19", "38.11", "37.45", "+1.98 %", "30.00", "30.94", "30.09"
   "sizes_inv, rise", "inv_16:A>Y", "-", "rise>fall", "300.000", "63.08", "68.39", "63.09", "63.49", "+7.71 %", "59.31", "64.20", "59.44"
   "sizes_inv, fall", "inv_2:A>Y", "-", "fall>rise", "22.099", "52.85", "47.10", "52.80", "52.80", "-10.80 %", "50.14", "53.31", "50.26"
   "sizes_inv, fall", "inv_8:A>Y", "-", "rise>fall", "41.540", "39.11", "41.99", "39.05", "40.14", "+4.62 %", "25.26", "30.83", "25.28"
   "sizes_inv, fall", "inv_16:A>Y", "-", "fall>rise", "300.000", "71.89", "75.98", "71.86", "74.44", "+2.06 %", "79.37", "82.27", "79.55"
   "sizes_mixed, rise", "buf_1:A>X", "-", "rise>rise", "5.803", "77.32", "75.13", "77.14", "77.14", "-2.61 %", "32.91", "34.26", "32.95"
   "sizes_mixed, rise", "nand2_2:B>Y", "A=1", "rise>fall", "5.319", "43.92", "46.22", "43.90", "44.33", "+4.27 %", "26.63", "28.07", "26.66"
   "sizes_mixed, rise", "mux2_2:S>X", "A0=0 A1=1", "fall>fall", "5.768", "138.92", "142.19", "138.89", "139.44", "+1.97 %", "34.59", "36.56", "34.63"
   "sizes_mixed, rise", "nor2_2:A>Y", "B=0", "fall>rise", "3.209", "47.70", "46.88", "47.66", "48.24", "-2.83 %", "29.81", "27.63", "29.85"
   "sizes_mixed, rise", "buf_2:A>X", "-", "rise>rise", "4.188", "60.18", "64.41", "60.17", "59.15", "+8.90 %", "18.91", "18.43", "18.93"
   "sizes_mixed, rise", "buf_4:A>X", "-", "rise>rise", "5.969", "65.61", "68.15", "65.62", "65.38", "+4.24 %", "20.36", "20.16", "20.37"
   "sizes_mixed, rise", "inv_2:A>Y", "-", "rise>fall", "25.000", "44.90", "47.00", "44.87", "44.77", "+4.97 %", "40.90", "42.83", "40.99"
   "sizes_mixed, fall", "buf_1:A>X", "-", "fall>fall", "5.520", "78.78", "78.00", "78.61", "78.61", "-0.77 %", "27.18", "26.36", "27.19"
   "sizes_mixed, fall", "nand2_2:B>Y", "A=1", "fall>rise", "5.366", "32.65", "33.00", "32.58", "32.23", "+2.39 %", "23.81", "24.85", "23.86"
   "sizes_mixed, fall", "mux2_2:S>X", "A0=1 A1=0", "rise>fall", "5.768", "164.44", "166.47", "164.41", "164.85", "+0.99 %", "34.64", "36.56", "34.63"
   "sizes_mixed, fall", "nor2_2:A>Y", "B=0", "fall>rise", "3.209", "47.72", "46.88", "47.66", "48.24", "-2.82 %", "29.82", "27.63", "29.85"
   "sizes_mixed, fall", "buf_2:A>X", "-", "rise>rise", "4.188", "60.18", "64.41", "60.17", "59.15", "+8.90 %", "18.91", "18.43", "18.93"
   "sizes_mixed, fall", "buf_4:A>X", "-", "rise>rise", "5.969", "65.61", "68.15", "65.62", "65.38", "+4.23 %", "20.36", "20.16", "20.37"
   "sizes_mixed, fall", "inv_2:A>Y", "-", "rise>fall", "25.000", "44.90", "47.00", "44.87", "44.77", "+4.97 %", "40.90", "42.83", "40.99"
   "sample_all, rise", "inv_1:A>Y", "-", "rise>fall", "3.051", "43.55", "41.05", "43.26", "43.26", "-5.11 %", "26.12", "25.64", "26.06"
   "sample_all, rise", "nand3_1:B>Y", "A=1 C=1", "fall>rise", "5.457", "46.38", "44.68", "46.29", "46.10", "-3.08 %", "40.26", "41.85", "40.34"
   "sample_all, rise", "xnor2_1:A>Y", "B=1", "rise>rise", "9.414", "107.70", "106.98", "107.64", "108.20", "-1.13 %", "52.97", "50.19", "111.00"
   "sample_all, rise", "buf_8:A>X", "-", "rise>rise", "10.000", "65.25", "72.44", "85.41", "64.08", "+13.05 %", "16.25", "18.04", "18.67"
   "sample_all, fall", "inv_1:A>Y", "-", "fall>rise", "3.057", "45.80", "43.35", "45.50", "45.50", "-4.72 %", "31.72", "31.48", "31.66"
   "sample_all, fall", "nand3_1:B>Y", "A=1 C=1", "rise>fall", "5.356", "85.74", "84.23", "85.71", "85.65", "-1.66 %", "70.38", "73.81", "70.38"
   "sample_all, fall", "xnor2_1:A>Y", "B=0", "fall>rise", "9.414", "124.83", "120.51", "124.69", "125.84", "-4.23 %", "110.82", "122.31", "111.00"
   "sample_all, fall", "buf_8:A>X", "-", "rise>rise", "10.000", "85.82", "96.65", "85.41", "88.93", "+8.68 %", "18.67", "21.80", "18.67"
   "sample_xnor_b, rise", "inv_1:A>Y", "-", "rise>fall", "4.468", "48.85", "47.43", "48.50", "48.50", "-2.21 %", "30.11", "30.46", "30.04"
   "sample_xnor_b, rise", "xnor2_1:B>Y", "A=0", "fall>rise", "2.738", "63.86", "63.63", "63.82", "63.97", "-0.54 %", "56.50", "58.00", "56.53"
   "sample_xnor_b, rise", "nand3_1:A>Y", "B=1 C=1", "rise>fall", "3.148", "70.10", "71.40", "70.04", "70.49", "+1.29 %", "56.03", "60.34", "56.12"
   "sample_xnor_b, rise", "inv_1:A>Y", "-", "fall>rise", "6.000", "49.81", "55.41", "49.71", "51.10", "+8.44 %", "37.43", "43.11", "37.46"
   "sample_xnor_b, fall", "inv_1:A>Y", "-", "fall>rise", "5.015", "54.04", "50.01", "53.71", "53.71", "-6.89 %", "38.83", "37.53", "38.79"
   "sample_xnor_b, fall", "xnor2_1:B>Y", "A=1", "rise>rise", "2.738", "81.43", "83.24", "81.36", "80.90", "+2.89 %", "28.02", "28.06", "56.53"
   "sample_xnor_b, fall", "nand3_1:A>Y", "B=1 C=1", "rise>fall", "3.148", "60.55", "59.71", "70.04", "60.54", "-1.37 %", "53.36", "54.58", "56.12"
   "sample_xnor_b, fall", "inv_1:A>Y", "-", "fall>rise", "6.000", "48.85", "54.27", "49.71", "49.20", "+10.31 %", "36.89", "42.48", "37.46"

The chained delay lies from -11.04 % to +13.05 % off the table at the simulated slew. Every first stage,
which ngspice drives with the same driver edge as the benches, is faster in the chain than its table, by
0.48 % to 11.04 %, and most where it drives a large pin: inv_1 into buf_8's 9.043 fF and 9.414 fF by
9.80 % and 11.04 %, inv_2 into inv_8's 21.045 fF and 22.099 fF by 8.76 % and 10.80 %, inv_1 into inv_4's
10.799 fF and 11.334 fF by 7.64 % and 9.26 %, and a221oi_1 B2 into buf_8 by 7.53 % and 8.12 %. There the
waveform is the benches' own, so the difference comes from the next gate's real input against its
Liberty capacitance and from the table's own error, which is at most 1.82 % for inv_1's delay and 2.03 %
for inv_2's (section 5.1). Past the first stage the buffers buf_2 to buf_16 lie above their tables by
2.14 % to 13.05 % and mux2_1 A0 and A1 by 0.89 % to 7.81 %, while the S pins of mux2_1 and mux2_2 lie
within +0.98 % to +1.97 %. The other cells past the first stage lie from -5.76 % (xnor2_1 B on ``long``)
to +10.31 % (inv_1 at the end of ``sample_xnor_b``), and inv_16 into 300 fF lies at +7.71 % and +2.06 %.
The largest is buf_8 A>X on ``sample_all`` with a rising input, driven by xnor2_1 into 10 fF, which
takes 72.44 ps where the table gives 64.08 ps.

The driver-edge study that ends the check (section 2.2) drives each later stage alone to part the
waveform from the load, and is not gated. The following table gives its summary over the 74 cut stages
at tt, stage errors in percent of the chained stage delay (``build/libraries/tt/check/study.md``, 376
runs).

.. list-table::
   :header-rows: 1

   * - Edge
     - Mean
     - Median
     - Extremes
     - Mean of magnitudes
   * - straight ramp
     - -5.33 %
     - -5.29 %
     - -12.21 % to -0.47 %
     - 5.33 %
   * - driver edge (one shape)
     - -4.60 %
     - -4.80 %
     - -10.42 % to -0.25 %
     - 4.60 %
   * - inv_1 own direction, h = 1
     - -4.37 %
     - -3.65 %
     - -10.21 % to -0.01 %
     - 4.37 %
   * - inv_1 own direction, h = 2
     - -1.47 %
     - -1.17 %
     - -5.79 % to +1.57 %
     - 1.74 %
   * - inv_1 own direction, h = 4
     - -0.21 %
     - -0.13 %
     - -3.68 % to +3.68 %
     - 1.29 %

The one shape costs 0.23 points of mean error against inv_1's own edge at h = 1 for each direction. The
54 stages of the earlier paths give the means of section 2.2 again to the digits given, and the 20
stages of the three ``sizes`` paths lie lower, with a mean of -6.61 % for the ramp and -5.73 % for the
one shape (from the stage rows of ``study.md``).

The fit's proof-point errors are shown by arc class, as the following table gives. Single-stage arcs are
those of inv_1 to inv_16, nand2_1, nand2_2, nand3_1, nor2_1, nor2_2 and a221oi_1, two-stage arcs those
of buf_1 to buf_16 and of mux2_1 and mux2_2 A0 and A1, and both-sense arcs those of xnor2_1 and of
mux2_1 and mux2_2 S, each found from the fit files (a pin with both senses, else the rule of its hand
g). Errors are in percent of ngspice. The check prints the full histograms (bins 1 % wide within the
acceptance bound of 4.5 %, then to 7.5 % and 10 %) and writes them as
``build/tt/check/histogram-CLASS.png``. The model file holds no fit point, so the proof points come from
the fit files of a finished fit in the corner's build folder, which hold the whole fit in ``make
libraries``, as here, and the sample's four cells in CI. Without a finished fit the check says so and
counts no proof point.

.. csv-table::
   :header: "Class", "Figure", "Edge", "Points", "Model within ±1.5 %", "Table within ±1.5 %", "Model past ±4.5 %", "Table past ±4.5 %", "Largest model error", "Largest table error"

   "single-stage", "delay", "rise", "2109", "2107", "2037", "0", "0", "+1.58 % (+0.83 ps), sg13g2_a221oi_1 C1>Y A1=0 A2=1 B1=0 B2=1, midpoint h 0.330, slew 25.27 ps", "-1.91 % (-1.31 ps), sg13g2_inv_8 A>Y, midpoint h 0.889, slew 320.50 ps"
   "single-stage", "delay", "fall", "2109", "2083", "1983", "0", "0", "+1.73 % (+0.38 ps), sg13g2_inv_16 A>Y, midpoint h 0.330, slew 42.00 ps", "-2.14 % (-1.49 ps), sg13g2_inv_16 A>Y, midpoint h 0.889, slew 320.50 ps"
   "single-stage", "slew", "rise", "2109", "2109", "2109", "0", "0", "-0.91 % (-0.09 ps), sg13g2_inv_2 A>Y, midpoint h 0.330, slew 15.21 ps", "-1.22 % (-0.74 ps), sg13g2_inv_16 A>Y, midpoint h 0.889, slew 320.50 ps"
   "single-stage", "slew", "fall", "2109", "2109", "2109", "0", "0", "-1.21 % (-0.11 ps), sg13g2_inv_1 A>Y, midpoint h 0.330, slew 15.21 ps", "+1.41 % (+0.32 ps), sg13g2_a221oi_1 C1>Y A1=0 A2=0 B1=1 B2=0, midpoint h 0.889, slew 25.27 ps"
   "two-stage", "delay", "rise", "801", "567", "485", "0", "0", "-3.38 % (-3.80 ps), sg13g2_mux2_1 A0>X A1=1 S=0, midpoint h 2.102, slew 69.81 ps", "-3.50 % (-3.93 ps), sg13g2_mux2_1 A0>X A1=1 S=0, midpoint h 2.102, slew 69.81 ps"
   "two-stage", "delay", "fall", "801", "500", "465", "0", "0", "-4.34 % (-6.53 ps), sg13g2_mux2_1 A1>X A0=0 S=1, midpoint h 2.102, slew 101.60 ps", "-4.37 % (-6.57 ps), sg13g2_mux2_1 A1>X A0=0 S=1, midpoint h 2.102, slew 101.60 ps"
   "two-stage", "slew", "rise", "801", "801", "801", "0", "0", "-1.48 % (-0.44 ps), sg13g2_mux2_1 A1>X A0=1 S=1, midpoint h 0.889, slew 69.81 ps", "-1.32 % (-0.39 ps), sg13g2_mux2_2 A0>X A1=1 S=0, midpoint h 1.458, slew 15.21 ps"
   "two-stage", "slew", "fall", "801", "801", "798", "0", "0", "+1.45 % (+0.87 ps), sg13g2_mux2_1 A1>X A0=0 S=1, midpoint h 3.924, slew 69.81 ps", "-1.52 % (-0.55 ps), sg13g2_mux2_1 A1>X A0=0 S=1, midpoint h 0.889, slew 101.60 ps"
   "both-sense", "delay", "rise", "486", "425", "397", "0", "0", "-2.49 % (-2.77 ps), sg13g2_mux2_2 S>X A0=0 A1=1, midpoint h 2.392, slew 15.21 ps", "-2.62 % (-4.48 ps), sg13g2_mux2_2 S>X A0=0 A1=1, midpoint h 2.392, slew 192.84 ps"
   "both-sense", "delay", "fall", "486", "370", "351", "0", "0", "-2.94 % (-4.20 ps), sg13g2_mux2_1 S>X A0=0 A1=1, midpoint h 2.102, slew 15.21 ps", "-3.19 % (-7.18 ps), sg13g2_mux2_1 S>X A0=0 A1=1, midpoint h 2.102, slew 320.50 ps"
   "both-sense", "slew", "rise", "486", "486", "486", "0", "0", "-0.70 % (-0.19 ps), sg13g2_mux2_2 S>X A0=0 A1=1, midpoint h 0.889, slew 25.27 ps", "-0.67 % (-0.18 ps), sg13g2_mux2_2 S>X A0=0 A1=1, midpoint h 0.889, slew 25.27 ps"
   "both-sense", "slew", "fall", "486", "486", "486", "0", "0", "-0.72 % (-0.23 ps), sg13g2_mux2_2 S>X A0=0 A1=1, midpoint h 0.330, slew 320.50 ps", "-0.69 % (-0.24 ps), sg13g2_mux2_1 S>X A0=1 A1=0, midpoint h 0.889, slew 25.27 ps"

No proof point's model or table error passed 4.5 %. The following table gives the histogram of the 28
path errors of each gated way.

.. csv-table::
   :header: "Error", "Calculator against SPICE", "sta against SPICE", "Slowest against slowest"

   "below -10.0", "0", "0", "0"
   "[-10.0, -7.5)", "0", "0", "0"
   "[-7.5, -4.5)", "0", "0", "0"
   "[-4.5, -3.5)", "1", "2", "1"
   "[-3.5, -2.5)", "2", "1", "2"
   "[-2.5, -1.5)", "5", "5", "5"
   "[-1.5, -0.5)", "10", "6", "10"
   "[-0.5, +0.5)", "8", "8", "8"
   "[+0.5, +1.5)", "2", "3", "2"
   "[+1.5, +2.5)", "0", "0", "0"
   "[+2.5, +3.5)", "0", "2", "0"
   "[+3.5, +4.5)", "0", "0", "0"
   "[+4.5, +7.5)", "0", "1", "0"
   "[+7.5, +10.0]", "0", "0", "0"
   "above +10.0", "0", "0", "0"

5.7 Mapping
-----------

``walef check`` maps ``tests/cases/adder.v``, a 4-bit ripple-carry adder written as
``assign {cout, sum} = a + b + cin``, onto the merged library. Yosys reads the library with
``read_liberty -lib``, synthesises the adder flat, maps it with ``abc -liberty`` and fails where any
cell of the result is not a library cell (``tcl/map.tcl``). A second Yosys run reads the library
without ``-lib``, so that each cell is logic from its ``function``, and proves the mapped netlist
equal to the RTL by SAT on a miter (``tcl/prove.tcl``). sta 3.1.0 then times every path from the
inputs to the outputs with a 40 ps input transition and 10 fF on each output (``tcl/adder.tcl``).

The carry path from cin to cout is sensitised by a = 1111 and b = 0000. walef writes the mapped netlist
from Yosys's JSON as instances of the kit's subcircuits in the kit's own port order, ties a and b to the
rails, drives cin with the driver edge at a 40 ps slew and loads every output with 10 fF, and runs it
through its own workers for each edge of cin. sta times the same path under ``set_case_analysis`` with
every arc from a pin whose net is constant cut. The constant pins are those to which OpenSTA's own
propagation gives a logic value (``sta::pin_sim_logic_value``). A run with case analysis alone is
reported beside the gated one. The sta figures are taken in a fresh run for each mode, because OpenSTA
3.1.0 keeps the slews that it has already found after a later ``set_disable_timing``.

The figures come from the check of ``make libraries`` at commit f8a7cb3 on the nineteen-cell library of
section 5.1 (``build/libraries/tt/check/check.txt``; Yosys 0.69, sta 3.1.0). ABC mapped the adder to the
same 28 cells of 232.24 µm² as on the eight-cell library of the run of commit 61dbc84, as the following
table gives, so none of the eleven new drive strengths was chosen. The proof ended ``SAT proof finished -
no model found: SUCCESS!`` on 500 variables and 1,285 clauses. The only warning of either run, once from
``synth``'s own ABC pass and once from the mapping, was ABC's note that the network is combinational,
which the check lists as harmless. The worst path was a[0] rising to cout rising, 653.50 ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
   * - nand2_1
     - 12
   * - nand3_1
     - 4
   * - nor2_1
     - 4
   * - inv_1
     - 4
   * - xnor2_1
     - 4

The carry path passes nand3_1 A and then nand2_1 B and nand3_1 B in turn, eight stages to cout, and
44 input pins are constant under the case analysis. The following table gives its delay in ps.

.. list-table::
   :header-rows: 1

   * - cin
     - ngspice
     - ngspice slew at cout
     - sta, constant arcs cut
     - sta slew
     - Error
     - sta, case analysis alone
     - Over the gated run
   * - rise
     - 593.05
     - 64.09
     - 561.98
     - 58.04
     - -5.24 %
     - 563.40
     - +0.25 %
   * - fall
     - 520.55
     - 71.23
     - 498.20
     - 68.51
     - -4.29 %
     - 503.73
     - +1.11 %

Both edges pass the 10 % gate, with sta 5.24 % and 4.29 % fast. The slew at cout in sta is 9.44 % below
ngspice's for a rising cin and 3.82 % for a falling one. ngspice gives the figures of the run of commit
61dbc84, and sta moved by 0.01 ps. Both the waveform of section 5.6 and the load that the real gate
inputs of the chain present against their Liberty capacitance may add to this, and this release does not
separate the two on the adder.

5.8 Sizing by effort
--------------------

``walef size`` chooses the drive strength of every stage that a path names by its family alone. The
first stage is a cell, and a stage named with its size or whose family has one fitted size (nand3_1,
xnor2_1, a221oi_1) is fixed. A stretch runs from a fixed stage to the next fixed input capacitance or
to the load. It has path effort F = G·H, with G the product of its stages' g and H the ratio of its end
capacitances, and every stage bears f = F^(1/n). Each size keeps its own fitted g and p, the mean of
rise and fall of the pin's slowest side state (section 5.3), so the ideal input capacitances are
worked back from the end with g of the size nearest each ideal, in rounds until the choice repeats. A
single-stage family (inv, nand2, nor2) offers the two sizes on either side of its ideal. Where the
ideal lies beyond the family's sizes, the end size is taken and named, and the stretch splits there,
so that the stages after it are sized from its real capacitance. A two-stage family (buf, mux2),
whose pin moves the output through an earlier stage, offers every size. The calculator times every
combination of these candidates on both input edges and keeps the fastest by the slower edge, and it
also times every combination of every size, at most 4096, for the best and for the smallest sizes that
the domain allows. A combination with a stage outside h = 0.25 to 8 or outside the domain's slews is
dropped and counted. ``--buffers`` appends inverter pairs at the end of the path where f exceeds 8, where
the best stage count n̂ (from F and inv_1's p, with p + ρ(1 − ln ρ) = 0 and n̂ = ln F / ln ρ) exceeds n
by two or more, or where no combination lies inside the domain (section 9).

The following table gives the cases of ``tests/cases/sizing.txt`` and the sizes that the effort
sizing chose at tt.

.. list-table::
   :header-rows: 1

   * - Case
     - Slew, load
     - Path as given
     - Effort sizing at tt
     - Covers
   * - ``nand_inv``
     - 40 ps, 120 fF
     - inv_1 nand2:B inv
     - inv_1 nand2_2 inv_8
     - nand2 free, past its largest size
   * - ``buf_pair``
     - 60 ps, 80 fF
     - inv_1 buf buf
     - inv_1 buf_8 buf_16
     - two buffer stages, every size a candidate
   * - ``nor_mux``
     - 50 ps, 20 fF
     - inv_1 nor2:A mux2:A0 inv
     - inv_1 nor2_1 mux2_1 inv_2
     - nor2 and mux2 free at the lightest load
   * - ``mux_select``
     - 80 ps, 60 fF
     - buf_2 mux2:S nor2:B inv
     - buf_2 mux2_1 nor2_2 inv_4
     - mux2 S free, nor2 past its largest size splits the stretch
   * - ``xnor_mux``
     - 30 ps, 120 fF
     - xnor2_1 mux2:A1 buf
     - xnor2_1 mux2_2 buf_16
     - a single-size first stage and mux2 A1
   * - ``split_nand3``
     - 40 ps, 100 fF
     - inv_1 nand2:A nand3_1:B inv buf
     - inv_1 nand2_2 nand3_1 inv_2 buf_16
     - nand3_1 of one size splits the path into two stretches
   * - ``above_inv16``
     - 40 ps, 300 fF
     - inv_1 inv inv
     - inv_1 inv_4 inv_16
     - the ideal last inverter (61.9 fF) above inv_16 (42.6 fF)
   * - ``buffered``
     - 40 ps, 200 fF
     - inv_1 inv, ``buffers``
     - inv_1 inv_4 inv_8 inv_16 (two inverters appended)
     - review case 6.3

``walef check`` sizes each case at its corner, runs the three sized paths (the effort sizing, the
smallest sizes and the best of every size) chained in walef's engine at the calculator's side states,
as in section 5.6, and gates the effort sizing's calculator figure against ngspice within the
specification's 10 %. The smallest and best paths are reported beside it and are not gated. The
following table gives the figures at tt from ``lib/check/tt.txt`` of ``make library-checks`` at commit
2786a94, in ps, with the calculator's error against ngspice.

.. csv-table::
   :header: "Case, input", "Effort, calculator", "Effort, ngspice", "Error", "Smallest, ngspice", "Best, ngspice"

   "nand_inv, rise", "160.68", "162.66", "-1.22 %", "205.35", "162.66"
   "nand_inv, fall", "202.07", "204.25", "-1.07 %", "257.93", "204.25"
   "buf_pair, rise", "193.65", "191.24", "+1.26 %", "210.68", "191.24"
   "buf_pair, fall", "192.17", "193.08", "-0.47 %", "225.62", "193.08"
   "nor_mux, rise", "242.51", "247.87", "-2.16 %", "258.24", "247.87"
   "nor_mux, fall", "242.36", "243.86", "-0.61 %", "261.36", "243.86"
   "mux_select, rise", "367.83", "374.43", "-1.76 %", "419.95", "374.43"
   "mux_select, fall", "345.47", "351.77", "-1.79 %", "397.30", "351.77"
   "xnor_mux, rise", "314.97", "310.40", "+1.47 %", "319.62", "310.40"
   "xnor_mux, fall", "338.49", "333.98", "+1.35 %", "343.25", "333.98"
   "split_nand3, rise", "289.71", "293.88", "-1.42 %", "314.36", "293.88"
   "split_nand3, fall", "245.58", "251.42", "-2.32 %", "273.58", "251.42"
   "above_inv16, rise", "180.09", "182.38", "-1.26 %", "212.70", "182.38"
   "above_inv16, fall", "192.62", "195.05", "-1.25 %", "205.68", "195.05"
   "buffered, rise", "175.60", "177.26", "-0.94 %", "209.53", "177.26"
   "buffered, fall", "182.79", "186.48", "-1.98 %", "225.11", "186.48"

With the sixteen gates of the sized paths, the check passed 130 of 130 gates at tt and ff and 124 of
124 at ss (where the calculator does not time ``xnor_a``) in the same run. At every corner the effort sizing chose the same sizes as the best of every combination on all eight
cases, so it leaves nothing against the exhaustive best here. The calculator lies from -2.32 % to
+1.47 % off ngspice at tt, -2.89 % to +1.61 % at ss and -1.59 % to +1.60 % at ff on the sized paths, well
inside the 10 % gate. In ngspice the effort sizing is faster than the smallest sizes by 2.7 %
(``xnor_mux`` falling at tt) to 22.1 % (``nand_inv`` falling at ss) of the smallest path's delay. The
sizes chosen are the same at ss, and at ff ``split_nand3`` takes nand2_1 and ``buffered`` inv_2 where tt
and ss take nand2_2 and inv_4. Before a stage past its sizes split its stretch, the effort sizing
of ``mux_select`` kept inv_8 and lay 22.95 ps above the best at tt (section 9), the one gap seen on these
cases. The ideal of a stretch's first free stage often lies past the largest size of nand2 and nor2
(10.9 fF against nand2_2's 5.7 fF in ``nand_inv``), because the drive strengths of those families stop
at 2.

The tests of sizing are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - ``three_free_stages_by_hand``
     - a fixed stage and three free stages with made-up g, p and sizes into 200 fF: G, H, F, f, each
       ideal input capacitance, n·f + P and n̂ against the figures worked out in its comment
   * - ``stretches_split_at_fixed_stages``, ``a_stage_past_its_sizes_splits_the_stretch``,
       ``ideal_past_the_end_sizes``, ``the_stage_furthest_outside_is_held_first``
     - a stretch with no free stage, a fixed middle stage, and an ideal past the largest and below the
       smallest size, where the end size is taken, named, and starts a stretch of its own, the stage
       furthest outside first, with two made-up paths whose order of holding shows in the result
   * - ``two_stage_family_by_the_load``
     - made-up mux2_1 and mux2_2 of equal C_in, where mux2_2 is chosen into 20 fF and mux2_1 into 2 fF
   * - ``h_on_the_domain_top_is_kept_and_past_it_dropped``
     - a combination at h = 8.0 timed and one at h = 8.01 dropped and counted
   * - ``at_most_4096_combinations``
     - 4096 combinations timed and 4097 refused before any timing
   * - ``fastest_in_either_order``, ``smallest_sizes_in_either_order``, ``nearest_size_in_either_order``
     - the best and the smallest path and the size nearest an ideal, with unequal figures in both
       orders, and ties
   * - ``pairs_for_the_domain_top_and_the_best_count``, ``buffers_where_no_size_fits``
     - f at 8.01 (one pair) and 7.99 (none), n̂ above n by 1.5, 2.5, 3.5 and 4.5 (none, one, one and two
       pairs), and a path that no size fits sized with two inverters appended
   * - ``bad_paths_are_refused``, ``size_refuses_bad_input``
     - ``nand9``, which the kit lacks, and2 of the kit without a fitted size, a garbled path, a free
       first stage, and loads and slews outside the domain, each refused before any timing
   * - ``sizing_file_is_read``, ``garbled_sizing_files_fail_naming_the_line``,
       ``cases_that_cannot_be_sized_fail_with_the_reason``, ``a_failed_chained_run_fails_its_case``,
       ``side_by_side_figures_on_made_up_delays``
     - the check's case file, a case that cannot be sized or whose chained run fails failing the check
       with its reason, and the side-by-side figures against a calculation in the test

6 Results at ss and ff
======================

The slow and fast corners are characterised by ``make libraries`` on the whole cell list, with the same
method, lattice rules and acceptance bound as tt (4.5 % or 1.8 ps at every grid and proof point). The
figures of this section come from ``make libraries`` at commit f8a7cb3 on 8 workers (2026-12-21, 31 min
59.7 s for the three corners and the CI samples), which wrote the domains, libraries, miss lists, effort
tables and check summaries of the nineteen cells committed as 767d390, from its build folders
(``build/libraries/<corner>``) and from its log. Every corner is fitted with the driver edge of
``domains/tt.toml``.

6.1 Domains
-----------

The following table gives the domain of each corner from ``domains/<corner>.toml``. xnor2_1 A>Y with
B = 0, output rise, sets s_max at every corner, as it did over the eight cells of the run of commit
61dbc84. Each domain step made 592 runs over the nineteen cells, against 392 over eight. Every figure
of the table but the runs of the whole fit equals that of the earlier run to the digits given, so the
new cells moved no domain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model section, VDD, temperature
     - mos_tt, 1.20 V, 25 °C
     - mos_ss, 1.08 V, 125 °C
     - mos_ff, 1.32 V, -40 °C
   * - C_in of inv_1 A, rise / fall
     - 3.297 fF / 3.148 fF
     - 3.074 fF / 2.962 fF
     - 3.517 fF / 3.390 fF
   * - s_ref
     - 45.70 ps
     - 67.46 ps
     - 33.01 ps
   * - slew axis (s_ref / 4 to s_max)
     - 11.42 ps to 400.21 ps
     - 16.86 ps to 586.12 ps
     - 8.25 ps to 271.40 ps
   * - input slew of the probe round that set s_max
     - 398.42 ps
     - 583.57 ps
     - 270.06 ps
   * - h of buf_8 driving inv_1 (C_in of buf_8 A)
     - 0.349 (9.229 fF)
     - 0.349 (8.648 fF)
     - 0.350 (9.855 fF)
   * - runs of the whole fit, of its budget of 17,400
     - 14,917
     - 14,389
     - 14,389
   * - runs of the CI sample, of its budget of 3,000
     - (fitted whole)
     - 2,245
     - 2,245

6.2 Accuracy at ss
------------------

No arc edge missed at ss (``lib/misses/ss.txt`` lists none), and every pin of the nineteen cells stands
in the library. Every cell held at 8 × 8. The largest error over every grid and proof point is 0.979 of
the bound (mux2_1 A1>X, A0 = 0, S = 1, output fall, its written delay 4.40 % low), the case of mux2_1's
concave delay named in section 4.3 and the thinnest margin of the three corners. The eleven new cells
reach at most 0.673 (mux2_2 A1>X, A0 = 1, S = 1, output rise). Of the 80 rows of the eight earlier
cells, 23 differ from those of the run of commit 61dbc84, by at most 0.049 in share of the bound
(nand3_1 B>Y, output fall, 0.203 to 0.154). The following table gives the worst proof-point error of
every side state and output edge (``build/libraries/ss/accuracy.md``).

.. csv-table::
   :header: "Cell", "Pin", "Side state", "Output", "Delay, model", "Delay, table", "Slew, model", "Slew, table", "Share of bound"
   :widths: 8, 6, 14, 5, 12, 12, 12, 12, 6

   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",rise,-0.76 % (-1.70 ps),-1.10 % (-3.73 ps),+0.20 % (+0.24 ps),+0.35 % (+0.43 ps),0.245
   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",fall,-1.67 % (-3.13 ps),-1.85 % (-3.47 ps),+0.41 % (+0.35 ps),+0.56 % (+0.59 ps),0.412
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",rise,-0.66 % (-2.55 ps),-1.03 % (-3.99 ps),-0.26 % (-1.09 ps),+0.34 % (+0.37 ps),0.230
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",fall,-1.62 % (-2.99 ps),-1.82 % (-3.36 ps),-0.38 % (-0.79 ps),+0.49 % (+0.50 ps),0.405
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",rise,-0.72 % (-2.16 ps),-1.00 % (-3.59 ps),-0.20 % (-0.19 ps),+0.32 % (+0.32 ps),0.223
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",fall,-1.64 % (-3.01 ps),-1.84 % (-3.38 ps),+0.38 % (+0.32 ps),+0.55 % (+0.56 ps),0.409
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",rise,-0.67 % (-1.64 ps),-0.99 % (-3.62 ps),-0.20 % (-0.22 ps),+0.33 % (+0.30 ps),0.219
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",fall,-1.46 % (-2.07 ps),-1.80 % (-5.27 ps),-0.20 % (-0.37 ps),+0.35 % (+0.32 ps),0.399
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",rise,+0.70 % (+2.27 ps),-0.81 % (-3.39 ps),-0.25 % (-0.44 ps),+0.29 % (+1.39 ps),0.180
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",fall,-1.44 % (-1.91 ps),-1.79 % (-5.17 ps),-0.26 % (-0.43 ps),+0.39 % (+0.37 ps),0.397
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",rise,-0.68 % (-2.68 ps),-1.05 % (-3.68 ps),-0.22 % (-0.97 ps),+0.32 % (+0.35 ps),0.234
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",fall,-1.46 % (-1.93 ps),-1.81 % (-5.23 ps),+0.17 % (+0.13 ps),+0.33 % (+0.29 ps),0.403
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",rise,-0.59 % (-1.00 ps),-1.09 % (-2.87 ps),+0.22 % (+0.18 ps),+0.41 % (+0.33 ps),0.243
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",fall,-1.02 % (-1.72 ps),-1.37 % (-2.57 ps),+0.54 % (+0.29 ps),+0.72 % (+0.40 ps),0.305
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",rise,-0.59 % (-1.42 ps),-0.72 % (-1.73 ps),+0.22 % (+0.35 ps),+0.39 % (+1.71 ps),0.159
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",fall,-0.94 % (-1.59 ps),-1.27 % (-2.16 ps),+0.36 % (+0.33 ps),+0.60 % (+0.75 ps),0.283
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",rise,+0.61 % (+1.40 ps),-0.74 % (-1.55 ps),-0.22 % (-0.23 ps),+0.36 % (+1.54 ps),0.164
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",fall,-0.95 % (-1.60 ps),-1.29 % (-2.18 ps),+0.52 % (+0.27 ps),+0.69 % (+0.38 ps),0.287
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",rise,-0.57 % (-1.41 ps),-0.98 % (-2.85 ps),-0.15 % (-0.29 ps),+0.29 % (+0.25 ps),0.217
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",fall,-0.79 % (-1.05 ps),-1.18 % (-2.84 ps),+0.25 % (+0.13 ps),+0.41 % (+0.45 ps),0.263
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",rise,-0.48 % (-1.30 ps),-0.80 % (-3.16 ps),-0.33 % (-0.67 ps),+0.37 % (+1.77 ps),0.177
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",fall,-0.83 % (-1.05 ps),-1.36 % (-3.65 ps),+0.19 % (+0.16 ps),+0.35 % (+0.60 ps),0.302
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",rise,-0.56 % (-1.37 ps),-0.82 % (-2.65 ps),-0.18 % (-0.34 ps),+0.36 % (+1.66 ps),0.182
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",fall,-0.84 % (-1.06 ps),-1.38 % (-3.68 ps),-0.22 % (-0.13 ps),+0.40 % (+0.44 ps),0.306
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",rise,-1.04 % (-4.01 ps),-1.63 % (-6.28 ps),+0.72 % (+0.39 ps),+0.92 % (+0.50 ps),0.363
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",fall,-0.66 % (-0.50 ps),-1.44 % (-2.11 ps),+0.58 % (+0.21 ps),+0.94 % (+0.35 ps),0.319
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",rise,-1.18 % (-3.61 ps),-1.48 % (-3.65 ps),+0.37 % (+0.37 ps),+0.51 % (+0.59 ps),0.328
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",fall,-0.67 % (-0.51 ps),-1.48 % (-2.19 ps),-0.95 % (-0.78 ps),-1.37 % (-1.13 ps),0.329
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",rise,+1.20 % (+0.84 ps),-1.61 % (-1.81 ps),-0.61 % (-0.52 ps),+0.75 % (+0.55 ps),0.358
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",fall,-0.69 % (-0.52 ps),-1.49 % (-2.18 ps),+0.55 % (+0.21 ps),+0.92 % (+0.34 ps),0.330
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",rise,-1.26 % (-5.75 ps),-1.55 % (-7.04 ps),+0.33 % (+0.33 ps),+0.48 % (+0.55 ps),0.344
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",fall,-0.66 % (-0.50 ps),-1.49 % (-2.21 ps),-0.97 % (-0.80 ps),-1.39 % (-1.14 ps),0.332
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",rise,-1.21 % (-2.54 ps),-1.51 % (-3.18 ps),-0.43 % (-0.90 ps),+0.49 % (+0.62 ps),0.337
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",fall,-0.66 % (-0.50 ps),-1.48 % (-2.21 ps),+1.12 % (+0.44 ps),+1.37 % (+0.54 ps),0.330
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",rise,-1.29 % (-3.55 ps),-1.64 % (-2.96 ps),-0.38 % (-0.89 ps),+0.44 % (+0.52 ps),0.364
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",fall,-0.68 % (-0.52 ps),-1.51 % (-2.23 ps),-0.96 % (-0.78 ps),-1.36 % (-1.11 ps),0.335
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",rise,+1.37 % (+1.02 ps),-1.65 % (-7.13 ps),+0.56 % (+0.39 ps),+0.70 % (+0.48 ps),0.367
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",fall,-0.69 % (-0.52 ps),-1.45 % (-2.13 ps),-0.52 % (-0.76 ps),+0.92 % (+0.34 ps),0.323
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",rise,-1.29 % (-3.55 ps),-1.64 % (-2.96 ps),-0.37 % (-0.89 ps),+0.44 % (+0.52 ps),0.364
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",fall,-0.68 % (-0.52 ps),-1.51 % (-2.23 ps),-0.96 % (-0.78 ps),-1.36 % (-1.11 ps),0.335
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",rise,+1.36 % (+1.11 ps),-1.69 % (-6.22 ps),-0.47 % (-0.44 ps),+0.51 % (+0.44 ps),0.375
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",fall,-0.70 % (-0.53 ps),-1.53 % (-2.25 ps),+0.54 % (+0.20 ps),+0.90 % (+0.33 ps),0.340
   buf_1,A>X,,rise,-1.35 % (-3.12 ps),-1.96 % (-4.29 ps),+0.50 % (+0.13 ps),+0.63 % (+0.52 ps),0.435
   buf_1,A>X,,fall,-1.86 % (-2.22 ps),-2.21 % (-5.07 ps),-0.43 % (-0.18 ps),+0.51 % (+0.24 ps),0.491
   buf_2,A>X,,rise,-1.68 % (-2.21 ps),-2.09 % (-5.04 ps),+0.68 % (+0.17 ps),+0.64 % (+0.24 ps),0.465
   buf_2,A>X,,fall,-2.11 % (-2.91 ps),-2.33 % (-3.21 ps),+0.59 % (+0.15 ps),+0.47 % (+0.22 ps),0.518
   buf_4,A>X,,rise,-1.88 % (-2.77 ps),-2.03 % (-3.00 ps),-0.66 % (-0.20 ps),+0.98 % (+0.25 ps),0.452
   buf_4,A>X,,fall,-1.68 % (-1.91 ps),-2.01 % (-5.00 ps),-0.42 % (-0.16 ps),+0.51 % (+0.20 ps),0.446
   buf_8,A>X,,rise,-1.62 % (-1.70 ps),-1.97 % (-4.49 ps),+0.48 % (+0.20 ps),+0.66 % (+0.27 ps),0.438
   buf_8,A>X,,fall,-1.83 % (-2.09 ps),-2.06 % (-2.71 ps),-0.49 % (-0.18 ps),-0.58 % (-0.22 ps),0.457
   buf_16,A>X,,rise,-1.61 % (-1.64 ps),-1.98 % (-4.71 ps),+0.43 % (+0.17 ps),+0.62 % (+0.25 ps),0.441
   buf_16,A>X,,fall,-1.80 % (-2.00 ps),-2.03 % (-4.97 ps),+0.51 % (+0.20 ps),-0.61 % (-0.23 ps),0.451
   inv_1,A>Y,,rise,-0.82 % (-0.92 ps),-1.76 % (-2.29 ps),+0.52 % (+0.83 ps),-1.07 % (-0.99 ps),0.391
   inv_1,A>Y,,fall,-0.99 % (-0.48 ps),-1.75 % (-2.29 ps),+0.56 % (+0.79 ps),-1.07 % (-0.91 ps),0.388
   inv_2,A>Y,,rise,-1.03 % (-1.03 ps),-1.97 % (-2.31 ps),-0.48 % (-0.41 ps),-1.21 % (-1.17 ps),0.438
   inv_2,A>Y,,fall,-1.16 % (-0.51 ps),-1.93 % (-2.30 ps),+0.59 % (+0.27 ps),-1.17 % (-0.93 ps),0.429
   inv_4,A>Y,,rise,-1.07 % (-1.03 ps),-2.01 % (-2.28 ps),-0.47 % (-0.39 ps),-1.23 % (-1.16 ps),0.447
   inv_4,A>Y,,fall,-1.22 % (-0.52 ps),-2.05 % (-2.36 ps),+0.59 % (+0.26 ps),-1.14 % (-0.99 ps),0.455
   inv_8,A>Y,,rise,-1.10 % (-1.04 ps),-2.04 % (-2.27 ps),-0.47 % (-0.39 ps),-1.25 % (-1.17 ps),0.453
   inv_8,A>Y,,fall,-1.23 % (-0.51 ps),-2.06 % (-2.35 ps),+0.54 % (+0.24 ps),-1.13 % (-0.97 ps),0.458
   inv_16,A>Y,,rise,-1.11 % (-1.04 ps),-2.05 % (-2.26 ps),-0.46 % (-0.38 ps),-1.25 % (-1.16 ps),0.455
   inv_16,A>Y,,fall,-1.24 % (-0.96 ps),-2.04 % (-2.30 ps),+0.53 % (+0.23 ps),-1.10 % (-0.94 ps),0.452
   mux2_1,A0>X,"A1=0, S=0",rise,-1.89 % (-3.52 ps),-2.06 % (-6.10 ps),+0.55 % (+0.48 ps),+0.63 % (+0.54 ps),0.458
   mux2_1,A0>X,"A1=0, S=0",fall,-4.30 % (-10.67 ps),-4.39 % (-10.90 ps),+1.55 % (+1.44 ps),-1.55 % (-0.84 ps),0.976
   mux2_1,A0>X,"A1=1, S=0",rise,-3.17 % (-5.77 ps),-3.36 % (-9.71 ps),-1.15 % (-0.49 ps),+1.19 % (+1.06 ps),0.746
   mux2_1,A0>X,"A1=1, S=0",fall,-2.71 % (-6.79 ps),-2.81 % (-7.04 ps),+0.66 % (+0.24 ps),+0.82 % (+0.29 ps),0.625
   mux2_1,A1>X,"A0=0, S=1",rise,-1.89 % (-3.51 ps),-2.07 % (-6.12 ps),+0.54 % (+0.47 ps),+0.62 % (+0.53 ps),0.460
   mux2_1,A1>X,"A0=0, S=1",fall,-4.31 % (-10.70 ps),-4.40 % (-10.93 ps),+1.57 % (+1.46 ps),-1.56 % (-0.86 ps),0.979
   mux2_1,A1>X,"A0=1, S=1",rise,-3.17 % (-5.77 ps),-3.38 % (-9.79 ps),-1.14 % (-0.49 ps),+1.18 % (+1.06 ps),0.752
   mux2_1,A1>X,"A0=1, S=1",fall,-2.71 % (-6.77 ps),-2.81 % (-7.02 ps),+0.67 % (+0.24 ps),+0.83 % (+0.30 ps),0.623
   mux2_1,S>X,"A0=1, A1=0",rise,-1.46 % (-3.38 ps),-1.52 % (-3.54 ps),+0.54 % (+0.51 ps),+0.59 % (+0.56 ps),0.338
   mux2_1,S>X,"A0=1, A1=0",fall,-2.24 % (-6.10 ps),-2.26 % (-6.58 ps),+0.63 % (+0.75 ps),-0.64 % (-0.32 ps),0.506
   mux2_1,S>X,"A0=0, A1=1",rise,-1.88 % (-3.08 ps),-1.92 % (-5.88 ps),-0.58 % (-0.27 ps),+0.66 % (+0.62 ps),0.426
   mux2_1,S>X,"A0=0, A1=1",fall,-2.67 % (-6.14 ps),-2.70 % (-9.93 ps),-0.71 % (-0.36 ps),+0.65 % (+0.81 ps),0.607
   mux2_2,A0>X,"A1=0, S=0",rise,-1.90 % (-4.07 ps),-2.06 % (-4.42 ps),+0.75 % (+0.24 ps),+1.04 % (+0.33 ps),0.457
   mux2_2,A0>X,"A1=0, S=0",fall,-2.88 % (-7.35 ps),-2.96 % (-7.55 ps),-1.33 % (-0.87 ps),-1.27 % (-0.77 ps),0.663
   mux2_2,A0>X,"A1=1, S=0",rise,-2.89 % (-5.24 ps),-3.02 % (-6.27 ps),+1.22 % (+0.79 ps),-1.15 % (-0.48 ps),0.672
   mux2_2,A0>X,"A1=1, S=0",fall,-2.02 % (-5.32 ps),-2.16 % (-6.55 ps),+0.78 % (+0.52 ps),+0.63 % (+0.44 ps),0.481
   mux2_2,A1>X,"A0=0, S=1",rise,-1.92 % (-4.12 ps),-2.08 % (-4.47 ps),+0.72 % (+0.23 ps),+1.00 % (+0.31 ps),0.463
   mux2_2,A1>X,"A0=0, S=1",fall,-2.88 % (-7.35 ps),-2.96 % (-7.56 ps),-1.34 % (-0.88 ps),-1.27 % (-0.78 ps),0.663
   mux2_2,A1>X,"A0=1, S=1",rise,-2.88 % (-5.22 ps),-3.03 % (-6.29 ps),+1.22 % (+0.79 ps),-1.14 % (-0.47 ps),0.673
   mux2_2,A1>X,"A0=1, S=1",fall,-2.01 % (-5.29 ps),-2.15 % (-6.52 ps),+0.79 % (+0.53 ps),+0.62 % (+0.44 ps),0.478
   mux2_2,S>X,"A0=1, A1=0",rise,-1.92 % (-4.73 ps),-1.98 % (-4.88 ps),+0.59 % (+0.50 ps),+0.59 % (+0.50 ps),0.440
   mux2_2,S>X,"A0=1, A1=0",fall,-2.19 % (-6.06 ps),-2.21 % (-6.53 ps),+0.50 % (+0.44 ps),-0.56 % (-0.29 ps),0.491
   mux2_2,S>X,"A0=0, A1=1",rise,-2.41 % (-4.29 ps),-2.57 % (-7.07 ps),-0.64 % (-0.29 ps),+0.63 % (+0.54 ps),0.572
   mux2_2,S>X,"A0=0, A1=1",fall,-2.63 % (-6.15 ps),-2.72 % (-8.88 ps),+0.80 % (+0.70 ps),+0.65 % (+0.58 ps),0.605
   nand2_1,A>Y,"B=1",rise,-0.69 % (-0.55 ps),-1.40 % (-1.96 ps),-0.55 % (-0.21 ps),-0.87 % (-0.60 ps),0.312
   nand2_1,A>Y,"B=1",fall,-0.90 % (-2.46 ps),-1.52 % (-5.12 ps),+0.69 % (+0.27 ps),+0.95 % (+0.37 ps),0.338
   nand2_1,B>Y,"A=1",rise,-0.78 % (-1.10 ps),-1.56 % (-2.20 ps),+0.67 % (+0.27 ps),+0.93 % (+0.37 ps),0.347
   nand2_1,B>Y,"A=1",fall,-0.61 % (-0.51 ps),-1.14 % (-2.10 ps),+0.48 % (+0.19 ps),+0.64 % (+0.25 ps),0.254
   nand2_2,A>Y,"B=1",rise,-0.90 % (-0.64 ps),-1.65 % (-2.05 ps),-0.45 % (-0.28 ps),-1.01 % (-0.63 ps),0.367
   nand2_2,A>Y,"B=1",fall,-0.94 % (-2.41 ps),-1.47 % (-4.65 ps),-0.62 % (-0.27 ps),-0.85 % (-0.83 ps),0.326
   nand2_2,B>Y,"A=1",rise,-0.71 % (-0.56 ps),-1.48 % (-2.16 ps),+0.50 % (+0.21 ps),-0.85 % (-0.82 ps),0.329
   nand2_2,B>Y,"A=1",fall,-0.72 % (-0.61 ps),-1.24 % (-2.07 ps),-0.54 % (-0.15 ps),+0.51 % (+0.20 ps),0.275
   nand3_1,A>Y,"B=1, C=1",rise,-0.56 % (-0.46 ps),-1.28 % (-1.92 ps),+0.66 % (+0.25 ps),+0.95 % (+0.37 ps),0.284
   nand3_1,A>Y,"B=1, C=1",fall,+1.17 % (+0.87 ps),-1.55 % (-6.24 ps),-0.52 % (-0.70 ps),+0.64 % (+0.38 ps),0.345
   nand3_1,B>Y,"A=1, C=1",rise,-0.60 % (-0.65 ps),-1.26 % (-1.91 ps),+0.80 % (+0.31 ps),+1.03 % (+0.40 ps),0.279
   nand3_1,B>Y,"A=1, C=1",fall,-0.41 % (-0.62 ps),-0.69 % (-1.38 ps),-0.33 % (-0.22 ps),+0.39 % (+0.28 ps),0.154
   nand3_1,C>Y,"A=1, B=1",rise,-0.96 % (-1.10 ps),-1.37 % (-2.30 ps),+0.95 % (+0.38 ps),+1.16 % (+0.46 ps),0.306
   nand3_1,C>Y,"A=1, B=1",fall,-0.71 % (-1.13 ps),-0.98 % (-2.50 ps),+0.20 % (+0.17 ps),+0.35 % (+0.24 ps),0.218
   nor2_1,A>Y,"B=0",rise,-0.97 % (-1.60 ps),-1.54 % (-3.36 ps),+0.47 % (+0.21 ps),+0.61 % (+0.28 ps),0.343
   nor2_1,A>Y,"B=0",fall,-0.90 % (-0.72 ps),-1.30 % (-1.28 ps),+0.66 % (+0.22 ps),-0.88 % (-0.91 ps),0.289
   nor2_1,B>Y,"A=0",rise,-1.16 % (-4.42 ps),-1.78 % (-6.76 ps),+0.71 % (+0.32 ps),+0.92 % (+0.42 ps),0.396
   nor2_1,B>Y,"A=0",fall,-0.89 % (-0.65 ps),-1.48 % (-1.35 ps),-0.51 % (-0.73 ps),-0.89 % (-0.54 ps),0.330
   nor2_2,A>Y,"B=0",rise,-1.14 % (-0.99 ps),-1.56 % (-3.07 ps),+0.48 % (+0.21 ps),+0.62 % (+0.27 ps),0.347
   nor2_2,A>Y,"B=0",fall,-0.87 % (-0.64 ps),-1.53 % (-2.29 ps),-0.47 % (-0.42 ps),-0.95 % (-0.91 ps),0.340
   nor2_2,B>Y,"A=0",rise,-1.13 % (-3.99 ps),-1.86 % (-6.54 ps),-0.94 % (-0.44 ps),+0.86 % (+0.37 ps),0.413
   nor2_2,B>Y,"A=0",fall,-1.07 % (-0.49 ps),-1.79 % (-1.44 ps),+0.54 % (+0.72 ps),-0.96 % (-0.52 ps),0.398
   xnor2_1,A>Y,"B=0",rise,-1.02 % (-1.56 ps),-1.46 % (-4.15 ps),-0.13 % (-0.28 ps),+0.37 % (+1.77 ps),0.323
   xnor2_1,A>Y,"B=0",fall,-0.96 % (-1.24 ps),-1.48 % (-3.98 ps),-0.22 % (-0.13 ps),+0.37 % (+1.27 ps),0.329
   xnor2_1,A>Y,"B=1",rise,-1.50 % (-2.26 ps),-1.77 % (-5.46 ps),-0.39 % (-0.23 ps),+0.46 % (+0.46 ps),0.392
   xnor2_1,A>Y,"B=1",fall,-1.04 % (-2.05 ps),-1.22 % (-3.71 ps),-0.15 % (-0.07 ps),+0.26 % (+0.26 ps),0.271
   xnor2_1,B>Y,"A=0",rise,-1.21 % (-3.23 ps),-1.64 % (-2.61 ps),-0.42 % (-0.33 ps),-0.57 % (-0.85 ps),0.364
   xnor2_1,B>Y,"A=0",fall,-1.19 % (-1.32 ps),-1.68 % (-4.02 ps),-0.40 % (-0.17 ps),+0.44 % (+1.30 ps),0.373
   xnor2_1,B>Y,"A=1",rise,-1.70 % (-2.88 ps),-1.81 % (-3.06 ps),-0.55 % (-0.24 ps),+0.48 % (+0.47 ps),0.403
   xnor2_1,B>Y,"A=1",fall,-0.59 % (-1.67 ps),-1.11 % (-3.14 ps),-0.25 % (-0.17 ps),+0.35 % (+0.48 ps),0.246

6.3 Accuracy at ff
------------------

No arc edge missed at ff (``lib/misses/ff.txt`` lists none), and every pin of the nineteen cells stands
in the library. Every cell held at 8 × 8. The largest error is 0.967 of the bound, on mux2_1 A0>X
(A1 = 0, S = 0) and A1>X (A0 = 0, S = 1), output fall, which tie to three digits, with their written
delays 4.35 % low. The eleven new cells reach at most 0.688 (mux2_2 A0>X, A1 = 1, S = 0, output rise).
Of the 80 rows of the eight earlier cells, 45 differ from those of the run of commit 61dbc84, by at most
0.025 in share of the bound (a221oi_1 B2>Y, A1 = 1, A2 = 0, B1 = 1, C1 = 0, output fall, 0.283 to
0.308). The following table gives the worst proof-point error of every side state and output edge
(``build/libraries/ff/accuracy.md``).

.. csv-table::
   :header: "Cell", "Pin", "Side state", "Output", "Delay, model", "Delay, table", "Slew, model", "Slew, table", "Share of bound"
   :widths: 8, 6, 14, 5, 12, 12, 12, 12, 6

   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",rise,-1.04 % (-1.12 ps),-1.50 % (-1.72 ps),+0.17 % (+0.10 ps),+0.36 % (+0.20 ps),0.334
   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",fall,-1.67 % (-1.36 ps),-1.98 % (-1.41 ps),-0.38 % (-0.15 ps),+0.53 % (+0.32 ps),0.440
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",rise,-0.82 % (-0.92 ps),-1.02 % (-1.53 ps),-0.15 % (-0.07 ps),+0.27 % (+0.54 ps),0.228
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",fall,-1.61 % (-1.29 ps),-1.87 % (-1.50 ps),+0.33 % (+0.16 ps),+0.43 % (+0.24 ps),0.416
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",rise,+1.03 % (+0.98 ps),-1.24 % (-1.47 ps),-0.17 % (-0.09 ps),+0.35 % (+0.19 ps),0.276
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",fall,-1.70 % (-1.18 ps),-2.04 % (-1.41 ps),+0.46 % (+0.15 ps),+0.56 % (+0.33 ps),0.453
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",rise,+0.82 % (+0.86 ps),-1.14 % (-1.62 ps),-0.10 % (-0.05 ps),+0.27 % (+0.17 ps),0.253
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",fall,-1.54 % (-0.96 ps),-1.92 % (-2.22 ps),+0.23 % (+0.09 ps),+0.36 % (+0.14 ps),0.427
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",rise,-0.75 % (-0.89 ps),-1.08 % (-1.56 ps),-0.17 % (-0.15 ps),+0.25 % (+0.55 ps),0.241
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",fall,-1.45 % (-0.89 ps),-1.85 % (-2.11 ps),+0.23 % (+0.10 ps),+0.36 % (+0.16 ps),0.411
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",rise,+0.85 % (+0.92 ps),-1.02 % (-1.55 ps),-0.12 % (-0.06 ps),+0.26 % (+0.15 ps),0.228
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",fall,-1.51 % (-0.92 ps),-1.91 % (-2.16 ps),+0.20 % (+0.07 ps),+0.34 % (+0.12 ps),0.424
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",rise,-0.86 % (-0.59 ps),-1.12 % (-1.09 ps),-0.46 % (-0.15 ps),+0.36 % (+0.19 ps),0.248
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",fall,-0.98 % (-0.86 ps),-1.36 % (-1.41 ps),-0.37 % (-0.36 ps),+0.58 % (+0.29 ps),0.302
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",rise,+0.68 % (+0.66 ps),-0.68 % (-0.67 ps),-0.22 % (-0.23 ps),+0.34 % (+0.16 ps),0.152
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",fall,-0.97 % (-0.71 ps),-1.42 % (-0.87 ps),-0.34 % (-0.39 ps),+0.51 % (+0.30 ps),0.315
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",rise,+0.70 % (+0.67 ps),-0.80 % (-0.56 ps),+0.25 % (+0.11 ps),+0.39 % (+0.16 ps),0.178
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",fall,-0.90 % (-0.66 ps),-1.30 % (-0.95 ps),+0.64 % (+0.15 ps),+0.59 % (+0.30 ps),0.290
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",rise,-0.73 % (-0.57 ps),-1.00 % (-1.11 ps),+0.19 % (+0.07 ps),+0.32 % (+0.13 ps),0.222
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",fall,-0.80 % (-0.44 ps),-1.27 % (-1.32 ps),+0.31 % (+0.08 ps),+0.34 % (+0.18 ps),0.282
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",rise,-0.56 % (-0.62 ps),-0.82 % (-1.29 ps),-0.22 % (-0.21 ps),+0.30 % (+0.66 ps),0.182
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",fall,-0.85 % (-0.47 ps),-1.38 % (-1.28 ps),+0.19 % (+0.07 ps),+0.33 % (+0.20 ps),0.308
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",rise,-0.55 % (-0.54 ps),-0.86 % (-1.07 ps),-0.20 % (-0.22 ps),+0.30 % (+0.14 ps),0.191
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",fall,-0.88 % (-0.48 ps),-1.43 % (-1.31 ps),+0.32 % (+0.08 ps),+0.33 % (+0.34 ps),0.319
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",rise,-0.94 % (-1.53 ps),-1.59 % (-2.58 ps),+0.78 % (+0.21 ps),+0.70 % (+0.30 ps),0.353
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",fall,+0.68 % (+0.29 ps),-1.47 % (-0.80 ps),-0.37 % (-0.15 ps),-0.88 % (-0.39 ps),0.327
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",rise,+1.29 % (+0.47 ps),-1.49 % (-1.53 ps),-0.63 % (-0.26 ps),+0.58 % (+0.22 ps),0.331
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",fall,-0.66 % (-0.32 ps),-1.48 % (-0.82 ps),+0.42 % (+0.13 ps),-0.56 % (-0.32 ps),0.328
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",rise,+1.17 % (+0.43 ps),-1.49 % (-2.72 ps),+0.90 % (+0.26 ps),+1.03 % (+0.30 ps),0.331
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",fall,-0.68 % (-0.33 ps),-1.54 % (-0.84 ps),-0.37 % (-0.15 ps),-0.85 % (-0.38 ps),0.343
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",rise,-1.29 % (-2.51 ps),-1.60 % (-3.11 ps),-0.64 % (-0.26 ps),+0.53 % (+0.20 ps),0.356
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",fall,-0.66 % (-0.32 ps),-1.46 % (-0.81 ps),+0.43 % (+0.13 ps),-0.56 % (-0.36 ps),0.325
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",rise,-1.21 % (-1.03 ps),-1.57 % (-1.34 ps),-0.33 % (-0.39 ps),+0.40 % (+0.23 ps),0.349
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",fall,-0.61 % (-0.30 ps),-1.45 % (-0.82 ps),+0.77 % (+0.15 ps),-0.57 % (-0.45 ps),0.322
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",rise,-1.38 % (-1.59 ps),-1.63 % (-1.17 ps),+0.26 % (+0.14 ps),-0.51 % (-0.44 ps),0.361
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",fall,-0.68 % (-0.33 ps),-1.51 % (-0.84 ps),+0.45 % (+0.13 ps),-0.60 % (-0.38 ps),0.335
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",rise,+1.63 % (+0.50 ps),-1.58 % (-2.91 ps),-0.55 % (-0.85 ps),+0.83 % (+0.24 ps),0.351
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",fall,-0.68 % (-0.33 ps),-1.52 % (-0.83 ps),-0.39 % (-0.16 ps),-0.86 % (-0.38 ps),0.338
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",rise,-1.38 % (-1.59 ps),-1.63 % (-1.17 ps),+0.26 % (+0.14 ps),-0.51 % (-0.44 ps),0.361
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",fall,-0.68 % (-0.33 ps),-1.51 % (-0.84 ps),+0.45 % (+0.13 ps),-0.60 % (-0.38 ps),0.335
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",rise,+1.82 % (+0.61 ps),-1.66 % (-2.58 ps),-0.72 % (-0.33 ps),+0.72 % (+0.26 ps),0.369
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",fall,-0.74 % (-0.36 ps),-1.54 % (-0.84 ps),-0.38 % (-0.16 ps),-0.83 % (-0.37 ps),0.343
   buf_1,A>X,,rise,-1.77 % (-0.87 ps),-2.20 % (-1.98 ps),-0.51 % (-0.12 ps),+0.55 % (+0.21 ps),0.489
   buf_1,A>X,,fall,-2.05 % (-1.03 ps),-2.46 % (-2.17 ps),+1.01 % (+0.13 ps),+0.37 % (+0.17 ps),0.547
   buf_2,A>X,,rise,-1.95 % (-0.95 ps),-2.28 % (-2.16 ps),-0.54 % (-0.11 ps),+0.53 % (+0.20 ps),0.507
   buf_2,A>X,,fall,-2.31 % (-1.18 ps),-2.44 % (-1.25 ps),-0.44 % (-0.10 ps),+0.48 % (+0.10 ps),0.543
   buf_4,A>X,,rise,-2.03 % (-1.28 ps),-2.21 % (-1.40 ps),-0.36 % (-0.10 ps),-0.58 % (-0.14 ps),0.491
   buf_4,A>X,,fall,-1.89 % (-0.93 ps),-2.16 % (-2.09 ps),-0.47 % (-0.10 ps),-0.61 % (-0.13 ps),0.480
   buf_8,A>X,,rise,-1.82 % (-0.83 ps),-2.13 % (-2.05 ps),-0.61 % (-0.13 ps),-0.79 % (-0.17 ps),0.473
   buf_8,A>X,,fall,-2.05 % (-1.01 ps),-2.26 % (-2.21 ps),-0.50 % (-0.11 ps),-0.65 % (-0.14 ps),0.501
   buf_16,A>X,,rise,-1.78 % (-0.79 ps),-2.08 % (-1.86 ps),-0.59 % (-0.13 ps),-0.79 % (-0.17 ps),0.461
   buf_16,A>X,,fall,-2.01 % (-0.97 ps),-2.22 % (-2.14 ps),-0.60 % (-0.13 ps),-0.79 % (-0.16 ps),0.494
   inv_1,A>Y,,rise,-0.93 % (-0.37 ps),-1.66 % (-0.66 ps),-0.25 % (-0.10 ps),-0.96 % (-0.43 ps),0.366
   inv_1,A>Y,,fall,-0.97 % (-0.42 ps),-1.71 % (-0.85 ps),+0.35 % (+0.15 ps),-0.97 % (-0.39 ps),0.381
   inv_2,A>Y,,rise,-1.20 % (-0.43 ps),-1.83 % (-0.79 ps),+0.26 % (+0.18 ps),-1.02 % (-0.43 ps),0.406
   inv_2,A>Y,,fall,-1.18 % (-0.46 ps),-1.91 % (-0.87 ps),+0.33 % (+0.20 ps),-0.99 % (-0.38 ps),0.424
   inv_4,A>Y,,rise,+1.05 % (+0.88 ps),-1.77 % (-0.73 ps),-0.31 % (-0.11 ps),-1.03 % (-0.42 ps),0.392
   inv_4,A>Y,,fall,-1.28 % (-0.48 ps),-1.99 % (-0.88 ps),-0.34 % (-0.21 ps),-1.09 % (-0.40 ps),0.443
   inv_8,A>Y,,rise,+1.07 % (+0.88 ps),-1.93 % (-0.79 ps),+0.27 % (+0.18 ps),-1.02 % (-0.41 ps),0.429
   inv_8,A>Y,,fall,-1.19 % (-0.65 ps),-1.97 % (-0.86 ps),-0.32 % (-0.19 ps),-1.05 % (-0.39 ps),0.437
   inv_16,A>Y,,rise,-1.36 % (-0.46 ps),-2.00 % (-0.81 ps),+0.27 % (+0.17 ps),-1.04 % (-0.42 ps),0.444
   inv_16,A>Y,,fall,-1.35 % (-0.50 ps),-2.05 % (-0.89 ps),+0.30 % (+0.17 ps),-0.99 % (-0.36 ps),0.456
   mux2_1,A0>X,"A1=0, S=0",rise,-2.40 % (-1.92 ps),-2.50 % (-2.00 ps),+0.45 % (+0.18 ps),+0.52 % (+0.21 ps),0.556
   mux2_1,A0>X,"A1=0, S=0",fall,-4.24 % (-4.32 ps),-4.35 % (-4.44 ps),+0.97 % (+0.40 ps),+0.89 % (+0.37 ps),0.967
   mux2_1,A0>X,"A1=1, S=0",rise,-3.58 % (-2.78 ps),-3.68 % (-2.86 ps),+0.80 % (+0.34 ps),+0.87 % (+0.37 ps),0.819
   mux2_1,A0>X,"A1=1, S=0",fall,-3.00 % (-3.10 ps),-3.12 % (-3.23 ps),-0.65 % (-0.16 ps),+0.42 % (+0.16 ps),0.694
   mux2_1,A1>X,"A0=0, S=1",rise,-2.40 % (-1.92 ps),-2.50 % (-2.00 ps),+0.45 % (+0.18 ps),+0.52 % (+0.21 ps),0.556
   mux2_1,A1>X,"A0=0, S=1",fall,-4.24 % (-4.32 ps),-4.35 % (-4.44 ps),+0.99 % (+0.41 ps),+0.90 % (+0.37 ps),0.967
   mux2_1,A1>X,"A0=1, S=1",rise,-3.59 % (-2.79 ps),-3.69 % (-2.87 ps),-1.56 % (-0.32 ps),+0.86 % (+0.36 ps),0.821
   mux2_1,A1>X,"A0=1, S=1",fall,-2.99 % (-3.09 ps),-3.12 % (-3.22 ps),-0.65 % (-0.16 ps),+0.42 % (+0.16 ps),0.693
   mux2_1,S>X,"A0=1, A1=0",rise,-1.75 % (-1.65 ps),-1.81 % (-1.78 ps),-0.84 % (-0.19 ps),+0.46 % (+0.25 ps),0.405
   mux2_1,S>X,"A0=1, A1=0",fall,-2.46 % (-2.80 ps),-2.48 % (-2.83 ps),+0.55 % (+0.31 ps),+0.53 % (+0.30 ps),0.558
   mux2_1,S>X,"A0=0, A1=1",rise,-2.31 % (-1.62 ps),-2.33 % (-2.77 ps),-0.91 % (-0.19 ps),+0.47 % (+0.26 ps),0.519
   mux2_1,S>X,"A0=0, A1=1",fall,-2.91 % (-2.81 ps),-3.07 % (-4.37 ps),+0.56 % (+0.31 ps),+0.58 % (+0.33 ps),0.683
   mux2_2,A0>X,"A1=0, S=0",rise,-2.13 % (-1.72 ps),-2.22 % (-1.79 ps),+0.47 % (+0.13 ps),+0.47 % (+0.13 ps),0.492
   mux2_2,A0>X,"A1=0, S=0",fall,-2.93 % (-3.10 ps),-3.02 % (-3.20 ps),-0.77 % (-0.24 ps),+1.42 % (+0.28 ps),0.670
   mux2_2,A0>X,"A1=1, S=0",rise,-3.01 % (-2.33 ps),-3.09 % (-2.40 ps),-1.26 % (-0.26 ps),-1.36 % (-0.28 ps),0.688
   mux2_2,A0>X,"A1=1, S=0",fall,-2.18 % (-2.39 ps),-2.28 % (-2.49 ps),-0.82 % (-0.18 ps),+1.23 % (+0.21 ps),0.507
   mux2_2,A1>X,"A0=0, S=1",rise,-2.12 % (-1.71 ps),-2.21 % (-2.92 ps),+0.45 % (+0.12 ps),+0.47 % (+0.13 ps),0.491
   mux2_2,A1>X,"A0=0, S=1",fall,-2.93 % (-3.10 ps),-3.02 % (-3.20 ps),-0.78 % (-0.24 ps),+1.43 % (+0.29 ps),0.671
   mux2_2,A1>X,"A0=1, S=1",rise,-3.00 % (-2.33 ps),-3.09 % (-2.40 ps),-1.25 % (-0.26 ps),-1.34 % (-0.28 ps),0.687
   mux2_2,A1>X,"A0=1, S=1",fall,-2.17 % (-2.38 ps),-2.27 % (-2.48 ps),+1.08 % (+0.19 ps),+1.27 % (+0.22 ps),0.505
   mux2_2,S>X,"A0=1, A1=0",rise,-2.14 % (-2.25 ps),-2.25 % (-2.50 ps),+0.48 % (+0.19 ps),+0.46 % (+0.18 ps),0.501
   mux2_2,S>X,"A0=1, A1=0",fall,-2.33 % (-2.70 ps),-2.45 % (-3.64 ps),+0.38 % (+0.15 ps),-0.67 % (-0.17 ps),0.545
   mux2_2,S>X,"A0=0, A1=1",rise,-2.70 % (-3.01 ps),-2.94 % (-3.28 ps),+0.52 % (+0.21 ps),+0.55 % (+0.22 ps),0.654
   mux2_2,S>X,"A0=0, A1=1",fall,-2.79 % (-2.74 ps),-2.82 % (-3.67 ps),-0.70 % (-0.19 ps),-0.68 % (-0.19 ps),0.626
   nand2_1,A>Y,"B=1",rise,-0.72 % (-0.31 ps),-1.54 % (-0.77 ps),-0.30 % (-0.13 ps),-0.90 % (-0.43 ps),0.343
   nand2_1,A>Y,"B=1",fall,+1.43 % (+0.31 ps),-1.46 % (-2.13 ps),+0.68 % (+0.15 ps),-0.75 % (-0.44 ps),0.325
   nand2_1,B>Y,"A=1",rise,-0.53 % (-0.29 ps),-1.23 % (-0.73 ps),-0.29 % (-0.14 ps),-0.90 % (-0.45 ps),0.273
   nand2_1,B>Y,"A=1",fall,-0.74 % (-0.30 ps),-1.14 % (-0.87 ps),-0.23 % (-0.09 ps),+0.35 % (+0.21 ps),0.252
   nand2_2,A>Y,"B=1",rise,-1.01 % (-0.38 ps),-1.79 % (-0.79 ps),-0.36 % (-0.14 ps),-0.95 % (-0.42 ps),0.398
   nand2_2,A>Y,"B=1",fall,+0.80 % (+0.69 ps),-1.39 % (-1.91 ps),-0.30 % (-0.12 ps),-0.80 % (-0.44 ps),0.308
   nand2_2,B>Y,"A=1",rise,-0.65 % (-0.35 ps),-1.51 % (-0.81 ps),-0.32 % (-0.14 ps),-0.98 % (-0.46 ps),0.336
   nand2_2,B>Y,"A=1",fall,-0.70 % (-0.26 ps),-0.99 % (-0.61 ps),-0.33 % (-0.11 ps),-0.44 % (-0.16 ps),0.220
   nand3_1,A>Y,"B=1, C=1",rise,-0.56 % (-0.26 ps),-1.44 % (-0.76 ps),-0.28 % (-0.13 ps),-0.81 % (-0.41 ps),0.320
   nand3_1,A>Y,"B=1, C=1",fall,+1.65 % (+0.51 ps),-1.51 % (-2.68 ps),-0.55 % (-0.18 ps),+0.73 % (+0.27 ps),0.337
   nand3_1,B>Y,"A=1, C=1",rise,-0.52 % (-0.29 ps),-1.26 % (-0.79 ps),+0.51 % (+0.12 ps),-0.73 % (-0.39 ps),0.280
   nand3_1,B>Y,"A=1, C=1",fall,+0.51 % (+0.50 ps),-0.61 % (-0.39 ps),+0.46 % (+0.12 ps),+0.56 % (+0.15 ps),0.136
   nand3_1,C>Y,"A=1, B=1",rise,-0.84 % (-0.41 ps),-1.35 % (-0.81 ps),+0.73 % (+0.14 ps),-0.70 % (-0.39 ps),0.299
   nand3_1,C>Y,"A=1, B=1",fall,-0.95 % (-0.63 ps),-1.08 % (-0.72 ps),-0.28 % (-0.09 ps),+0.40 % (+0.16 ps),0.241
   nor2_1,A>Y,"B=0",rise,-1.02 % (-0.42 ps),-1.25 % (-0.57 ps),+0.34 % (+0.10 ps),+0.39 % (+0.22 ps),0.279
   nor2_1,A>Y,"B=0",fall,-0.72 % (-0.45 ps),-1.47 % (-1.03 ps),-0.39 % (-0.16 ps),-0.91 % (-0.42 ps),0.327
   nor2_1,B>Y,"A=0",rise,-1.00 % (-1.60 ps),-1.67 % (-2.68 ps),+0.89 % (+0.20 ps),-0.67 % (-0.47 ps),0.370
   nor2_1,B>Y,"A=0",fall,+0.87 % (+0.35 ps),-1.64 % (-0.84 ps),-0.43 % (-0.17 ps),-0.95 % (-0.40 ps),0.364
   nor2_2,A>Y,"B=0",rise,-1.18 % (-0.51 ps),-1.38 % (-0.56 ps),-0.27 % (-0.11 ps),+0.45 % (+0.15 ps),0.306
   nor2_2,A>Y,"B=0",fall,-0.82 % (-0.47 ps),-1.58 % (-0.90 ps),+0.76 % (+0.15 ps),-0.92 % (-0.40 ps),0.350
   nor2_2,B>Y,"A=0",rise,+2.01 % (+0.39 ps),-1.68 % (-2.52 ps),-0.90 % (-0.17 ps),-0.79 % (-0.62 ps),0.374
   nor2_2,B>Y,"A=0",fall,-1.07 % (-0.43 ps),-1.87 % (-0.87 ps),+0.79 % (+0.14 ps),-0.95 % (-0.38 ps),0.416
   xnor2_1,A>Y,"B=0",rise,-1.09 % (-0.68 ps),-1.45 % (-1.59 ps),+0.31 % (+0.10 ps),+0.35 % (+0.77 ps),0.322
   xnor2_1,A>Y,"B=0",fall,-1.01 % (-0.57 ps),-1.43 % (-1.50 ps),+0.29 % (+0.07 ps),+0.30 % (+0.15 ps),0.319
   xnor2_1,A>Y,"B=1",rise,-1.92 % (-1.24 ps),-2.10 % (-2.52 ps),-0.57 % (-0.14 ps),+0.38 % (+0.26 ps),0.466
   xnor2_1,A>Y,"B=1",fall,-1.24 % (-0.96 ps),-1.37 % (-1.15 ps),-0.15 % (-0.05 ps),+0.24 % (+0.16 ps),0.304
   xnor2_1,B>Y,"A=0",rise,-1.17 % (-0.92 ps),-1.66 % (-1.04 ps),-0.50 % (-0.20 ps),-0.53 % (-0.26 ps),0.369
   xnor2_1,B>Y,"A=0",fall,-1.34 % (-0.64 ps),-1.72 % (-1.57 ps),+0.34 % (+0.08 ps),+0.34 % (+0.48 ps),0.381
   xnor2_1,B>Y,"A=1",rise,-2.09 % (-1.49 ps),-2.23 % (-1.59 ps),-0.48 % (-0.15 ps),+0.39 % (+0.17 ps),0.494
   xnor2_1,B>Y,"A=1",fall,-0.78 % (-0.72 ps),-1.23 % (-1.37 ps),-0.22 % (-0.08 ps),+0.38 % (+0.24 ps),0.273

6.4 Logical effort over the corners
-----------------------------------

The effort table of each corner from ``make libraries`` at commit f8a7cb3 is committed as
``lib/effort/<corner>.md``. The following table sets its main figures side by side. They are those of
the run of commit 61dbc84 but for the hand tau of ss (21.465 ps against 21.466 ps), the tau of ff
(6.010 ps against 6.009 ps) and the rise p of nand3_1 B at tt and ff and its fall p at ss, each in the
last digit. tau is the slope per unit h of inv_1's delay at s_ref, and the hand tau is C_inv VDD / (K_n
(VDD - Vth_n)^2) from the sweep of inv_1's nMOS at the corner's section and temperature. The g and p of
nand3_1 B are those of its one side state (A = C = 1).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss / ff
   * - tau
     - 8.602 ps
     - 12.963 ps
     - 6.010 ps
     - 2.16
   * - hand tau
     - 13.136 ps
     - 21.465 ps
     - 8.832 ps
     - 2.43
   * - tau / hand tau
     - 0.655
     - 0.604
     - 0.680
     -
   * - K_n, Vth_n of the sweep at the corner's temperature
     - 5.0419e-4 A/V², 0.4359 V
     - 2.8440e-4 A/V², 0.3493 V
     - 6.8634e-4 A/V², 0.4529 V
     -
   * - s_ref
     - 45.70 ps
     - 67.46 ps
     - 33.01 ps
     - 2.04
   * - s_max
     - 400.21 ps
     - 586.12 ps
     - 271.40 ps
     - 2.16
   * - nand3_1 B g, output rise / fall
     - 1.030 / 2.152
     - 1.005 / 2.222
     - 1.003 / 2.275
     -
   * - nand3_1 B p, output rise / fall
     - 4.536 / 6.751
     - 4.732 / 7.331
     - 4.226 / 6.524
     -

``walef devices`` at 27 °C (section 3.2) gives inv_1's nMOS (0.74 µm / 0.13 µm) a spread of 36.9 % in K
(3.9556e-4 to 5.7667e-4 A/V²) and 45.1 mV in Vth (0.3989 V to 0.4440 V) over the three sections at one
temperature. The corners add supply and temperature to that spread. At 125 °C the sweep's K_n falls to
2.8440e-4 A/V² and its Vth_n to 0.3493 V, and the hand tau of ss is 2.43 times that of ff, against 2.16
for the fitted tau. g moves by under 0.1 between corners on 146 of the 174 rows of the effort tables,
every one of the 54 rows of the new cells among them, and by at most 0.17 (xnor2_1 B>Y with A = 0,
output rise, 3.273 at tt and 3.101 at ff), because it is a ratio of delays of cells of the same corner,
while tau, s_ref and s_max scale together by a factor of about 2.1. The rows of the new cells that move
most are nand2_2's fall (1.385 to 1.456 on A, 1.426 to 1.502 on B) and nor2_2 A's rise (1.948 to 1.875).

The drive-strength families of section 5.3 depart from a size-independent g and p by nearly the same
amount at every corner. The following table gives the spread of the mean g and p across the sizes of
each family and pin, in percent of the smallest size's value, from the family tables of
``lib/effort/<corner>.md``.

.. csv-table::
   :header: "Family, pin", "Sizes", "g spread, tt", "g spread, ss", "g spread, ff", "p spread, tt", "p spread, ss", "p spread, ff"

   "inv A>Y","1 to 16","15.3 %","16.3 %","14.4 %","11.5 %","12.1 %","11.3 %"
   "buf A>X","1 to 16","51.1 %","52.1 %","49.6 %","20.8 %","19.3 %","22.3 %"
   "nand2 A>Y","1, 2","7.8 %","8.1 %","7.3 %","9.9 %","10.7 %","9.5 %"
   "nand2 B>Y","1, 2","7.8 %","8.3 %","7.1 %","10.3 %","11.0 %","10.2 %"
   "nor2 A>Y","1, 2","8.3 %","9.1 %","8.2 %","10.7 %","11.2 %","9.9 %"
   "nor2 B>Y","1, 2","8.8 %","9.1 %","8.3 %","10.4 %","11.5 %","9.8 %"
   "mux2 A0>X","1, 2","35.7 %","35.0 %","36.4 %","12.9 %","11.8 %","14.0 %"
   "mux2 A1>X","1, 2","38.2 %","37.6 %","36.5 %","14.1 %","12.9 %","14.0 %"
   "mux2 S>X","1, 2","38.7 %","38.7 %","38.5 %","9.5 %","8.8 %","9.9 %"

The spread of g moves by at most 2.5 points between corners (buf, 49.6 % at ff to 52.1 % at ss) and that
of p by at most 3.0 points (buf, 19.3 % at ss to 22.3 % at ff). At ss the single-stage families spread
most in g (inv 16.3 %, nand2 8.1 % and 8.3 %, nor2 9.1 %) and at ff least (14.4 %, 7.3 % and 7.1 %, 8.2 %
and 8.3 %). At ff mux2_2 A1 is slowest with A0 = 0 as mux2_2 A0 is with A1 = 0, so its row agrees with
that of A0 (36.4 % and 36.5 % in g), while at tt and ss A1 is tabled with A0 = 1 (section 5.3).

6.5 Sign-off
------------

The CI runs of this release (section 5.2) gave the figures of this section again. ``signoff run
signoff/walef.toml`` in the clean-clone CI run of commit 767d390 (2026-12-21, pinned to 6 cores) judged
the tt library built in CI and the committed whole libraries of ss and ff of ``make
libraries`` at commit f8a7cb3, nineteen cells each, every cell driven by the driver edge of ``[models]
waveform``. It ended with ``SIGNOFF PASS``: rebuilt 3 of 3 (the tt library and the two samples),
liberty 183 of 183, reference 3 of 3, logic 57 of 57, arcs 1494 of 1494 (498 at each corner) and
faults 5 of 5. The following table gives, from its ``report.json``, the median error against the
kit's tables of each corner and the arcs item of each corner that came nearest to signoff's bound of
5 % or 2 ps, with the difference worked from the values that the item prints.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit median error (entries)
     - Cell furthest from the kit
     - Largest arcs difference
     - Table, ngspice
   * - tt
     - 3.79 % (12,268)
     - buf_16, 16.1 %
     - mux2_1 A1-X (A0&S) delay rise, between grid points, -3.21 %
     - 88.61 ps, 91.55 ps
   * - ss
     - 3.80 % (11,872)
     - buf_16, 16.4 %
     - mux2_1 A1-X (!A0&S) delay fall, between grid points, -3.59 %
     - 190.9 ps, 198.0 ps
   * - ff
     - 3.98 % (10,200)
     - buf_16, 15.7 %
     - mux2_1 A1-X (!A0&S) delay fall, between grid points, -3.65 %
     - 79.26 ps, 82.26 ps

The largest arcs differences of the eleven new cells are on mux2_2 at every corner: -2.80 % at tt
(A1-X with A0&S, delay rise between grid points), +2.45 % at ss (A0-X with !A1&!S, delay fall between
grid points, 175.9 ps against 171.7 ps) and -2.55 % at ff (S-X with !A0&A1, delay fall, 103.1 ps
against 105.8 ps). Over the eight cells of the release before, the kit medians are 2.86 %, 2.83 % and
3.08 % (8,404, 8,036 and 6,888 entries of ``models/reference.<corner>.csv``), as they were in the run of
commit 5d62371, and with the straight ramp they were 3.64 %, 3.38 % and 3.68 % in the run of commit
fffe28e. Over the nineteen cells walef's entries lie below the kit's by a signed median of 2.85 %,
2.94 % and 3.22 % at tt, ss and ff, from the same files. The buffers lie furthest from the kit at every
corner (buf_16, buf_8 and buf_4 by 12.7 % to 16.4 %), while their tables pass signoff's own
simulation. The pin capacitance of inv_1 A is 3.018 fF at ss and 3.453 fF at ff, against signoff's
3.553 fF and 3.950 fF over its longer window, within its factor of 1.35. The faults were caught on the
items of section 5.2. With the model files of section 4.6, ``signoff`` judges at every corner the whole
library that ``make lib`` writes from the committed model file with the sample's fresh entries in
place, and its rebuilt items hold each of the three to ``lib/walef_sg13g2_<corner>.lib``.

The lock copied in at commit 5ef7fea names the nineteen cells. Before they were characterised, the
clean-clone CI run of commit 1b0401b (8 cores) passed liberty on 84 of 117 items and failed only on
the 33 ``present`` items of the eleven drive strengths at tt, ss and ff, each on ``signoff/pending``
then. Those rows are gone, and every item now passes.

6.6 Check at ss and ff
----------------------

CI fits only the sample of ``tests/cases/sample.txt``, at every corner, so ``make check`` at tt and
``make check-corners`` at ss and ff run ``walef check`` on the whole model file and library that ``make
lib`` writes (``--model build/lib/<corner>/model.json --lib
build/lib/<corner>/walef_sg13g2_<corner>.lib``), which hold every cell of the nineteen, the committed
entries with the sample's fresh ones in place. The calculator reads that model file, sta, the mapping
and the carry path that library, and ngspice runs the chained kit netlists of every path. The
calculator times a path only where the model file holds every cell and every stage lies inside the
corner's domain. The other paths are gated on sta against SPICE alone, with sta at the simulator's
slowest states, and the report names each with the missing cells or with the stage and figure that
leave the domain. The side states of a cell that the model file lacks come from its truth table, which
the check finds from operating points of the kit netlist as the fit does. The check fails where fewer
than two paths of the sample's cells alone are timed by the calculator on both edges. Each run writes
``summary.txt`` beside its report, and ``make libraries`` commits the summary of its whole fit at
every corner as ``lib/check/<corner>.txt``.

The figures of this section come from the check that ``make libraries`` ran on the whole fit of every
corner at commit f8a7cb3 (2026-12-21; ``build/libraries/<corner>/check/check.txt``, whose summaries are
committed as ``lib/check/<corner>.txt``), with sta and the mapping on the library of that run, which is
byte for byte the committed one. Each check made 242 chained runs. At ss, 108 of 108 gates passed. The
calculator timed every path but ``xnor_a``, which it named with ``stage 1 xnor2_1 A>Y input slew
15.00 ps below the ss domain's 16.86 ps``, and sta timed ``xnor_a`` at the simulator's slowest states. At ff,
114 of 114 gates passed, and the calculator timed every path. The sample fit files that the same run
wrote at ss and ff are byte for byte those of the whole fits for the same four cells. Before the model
files, CI held fit files of the sample alone at ss and ff, so it gated the calculator there only on the
paths of the sample's cells that lie inside the domain, and the three ``sizes`` paths on sta alone, as
the last column of the tables gives for the CI run of commit 767d390. With every cell in the model file,
CI gates the calculator at ss and ff on every path inside the domain, all but ``xnor_a`` at ss. In the
clean-clone CI run of commit 5d62371 (8 cores), on the path file of that commit without the ``sizes``
paths, ``make check-corners`` passed 36 of 36 gates at ss, with the calculator on ``sample_all`` and
``sample_xnor_b``, and 42 of 42 at ff, with the calculator also on ``xnor_a``. In the clean-clone CI run
of commit 767d390 (pinned to 6 cores), with the ``sizes`` paths, it passed 42 of 42 gates at ss and 48
of 48 at ff, with the calculator on the same paths, and the check at tt passed 114 of 114. The figures
of the earlier check with a straight input ramp are in the before and after table of section 2.3.

From the commit after 767d390 on, ``make check-corners`` gives ``walef check`` the flag
``--no-study``, so CI runs the driver-edge study at tt alone, and its report says that the study was
not run. The study is reported and not gated. It takes 376 of the 618 runs of each check, and
section 8 gives the CI step times with and without it. ``make libraries`` still runs it at every
corner, and section 2.2 gives its figures from there. The floor of the table model (section 2.2) is
not part of the study and runs at every corner with or without ``--no-study``, 102 single-stage runs a
corner, which took 5.9 s on 8 workers at tt.

The calculator's states were the simulator's slowest on every path and edge of the three corners but
two, the same two as in the run of commit 61dbc84. At ss on ``wide`` with a falling input, the
simulator's slowest has A0 = 0 at mux2_1, where the calculator took A0 = 1 (642.10 ps against 642.07 ps
in ngspice). At ff on ``sample_all`` with a rising input, it has B = 1 at xnor2_1 and a rising output,
where the calculator took B = 0 and a falling one (180.94 ps against 179.77 ps). Their
slowest-against-slowest gates gave -0.73 % and +0.24 %. The following tables give the whole paths in ps,
with the calculator from the whole fit and the gates that CI applied at commit 767d390.

.. csv-table:: ss
   :header: "Path, input", "Edges", "SPICE", "sta", "Error", "Calculator", "Error", "Gated in CI at 767d390"

   "example, rise", "rise>rise", "271.13", "263.78", "-2.71 %", "263.90", "-2.67 %", "sta"
   "example, fall", "fall>fall", "386.48", "373.59", "-3.34 %", "373.74", "-3.30 %", "sta"
   "xnor_a, rise", "rise>fall", "229.42", "226.05", "-1.47 %", "-", "-", "sta"
   "xnor_a, fall", "fall>fall", "262.90", "262.23", "-0.25 %", "-", "-", "sta"
   "mux_select, rise", "rise>rise", "676.25", "671.64", "-0.68 %", "672.10", "-0.61 %", "sta"
   "mux_select, fall", "fall>rise", "726.95", "722.83", "-0.57 %", "723.11", "-0.53 %", "sta"
   "buf_driving, rise", "rise>rise", "564.65", "570.94", "+1.11 %", "571.12", "+1.15 %", "sta"
   "buf_driving, fall", "fall>fall", "282.25", "281.31", "-0.33 %", "281.47", "-0.28 %", "sta"
   "buf_driven, rise", "rise>fall", "486.46", "483.99", "-0.51 %", "484.49", "-0.41 %", "sta"
   "buf_driven, fall", "fall>rise", "633.52", "636.33", "+0.44 %", "637.63", "+0.65 %", "sta"
   "aoi_chain, rise", "rise>fall", "688.26", "659.37", "-4.20 %", "659.79", "-4.14 %", "sta"
   "aoi_chain, fall", "fall>rise", "563.34", "539.50", "-4.23 %", "540.05", "-4.13 %", "sta"
   "long, rise", "rise>rise", "651.06", "648.90", "-0.33 %", "649.49", "-0.24 %", "sta"
   "long, fall", "fall>rise", "653.35", "674.18", "+3.19 %", "651.26", "-0.32 %", "sta"
   "wide, rise", "rise>rise", "559.66", "554.10", "-0.99 %", "552.19", "-1.33 %", "sta"
   "wide, fall", "fall>rise", "642.07", "645.85", "+0.59 %", "637.40", "-0.73 %", "sta"
   "xnor_aoi, rise", "rise>rise", "340.99", "337.78", "-0.94 %", "337.83", "-0.93 %", "sta"
   "xnor_aoi, fall", "fall>rise", "375.65", "375.42", "-0.06 %", "372.06", "-0.96 %", "sta"
   "sizes_up, rise", "rise>rise", "245.29", "244.20", "-0.45 %", "244.48", "-0.33 %", "sta"
   "sizes_up, fall", "fall>fall", "264.19", "262.36", "-0.69 %", "262.56", "-0.62 %", "sta"
   "sizes_inv, rise", "rise>fall", "226.34", "223.46", "-1.27 %", "223.63", "-1.20 %", "sta"
   "sizes_inv, fall", "fall>rise", "247.85", "244.20", "-1.47 %", "244.40", "-1.39 %", "sta"
   "sizes_mixed, rise", "rise>fall", "763.51", "745.28", "-2.39 %", "745.60", "-2.35 %", "sta"
   "sizes_mixed, fall", "fall>fall", "783.20", "768.05", "-1.93 %", "768.45", "-1.88 %", "sta"
   "sample_all, rise", "rise>rise", "406.85", "432.44", "+6.29 %", "400.54", "-1.55 %", "calculator, sta"
   "sample_all, fall", "fall>rise", "533.36", "526.19", "-1.34 %", "527.19", "-1.16 %", "calculator, sta"
   "sample_xnor_b, rise", "rise>rise", "366.11", "354.63", "-3.14 %", "355.35", "-2.94 %", "calculator, sta"
   "sample_xnor_b, fall", "fall>rise", "383.04", "391.91", "+2.32 %", "376.64", "-1.67 %", "calculator, sta"

.. csv-table:: ff
   :header: "Path, input", "Edges", "SPICE", "sta", "Error", "Calculator", "Error", "Gated in CI at 767d390"

   "example, rise", "rise>rise", "120.11", "118.22", "-1.57 %", "118.42", "-1.40 %", "sta"
   "example, fall", "fall>fall", "165.65", "161.44", "-2.54 %", "161.62", "-2.43 %", "sta"
   "xnor_a, rise", "rise>fall", "98.66", "97.54", "-1.13 %", "97.73", "-0.94 %", "calculator, sta"
   "xnor_a, fall", "fall>fall", "112.66", "113.01", "+0.31 %", "111.48", "-1.05 %", "calculator, sta"
   "mux_select, rise", "rise>rise", "290.23", "289.25", "-0.34 %", "289.52", "-0.24 %", "sta"
   "mux_select, fall", "fall>rise", "308.89", "308.99", "+0.03 %", "308.61", "-0.09 %", "sta"
   "buf_driving, rise", "rise>rise", "243.08", "246.73", "+1.50 %", "246.87", "+1.56 %", "sta"
   "buf_driving, fall", "fall>fall", "130.04", "131.59", "+1.19 %", "131.69", "+1.26 %", "sta"
   "buf_driven, rise", "rise>fall", "219.90", "219.61", "-0.13 %", "219.88", "-0.01 %", "sta"
   "buf_driven, fall", "fall>rise", "276.46", "277.53", "+0.39 %", "278.00", "+0.56 %", "sta"
   "aoi_chain, rise", "rise>fall", "286.80", "274.14", "-4.41 %", "274.35", "-4.34 %", "sta"
   "aoi_chain, fall", "fall>rise", "236.21", "228.25", "-3.37 %", "228.54", "-3.25 %", "sta"
   "long, rise", "rise>rise", "281.43", "280.99", "-0.16 %", "281.73", "+0.11 %", "sta"
   "long, fall", "fall>rise", "282.81", "291.39", "+3.03 %", "283.88", "+0.38 %", "sta"
   "wide, rise", "rise>rise", "248.82", "246.47", "-0.95 %", "246.29", "-1.02 %", "sta"
   "wide, fall", "fall>rise", "280.27", "281.18", "+0.33 %", "278.88", "-0.49 %", "sta"
   "xnor_aoi, rise", "rise>rise", "146.04", "144.66", "-0.95 %", "144.72", "-0.90 %", "sta"
   "xnor_aoi, fall", "fall>rise", "161.96", "161.75", "-0.13 %", "160.08", "-1.16 %", "sta"
   "sizes_up, rise", "rise>rise", "114.91", "114.99", "+0.08 %", "115.27", "+0.32 %", "sta"
   "sizes_up, fall", "fall>fall", "122.22", "122.41", "+0.16 %", "122.71", "+0.40 %", "sta"
   "sizes_inv, rise", "rise>fall", "103.77", "103.24", "-0.51 %", "103.45", "-0.31 %", "sta"
   "sizes_inv, fall", "fall>rise", "112.27", "112.06", "-0.19 %", "112.21", "-0.05 %", "sta"
   "sizes_mixed, rise", "rise>fall", "328.36", "321.23", "-2.17 %", "321.34", "-2.14 %", "sta"
   "sizes_mixed, fall", "fall>fall", "336.55", "330.64", "-1.76 %", "330.82", "-1.70 %", "sta"
   "sample_all, rise", "rise>fall", "179.77", "180.79", "+0.57 %", "181.38", "+0.90 %", "calculator, sta"
   "sample_all, fall", "fall>fall", "234.43", "234.49", "+0.03 %", "233.39", "-0.45 %", "calculator, sta"
   "sample_xnor_b, rise", "rise>rise", "162.66", "159.78", "-1.77 %", "160.46", "-1.35 %", "calculator, sta"
   "sample_xnor_b, fall", "fall>rise", "169.53", "175.57", "+3.56 %", "169.93", "+0.23 %", "calculator, sta"

At tt the check passed 114 of 114 gates with the figures of section 5.6. The following table gives the
carry path of the mapped adder (28 cells at every corner) in ps, sta with the constant arcs cut
against ngspice.

.. list-table::
   :header-rows: 1

   * - Corner
     - cin rise, ngspice
     - sta
     - Error
     - cin fall, ngspice
     - sta
     - Error
   * - tt
     - 593.05
     - 561.98
     - -5.24 %
     - 520.55
     - 498.20
     - -4.29 %
   * - ss
     - 946.44
     - 894.71
     - -5.47 %
     - 828.80
     - 791.69
     - -4.48 %
   * - ff
     - 401.06
     - 382.50
     - -4.63 %
     - 353.13
     - 340.29
     - -3.64 %

Over the three corners the calculator lies from -4.34 % (``aoi_chain``, rising input, ff) to +1.56 %
(``buf_driving``, rising input, ff) off ngspice, and it is slower than ngspice on 3 paths and edges at
tt, 2 at ss and 9 at ff. On the three ``sizes`` paths it lies from -2.35 % (``sizes_mixed``, rising
input, ss) to +0.40 % (``sizes_up``, falling input, ff). sta lies from -4.41 % to +6.59 %. It lies more
than 1.6 % above ngspice only where xnor2_1 is passed in its positive state (``long`` and
``sample_xnor_b`` with a falling input at every corner, ``sample_all`` with a rising one at tt and ss),
because OpenSTA takes the output slew over both ``when`` groups of the pin, as section 5.6 found. The
carry path is fast in sta at every corner, by 3.64 % to 5.47 %. The nearest figure of the check to its
bound is sta on ``sample_all`` with a rising input at tt, +6.59 % against the 10 % gate.

The driver-edge study that ends each check (section 2.2) is not gated. The following table gives its
mean stage error with the extremes in parentheses over the 74 cut stages at ss and ff, from
``lib/check/<corner>.txt`` of the same run (tt is in section 5.6).

.. list-table::
   :header-rows: 1

   * - Edge
     - ss
     - ff
   * - straight ramp
     - -5.91 % (-13.89 % to -0.49 %)
     - -4.58 % (-10.34 % to -0.48 %)
   * - driver edge (one shape)
     - -4.89 % (-12.55 % to -0.23 %)
     - -4.23 % (-8.56 % to +0.30 %)
   * - inv_1 own direction, h = 1
     - -4.39 % (-11.90 % to +0.29 %)
     - -4.00 % (-8.73 % to -0.30 %)
   * - inv_1 own direction, h = 2
     - -1.59 % (-6.99 % to +1.60 %)
     - -1.51 % (-5.70 % to +3.26 %)
   * - inv_1 own direction, h = 4
     - -0.75 % (-5.27 % to +2.33 %)
     - +0.33 % (-3.02 % to +6.28 %)

The one shape costs 0.49 points of mean error at ss and 0.23 at ff against inv_1's own edge at h = 1
for each direction. The 54 stages of the earlier paths give the means of section 2.2 within 0.01
points, and the 20 stages of the ``sizes`` paths lie lower, with a mean of -6.17 % at ss and -5.22 % at
ff for the one shape (from the stage rows of ``build/libraries/<corner>/check/study.md``).

6.7 Drive strengths over the corners
------------------------------------

The following table gives the worst proof-point error of the model and of the written table, for delay
and for output slew, of every arc edge of the eleven drive strengths at tt, ss and ff, from
``build/libraries/<corner>/accuracy.md`` of ``make libraries`` at commit f8a7cb3 (2026-12-21). Each
entry is model / table in percent, and sections 5.1, 6.2 and 6.3 give the same errors in ps with the
share of the bound.

.. csv-table::
   :header: "Cell", "Pin", "Side state", "Output", "tt delay, model / table", "tt slew, model / table", "ss delay, model / table", "ss slew, model / table", "ff delay, model / table", "ff slew, model / table"
   :widths: 7, 5, 10, 5, 12, 12, 12, 12, 12, 12

   inv_2,A>Y,,rise,"-1.01 / -1.84 %","+0.39 / -1.18 %","-1.03 / -1.97 %","-0.48 / -1.21 %","-1.20 / -1.83 %","+0.26 / -1.02 %"
   inv_2,A>Y,,fall,"-1.19 / -2.03 %","-0.46 / -1.31 %","-1.16 / -1.93 %","+0.59 / -1.17 %","-1.18 / -1.91 %","+0.33 / -0.99 %"
   inv_4,A>Y,,rise,"-1.04 / -1.85 %","+0.39 / -1.20 %","-1.07 / -2.01 %","-0.47 / -1.23 %","+1.05 / -1.77 %","-0.31 / -1.03 %"
   inv_4,A>Y,,fall,"-1.25 / -2.09 %","-0.41 / -1.27 %","-1.22 / -2.05 %","+0.59 / -1.14 %","-1.28 / -1.99 %","-0.34 / -1.09 %"
   inv_8,A>Y,,rise,"-1.10 / -1.91 %","-0.37 / -1.22 %","-1.10 / -2.04 %","-0.47 / -1.25 %","+1.07 / -1.93 %","+0.27 / -1.02 %"
   inv_8,A>Y,,fall,"-1.28 / -2.13 %","-0.43 / -1.23 %","-1.23 / -2.06 %","+0.54 / -1.13 %","-1.19 / -1.97 %","-0.32 / -1.05 %"
   inv_16,A>Y,,rise,"+1.11 / -1.87 %","-0.37 / -1.22 %","-1.11 / -2.05 %","-0.46 / -1.25 %","-1.36 / -2.00 %","+0.27 / -1.04 %"
   inv_16,A>Y,,fall,"-1.30 / -2.14 %","-0.40 / -1.23 %","-1.24 / -2.04 %","+0.53 / -1.10 %","-1.35 / -2.05 %","+0.30 / -0.99 %"
   buf_1,A>X,,rise,"-1.54 / -2.13 %","-0.37 / +0.59 %","-1.35 / -1.96 %","+0.50 / +0.63 %","-1.77 / -2.20 %","-0.51 / +0.55 %"
   buf_1,A>X,,fall,"-2.09 / -2.43 %","+0.36 / +0.47 %","-1.86 / -2.21 %","-0.43 / +0.51 %","-2.05 / -2.46 %","+1.01 / +0.37 %"
   buf_2,A>X,,rise,"-1.76 / -2.19 %","+0.88 / +0.56 %","-1.68 / -2.09 %","+0.68 / +0.64 %","-1.95 / -2.28 %","-0.54 / +0.53 %"
   buf_2,A>X,,fall,"-2.27 / -2.43 %","+0.76 / +0.49 %","-2.11 / -2.33 %","+0.59 / +0.47 %","-2.31 / -2.44 %","-0.44 / +0.48 %"
   buf_4,A>X,,rise,"-1.99 / -2.17 %","-0.45 / -0.62 %","-1.88 / -2.03 %","-0.66 / +0.98 %","-2.03 / -2.21 %","-0.36 / -0.58 %"
   buf_4,A>X,,fall,"-1.82 / -2.11 %","+0.51 / +0.59 %","-1.68 / -2.01 %","-0.42 / +0.51 %","-1.89 / -2.16 %","-0.47 / -0.61 %"
   buf_16,A>X,,rise,"-1.75 / -2.10 %","-0.53 / -0.68 %","-1.61 / -1.98 %","+0.43 / +0.62 %","-1.78 / -2.08 %","-0.59 / -0.79 %"
   buf_16,A>X,,fall,"-1.96 / -2.21 %","+0.54 / +0.61 %","-1.80 / -2.03 %","+0.51 / -0.61 %","-2.01 / -2.22 %","-0.60 / -0.79 %"
   nand2_2,A>Y,"B=1",rise,"-0.85 / -1.77 %","+0.38 / -1.10 %","-0.90 / -1.65 %","-0.45 / -1.01 %","-1.01 / -1.79 %","-0.36 / -0.95 %"
   nand2_2,A>Y,"B=1",fall,"+1.21 / -1.45 %","+0.67 / -1.01 %","-0.94 / -1.47 %","-0.62 / -0.85 %","+0.80 / -1.39 %","-0.30 / -0.80 %"
   nand2_2,B>Y,"A=1",rise,"-0.69 / -1.46 %","+0.39 / -0.94 %","-0.71 / -1.48 %","+0.50 / -0.85 %","-0.65 / -1.51 %","-0.32 / -0.98 %"
   nand2_2,B>Y,"A=1",fall,"+0.64 / -1.22 %","-0.32 / -0.49 %","-0.72 / -1.24 %","-0.54 / +0.51 %","-0.70 / -0.99 %","-0.33 / -0.44 %"
   nor2_2,A>Y,"B=0",rise,"-1.24 / -1.47 %","-0.56 / +0.49 %","-1.14 / -1.56 %","+0.48 / +0.62 %","-1.18 / -1.38 %","-0.27 / +0.45 %"
   nor2_2,A>Y,"B=0",fall,"-0.95 / -1.54 %","-0.45 / -1.02 %","-0.87 / -1.53 %","-0.47 / -0.95 %","-0.82 / -1.58 %","+0.76 / -0.92 %"
   nor2_2,B>Y,"A=0",rise,"+1.51 / -1.83 %","-0.76 / -0.87 %","-1.13 / -1.86 %","-0.94 / +0.86 %","+2.01 / -1.68 %","-0.90 / -0.79 %"
   nor2_2,B>Y,"A=0",fall,"-1.09 / -1.88 %","+0.46 / -0.96 %","-1.07 / -1.79 %","+0.54 / -0.96 %","-1.07 / -1.87 %","+0.79 / -0.95 %"
   mux2_2,A0>X,"A1=0, S=0",rise,"-1.98 / -2.13 %","+0.48 / +0.55 %","-1.90 / -2.06 %","+0.75 / +1.04 %","-2.13 / -2.22 %","+0.47 / +0.47 %"
   mux2_2,A0>X,"A1=0, S=0",fall,"-3.00 / -3.08 %","-1.16 / -1.15 %","-2.88 / -2.96 %","-1.33 / -1.27 %","-2.93 / -3.02 %","-0.77 / +1.42 %"
   mux2_2,A0>X,"A1=1, S=0",rise,"-3.06 / -3.14 %","+1.06 / +0.99 %","-2.89 / -3.02 %","+1.22 / -1.15 %","-3.01 / -3.09 %","-1.26 / -1.36 %"
   mux2_2,A0>X,"A1=1, S=0",fall,"-2.16 / -2.24 %","-0.70 / +0.76 %","-2.02 / -2.16 %","+0.78 / +0.63 %","-2.18 / -2.28 %","-0.82 / +1.23 %"
   mux2_2,A1>X,"A0=0, S=1",rise,"-1.98 / -2.12 %","+0.47 / +0.54 %","-1.92 / -2.08 %","+0.72 / +1.00 %","-2.12 / -2.21 %","+0.45 / +0.47 %"
   mux2_2,A1>X,"A0=0, S=1",fall,"-3.00 / -3.09 %","-1.18 / -1.15 %","-2.88 / -2.96 %","-1.34 / -1.27 %","-2.93 / -3.02 %","-0.78 / +1.43 %"
   mux2_2,A1>X,"A0=1, S=1",rise,"-3.04 / -3.13 %","+1.06 / +0.99 %","-2.88 / -3.03 %","+1.22 / -1.14 %","-3.00 / -3.09 %","-1.25 / -1.34 %"
   mux2_2,A1>X,"A0=1, S=1",fall,"-2.14 / -2.23 %","-0.65 / +0.75 %","-2.01 / -2.15 %","+0.79 / +0.62 %","-2.17 / -2.27 %","+1.08 / +1.27 %"
   mux2_2,S>X,"A0=1, A1=0",rise,"-1.95 / -2.03 %","+0.55 / +0.55 %","-1.92 / -1.98 %","+0.59 / +0.59 %","-2.14 / -2.25 %","+0.48 / +0.46 %"
   mux2_2,S>X,"A0=1, A1=0",fall,"-2.30 / -2.31 %","+0.49 / -0.64 %","-2.19 / -2.21 %","+0.50 / -0.56 %","-2.33 / -2.45 %","+0.38 / -0.67 %"
   mux2_2,S>X,"A0=0, A1=1",rise,"-2.49 / -2.62 %","+0.56 / +0.62 %","-2.41 / -2.57 %","-0.64 / +0.63 %","-2.70 / -2.94 %","+0.52 / +0.55 %"
   mux2_2,S>X,"A0=0, A1=1",fall,"-2.73 / -2.80 %","+0.64 / -0.60 %","-2.63 / -2.72 %","+0.80 / +0.65 %","-2.79 / -2.82 %","-0.70 / -0.68 %"

The largest error of the new cells at any corner is -3.14 %, the written delay of mux2_2 A0>X (A1 = 1,
S = 0, output rise) at tt. The inverters stay within 2.14 % (the written delay of inv_16, output fall,
at tt), buf_1 to buf_16 within 2.46 % (buf_1, output fall, at ff), and nand2_2 and nor2_2 within 2.01 %
(the model of nor2_2 B>Y, output rise, at ff). The largest share of the bound of a new cell is 0.699 at
tt, 0.673 at ss and 0.688 at ff, each on mux2_2 A0 or A1, output rise, with the other data input high.
No slew error of the new cells passes 1.43 %.

7 Engine speed
==============

``make benchmark`` (``walef benchmark --cell sg13g2_inv_1``) ran the 113 grid and midpoint points of the
inv_1 lattice both ways, two runs a point, one run at a time, pinned to 4 of the machine's cores with
``taskset -c 4-7`` while a CI run held two others (2026-12-20, after commit 1f6dff3 with the stop
condition added to the benchmark's decks). The in-process worker loads the bench once and changes it by
``alterparam`` and ``reset``. The per-deck method starts ``ngspice -b`` with a deck of its own for every
run, so every run pays for the process start and the model load. Both methods stop a run once its
output has settled. The following table gives the result. The two methods agreed to within 1.6e-13 ps
on every delay and slew.

.. list-table::
   :header-rows: 1

   * - Method
     - Runs
     - Seconds
     - Runs per second
   * - in process, one worker
     - 226
     - 7.63
     - 29.63
   * - ``ngspice -b`` per deck
     - 226
     - 60.47
     - 3.74

The in-process engine made 7.93 times as many runs per second. The early stop shortens each run, so
the model load that every deck pays weighs more than in earlier releases (2.23 times).

8 CI budget
===========

``.ci/run`` checks the tools, runs ``make test`` and prints ``signoff/pending``. CI fits the sample of
``tests/cases/sample.txt`` at tt, ss and ff and nothing else, repeats of each corner's domain step only
what does not grow with the cell list (section 4.2), and writes every corner's whole library from the
committed model file with the fresh sample in place of its entries (section 4.6). The following table
gives the time of each step of ``.ci/run`` on a clean clone with an empty HOME, so that every crate was
fetched and built, from the ``==`` stamps of its log, beside the estimate of architecture section 9
for 2 cores. Commit 488881a ran with the machine's 8 cores, and commit 974dfe9, which differs from it
in the documents alone, pinned to cores 0 and 1 with ``taskset -c 0,1`` with nothing else running
(2026-12-21). Both runs were green and ended in ``SIGNOFF PASS`` with 5 of 5 faults caught. The
estimate also holds the sizing cases, the hv devices and the level shifters, which are not built yet,
so its rows of the check at tt, the devices and the level shifters hold more than was run.

.. list-table::
   :header-rows: 1

   * - Step
     - 488881a, 8 cores
     - 974dfe9, 2 cores
     - estimate, 2 cores
   * - unit and command-line tests (with the release build of the tests)
     - 1 min 39 s
     - 5 min 3 s
     - 5 min
   * - release build and device parameters at three model sections
     - 1 s
     - 1 s
     - 30 s, with the hv devices
   * - domain check of tt, ss and ff (74 runs each)
     - 17 s
     - 28 s
     - 1 min
   * - fit of the sample at tt, ss and ff (2,245 runs each)
     - 2 min 38 s
     - 8 min 37 s
     - 10 min 30 s
   * - Liberty and merge of three whole libraries, identity test, example path
     - under 1 s
     - under 1 s
     - with the crosscheck below
   * - ``walef check`` at tt (242 chained runs, the adder and the study)
     - 1 min 9 s
     - 4 min 41 s
     - 6 min, with the sizing cases
   * - ``walef check`` at ss and ff (``make check-corners``, no study)
     - 1 min 22 s
     - 3 min 31 s
     - 4 min 30 s
   * - misses and crosscheck
     - 22 s
     - 22 s
     - 40 s
   * - ``signoff run`` with its five faults
     - 2 min 34 s
     - 7 min 16 s
     - 9 min 30 s, with the level shifters
   * - whole run
     - 10 min 2 s
     - 30 min 0 s
     - about 41 min

The 2-core run took 30 min 0 s against 57 min 50 s at commit a59aaa0, the release before, whose tt fit
of nineteen cells alone took 23 min 54 s and whose whole domain step 5 min 20 s. The three sample fits
took 8 min 37 s, 1 min 53 s under the estimate, and only the unit tests ran over theirs, by 3 s. Only ``signoff`` and
the unit tests now grow with the cells, since ``signoff`` simulates every judged library whole. Its
items were those of the release before: liberty 183, rebuilt 3, reference 3, logic 57, arcs 1,494 and
faults 5, with the kit medians at 3.79 %, 3.80 % and 3.98 % at tt, ss and ff, and the largest arcs
items on mux2_1 A1 between grid points, -3.22 % at tt, -3.58 % at ss and -3.65 % at ff. The faults took
2 min 2 s with 8 cores and 5 min 59 s with 2, and each writer fault now reaches all three judged
libraries.

The floor of the table model (section 2.2) added 102 single-stage runs to the check at every corner.
In the clean-clone run of commit b0c16ba on 8 cores (2026-12-21) they took 5.4 s, 6.0 s and 5.2 s at
tt, ss and ff, the check at tt 1 min 8 s, the check at ss and ff 1 min 30 s and the whole run 9 min
13 s, green and ending in ``SIGNOFF PASS`` with 5 of 5 faults caught. It was not run pinned to 2
cores. Taken as 8 busy cores, the floor costs about 2 min 10 s of CPU over the three corners, about 1 min 5 s
of wall time on 2 cores.

The clean-clone run of commit 83ca01a, pinned to cores 0 and 1 with nothing else running (2026-12-21),
added the floor and the eight sizing cases of section 5.8 to the check at every corner. It took 34 min
50 s, green and ending in ``SIGNOFF PASS`` with 5 of 5 faults caught. Its steps took 4 min 33 s (unit
tests with their build), 35 s (domain check), 9 min 35 s (sample fits), 5 min 21 s (check at tt), 5 min
17 s (check at ss and ff), 23 s (misses and crosscheck) and 9 min 6 s (``signoff``). Against the run of
974dfe9 the check at tt took 40 s longer and the check at ss and ff 1 min 46 s longer. ``signoff`` took
1 min 50 s longer with the same items, and its faults took 7 min 29 s against 5 min 59 s, so a share
of each figure is the machine's own spread between runs, which was not measured.

A clean clone with an empty HOME ran ``make`` (build, devices, the three libraries from the committed
model files, the example path and the check at tt) in 2 min 27 s on 8 cores (commit ca8c362), 1 min
10 s of it fetching and building the crates and 1 min 20 s the check. ``make libraries`` at commit
488881a took 26 min 13 s on 8 workers for the three corners of nineteen cells, against 32 min 0 s at
commit f8a7cb3 with the 5 % stop. The share of the run-stop and of the machine's load in that
difference was not measured. ``make libraries`` after the hv devices (the sources of commit 5591324,
committed as e247339) took 25 min 56 s on 8 workers, with the check of ``make library-checks`` at its
end. Only the source digest of the three model files moved. Every library, domain, miss list, effort
table and check summary was written byte for byte as committed. The same held for ``make libraries``
after ``walef io`` (commit ecc9a29), which took 25 min 1 s. ``make libraries`` with the level
shifters' fit (the sources of commit b4e8b05, committed as 8fb1836) took 9 min 2 s for the fits,
libraries and level shifters of the three corners on 8 workers and 1 min 48 s for the check at its
end (from its stamps and the time at which it wrote ``lib/check/ff.txt``), and again only the digests
of the core model files moved.

The clean-clone run of commit 8fb1836 on the machine's 8 cores (2026-12-21) fitted both level shifters
whole at every corner and ran ``signoff/walef_io.toml`` beside ``signoff/walef.toml``. It took 6 min
2 s, green, with both configurations ending in ``SIGNOFF PASS``, 5 of 5 and 2 of 2 faults caught. Its
steps took 54 s (unit tests with their build), 36 s (the level shifters, ``make io``), 7 s (domain
check), 1 min 3 s (sample fits), 35 s (check at tt), 46 s (check at ss and ff), 8 s (misses and
crosscheck) and 1 min 53 s (both ``signoff`` runs). The 8-core run of 488881a took 1 min 39 s for
the unit tests and 2 min 38 s for the sample fits, so the machine ran faster in this run, by a share
that was not measured. The clean-clone run of commit db3ef50, which adds documents alone, pinned to
cores 0 and 1 with nothing else running (2026-12-21), took 19 min 37 s, green, with both
configurations ending in ``SIGNOFF PASS`` and 5 of 5 and 2 of 2 faults caught. Its steps took 2 min
26 s (unit tests with their build), 2 min 17 s (the level shifters), 14 s (domain check), 4 min 9 s
(sample fits), 2 min 16 s (check at tt), 2 min 14 s (check at ss and ff), 9 s (misses and
crosscheck) and 5 min 51 s (both ``signoff`` runs, whose faults took 3 min 7 s and 2 min 3 s). The level
shifters cost this run 2 min 17 s for their fit and at least the 2 min 3 s of their faults in
``signoff``. The other steps took about half their time in the run of a8de368 (35 min 30 s).

The following table gives the step times of the releases before, when CI fitted tt whole and the
sample at ss and ff only. Commits 5d62371 and 7928723 (2026-12-20) hold
the eight cells with the driver edge, the check at ss and ff and the study. Commit 767d390
(2026-12-21) adds the eleven drive strengths, and d0ff001 the earlier stop of the chained runs and
``make check-corners`` without the study. Commit 2590d3f made release builds incremental, and
a59aaa0 took that out again. Each run had the machine's 8 cores or was pinned with
``taskset``. Every run was green. Beside the 2-core run of 7928723 a 6-core run went on from its 13th
to its 34th minute, and the 6-core and 2-core runs of 767d390 were started together, the 6-core run
ending in the 2-core run's 24th minute. The 2-core run of d0ff001 started in the 36th minute of the
2-core run of 767d390 and shared the machine with it for 27 minutes, on other cores. The runs of
3cf8ec1 and 0ed316d (six cells at tt, 6 min 41 s and 21 min 4 s) and of fffe28e and f653349 (the
domain step, samples and three libraries, 8 min 33 s and 27 min 12 s) are not repeated here.

.. list-table::
   :header-rows: 1

   * - Step
     - 5d62371, 8 cores
     - 7928723, 2 cores
     - 767d390, 6 cores
     - 767d390, 2 cores
     - d0ff001, 2 cores
     - 2590d3f, 8 cores
     - a59aaa0, 2 cores
   * - unit and command-line tests (with the release build of the tests)
     - 1 min 26 s
     - 4 min 23 s
     - 1 min 47 s
     - 4 min 32 s
     - 4 min 57 s
     - 1 min 48 s
     - 4 min 48 s
   * - release build
     - 38 s
     - 1 min 5 s
     - under 1 s
     - 1 s
     - 1 s
     - under 1 s
     - under 1 s
   * - device parameters at three model sections (12 sweeps)
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s
     - 1 s
     - 1 s
   * - domain of tt, ss and ff against ``domains/`` (392 runs each; 592 with nineteen cells)
     - 1 min 10 s
     - 3 min 8 s
     - 1 min 58 s
     - 4 min 36 s
     - 4 min 54 s
     - 1 min 42 s
     - 5 min 20 s
   * - fit at tt (40 side states and 10,433 runs; 58 and 14,917 with nineteen cells)
     - 4 min 20 s
     - 19 min 11 s
     - 7 min 55 s
     - 24 min 47 s
     - 21 min 38 s
     - 6 min 20 s
     - 23 min 54 s
   * - Liberty, merge, example path and misses
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s
   * - ``walef check`` at tt (234 chained runs, the adder and the driver-edge study; 242 with nineteen cells)
     - 54 s
     - 4 min 5 s
     - 1 min 47 s
     - 5 min 32 s
     - 4 min 54 s
     - 1 min 18 s
     - 4 min 33 s
   * - crosscheck
     - 19 s
     - 23 s
     - 25 s
     - 25 s
     - 23 s
     - 21 s
     - 22 s
   * - samples at ss and ff (2,245 runs each), Liberty, merge and misses
     - 1 min 45 s
     - 6 min 51 s
     - 2 min 34 s
     - 6 min 41 s
     - 6 min 41 s
     - 1 min 46 s
     - 6 min 49 s
   * - ``walef check`` at ss and ff (``make check-corners``; without the study from d0ff001 on)
     - 2 min 1 s
     - 6 min 34 s
     - 3 min 25 s
     - 8 min 39 s
     - 4 min 2 s
     - 1 min 34 s
     - 4 min 9 s
   * - ``signoff run`` with its five faults
     - 2 min 11 s
     - 5 min 55 s
     - 3 min 27 s
     - 7 min 32 s
     - 7 min 53 s
     - 2 min 54 s
     - 7 min 54 s
   * - whole run
     - 14 min 44 s
     - 51 min 35 s
     - 23 min 18 s
     - 62 min 45 s
     - 55 min 23 s
     - 17 min 44 s
     - 57 min 50 s

With the nineteen cells the 2-core run of commit 767d390 took 62 min 45 s, past the 60 minutes that a
CI run may take, though it passed. The fit made 14,917 runs against 10,433 and took 24 min 47 s against
19 min 11 s, and the check at ss and ff with its study 8 min 39 s. The study is reported and not
gated and takes 376 of the 618 runs of each check. From d0ff001 on, ``make check-corners`` runs the
check at ss and ff without it (``--no-study``), as section 6.6 gives, and the 2-core run took 55 min
23 s, with the check at ss and ff in 4 min 2 s. Its fit took 21 min 38 s for the same runs, and the
share of the contention in the difference was not measured.

Commit 2590d3f made release builds incremental, so that each fault copy of ``signoff`` would compile
only its patch, as a rebuild in the project's own folder did (3.6 s against 1 min 51 s on one core).
In its 8-core CI run (17 min 43 s, green) each fault copy still compiled all of walef, in 1 min 38 s to
1 min 40 s. The copy lies at another path, which probably keeps cargo from reusing the incremental
state, but the cause was not measured. The first full build was slower with it (2 min 12 s against
1 min 51 s on one core), so the setting was taken out again in commit a59aaa0.

Commit a59aaa0 held the code of the release of the drive strengths. Pinned to 2 cores with nothing else running, its CI run
took 57 min 50 s (green, ``SIGNOFF PASS``), with the fit in 23 min 54 s and the domain step in 5 min
20 s, both longer than in the run of d0ff001 that shared the machine. The same fit thus took 21 min 38 s
and 23 min 54 s in two runs, and the margin to the hour is about 2 to 5 minutes.

At 7928723 a one-off fit of inv_1, nand3_1 and xnor2_1 at tt (1,995 runs on 4 workers) took 336 s of
CPU with the driver edge, 309 s with a straight ramp written as 41 points and 231 s with the two-point
ramp. The points of the source set breakpoints, and after each one ngspice shortens its step. A
behavioural source (``V=pwl(time, ...)``), which sets none, put the input's 50 % crossing within
0.003 ps of the PWL source's on a test deck of inv_1, and the three-cell fit with it took 344 s of CPU against 364 s for the PWL source run
beside it on other cores (2026-12-21). It was not kept, since the stop below saved more and left the
source as ``signoff`` drives it.

Two changes of the release of the drive strengths cut CPU time before the first of these runs. An arc run
that does not count the pin charge stopped once the input had crossed 50 % and the output lay within 5 % of
its rail, and a pin-capacitance run within 5 % after the input edge, which this release moves to 2 %
(section 2.1). Resolver 1 in ``Cargo.toml`` lets the
release build share the test build's dependencies, so the release build step fell from about a minute
to under a second on both core counts.

``signoff`` judged three libraries at fffe28e and f653349 against one before, with 1017 arcs items
against 339, in about the time that one took. Each arcs fault now simulates only the items of its own
cell at tt, and the faults took 76 s with 8 cores and 243 s with 2. The share of the time saved by the
narrower faults was not measured. ``make libraries`` at commit
51b0070 took 11 min 1 s on 8 workers for the three whole corners and the two samples, after a release
build of 51 s in a fresh worktree. At commit 61dbc84, with the driver edge and the whole check at
every corner, it took 22 min 13 s on 8 workers.

On an otherwise idle machine ``make fit-time`` (8 workers, commit 435755b) took 3 min 25 s and 3 min
15 s in two runs, with 26 min 25 s and 24 min 59 s of CPU. The fit step of the 8-core CI run of
435755b, the same command on the same disk, took 2 min 42 s, and that of commit 1204a62, whose fit code
differs only by the hand records' move and a refactor of the table-miss test, 3 min 30 s with the same
fit files byte for byte. The cause of that spread of about a quarter was not measured. The four cells of
the release before took 2 min 1 s and 15 min 42 s of CPU. ``signoff run`` took 4 min 17 s in the
2-core run of de0d763 against 2 min 58 s at 435755b, on the same library and faults, and the cause
was not measured. The 2-core fit of eight cells at 0ed316d took 10 min 53 s against 11 min 32 s for
six at de0d763, with 10 % more arc runs, and that cause was not measured either.

9 Changes to the plan
=====================

The following changes were made to the plan while it was built.

.. list-table::
   :header-rows: 1

   * - Plan
     - Change
     - Reason
   * - The fit uses weighted linear least squares.
     - The same weights, minimising the largest weighted error (Lawson).
     - Acceptance bounds the largest error, not the mean square.
   * - Pin capacitance by the charge over the swing.
     - The charge is taken over the input's own edge, until it lies within 1 % of its rail.
     - Charge drawn after the edge has ended does not load the driver. With the straight ramp of earlier
       releases the figure lay within 1 % of the kit's inv_1 capacitance, where the whole run's charge
       gave 3.748 fF (1.31 times). The driver edge is longer and gives 3.222 fF (section 2.2).
   * - s_ref near 40 ps.
     - 45.70 ps at tt.
     - Measured with the capacitance above.
   * - The Liberty header read by a kept Liberty crate.
     - walef's own header reader.
     - liberty-parser 0.3.0 stops at line 170 of the kit's header (``wire_load_from_area``). It
       reads walef's own output in the tests.
   * - Only the listed cells are characterised.
     - inv_1 is always characterised.
     - tau and s_ref come from it.
   * - An arc that misses is left out of the Liberty.
     - Every group of a related pin to an output is left out when any of its side states misses, each
       of the pin's arc edges is listed in ``misses.txt`` (those that held as left out with the pin),
       and a cell with no group left is left out and listed as ``walef:liberty:CELL/tt/present``.
     - The states left would let STA take a faster state than the one that missed, and every arc
       edge missing from the library must stand on ``signoff/pending`` by name.
   * - Every (slew, load) point is served by one transient.
     - Each point is two runs, one input edge each from the DC state before it, and a run stops once
       its output has settled after the input edge (within 1 % of its rail then, 2 % now, section
       2.1).
     - A second edge in the same transient depends on how long an internal node has floated: up to
       11.0 % on a221oi_1 after the 1.65 ns of earlier releases (section 2). The stop moves no
       crossing by more than 0.015 ps and cut the CPU time of the fit by 45 %.
   * - k and C0 of the delay, and k' of the slew, by grid and pattern search.
     - The slew bands' k from 10^-3 to 10^3 times the band's top load over its top slew, and C1 from 0
       to 20 times its top load.
     - The plan gives the delay's ranges in the domain's own units and none for the slew, so the slew
       ranges follow the band's own load and slew in the same way.
   * - The slowest state of each pin is marked in the effort table.
     - Every state that ties with the slowest is marked.
     - The plan gives no rule for equal delays, and a rule that took the first would follow the order
       of the fit file.
   * - The steps read each other's files.
     - ``walef fit`` writes ``build/tt/fit.done`` last and ``walef liberty`` writes ``liberty.done``
       last; the next step refuses to start without it.
     - A run that stops half way leaves nothing that a later step takes as complete.
   * - The device sweep uses the worker pool.
     - A worker takes the four sweeps of one model section as a group and runs them in turn.
     - The pool handed out single runs, so each worker could load the models of every section.
   * - The fastest and slowest sections by the lowest and highest Vgs.
     - Sections within 0.1 mV of each other are named together, in name order.
     - The plan gave no rule for equal values, and a rule that followed the order given would let two
       sections change places with the order of ``--corner``.
   * - Where the output moves only through an earlier stage, the hand g is the pin's gate width over
       the output stage's input gate width.
     - That ratio is multiplied by the output stage's own g on the edge, found by the own-path rule
       on the stage's switching gates.
     - The plan's ratio assumes an output inverter at inv_1's ratio, which holds for buf_8, mux2_1
       and xnor2_1's output rise, where the two agree. xnor2_1 A with B = 1 falls through N3 and N4
       in series, whose own g is 2, and the ratio alone gave 1.80 against a fitted 3.02.
   * - The hand tau takes K_n and Vth_n from ``walef devices``.
     - ``walef fit`` runs the same sweep and points on inv_1's nMOS at the corner's section and
       temperature on its own workers.
     - ``make devices`` runs at 27 °C, the models' TNOM, while tt is at 25 °C.
   * - ``walef delay`` stops on an arc whose fit missed its bound.
     - It stops on a pin of which any side state missed, even where ``--state`` leaves only states
       that held.
     - The library leaves out every group of such a pin (review case 3.2), so the path could not be
       timed from the library that is written.
   * - ``--sdf`` writes one IOPATH a stage, rise and fall, in one file for each input edge.
     - Each IOPATH holds the delay of the one output edge that its stage passes on that input edge,
       and leaves the other edge empty (``()``), so that it keeps the library's value.
     - The other edge of a stage is not timed on that path. OpenSTA 3.1.0 read the example path's SDF
       with its ``COND`` and empty values with no warning and gave the calculator's 234.0 ps, in a
       one-off run. ``walef check`` now reads every path's SDF back in CI (section 5.6).
   * - The chained path decks run for the settle time of every stage.
     - The check's chained runs stop once every stage output lies within 2 % of its rail (1 % when the
       stop was added, then 5 %), and a run that reaches its end without stopping fails as unsettled.
     - The 190 chained runs of the first eight paths took 13 min 30 s of CPU without the stop and
       2 min 44 s with the stop at 1 %, with the same whole-path and stage figures to 0.01 ps.
   * - The chained deck ties each side input to a rail.
     - Each side input is driven by a source whose level is a parameter, so that every combination
       of side states of a path and edge is one circuit, set by ``alterparam``, and a worker takes up
       to eight of them in a row.
     - A circuit load was paid by every chained run. The 226 runs of the nine paths took 2 min 43 s of
       CPU before and 2 min 20 s after, and no figure moved by more than 0.01 ps.

   * - The fit reads the corner's domain file.
     - It also drives every arc of its own cells at h = 8 with the input slew of the domain's last
       probe round, which the file holds, and refuses any edge whose output slew passes s_max.
     - A cell whose netlist or models moved since the domain was found would otherwise be fitted on
       tables that hold slews outside the domain. Repeating the last round exactly, rather than a
       round driven by s_max itself, keeps the edge that set s_max at s_max, since three rounds
       leave it 0.38 ps to 0.49 ps above its own input slew at the three corners.
   * - Each fit fails when it needs more runs than its budget.
     - The fit counts the runs that it has asked of its workers and stops before a round of lattice
       points that would pass the budget.
     - No run is spent past the budget, and the arcs whose refinement took the runs are named before
       the round is run.
   * - The miss list of a fit is read as one miss a line.
     - ``misses.txt`` begins with a comment line naming its generator, and ``#`` lines are skipped.
     - The committed copies in ``lib/misses/`` say that they are generated, and an empty list is
       still a file that says so.
   * - The driver edge as a table of about 40 points, from the last crossing of the starting rail to
       where it lies within 1 % of its end rail.
     - 41 points at fixed shares of the swing (0 to 0.975 in steps of 0.025, then 0.99), the 0.99
       point written as the end rail.
     - Points at equal shares let the rising and falling edges be averaged share by share, and the
       Liberty's index_2 and ``signoff``'s waveform both run from 0 to 1.
   * - Every run of the domain step and of the fit after s_ref uses the driver edge.
     - The first guess of the pins' load, inv_1's capacitance at 40 ps, is taken with a ramp in the
       fit as in the domain step.
     - With the guess taken with the edge in the fit, every pin load moved slightly and the fit's
       s_max probe gave 400.213 ps against the domain's 400.210 ps, which the fit refuses (a fit at
       commit 4698d36).
   * - index_1 of ``normalized_driver_waveform`` holds the domain's slews.
     - It holds every slew of the fit grids of the library's cells.
     - The grids grow with refinement (mux2_1 to 9 × 9), and with every table slew on the waveform's
       index each per-cell file of one run carries the same waveform, which the merge requires.
   * - ``src/`` holds ``devices.rs``, ``fit.rs``, ``effort.rs`` and ``path.rs`` beside ``spice/``,
       ``liberty/`` and ``check/``.
     - ``src/fit/`` holds steps 1 to 3 (devices, domain, benches, the fit and its forms, hand
       estimates, effort table, reports and misses), ``src/path/`` the calculator and ``src/check/``
       step 7. The models' evaluation and acceptance bound lie in ``src/model.rs``, apart from their
       fit in ``src/fit/forms.rs``, and separate ``ngspice -b`` runs in ``src/spice/batch.rs``.
     - The Liberty writer, the calculator and the check evaluate the models but never fit them. With
       the shared parts moved down, no folder imports one of a later step, and ``tests/layout.rs``
       fails on an import circle between files or folders. The three circles that the flat layout
       held (chain and crosscheck, characterise with domain and report, check and histogram) are gone.
   * - Every arc run goes on past the input edge until the output lies within 1 % of its rail.
     - Only the pin-capacitance runs go on to the end of the input edge. Every other arc run may
       stop once the input has crossed 50 % and the output lies within 2 % of its rail (5 % in the
       release of the drive strengths), and the stop is the settled test.
     - The 58 side states of the drive strengths would have passed 60 minutes on 2 cores. The driver
       edge's tail took the longest part of many runs, and no delay or slew moved by more than
       0.015 ps (section 2.1).
   * - Cargo's default feature resolver for edition 2021.
     - Resolver 1 in ``Cargo.toml``.
     - The release binary and the tests share their dependencies' builds. With the default, the test
       dependency liberty-parser gave memchr and serde_json other features, and the release build
       of CI compiled them and walef again.
   * - ``walef check`` reads the corner's committed model file unless given another.
     - It reads the committed library ``lib/walef_sg13g2_<corner>.lib`` likewise unless given
       ``--lib``. ``make check`` and ``make check-corners`` give both files that ``make lib`` wrote,
       ``build/lib/<corner>/model.json`` and ``build/lib/<corner>/walef_sg13g2_<corner>.lib``.
     - The calculator and sta then time the same cells, the committed ones on a fresh clone and in CI
       the ones that ``signoff`` judges.
   * - The check shows the fit's proof results as histograms by arc class.
     - The histograms come from the fit files of a finished fit in ``build/<corner>/``, which hold the
       sample's four cells in CI and the whole fit in ``make libraries``. Without a finished fit the
       check says so and counts no proof point.
     - The model file, which the check reads, holds no fit point.
   * - Each committed model file names the digest of the sources that its numbers come from.
     - ``walef fit`` takes the digest from the files below its working folder before any run, and a
       fit started outside the project's root fails at once.
     - The sources are read from the project's tree, not from the binary. Taken first, the digest
       names the sources that the fit started from, and a fit that cannot name them fails before its
       runs rather than after them.
   * - The model file holds the fitted models of every cell without their fit points.
     - Objects are written one key a line and lists of numbers on one line, and every number in Rust's
       shortest form that reads back exactly (``float_roundtrip``). A merged file carries a ``fresh``
       key that names the fresh file, its digest and the cells taken from it (section 4.6).
     - A model's parameters read as a row, the file reads back bit for bit, and the identity test can
       compare entries as text.
   * - A test holds every cell entry of the fresh sample's model file byte-identical to the same
       cell's in the committed model file.
     - The comparison is a command of its own, ``walef identity``, which ``make identity`` runs at tt,
       ss and ff after the sample fit. It compares the raw text of each entry and names each cell that
       differs with the first line that differs.
     - The unit tests run in CI before the sample is fitted, so a unit test would find no fresh model
       file.
   * - An arc run stops once its output lies within 2 % of its rail, and the stop is its settled test.
     - The same rule holds for the check's chained runs and the adder's carry runs, which stopped at
       1 % and were held to 2 % at their end. The crosscheck's separate ``ngspice -b`` decks measure
       the output one step before their end, which must lie within 2 % of its rail. The end time of
       every run is one of its measures, and a run that ended at its planned end within a rounding
       slack of 1e-9 of its length did not stop.
     - Every run that gives a figure is held to the same settled test. The crosscheck's decks had no
       settled guard before, and all 36 of them ended within 0.055 mV of their rail.
   * - ``walef domain --check`` repeats in CI s_ref, the driver edge, the probe of the arc that sets
       s_max and the sample's probes, and fails where a figure differs from the committed file.
     - It also repeats the logic, the reference pins and the pins of the prepared cells, and compares
       s_ref, slew_min, slew_max and the edge figures in the file's own text forms. It writes
       ``build/<corner>/domain-check.txt``, which names what it repeated and what it did not (the
       runs, the cell list and the h range).
     - A passing check is not read as the whole step, which CI does not run (section 4.2).
   * - ``walef size`` sizes a path's free stages; stretches run between fixed input capacitances.
     - The first stage must be a cell. A path whose first stage is a family is refused.
     - The path effort of a stretch starts at a fixed input capacitance, and a free first stage
       would leave H without a start.
   * - Each free stage's ideal input capacitance from g and p of its own size.
     - The ideal capacitances are worked back with g of the size nearest each ideal, found in rounds
       from the smallest sizes until a choice repeats (at most 16 rounds).
     - g depends on the size (0.847 to 1.000 for the inverters at tt), so it is known only once the
       size is.
   * - ``--buffers`` appends inverter pairs where f exceeds the domain's top or n̂ exceeds n by two
       or more.
     - It also appends pairs, one more at a time, where no combination of the path as given lies
       inside the domain, and where the load puts every size of the last stage outside it.
     - Review case 6.3 (inv_1 then inv into 200 fF) has f = 7.291 with the fitted figures at tt, 7.497
       at ss and 7.083 at ff, below 8, while inv_8 drives 200 fF at h = 9.3 and inv_1 drives inv_16 at
       h = 13.2, so the rule on f alone would append nothing and leave the path unsized.
   * - The smallest-size path puts every free stage at its smallest size that the domain allows.
     - The timed combination whose free stages have the least sum of size ranks (sizes in order of
       drive strength), the first in path order where several tie.
     - Stages cannot each take their smallest size alone where that size puts a neighbour outside
       the domain.
   * - A single-stage family offers the two sizes on either side of its ideal input capacitance.
     - Where the ideal lies beyond the family's sizes, the stage takes the end size, the stretch
       splits there and both parts are sized again, the stage furthest outside first.
     - The stages after it then see its real input capacitance. In the run of the sizing cases at
       commit 6370d6e, before the split, the effort sizing of ``mux_select`` kept inv_8, bracketing
       an ideal worked back through a nor2 of 18.6 fF where nor2_2 has 5.4 fF, and lay 22.95 ps
       (6.1 % and 6.5 %) above the best of every size at tt. With the split it takes inv_4, the best.

10 Open items
=============

``signoff/pending`` holds no row, because every part, cell and corner of the specification is built.
The level shifters, the cells of the hv devices, left it with their fit and libraries (section 4.7).
Twelve weaknesses stand here, with no row of their own because none fails a check:

- the kit ships no timing of the level shifters, so no median against the kit's tables is taken for
  them and ``signoff``'s reference check reports them as not applicable. Their tables are held only to
  walef's own proof points, to ``signoff``'s runs and to the separate ``ngspice -b`` runs of section 4.7,
  and the hand g of their hv output devices lies 5 % to 48 % off the fitted g;
- the delay form of mux2_1 A0 and A1, output fall, holds at 0.971 of the acceptance bound at tt,
  because the delay of a cell whose output inverter is driven by an internal net is concave in the load
  at fast inputs (section 4.3);
- the hand g of a pin that moves the output through an earlier stage departs from the fitted g on the
  mean edge by -37 % (mux2_2 A0) to +41 % (xnor2_1 B with A = 1) at tt, and the share of the earlier
  stage in the slope is not measured (section 5.3);
- g and p of a family change with its size, against logical effort's premise. The inverters' g falls
  from 1.000 (inv_1) to 0.847 (inv_16), since C_in grows 13.2 times over a 16 times wider gate, and
  the buffers' g falls from 0.876 to 0.429 with p between 6.6 and 8.0, with buf_4 out of order
  (section 5.3). Each size therefore keeps its own fit, and one g for a family would be wrong by up
  to half;
- the family tables take each size's slowest state of a pin, so where two states of a pin lie within
  a fraction of a ps (mux2_2 A1 at tt and ss) the sizes of one row can be in different states;
- a large cell cannot drive a unit one inside the fitted h of 0.25 to 8 (inv_8 into inv_1 is h =
  0.149), so ``walef delay`` refuses such a stage (section 5.5);
- the calculator stays fast on ``aoi_chain`` at every corner, by 3.25 % to 4.34 % with the driver
  edge, within the 10 % bound (section 2.3). A chained stage is driven by the real output of the stage
  before and loads it with a real gate input, while the tables are measured from an ideal source into
  an ideal load. The floor of the table model gives -2.36 % to -3.44 % of it and the fit 0.73 to 0.90
  points (section 2.2), so no fit of these tables can bring it near zero;
- under case analysis OpenSTA hands on a stage's output slew as the largest over every arc into the
  pin, the ``when`` groups of the pin's other states included, even with the arcs from the side inputs
  disabled. This made sta up to 7.51 % slower than the calculator on the check's paths (section 5.6),
  and more through a pin whose states' slews differ widely, such as a221oi_1 C1. With case analysis
  alone sta also takes the slews of the arcs from the constant side inputs, and a path through
  a221oi_1 C1 with its other inputs tied then fails the specification's 10 % on the slow side. The
  path figures hold with those arcs disabled (``set_disable_timing``), as the check runs sta. It is
  OpenSTA's own pessimism, reported and not corrected;
- the carry path of the mapped adder is 5.24 % to 5.47 % fast in sta against ngspice for a rising cin
  at tt and ss, where the ramp gave 9.02 % and 9.51 % (section 2.3). The constant pins come from
  ``sta::pin_sim_logic_value``, a command of OpenSTA's ``sta`` namespace that its manual does not
  list, so a later OpenSTA may fail the run at that line;
- the delay of mux2_1, output fall, holds at 0.979 of the acceptance bound at ss (A1) and 0.967 at ff
  (A0 and A1) (sections 6.2 and 6.3), the same concave form as at tt, so a change of the fit that costs 2 % to
  3 % of the bound would leave those pins out of a library;
- CI pinned to 2 cores took 19 min 37 s of its 60 at commit db3ef50, alone on the machine, with the
  level shifters' whole fit (2 min 17 s) and their ``signoff`` run, on a machine that ran the other steps
  in about half the time of the runs before (section 8). It took 35 min 30 s at commit a8de368 with the
  hv devices (1 s) and the first ``walef io`` (7 s) added, and 34 min 50 s at 83ca01a with the floor of the table
  model and the sizing cases, against 30 min 0 s at 974dfe9 and 57 min 50 s at
  a59aaa0, when it fitted the nineteen cells whole at tt (section 8). The sample fit and the domain
  check no longer grow with the cell list, but ``signoff`` simulates every judged library whole (9 min
  6 s on 2 cores in the run of 83ca01a, 9 min 13 s in that of a8de368) and grows with the cells, and a
  further corner in CI adds its sample fit, domain check, check and share of ``signoff``. The 42-point source of the driver edge still
  costs more than a ramp (section 8);
- CI's domain check compares s_ref, slew_min, slew_max and the edge figures of each corner with the
  committed domain file to the last digit, and the identity test holds every entry of the sample's
  fresh model file byte for byte to the committed one. This holds on this machine, where the same runs
  gave the same numbers in every CI run so far, but ngspice built with another compiler or maths
  library could move a last digit and fail CI without a fault in walef. The source digest does not
  cover the ngspice build or the kit, so such a move would show first in these two comparisons.
