======================================
walef: logical-effort models of SG13G2
======================================

1 Design
========

walef characterises the combinational cells of the IHP SG13G2 library (ihp-sg13g2 0.3.0) with its own
ngspice runs and fits two models to every arc: a delay model and an output-slew model, both over
electrical effort h and input slew. Liberty tables, the logical-effort figures and the misses list are
all read from those fits, and hand estimates of g and tau from the netlist stand beside them. This
release holds the six cells of the specification and the two-input gates that the mapping needs at
three corners, the typical (mos_tt, 1.20 V, 25 °C), the slow (mos_ss, 1.08 V, 125 °C) and the fast
(mos_ff, 1.32 V, -40 °C), each bound to the kit's Liberty header of that corner: sg13g2_inv_1, the reference for tau and for the reference
slew, sg13g2_nand3_1, sg13g2_a221oi_1 with its 21 side states, sg13g2_mux2_1 and sg13g2_xnor2_1, whose
select and data pins have both senses, the two-stage sg13g2_buf_8, sg13g2_nand2_1 and sg13g2_nor2_1. Beside the cells, walef extracts the hand-calculation parameters K, µCox
and Vth of the lv devices at the tt, ff and ss model sections. ``walef delay`` times a path of these
cells stage by stage from the fit files, and ``walef check`` holds it and the written library to
chained ngspice runs and to sta on fixed paths, and maps, proves and times an adder on the library.

The flow has seven steps. The first stands alone, and each later one reads the files of an earlier one.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Result
   * - 1
     - ``walef devices --corner mos_tt,mos_ff,mos_ss``
     - K, µCox and Vth of sg13g2_lv_nmos and sg13g2_lv_pmos, their spread over the sections
   * - 2
     - ``walef domain --corner tt``
     - the corner's domain over the whole cell list, ``domains/tt.toml``
   * - 3
     - ``walef fit --cells tests/cases/cells.txt --corner tt``
     - one fit file per cell, effort table, proof results, misses
   * - 4
     - ``walef liberty``, then ``walef merge`` (``make lib``)
     - one whole library per cell, merged into ``walef_sg13g2_tt.lib``
   * - 5
     - ``walef delay --path 'inv_1:A>Y nand3_1:B>Y mux2_1:A1>X' --slew 40ps --load 8fF``
     - delay, slew and logical effort of each stage and of the path, for each input edge
   * - 6
     - ``walef check``
     - the paths of ``tests/cases/paths.txt`` by the calculator, chained ngspice and sta, gated at
       10 %, the SDF read back, error histograms by arc class, and the adder mapped by Yosys, proved
       and its carry path timed
   * - 7
     - ``signoff run signoff/walef.toml``
     - the sign-off verdict on the three libraries

``make libraries`` runs steps 2 to 4 and 6 at every corner on the whole cell list and commits the
domains, the libraries ``lib/walef_sg13g2_C.lib``, their miss lists, effort tables and check summaries
(``lib/check/C.txt``). CI fits tt whole, and at ss and ff only the sample of ``tests/cases/sample.txt``
(inv_1, nand3_1, xnor2_1 and buf_8), whose libraries must equal those committed in ``lib/sample/``, and
runs the check at every corner. ``signoff`` judges the whole library of every corner. Every bench
drives its inputs with one gate-shaped driver edge (section 2.2), which the Liberty declares and
``signoff`` is given.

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
from the DC operating point of the state before its edge. A run stops at the first time point after
the input edge where the output lies within 1 % of its rail (ngspice ``stop when``), and at the latest
after a settle time of 4.5 s_max. A run fails on a non-zero return, an error line, a call of the exit
callback, a missing crossing, or an output that is not within 2 % of its rail where the run ends. A
failed run is kept with its reason and is given no value. A worker that dies is started again and its
run tried once more.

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
table gives the mean with the extremes in parentheses over the 54 stages of each corner, from
``lib/check/<corner>.txt`` of the same run.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - ss
     - ff
   * - straight ramp
     - -4.86 % (-12.21 % to -0.47 %)
     - -5.35 % (-13.89 % to -0.49 %)
     - -4.20 % (-8.03 % to -0.48 %)
   * - driver edge
     - -4.18 % (-10.42 % to -0.25 %)
     - -4.41 % (-11.12 % to -0.23 %)
     - -3.86 % (-8.31 % to +0.30 %)
   * - inv_1 own direction, h = 1
     - -4.04 % (-10.06 % to -0.01 %)
     - -4.02 % (-10.58 % to +0.29 %)
     - -3.71 % (-8.73 % to -0.30 %)
   * - inv_1 own direction, h = 2
     - -1.25 % (-5.79 % to +1.57 %)
     - -1.32 % (-5.95 % to +1.60 %)
     - -1.31 % (-5.70 % to +3.27 %)
   * - inv_1 own direction, h = 4
     - -0.02 % (-3.55 % to +3.68 %)
     - -0.50 % (-4.48 % to +1.93 %)
     - +0.48 % (-2.79 % to +6.27 %)

The one edge for both directions costs 0.14, 0.39 and 0.15 points of mean error at tt, ss and ff
against inv_1's own edge at h = 1 for each direction. On these paths the study does not repeat the
table of architecture section 2.4, where inv_1's h = 1 edge gave +0.9 % on 22 stages of other paths.
Here every edge but inv_1's at h = 4 leaves the cut stages fast, and the driver edge lies only 0.3 to
0.9 points above the ramp. The cause of the difference was not found. The whole paths moved further
than the cut stages (section 2.3), and the pin capacitance changed between the two runs as well, so
the share of each change in the paths was not measured.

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
     - 3.64 % / KIT_TT
     - 3.38 % / KIT_SS
     - 3.68 % / KIT_FF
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
   * - inv_1
     - A
     - 1
     - negative
   * - nand2_1
     - A, B
     - 1 each (the other high)
     - negative
   * - nor2_1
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
   * - mux2_1
     - A0
     - 2 (S low, A1 either)
     - positive
   * - mux2_1
     - A1
     - 2 (S high, A0 either)
     - positive
   * - mux2_1
     - S
     - 1 (A0 high, A1 low) / 1 (A0 low, A1 high)
     - negative / positive
   * - xnor2_1
     - A, B
     - 1 (the other low) / 1 (the other high)
     - negative / positive
   * - buf_8
     - A
     - 1
     - positive

The eight cells hold 40 side states and 80 arc edges. Before any run, the netlist is split into
channel-connected stages, and a cell whose stages feed back on themselves (a latch or flip-flop such
as dfrbp_1) is refused, as is a cells file that names a cell twice.

4.2 Domain and lattice
----------------------

A corner's domain is found by a step of its own, ``walef domain --corner C``, over the whole cell list
of ``tests/cases/cells.txt``, and written to ``domains/C.toml``. s_ref is the output slew of inv_1 at
h = 4 driven by a ramp of that same slew, after three fixed-point rounds. s_max is the largest output
slew of the listed cells at h = 8 driven by that same slew, after three rounds of a probe over every
arc, each round driven by the largest slew of the round before. The domain is h from 0.25 to 8 and
input slew from s_ref / 4 to s_max. The file holds these figures with every digit of the number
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

The figures of the domain at tt, from ``make fit lib`` on the six cells at commit 435755b (8 workers,
2026-12-20), are given in the following table. The fit of the eight cells at commit a2a43e1 found the
same domain to the last digit, since no arc edge of nand2_1 or nor2_1 passes xnor2_1's slew at h = 8,
and so did ``walef domain`` at commit 51b0070. The domains of ss and ff are in section 6.1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - C_in of inv_1 A, rise / fall
     - 2.938 fF / 2.849 fF
   * - C_in of buf_8 A, mean of rise and fall
     - 8.044 fF
   * - s_ref
     - 45.70 ps
   * - slew axis
     - 11.42 ps to 382.69 ps
   * - arc edge that sets s_max
     - xnor2_1 A>Y (B = 0), output rise
   * - h axis
     - 0.25 to 8
   * - h of buf_8 driving inv_1
     - 0.360 (2.894 fF / 8.044 fF), inside the axis
   * - points per side state
     - 121 (64 grid, 49 midpoints, 8 drawn), two runs each; 153 on mux2_1's 9 × 9 lattice

4.3 Models
----------

The delay model of each side state and output edge is

.. code-block:: text

   d(C, s) = c0 + c1 C + c2 s + c3 s^2 / (s + t0 + t1 C / C_top)

with C = h · C_in in fF, s in ps and C_top the top load of the arc. t0 and t1 are searched from 0 to
20 s_max (7.65 ns at tt), so that no range is in fF. The output-slew model is fitted in two slew bands
split at the geometric middle of the slew axis, each reaching 1.7 times past the split, and each band is

.. code-block:: text

   o(C, s)^2 = a0 + a1 C + a2 C^2 + a3 s + a4 s^2 + a5 s C + a6 s^2 C / (C + k s + C1)

Across the overlap (38.89 ps to 112.40 ps around 66.12 ps at tt) the two bands' slews are blended with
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

The search ended on an edge of its range 77 times on 54 of the 72 arc edges of that run, as given in the
following table (rise / fall). No search ended on the floor of 0.

.. list-table::
   :header-rows: 1

   * - Parameter, edge of its range
     - a221oi_1
     - nand3_1
     - buf_8
     - mux2_1
     - xnor2_1
   * - delay t1, top (20 s_max)
     - 14 / 4
     - 0 / 1
     - 0 / 0
     - 0 / 2
     - 1 / 1
   * - delay t0, top (20 s_max)
     - 0 / 0
     - 0 / 0
     - 0 / 1
     - 4 / 2
     - 1 / 1
   * - lower slew band k, either end
     - 7 / 12
     - 2 / 1
     - 0 / 1
     - 6 / 3
     - 3 / 3
   * - upper slew band k, either end
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 1 / 1
     - 0 / 1
   * - lower slew band C1, top (20 C_top)
     - 1 / 2
     - 0 / 0
     - 1 / 0
     - 0 / 0
     - 0 / 0

Where t0 or t1 ends at its top, the saturating term is nearly s^2 / t, which the other terms absorb.
buf_8 fall ended at t0 = 7.65 ns and t1 = 1.16 ns, and buf_8 rise settled inside the range at t0 =
1.86 ns and t1 = 0.37 ns. Where k ends at either end, the last term of the band has become nearly
linear in s C or in s^2, which another term of the band repeats.

The delay form is weakest on mux2_1, whose output inverter is driven by the fixed slew of the
internal net6. At fast inputs the delay of A0 and A1 is concave in C (the slope falls from 7.3 ps/fF
at 0.6 fF to 2.8 ps/fF at 20 fF on A0, output fall, at 11.4 ps), while the form is linear in C once
the saturating term has faded. The model of A0 and A1, output fall, lies 4.2 % low at the h midpoint
2.39 at every slew, which is 0.948 of the acceptance bound, and the lattice grew to 9 × 9 on mux2_1.
This is the closest that any arc edge comes to the bound, and a form with a term concave in C has not
been tried yet.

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
g on that edge. That own g is 1 where the output stage is an inverter at inv_1's ratio (buf_8, mux2_1,
xnor2_1 output rise), and 2 where xnor2_1's Y falls through N3 and N4 in series. The switch levels must
agree with the simulated arc, or the fit stops. The unit tests of ``src/fit/hand.rs`` hold the rule to
the hand calculations given in the following table, on the kit's netlists.

.. list-table::
   :header-rows: 1

   * - Pin and state
     - Rule
     - Calculation
     - Hand g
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

The hand tau is C_inv VDD / (K_n (VDD - Vth_n)^2). The fit runs the diode-connected sweep of ``walef
devices`` on inv_1's own nMOS (0.74 µm / 0.13 µm) at the corner's model section and temperature
(``mos_tt`` and 25 °C at tt) with the same two points (100 µA and 250 µA), and takes C_inv from its own
measurement of inv_1 A. The unit test ``hand_tau_by_hand`` holds the formula to 4.8066 ps for 2.894 fF,
1.2 V, 1.0e-3 A/V^2 and 0.35 V.

5 Results at tt
===============

5.1 Accuracy on unseen points
-----------------------------

The following table gives the worst proof-point error of every side state and output edge, from
``make fit lib`` at commit 435755b (8 workers, 2026-12-20; ``build/tt/accuracy.md``), and for nand2_1
and nor2_1 from ``make fit lib`` at commit a2a43e1, which gave every row of the six cells again byte for
byte. No arc edge missed, and every pin of the eight cells stands in the library. nand2_1 and nor2_1
held at 8 × 8, with at most 0.639 of the bound (nor2_1 B>Y, output rise). mux2_1's tables missed between grid
points where its model held, so its lattice grew to 9 × 9 (a slew line at 186.03 ps and an h line at
1.458), and the other cells held at 8 × 8. The last column is the largest error over every grid and
proof point as a share of the acceptance bound, at most 0.948 (mux2_1 A1>X, A0 = 0, S = 1, output
fall, section 4.3).

