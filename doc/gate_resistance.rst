..  ============================================================================
..  gate_resistance.rst   Gate resistance of the switch cell
..  ============================================================================

====================================
Gate resistance of the switch cell
====================================


1  Method
=========

Each array of ``classe_switch`` is driven from a pin at the centre of a
vertical gate bus on the left of the array: G for the sg13_lv_nmos switch and
GC for the sg13_hv_nmos cascode. A riser carries the gate from the bus to each
gate bar, and every row has two bars, one at each end of its fingers, so every
finger's poly is contacted at both ends.

The lumped gate resistance is the series resistance that the pin sees at low
frequency when every gate terminal carries an equal capacitance. For a net of
N gate terminals it is R = b\ :sup:`T` G\ :sup:`-1` b, where G is the
conductance matrix of the net's extracted resistors with the port node as
reference and b holds 1/N at each gate terminal. The net is every node named
after the port or starting with the port name and a double underscore, and
the port node is the node named exactly as the port, where Magic places the
label. The gate terminal of an instance is its second node.

The finger poly over the channel is not in Magic's extraction and is added by
hand. A finger of width W and length L contacted at both ends has a
resistance of R\ :sub:`s` W / (12 L), and the N fingers are in parallel. The
sheet R\ :sub:`s` is counted once, as explained in section 3.

The script ``benches/gate/gate_resistance.py`` exits with status 1 and a
message, and prints no figure, in each of the cases below.

.. list-table::
   :header-rows: 1

   * - Input
     - Condition
   * - Netlist
     - missing, no ``.subckt`` line, or more than one
   * - Resistor line
     - not exactly name, two nodes and a plain positive value
   * - Port
     - not on the ``.subckt`` line, or no resistor reaches the port node
   * - Net
     - no MOS gate terminal, no resistor, or a resistor to another net
   * - Gate terminal
     - not connected to the port node through the net's resistors
   * - Strap table
     - missing, no bar or bus rows for the part, a bar without exactly one
       riser, or a layer without a sheet resistance


2  Results
==========

The table below was made from the project's extraction of the current
layout, with wire resistance (56056 resistors, 600 MOS instances and the
isolbox of the cascode well in the netlist). All values are in ohm.

.. list-table::
   :header-rows: 1

   * - Port
     - Device
     - Gate terminals
     - Extracted wiring
     - Finger poly
     - Total
     - Hand wiring
   * - G
     - sg13_lv_nmos, W = 5 um, L = 0.13 um
     - 300
     - 0.2376
     - 0.0748
     - 0.3124
     - 0.173
   * - GC
     - sg13_hv_nmos, W = 5 um, L = 0.45 um
     - 300
     - 0.2387
     - 0.0617
     - 0.3004
     - 0.181

Each row is made by the commands below, run from the repository root. The
rows were first made from ``signoff extract``, which refuses the cell since
its cascode well became an isolbox. The project's extraction gives the same
wiring figures to the digits shown.

.. code-block:: sh

   make build
   .venv/bin/python benches/gate/gate_resistance.py build/extracted_own/classe_switch.spice G \
       --straps build/gds/classe_switch.straps.json
   .venv/bin/python benches/gate/gate_resistance.py build/extracted_own/classe_switch.spice GC \
       --straps build/gds/classe_switch.straps.json

The script prints ``gate_wiring_ohm``, ``gate_poly_ohm``, ``gate_total_ohm``
and, with ``--straps``, ``gate_hand_wiring_ohm``. The total is the extracted
wiring plus the finger poly. The strap table part is ``switch`` for G and
``cascode`` for GC.

The first extraction's wiring was also solved by ngspice as a check of the matrix
solution. A deck holding every resistor of the net, 1 fF from each gate
terminal to ground and a 1 A AC current into the port gave a real part of the
port voltage at 1 GHz of 0.2376 ohm for G and 0.2387 ohm for GC.


3  Finger poly and the kit models
=================================

The PSP cards of the kit carry their own gate resistance between the gate pin
and the internal gate. In the PSP 103 global model it is
R\ :sub:`shg` (W/(3 n) + XGW)/(n L) + R\ :sub:`int`/(W L) + R\ :sub:`go` per
finger, with n = 2 gate contacts as the kit's subcircuits set it. The cards
used at the default ``rfmode = 0`` hold the values below. The per-finger
resistance is the ``rg`` operating point output of ngspice for one finger at
the typical corner and 27 C.

