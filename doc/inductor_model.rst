..  ============================================================================
..  inductor_model.rst   Spiral inductors and their inductor2 model
..  ============================================================================

===================================
Spiral inductors and their model
===================================


1  Spiral
=========

Every inductor of the stage is a symmetric spiral drawn by
``spokelay/spiral.py`` on TopMetal2. Each turn is a closed octagon (or square)
split at the top and bottom. Adjacent turns are joined by crossings that
alternate between the top and the bottom: one path steps inward on TopMetal2
with a 45 degree slant, and the other passes under it on TopMetal1 with a
TopVia2 array at each landing. The innermost turn closes on its free side and
the outer turn opens at the bottom into the two leads LA (left) and LB
(right). The leads cross a margin of 15 um to the edge of the IND marker,
where the IND pins, the IND text labels and the TopMetal2 port labels sit.
TopMetal2 is therefore in one piece per turn inside IND, which is what the
kit's LVS deck counts as nr_r.

The generator also draws the TEXT label ``inductor2``, PWell:block, NoRCX and
the nofill layers of every metal, Activ and GatPoly over the IND octagon.
A GatPoly nofill wider than 400 um would break GFil.i, so over a larger
spiral it is drawn as tiles of 390 um with 1 um gaps.
Track width, space and inner diameter are snapped to 10 nm so that every half
width lies on the 5 nm grid, and the chamfers of each turn are rounded up so
that no slanted edge is narrower or closer than its flat.

A request is refused with a message that names the rule for the cases below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Rule
     - Limit
   * - Track width
     - at least 2.00 um (TM2.a), at most 30 um (Slt.c, slits are not drawn)
   * - Track space
     - at least 2.00 um (TM2.b)
   * - Turns
     - 1 to 8
   * - Crossings
     - each crossing and its landings on the flat of the inner turn; the leads
       on the flat of the outer turn
   * - Current
     - the rated current within 16 mA/um of TopMetal2 and 15 mA/um of
       TopMetal1, and 10 mA per TopVia2 cut (landings grow with the current)
   * - Shape, sizes
     - octagon or square; every size a finite positive number, turns whole

The kit's KLayout LVS deck extracts each drawn spiral as an inductor with
exactly the requested w, s, d and nr_r. ``tests/test_spiral.py`` runs the deck
on a one-turn and a three-turn octagon and a four-turn square.


2  Model
========

2.1  Geometry read back
-----------------------

``spokelay/inductor.py`` measures every drawn spiral from its GDS. A scan
along the horizontal centre line of the IND marker crosses each turn on its
side flats, which gives the turn count, the track width, the space and the
inner diameter. A one-turn spiral takes its space from the gap between its
leads. An octagon leaves the corner of its bounding square empty, which sets
the shape. Unequal widths or spaces, a turn missing on one side, a missing
cell, marker or file and a garbled file are refused.

The centreline lengths on TopMetal2 and TopMetal1 follow in closed form from
w, s, d and nr_r, so the subcircuit can compute them from the parameters that
the deck extracts. ``tests/test_inductor.py`` holds the closed form within
0.5 % of the drawn TopMetal2 area divided by the width, and within 1 % on
TopMetal1, for an octagon of 3 turns, the 2-turn DC feed and a 4-turn square.

2.2  Inductance
---------------

The inductance at DC is the Greenhouse sum of the drawn path (section 4),
which the project's extraction computes for every spiral and passes to the
model as ``ldc``. Where no layout exists, for example in a schematic, the
model takes the current-sheet expression of Mohan, Hershenson, Boyd and Lee
("Simple Accurate Expressions for Planar Spiral Inductances"),
L = mu0 n\ :sup:`2` d\ :sub:`avg` c1 / 2 (ln(c2 / rho) + c3 rho + c4
rho\ :sup:`2`), with the average diameter d\ :sub:`avg` and fill ratio rho
of the inner and outer diameters across the flats. Its coefficients were
refitted to the Greenhouse sum of the spirals that the project's generator
draws, leads included, by ``python benches/spiral/fit_inductance.py``, which
draws 196 spirals (w 4 to 30 um, s 2 to 5 um, d 40 to 300 um, 1 to 4
turns) and fits the 133 with w of 8 um or more and d of 60 um or more. The
fit is listed below.

.. list-table::
   :header-rows: 1

   * - Set
     - c1
     - c2
     - c3
     - c4
     - Against the Greenhouse sum
   * - Published octagon
     - 1.07
     - 2.29
     - 0
     - 0.19
     -
   * - Refitted
     - 0.8101
     - 6.1164
     - -2.3949
     - 3.4117
     - within 3.65 % (0.99 % rms) over the fitted spirals, 5.94 % over all