.. csv-table::
   :header: "Cell", "Pin", "Side state", "Output", "Delay, model", "Delay, table", "Slew, model", "Slew, table", "Share of bound"
   :widths: 8, 6, 14, 5, 12, 12, 12, 12, 6

   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",rise,-1.06 % (-1.75 ps),-1.66 % (-3.56 ps),+1.57 % (+0.75 ps),+2.04 % (+0.98 ps),0.454
   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",fall,-2.36 % (-3.05 ps),-2.71 % (-3.51 ps),-2.09 % (-1.35 ps),+2.29 % (+3.70 ps),0.603
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",rise,-0.92 % (-1.92 ps),-1.35 % (-3.30 ps),-1.26 % (-1.28 ps),+0.98 % (+1.93 ps),0.300
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",fall,-2.23 % (-2.84 ps),-2.61 % (-3.33 ps),+2.01 % (+1.39 ps),+2.31 % (+1.72 ps),0.580
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",rise,-1.07 % (-1.70 ps),-1.56 % (-3.55 ps),-1.30 % (-1.18 ps),+1.31 % (+0.74 ps),0.348
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",fall,-2.25 % (-2.85 ps),-2.65 % (-3.35 ps),-2.13 % (-1.35 ps),+2.22 % (+3.55 ps),0.588
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",rise,-0.94 % (-2.25 ps),-1.49 % (-3.48 ps),-1.22 % (-1.12 ps),+1.08 % (+1.90 ps),0.331
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",fall,-1.83 % (-1.59 ps),-2.29 % (-4.20 ps),+1.72 % (+0.88 ps),+1.99 % (+1.02 ps),0.508
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",rise,+0.91 % (+1.87 ps),-0.85 % (-2.03 ps),-0.96 % (-0.92 ps),+0.90 % (+0.88 ps),0.213
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",fall,-1.83 % (-2.39 ps),-2.20 % (-2.87 ps),+1.46 % (+0.87 ps),+1.67 % (+1.00 ps),0.490
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",rise,-0.96 % (-2.15 ps),-1.38 % (-3.06 ps),-1.00 % (-1.04 ps),+0.94 % (+1.95 ps),0.306
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",fall,-1.85 % (-2.39 ps),-2.23 % (-2.89 ps),+1.58 % (+0.87 ps),+1.91 % (+1.05 ps),0.496
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",rise,+1.52 % (+1.99 ps),-1.54 % (-1.47 ps),-2.27 % (-1.36 ps),-1.87 % (-1.12 ps),0.505
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",fall,-1.63 % (-2.11 ps),-2.14 % (-2.78 ps),-1.87 % (-1.13 ps),-1.99 % (-1.20 ps),0.476
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",rise,-1.19 % (-1.78 ps),-1.49 % (-2.23 ps),-1.82 % (-2.07 ps),+2.07 % (+1.46 ps),0.460
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",fall,-1.54 % (-2.02 ps),-2.06 % (-2.69 ps),-1.80 % (-1.29 ps),+1.85 % (+3.00 ps),0.458
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",rise,-1.23 % (-1.92 ps),-1.64 % (-3.45 ps),+1.58 % (+0.93 ps),+1.82 % (+1.07 ps),0.405
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",fall,-1.54 % (-2.01 ps),-2.07 % (-2.69 ps),-1.90 % (-1.14 ps),-2.00 % (-1.14 ps),0.460
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",rise,-0.93 % (-1.45 ps),-1.44 % (-3.03 ps),+1.58 % (+1.17 ps),+1.87 % (+1.39 ps),0.416
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",fall,-1.05 % (-1.05 ps),-1.53 % (-2.94 ps),-1.14 % (-0.55 ps),+1.36 % (+2.04 ps),0.340
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",rise,-0.73 % (-1.85 ps),-1.14 % (-2.57 ps),-1.38 % (-1.58 ps),+1.34 % (+1.12 ps),0.308
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",fall,-1.13 % (-1.53 ps),-1.85 % (-3.11 ps),+1.22 % (+0.64 ps),+1.54 % (+0.88 ps),0.410
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",rise,-0.88 % (-1.40 ps),-1.30 % (-2.68 ps),-1.65 % (-1.91 ps),+1.91 % (+1.36 ps),0.424
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",fall,-1.16 % (-1.55 ps),-1.89 % (-3.17 ps),-1.16 % (-0.59 ps),+1.38 % (+2.05 ps),0.420
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",rise,-1.97 % (-2.54 ps),-2.61 % (-5.04 ps),-1.61 % (-1.38 ps),-1.73 % (-1.48 ps),0.579
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",fall,-1.35 % (-1.79 ps),-2.21 % (-2.93 ps),+3.36 % (+0.41 ps),+2.19 % (+0.71 ps),0.491
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",rise,-2.06 % (-2.49 ps),-2.49 % (-3.01 ps),-2.31 % (-1.80 ps),-2.33 % (-1.81 ps),0.554
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",fall,+1.33 % (+0.90 ps),-2.16 % (-1.59 ps),-1.26 % (-0.85 ps),+2.15 % (+0.68 ps),0.480
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",rise,+2.42 % (+2.56 ps),-2.61 % (-5.53 ps),-1.62 % (-1.38 ps),+1.79 % (+4.13 ps),0.580
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",fall,-1.31 % (-1.74 ps),-2.17 % (-2.89 ps),+3.27 % (+0.40 ps),+2.19 % (+0.71 ps),0.483
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",rise,-2.01 % (-2.75 ps),-2.38 % (-2.93 ps),-2.48 % (-1.94 ps),-2.52 % (-1.98 ps),0.560
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",fall,-1.32 % (-1.76 ps),-2.17 % (-2.89 ps),-1.28 % (-0.86 ps),+2.18 % (+0.68 ps),0.482
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",rise,-2.03 % (-2.74 ps),-2.21 % (-2.98 ps),+2.50 % (+2.09 ps),+2.56 % (+2.14 ps),0.569
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",fall,+1.38 % (+1.45 ps),-2.18 % (-1.62 ps),-1.49 % (-1.10 ps),-1.68 % (-1.17 ps),0.485
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",rise,-2.28 % (-2.79 ps),-2.58 % (-3.17 ps),-2.37 % (-2.09 ps),-2.26 % (-2.00 ps),0.574
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",fall,+1.33 % (+0.90 ps),-2.15 % (-1.60 ps),-1.26 % (-0.84 ps),+2.18 % (+0.68 ps),0.479
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",rise,-2.15 % (-4.61 ps),-2.63 % (-5.63 ps),-1.63 % (-1.39 ps),+1.87 % (+4.32 ps),0.585
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",fall,-1.33 % (-1.76 ps),-2.19 % (-2.91 ps),-1.03 % (-0.42 ps),+2.19 % (+0.71 ps),0.486
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",rise,-2.28 % (-2.79 ps),-2.58 % (-3.17 ps),-2.37 % (-2.09 ps),-2.26 % (-2.00 ps),0.574
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",fall,+1.33 % (+0.90 ps),-2.15 % (-1.60 ps),-1.26 % (-0.84 ps),+2.18 % (+0.68 ps),0.479
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",rise,-2.52 % (-1.98 ps),-2.85 % (-2.24 ps),-1.59 % (-1.39 ps),-1.77 % (-1.52 ps),0.634
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",fall,+1.36 % (+0.91 ps),-2.17 % (-1.60 ps),-1.02 % (-0.41 ps),+2.18 % (+0.71 ps),0.483
   buf_8,A>X,,rise,-2.10 % (-1.97 ps),-2.49 % (-2.34 ps),-1.83 % (-0.35 ps),+3.29 % (+0.41 ps),0.554
   buf_8,A>X,,fall,+2.61 % (+3.67 ps),-2.66 % (-2.67 ps),+1.92 % (+0.61 ps),+1.96 % (+0.62 ps),0.591
   inv_1,A>Y,,rise,-1.52 % (-1.12 ps),-2.65 % (-4.77 ps),+4.16 % (+0.58 ps),+1.73 % (+0.68 ps),0.589
   inv_1,A>Y,,fall,-1.44 % (-1.89 ps),-2.36 % (-3.09 ps),-1.16 % (-0.45 ps),+1.65 % (+0.68 ps),0.525
   mux2_1,A0>X,"A1=0, S=0",rise,-2.37 % (-3.35 ps),-2.47 % (-3.49 ps),+3.20 % (+0.60 ps),+3.17 % (+0.60 ps),0.550
   mux2_1,A0>X,"A1=0, S=0",fall,-4.23 % (-7.83 ps),-4.26 % (-7.90 ps),+2.10 % (+1.19 ps),+1.91 % (+1.08 ps),0.947
   mux2_1,A0>X,"A1=1, S=0",rise,-3.41 % (-4.91 ps),-3.51 % (-5.06 ps),+1.79 % (+0.74 ps),+1.92 % (+0.80 ps),0.779
   mux2_1,A0>X,"A1=1, S=0",fall,-3.10 % (-5.83 ps),-3.14 % (-5.89 ps),+1.31 % (+0.50 ps),+1.30 % (+0.50 ps),0.697
   mux2_1,A1>X,"A0=0, S=1",rise,-2.39 % (-3.37 ps),-2.49 % (-3.52 ps),+3.20 % (+0.60 ps),+3.16 % (+0.60 ps),0.554
   mux2_1,A1>X,"A0=0, S=1",fall,-4.23 % (-7.84 ps),-4.27 % (-7.91 ps),+2.13 % (+1.20 ps),+1.94 % (+1.10 ps),0.948
   mux2_1,A1>X,"A0=1, S=1",rise,-3.41 % (-4.92 ps),-3.51 % (-5.06 ps),+1.78 % (+0.74 ps),+1.92 % (+0.79 ps),0.780
   mux2_1,A1>X,"A0=1, S=1",fall,-3.09 % (-5.81 ps),-3.13 % (-5.87 ps),+1.31 % (+0.51 ps),+1.29 % (+0.50 ps),0.695
   mux2_1,S>X,"A0=1, A1=0",rise,-1.56 % (-2.45 ps),-1.78 % (-3.09 ps),-0.61 % (-0.19 ps),+0.50 % (+0.30 ps),0.396
   mux2_1,S>X,"A0=1, A1=0",fall,-2.43 % (-4.68 ps),-2.51 % (-4.85 ps),+0.56 % (+0.43 ps),-0.68 % (-0.23 ps),0.559
   mux2_1,S>X,"A0=0, A1=1",rise,-2.02 % (-2.08 ps),-2.22 % (-4.32 ps),+1.40 % (+0.31 ps),+1.54 % (+0.34 ps),0.494
   mux2_1,S>X,"A0=0, A1=1",fall,-2.81 % (-4.05 ps),-2.84 % (-6.56 ps),+0.81 % (+0.62 ps),+0.84 % (+0.64 ps),0.638
   nand2_1,A>Y,"B=1",rise,-1.54 % (-1.17 ps),-2.50 % (-2.88 ps),+3.97 % (+0.57 ps),+2.06 % (+0.84 ps),0.556
   nand2_1,A>Y,"B=1",fall,+2.19 % (+0.68 ps),-2.42 % (-5.06 ps),-1.17 % (-0.60 ps),+1.77 % (+0.70 ps),0.538
   nand2_1,B>Y,"A=1",rise,+2.20 % (+0.63 ps),-2.30 % (-2.87 ps),-0.90 % (-0.44 ps),-1.47 % (-0.93 ps),0.511
   nand2_1,B>Y,"A=1",fall,-1.15 % (-0.64 ps),-1.51 % (-0.84 ps),+0.68 % (+0.26 ps),+1.30 % (+0.73 ps),0.335
   nand3_1,A>Y,"B=1, C=1",rise,-1.48 % (-1.16 ps),-2.36 % (-2.79 ps),-0.89 % (-0.44 ps),+1.69 % (+0.72 ps),0.525
   nand3_1,A>Y,"B=1, C=1",fall,-1.99 % (-3.99 ps),-2.53 % (-5.08 ps),-1.45 % (-1.19 ps),+1.79 % (+3.34 ps),0.563
   nand3_1,B>Y,"A=1, C=1",rise,-1.50 % (-1.13 ps),-2.22 % (-2.81 ps),-1.22 % (-0.90 ps),-1.63 % (-1.07 ps),0.493
   nand3_1,B>Y,"A=1, C=1",fall,-0.85 % (-0.81 ps),-1.21 % (-2.55 ps),-1.29 % (-0.75 ps),+1.80 % (+0.74 ps),0.399
   nand3_1,C>Y,"A=1, B=1",rise,-1.75 % (-1.40 ps),-2.31 % (-1.85 ps),-1.43 % (-0.97 ps),-1.79 % (-1.11 ps),0.512
   nand3_1,C>Y,"A=1, B=1",fall,-1.09 % (-1.02 ps),-1.42 % (-2.22 ps),-1.19 % (-0.63 ps),+1.45 % (+0.52 ps),0.315
   nor2_1,A>Y,"B=0",rise,-1.52 % (-2.32 ps),-1.80 % (-2.44 ps),-0.94 % (-0.67 ps),+1.28 % (+2.44 ps),0.400
   nor2_1,A>Y,"B=0",fall,-1.59 % (-1.25 ps),-2.28 % (-1.79 ps),-0.73 % (-0.30 ps),+1.71 % (+0.92 ps),0.507
   nor2_1,B>Y,"A=0",rise,-2.10 % (-1.10 ps),-2.88 % (-5.45 ps),-1.57 % (-0.78 ps),-2.05 % (-1.02 ps),0.639
   nor2_1,B>Y,"A=0",fall,-1.39 % (-1.81 ps),-2.29 % (-3.00 ps),-1.12 % (-0.43 ps),+1.82 % (+0.74 ps),0.510
   xnor2_1,A>Y,"B=0",rise,-1.32 % (-1.39 ps),-1.93 % (-3.53 ps),-1.22 % (-0.77 ps),+1.47 % (+2.75 ps),0.430
   xnor2_1,A>Y,"B=0",fall,-1.24 % (-1.69 ps),-1.85 % (-3.64 ps),-1.20 % (-0.57 ps),+1.51 % (+2.32 ps),0.412
   xnor2_1,A>Y,"B=1",rise,-1.64 % (-2.49 ps),-2.06 % (-3.12 ps),+1.26 % (+0.31 ps),+0.83 % (+0.38 ps),0.457
   xnor2_1,A>Y,"B=1",fall,-1.39 % (-1.98 ps),-1.58 % (-2.16 ps),+0.95 % (+0.27 ps),+1.00 % (+0.29 ps),0.351
   xnor2_1,B>Y,"A=0",rise,-1.89 % (-2.35 ps),-2.40 % (-3.00 ps),-1.91 % (-1.51 ps),+1.96 % (+3.98 ps),0.534
   xnor2_1,B>Y,"A=0",fall,-1.57 % (-1.08 ps),-2.29 % (-4.05 ps),-1.09 % (-0.59 ps),+1.52 % (+0.82 ps),0.509
   xnor2_1,B>Y,"A=1",rise,-2.06 % (-2.57 ps),-2.21 % (-2.76 ps),+0.78 % (+0.46 ps),+0.84 % (+0.50 ps),0.492
   xnor2_1,B>Y,"A=1",fall,-0.83 % (-1.12 ps),-1.27 % (-2.28 ps),-1.19 % (-0.48 ps),-1.14 % (-0.46 ps),0.282

Note that an error above 4.5 % can lie within the bound where it is under 1.8 ps (inv_1, output rise
slew, +4.16 % on a 14 ps slew).

5.2 Sign-off
------------

``signoff run signoff/walef.toml`` on the build of the eight-cell fit at commit a2a43e1 (2026-12-20)
ended with ``SIGNOFF OPEN``: lock, rebuilt, reference, logic, arcs and faults passed, and liberty
failed only on the two corners that stood on ``signoff/pending`` then (ss and ff, not characterised
yet). Every one of the 40 timing groups of the eight cells was judged by each of the three checks, as
given in the following table from its ``report.json``. At commit 435755b, before nand2_1 and nor2_1
were characterised, the same checks passed on the six cells with 303 arcs items. The tt rows of the
three-corner run of section 6.5 are the same, item for item, since its tt library is byte for byte
the same.

.. list-table::
   :header-rows: 1

   * - Check
     - Items
     - What was judged
   * - logic
     - 8 of 8 passed
     - every input vector of each cell against its ``function`` (mux2_1 28 steps, xnor2_1 10)
   * - liberty
     - 28 of 30 passed, 2 pending
     - OpenSTA and Yosys read the library; per cell, its pins, its tables and the sense of every
       group against the function (``senses``: 0 arcs against the function on all eight cells)
   * - arcs
     - 339 of 339 passed
     - a delay and a slew of each of the 160 tables at one grid point and one point between grid
       points, each group simulated from the state that its ``when`` names (items such as
       ``sg13g2_xnor2_1/tt/delay/A-Y@B/rise``), and the capacitance of the 19 input pins

The arcs items cover 21 groups of a221oi_1, 6 of mux2_1 (A0 and A1 two each, S one a sense), 4 of
xnor2_1 (A and B one a sense) and one each of inv_1, buf_8, the three nand3_1 pins and the two pins of
nand2_1 and of nor2_1. The largest differences are given in the following table. The median error
against the kit's own tables was 3.64 % over the eight cells (``kit_median_error_tt_plain_pct``; 3.55 %
over the six at commit 435755b), against a bound of 25 % for plain netlists.

.. list-table::
   :header-rows: 1

   * - Item
     - Table
     - ngspice
     - Difference
   * - nor2_1 B-Y slew fall, grid point
     - 9.84 ps
     - 10.27 ps
     - -4.19 % (-0.43 ps)
   * - mux2_1 A1-X (A0&S) delay rise, between grid points
     - 81.07 ps
     - 83.66 ps
     - -3.10 % (-2.59 ps)
   * - mux2_1 S-X (!A0&A1) delay fall, between grid points
     - 200.8 ps
     - 206.6 ps
     - -2.81 %
   * - mux2_1 A1-X (A0&S) delay fall, grid point
     - 167.2 ps
     - 171.9 ps
     - -2.73 %
   * - a221oi_1 C1-Y (!A1&!A2&!B1&B2) delay rise, between grid points
     - 208.4 ps
     - 214.1 ps
     - -2.66 %
   * - buf_8 A-X slew fall, grid point
     - 22.15 ps
     - 22.72 ps
     - -2.51 % (-0.57 ps)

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
     - table 88.64 ps against 139.9 ps in ngspice (-36.6 %)
   * - pin capacitance in pF written as fF
     - inv_1 capacitance A
     - 2894 fF against 3.748 fF
   * - inv_1 nMOS length doubled in the netlist reader
     - inv_1 delay A-Y fall (inv_1 slew A-Y fall in the run of section 6.5)
     - table 124 ps against 115.3 ps (+7.5 %); table 132.5 ps against 112.5 ps (+17.8 %)
   * - square roots swapped in the K formula
     - unit test ``worked_pmos_case``, on Vth
     - Vth 0.9466 V against 0.2011 V, K unchanged

The arcs check measures pin charge over a longer window than walef, so its figure for inv_1 A
includes Miller charge drawn after the input edge has ended. With the straight ramp walef's 2.894 fF
lay within 1 % of the kit's own 2.867 fF and signoff gave 3.748 fF. With the driver edge walef's
3.222 fF lies 12 % above the kit's, and within the check's factor of 1.35 of signoff's figure. The capacitance
is proved tighter by the crosscheck of section 5.4.

5.3 Logical effort
------------------

tau is the slope per unit h of inv_1's delay at s_ref over h = 1 to 8, mean of rise and fall. g and p
come from the straight line through d(h, s_ref) over h = 1 to 8. The slew term is ∂d/∂s at h = 4, and
the output slew is o(4, s_ref) with its slope per unit h. ``build/tt/effort.md`` holds one row per
side state and output edge (rise, fall and their mean) with every figure and the hand estimates of
section 4.5, and marks the slowest state of each pin on each edge by d(4, s_ref). Where states tie,
each of them is marked. The figures of tau from ``make fit lib`` at commit 435755b are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - tau, fitted
     - 7.478 ps
   * - K_n and Vth_n of inv_1's nMOS (0.74 µm / 0.13 µm) at mos_tt, 25 °C
     - 5.0419e-4 A/V^2 and 0.4359 V
   * - C_inv, VDD
     - 2.894 fF, 1.2 V
   * - tau, hand estimate
     - 11.796 ps
   * - fitted over hand tau
     - 0.634

A separate run of ``walef devices --corner mos_tt --temp 25`` on the same day gave the same K_n and
Vth_n to the tenth digit (5.041906022e-4 A/V^2 and 0.435896253 V at Vgs 0.8812 V and 1.1401 V).

The following table gives, for every side state of the eight cells, the fitted g against the hand g
on each edge, the mean p, the rule of the hand g, and the edges on which the state is the slowest of
its pin. The rows of nand2_1 and nor2_1 come from the fit at commit a2a43e1, and the others, which that
fit gave again byte for byte, from commit 435755b.

