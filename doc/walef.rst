======================================
walef: logical-effort models of SG13G2
======================================

1 Design
========

walef characterises the combinational cells of the IHP SG13G2 library (ihp-sg13g2 0.3.0) with its own
ngspice runs and fits two models to every arc: a delay model and an output-slew model, both over
electrical effort h and input slew. Liberty tables, the logical-effort figures and the misses list are
all read from those fits. This release holds sg13g2_inv_1, the reference for tau and for the
reference slew, and sg13g2_nand3_1, at the typical corner (mos_tt, 1.20 V, 25 °C). Beside the cells,
walef extracts the hand-calculation parameters K, µCox and Vth of the lv devices at the tt, ff and ss
model sections.

The flow has four steps. The first stands alone, and each later one reads the files of the one before.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Result
   * - 1
     - ``walef devices --corner mos_tt,mos_ff,mos_ss``
     - K, µCox and Vth of sg13g2_lv_nmos and sg13g2_lv_pmos, their spread over the sections
   * - 2
     - ``walef fit --cells tests/cases/cells.txt``
     - one fit file per cell, effort table, proof results, misses
   * - 3
     - ``walef liberty``, then ``walef merge`` (``make lib``)
     - one whole library per cell, merged into ``walef_sg13g2_tt.lib``
   * - 4
     - ``signoff run signoff/walef.toml``
     - the sign-off verdict on the merged library

2 Simulation engine
===================

walef links libngspice and declares its shared API in one FFI module, from sharedspice.h. The output
callback collects the simulator's text, the data callbacks stream the saved vectors of every
accepted time point, and the exit callback marks the instance dead. Work is spread over ``walef
worker`` processes, one ngspice instance each, which exchange one JSON line per run with the parent.
Each worker runs in its own folder under ``build/tt/run/`` with a copy of the kit's ``.spiceinit``,
``PDK=ihp-sg13g2``, ``OMP_NUM_THREADS=1`` and ``set num_threads=1``.

One bench circuit per cell is loaded once. Every input of the cell is a two-edge ramp between its own
``from`` and ``to`` levels, so logic, pin-capacitance and arc runs all change the same circuit by
``alterparam`` and ``reset``. A run fails on a non-zero return, an error line, a call of the exit
callback, a missing crossing or an output that has not settled within 2 % of its rail before the
next edge. A failed run is kept with its reason and is given no value. A worker that dies is started
again and its run tried once more.

The bench conventions are given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - input edge
     - straight ramp, full swing in slew / 0.6 (the 20 to 80 % thresholds of the kit header)
   * - delay
     - input 50 % to output 50 %
   * - output slew
     - output 20 % to 80 %, derate 1
   * - pin capacitance
     - charge drawn from the input source over the input's own ramp, divided by VDD, rise and fall,
       at the reference slew with the output loaded at h = 4
   * - load
     - ideal capacitor to ground, h times C_in of the arc's input pin
   * - simulator options
     - ``method=gear reltol=1e-4``, largest time step 1 ps, the same options in ``[spice]`` of
       ``signoff/walef.toml``
   * - crossings
     - linear interpolation between accepted time points, in walef's own code

With a 1 ps largest step, delays and slews of inv_1 over 16 points of the domain were within
0.062 ps of a run with a 0.1 ps step and ``reltol=1e-6``. A 2 ps step gave 0.24 ps and no step limit
3.4 ps.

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
that drive only gates are inputs. inv_1 has one arc and nand3_1 three (each input with the other two
high), all negative unate.

4.2 Domain and lattice
----------------------

s_ref is the output slew of inv_1 at h = 4 driven by a ramp of that same slew, after three
fixed-point rounds. s_max is the largest output slew of the characterised cells at h = 8 driven by
that same slew, after three rounds of a probe over every arc. The domain is h from 0.25 to 8 and input
slew from s_ref / 4 to s_max. The fit lattice is 8 × 8 points, log-spaced on both axes, and is also
the Liberty grid. Proof points are the arithmetic midpoint of every interval in both axes (49) and 8
points drawn uniformly in log space with the seed 20261219.