The modified Wheeler formula of the same paper is kept as the
first estimate that sizes a spiral. It reads 5.5 % to 13 % above the
Greenhouse sum for the sizes of section 3.

2.3  Resistance and its rise with frequency
-------------------------------------------

The DC resistance is the sheet resistance over the drawn length plus the
TopVia2 landings. The sheet resistance follows the kit's resistor corner
parameter rsh_rppd linearly and then the temperature about 27 C, as in the
table below (SG13G2 Process Specification, sections 2.13 and 2.14).

.. list-table::
   :header-rows: 1

   * - Quantity
     - res_bcs
     - res_typ
     - res_wcs
     - Temperature coefficient
   * - rsh_rppd (kit)
     - 234 ohm/sq
     - 260 ohm/sq
     - 286 ohm/sq
     -
   * - TopMetal2, 3.0 um
     - 7.5 mohm/sq
     - 11 mohm/sq
     - 14.5 mohm/sq
     - 3800 ppm/K
   * - TopMetal1, 2.0 um
     - 15 mohm/sq
     - 18 mohm/sq
     - 21 mohm/sq
     - 3700 ppm/K
   * - TopVia2
     - 1.1 ohm per cut
     - 1.1 ohm per cut
     - 1.1 ohm per cut
     - none

TopMetal2 thus reaches 17.70 mohm/sq at ss_hot (286 ohm/sq, 85 C) and falls
to 5.59 mohm/sq at ff_cold (234 ohm/sq, -40 C), the hand values that
``tests/test_inductor.py`` holds the model to. Each landing is a square
TopVia2 array as wide as the track unless the rated current asks for more
cuts.

At RF the current crowds across the track, towards the inner edge of the
inner turn and the outer edge of the outer turn, and into the skin of the
metal. Both raise the resistance and lower the inductance. The model holds
them as two sections in series with the DC branch, each a resistor R_k
across an inductor L_k.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Relation
   * - Crowding frequency of the track
     - f_c = R\ :sub:`sheet,TM2` / (2 pi mu0 w), 69.7 MHz for a 20 um track at tt
   * - Amplitude
     - A = (1 + 0.3343 (n - 1)) (1 - 1.1037 rho) (w / (w + s))\ :sup:`0.7081`
   * - Section 1
     - R_1 = 0.3232 A R\ :sub:`dc`, pole at 17.985 f_c
   * - Section 2
     - R_2 = 0.4878 A R\ :sub:`dc`, pole at 55.147 f_c
   * - Section inductor
     - L_k = R_k / (2 pi f_pole), at the typical sheet and 27 C

The series inductor is L\ :sub:`dc` less L_1 and L_2, so the branch holds
exactly L\ :sub:`dc` and R\ :sub:`dc` at DC. Each R_k follows the corner and
the temperature with R\ :sub:`dc`, while each L_k is fixed by the geometry,
so a higher sheet resistance moves the poles up and crowds less, as a metal
of higher resistivity does. The seven numbers were fitted by
``python benches/spiral/fit_crowding.py benches/spiral/peec_grid.json`` to
the project's filament computation (section 4) of 26 drawn spirals
(w 5 to 30 um, s 2 to 4 um, d 80 to 250 um, 1 to 3 turns) at f0 / 3, f0,
2 f0 and 3 f0 (f0 = 2.45 GHz). The fit's largest errors are listed below.

.. list-table::
   :header-rows: 1

   * - Frequency
     - R, largest error
     - L, largest error
   * - 0.817 GHz
     - 3.63 %
     - 0.82 %
   * - 2.45 GHz
     - 4.98 %
     - 0.79 %
   * - 4.9 GHz
     - 4.52 %
     - 0.64 %
   * - 7.35 GHz
     - 8.31 %
     - 0.72 %

The skin factor of Yue and Wong that the first model applied to the whole
track, (t/delta) / (1 - exp(-t/delta)), was taken out. It raised the DC
feed's resistance 2.02 times at 2.45 GHz, where the filament computation
finds 1.38 times.

2.4  Shunt branch
-----------------