.. csv-table::
   :header: "Cell", "Pin", "State", "Sense", "Rise g / hand", "Fall g / hand", "Mean g / hand", "Mean p", "Hand rule", "Slowest on"
   :widths: 7, 5, 13, 6, 9, 9, 9, 6, 8, 7

   a221oi_1,A1>Y,A2&!B1&!B2&!C1,negative,"2.719 / 2.500","1.725 / 2.000","2.222 / 2.250",9.506,own path,"fall"
   a221oi_1,A1>Y,A2&B1&!B2&!C1,negative,"3.299 / 3.000","1.716 / 2.000","2.508 / 2.500",11.014,own path,"rise, mean"
   a221oi_1,A1>Y,A2&!B1&B2&!C1,negative,"3.286 / 3.000","1.715 / 2.000","2.500 / 2.500",9.883,own path,""
   a221oi_1,A2>Y,A1&!B1&!B2&!C1,negative,"2.916 / 2.500","1.845 / 2.000","2.381 / 2.250",10.652,own path,"fall"
   a221oi_1,A2>Y,A1&B1&!B2&!C1,negative,"3.559 / 3.000","1.836 / 2.000","2.697 / 2.500",12.309,own path,"rise, mean"
   a221oi_1,A2>Y,A1&!B1&B2&!C1,negative,"3.539 / 3.000","1.835 / 2.000","2.687 / 2.500",11.190,own path,""
   a221oi_1,B1>Y,!A1&!A2&B2&!C1,negative,"2.682 / 2.500","1.580 / 2.000","2.131 / 2.250",7.808,own path,""
   a221oi_1,B1>Y,A1&!A2&B2&!C1,negative,"3.279 / 3.000","1.581 / 2.000","2.430 / 2.500",9.662,own path,"rise, fall, mean"
   a221oi_1,B1>Y,!A1&A2&B2&!C1,negative,"3.285 / 3.000","1.578 / 2.000","2.431 / 2.500",8.551,own path,""
   a221oi_1,B2>Y,!A1&!A2&B1&!C1,negative,"2.888 / 2.500","1.690 / 2.000","2.289 / 2.250",8.939,own path,""
   a221oi_1,B2>Y,A1&!A2&B1&!C1,negative,"3.514 / 3.000","1.698 / 2.000","2.606 / 2.500",10.981,own path,"rise, fall, mean"
   a221oi_1,B2>Y,!A1&A2&B1&!C1,negative,"3.505 / 3.000","1.695 / 2.000","2.600 / 2.500",9.874,own path,""
   a221oi_1,C1>Y,!A1&!A2&!B1&!B2,negative,"2.155 / 2.000","0.836 / 1.000","1.496 / 1.500",4.923,own path,""
   a221oi_1,C1>Y,A1&!A2&!B1&!B2,negative,"2.748 / 2.500","0.836 / 1.000","1.792 / 1.750",5.958,own path,""
   a221oi_1,C1>Y,!A1&A2&!B1&!B2,negative,"2.730 / 2.500","0.835 / 1.000","1.783 / 1.750",5.086,own path,""
   a221oi_1,C1>Y,!A1&!A2&B1&!B2,negative,"2.759 / 2.500","0.836 / 1.000","1.798 / 1.750",6.172,own path,""
   a221oi_1,C1>Y,A1&!A2&B1&!B2,negative,"3.339 / 3.000","0.836 / 1.000","2.087 / 2.000",7.681,own path,"rise, fall, mean"
   a221oi_1,C1>Y,!A1&A2&B1&!B2,negative,"3.341 / 3.000","0.835 / 1.000","2.088 / 2.000",6.570,own path,""
   a221oi_1,C1>Y,!A1&!A2&!B1&B2,negative,"2.750 / 2.500","0.835 / 1.000","1.792 / 1.750",5.282,own path,""
   a221oi_1,C1>Y,A1&!A2&!B1&B2,negative,"3.341 / 3.000","0.835 / 1.000","2.088 / 2.000",6.570,own path,""
   a221oi_1,C1>Y,!A1&A2&!B1&B2,negative,"3.327 / 3.000","0.835 / 1.000","2.081 / 2.000",5.492,own path,""
   buf_8,A>X,any,positive,"0.466 / 0.375","0.448 / 0.375","0.457 / 0.375",8.099,earlier stage,"rise, fall, mean"
   inv_1,A>Y,any,negative,"1.106 / 1.000","0.894 / 1.000","1.000 / 1.000",3.759,own path,"rise, fall, mean"
   mux2_1,A0>X,!A1&!S,positive,"1.110 / 0.935","1.289 / 0.935","1.199 / 0.935",12.375,earlier stage,"rise, mean"
   mux2_1,A0>X,A1&!S,positive,"1.202 / 0.935","1.089 / 0.935","1.146 / 0.935",12.494,earlier stage,"fall"
   mux2_1,A1>X,!A0&S,positive,"1.108 / 0.935","1.290 / 0.935","1.199 / 0.935",12.359,earlier stage,"rise, mean"
   mux2_1,A1>X,A0&S,positive,"1.202 / 0.935","1.090 / 0.935","1.146 / 0.935",12.509,earlier stage,"fall"
   mux2_1,S>X,A0&!A1,negative,"2.018 / 1.683","1.834 / 1.683","1.926 / 1.683",17.919,earlier stage,"rise, fall, mean"
   mux2_1,S>X,!A0&A1,positive,"2.024 / 1.683","1.842 / 1.683","1.933 / 1.683",13.876,earlier stage,""
   nand2_1,A>Y,any,negative,"1.055 / 1.000","1.546 / 2.000","1.300 / 1.500",4.513,own path,"rise, fall, mean"
   nand2_1,B>Y,any,negative,"1.121 / 1.000","1.621 / 2.000","1.371 / 1.500",5.179,own path,"rise, fall, mean"
   nor2_1,A>Y,any,negative,"2.273 / 2.000","0.915 / 1.000","1.594 / 1.500",5.505,own path,"rise, fall, mean"
   nor2_1,B>Y,any,negative,"2.165 / 2.000","0.840 / 1.000","1.503 / 1.500",4.672,own path,"rise, fall, mean"
   nand3_1,A>Y,any,negative,"1.027 / 1.000","2.239 / 3.000","1.633 / 2.000",5.393,own path,"rise, fall, mean"
   nand3_1,B>Y,any,negative,"1.086 / 1.000","2.309 / 3.000","1.697 / 2.000",6.446,own path,"rise, fall, mean"
   nand3_1,C>Y,any,negative,"1.140 / 1.000","2.347 / 3.000","1.743 / 2.000",6.891,own path,"rise, fall, mean"
   xnor2_1,A>Y,!B,negative,"4.123 / 3.591","2.969 / 3.591","3.546 / 3.591",7.700,own path,"rise, mean"
   xnor2_1,A>Y,B,positive,"2.083 / 1.796","3.018 / 3.591","2.550 / 2.693",10.794,earlier stage,"fall"
   xnor2_1,B>Y,!A,negative,"3.696 / 3.591","2.623 / 3.591","3.159 / 3.591",6.646,own path,"rise, mean"
   xnor2_1,B>Y,A,positive,"1.821 / 1.796","2.530 / 3.591","2.176 / 2.693",10.346,earlier stage,"fall"

On the rise the hand g lies below the fitted g by at most 16 % where the pin's own pMOS move the
output: inv_1 1.0 against 1.11, nand2_1 1.0 against 1.05 and 1.12, nand3_1 1.0 against 1.03 to 1.14,
nor2_1 2.0 against 2.16 and 2.27, and a221oi_1 2.0 to 3.0 against 2.16 to 3.56. The a221oi_1 states part as the netlist predicts, 2.0 where every other pMOS conducts, 2.5
where one pair conducts through one device and 3.0 where both do. On the fall the series nMOS conduct
better than their hand sum of 1/W: nand2_1 falls at 1.55 and 1.62 against 2.0, nand3_1 at 2.24 to 2.35
against 3.0, the a221oi_1 pairs at 1.58 to 1.85 against 2.0, nor2_1 through its one nMOS at 0.84 and 0.92 against 1.0, and xnor2_1 at 2.53 to 3.02 against 3.59, on both rules. Where the output
moves through an output inverter driven by an earlier stage, the fitted g stands above the hand g by
9 % to 38 % (buf_8 0.45 to 0.47 against 0.375, mux2_1 A0 and A1 1.09 to 1.29 against 0.935, S 1.83 to
2.02 against 1.68). xnor2_1 rises through P4 at 2.08 (A) and 1.82 (B) against the hand 1.80 of review
case 3.4. The rule takes the earlier stage's delay as constant with the load, and this release does
not measure how far it is not. The hand tau takes the whole swing at the square-law current at VDD,
and the fitted tau, taken at the 50 % point, is 0.634 of it. Neither estimate is gated.

5.4 Crosscheck
--------------

``walef crosscheck`` compares each figure that ``signoff`` does not simulate again with separate
``ngspice -b`` runs of the kit's netlist, measured by ngspice's own ``.meas``. It also runs the
example path of section 5.5 whole. The following table gives its result for the cell figures on the
same fit (``build/tt/crosscheck.md``). The direct tau, g and p come from lines
through direct delays at h = 1 to 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - walef
     - Direct
     - Difference
     - Bound
   * - tau, inv_1
     - 7.478 ps
     - 7.333 ps
     - +1.99 %
     - 3 %
   * - g / p, nand3_1 B>Y output fall
     - 2.309 / 7.750
     - 2.359 / 7.910
     - -2.10 % / -2.02 %
     - 5 % / 10 %
   * - g / p, nand3_1 B>Y output rise
     - 1.086 / 5.142
     - 1.103 / 5.179
     - -1.57 % / -0.71 %
     - 5 % / 10 %
   * - slew term, inv_1 output fall
     - 0.4514
     - 0.4466
     - +1.06 %
     - 10 %
   * - output slew, inv_1 rise / fall
     - 52.59 / 39.44 ps
     - 52.98 / 39.44 ps
     - -0.74 % / +0.01 %
     - 3 %
   * - pin capacitance, inv_1 A rise / fall
     - 2.9381 / 2.8493 fF
     - 2.9381 / 2.8493 fF
     - 0.00 %
     - 2 %

The direct runs follow the fit's bench, one input edge a deck from its DC state, but run to the full
settle time without the early stop.

5.5 Path delay
--------------

``walef delay`` times a path of fitted cells from their fit files, once for a rising and once for a
falling input. Each stage drives the next stage's pin capacitance for the edge that reaches it
(``rise_capacitance`` when the stage output rises, ``fall_capacitance`` when it falls), and the last
stage drives ``--load``. A stage's h is its load over C_in of its own pin, and its input slew is the
output slew of the stage before. Delay and output slew come from the fitted models, not from the
written tables. Every side state of a stage is tried, and a pin with both senses hands on both output
edges. After each stage a candidate whose arrival and slew are both no larger than another's on the same
edge is dropped, and the slowest whole path is printed with the state of every stage. g and p of a
stage are read from the fit of its state and output edge at s_ref over h = 1 to 8, as in the effort
table, and f = g·h. The path effort F is the product of the stage efforts and P the sum of p.

The command stops where a stage's pin has a state that missed its bound in the fit, naming each missed
arc edge with its measured error, because the library leaves that pin out. It also stops where a
candidate's h or input slew lies outside the fitted domain (h 0.25 to 8, slew 11.42 ps to 382.69 ps at
tt), naming the stage, its state and the figure. Nothing is extrapolated.

The following table gives the specification's example path, ``make delay`` at commit 1204a62 on the fit
of section 5.1 (40 ps input slew, 8 fF on the last output, tau 7.478 ps). Times are in ps and loads in
fF.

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
     - 2.790
     - 0.964
     - 40.00
     - 31.24
     - 16.47
     - 0.894
     - 3.715
     - 0.862
   * - rise
     - nand3_1 B>Y
     - fall>rise
     - A=1 C=1
     - 2.592
     - 0.903
     - 16.47
     - 32.91
     - 28.00
     - 1.086
     - 5.142
     - 0.981
   * - rise
     - mux2_1 A1>X
     - rise>rise
     - A0=0 S=1
     - 8.000
     - 3.153
     - 28.00
     - 102.01
     - 45.17
     - 1.108
     - 11.072
     - 3.495
   * - fall
     - inv_1 A>Y
     - fall>rise
     - none
     - 2.948
     - 1.019
     - 40.00
     - 34.07
     - 21.62
     - 1.106
     - 3.803
     - 1.126
   * - fall
     - nand3_1 B>Y
     - rise>fall
     - A=1 C=1
     - 2.482
     - 0.865
     - 21.62
     - 64.33
     - 47.95
     - 2.309
     - 7.750
     - 1.998
   * - fall
     - mux2_1 A1>X
     - fall>fall
     - A0=1 S=1
     - 8.000
     - 3.153
     - 47.95
     - 135.61
     - 43.64
     - 1.090
     - 14.592
     - 3.438

The rising input gives 166.16 ps to a rising X with a 45.17 ps slew (F 2.956, P 19.929), and the falling
input 234.01 ps to a falling X with a 43.64 ps slew (F 7.734, P 26.145). Both mux2_1 states were carried
to the end on each edge, because neither was slower and of larger slew at once. On the falling input
A0 = 0 gives 133.23 ps with a 50.83 ps slew, where A0 = 1 gives 135.61 ps with 43.64 ps.

``walef crosscheck`` (``make crosscheck`` at commit 1204a62) runs the same path whole as one
``ngspice -b`` deck of the chained kit netlists for each input edge, with each side input tied to a rail
at the state that ``walef delay`` chose, the same straight input ramp and the same ideal load. Stage
delays and slews are measured at the Liberty thresholds on the chained nets. The whole path is gated
at the specification's 10 %, and the stage figures are reported only. The following table gives the
result.

.. list-table::
   :header-rows: 1

   * - Input
     - Figure
     - walef delay
     - ngspice
     - Difference
   * - rise
     - inv_1 A>Y delay / slew
     - 31.24 / 16.47 ps
     - 30.71 / 16.45 ps
     - +1.72 % / +0.14 %
   * - rise
     - nand3_1 B>Y delay / slew
     - 32.91 / 28.00 ps
     - 33.71 / 29.42 ps
     - -2.38 % / -4.84 %
   * - rise
     - mux2_1 A1>X delay / slew
     - 102.01 / 45.17 ps
     - 109.76 / 45.40 ps
     - -7.06 % / -0.50 %
   * - rise
     - whole path
     - 166.16 ps
     - 174.19 ps
     - -4.61 %
   * - fall
     - inv_1 A>Y delay / slew
     - 34.07 / 21.62 ps
     - 33.09 / 20.77 ps
     - +2.97 % / +4.09 %
   * - fall
     - nand3_1 B>Y delay / slew
     - 64.33 / 47.95 ps
     - 65.85 / 48.89 ps
     - -2.31 % / -1.93 %
   * - fall
     - mux2_1 A1>X delay / slew
     - 135.61 / 43.64 ps
     - 146.44 / 44.34 ps
     - -7.39 % / -1.58 %
   * - fall
     - whole path
     - 234.01 ps
     - 245.37 ps
     - -4.63 %

Both whole paths are within the 10 % bound, 4.6 % fast. Most of it comes from mux2_1, which the chain
drives with the real output of nand3_1 rather than a straight ramp. A one-off ``ngspice -b`` run of
mux2_1 alone in the same deck, from a straight ramp of the calculator's input slew (28.00 ps and 47.95 ps)
into the same 8 fF, gave 103.31 ps and 137.37 ps. Against these the model is 1.3 % fast on both edges,
and the shape of the driving waveform adds 6.45 ps (+6.2 %) on the rise and 9.06 ps (+6.6 %) on the fall.

The choice of state moves the path as review case 3.3 found. On ``a221oi_1:A1>Y inv_1:A>Y`` (40 ps, 8 fF,
rising input) the state A2=1 B1=0 B2=0 C1=0 is locally the slowest, 66.10 ps with a 55.47 ps slew,
while A2=1 B1=1 B2=0 C1=0 takes 64.50 ps and hands on 66.08 ps. ``walef delay`` prints the second, a
124.36 ps path, against 121.80 ps through the first (``--state 1:A2=1,B1=0,B2=0,C1=0``).

5.6 Check
---------

``walef check`` times every path of ``tests/cases/paths.txt`` for a rising and a falling input three
ways. The calculator gives the slowest whole path and the state of every stage, as ``walef delay``
does. ngspice runs the kit netlists chained in one deck a path, through walef's own workers, with the
side inputs tied to the rails, the same straight input ramp and the same ideal load, and measures each
stage's 50 % crossing and 20 % to 80 % slew. A chained run stops once every stage output lies within
1 % of its rail. Every combination of side states is run, which gives the simulator's own slowest
path. sta 3.1.0 reads the merged library and a Verilog netlist of the path (instances ``stage1`` to
``stageN``), sets the input transition, the load, ``set_case_analysis`` on the side inputs at the
calculator's states and ``set_disable_timing`` on every arc from a side input, and prints the arrival
and slew at each stage output (``tcl/path.tcl``). A second sta run keeps the arcs from the side inputs
(case analysis alone), and a third reads the SDF that ``walef delay --sdf`` writes for that input edge.

