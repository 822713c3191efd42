..  ============================================================================
..  guard_ring.rst   Isolated NMOS guard ring and the ring check
..  ============================================================================

=======================================
Isolated NMOS guard ring and its check
=======================================


1  Ring
=======

``spokelay/ring.py`` draws an isolated p-well around the Activ extent of the
devices that it is given. From the inside out it holds a p+ body tap ring on
the body net, an NWell ring with an n+ tie on the tie net, and nBuLay under
the whole area out to the outer edge of the NWell ring. A p+ substrate ring
on VSS is drawn by a second call, either at a clearance from a given box or
at a given outer edge, so that one substrate ring can enclose several wells.
The clearances below come from the SG13G2 Layout Rules, sections 5.1, 5.3
and 6.5.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Value
     - Rule it keeps
   * - Device Activ to body tap Activ
     - 0.40 um
     - pSD.d 0.18, Activ space 0.21
   * - Tap ring width (Activ)
     - 0.60 um
     -
   * - Body tap Activ to NWell ring
     - 1.00 um
     - nmosi.c 0.39, NW.f1 0.62
   * - NWell ring width, nBuLay under it
     - 2.00 um
     - nmosi.d 0.62
   * - NWell over its tie
     - 0.70 um
     - NW.e1 0.62
   * - NWell ring to substrate tap Activ
     - 1.50 um
     - NW.f1 0.62, NBL.f 0.50

The nBuLay thus encloses every Activ of the isolated well by 3.0 um or more
(nmosi.b 1.24). Each tap ring has pSD 0.03 um beyond its Activ (pSD.c1),
Metal1 0.05 um inside it, and contacts of 0.16 um at 0.20 um spacing, with
the side contacts kept clear of the corner contacts. Every call returns one
record per ring with its net, its layers, its band and the devices it
guards. The cell writes these records to a ring table beside its GDS.

``classe_switch`` draws its isolated well and its substrate ring with
``ring.py``. The body tap ring of the cascode is on the mid node, joined by
a via stack from Metal1 to Metal5 under each mid trunk, and carries the text
``mid`` on Metal1. The NWell tie is a parameter of the cell (``[well] tie``
in ``design/classe_pa/switch.toml``). A tie on D is joined by a via stack
under each D trunk, and any other tie net is left as a Metal1 pin on the tie
ring. The committed sizes tie the cascode well to D. The cell measures
5060 um2.

The cell ``iso_ring`` (``design/primitives/``) is a 16-finger sg13_lv_nmos
array of 80 um with its body on the source, inside the rings. The body tap
joins the source trunks, and the tie and the substrate ring are the ports T
and VSS. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - D, G, S
     - drain, gate, source and body of the NMOS
   * - T
     - NWell ring and nBuLay
   * - VSS
     - substrate ring

The kit's DRC deck finds no violation on either cell in the sign-off run.
Section 4 describes how their wells are matched and extracted.


2  Ring check
=============

The ring check (``python -m spokelay.checks --rings GDS TABLE``, run by
``make check-rings`` on every cell with a ring table) reads each ring's band
and the devices it guards. On every layer of the ring it keeps the shapes
inside the core of the band (the band less 0.10 um at each edge, where layers
are inset or outset) and fails unless they form a closed loop whose hole
holds the guarded box. Contacts are grown by half of 1.00 um first, so a
row of contacts passes where no two neighbours are further apart than that.
nBuLay is a plate and fails where it does not cover the whole area inside
the outer edge of its band, which takes in the body tap and the gaps on
either side of it. A ring whose inside does not hold the guarded box fails
on that alone. Each failure is printed with the layer and the box of the
gap, and a missing layer, table, layout or cell, a table that is not JSON, a
missing key or a band too narrow for its core stop the check with status 2.

``tests/test_rings.py`` opens each layer of each ring by one grid step
(5 nm) and sees only that layer fail, takes two and three contacts out of a
side (0.92 and 1.28 um edge to edge), one passing and one failing, and moves
the guarded box out of a ring. It also punches 1 x 1 um holes in the nBuLay.
A hole beside the body tap, between the NWell ring and the guarded box,
fails, and so does one that reaches one grid step inside the outer edge,
while a hole just outside the outer edge passes.


3  Planted gap
==============

The fault ``ring_gap`` (``tests/faults/ring_gap.patch``) opens the body tap
ring of ``iso_ring`` over 1 um on its right side, on Activ and Metal1, keeps
pSD enclosing the Activ ends, and leaves out the contacts that touch the
opening. The rest of the ring still joins the source. The kit's decks and
the ring check were run once on the faulted cell on 2026-12-22, in a copy of
the project with the patch applied (``signoff run signoff/classe_pa.toml
--only drc,lvs`` and ``make check-rings``), with the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result on the faulted ring
   * - Kit DRC (sign-off drc)
     - no violation
   * - Kit LVS (sign-off lvs)
     - 1 device and 5 ports match
   * - Ring check
     - FAIL on Activ, pSD, Cont and Metal1 of ``iso body tap``, each at
       x 8.96 to 9.36 um, y 3.39 to 4.39 um

A first version of the patch cut pSD flush with the opening, which the kit's
DRC reported as pSD.c1. The kit's decks therefore see an open tap ring only
where it breaks a drawing rule, and a ring that is open but legal passes
them. The sign-off run holds the fault as a ``[[fault]]`` whose command
``make check-rings`` must print ``FAIL ring iso body tap``.


4  Isolated wells as isolbox devices
====================================