The figures of the domain at tt are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - C_in of inv_1 A, rise / fall
     - 2.938 fF / 2.849 fF
   * - s_ref
     - 45.70 ps
   * - slew axis
     - 11.42 ps to 214.17 ps
   * - h axis
     - 0.25 to 8
   * - runs per arc
     - 121 (64 grid, 49 midpoints, 8 drawn), both output edges in each run

4.3 Models
----------

The delay model of each arc and output edge is

.. code-block:: text

   d(C, s) = c0 + c1 C + c2 s + c3 s^2 / (s + k (C + C0))

and the output-slew model is

.. code-block:: text

   o(C, s)^2 = a0 + a1 C + a2 C^2 + a3 s + a4 s^2 + a5 s C + a6 s^2 C / (C + k' s)

with C = h · C_in in fF and s in ps. The linear coefficients are fitted on the 64 grid points so that
the largest error over the acceptance bound is least (Lawson's iteratively reweighted least squares,
each point weighted by 1 / max(y, 40 ps)). k and C0 (from 0.1 to 1000 and 0 to 30 fF) and k' (from
1e-4 to 10) are found by a grid search followed by a pattern search inside those ranges. The delay
model holds 6 parameters and the slew model 8.

4.4 Acceptance
--------------

The specification's bound on unseen points is 5 % or 2 ps, whichever is larger. walef accepts an arc
edge at 4.5 % or 1.8 ps, for the model at every grid and proof point and for the written table
(bilinear between grid entries, from the same routine that writes the Liberty) at every proof point.
Where the table misses at a proof point and the model holds there, the lattice gains the midpoint of
that interval on both axes and the arc is fitted again, up to 15 points an axis. An arc that misses is
left out of the Liberty and the effort table, and its key and measured error are written to
``build/tt/misses.txt``. ``walef misses`` fails CI where that list and ``signoff/pending`` disagree.

5 Results at tt
===============

5.1 Accuracy on unseen points
-----------------------------

The following table gives the worst proof-point error of every arc, from ``make`` (walef 0.1.0, 8
workers, 2026-12-20; ``build/tt/accuracy.md``). No arc missed, and no refinement of the lattice was
needed. The last column is the largest error over every grid and proof point as a share of the
acceptance bound.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Output
     - Delay, model
     - Delay, table
     - Slew, model
     - Slew, table
     - Share of bound
   * - inv_1
     - A>Y
     - rise
     - -1.55 % (-1.44 ps)
     - -2.33 % (-2.59 ps)
     - -2.89 % (-2.18 ps)
     - +3.45 % (+1.90 ps)
     - 0.766
   * - inv_1
     - A>Y
     - fall
     - -1.33 % (-1.70 ps)
     - -2.06 % (-2.63 ps)
     - +2.54 % (+1.08 ps)
     - +3.61 % (+1.53 ps)
     - 0.802
   * - nand3_1
     - A>Y (B=1, C=1)
     - rise
     - -1.28 % (-1.24 ps)
     - -1.92 % (-2.21 ps)
     - -3.61 % (-2.82 ps)
     - +3.71 % (+2.16 ps)
     - 0.825
   * - nand3_1
     - A>Y (B=1, C=1)
     - fall
     - +1.74 % (+0.81 ps)
     - -1.83 % (-2.41 ps)
     - -3.41 % (-1.68 ps)
     - -3.14 % (-1.55 ps)
     - 0.758
   * - nand3_1
     - B>Y (A=1, C=1)
     - rise
     - -1.22 % (-1.06 ps)
     - -1.69 % (-2.09 ps)
     - +4.66 % (+1.24 ps)
     - +4.41 % (+1.32 ps)
     - 0.732
   * - nand3_1
     - B>Y (A=1, C=1)
     - fall
     - -0.83 % (-0.80 ps)
     - -1.06 % (-1.02 ps)
     - +1.78 % (+0.87 ps)
     - +2.09 % (+1.02 ps)
     - 0.464
   * - nand3_1
     - C>Y (A=1, B=1)
     - rise
     - -1.37 % (-0.78 ps)
     - -1.69 % (-0.97 ps)
     - -3.03 % (-1.26 ps)
     - +3.28 % (+3.27 ps)
     - 0.730
   * - nand3_1
     - C>Y (A=1, B=1)
     - fall
     - -0.87 % (-0.88 ps)
     - -1.17 % (-1.50 ps)
     - +1.53 % (+0.63 ps)
     - +1.78 % (+0.73 ps)
     - 0.395