Four figures are gated on every path and edge, and a miss fails the check and CI. The calculator and
sta are each held to ngspice at the calculator's states, and the calculator's slowest path to the
simulator's slowest over every combination, within the specification's 10 % of the whole path. The
SDF read back must give the calculator's total within 0.1 ps. Stage figures, sta with case analysis
alone and the table's delay at each stage's simulated input slew are reported beside them and are not
gated. A path that names a missed arc or a cell that the library lacks is an error of the file, before
any chained run. A path that leaves the corner's domain, or holds a cell without a fit file, is timed
by sta and ngspice alone (section 6.6).

The following table gives the paths of the file. Together they pass every cell of the library, both
senses of xnor2_1 and of mux2_1 S, buf_8 driving and driven, and a221oi_1 through all five of its pins,
with input slews of 15 ps to 150 ps and loads of 2 fF to 20 fF. Path ``xnor_aoi`` is review case 2.1.
The last two paths hold cells of the CI sample alone and lie inside the domain of every corner, so that
the calculator is gated at ss and ff as well (section 6.6). The figures below predate them.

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

The figures of this section come from ``walef check`` at commit 99fb1af on the fit of section 5.1
(226 chained runs on 5 workers, 34 s and 2 min 20 s of CPU). The check at commit 74b3fe7, on the
library of eight cells, gave the same figures in every path table. Every one of the 72 gates passed. The following table gives the
whole paths in ps. The errors of the calculator, sta and the slowest path are against ngspice, and
"over sta" is sta with case analysis alone against sta with the side arcs disabled.

.. csv-table::
   :header: "Path, input", "Edges", "Calculator", "SPICE", "Error", "sta", "Error", "sta, case only", "Over sta", "SPICE slowest", "Error", "SDF read back"

   "example, rise", "rise>rise", "166.16", "174.19", "-4.61 %", "166.04", "-4.68 %", "167.77", "+1.04 %", "174.19", "-4.61 %", "166.16"
   "example, fall", "fall>fall", "234.01", "245.37", "-4.63 %", "233.89", "-4.68 %", "234.02", "+0.05 %", "245.37", "-4.63 %", "234.01"
   "xnor_a, rise", "rise>fall", "137.24", "142.75", "-3.86 %", "137.08", "-3.97 %", "137.43", "+0.25 %", "142.75", "-3.86 %", "137.24"
   "xnor_a, fall", "fall>fall", "159.04", "165.49", "-3.90 %", "161.56", "-2.38 %", "161.90", "+0.21 %", "165.49", "-3.90 %", "159.04"
   "mux_select, rise", "rise>rise", "435.86", "443.04", "-1.62 %", "435.73", "-1.65 %", "436.84", "+0.25 %", "443.04", "-1.62 %", "435.86"
   "mux_select, fall", "fall>rise", "468.38", "475.25", "-1.44 %", "468.57", "-1.41 %", "469.68", "+0.24 %", "475.25", "-1.44 %", "468.39"
   "buf_driving, rise", "rise>rise", "365.80", "366.61", "-0.22 %", "365.72", "-0.24 %", "365.72", "+0.00 %", "366.61", "-0.22 %", "365.80"
   "buf_driving, fall", "fall>fall", "176.00", "184.29", "-4.50 %", "175.95", "-4.52 %", "175.95", "+0.00 %", "184.29", "-4.50 %", "176.00"
   "buf_driven, rise", "rise>fall", "303.54", "313.62", "-3.21 %", "303.51", "-3.23 %", "307.56", "+1.33 %", "313.62", "-3.21 %", "303.54"
   "buf_driven, fall", "fall>rise", "405.04", "413.74", "-2.10 %", "404.19", "-2.31 %", "404.28", "+0.02 %", "413.74", "-2.10 %", "405.04"
   "aoi_chain, rise", "rise>fall", "407.36", "431.79", "-5.66 %", "407.18", "-5.70 %", "407.41", "+0.05 %", "431.79", "-5.66 %", "407.36"
   "aoi_chain, fall", "fall>rise", "336.14", "358.54", "-6.25 %", "335.94", "-6.30 %", "349.85", "+4.14 %", "358.54", "-6.25 %", "336.14"
   "long, rise", "rise>rise", "412.23", "423.72", "-2.71 %", "411.73", "-2.83 %", "414.73", "+0.73 %", "423.72", "-2.71 %", "412.23"
   "long, fall", "fall>rise", "412.61", "423.53", "-2.58 %", "427.35", "+0.90 %", "430.35", "+0.70 %", "423.53", "-2.58 %", "412.61"
   "wide, rise", "rise>rise", "357.40", "366.27", "-2.42 %", "358.09", "-2.23 %", "358.39", "+0.08 %", "366.27", "-2.42 %", "357.40"
   "wide, fall", "fall>rise", "414.81", "422.48", "-1.82 %", "419.27", "-0.76 %", "419.56", "+0.07 %", "422.48", "-1.82 %", "414.81"
   "xnor_aoi, rise", "rise>rise", "215.48", "219.29", "-1.74 %", "215.43", "-1.76 %", "215.76", "+0.15 %", "219.29", "-1.74 %", "215.48"
   "xnor_aoi, fall", "fall>rise", "239.13", "242.65", "-1.45 %", "241.04", "-0.66 %", "241.36", "+0.13 %", "242.65", "-1.45 %", "239.13"

On every path and edge the simulator's slowest combination of side states was the one that the
calculator chose. The largest errors are -6.25 % for the calculator, -6.30 % for sta and -6.25 % for
the slowest path, all on ``aoi_chain`` with a falling input. Every path is fast against ngspice, by
0.22 % to 6.25 %. sta with the side arcs disabled lies within 0.21 % of the calculator on 14 of the
18 paths and edges. On the other four, the falling inputs of ``xnor_a``, ``long``, ``wide`` and
``xnor_aoi``, it is 0.80 % to 3.57 % slower, because each passes xnor2_1 in its positive state and
OpenSTA takes the output slew as the largest over both ``when`` groups of the stage's own pin. Case
analysis alone adds up to 4.14 % more (``aoi_chain``, falling input), from the slews of the arcs of the
constant side inputs. The SDF read back equalled the calculator's total on every path and edge within
0.001 ps.

The following table gives every stage in ps and fF. The state is the calculator's, and "table at
SPICE slew" is the written table's delay at the input slew that ngspice gave the stage in the chain
and at the calculator's load. Its difference from the chained delay holds the shape of the driving
waveform, which is not a straight ramp, the difference between the next gate's real input and its
Liberty capacitance, and the table's own error of up to 4.5 %.

.. csv-table::
   :header: "Path, input", "Stage", "State", "Edges", "Load", "Calculator", "SPICE", "sta", "Table at SPICE slew", "Waveform and load", "Slew, calculator", "Slew, SPICE", "Slew, sta"

   "example, rise", "inv_1:A>Y", "-", "rise>fall", "2.790", "31.24", "30.71", "31.05", "31.05", "-1.09 %", "16.47", "16.45", "16.64"
   "example, rise", "nand3_1:B>Y", "A=1 C=1", "fall>rise", "2.592", "32.91", "33.71", "32.97", "32.88", "+2.52 %", "28.00", "29.42", "28.03"
   "example, rise", "mux2_1:A1>X", "A0=0 S=1", "rise>rise", "8.000", "102.01", "109.76", "102.02", "102.57", "+7.01 %", "45.17", "45.40", "47.79"
   "example, fall", "inv_1:A>Y", "-", "fall>rise", "2.948", "34.07", "33.09", "33.90", "33.90", "-2.42 %", "21.62", "20.77", "21.82"
   "example, fall", "nand3_1:B>Y", "A=1 C=1", "rise>fall", "2.482", "64.33", "65.85", "64.39", "64.02", "+2.87 %", "47.95", "48.89", "47.93"
   "example, fall", "mux2_1:A1>X", "A0=1 S=1", "fall>fall", "8.000", "135.61", "146.44", "135.60", "135.93", "+7.73 %", "43.64", "44.34", "50.77"
   "xnor_a, rise", "xnor2_1:A>Y", "B=0", "rise>fall", "2.849", "54.10", "53.04", "54.09", "54.09", "-1.93 %", "40.24", "42.09", "40.20"
   "xnor_a, rise", "inv_1:A>Y", "-", "fall>rise", "2.593", "32.98", "35.26", "32.77", "33.43", "+5.47 %", "20.58", "25.36", "20.77"
   "xnor_a, rise", "nand3_1:A>Y", "B=1 C=1", "rise>fall", "2.000", "50.16", "54.45", "50.22", "51.82", "+5.08 %", "43.94", "45.93", "43.95"
   "xnor_a, fall", "xnor2_1:A>Y", "B=1", "fall>fall", "2.849", "78.57", "77.51", "78.56", "78.56", "-1.34 %", "34.01", "35.55", "40.20"
   "xnor_a, fall", "inv_1:A>Y", "-", "fall>rise", "2.593", "30.73", "33.66", "32.77", "31.16", "+8.05 %", "19.40", "24.39", "20.77"
   "xnor_a, fall", "nand3_1:A>Y", "B=1 C=1", "rise>fall", "2.000", "49.74", "54.31", "50.22", "51.48", "+5.50 %", "43.98", "45.89", "43.95"
   "mux_select, rise", "mux2_1:S>X", "A0=0 A1=1", "rise>rise", "2.938", "133.18", "132.85", "133.08", "133.08", "-0.17 %", "27.26", "28.28", "27.28"
   "mux_select, rise", "inv_1:A>Y", "-", "rise>fall", "2.968", "26.78", "28.46", "26.72", "27.13", "+4.91 %", "14.80", "18.86", "14.89"
   "mux_select, rise", "a221oi_1:A1>Y", "A2=1 B1=1 B2=0 C1=0", "fall>rise", "20.000", "275.90", "281.73", "275.93", "277.44", "+1.55 %", "300.03", "300.16", "300.03"
   "mux_select, fall", "mux2_1:S>X", "A0=1 A1=0", "fall>rise", "2.938", "166.09", "165.14", "165.92", "165.92", "-0.47 %", "26.42", "27.58", "27.28"
   "mux_select, fall", "inv_1:A>Y", "-", "rise>fall", "2.968", "26.44", "28.38", "26.72", "26.84", "+5.74 %", "14.68", "18.81", "14.89"
   "mux_select, fall", "a221oi_1:A1>Y", "A2=1 B1=1 B2=0 C1=0", "fall>rise", "20.000", "275.86", "281.73", "275.93", "277.42", "+1.55 %", "300.03", "300.16", "300.03"
   "buf_driving, rise", "inv_1:A>Y", "-", "rise>fall", "7.871", "52.34", "50.01", "52.10", "52.10", "-4.01 %", "31.54", "30.98", "31.93"
   "buf_driving, rise", "buf_8:A>X", "-", "fall>fall", "2.563", "59.27", "62.51", "59.43", "59.04", "+5.87 %", "13.43", "14.33", "13.43"
   "buf_driving, rise", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "20.000", "254.19", "254.10", "254.18", "254.48", "-0.15 %", "313.80", "314.21", "313.78"
   "buf_driving, fall", "inv_1:A>Y", "-", "fall>rise", "8.216", "58.15", "54.57", "57.95", "57.95", "-5.84 %", "41.93", "42.70", "42.36"
   "buf_driving, fall", "buf_8:A>X", "-", "rise>rise", "2.911", "56.62", "64.07", "56.75", "56.90", "+12.60 %", "12.23", "14.71", "12.26"
   "buf_driving, fall", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "rise>fall", "20.000", "61.23", "65.65", "61.25", "62.50", "+5.03 %", "80.27", "80.64", "80.25"
   "buf_driven, rise", "a221oi_1:B2>Y", "A1=1 A2=0 B1=1 C1=0", "rise>fall", "7.871", "107.94", "104.37", "107.76", "107.76", "-3.15 %", "82.55", "88.64", "82.97"
   "buf_driven, rise", "buf_8:A>X", "-", "fall>fall", "4.351", "80.57", "91.70", "80.70", "82.79", "+10.77 %", "14.78", "18.32", "14.82"
   "buf_driven, rise", "xnor2_1:B>Y", "A=1", "fall>fall", "12.000", "115.04", "117.55", "115.05", "116.61", "+0.81 %", "90.46", "90.40", "90.46"
   "buf_driven, fall", "a221oi_1:B2>Y", "A1=1 A2=0 B1=1 C1=0", "fall>rise", "8.216", "200.18", "193.52", "200.08", "200.08", "-3.28 %", "170.96", "202.25", "171.27"
   "buf_driven, fall", "buf_8:A>X", "-", "rise>rise", "4.951", "104.65", "115.45", "103.89", "112.84", "+2.32 %", "18.76", "23.88", "18.77"
   "buf_driven, fall", "xnor2_1:B>Y", "A=1", "rise>rise", "12.000", "100.21", "104.76", "100.21", "102.20", "+2.51 %", "63.07", "62.98", "130.34"
   "aoi_chain, rise", "nand3_1:C>Y", "A=1 B=1", "rise>fall", "2.563", "70.85", "70.88", "70.84", "70.84", "+0.05 %", "48.46", "48.35", "48.45"
   "aoi_chain, rise", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "3.080", "111.36", "114.50", "111.35", "111.32", "+2.86 %", "108.71", "115.73", "108.69"
   "aoi_chain, rise", "a221oi_1:A2>Y", "A1=1 B1=1 B2=0 C1=0", "rise>fall", "2.481", "92.64", "101.37", "92.43", "94.85", "+6.87 %", "67.27", "75.71", "67.52"
   "aoi_chain, rise", "mux2_1:A0>X", "A1=1 S=0", "fall>fall", "5.000", "132.51", "145.04", "132.56", "135.35", "+7.16 %", "34.92", "35.93", "42.06"
   "aoi_chain, fall", "nand3_1:C>Y", "A=1 B=1", "fall>rise", "2.911", "39.76", "38.24", "39.73", "39.73", "-3.75 %", "32.89", "34.00", "32.96"
   "aoi_chain, fall", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "rise>fall", "2.975", "33.55", "37.11", "33.54", "33.96", "+9.28 %", "29.68", "38.01", "29.77"
   "aoi_chain, fall", "a221oi_1:A2>Y", "A1=1 B1=1 B2=0 C1=0", "fall>rise", "2.592", "142.37", "151.15", "142.40", "145.44", "+3.92 %", "102.91", "109.18", "102.90"
   "aoi_chain, fall", "mux2_1:A0>X", "A1=0 S=0", "rise>rise", "5.000", "120.46", "132.04", "120.27", "122.46", "+7.83 %", "34.28", "36.19", "38.14"
   "long, rise", "inv_1:A>Y", "-", "rise>fall", "4.351", "49.62", "49.58", "49.33", "49.33", "+0.51 %", "28.55", "29.53", "28.57"
   "long, rise", "xnor2_1:B>Y", "A=0", "fall>rise", "5.041", "76.24", "73.88", "76.23", "76.60", "-3.54 %", "74.47", "79.95", "74.45"
   "long, rise", "mux2_1:S>X", "A0=1 A1=0", "rise>fall", "7.871", "179.25", "186.72", "179.10", "181.20", "+3.05 %", "43.15", "43.79", "43.14"
   "long, rise", "buf_8:A>X", "-", "fall>fall", "2.849", "64.27", "68.39", "64.22", "64.49", "+6.05 %", "13.49", "14.74", "13.50"
   "long, rise", "inv_1:A>Y", "-", "fall>rise", "10.000", "42.86", "45.14", "42.85", "43.44", "+3.93 %", "46.46", "47.26", "46.50"
   "long, fall", "inv_1:A>Y", "-", "fall>rise", "4.951", "54.65", "51.96", "54.46", "54.46", "-4.59 %", "36.54", "36.02", "36.63"
   "long, fall", "xnor2_1:B>Y", "A=1", "rise>rise", "5.041", "86.71", "87.79", "86.72", "86.49", "+1.51 %", "36.35", "37.43", "74.45"
   "long, fall", "mux2_1:S>X", "A0=1 A1=0", "rise>fall", "7.871", "164.12", "170.24", "179.10", "164.52", "+3.48 %", "43.14", "43.77", "43.14"
   "long, fall", "buf_8:A>X", "-", "fall>fall", "2.849", "64.26", "68.39", "64.22", "64.48", "+6.05 %", "13.49", "14.74", "13.50"
   "long, fall", "inv_1:A>Y", "-", "fall>rise", "10.000", "42.86", "45.14", "42.85", "43.44", "+3.92 %", "46.46", "47.26", "46.50"
   "wide, rise", "buf_8:A>X", "-", "rise>rise", "2.592", "86.96", "87.15", "86.60", "86.60", "+0.63 %", "15.30", "15.37", "15.26"
   "wide, rise", "mux2_1:A1>X", "A0=0 S=1", "rise>rise", "5.373", "88.36", "89.99", "88.34", "88.39", "+1.81 %", "35.29", "37.08", "38.33"
   "wide, rise", "xnor2_1:A>Y", "B=0", "rise>fall", "2.873", "61.98", "65.22", "63.08", "62.61", "+4.16 %", "40.26", "40.81", "40.24"
   "wide, rise", "a221oi_1:B1>Y", "A1=1 A2=0 B2=1 C1=0", "fall>rise", "3.000", "120.10", "123.92", "120.07", "120.25", "+3.05 %", "94.65", "95.57", "94.68"
   "wide, fall", "buf_8:A>X", "-", "fall>fall", "2.482", "93.42", "93.78", "93.12", "93.12", "+0.71 %", "15.80", "15.79", "15.77"
   "wide, fall", "mux2_1:A1>X", "A0=1 S=1", "fall>fall", "5.282", "115.61", "117.58", "115.60", "115.61", "+1.70 %", "35.87", "36.35", "42.83"
   "wide, fall", "xnor2_1:A>Y", "B=1", "fall>fall", "2.873", "87.62", "88.77", "90.48", "87.79", "+1.12 %", "34.15", "33.66", "40.24"
   "wide, fall", "a221oi_1:B1>Y", "A1=1 A2=0 B2=1 C1=0", "fall>rise", "3.000", "118.16", "122.36", "120.07", "117.99", "+3.70 %", "94.60", "95.32", "94.68"
   "xnor_aoi, rise", "xnor2_1:A>Y", "B=0", "rise>fall", "2.563", "62.43", "62.73", "62.39", "62.39", "+0.55 %", "38.49", "38.14", "38.50"
   "xnor_aoi, rise", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "8.000", "153.05", "156.56", "153.05", "152.93", "+2.37 %", "169.07", "170.65", "169.33"
   "xnor_aoi, fall", "xnor2_1:A>Y", "B=1", "fall>fall", "2.563", "88.03", "87.62", "87.99", "87.99", "-0.43 %", "32.55", "32.22", "38.50"
   "xnor_aoi, fall", "a221oi_1:C1>Y", "A1=1 A2=0 B1=1 B2=0", "fall>rise", "8.000", "151.10", "155.03", "153.05", "150.99", "+2.68 %", "169.08", "170.39", "169.33"

