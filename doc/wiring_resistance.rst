..  ============================================================================
..  wiring_resistance.rst   Drain, source and mid wiring of the switch cell
..  ============================================================================

===============================================
Drain, source and mid wiring of the switch cell
===============================================


1  Method
=========

In ``classe_switch`` the drain and source stripes of every row are collected
by Metal4 bands, and the bands are joined by Metal5 and TopMetal1 trunks that
run over all rows of an array. The D trunks of the sg13_hv_nmos cascode end on
a TopMetal1 bus with the D pin at its centre, and the VSS trunks of the
sg13_lv_nmos switch end on a second bus with the VSS pin. The mid trunks carry
the switch drain current straight up into the cascode source trunks, so the
mid net has no pin.

Each figure is the effective resistance P / I\ :sup:`2` of one net's
extracted resistors for a total DC current of 1 A. The current enters the
network in equal shares at the terminal nodes of one array and leaves either
at the pin node or in equal shares at the terminal nodes of the other array.
A node shared by two fingers takes two shares. With a pin this is
b\ :sup:`T` G\ :sup:`-1` b at the pin node, the same quantity as the lumped
gate resistance (Gate resistance of the switch cell, section 1). For mid the
network is solved with both sets of terminals as distributed source and sink,
and the result is the series resistance that the lumped switch and cascode
see between them. Magic writes drain and source in either order, so the
terminal of an instance is whichever of the two lies on the net.

The figures are defined in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Net
     - Current in
     - Current out
     - Width W
   * - drain
     - D
     - sg13_hv_nmos terminals on D
     - pin D
     - cascode array
   * - source
     - VSS
     - sg13_lv_nmos terminals on VSS
     - pin VSS
     - switch array
   * - mid
     - mid
     - sg13_lv_nmos terminals on mid
     - sg13_hv_nmos terminals on mid
     - 2 / (1/W\ :sub:`switch` + 1/W\ :sub:`cascode`)

The width of an array is the sum of w times m over its instances. For mid the
harmonic mean of the two widths is used, which splits the figure equally
between the arrays. In the drawn cell both arrays are 1500 um wide, so W is
1500 um for every figure.

The script ``benches/wiring/wiring_resistance.py`` also reports the gate
figures of G and GC exactly as in Gate resistance of the switch cell,
section 2. It exits with status 1 and a message, and prints no figure, in
each of the cases below.

.. list-table::
   :header-rows: 1

   * - Input
     - Condition
   * - Netlist
     - missing, no ``.subckt`` line or more than one, a resistor line that is
       not a name, two nodes and a plain positive value
   * - Arrays
     - no sg13_lv_nmos or no sg13_hv_nmos instance
   * - Instance
     - drain and source on the same net
   * - Net
     - no terminal of the array that feeds it, no resistor, a resistor to
       another net, or no resistor at the pin node
   * - Terminal
     - not connected through the net's resistors to the pin node, or for mid
       to the first sg13_lv_nmos terminal
   * - Terminals
     - all on the pin node, or the mid terminals of both arrays on the same
       nodes
   * - Strap table
     - missing, or no row for a trunk, trunk extension, bus or gate piece, or
       trunks and bus that exceed the extracted figure
   * - Widths
     - ``--widths`` without ``--straps``, or a width that is not positive
   * - ngspice
     - a failed run, or no single ``wiring_power`` line in its log


2  Results
==========

The figures of the drawn cell are listed below. They come from the project's
extraction with wire resistance (56056 resistors and 600 MOS instances), with
the provisional sizes of ``design/classe_pa/switch.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Terminals
     - R (ohm)
     - R x W (ohm um)
     - ngspice (ohm)
   * - drain
     - 300
     - 0.1069
     - 160.3
     - 0.1069
   * - source
     - 300
     - 0.1129
     - 169.3
     - 0.1129
   * - mid
     - 300 and 300
     - 0.1696
     - 254.4
     - 0.1696
   * - switch gate wiring
     - 300
     - 0.2376
     - 356.4
     -
   * - switch gate total
     - 300
     - 0.3124
     - 468.6
     -
   * - cascode gate wiring
     - 300
     - 0.2387
     - 358.0
     -
   * - cascode gate total
     - 300
     - 0.3004
     - 450.6
     -

The ngspice column solves the same resistors a second time. The deck holds
every resistor of the net, a DC current source of 1/N A into each terminal
node and the pin node (for mid, the first sg13_lv_nmos terminal node) as
ground, and ngspice sums V times I over the sources. The two solutions agree
to the digits shown. The gate totals add the finger poly to the wiring, as
in Gate resistance of the switch cell, section 1.

The table was made by the command below, run from the repository root after
``make build``. It writes the figures of this section to
``build/wiring/drawn.txt`` and those of section 3 to the other files of
``build/wiring``.

.. code-block:: sh

   make wiring

