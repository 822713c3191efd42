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
     - A = (1 + 0.3019 (n - 1)) (1 - 1.1323 rho) (w / (w + s))\ :sup:`0.4526`
   * - Section 1
     - R_1 = 0.5864 A R\ :sub:`dc`, pole at 23.928 f_c
   * - Section 2
     - R_2 = 1.8708 A R\ :sub:`dc`, pole at 187.27 f_c
   * - Section inductor
     - L_k = R_k / (2 pi f_pole), at the typical sheet and 27 C

The series inductor is L\ :sub:`dc` less L_1 and L_2, so the branch holds
exactly L\ :sub:`dc` and R\ :sub:`dc` at DC. Each R_k follows the corner and
the temperature with R\ :sub:`dc`, while each L_k is fixed by the geometry,
so a higher sheet resistance moves the poles up and crowds less, as a metal
of higher resistivity does. The seven numbers were fitted by
``python benches/spiral/fit_crowding.py benches/spiral/peec_grid_converged.json``
to the project's filament computation (section 4) of 26 drawn spirals
(w 5 to 30 um, s 2 to 4 um, d 80 to 250 um, 1 to 3 turns) at f0 / 3, f0,
2 f0 and 3 f0 (f0 = 2.45 GHz), carried to converged cross-sections and
pieces (section 4.4). The fit's largest errors are listed below.

.. list-table::
   :header-rows: 1

   * - Frequency
     - R, largest error
     - L, largest error
   * - 0.817 GHz
     - 4.32 %
     - 0.98 %
   * - 2.45 GHz
     - 4.17 %
     - 0.84 %
   * - 4.9 GHz
     - 4.11 %
     - 0.67 %
   * - 7.35 GHz
     - 9.21 %
     - 0.77 %

The R error at 7.35 GHz is past the 9 % that ``tests/test_inductor_field.py``
holds the fit to, so that frequency stands there as a listed miss.

The skin factor of Yue and Wong that the first model applied to the whole
track, (t/delta) / (1 - exp(-t/delta)), was taken out. It raised the DC
feed's resistance 2.02 times at 2.45 GHz, where the converged filament
computation finds 1.43 times.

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
     - 0.476 / 0.762 / 0.247
     - 0.472 / 0.759 / 0.240
     - 1.09 / 0.68 / 2.10
     - 6.0 / 6.6 / 5.4
   * - narrow_3 (2, 2.1, 40, 3)
     - tt / ss_hot / ff_cold
     - 0.655 / 0.655 / 0.655
     - 7.519 / 9.311 / 6.071
     - 7.428 / 9.236 / 5.961
     - 1.34 / 1.08 / 1.66
     - 15.8 / 17.4 / 14.2
   * - series_l0 (16, 2, 193.4, 2)
     - tt / ss_hot / ff_cold
     - 1.566 / 1.579 / 1.551
     - 1.740 / 2.401 / 1.120
     - 1.132 / 1.790 / 0.599
     - 13.85 / 10.12 / 21.32
     - 131.7 / 144.9 / 118.6
   * - dc_feed (20, 2, 214, 2)
     - tt / ss_hot / ff_cold
     - 1.714 / 1.729 / 1.699
     - 1.748 / 2.397 / 1.141
     - 1.013 / 1.605 / 0.532
     - 15.10 / 11.11 / 22.93
     - 171.6 / 188.8 / 154.5
   * - choke_4n (16, 2, 214.2, 3)
     - tt / ss_hot / ff_cold
     - 3.880 / 3.915 / 3.839
     - 4.441 / 5.818 / 3.131
     - 1.993 / 3.142 / 1.060
     - 13.45 / 10.36 / 18.88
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
substrate. The strips may be graded towards the edges (``--grading``). At 8
uniform strips, 3 layers and 10 um pieces, the setting of the grid that the
model is fitted to, R at 2.45 GHz reads 4 % low, and section 4.4 carries the
grid to converged figures.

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
is compared with the filament computation below, at the grid's setting
(8 x 3, 10 um) and carried to converged cross-sections and pieces
(section 4.4), from the same run of ``model_table.py``.