The chained delay lies from -5.84 % to +12.60 % off the table at the simulated slew. The largest is
buf_8 A>X on ``buf_driving`` with a falling input, driven by inv_1 into an 8.2 fF pin: inv_1 runs
5.84 % faster than its table into the real buf_8 input and hands on a 14.71 ps slew, and buf_8 then
takes 64.07 ps where the table gives 56.90 ps. The two-stage cells lie furthest above their tables,
buf_8 by 0.63 % to 12.60 % and mux2_1 A0 and A1 by 1.70 % to 7.83 %, while mux2_1 S lies within
-0.47 % to +3.48 %.

The fit's proof-point errors are shown by arc class, as the following table gives. Single-stage arcs
are those of inv_1, nand3_1 and a221oi_1, two-stage arcs those of buf_8 and mux2_1 A0 and A1, and
both-sense arcs those of xnor2_1 and mux2_1 S, each found from the fit files (a pin with both senses,
else the rule of its hand g). Errors are in percent of ngspice. The check prints the full histograms
(bins 1 % wide within the acceptance bound of 4.5 %, then to 7.5 % and 10 %) and writes them as
``build/tt/check/histogram-CLASS.png``.

.. csv-table::
   :header: "Class", "Figure", "Edge", "Points", "Model within ±1.5 %", "Table within ±1.5 %", "Model past ±4.5 %", "Table past ±4.5 %", "Largest model error", "Largest table error"

   "single-stage", "delay", "rise", "1425", "1228", "1162", "0", "0", "+3.26 % (+0.58 ps), sg13g2_inv_1 A>Y, midpoint h 0.330, slew 15.15 ps", "+3.01 % (+0.54 ps), sg13g2_inv_1 A>Y, midpoint h 0.330, slew 15.15 ps"
   "single-stage", "delay", "fall", "1425", "1295", "1131", "0", "0", "+2.48 % (+0.50 ps), sg13g2_a221oi_1 C1>Y A1=0 A2=1 B1=0 B2=1, midpoint h 0.330, slew 15.15 ps", "-2.71 % (-3.51 ps), sg13g2_a221oi_1 A1>Y A2=1 B1=0 B2=0 C1=0, midpoint h 1.458, slew 186.03 ps"
   "single-stage", "slew", "rise", "1425", "1364", "1299", "0", "2", "+4.37 % (+0.52 ps), sg13g2_inv_1 A>Y, midpoint h 0.330, slew 25.01 ps", "+4.81 % (+0.58 ps), sg13g2_inv_1 A>Y, midpoint h 0.330, slew 25.01 ps"
   "single-stage", "slew", "fall", "1425", "1339", "1222", "0", "1", "+4.10 % (+0.43 ps), sg13g2_inv_1 A>Y, midpoint h 0.542, slew 25.01 ps", "+4.83 % (+0.51 ps), sg13g2_inv_1 A>Y, midpoint h 0.542, slew 25.01 ps"
   "two-stage", "delay", "rise", "345", "199", "190", "0", "0", "-3.41 % (-4.92 ps), sg13g2_mux2_1 A1>X A0=1 S=1, midpoint h 2.392, slew 163.17 ps", "-3.51 % (-5.06 ps), sg13g2_mux2_1 A1>X A0=1 S=1, midpoint h 2.392, slew 163.17 ps"
   "two-stage", "delay", "fall", "345", "171", "171", "0", "0", "-4.23 % (-7.84 ps), sg13g2_mux2_1 A1>X A0=0 S=1, midpoint h 2.392, slew 208.88 ps", "-4.27 % (-7.91 ps), sg13g2_mux2_1 A1>X A0=0 S=1, midpoint h 2.392, slew 208.88 ps"
   "two-stage", "slew", "rise", "345", "316", "313", "0", "0", "+3.20 % (+0.60 ps), sg13g2_mux2_1 A0>X A1=0 S=0, midpoint h 0.330, slew 112.65 ps", "+3.29 % (+0.41 ps), sg13g2_buf_8 A>X, drawn point h 0.338, slew 71.24 ps"
   "two-stage", "slew", "fall", "345", "312", "309", "0", "0", "-2.35 % (-0.46 ps), sg13g2_buf_8 A>X, midpoint h 0.330, slew 186.03 ps", "-2.19 % (-0.42 ps), sg13g2_buf_8 A>X, midpoint h 0.330, slew 186.03 ps"
   "both-sense", "delay", "rise", "372", "326", "297", "0", "0", "-2.06 % (-2.57 ps), sg13g2_xnor2_1 B>Y A=1, drawn point h 1.374, slew 125.82 ps", "-2.40 % (-3.00 ps), sg13g2_xnor2_1 B>Y A=0, midpoint h 0.889, slew 186.03 ps"
   "both-sense", "delay", "fall", "372", "308", "283", "0", "0", "-2.81 % (-4.05 ps), sg13g2_mux2_1 S>X A0=0 A1=1, midpoint h 2.392, slew 15.15 ps", "-2.84 % (-6.56 ps), sg13g2_mux2_1 S>X A0=0 A1=1, midpoint h 2.392, slew 307.21 ps"
   "both-sense", "slew", "rise", "372", "369", "362", "0", "0", "-1.91 % (-1.51 ps), sg13g2_xnor2_1 B>Y A=0, midpoint h 0.542, slew 186.03 ps", "+1.96 % (+3.98 ps), sg13g2_xnor2_1 B>Y A=0, midpoint h 3.924, slew 307.21 ps"
   "both-sense", "slew", "fall", "372", "372", "370", "0", "0", "-1.23 % (-0.43 ps), sg13g2_xnor2_1 B>Y A=1, midpoint h 0.330, slew 112.65 ps", "+1.52 % (+0.82 ps), sg13g2_xnor2_1 B>Y A=0, drawn point h 1.324, slew 111.64 ps"

No proof point's model error passed 4.5 %. Three table errors of inv_1's output slew did, at 0.58 ps or
less, within the bound's 1.8 ps. The following table gives the histogram of the 18 path errors of each
gated way.

.. csv-table::
   :header: "Error", "Calculator against SPICE", "sta against SPICE", "Slowest against slowest"

   "below -10.0", "0", "0", "0"
   "[-10.0, -7.5)", "0", "0", "0"
   "[-7.5, -4.5)", "4", "5", "4"
   "[-4.5, -3.5)", "3", "1", "3"
   "[-3.5, -2.5)", "3", "2", "3"
   "[-2.5, -1.5)", "5", "5", "5"
   "[-1.5, -0.5)", "2", "3", "2"
   "[-0.5, +0.5)", "1", "1", "1"
   "[+0.5, +1.5)", "0", "1", "0"
   "[+1.5, +2.5)", "0", "0", "0"
   "[+2.5, +3.5)", "0", "0", "0"
   "[+3.5, +4.5)", "0", "0", "0"
   "[+4.5, +7.5)", "0", "0", "0"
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

The carry path from cin to cout is sensitised by a = 1111 and b = 0000. walef writes the mapped
netlist from Yosys's JSON as instances of the kit's subcircuits in the kit's own port order, ties a
and b to the rails, drives cin with a straight 40 ps ramp and loads every output with 10 fF, and runs
it through its own workers for each edge of cin. sta times the same path under ``set_case_analysis``
with every arc from a pin whose net is constant cut. The constant pins are those to which OpenSTA's
own propagation gives a logic value (``sta::pin_sim_logic_value``). A run with case analysis alone is
reported beside the gated one. The sta figures are taken in a fresh run for each mode, because OpenSTA
3.1.0 keeps the slews that it has already found after a later ``set_disable_timing``.

The figures come from ``walef check`` at commit 74b3fe7 on the eight-cell library (Yosys 0.69, sta
3.1.0). ABC mapped the adder to 28 cells of 232.24 µm², as the following table gives, and the proof
ended ``SAT proof finished - no model found: SUCCESS!`` on 500 variables and 1,285 clauses. The only
warning of either run, once from ``synth``'s own ABC pass and once from the mapping, was ABC's note
that the network is combinational, which the check lists as harmless. The worst path was a[0] rising
to cout rising, 624.75 ps.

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
     - 592.06
     - 64.09
     - 538.65
     - 54.56
     - -9.02 %
     - 538.76
     - +0.02 %
   * - fall
     - 519.14
     - 71.23
     - 480.46
     - 68.01
     - -7.45 %
     - 483.71
     - +0.68 %

Both edges pass the 10 % gate, the rising one by less than a percent. The tables are fast on every
stage of the chain. A one-off stage-by-stage reading of the same runs gave the nand2_1 B stages 67 ps
to 68 ps in ngspice against 61.4 ps in sta, the nand3_1 B stages 84.0 ps against 75.5 ps, and the last
nand2_1 into 10 fF 76.3 ps against 66.2 ps. The slew at cout in sta is 14.9 % below ngspice's for a
rising cin and 4.5 % for a falling one. Both the waveform of section 5.6 and the load that the real gate
inputs of the chain present against their Liberty capacitance may add to this, and this release does
not separate the two.

6 Results at ss and ff
======================

The slow and fast corners are characterised by ``make libraries`` on the whole cell list, with the same
method, lattice rules and acceptance bound as tt (4.5 % or 1.8 ps at every grid and proof point). The
figures of this section come from ``make libraries`` at commit 51b0070 on 8 workers (2026-12-20), which
wrote the committed domains, libraries, miss lists and effort tables. Its tt library came out byte
for byte equal to the one committed at a939893, whose fit still found the domain itself, so moving the
domain into a step of its own moved no number.

6.1 Domains
-----------

The following table gives the domain of each corner from ``domains/<corner>.toml``. xnor2_1 A>Y with
B = 0, output rise, sets s_max at every corner. Each domain step made 390 runs.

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
     - 2.938 fF / 2.849 fF
     - 2.751 fF / 2.679 fF
     - 3.139 fF / 3.058 fF
   * - s_ref
     - 45.70 ps
     - 67.46 ps
     - 33.01 ps
   * - slew axis (s_ref / 4 to s_max)
     - 11.42 ps to 382.69 ps
     - 16.86 ps to 558.37 ps
     - 8.25 ps to 260.48 ps
   * - input slew of the probe round that set s_max
     - 382.26 ps
     - 557.99 ps
     - 259.99 ps
   * - h of buf_8 driving inv_1 (C_in of buf_8 A)
     - 0.360 (8.043 fF)
     - 0.364 (7.450 fF)
     - 0.355 (8.722 fF)
   * - runs of the whole fit, of its budget of 12,000
     - 10,433
     - 9,905
     - 10,433
   * - runs of the CI sample, of its budget of 3,000
     - (fitted whole)
     - 2,245
     - 2,245

6.2 Accuracy at ss
------------------

No arc edge missed at ss, and every pin of the eight cells stands in the library. Every cell held at
8 × 8. The largest error over every grid and proof point is 0.931 of the bound (mux2_1 A1>X, A0 = 0,
S = 1, output fall), the case of mux2_1's concave delay named in section 4.3. The following table gives
the worst proof-point error of every side state and output edge (``build/libraries/ss/accuracy.md``).