Each port carries half the oxide capacitance in series with the silicon
below it, a resistor and a capacitor in parallel, as in Yue and Wong's model.
The oxide capacitance is 3.233 aF/um2 of TopMetal2, 5.649 aF/um2 of
TopMetal1 and 31.175 aF/um of the edges that no other turn shields (outer
edge, inner edge and the leads), the typical values of the kit's Magic
extraction rules to the substrate. The silicon is a slab of 50 ohm cm
(RSBLK) and 50 um depth, which gives 4e-8 S/um2 and 2.07 aF/um2. The kit's
cap_cpara multiplies the admittance of the whole shunt branch, so the silicon
scales with the oxide. At 2.45 GHz the oxide and the silicon have impedances
of the same order, so this is an approximation of the corner and not of the
nominal value. The TopMetal1 landings under TopMetal2 add 13 aF/um2 across
the ports (CATOPMET2).

2.5  Subcircuit
---------------

``python -m spokelay.inductor model design/models/inductor2.spice`` writes
the project's subcircuit, which sign-off includes through ``[spice] include``
and holds equal to a fresh copy through ``[[rebuilt]]``. Its terminals and
parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - LA, LB, SUB
     - the two leads and the substrate
   * - w, s, d, nr_r
     - as the kit's deck extracts them (octagon)
   * - shunt_out
     - share of the shunt branch that an extracted netlist carries outside
       the instance (default 0)
   * - ldc
     - DC inductance of the drawn path, given by the project's extraction;
       0 (the default) takes the fitted current-sheet form

The series branch is the DC resistance, which follows ``temper``, the series
inductor and the two crowding sections of section 2.3. Note that the
subcircuit models the octagon only, because the deck extracts no shape. The
extraction refuses a square spiral for that reason, and the Python model
refuses one too.

``tests/test_inductor.py`` runs the subcircuit in ngspice at the three
resistor and capacitor corners and at -40 C and 85 C, and holds its input
impedance at 2.45 GHz within 0.01 % of the Python model.


3  Figures
==========

The table below gives L, R and Q at 2.45 GHz for each size used, seen at LA
with LB and the substrate grounded, together with the DC resistance and the
oxide capacitance. Each spiral carries the DC inductance of its drawn path,
as the extraction gives it. The table was made by
``python benches/spiral/model_table.py benches/spiral/sizes.toml``. The
series spiral and the DC feed are the sizes drawn for the 1.68 nH and
1.83 nH of output-stage study point C by the modified Wheeler formula, and
the 4 nH choke is the plan's DC-drop example.

.. list-table::
   :header-rows: 1

   * - Spiral (w, s, d, nr_r)
     - Corner
     - L (nH)
     - R (ohm)
     - R DC (ohm)
     - Q
     - Cox (fF)
   * - kit_smallest (2, 2.1, 15.48, 1)
     - tt / ss_hot / ff_cold
     - 0.034 / 0.034 / 0.034
     - 0.475 / 0.762 / 0.246
     - 0.472 / 0.759 / 0.240
     - 1.09 / 0.68 / 2.10
     - 6.0 / 6.6 / 5.4
   * - narrow_3 (2, 2.1, 40, 3)
     - tt / ss_hot / ff_cold
     - 0.655 / 0.655 / 0.655
     - 7.512 / 9.306 / 6.062
     - 7.428 / 9.236 / 5.961
     - 1.34 / 1.08 / 1.66
     - 15.8 / 17.4 / 14.2
   * - series_l0 (16, 2, 193.4, 2)
     - tt / ss_hot / ff_cold
     - 1.566 / 1.577 / 1.552
     - 1.679 / 2.363 / 1.056
     - 1.132 / 1.790 / 0.599
     - 14.36 / 10.27 / 22.63
     - 131.7 / 144.9 / 118.6
   * - dc_feed (20, 2, 214, 2)
     - tt / ss_hot / ff_cold
     - 1.715 / 1.728 / 1.701
     - 1.679 / 2.342 / 1.065
     - 1.013 / 1.605 / 0.532
     - 15.72 / 11.36 / 24.58
     - 171.6 / 188.8 / 154.5
   * - choke_4n (16, 2, 214.2, 3)
     - tt / ss_hot / ff_cold
     - 3.878 / 3.910 / 3.841
     - 4.323 / 5.747 / 3.007
     - 1.993 / 3.142 / 1.060
     - 13.81 / 10.47 / 19.67
     - 202.2 / 222.4 / 182.0

The narrow spirals lose most of their Q in the single TopVia2 cut of each
landing (1.1 ohm each), so the stage uses tracks of 14 um and more. The
spirals drawn for point C hold 6 % to 7 % less inductance than the Wheeler
formula that sized them, which the next operating point search corrects.


4  Second methods
=================

4.1  Greenhouse sum
-------------------