Note that an error above 4.5 % can lie within the bound where it is under 1.8 ps (nand3_1 B, output
rise slew, +4.66 % on a 26.6 ps slew).

5.2 Sign-off
------------

``signoff run signoff/walef.toml`` ended with ``SIGNOFF OPEN``: lock, logic, arcs, reference, rebuilt
and faults passed, and liberty failed only on the items that stand on ``signoff/pending`` (the four
cells and two corners not characterised yet). The arcs check simulated 32 delay and slew items at one
grid point and one point between grid points of every table. The largest differences were -3.73 %
(nand3_1 A>Y fall slew between grid points, 47.69 ps against 49.54 ps) and -3.09 % (nand3_1 C>Y rise
slew at a grid point). The median error against the kit's own tables was 3.39 %, against a bound of
25 % for plain netlists.

The four fault patches of ``tests/faults/`` were each caught on the value that they move, as given in
the following table. The three in the writer and the netlist reader were caught by the arcs check. The
K-formula fault was caught by the unit test ``worked_pmos_case``, which its ``[[fault]]`` entry runs
and whose Vth assertion it must print.

.. list-table::
   :header-rows: 1

   * - Fault
     - Failing item
     - Measured
   * - nand3_1 rise and fall swapped in the writer
     - nand3_1 delay A-Y fall
     - table 78.33 ps against 131.7 ps in ngspice (-40.5 %)
   * - pin capacitance in pF written as fF
     - inv_1 capacitance A
     - 2894 fF against 3.748 fF
   * - inv_1 nMOS length doubled in the netlist reader
     - inv_1 delay A-Y fall
     - table 124 ps against 115.3 ps (+7.5 %)
   * - square roots swapped in the K formula
     - unit test ``worked_pmos_case``, on Vth
     - Vth 0.9466 V against 0.2011 V, K unchanged

The arcs check measures pin charge over a longer window than walef, so its 3.748 fF for inv_1 A
includes Miller charge drawn after the input ramp has ended. walef's 2.894 fF lies within 1 % of the
kit's own 2.867 fF, and within the check's factor of 1.35 of its own figure (1.295). The capacitance
is proved tighter by the crosscheck of section 5.4.

5.3 Logical effort
------------------