.. csv-table::
   :header: "Cell", "Pin", "Side state", "Output", "Delay, model", "Delay, table", "Slew, model", "Slew, table", "Share of bound"
   :widths: 8, 6, 14, 5, 12, 12, 12, 12, 6

   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",rise,-0.94 % (-2.24 ps),-1.57 % (-5.32 ps),-1.64 % (-1.95 ps),+1.13 % (+2.60 ps),0.364
   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",fall,-2.40 % (-4.28 ps),-2.69 % (-5.11 ps),+2.60 % (+2.11 ps),+2.96 % (+2.64 ps),0.658
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",rise,-0.88 % (-2.92 ps),-1.12 % (-3.89 ps),-1.29 % (-1.60 ps),+1.14 % (+1.42 ps),0.288
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",fall,-2.35 % (-4.40 ps),-2.68 % (-5.01 ps),+2.07 % (+2.00 ps),+2.35 % (+2.36 ps),0.596
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",rise,-0.95 % (-2.92 ps),-1.46 % (-4.68 ps),-1.35 % (-1.81 ps),+1.15 % (+3.10 ps),0.324
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",fall,-2.37 % (-4.73 ps),-2.70 % (-5.03 ps),+2.28 % (+1.81 ps),+2.72 % (+2.36 ps),0.605
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",rise,-0.88 % (-3.18 ps),-1.38 % (-4.62 ps),-0.88 % (-0.97 ps),+1.34 % (+1.44 ps),0.307
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",fall,-1.71 % (-2.38 ps),-2.13 % (-6.30 ps),+1.92 % (+1.43 ps),+2.27 % (+1.68 ps),0.504
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",rise,-0.71 % (-2.61 ps),-0.79 % (-2.98 ps),-0.60 % (-0.85 ps),+0.88 % (+1.22 ps),0.195
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",fall,-1.68 % (-2.29 ps),-2.06 % (-6.01 ps),+1.38 % (+1.29 ps),+1.71 % (+1.59 ps),0.457
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",rise,-0.88 % (-3.00 ps),-1.08 % (-3.82 ps),-1.00 % (-1.25 ps),+1.06 % (+1.36 ps),0.241
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",fall,-1.71 % (-2.31 ps),-2.07 % (-6.04 ps),+1.86 % (+1.33 ps),+2.20 % (+1.57 ps),0.488
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",rise,+1.05 % (+2.28 ps),-1.65 % (-4.96 ps),-1.98 % (-1.75 ps),+1.75 % (+4.13 ps),0.441
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",fall,-1.50 % (-3.05 ps),-1.98 % (-3.61 ps),-2.19 % (-1.92 ps),+2.24 % (+5.16 ps),0.499
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",rise,-0.99 % (-2.25 ps),-1.27 % (-2.88 ps),-1.65 % (-2.73 ps),+1.48 % (+1.57 ps),0.367
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",fall,-1.44 % (-2.94 ps),-1.93 % (-3.55 ps),+1.95 % (+1.82 ps),+2.29 % (+2.33 ps),0.510
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",rise,-1.26 % (-2.64 ps),-1.61 % (-3.36 ps),+2.02 % (+1.79 ps),+2.38 % (+2.10 ps),0.528
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",fall,-1.42 % (-2.90 ps),-1.92 % (-3.52 ps),-2.20 % (-1.92 ps),+2.31 % (+5.29 ps),0.513
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",rise,-0.86 % (-1.94 ps),-1.36 % (-4.50 ps),+1.53 % (+1.34 ps),+1.91 % (+1.68 ps),0.425
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",fall,+1.06 % (+2.20 ps),-1.64 % (-4.44 ps),-1.44 % (-1.06 ps),+1.80 % (+1.29 ps),0.399
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",rise,-0.78 % (-2.76 ps),-1.13 % (-3.97 ps),-1.29 % (-2.01 ps),+1.05 % (+2.64 ps),0.287
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",fall,+1.23 % (+2.59 ps),-1.65 % (-4.49 ps),+1.59 % (+1.22 ps),+1.92 % (+1.57 ps),0.426
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",rise,-0.81 % (-2.62 ps),-1.30 % (-4.23 ps),-1.40 % (-2.36 ps),+1.57 % (+1.68 ps),0.349
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",fall,+1.25 % (+2.62 ps),-1.64 % (-4.45 ps),-1.42 % (-1.04 ps),+1.79 % (+4.06 ps),0.397
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",rise,-1.85 % (-3.67 ps),-2.51 % (-7.47 ps),-1.50 % (-1.66 ps),+1.93 % (+5.42 ps),0.557
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",fall,-1.42 % (-1.64 ps),-2.17 % (-3.78 ps),-1.51 % (-0.40 ps),+2.08 % (+1.05 ps),0.483
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",rise,-2.17 % (-4.09 ps),-2.55 % (-4.80 ps),-2.30 % (-2.64 ps),+2.23 % (+2.51 ps),0.567
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",fall,+1.44 % (+2.44 ps),-2.16 % (-2.50 ps),-2.08 % (-1.95 ps),-2.43 % (-2.28 ps),0.539
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",rise,-2.19 % (-2.48 ps),-2.59 % (-2.93 ps),-2.08 % (-2.40 ps),-2.07 % (-2.38 ps),0.576
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",fall,+1.55 % (+1.59 ps),-2.19 % (-2.53 ps),-1.44 % (-0.38 ps),+2.04 % (+1.03 ps),0.487
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",rise,-2.06 % (-3.68 ps),-2.40 % (-4.60 ps),-2.55 % (-2.95 ps),-2.33 % (-2.69 ps),0.566
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",fall,+1.47 % (+1.52 ps),-2.17 % (-2.51 ps),-2.10 % (-1.97 ps),-2.45 % (-2.30 ps),0.544
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",rise,+1.77 % (+2.64 ps),-1.77 % (-3.71 ps),-2.44 % (-4.83 ps),+2.31 % (+2.87 ps),0.542
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",fall,+1.46 % (+1.53 ps),-2.16 % (-2.52 ps),-2.15 % (-2.29 ps),-2.25 % (-2.19 ps),0.501
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",rise,-2.40 % (-4.37 ps),-2.68 % (-4.87 ps),+2.34 % (+2.75 ps),+2.47 % (+2.91 ps),0.595
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",fall,+1.50 % (+1.56 ps),-2.18 % (-2.53 ps),-2.01 % (-1.87 ps),-2.41 % (-2.03 ps),0.536
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",rise,-2.24 % (-2.60 ps),-2.63 % (-3.05 ps),-2.11 % (-2.44 ps),-2.15 % (-2.49 ps),0.584
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",fall,+1.45 % (+1.49 ps),-2.18 % (-2.52 ps),-1.42 % (-0.38 ps),+2.05 % (+1.03 ps),0.484
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",rise,-2.40 % (-4.37 ps),-2.68 % (-4.87 ps),+2.34 % (+2.75 ps),+2.47 % (+2.91 ps),0.595
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",fall,+1.50 % (+1.56 ps),-2.18 % (-2.53 ps),-2.01 % (-1.87 ps),-2.41 % (-2.03 ps),0.536
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",rise,+2.51 % (+2.18 ps),-2.84 % (-8.26 ps),-2.59 % (-3.32 ps),-2.54 % (-3.02 ps),0.631
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",fall,+1.46 % (+2.46 ps),-2.17 % (-2.51 ps),-1.39 % (-0.37 ps),+2.01 % (+1.01 ps),0.482
   buf_8,A>X,,rise,+2.22 % (+4.78 ps),-2.32 % (-3.38 ps),-2.35 % (-0.67 ps),+2.00 % (+0.77 ps),0.515
   buf_8,A>X,,fall,+2.07 % (+4.63 ps),-2.27 % (-3.50 ps),+2.90 % (+0.91 ps),+3.01 % (+0.94 ps),0.525
   inv_1,A>Y,,rise,+2.44 % (+0.67 ps),-2.58 % (-7.15 ps),+4.49 % (+0.79 ps),+2.52 % (+0.94 ps),0.573
   inv_1,A>Y,,fall,+2.42 % (+0.63 ps),-2.36 % (-3.99 ps),+3.86 % (+0.64 ps),+2.50 % (+1.16 ps),0.555
   mux2_1,A0>X,"A1=0, S=0",rise,-2.43 % (-5.93 ps),-2.69 % (-6.57 ps),+1.20 % (+0.52 ps),+1.92 % (+0.56 ps),0.597
   mux2_1,A0>X,"A1=0, S=0",fall,-4.11 % (-11.44 ps),-4.17 % (-11.60 ps),+2.44 % (+2.16 ps),+2.48 % (+2.19 ps),0.928
   mux2_1,A0>X,"A1=1, S=0",rise,-3.55 % (-8.50 ps),-3.82 % (-9.14 ps),+3.11 % (+1.12 ps),+3.11 % (+1.12 ps),0.850
   mux2_1,A0>X,"A1=1, S=0",fall,-2.61 % (-7.34 ps),-2.70 % (-7.57 ps),+1.81 % (+0.73 ps),+2.31 % (+0.93 ps),0.605
   mux2_1,A1>X,"A0=0, S=1",rise,-2.46 % (-6.00 ps),-2.72 % (-6.64 ps),+1.20 % (+0.52 ps),+1.35 % (+0.59 ps),0.604
   mux2_1,A1>X,"A0=0, S=1",fall,-4.13 % (-11.48 ps),-4.19 % (-11.65 ps),+2.45 % (+2.17 ps),+2.48 % (+2.20 ps),0.931
   mux2_1,A1>X,"A0=1, S=1",rise,-3.56 % (-8.52 ps),-3.83 % (-9.16 ps),+3.08 % (+1.11 ps),+3.09 % (+1.11 ps),0.851
   mux2_1,A1>X,"A0=1, S=1",fall,-2.59 % (-7.29 ps),-2.68 % (-7.52 ps),+1.88 % (+0.76 ps),+2.38 % (+0.96 ps),0.602
   mux2_1,S>X,"A0=1, A1=0",rise,-1.53 % (-4.13 ps),-1.73 % (-4.66 ps),+0.52 % (+0.46 ps),+0.57 % (+0.51 ps),0.384
   mux2_1,S>X,"A0=1, A1=0",fall,-2.23 % (-5.96 ps),-2.33 % (-7.64 ps),+0.62 % (+0.70 ps),-0.61 % (-0.32 ps),0.517
   mux2_1,S>X,"A0=0, A1=1",rise,-1.88 % (-3.00 ps),-2.27 % (-7.53 ps),+0.84 % (+0.75 ps),+1.03 % (+0.92 ps),0.504
   mux2_1,S>X,"A0=0, A1=1",fall,-2.65 % (-6.13 ps),-2.66 % (-6.16 ps),-1.00 % (-0.57 ps),+1.18 % (+0.47 ps),0.599
   nand2_1,A>Y,"B=1",rise,-1.60 % (-1.87 ps),-2.47 % (-4.41 ps),-1.39 % (-0.55 ps),+2.32 % (+0.76 ps),0.549
   nand2_1,A>Y,"B=1",fall,+1.83 % (+0.91 ps),-2.49 % (-4.38 ps),-1.28 % (-1.27 ps),+1.88 % (+1.15 ps),0.554
   nand2_1,B>Y,"A=1",rise,+1.62 % (+0.72 ps),-2.26 % (-4.34 ps),-1.05 % (-0.97 ps),+1.73 % (+0.91 ps),0.502
   nand2_1,B>Y,"A=1",fall,-1.01 % (-0.88 ps),-1.32 % (-1.59 ps),-0.99 % (-0.83 ps),+1.54 % (+0.61 ps),0.339
   nand3_1,A>Y,"B=1, C=1",rise,+1.50 % (+0.63 ps),-2.30 % (-4.20 ps),-1.13 % (-1.17 ps),+1.87 % (+0.96 ps),0.510
   nand3_1,A>Y,"B=1, C=1",fall,+2.00 % (+1.60 ps),-2.30 % (-7.20 ps),-1.76 % (-1.80 ps),+2.03 % (+5.83 ps),0.511
   nand3_1,B>Y,"A=1, C=1",rise,-1.50 % (-1.77 ps),-2.16 % (-4.23 ps),-1.50 % (-1.43 ps),-1.85 % (-1.63 ps),0.480
   nand3_1,B>Y,"A=1, C=1",fall,-0.85 % (-1.16 ps),-1.26 % (-3.60 ps),-1.86 % (-1.53 ps),+1.83 % (+1.10 ps),0.413
   nand3_1,C>Y,"A=1, B=1",rise,-1.66 % (-2.01 ps),-2.13 % (-2.59 ps),-1.88 % (-1.55 ps),-2.05 % (-1.73 ps),0.474
   nand3_1,C>Y,"A=1, B=1",fall,+1.02 % (+2.21 ps),-1.36 % (-3.92 ps),-1.58 % (-1.15 ps),+1.46 % (+3.01 ps),0.350
   nor2_1,A>Y,"B=0",rise,-1.36 % (-3.12 ps),-1.88 % (-4.15 ps),-1.06 % (-0.82 ps),+1.66 % (+0.76 ps),0.418
   nor2_1,A>Y,"B=0",fall,+1.71 % (+0.71 ps),-2.24 % (-2.45 ps),-1.10 % (-1.01 ps),+1.93 % (+0.85 ps),0.497
   nor2_1,B>Y,"A=0",rise,-1.98 % (-3.83 ps),-2.68 % (-7.80 ps),-1.65 % (-1.97 ps),+1.88 % (+5.16 ps),0.595
   nor2_1,B>Y,"A=0",fall,+1.49 % (+2.38 ps),-2.27 % (-2.53 ps),-1.46 % (-0.61 ps),+2.43 % (+1.15 ps),0.539
   xnor2_1,A>Y,"B=0",rise,-1.33 % (-2.77 ps),-1.95 % (-5.63 ps),+1.32 % (+1.19 ps),+1.70 % (+4.59 ps),0.432
   xnor2_1,A>Y,"B=0",fall,-1.13 % (-1.54 ps),-1.62 % (-5.10 ps),+1.30 % (+2.72 ps),+1.80 % (+3.76 ps),0.401
   xnor2_1,A>Y,"B=1",rise,-1.51 % (-2.25 ps),-1.89 % (-5.98 ps),+1.01 % (+0.39 ps),+1.21 % (+0.46 ps),0.421
   xnor2_1,A>Y,"B=1",fall,-1.18 % (-2.65 ps),-1.41 % (-3.65 ps),+0.62 % (+0.28 ps),+0.78 % (+0.36 ps),0.313
   xnor2_1,B>Y,"A=0",rise,-2.01 % (-3.90 ps),-2.46 % (-4.76 ps),-2.13 % (-2.26 ps),+2.23 % (+2.41 ps),0.546
   xnor2_1,B>Y,"A=0",fall,-1.33 % (-4.30 ps),-2.06 % (-5.86 ps),-1.51 % (-1.06 ps),+1.86 % (+0.78 ps),0.458
   xnor2_1,B>Y,"A=1",rise,-1.93 % (-4.40 ps),-2.29 % (-5.22 ps),+1.21 % (+0.46 ps),+1.33 % (+0.51 ps),0.509
   xnor2_1,B>Y,"A=1",fall,-0.74 % (-1.59 ps),-1.17 % (-3.39 ps),+0.61 % (+0.61 ps),+0.84 % (+0.83 ps),0.260

6.3 Accuracy at ff
------------------

No arc edge missed at ff, and every pin of the eight cells stands in the library. mux2_1's tables
missed between grid points where its model held, so its lattice grew to 9 × 9 as at tt. The largest
error is 0.980 of the bound (mux2_1 A1>X, A0 = 0, S = 1, output fall), the thinnest margin of the three
corners. The following table gives the worst proof-point error of every side state and output edge
(``build/libraries/ff/accuracy.md``).