.. list-table::
   :header-rows: 1

   * - Device
     - Card
     - rshg (ohm/sq)
     - rint (ohm m\ :sup:`2`)
     - rgo (ohm)
     - Per finger (ohm)
     - 300 fingers (ohm)
   * - sg13_lv_nmos
     - sg13g2_lv_nmos_psp
     - not set (0)
     - 1.3025e-11
     - not set (0)
     - 20.04
     - 0.0668
   * - sg13_hv_nmos
     - sg13g2_hv_nmos_psp
     - 20
     - 3.0856e-12
     - 35
     - 55.82
     - 0.1861

The sg13_lv_nmos card has no poly sheet term at ``rfmode = 0``, so the finger
poly of G uses the salicided GatPoly sheet of 7 ohm/sq (SG13G2 Process
Specification, sections 2.7 and 2.13), which gives 22.44 ohm per finger. The
20 ohm per finger of this model comes from the silicide to poly contact term
alone. With ``rfmode = 1`` the card changes to sg13g2_lv_nmos_psp_rf with
rshg = 3 ohm/sq, and the script then takes that sheet.

The sg13_hv_nmos card already has a poly sheet term, so the finger poly of GC
is taken with the card's 20 ohm/sq and not counted a second time with the
GatPoly sheet. This gives 18.52 ohm per finger against 6.48 ohm per finger with
7 ohm/sq. The XGW term of the card (2.2 ohm per finger) is left out of the
figure.

The total of section 2 leaves out the contact and offset terms of the cards,
which a simulation with the kit models adds by itself. A simulation of the
extracted netlist therefore sees the extracted wiring plus the lumped model
value of the table above, and it misses the finger poly of G (0.0748 ohm).

The per-finger values were made with the deck below, run by ``ngspice -b`` in
a folder prepared by ``spokelay.spice.prepare``.

.. code-block:: text

   * gate resistance of one finger
   .lib cornerMOSlv.lib mos_tt
   .lib cornerMOShv.lib mos_tt
   Vg g 0 dc 1.0
   X1 0 g 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
   X2 0 g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
   .control
   op
   show n.x1.nsg13_lv_nmos : rg
   show n.x2.nsg13_hv_nmos : rg
   .endc
   .end


4  Hand calculation
===================

The hand calculation reads the gate rows of the strap table and the sheet
resistances of ``spokelay.kit.SHEET_OHM``. Every strap is a rectangle whose
layers are in parallel, with the length along its axis. Each bar is a uniform
line loaded evenly along its length and fed at one end, so it counts as a
third of its end-to-end resistance. It is in series with the riser that
touches it, and all bar and riser pairs are in parallel. The pin sits at the
centre of the bus and the risers tap it evenly, so each half of the bus is a
line fed at one end and the bus counts as a twelfth of its end-to-end
resistance. The pieces of the current layout are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Bars
     - Bar (ohm)
     - Riser (ohm)
     - Bus (ohm)
     - Bars and risers (ohm)
     - Hand wiring (ohm)
   * - switch (G)
     - 6
     - 2.184
     - 0.240
     - 0.137
     - 0.161
     - 0.173
   * - cascode (GC)
     - 10
     - 4.002
     - 0.257
     - 0.263
     - 0.159
     - 0.181

The hand wiring is 27 % and 24 % below the extracted values. Vias, gate
contacts and the poly between a contact and the channel are left out of it,
every row and bar takes an equal share of the current, and the sheet
resistances are typical values at room temperature. The agreement is close
enough to catch a factor of 2 in either figure.


5  Runs and limits
==================

The figures of section 2 come from one extraction with Magic's wire
resistance. No corner, temperature or sheet
resistance spread was run. The equal capacitance per gate terminal holds for
this cell, where Magic writes every finger as its own instance, and it would
weight a multi-finger instance too lightly. The tests in
``tests/test_gate_resistance.py`` run the script on the small netlists and the
strap table in ``tests/cases``. On the built cell, extracted again by
``spokelay/extract.py`` with ``resistance=True`` within the test, they hold
the extracted wiring of both ports within a factor of 1.5 of the hand value.