The Greenhouse sum adds the partial self and mutual inductances of the
straight segments of the drawn path (Greenhouse, "Design of Planar
Rectangular Microelectronic Inductors"). ``spokelay/greenhouse.py`` recovers
the path from LA to LB as centreline segments from the drawn polygons,
joins TopMetal2 and TopMetal1 at the centre of each TopVia2 group, and uses
Grover's formulas for bars, parallel filaments and filaments meeting at an
angle, with a thickness of 3 um.

4.2  Filament computation
-------------------------

``spokelay/filament.py`` computes the impedance of the drawn path from DC to
any frequency. Each segment of the Greenhouse path is cut into pieces of at
most 10 um, and each piece into 8 strips across the track and 3 layers
through its thickness. Every filament of a piece runs between the piece's two
end nodes, so each cross-section between pieces is equipotential, and each
landing is its TopVia2 cuts in parallel. Parallel bars within twice their
size use the rectangular-bar formulas of Hoer and Love ("Exact Inductance
Equations for Rectangular Conductors"), the other parallel pairs and the
inclined pairs use filaments, and perpendicular pairs couple nothing. The
sheets are the typical values at 27 C, TopMetal1 lies 2.8 um below
TopMetal2 (the kit's layer stack), and there is no capacitance and no
substrate. Refining the DC feed to 24 strips (``python -m spokelay.filament
build/gds/spiral_feed.gds spiral_feed --strips 24``) raises its R at
2.45 GHz by 2.4 % (1.380 to 1.413 ohm) and leaves L within 0.1 %, so the
8-strip figures read a little low in R.

4.3  Comparison
---------------

The table below compares the DC inductance of the four estimates at tt, from
the same run of ``model_table.py``.

.. list-table::
   :header-rows: 1

   * - Spiral
     - Wheeler (nH)
     - Current sheet (nH)
     - Greenhouse (nH)
     - Filaments (nH)
   * - kit_smallest
     - 0.0351
     - 0.0334
     - 0.0338
     - 0.0315
   * - narrow_3
     - 0.7421
     - 0.7034
     - 0.6560
     - 0.6367
   * - series_l0
     - 1.6801
     - 1.5878
     - 1.5822
     - 1.5825
   * - dc_feed
     - 1.8297
     - 1.7291
     - 1.7301
     - 1.7315
   * - choke_4n
     - 4.0001
     - 3.7881
     - 3.7914
     - 3.8123

The series branch at 2.45 GHz and tt, without the crossing capacitance,
is compared with the filament computation below.

.. list-table::
   :header-rows: 1

   * - Spiral
     - L model (nH)
     - L filaments (nH)
     - R model (ohm)
     - R filaments (ohm)
   * - kit_smallest
     - 0.0337
     - 0.0315
     - 0.4755
     - 0.4860
   * - narrow_3
     - 0.6550
     - 0.6364
     - 7.5086
     - 7.4511
   * - series_l0
     - 1.5513
     - 1.5409
     - 1.5156
     - 1.4934
   * - dc_feed
     - 1.6904
     - 1.6794
     - 1.4233
     - 1.3803
   * - choke_4n
     - 3.7274
     - 3.7208
     - 2.7848
     - 2.7460

The review of the three-device stack computed the drawn DC feed with a
filament network of its own at the same settings. Its figures and the
model's are listed below. This comparison is made at this one spiral only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Review
     - Project's filaments
     - Model
     - Model against review
   * - L at DC
     - 1.713 nH
     - 1.7315 nH
     - 1.7301 nH
     - +1.0 %
   * - R at DC
     - 0.979 ohm
     - 1.003 ohm
     - 1.0125 ohm
     - +3.4 %
   * - L at 2.45 GHz
     - 1.628 nH
     - 1.679 nH
     - 1.690 nH
     - +3.8 %
   * - R at 2.45 GHz
     - 1.586 ohm
     - 1.380 ohm
     - 1.423 ohm
     - -10.3 %

The model meets the review at DC (L within 3 %, R within 10 %, the bounds of
``tests/test_inductor_field.py``) and misses it at 2.45 GHz in both figures.
The model follows the project's own filament computation, and the two field
computations differ by 3.1 % in L and 13 % in R at 2.45 GHz. The cause of
the difference is not known, so both misses stand as listed misses in the
test (strict xfail) with these figures.

The tolerance that the project claims for the model at 2.45 GHz is
therefore the one against its filament computation, over the spirals of the
fit (w 5 to 30 um, d 80 to 250 um, 1 to 3 turns): R within 5 % and L within
1 % of the filament figures, plus the difference between the Greenhouse sum
and the filament computation at DC, which is within 0.6 % for the sizes of
the stage, 3 % for narrow_3 and 7.3 % for the one-turn kit size. ``tests/test_inductor_field.py``
holds the model to the grid within these bounds and against a fresh filament
run of a 2-turn spiral.

The kit's inductor PCell states 33.303 pH and 577.7 mohm for its smallest
inductor2 (w 2 um, s 2.1 um, one turn). The spiral of that size drawn by
spokelay gives 33.8 pH by the Greenhouse sum (+1.5 %), 31.5 pH by the
filament computation (-5.4 %) and 35.1 pH by Wheeler (+5.4 %). The kit's own
PCell, drawn by the same run, gives 41.6 pH by the Greenhouse sum because
its leads run 30 um inside IND, and its 57.9 squares of TopMetal2 give
0.637 ohm at 11 mohm/sq, 10 % above the kit's estimate.

Each kind of figure has one comparison with a hand calculation in
``tests/test_inductor.py``: the Wheeler inductance of the DC feed
(1.8297 nH), the DC and RF resistance of the kit's smallest size and of the
DC feed (0.4720 ohm, 0.4754 ohm, 1.0125 ohm and 1.4233 ohm), the crowding
sections of the DC feed, the TopMetal2 sheet at the three corners and two
temperatures, and the DC feed's series Q (18.27), which the shunt branch
lowers to the port Q of 15.72.


5  Sign-off of the DC-feed spiral
=================================

The cell ``spiral_feed`` (``design/primitives/``) is the DC feed of
output-stage study point D: 1.506 nH on a 25.5 um track in one turn of
580.22 um inner diameter, rated for 112 mA (report "Output-stage operating
point study", section 9). Two turns of that track leave too short a flat for
the crossing. Its xschem schematic places the kit's inductor symbol with
device inductor2 and its substrate on GND. The symbol's format writes m=1,
which the instance's own format leaves out. The sign-off run
(``signoff run signoff/classe_pa.toml``) gives the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's deck
   * - lvs
     - matched by the kit's KLayout deck, 1 device and 2 ports, w, s, d and
       nr_r equal
   * - pex
     - the project's extraction, passed
   * - spec spiral_feed_l
     - 1.536 nH at tt, 1.548 nH at ss_hot and 1.523 nH at ff_cold, within
       1.43 to 1.58 nH (5 % about point D's 1.506 nH)
   * - spec spiral_feed_q
     - 14.97 at tt, 10.74 at ss_hot and 23.81 at ff_cold, at least the 10.5
       that the model gives the feed at ss_hot in point D's bench

The extraction (``python -m spokelay.extract``) runs Magic on a copy of the
layout with the spiral metal inside IND removed, so that only the wiring
outside the marker is extracted, and places the inductor2 instance with the
measured w, s, d and nr_r and the Greenhouse sum of the drawn path as
``ldc`` between the nets at the pins. Magic counts the spiral metal as
wiring, while the model holds its capacitance inside the subcircuit. The
extraction therefore carries 0.9 of the shunt branch, the share at the
lowest cap_cpara of the kit's corners, as plain elements and sets
shunt_out = 0.9 on the instance, which keeps the rest. Because cap_cpara
scales the whole branch, the split is exact at every corner.
``tests/test_extract.py`` holds the split netlist within 0.001 % of the
whole model in ngspice at the three corners.

The feed first drawn for point C's 1.83 nH by the Wheeler formula held
1.73 nH at DC and 1.70 to 1.73 nH at its port under this model, below its
window, until it was redrawn for point D. The extracted feed reads about
3 % above point D's value because the extraction takes the Greenhouse sum
of the drawn path, which for this large single turn lies above the fitted
current-sheet form that sized it.


6  Limits of the model
======================

The model leaves out the lateral capacitance between adjacent turns and any
ground shield under the spiral. The silicon depth of 50 um is an estimate,
and cap_cpara also scales the silicon. The TopVia2 resistance is the target
value at every corner. The Greenhouse sum treats TopMetal1 as 3 um thick and
in the plane of TopMetal2. The crowding sections were fitted at the typical
sheet, and their change with the corner follows from the one-pole form, not
from a filament run at each corner. Spirals narrower than 5 um or of more
than 3 turns lie outside the crowding fit, and a fill ratio above about 0.9
is refused. The two field computations of the DC feed disagree at 2.45 GHz
(section 4.3).

The fourth operating point search runs every spiral on this model, so the
feed's Q at ss_hot (10.74) is the one its budget assumed.