.. csv-table::
   :header: "Cell", "Pin", "Side state", "Output", "Delay, model", "Delay, table", "Slew, model", "Slew, table", "Share of bound"
   :widths: 8, 6, 14, 5, 12, 12, 12, 12, 6

   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",rise,+1.23 % (+1.17 ps),-1.64 % (-1.89 ps),+1.94 % (+0.62 ps),+2.03 % (+0.73 ps),0.404
   a221oi_1,A1>Y,"A2=1, B1=0, B2=0, C1=0",fall,-2.24 % (-1.94 ps),-2.60 % (-2.25 ps),-1.76 % (-0.84 ps),+1.83 % (+0.87 ps),0.577
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",rise,-1.06 % (-1.43 ps),-1.46 % (-2.18 ps),-1.25 % (-0.88 ps),+1.46 % (+0.67 ps),0.324
   a221oi_1,A1>Y,"A2=1, B1=1, B2=0, C1=0",fall,-2.08 % (-1.78 ps),-2.47 % (-2.11 ps),+1.60 % (+0.82 ps),+1.77 % (+0.91 ps),0.548
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",rise,+1.49 % (+1.44 ps),-1.57 % (-1.69 ps),+1.74 % (+0.65 ps),+1.97 % (+0.74 ps),0.410
   a221oi_1,A1>Y,"A2=1, B1=0, B2=1, C1=0",fall,+2.27 % (+0.86 ps),-2.45 % (-2.08 ps),-1.71 % (-0.80 ps),-1.67 % (-0.78 ps),0.545
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",rise,+1.22 % (+1.31 ps),-1.46 % (-2.11 ps),+1.47 % (+0.58 ps),+1.81 % (+0.71 ps),0.396
   a221oi_1,A2>Y,"A1=1, B1=0, B2=0, C1=0",fall,-1.78 % (-1.09 ps),-2.28 % (-2.69 ps),+1.38 % (+0.53 ps),+1.54 % (+0.66 ps),0.507
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",rise,-0.97 % (-1.88 ps),-1.31 % (-2.14 ps),-0.99 % (-0.79 ps),+0.87 % (+0.48 ps),0.290
   a221oi_1,A2>Y,"A1=1, B1=1, B2=0, C1=0",fall,-1.70 % (-1.02 ps),-2.06 % (-1.75 ps),+1.21 % (+0.56 ps),+1.42 % (+0.66 ps),0.457
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",rise,-1.11 % (-1.21 ps),-1.50 % (-1.64 ps),+1.26 % (+0.59 ps),+1.53 % (+0.71 ps),0.340
   a221oi_1,A2>Y,"A1=1, B1=0, B2=1, C1=0",fall,-1.77 % (-1.67 ps),-2.15 % (-1.81 ps),+1.17 % (+0.43 ps),+1.36 % (+0.56 ps),0.477
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",rise,-1.35 % (-0.91 ps),-1.68 % (-1.14 ps),-1.55 % (-0.79 ps),+1.98 % (+0.58 ps),0.374
   a221oi_1,B1>Y,"A1=0, A2=0, B2=1, C1=0",fall,+1.85 % (+0.63 ps),-2.09 % (-1.82 ps),-1.35 % (-0.64 ps),-1.54 % (-0.73 ps),0.465
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",rise,-0.99 % (-1.08 ps),-1.27 % (-1.38 ps),+1.90 % (+0.99 ps),+2.13 % (+1.27 ps),0.473
   a221oi_1,B1>Y,"A1=1, A2=0, B2=1, C1=0",fall,+1.73 % (+0.60 ps),-2.01 % (-1.77 ps),-1.41 % (-0.75 ps),-1.47 % (-0.76 ps),0.446
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",rise,+1.32 % (+1.11 ps),-1.54 % (-1.02 ps),-2.40 % (-1.17 ps),-2.19 % (-1.06 ps),0.534
   a221oi_1,B1>Y,"A1=0, A2=1, B2=1, C1=0",fall,+1.76 % (+0.61 ps),-2.03 % (-1.77 ps),-1.41 % (-0.66 ps),-1.56 % (-0.73 ps),0.451
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",rise,-0.97 % (-1.04 ps),-1.49 % (-1.94 ps),-1.56 % (-0.75 ps),+1.46 % (+0.55 ps),0.348
   a221oi_1,B2>Y,"A1=0, A2=0, B1=1, C1=0",fall,-1.10 % (-0.59 ps),-1.41 % (-1.23 ps),+0.77 % (+0.31 ps),+1.13 % (+0.46 ps),0.313
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",rise,-0.75 % (-0.83 ps),-1.02 % (-1.12 ps),-1.59 % (-1.39 ps),+1.69 % (+0.96 ps),0.376
   a221oi_1,B2>Y,"A1=1, A2=0, B1=1, C1=0",fall,-1.12 % (-0.61 ps),-1.67 % (-2.10 ps),+0.86 % (+0.33 ps),+1.12 % (+1.33 ps),0.371
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",rise,+0.95 % (+0.94 ps),-1.24 % (-1.81 ps),+1.55 % (+0.95 ps),+1.78 % (+1.09 ps),0.396
   a221oi_1,B2>Y,"A1=0, A2=1, B1=1, C1=0",fall,-1.16 % (-0.63 ps),-1.68 % (-2.10 ps),+0.77 % (+0.31 ps),+1.15 % (+0.46 ps),0.374
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",rise,+1.81 % (+0.74 ps),-2.35 % (-1.94 ps),-1.56 % (-0.57 ps),-2.07 % (-0.76 ps),0.522
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=0",fall,-1.36 % (-1.20 ps),-2.28 % (-2.01 ps),+4.04 % (+0.35 ps),+1.45 % (+0.70 ps),0.507
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",rise,+2.18 % (+0.85 ps),-2.28 % (-1.97 ps),-1.93 % (-1.22 ps),-2.06 % (-1.30 ps),0.508
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=0",fall,+3.93 % (+0.54 ps),-2.24 % (-1.98 ps),-1.07 % (-0.26 ps),+1.24 % (+0.51 ps),0.497
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",rise,+2.09 % (+0.80 ps),-2.45 % (-3.34 ps),-2.38 % (-0.93 ps),-2.83 % (-1.11 ps),0.615
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=0",fall,+3.96 % (+0.53 ps),-2.25 % (-1.98 ps),+3.98 % (+0.34 ps),+1.44 % (+0.70 ps),0.499
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",rise,+2.05 % (+0.84 ps),-2.30 % (-2.02 ps),-2.01 % (-1.17 ps),-2.17 % (-1.26 ps),0.511
   a221oi_1,C1>Y,"A1=0, A2=0, B1=1, B2=0",fall,-1.34 % (-1.19 ps),-2.25 % (-2.00 ps),-1.05 % (-0.25 ps),+1.26 % (+0.52 ps),0.500
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",rise,-2.14 % (-1.84 ps),-2.35 % (-2.02 ps),+2.12 % (+1.31 ps),+2.16 % (+1.48 ps),0.522
   a221oi_1,C1>Y,"A1=1, A2=0, B1=1, B2=0",fall,-1.32 % (-1.18 ps),-2.21 % (-1.97 ps),-0.87 % (-0.46 ps),+1.21 % (+0.55 ps),0.491
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",rise,-2.11 % (-1.79 ps),-2.41 % (-2.04 ps),-2.48 % (-1.49 ps),-2.66 % (-1.60 ps),0.590
   a221oi_1,C1>Y,"A1=0, A2=1, B1=1, B2=0",fall,-1.31 % (-1.17 ps),-2.22 % (-1.97 ps),-0.63 % (-0.30 ps),+1.27 % (+0.52 ps),0.493
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",rise,+1.99 % (+0.80 ps),-2.49 % (-3.42 ps),-1.95 % (-0.77 ps),-2.47 % (-0.97 ps),0.552
   a221oi_1,C1>Y,"A1=0, A2=0, B1=0, B2=1",fall,-1.34 % (-1.18 ps),-2.26 % (-2.00 ps),+4.01 % (+0.34 ps),+1.44 % (+0.70 ps),0.502
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",rise,-2.11 % (-1.79 ps),-2.41 % (-2.04 ps),-2.48 % (-1.49 ps),-2.66 % (-1.60 ps),0.590
   a221oi_1,C1>Y,"A1=1, A2=0, B1=0, B2=1",fall,-1.31 % (-1.17 ps),-2.22 % (-1.97 ps),-0.63 % (-0.30 ps),+1.27 % (+0.52 ps),0.493
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",rise,+2.30 % (+0.90 ps),-2.43 % (-3.64 ps),+1.84 % (+1.19 ps),+1.87 % (+1.21 ps),0.540
   a221oi_1,C1>Y,"A1=0, A2=1, B1=0, B2=1",fall,+3.89 % (+0.53 ps),-2.23 % (-1.97 ps),+3.99 % (+0.34 ps),+1.43 % (+0.69 ps),0.496
   buf_8,A>X,,rise,-2.02 % (-1.26 ps),-2.46 % (-1.53 ps),-0.96 % (-0.21 ps),+2.88 % (+0.26 ps),0.547
   buf_8,A>X,,fall,-2.37 % (-1.55 ps),-2.75 % (-1.80 ps),-1.36 % (-0.28 ps),+3.27 % (+0.31 ps),0.610
   inv_1,A>Y,,rise,-1.51 % (-1.39 ps),-2.53 % (-1.20 ps),-3.76 % (-0.44 ps),-1.51 % (-0.71 ps),0.562
   inv_1,A>Y,,fall,+1.45 % (+0.80 ps),-2.41 % (-2.10 ps),-3.56 % (-0.34 ps),+1.46 % (+0.71 ps),0.535
   mux2_1,A0>X,"A1=0, S=0",rise,-2.52 % (-2.43 ps),-2.62 % (-2.53 ps),+0.89 % (+0.32 ps),+0.97 % (+0.35 ps),0.582
   mux2_1,A0>X,"A1=0, S=0",fall,-4.35 % (-4.69 ps),-4.40 % (-4.74 ps),+4.00 % (+0.73 ps),+3.68 % (+0.67 ps),0.977
   mux2_1,A0>X,"A1=1, S=0",rise,-3.58 % (-2.98 ps),-3.76 % (-3.13 ps),+1.70 % (+0.65 ps),+1.72 % (+0.66 ps),0.835
   mux2_1,A0>X,"A1=1, S=0",fall,-3.05 % (-3.35 ps),-3.11 % (-3.41 ps),-1.25 % (-0.63 ps),-1.01 % (-0.51 ps),0.703
   mux2_1,A1>X,"A0=0, S=1",rise,-2.54 % (-2.45 ps),-2.64 % (-2.55 ps),+0.88 % (+0.32 ps),+0.95 % (+0.35 ps),0.586
   mux2_1,A1>X,"A0=0, S=1",fall,-4.36 % (-4.70 ps),-4.41 % (-4.75 ps),+4.03 % (+0.73 ps),+3.71 % (+0.68 ps),0.980
   mux2_1,A1>X,"A0=1, S=1",rise,-3.57 % (-2.97 ps),-3.75 % (-3.12 ps),+1.69 % (+0.65 ps),+1.70 % (+0.65 ps),0.833
   mux2_1,A1>X,"A0=1, S=1",fall,-3.04 % (-3.33 ps),-3.09 % (-3.39 ps),-1.24 % (-0.62 ps),-1.01 % (-0.51 ps),0.700
   mux2_1,S>X,"A0=1, A1=0",rise,-1.88 % (-2.07 ps),-2.00 % (-2.21 ps),-0.87 % (-0.20 ps),-0.95 % (-0.19 ps),0.445
   mux2_1,S>X,"A0=1, A1=0",fall,-2.53 % (-3.14 ps),-2.64 % (-3.27 ps),+0.54 % (+0.29 ps),+0.52 % (+0.28 ps),0.588
   mux2_1,S>X,"A0=0, A1=1",rise,-2.34 % (-2.68 ps),-2.69 % (-3.44 ps),+0.64 % (+0.29 ps),+0.67 % (+0.31 ps),0.597
   mux2_1,S>X,"A0=0, A1=1",fall,-3.01 % (-2.76 ps),-3.02 % (-2.77 ps),+0.71 % (+0.38 ps),+0.75 % (+0.41 ps),0.671
   nand2_1,A>Y,"B=1",rise,+1.53 % (+0.93 ps),-2.52 % (-1.23 ps),+4.56 % (+0.45 ps),+2.05 % (+0.58 ps),0.561
   nand2_1,A>Y,"B=1",fall,+1.61 % (+1.01 ps),-2.30 % (-3.25 ps),-2.15 % (-0.43 ps),+1.42 % (+0.81 ps),0.512
   nand2_1,B>Y,"A=1",rise,+1.46 % (+0.62 ps),-2.32 % (-1.86 ps),-1.58 % (-0.32 ps),+1.52 % (+0.72 ps),0.516
   nand2_1,B>Y,"A=1",fall,-1.15 % (-0.47 ps),-1.50 % (-0.61 ps),-0.75 % (-0.25 ps),+1.11 % (+0.47 ps),0.334
   nand3_1,A>Y,"B=1, C=1",rise,+3.93 % (+0.59 ps),-2.36 % (-1.19 ps),+3.44 % (+0.39 ps),+1.40 % (+0.63 ps),0.525
   nand3_1,A>Y,"B=1, C=1",fall,+1.84 % (+0.75 ps),-2.34 % (-3.18 ps),-1.28 % (-0.76 ps),-1.80 % (-0.63 ps),0.521
   nand3_1,B>Y,"A=1, C=1",rise,+2.78 % (+0.57 ps),-2.26 % (-1.83 ps),-0.68 % (-0.35 ps),+1.42 % (+0.69 ps),0.502
   nand3_1,B>Y,"A=1, C=1",fall,-0.81 % (-0.51 ps),-1.29 % (-1.80 ps),-1.16 % (-0.55 ps),+1.56 % (+0.55 ps),0.307
   nand3_1,C>Y,"A=1, B=1",rise,-1.70 % (-0.87 ps),-2.39 % (-1.22 ps),-0.99 % (-0.53 ps),-1.41 % (-0.67 ps),0.530
   nand3_1,C>Y,"A=1, B=1",fall,-1.32 % (-0.87 ps),-1.60 % (-1.05 ps),-0.83 % (-0.36 ps),+1.51 % (+0.39 ps),0.356
   nor2_1,A>Y,"B=0",rise,-1.74 % (-0.72 ps),-2.09 % (-0.86 ps),+0.80 % (+0.33 ps),+1.12 % (+0.61 ps),0.465
   nor2_1,A>Y,"B=0",fall,-1.46 % (-0.76 ps),-2.22 % (-1.16 ps),+2.61 % (+0.27 ps),+1.44 % (+0.57 ps),0.494
   nor2_1,B>Y,"A=0",rise,+1.93 % (+0.77 ps),-2.30 % (-2.79 ps),-1.57 % (-0.60 ps),-2.01 % (-0.77 ps),0.512
   nor2_1,B>Y,"A=0",fall,-1.39 % (-1.21 ps),-2.35 % (-2.05 ps),-0.78 % (-0.34 ps),+1.53 % (+0.72 ps),0.523
   xnor2_1,A>Y,"B=0",rise,-1.31 % (-0.82 ps),-1.94 % (-2.16 ps),-0.98 % (-0.43 ps),+1.20 % (+1.76 ps),0.430
   xnor2_1,A>Y,"B=0",fall,-1.23 % (-1.09 ps),-1.87 % (-2.37 ps),+0.90 % (+0.36 ps),+1.26 % (+0.60 ps),0.415
   xnor2_1,A>Y,"B=1",rise,-1.96 % (-1.25 ps),-2.30 % (-2.24 ps),+0.67 % (+0.30 ps),+0.75 % (+0.34 ps),0.511
   xnor2_1,A>Y,"B=1",fall,-1.42 % (-1.29 ps),-1.67 % (-1.52 ps),+0.41 % (+0.17 ps),+0.46 % (+0.19 ps),0.371
   xnor2_1,B>Y,"A=0",rise,-1.86 % (-1.71 ps),-2.33 % (-2.14 ps),-1.60 % (-0.99 ps),-1.72 % (-0.97 ps),0.517
   xnor2_1,B>Y,"A=0",fall,-1.53 % (-0.73 ps),-2.29 % (-2.57 ps),-0.92 % (-0.36 ps),+1.29 % (+1.80 ps),0.508
   xnor2_1,B>Y,"A=1",rise,-2.44 % (-1.97 ps),-2.65 % (-2.14 ps),+0.59 % (+0.24 ps),+0.66 % (+0.27 ps),0.588
   xnor2_1,B>Y,"A=1",fall,-0.87 % (-0.87 ps),-1.28 % (-1.45 ps),-0.97 % (-0.42 ps),-0.90 % (-0.39 ps),0.284

6.4 Logical effort over the corners
-----------------------------------

The effort table of each corner is committed as ``lib/effort/<corner>.md``. The following table sets
its main figures side by side. tau is the slope per unit h of inv_1's delay at s_ref, and the hand tau
is C_inv VDD / (K_n (VDD - Vth_n)^2) from the sweep of inv_1's nMOS at the corner's section and
temperature. The g and p of nand3_1 B are those of its one side state (A = C = 1).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss / ff
   * - tau
     - 7.478 ps
     - 11.261 ps
     - 5.250 ps
     - 2.14
   * - hand tau
     - 11.796 ps
     - 19.308 ps
     - 7.925 ps
     - 2.44
   * - tau / hand tau
     - 0.634
     - 0.583
     - 0.662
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
     - 382.69 ps
     - 558.37 ps
     - 260.48 ps
     - 2.14
   * - nand3_1 B g, output rise / fall
     - 1.086 / 2.309
     - 1.066 / 2.390
     - 1.044 / 2.418
     -
   * - nand3_1 B p, output rise / fall
     - 5.142 / 7.750
     - 5.304 / 8.393
     - 4.835 / 7.496
     -

``walef devices`` at 27 °C (section 3.2) gives inv_1's nMOS (0.74 µm / 0.13 µm) a spread of 36.9 % in K
(3.9556e-4 to 5.7667e-4 A/V²) and 45.1 mV in Vth (0.3989 V to 0.4440 V) over the three sections at one
temperature. The corners add supply and temperature to that spread. At 125 °C the sweep's K_n falls to
2.8440e-4 A/V² and its Vth_n to 0.3493 V, and the hand tau of ss is 2.44 times that of ff, against 2.14
for the fitted tau. g moves by under 0.1 between corners, because it is a ratio of delays of cells of
the same corner, while tau, s_ref and s_max scale together by a factor of about 2.1.

6.5 Sign-off
------------

``signoff run signoff/walef.toml`` in the clean-clone CI run of commit fffe28e (2026-12-20, 8 cores)
judged the tt library built in CI and the committed whole libraries of ss and ff, and ended with
``SIGNOFF PASS``: liberty 84 of 84 items, rebuilt 3 of 3 (the tt library and the two samples),
logic 24 of 24, reference 3 of 3, arcs 1017 of 1017 (339 at each corner) and faults 5 of 5. The
following table gives, from its ``report.json``, the median error against the kit's tables of each
corner and the arcs item of each corner that came nearest to signoff's bound of 5 % or 2 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit median error (entries)
     - Cell furthest from the kit
     - Largest arcs difference
     - Table, ngspice
   * - tt
     - 3.64 % (8,404)
     - buf_8, 14.6 %
     - nor2_1 B-Y slew fall, grid point, -4.19 % (-0.43 ps)
     - 9.84 ps, 10.27 ps
   * - ss
     - 3.38 % (7,924)
     - buf_8, 15.4 %
     - mux2_1 A1-X (!A0&S) delay fall, grid point, -3.86 % (-11.23 ps)
     - 279.7 ps, 290.9 ps
   * - ff
     - 3.68 % (7,232)
     - buf_8, 13.0 %
     - mux2_1 A1-X (!A0&S) delay fall, grid point, +4.24 % (+4.85 ps)
     - 119.5 ps, 114.6 ps

At ff the next item is mux2_1 A0-X (!A1&!S) delay fall at -4.20 %, the same concave delay of section
4.3 from the other side. The pin capacitance of inv_1 A is 2.715 fF at ss and 3.098 fF at ff, against
signoff's 3.555 fF and 3.953 fF over its longer window, within its factor of 1.35. The faults were
caught on the items that each names at tt: the sense flip by ``sg13g2_xnor2_1/tt/senses``, the
swapped nand3_1 edges by its delay A-Y fall (-36.6 %), the capacitance in pF by inv_1 A (2894 fF),
the doubled inv_1 nMOS length by its slew A-Y fall (+17.8 %), and the K-formula fault by the unit
test on Vth.

The lock copied in at commit 5ef7fea names nineteen cells, adding the eleven drive strengths of the
sizing work, which are not characterised yet. In the clean-clone CI run of commit 1b0401b (8 cores),
liberty passed 84 of 117 items and failed only on the 33 ``present`` items of those eleven cells at
tt, ss and ff, each on ``signoff/pending``. Its logic, reference and arcs items and every figure of
its ``report.json`` (the kit medians above among them) equal those of a signoff run, with the same
lock and pending list, on a build of commit 21db4fc, and logic and arcs name the 33 cell and corner
pairs that they could not simulate. That run failed on the K-formula fault alone: its test filter still named the module
path of the flat layout, so no test ran and the fault's message was missing. The filter now names
``fit::devices::tests::worked_pmos_case``.