.. list-table::
   :header-rows: 1

   * - Spiral
     - L model (nH)
     - L filaments, grid (nH)
     - L filaments, converged (nH)
     - R model (ohm)
     - R filaments, grid (ohm)
     - R filaments, converged (ohm)
   * - kit_smallest
     - 0.0337
     - 0.0315
     - 0.0315
     - 0.4759
     - 0.4860
     - 0.4873
   * - narrow_3
     - 0.6552
     - 0.6364
     - 0.6364
     - 7.5149
     - 7.4511
     - 7.4795
   * - series_l0
     - 1.5516
     - 1.5409
     - 1.5402
     - 1.5754
     - 1.4934
     - 1.5383
   * - dc_feed
     - 1.6900
     - 1.6794
     - 1.6785
     - 1.4901
     - 1.3803
     - 1.4356
   * - choke_4n
     - 3.7291
     - 3.7208
     - 3.7198
     - 2.8929
     - 2.7460
     - 2.8309

The review of the three-device stack computed the drawn DC feed with a
filament network of its own at 8 strips, 3 layers and 10 um pieces. Its
figures, the project's converged figures (section 4.4) and the model's are
listed below. This comparison is made at this one spiral only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Review
     - Converged filaments
     - Review against converged
     - Model
     - Model against review
   * - L at DC
     - 1.713 nH
     - 1.7305 nH
     - -1.0 %
     - 1.7301 nH
     - +1.0 %
   * - R at DC
     - 0.979 ohm
     - 1.0029 ohm
     - -2.4 %
     - 1.0125 ohm
     - +3.4 %
   * - L at 2.45 GHz
     - 1.628 nH
     - 1.6765 nH
     - -2.9 %
     - 1.690 nH
     - +3.8 %
   * - R at 2.45 GHz
     - 1.586 ohm
     - 1.4338 ohm
     - +10.6 %
     - 1.490 ohm
     - -6.0 %

The model meets the review at DC (L within 3 %, R within 10 %, the bounds of
``tests/test_inductor_field.py``), meets its R at 2.45 GHz and misses its L
there by 0.8 points, which stands as a listed miss in that test (strict
xfail) with these figures. The reference of the model is the converged
computation of section 4.4. The review's R at 2.45 GHz lies 10.6 % above
it and its L 2.9 % below, while every setting of the refinement study reads
R between 1.380 and 1.425 ohm, so the difference is not one of refinement
along the axes that the study varies. Its cause is not known.

The tolerance that the project claims for the model at 2.45 GHz is
therefore the one against the converged filament computation, over the
spirals of the fit (w 5 to 30 um, d 80 to 250 um, 1 to 3 turns): R within
5 % and L within 1 % of the converged figures, plus the difference between the Greenhouse sum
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
DC feed (0.4720 ohm, 0.4759 ohm, 1.0125 ohm and 1.4901 ohm), the crowding
sections of the DC feed, the TopMetal2 sheet at the three corners and two
temperatures, and the DC feed's series Q (17.45), which the shunt branch
lowers to the port Q of 15.10.


4.4  Convergence of the filament computation
--------------------------------------------

Three cases with an exact or closed-form answer were run through
``spokelay/filament.py`` on straight and square paths of TopMetal2 (3 um,
33 nohm m at 27 C). The reference of the bars is a two-dimensional
cross-section solution written in the project (``spokelay/section.py``).
It divides each bar into a uniform grid of cells coupled by the exact mean
of ln r over two rectangles and halves the cell until R at 7.35 GHz changes
by less than 0.5 %. Filament figures are per unit length from the
difference of a 500 um and a 1000 um run, which cancels the ends. For a
single bar the inductance compared is its change from DC, and for the pair
the loop inductance. The square loop is compared with four bars integrated
numerically (self less the opposite mutual) and with Grover's formula for a
square of rectangular wire ("Inductance Calculations", the square of
rectangular wire), L = (2 mu0 a / pi) (ln(a / (b + c)) + 0.2235 (b + c) / a +
0.726). The figures below are from ``python benches/spiral/exact_cases.py``.