Every isolated well is also the kit's ``isolbox`` device, whose model in
``diodes.lib`` holds the junction of the isolated p-well to the NWell and
nBuLay (terminal isosub to NWell) and the junction of the nBuLay to the
substrate (NWell to bn). ``ring.isolated`` draws its recognition: a
0.5 um square of Recog.diode (99/31) in the NWell band, 0.1 um inside its
outer edge and clear of the n+ tie, and the text ``isolbox`` on TEXT (63/0)
at its centre. The patch stays off the tie because the kit's KLayout deck
does not count an n+ tie under Recog.diode as a well tap. The kit's deck
then extracts one isolbox per well, with the nBuLay as its marker, so its
area and perimeter are those of the nBuLay. Each well is written to the ring
table with its body, tie and substrate nets and its nBuLay box, and the
schematic carries the device as ``XD1 body tie VSS isolbox l=... w=...``
with l and w the sides of the nBuLay.

The wells of the two cells are listed below, as ``make build`` writes them
to the ring tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - isosub (body)
     - NWell (tie)
     - bn
     - l x w of the nBuLay
   * - ``iso_ring``
     - S
     - T
     - VSS
     - 16.46 x 15.1 um
   * - ``classe_switch``
     - mid
     - D
     - VSS
     - 58.7 x 41.9 um

4.1  LVS
--------

The sign-off LVS (signoff 1.6c) picks the kit's KLayout deck for a cell whose
schematic holds an isolbox, and then refuses the schematic line as "neither
a defined subcircuit nor a device of the kit". Nothing of ``iso_ring`` or
``classe_switch`` is compared while that stands. Both items are open in
``signoff/pending`` with a reason that starts with ``tool:``.

Two stand-in cells carry the MOS match while those rows stand.
``spokelay/moscopy.py`` copies each drawn cell without the isolbox
recognition patch and its text, and its schematic netlist (through
spicelib) without the isolbox line, under the names
``classe_switch_mos_copy`` and ``iso_ring_mos_copy``. They are built by
``make moscopy``, never drawn or committed, and are listed as their own
cells in ``signoff/classe_pa.toml``, where Magic and netgen match them. The
run of ``signoff run signoff/classe_pa.toml`` reads "2 devices and 4 ports match" for
``classe_switch_mos_copy`` (600 fingers, merged as parallel devices) and "1
devices and 5 ports match" for ``iso_ring_mos_copy``. The planted patch
``tests/faults/cascode_gate_open.patch`` cuts the GC gate bus of the hv
cascode between its first two rows; the fault ``cascode_gate_open_cell``
requires the copy's LVS to fail on it, and it fails with an unmatched net
holding one hv gate. The copier refuses a cell with no isolbox marker or
line, and a count of patches unequal to the count of texts
(``tests/test_moscopy.py``).

``make check-wells`` (``python -m spokelay.wells``) stands in for the
isolbox. It runs the kit's KLayout deck in extraction mode on the cell and
fails unless each well of the ring table is exactly one isolbox whose
isosub is the body net and whose bn is the substrate net, with the area and
perimeter of the drawn nBuLay within 0.5 %, and unless the schematic holds
exactly one isolbox on the same body, tie and substrate with the same l and
w within 1 nm. The kit's deck joins the isolbox's NWell terminal to the
nBuLay alone and never to the NWell or its tie, so that terminal is left to
the ring check, which fails a tie ring that does not close and an nBuLay
that does not cover the whole area inside its NWell ring.
``tests/test_wells.py`` holds the readers and the comparison with a case
just within and just past each tolerance, wrong nets, a second isolbox on
one body, missing isolboxes and garbled lines.

4.2  Extraction
---------------

Magic does not extract the isolbox, and the sign-off run refuses to
extract such a cell itself. Magic's netlist of ``iso_ring`` carries 1.8 fF
between S and T and 1.8 fF between T and VSS, which is wiring alone. Both cells are therefore simulated from the
project's extraction (``extracted =`` in ``signoff/classe_pa.toml``), which
``spokelay/extract.py`` writes as Magic's netlist of the layout and the
kit's isolbox between the well's nets, one instance per well of the ring
table. The extraction refuses a well whose nBuLay, recognition patch or text
is not drawn, and a body, tie or substrate net that Magic does not name. It
carries Magic's wire resistance for ``classe_switch`` (``--resistance``,
parasitics "rc") and capacitance alone for ``iso_ring``. The sign-off pex
check passes on both.

The junction that the extraction carries was compared with a hand
calculation from the kit's cards. The area and sidewall terms of
``dincaparea_mod`` and the isolbox's own area and perimeter relations are
read from ``diodes.lib``. ``benches/wells/junction_ac.py`` drives the body
of the extracted cell with the tie held 1.2 V above it and reads the
capacitance in the tie's source, then drives the tie and reads the current
into the substrate. Its figures for ``iso_ring`` are listed below
(``python benches/wells/junction_ac.py build/extracted_own/iso_ring.spice
iso_ring build/gds/iso_ring.rings.json``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Body to tie, AC run of the extracted cell
     - 147.50 fF
   * - Body to tie, hand calculation from the cards
     - 146.62 fF
   * - Ratio
     - 1.006
   * - Tie to substrate, AC run of the extracted cell
     - 37.38 fF

``tests/test_wells.py`` holds the extracted figure within 10 % of the hand
value, the hand value within 2 % of an AC run of the bare isolbox model, and
shows that the same junction driven in the forward direction reads far from
it. The body of ``classe_switch`` is the internal mid node, so the bench
refuses that cell. Its hand value is 1.62 pF at 1.2 V across the junction.

The kit's relations take the NWell ring as 1.05 um wide, so the area inside
it is read as (l - 2.1 um)(w - 2.1 um). ``ring.py`` draws the ring 2.0 um
wide, so the model counts more p-well bottom than is drawn, 35 % more for
``iso_ring`` and 9 % more for ``classe_switch``. The extracted junction is
therefore pessimistic by about that share of its area term.