6.6 Check at ss and ff
----------------------

CI fits only the sample of ``tests/cases/sample.txt`` at ss and ff, so ``make check-corners`` runs
``walef check`` there on the sample's fit files with ``--lib lib/walef_sg13g2_<corner>.lib``. sta, the
mapping and the carry path read the committed whole library, and ngspice runs the chained kit
netlists of every path. The calculator times a path only where every cell has a fit file and every
stage lies inside the corner's domain. The other paths are gated on sta against SPICE alone, with sta
at the simulator's slowest states, and the report names each with the missing cells or with the stage
and figure that leave the domain. The side states of a cell without a fit file come from its truth
table, which the check finds from operating points of the kit netlist as the fit does. The check
fails where fewer than two paths of the sample's cells alone are timed by the calculator on both
edges. Each run writes ``summary.txt`` beside its report, and ``make libraries`` commits the summary
of its whole fit at every corner as ``lib/check/<corner>.txt``.

The figures of this section come from commit b27d0ce with the straight input ramp on 3 workers
(2026-12-20). ``make check-corners`` on the samples of ``make samples`` timed 22 paths and edges at
each corner with 234 chained runs. At ss, 36 of 36 gates passed. The calculator timed ``sample_all``
and ``sample_xnor_b`` and named the rest, ``xnor_a`` with ``stage 1 xnor2_1 A>Y input slew 15.00 ps
below the ss domain's 16.86 ps`` and eight paths with the mux2_1 or a221oi_1 that the sample lacks. At
ff, 42 of 42 gates passed, with ``xnor_a`` timed by the calculator as well. To see the calculator at
every path, the whole cell list was also fitted at ss and ff into a build folder of its own, which
gave libraries byte for byte equal to the committed ones, and the check on it passed 84 of 84 gates at
ss and 90 of 90 at ff. On the paths that the sample runs left to sta alone, sta at the simulator's
slowest states gave the figures of the whole runs at the calculator's states. The calculator's states
were the simulator's slowest on every path and edge of the three corners but one, ``sample_all`` with a
falling input at ss. There the calculator passes xnor2_1 with B = 1 to a falling output (530.20 ps in
ngspice), and the simulator's slowest has B = 0 and a rising output (532.51 ps, 0.44 % slower), so its
slowest-against-slowest gate gave -5.13 %. The following tables give the whole paths in ps, with the
calculator from the whole fit and the gates that CI applies.

.. csv-table:: ss
   :header: "Path, input", "Edges", "SPICE", "sta", "Error", "Calculator", "Error", "Gated in CI"

   :header: "Path, input", "Edges", "SPICE", "sta", "Error", "Calculator", "Error", "Gated in CI"

   "example, rise", "rise>rise", "269.30", "255.45", "-5.14 %", "255.49", "-5.13 %", "sta"
   "example, fall", "fall>fall", "384.78", "364.91", "-5.17 %", "364.94", "-5.16 %", "sta"
   "xnor_a, rise", "rise>fall", "228.65", "219.63", "-3.95 %", "-", "-", "sta"
   "xnor_a, fall", "fall>fall", "262.12", "255.33", "-2.59 %", "-", "-", "sta"
   "mux_select, rise", "rise>rise", "675.66", "665.83", "-1.46 %", "666.11", "-1.41 %", "sta"
   "mux_select, fall", "fall>rise", "728.97", "717.11", "-1.63 %", "717.58", "-1.56 %", "sta"
   "buf_driving, rise", "rise>rise", "561.57", "558.67", "-0.52 %", "558.67", "-0.52 %", "sta"
   "buf_driving, fall", "fall>fall", "279.17", "263.81", "-5.50 %", "263.88", "-5.48 %", "sta"
   "buf_driven, rise", "rise>fall", "484.85", "466.41", "-3.80 %", "466.51", "-3.78 %", "sta"
   "buf_driven, fall", "fall>rise", "632.14", "614.46", "-2.80 %", "615.67", "-2.61 %", "sta"
   "aoi_chain, rise", "rise>fall", "687.53", "647.61", "-5.81 %", "647.76", "-5.78 %", "sta"
   "aoi_chain, fall", "fall>rise", "562.02", "522.75", "-6.99 %", "523.02", "-6.94 %", "sta"
   "long, rise", "rise>rise", "649.41", "627.69", "-3.34 %", "628.13", "-3.28 %", "sta"
   "long, fall", "fall>rise", "651.18", "654.55", "+0.52 %", "630.84", "-3.12 %", "sta"
   "wide, rise", "rise>rise", "558.66", "546.67", "-2.15 %", "544.63", "-2.51 %", "sta"
   "wide, fall", "fall>rise", "640.65", "631.91", "-1.36 %", "628.72", "-1.86 %", "sta"
   "xnor_aoi, rise", "rise>rise", "340.06", "334.46", "-1.65 %", "334.50", "-1.64 %", "sta"
   "xnor_aoi, fall", "fall>rise", "373.63", "371.23", "-0.64 %", "367.93", "-1.53 %", "sta"
   "sample_all, rise", "rise>rise", "406.16", "415.27", "+2.24 %", "383.92", "-5.48 %", "calculator, sta"
   "sample_all, fall", "fall>fall", "530.20", "509.40", "-3.92 %", "505.20", "-4.71 %", "calculator, sta"
   "sample_xnor_b, rise", "rise>rise", "364.48", "342.52", "-6.03 %", "342.88", "-5.93 %", "calculator, sta"
   "sample_xnor_b, fall", "fall>rise", "380.87", "380.16", "-0.19 %", "365.92", "-3.92 %", "calculator, sta"

.. csv-table:: ff
   :header: "Path, input", "Edges", "SPICE", "sta", "Error", "Calculator", "Error", "Gated in CI"

   :header: "Path, input", "Edges", "SPICE", "sta", "Error", "Calculator", "Error", "Gated in CI"

   "example, rise", "rise>rise", "120.63", "115.54", "-4.22 %", "115.73", "-4.06 %", "sta"
   "example, fall", "fall>fall", "166.12", "158.74", "-4.44 %", "158.92", "-4.33 %", "sta"
   "xnor_a, rise", "rise>fall", "98.46", "94.99", "-3.52 %", "95.13", "-3.38 %", "calculator, sta"
   "xnor_a, fall", "fall>fall", "112.04", "110.09", "-1.74 %", "108.37", "-3.27 %", "calculator, sta"
   "mux_select, rise", "rise>rise", "293.61", "289.29", "-1.47 %", "289.39", "-1.44 %", "sta"
   "mux_select, fall", "fall>rise", "311.92", "309.32", "-0.83 %", "308.71", "-1.03 %", "sta"
   "buf_driving, rise", "rise>rise", "243.05", "242.69", "-0.15 %", "242.83", "-0.09 %", "sta"
   "buf_driving, fall", "fall>fall", "129.55", "125.81", "-2.89 %", "125.89", "-2.83 %", "sta"
   "buf_driven, rise", "rise>fall", "220.32", "214.82", "-2.50 %", "215.02", "-2.41 %", "sta"
   "buf_driven, fall", "fall>rise", "275.92", "271.03", "-1.77 %", "271.60", "-1.56 %", "sta"
   "aoi_chain, rise", "rise>fall", "286.88", "270.27", "-5.79 %", "270.40", "-5.74 %", "sta"
   "aoi_chain, fall", "fall>rise", "235.24", "221.91", "-5.67 %", "222.04", "-5.61 %", "sta"
   "long, rise", "rise>rise", "283.25", "275.93", "-2.58 %", "276.65", "-2.33 %", "sta"
   "long, fall", "fall>rise", "284.55", "287.20", "+0.93 %", "278.91", "-1.99 %", "sta"
   "wide, rise", "rise>rise", "251.89", "247.31", "-1.82 %", "247.27", "-1.83 %", "sta"
   "wide, fall", "fall>rise", "283.10", "281.12", "-0.70 %", "278.96", "-1.46 %", "sta"
   "xnor_aoi, rise", "rise>rise", "146.08", "143.39", "-1.84 %", "143.41", "-1.83 %", "sta"
   "xnor_aoi, fall", "fall>rise", "161.38", "159.95", "-0.89 %", "158.48", "-1.80 %", "sta"
   "sample_all, rise", "rise>rise", "182.95", "188.59", "+3.08 %", "176.62", "-3.46 %", "calculator, sta"
   "sample_all, fall", "fall>fall", "236.20", "229.92", "-2.66 %", "228.62", "-3.21 %", "calculator, sta"
   "sample_xnor_b, rise", "rise>rise", "164.51", "156.66", "-4.77 %", "157.27", "-4.40 %", "calculator, sta"
   "sample_xnor_b, fall", "fall>rise", "171.29", "172.95", "+0.97 %", "167.85", "-2.01 %", "calculator, sta"

The check at tt on the whole fit passed 90 of 90 gates with the figures of section 5.6, and gave the two
new paths as the following table gives.

.. csv-table::
   :header: "Path, input", "Edges", "SPICE", "sta", "Error", "Calculator", "Error"

   "sample_all, rise", "rise>rise", "266.68", "274.49", "+2.93 %", "254.50", "-4.57 %"
   "sample_all, fall", "fall>rise", "346.07", "330.80", "-4.41 %", "331.33", "-4.26 %"
   "sample_xnor_b, rise", "rise>rise", "238.77", "225.84", "-5.42 %", "226.16", "-5.28 %"
   "sample_xnor_b, fall", "fall>rise", "247.59", "248.90", "+0.53 %", "239.67", "-3.20 %"

The following table gives the carry path of the mapped adder (28 cells at every corner) in ps, sta
with the constant arcs cut against ngspice.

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
     - 592.06
     - 538.65
     - -9.02 %
     - 519.14
     - 480.46
     - -7.45 %
   * - ss
     - 945.57
     - 855.66
     - -9.51 %
     - 826.80
     - 760.02
     - -8.08 %
   * - ff
     - 400.21
     - 368.06
     - -8.03 %
     - 353.02
     - 331.67
     - -6.05 %

Every calculator figure is fast against ngspice at every corner, by 0.09 % to 6.94 %, the largest on
``aoi_chain`` with a falling input at ss. sta lies from -6.99 % to +3.08 %. It is slower than ngspice
only where xnor2_1 is passed in its positive state (``long`` and ``sample_xnor_b`` with a falling
input, ``sample_all`` with a rising one), because OpenSTA takes the output slew over both ``when``
groups of the pin, as section 5.6 found. At tt the xnor2_1 stage of ``sample_all`` hands on 100.00 ps
in sta against the calculator's 48.32 ps, and buf_8 after it takes 82.76 ps against 62.44 ps. The carry path at ss comes within
0.49 % of the 10 % gate, the nearest figure of the check to its bound. The three corners share the
straight input ramp, whose tables leave every chained stage fast (section 5.6).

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

``.ci/run`` checks the tools, runs ``make test`` and prints ``signoff/pending``. The following table
gives the time of each step of ``.ci/run`` on a clean clone with an empty HOME, so that every crate was
fetched and built, on 2026-12-20. Commits 3cf8ec1 and 0ed316d (the same code, with only documents
between them) hold the eight cells at tt and the mapped adder. Commits fffe28e and f653349 (the same
code, with only documents between them) add the domain step at three corners, the samples at ss and ff
and ``signoff`` on three whole libraries. Each was run with the machine's 8 cores or pinned to 2 cores
with ``taskset -c 0,1``. Nothing else ran beside the 8-core runs. Beside the 2-core runs, builds,
tests and one-off domain runs went on the other six cores. Every run was green, and the slowest 2-core
run took 27 minutes of the 60 that a CI run may take. The six cells of commits bc2750e and de0d763
took 5 min 36 s with 8 cores and 20 min 49 s with 2, and the release before them (commit 435755b)
4 min 46 s and 18 min 6 s. Commit 99fb1af, which shares one circuit among the combinations of a path,
came between de0d763 and 3cf8ec1. Its check took 2 min 20 s of CPU against 2 min 43 s at de0d763
(section 9).

.. list-table::
   :header-rows: 1

   * - Step
     - 3cf8ec1, 8 cores
     - 0ed316d, 2 cores
     - fffe28e, 8 cores
     - f653349, 2 cores
   * - unit and command-line tests (with the release build of the tests)
     - 55 s
     - 2 min 50 s
     - 1 min 4 s
     - 3 min 22 s
   * - release build
     - 22 s
     - 46 s
     - 23 s
     - 53 s
   * - device parameters at three model sections (12 sweeps)
     - under 1 s
     - under 1 s
     - 1 s
     - under 1 s
   * - domain of tt, ss and ff against ``domains/`` (390 runs each)
     -
     -
     - 45 s
     - 2 min 25 s
   * - fit of the eight cells at tt (40 side states; 10,208 arc runs, 10,433 runs in all)
     - 3 min 10 s
     - 10 min 53 s
     - 2 min 43 s
     - 10 min 58 s
   * - Liberty, merge, example path and misses
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s
   * - ``walef check`` (226 chained runs and the adder)
     - 26 s
     - 1 min 26 s
     - 30 s
     - 1 min 0 s
   * - crosscheck
     - 16 s
     - 20 s
     - 19 s
     - 14 s
   * - samples at ss and ff (2,245 runs each), Liberty, merge and misses
     -
     -
     - 1 min 18 s
     - 3 min 45 s
   * - ``signoff run`` with its five faults (one library, then three)
     - 1 min 32 s
     - 4 min 49 s
     - 1 min 29 s
     - 4 min 35 s
   * - whole run
     - 6 min 41 s
     - 21 min 4 s
     - 8 min 33 s
     - 27 min 12 s

``signoff`` judged three libraries at fffe28e and f653349 against one before, with 1017 arcs items
against 339, in about the time that one took. Each arcs fault now simulates only the items of its own
cell at tt, and the faults took 76 s with 8 cores and 243 s with 2. The share of the time saved by the
narrower faults was not measured. ``make libraries`` at commit
51b0070 took 11 min 1 s on 8 workers for the three whole corners and the two samples, after a release
build of 51 s in a fresh worktree.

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
       its output is within 1 % of its rail after the input edge.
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
     - The check's chained runs stop once every stage output lies within 1 % of its rail.
     - The 190 chained runs of the first eight paths took 13 min 30 s of CPU without the stop and
       2 min 44 s with it, with the same whole-path and stage figures to 0.01 ps.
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

10 Open items
=============

``signoff/pending`` lists every part of the specification not built yet: sizing by effort and the
high-voltage devices. Eight weaknesses stand here, with no row of their own because none fails a check:

- the delay form of mux2_1 A0 and A1, output fall, holds at 0.971 of the acceptance bound at tt,
  because the delay of a cell whose output inverter is driven by an internal net is concave in the load
  at fast inputs (section 4.3);
- the hand g of a pin that moves the output through an earlier stage lies 9 % to 38 % under the fitted
  g, and the share of the earlier stage in the slope is not measured (section 5.3);
- the calculator stays fast on ``aoi_chain`` at every corner, by 3.25 % to 4.34 % with the driver
  edge, within the 10 % bound (section 2.3). A chained stage is driven by the real output of the stage
  before and loads it with a real gate input, while the tables are measured from an ideal source into
  an ideal load;
- the driver-edge study of the check does not repeat the review table of architecture section 2.4. On
  the check's own paths the driver edge leaves cut stages 3.86 % to 4.41 % fast on average, only 0.3 to
  0.9 points above a ramp, and only inv_1's edge at h = 4 comes near the chained delay (section 2.2).
  The cause was not found, and the choice of edge was not revisited;
- under case analysis OpenSTA sets a stage's output slew to the largest over every arc into the pin,
  also over the ``when`` groups of the pin's own other states, even with the arcs from the side inputs
  disabled. This made sta up to 3.57 % slower than the calculator on the check's paths through
  xnor2_1 (section 5.6). It is OpenSTA's own pessimism, reported and not corrected;
- the carry path of the mapped adder is 5.24 % to 5.47 % fast in sta against ngspice for a rising cin
  at tt and ss, where the ramp gave 9.02 % and 9.51 % (section 2.3). The constant pins come from
  ``sta::pin_sim_logic_value``, a command of OpenSTA's ``sta`` namespace that its manual does not
  list, so a later OpenSTA may fail the run at that line;
- the delay of mux2_1, output fall, holds at 0.979 of the acceptance bound at ss (A1) and 0.967 at ff
  (A0 and A1) (sections 6.2 and 6.3), the same concave form as at tt, so a change of the fit that costs 2 % to
  3 % of the bound would leave those pins out of a library;
- CI compares each corner's domain with the committed file to the last digit, and the sample with the
  whole library byte for byte. This holds on this machine, where the same runs gave the same numbers
  in every CI run so far, but ngspice built with another compiler or maths library could move a last
  digit and fail CI without a fault in walef.