.. list-table::
   :header-rows: 1

   * - Case
     - Reference
     - Filament setting
     - Worst R deviation
     - Worst L deviation
   * - Bar 25 x 3 um, DC to 7.35 GHz
     - 2D grid of 0.125 um cells, last change 0.35 %
     - 64 strips, 32 layers, grading 0.5
     - -0.02 %
     - -0.14 %
   * - Bar 6 x 3 um, DC to 7.35 GHz
     - 2D grid of 0.125 um cells, last change 0.30 %
     - 64 strips, 16 layers, grading 0.5
     - -0.05 %
     - -0.16 %
   * - Two 25 x 3 um bars 2 um apart, opposite currents
     - 2D grid of 0.125 um cells, last change 0.32 %
     - 64 strips, 16 layers, grading 0.5
     - -0.16 %
     - -0.03 %
   * - Square loop, 200 um side, 20 x 3 um, DC
     - four bars by quadrature, 467.16 pH
     - 4 strips, 2 layers, one piece a side
     -
     - +0.0000 %; Grover 466.32 pH, -0.18 %

Every case agrees within 1 % in L and 2 % in R. The pair is the least
settled on the filament side, where its last step moved R by 0.86 %. The
same form of Grover's bracket first written for the loop with
ln(2a / (b + c)) reads 23.6 % high, and it stays in
``tests/test_filament_exact.py`` as a listed miss. That test holds the
kernels of the 2D solver to quadrature and the bars at 32 strips against
the converged solution, in CI.

The DC feed of the review (w 20 um, s 2 um, d 214 um, 2 turns) was then
refined along each axis from a base of 8 strips graded towards the edges
(``--grading 0.8``; as the count grows, the edge strips tend to 0.2 times
and the centre strips to 1.46 times the mean width), 3 layers and 10 um
pieces. Three runs move two axes at once. The runs are listed below, from
``python benches/spiral/refine_feed.py benches/spiral/refine_feed.json``
(the JSON file is written by that command and committed with it).

.. list-table::
   :header-rows: 1

   * - Strips
     - Layers
     - Piece (um)
     - Grading
     - Filaments
     - L at DC (nH)
     - R at DC (ohm)
     - L at 2.45 GHz (nH)
     - R at 2.45 GHz (ohm)
     - Run time (s)
   * - 8
     - 3
     - 10
     - 0
     - 4464
     - 1.7315
     - 1.0029
     - 1.6794
     - 1.3803
     - 17
   * - 8
     - 3
     - 10
     - 0.8
     - 4464
     - 1.7316
     - 1.0029
     - 1.6789
     - 1.4120
     - 14
   * - 16
     - 3
     - 10
     - 0.8
     - 8928
     - 1.7315
     - 1.0029
     - 1.6782
     - 1.4159
     - 68
   * - 8
     - 6
     - 10
     - 0.8
     - 8928
     - 1.7314
     - 1.0029
     - 1.6787
     - 1.4214
     - 68
   * - 8
     - 3
     - 5
     - 0.8
     - 8784
     - 1.7315
     - 1.0029
     - 1.6785
     - 1.4163
     - 55
   * - 8
     - 9
     - 10
     - 0.8
     - 13392
     - 1.7314
     - 1.0029
     - 1.6786
     - 1.4233
     - 196
   * - 32
     - 3
     - 10
     - 0.8
     - 17856
     - 1.7314
     - 1.0029
     - 1.6780
     - 1.4169
     - 348
   * - 8
     - 3
     - 2.5
     - 0.8
     - 17040
     - 1.7310
     - 1.0029
     - 1.6782
     - 1.4157
     - 349
   * - 16
     - 6
     - 10
     - 0.8
     - 17856
     - 1.7312
     - 1.0029
     - 1.6779
     - 1.4253
     - 376
   * - 16
     - 3
     - 5
     - 0.8
     - 17568
     - 1.7315
     - 1.0029
     - 1.6779
     - 1.4203
     - 350
   * - 8
     - 6
     - 5
     - 0.8
     - 17568
     - 1.7311
     - 1.0029
     - 1.6781
     - 1.4255
     - 362
   * - 48
     - 3
     - 10
     - 0.8
     - 26784
     - 1.7314
     - 1.0029
     - 1.6779
     - 1.4171
     - 1077