tau is the slope per unit h of inv_1's delay at s_ref over h = 1 to 8, mean of rise and fall:
7.473 ps. g and p come from the straight line through d(h, s_ref) over h = 1 to 8. The slew term is
∂d/∂s at h = 4, and the output slew is o(4, s_ref) with its slope per unit h. The following table
gives the figures of the same run (``build/tt/effort.md``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Output
     - g
     - p
     - Slew term
     - Output slew (ps)
     - Per unit h (ps)
   * - inv_1
     - A>Y
     - rise / fall / mean
     - 1.107 / 0.893 / 1.000
     - 3.800 / 3.729 / 3.764
     - 0.436 / 0.451 / 0.444
     - 53.85 / 40.08 / 46.97
     - 11.17 / 8.06 / 9.61
   * - nand3_1
     - A>Y
     - rise / fall / mean
     - 1.028 / 2.240 / 1.634
     - 4.542 / 6.216 / 5.379
     - 0.440 / 0.347 / 0.393
     - 57.52 / 113.46 / 85.49
     - 10.58 / 21.42 / 16.00
   * - nand3_1
     - B>Y
     - rise / fall / mean
     - 1.091 / 2.312 / 1.701
     - 5.110 / 7.747 / 6.429
     - 0.443 / 0.357 / 0.400
     - 64.18 / 118.01 / 91.10
     - 11.58 / 22.47 / 17.02
   * - nand3_1
     - C>Y
     - rise / fall / mean
     - 1.140 / 2.349 / 1.745
     - 5.398 / 8.403 / 6.900
     - 0.445 / 0.350 / 0.398
     - 68.95 / 119.79 / 94.37
     - 11.97 / 22.96 / 17.47

The kit's nand3_1 keeps the inverter's 0.74 µm nMOS in a stack of three, so its output fall has about
twice the effort of its rise. The hand estimates of g and tau are not built yet.

5.4 Crosscheck
--------------

``walef crosscheck`` compares each figure that ``signoff`` does not simulate again with separate
``ngspice -b`` runs of the kit's netlist, measured by ngspice's own ``.meas``. The following table
gives its result on the same fit (``build/tt/crosscheck.md``). The direct tau, g and p come from lines
through direct delays at h = 1 to 8.

.. list-table::
   :header-rows: 1

   * - Figure
     - walef
     - Direct
     - Difference
     - Bound
   * - tau, inv_1
     - 7.473 ps
     - 7.333 ps
     - +1.92 %
     - 3 %
   * - g / p, nand3_1 B>Y output fall
     - 2.312 / 7.747
     - 2.359 / 7.910
     - -1.96 % / -2.06 %
     - 5 % / 10 %
   * - g / p, nand3_1 B>Y output rise
     - 1.091 / 5.110
     - 1.103 / 5.179
     - -1.12 % / -1.33 %
     - 5 % / 10 %
   * - slew term, inv_1 output fall
     - 0.4509
     - 0.4466
     - +0.94 %
     - 10 %
   * - output slew, inv_1 rise / fall
     - 53.86 / 40.08 ps
     - 52.98 / 39.44 ps
     - +1.65 % / +1.62 %
     - 3 %
   * - pin capacitance, inv_1 A rise / fall
     - 2.9381 / 2.8493 fF
     - 2.9381 / 2.8493 fF
     - 0.00 %
     - 2 %

6 Engine speed
==============

``make benchmark`` (``walef benchmark --cell sg13g2_inv_1``) ran the 113 grid and midpoint runs of the
inv_1 lattice both ways on the 8-core machine, one run at a time, with the settling time of the fit.
The in-process worker loads the bench once and changes it by ``alterparam`` and ``reset``. The
per-deck method starts ``ngspice -b`` with a deck of its own for every point, so every run pays for
the process start and the model load. The following table gives the result. The two methods agreed
to within 1e-12 ps on every delay and slew.

.. list-table::
   :header-rows: 1

   * - Method
     - Runs
     - Seconds
     - Runs per second
   * - in process, one worker
     - 113
     - 13.73
     - 8.23
   * - ``ngspice -b`` per deck
     - 113
     - 30.57
     - 3.70

The in-process engine made 2.23 times as many runs per second.

7 CI budget
===========

``.ci/run`` checks the tools, runs ``make test`` and prints ``signoff/pending``. The following table
gives the time of each step of ``.ci/run`` on a clean clone with an empty HOME, so that every crate
was fetched and built, once with the machine's 8 cores (commit 77aae95) and once pinned to 2 cores
with ``taskset -c 0,1`` (commit c510019, which changes only how the device chart is drawn), both on
2026-12-20.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
   * - unit and command-line tests (with the release build of the tests)
     - 31 s
     - 78 s
   * - release build
     - 11 s
     - 25 s
   * - device parameters at three model sections (12 sweeps)
     - 1 s
     - under 1 s
   * - fit of inv_1 and nand3_1
     - 24 s
     - 67 s
   * - Liberty, merge and misses
     - under 1 s
     - under 1 s
   * - crosscheck
     - 7 s
     - 7 s
   * - ``signoff run`` with its four faults
     - 38 s
     - 74 s
   * - whole run
     - 1 min 52 s
     - 4 min 11 s

Six cells would hold 36 side states against the 4 of this release, so the fit would take about 9 times
as long, about 10 minutes on 2 cores, which stays inside the 60 minutes of a CI run.

8 Changes to the plan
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
     - The charge is taken over the input's own ramp.
     - Charge drawn after the ramp has ended does not load the driver. The figure then lies within
       1 % of the kit's inv_1 capacitance, where the whole run's charge gave 3.748 fF (1.31 times).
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
     - A timing group is left out whole when any of its arcs misses, and a cell with no group left is
       left out and listed as ``walef:liberty:CELL/tt/present``.
     - A group whose tables held only some of its side states would not be the slowest state.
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

9 Open items
============

``signoff/pending`` lists every part of the specification not built yet: the other four cells, the
ss and ff corners, the hand estimates, ``walef delay`` with the two rules of the second review,
``walef check``, the Yosys mapping, the error histograms, the xnor2_1 sense fault, sizing by effort,
and the high-voltage devices.