The study reads the lines of the drawn cell, which have the form
``name = value``. The names it needs are listed below.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Content
   * - ``switch_width_um``, ``cascode_width_um``
     - um
     - array widths
   * - ``drain_wiring_ohm``, ``source_wiring_ohm``, ``mid_wiring_ohm``
     - ohm
     - figures of the drawn cell
   * - ``drain_wiring_ohm_um``, ``source_wiring_ohm_um``, ``mid_wiring_ohm_um``
     - ohm um
     - R x W
   * - ``*_trunk_ohm``, ``*_fixed_ohm``, ``*_local_ohm_um``
     - ohm, ohm um
     - parts of the scaling rule, with ``--straps``
   * - ``*_scaled_ohm``, ``*_scaled_rw_ohm``
     - ohm
     - figures at the widths of ``--widths``, by the rule and by R x W
   * - ``switch_gate_*``, ``cascode_gate_*``
     - ohm, ohm um
     - gate figures of G and GC


3  Scaling to other widths
==========================

At the same finger width a lumped resistance can be carried to another array
width as R' = (R x W) / W'. This holds for the pieces that sit at the
fingers, which are repeated with the fingers and are all in parallel. It does
not hold for the trunks, whose length follows the row count, nor for the
trunk extensions and buses, which stay as drawn. R x W is therefore a first
estimate only.

The scaling rule splits each figure with the strap table of the drawn cell.
The trunk part of an array is the end-to-end resistance of its trunks in
parallel, divided by 3 because each trunk is loaded evenly along its length.
The fixed part is the trunk extensions in parallel, plus a twelfth of the bus
for drain and source (the bus is fed at its centre and tapped evenly). The
local part L is the rest of the extracted figure, times W. For arrays grown
or shrunk by whole rows, the rule gives

  R' = L / W' + sum over the arrays of T x (W'\ :sub:`array` / W\ :sub:`array`) + F

where T is the trunk part of each array in the figure, F the fixed part, and
W' the width of the figure as defined in section 1. The parts of the drawn
cell are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Switch trunks T (ohm)
     - Cascode trunks T (ohm)
     - Fixed F (ohm)
     - Local L (ohm um)
   * - drain
     -
     - 0.01318
     - 0.02543
     - 102.4
   * - source
     - 0.008057
     -
     - 0.02543
     - 119.1
   * - mid
     - 0.008057
     - 0.01318
     - 0.005922
     - 213.6

The rule was checked against four cells drawn and extracted with whole rows
added, from the sizes files in ``benches/wiring``. Each row of the
sg13_lv_nmos array holds 100 fingers (500 um) and each row of the
sg13_hv_nmos array 60 fingers (300 um), and the trunk slots and drain current
are as drawn. The extracted figures and both predictions are given below, in
ohm, with the error of each prediction against the extraction.

.. list-table::
   :header-rows: 1

   * - Rows (switch, cascode)
     - Widths (um)
     - Figure
     - Extracted
     - R x W
     - Rule
   * - 6, 10
     - 3000, 3000
     - drain
     - 0.1014
     - 0.0534 (-47 %)
     - 0.0859 (-15 %)
   * -
     -
     - source
     - 0.0898
     - 0.0564 (-37 %)
     - 0.0812 (-10 %)
   * -
     -
     - mid
     - 0.1381
     - 0.0848 (-39 %)
     - 0.1196 (-13 %)
   * - 9, 15
     - 4500, 4500
     - drain
     - 0.1146
     - 0.0356 (-69 %)
     - 0.0877 (-23 %)
   * -
     -
     - source
     - 0.0894
     - 0.0376 (-58 %)
     - 0.0761 (-15 %)
   * -
     -
     - mid
     - 0.1450
     - 0.0565 (-61 %)
     - 0.1171 (-19 %)
   * - 6, 5
     - 3000, 1500
     - mid
     - 0.1474
     - 0.1272 (-14 %)
     - 0.1420 (-4 %)
   * - 3, 10
     - 1500, 3000
     - mid
     - 0.1603
     - 0.1272 (-21 %)
     - 0.1472 (-8 %)

The extracted figures fall little, or even rise, as rows are added, since
the trunks grow with the rows. R x W misses this by 37 % to 69 % at twice and
three times the rows. The rule follows the trend but still reads 10 % to
23 % low, and its error grows with the row count, so the extracted figures
grow with the rows faster than the strap table's trunk part does. The strap
table counts Metal5 and TopMetal1 as one sheet and leaves out the vias
between them, which may account for part of this, but the cause was not
isolated. In the cells that grow one array only, the drain figure is
unchanged when the switch array grows and the source figure is unchanged
when the cascode array grows.

The rule was checked for arrays grown by whole rows only, and it is untested
for arrays with fewer rows. An array with more fingers per row is a different
layout and needs its own extraction.


4  Runs and limits
==================

All figures come from one extraction per cell with the nominal resistances
of the kit's Magic extraction rules, at DC. No corner, temperature or
frequency was run, and current crowding in the wide trunks and buses at
2.45 GHz is not included. The equal current per terminal holds where Magic
writes every finger as its own instance, as in this cell, and it would weight
a multi-finger instance too lightly. The equal split of the mid figure
between the arrays is an assumption, which leaves the rule 4 % and 8 % low
for mid in the cells with one array grown.

The tests in ``tests/test_wiring_resistance.py`` run the script on the small
ladder netlists and the strap table in ``tests/cases``, each with a hand
value. On the built cell they solve the drain, source and mid networks again
with ngspice and require agreement within 1 %. They also draw and extract the
cell with 6 and 10 rows, and require the rule to be within 20 % of the
extraction and closer than R x W. A test that holds the rule within 5 % at
that size is kept as an expected failure.