Each axis is extrapolated from its three finest runs as v0 + a h\ :sup:`p`,
with h the strip or layer count inverted or the piece length. The piece
axis turns back at 2.5 um, so its finest run stands, within its last
change. The converged figure is the base plus the change of each axis, and
the three cross runs meet that sum within 0.01 %. The limits of the same
run are listed below, with the review's figures beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Base
     - Strips limit
     - Layers limit
     - Pieces limit
     - Converged
     - Review
   * - L at DC (nH)
     - 1.7316
     - 1.7314
     - 1.7313
     - 1.7310
     - 1.7305 +- 0.0005
     - 1.713
   * - R at DC (ohm)
     - 1.0029
     - 1.0029
     - 1.0029
     - 1.0029
     - 1.0029 +- 0.0000
     - 0.979
   * - L at 2.45 GHz (nH)
     - 1.6789
     - 1.6779
     - 1.6786
     - 1.6779
     - 1.6765 +- 0.0004
     - 1.628
   * - R at 2.45 GHz (ohm)
     - 1.4120
     - 1.4172
     - 1.4250
     - 1.4157
     - 1.4338 +- 0.0025
     - 1.586

The grid of 26 spirals behind the crowding fit was computed at 8 uniform
strips, 3 layers and 10 um pieces, which reads the DC feed's R at 2.45 GHz
3.7 % low. Refining all 26 spirals is out of reach for the dense solver
(48 strips took 18 minutes and about 17 GB for the feed alone), so the grid was carried to
converged figures as below by ``python benches/spiral/correct_grid.py
benches/spiral/peec_grid.json benches/spiral/peec_grid_converged.json
--piece-excess 1.0090``:

- the cross-section by the ratio of R and of L between 48 graded strips
  with 9 layers and the grid's setting, on a straight section of the
  spiral's tracks side by side (1000 um, the same current in each), at
  each frequency;
- the pieces by raising the rise of R above DC by 0.90 %, the change of
  the feed from 10 um to 2.5 um pieces, on every spiral alike.

The section ratio of the DC feed at 2.45 GHz is 1.0373, and 64 strips with
12 layers move it by 0.06 % more (``correct_grid.py --ladder 20 2 2``). The
carried grid gives the feed 1.4356 ohm (``model_table.py``, section 4.3),
within 0.12 % of the converged 1.4338 ohm above. Its ratios reach 1.069 at
2.45 GHz and 1.27 at 7.35 GHz for a 30 um track, and stay under 1.01 for a
5 um track (the printout of ``correct_grid.py``). The crowding sections of
section 2.3 were fitted again to the carried grid. Against the fit of the
grid's own setting, the model's R at 2.45 GHz rises by 4.7 % for the DC
feed of the review (1.4233 ohm to 1.4901 ohm, ``tests/test_inductor.py``
before and after) and by 4.0 % to 6.4 % for the two spirals of point D at
tt and ss_hot, while L moves by under 0.1 %. The point D figures were
computed once with both sets of coefficients through
``spokelay.inductor.crowding_sections``, by a script that was not kept.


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
     - 1.533 nH at tt, 1.548 nH at ss_hot and 1.519 nH at ff_cold, within
       1.43 to 1.58 nH (5 % about point D's 1.506 nH)
   * - spec spiral_feed_q
     - 14.24 at tt, 10.38 at ss_hot and 21.58 at ff_cold, against at least
       the 10.5 that the model gave the feed at ss_hot in point D's bench
       before the refit of section 4.4; ss_hot is open in
       ``signoff/pending``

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
is refused. The review's field computation of the DC feed reads 10.6 % above
the converged R at 2.45 GHz (section 4.3), for a reason not found.

The fourth operating point search ran every spiral on the model before the
refit of section 4.4, which gave the feed a Q of 10.74 at ss_hot. The
refitted model gives the drawn feed 10.38, and point D's acceptance run on
it is reported in the output-stage study note (section 9.5).
