..  ============================================================================
..  gate_generators.rst   Cascode gate generators and the enable sequence
..  ============================================================================

===========================================
Cascode gate generators and enable sequence
===========================================


1  Design
=========

The cell ``gate_generators`` (``design/classe_pa/gate_generators.sch``)
raises both cascode gates of the output stage when EN rises, holds them in
steady state, and starts the switch drive only once the lv cascode gate is
in its window. It holds kit devices only: lv and hv MOS, the Schottky diode
schottky_nbl1, the substrate pnp pnpMPA, rppd resistors and cap_cmim
capacitors. The schematic is written from the part list of
``design/classe_pa/gate_generators.py`` (``make schematics``), which takes
both bypass capacitors from the sizing table, and
``tests/test_gate_generators.py`` holds the committed schematic equal to
its output. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V
   * - EN
     - input
     - 1.2 V logic, high enables the stage
   * - G
     - input
     - switch gate, the RF drive that pumps the hv gate
   * - GC
     - output
     - hv cascode gate
   * - GM
     - output
     - lv cascode gate
   * - EBIAS
     - output
     - enable-path filter output, which starts the switch drive
   * - VSS
     - ground
     - ground and substrate

1.1  Enable network
-------------------

EN is inverted once (M1, M2) to ``enb``. The lv PMOS M3 (40 um) connects VDD
to the switched supply ``ven`` while EN is high, and every bias path of the
cell is fed from ``ven`` or opened by ``enb``. With EN low and the drive
decayed (section 1.4), M18 and M19 hold ``ven`` at ground and M4 and M13
pull the lv gate to ground, and M8 discharges the hv gate through R2, so no
path from VDD to ground is left closed. M18 and M19 keep the ladder of
section 1.3 from pulling ``ven`` below ground when the switch gate is
driven with EN low. They wait for the drive to decay as M13 does. That
wait was needed while the lv gate was fed from ``ven`` through 2 kohm (the
form of the previous change); the lv gate now sits behind the Schottky D11,
and the wait was kept without a run that tries it without.

1.2  lv cascode gate
--------------------

The lv gate is held by a shunt regulator above VDD, at the divider's ratio
of 3.11 times a reference and about 4 % above it through the amplifier's
systematic offset. The regulator holds an inner node ``gf``, and GM follows it through
the filter RGF and C1 (the 12.15 pF of point D). Every part is fed from
``ven``, so all of it is off with EN low. The parts are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Description
   * - Reference
     - M20 to M32, Q1, Q2A to Q2H, R3 to R6, C6
     - current-mode bandgap: a PTAT current of VT ln 8 over R3 (14 kohm)
       and a VBE current over R4 and R5 (120 kohm) in each branch, held
       equal by an lv NMOS pair with a PMOS mirror load; the sum mirrored
       into R6 (40 kohm) gives ``vref``, 0.41 V to 0.42 V (section 4.1).
       The pnp ratio of eight is drawn as nine unit pnpMPA of 2 um by 2 um,
       Q1 at the centre of a 3 by 3 array and Q2A to Q2H around it. The
       mirrors M20 to M22 and the pair M26, M27 are 8 um by 2 um and the
       pair's load M28, M29 4 um by 2 um (section 10). M30 to M32 start it,
       and C6 (14 um side) sets the loop's dominant pole on the mirror gate
       ``pg``.
   * - Clock
     - M33 to M46
     - five-stage ring of lv inverters at L = 1 um, 130 MHz to 242 MHz
       over corners and supply (section 4.1), and two buffers for the clock
       ``ck`` and its inverse ``ckb``
   * - Doubler
     - C7, C8, D7 to D10
     - two-phase Schottky doubler: each phase's 16 um MIM charges from
       ``ven`` and delivers into ``gf``, which it could lift to about twice
       VDD
   * - Precharge
     - D11
     - Schottky (Nx = 8) from ``ven`` straight onto GM, which brings GM to
       about VDD less one diode drop within a few ns
   * - Regulator
     - R7 to R9, M47 to M52
     - divider 122.6 kohm, 4 kohm and 60 kohm on ``gf``, a PMOS-input
       amplifier (8 um by 2 um pair, 4 um by 2 um load) that compares its
       lower tap ``gt`` with ``vref``, and the hv NMOS shunt M52 (24 um)
       from ``gf`` to ground, which sinks what the doubler gives above the
       level
   * - Filter
     - RGF, CGF
     - 2 kohm rppd from ``gf`` to GM and a 2 pF MIM on ``gf``. No DC current
       flows into the cascode gate, so GM sits at the level of ``gf``,
       while the carrier ripple on GM reaches ``gf`` 31 times smaller at
       2.45 GHz and the pump's ripple on ``gf`` reaches GM about 20 times
       smaller at the clock
   * - Level detector
     - M53 to M59
     - a second amplifier on the upper tap ``gd``, about 6 % below the level,
       whose output through an inverter (``gmb``) starts the sequence of
       section 1.4

The DC parts of the regulator (the shunt M52, the pull-down M4 and the
divider) sit on ``gf``, away from the carrier ripple that the lv cascode's
gate capacitance puts on GM, about 0.17 V peak to peak with the drawn chain.
Before the filter they sat on GM, and the drain to body of M4 and M52, hv
NMOS with their body on VSS, read up to 1.011 of its 1.6 V rating (design
review RV1). Section 10 gives the stress with the filter.

The divider's upper resistor was lengthened from
120.4 kohm to 122.6 kohm with the larger regulator pair, so the level stays
near the centre of the lv window of point D (1.23 V to 1.45 V). The
pull-down of the lv gate is two hv NMOS in series (M4 on ``enb``, M13 on the
inverted filter output), drawn as hv devices because ``gf`` rises above
1.5 V when the drive is applied late, while the node between them floats.
GM follows the pull-down through RGF.

The doubler runs as long as EN is high, and the shunt sinks its excess,
so the cell draws 0.17 mA to 0.35 mA from VDD with EN high (section 4.1),
0.44 mW at most, under 1 % of the stage's DC power of 64 mW to 88 mW at
the corners (the reference runs of section 3). The ripple on GM at the
clock frequency is 4.0 mV peak to peak at most, against 13.5 mV before the
filter, and its effect on the output spectrum is given in section 10.

1.3  hv cascode gate
--------------------

The hv gate sits above the drain peak (2.84 V against a drain peak of
2.22 V at tt with the low MIM extreme in the reference run of section 3),
so it cannot be rectified from the
drain. A first form pumped from the drain stayed at 1.14 V in the enable
bench at tt, because the drain swing stays small while the gate is low; that
form was not kept, so its run cannot be repeated. The gate is therefore pumped from the switch gate,
which swings 1.44 V peak to peak from the moment the drive starts, by a
two-stage Cockcroft-Walton ladder: C2 and C5 (0.5 pF each) and four
Schottky diodes (Nx = 8), with C4 (0.3 pF) on the first stage. The ladder
alone would reach about VDD plus twice the drive swing less four diode
drops.

A shunt clamp of two hv PMOS and one lv PMOS, each diode-connected in its
own NWell with its body on its source (M5 to M7, 3 um by 1 um), holds the
gate to about three PMOS source-gate drops. The clamp follows the corner the
way the hv cascode needs, since a slow corner raises both the clamp and the
cascode threshold. D3 precharges the gate from ``ven`` to about 1 V when EN
rises. The bypass C3 is the 1.07 pF of the sizing table. With the hv
cascode's gate-drain capacitance of 0.58 pF at the drain peak and 2.28 pF
while conducting (2750 um), the divider relation
(``spokelay.sizing.divider_fraction``) gives a swing fraction of 0.35 and
0.68. The gate swings 2.07 V to 3.69 V at tt, 0.79 of the drain swing, in
the same run.

R2 (500 kohm) discharges the gate when EN falls, through M8 (hv NMOS). The
Schottky D4 holds the node ``p`` between them at one diode drop above VDD
while EN is high, so M8 never sees the gate level, and the 2.5 uA that R2
then draws return to VDD.

1.4  Sequence and enable-path filter
------------------------------------

The level detector of section 1.2 drives ``gmb`` low once the lv gate has
passed about 1.25 V on its way to the regulated level, and a NOR gate (M11,
M14, M12, M15) drives ``gok`` high once ``gmb`` is low and while EN is
high. The enable-path filter RFLT (40 kohm rppd) and CFLT (1 pF cap_cmim)
lies between ``gok`` and EBIAS, and its time constant of 40 ns is the
dominant one of the start-up. The drive starts with EBIAS, so it starts
only once the lv gate is in its window. That is about 116 ns after EN rises
at tt with 1.2 V, and 90 ns to 160 ns after it over every corner, crossing
and supply (section 4.1, ``make lv-gate`` at aaba161).

When EN falls, ``gok`` falls at once, so the drive decays with the filter
first. An inverter with a weak PMOS (M16, M17) turns M13 and M19 on once
the filter output has fallen to about 0.35 V, and only then is the lv gate
pulled down.

R2 discharges C3 and the hv cascode's gate together, so the hv gate decays
much more slowly than the 0.54 us of R2 and C3 alone (500 kohm times
1.07 pF). No bench of the project reads that decay yet.


2  Enable bench
===============

The bench (``benches/enable/enable_bench.py``) holds the output stage of
point D at transistor level: the switch, lv cascode and hv cascode with the
lumped wiring of the drawn switch cell, every MIM as the kit's cap_cmim at
the MIM extreme of the kit's capacitor corner, both spirals as inductor2
and both isolated wells as the kit's isolbox. The reference's pnpMPA takes
the kit's HBT corner beside the MOS corner (hbt_typ, hbt_wcs and hbt_bcs
with tt, slow and fast). The stand-ins that remain are
listed below. None may stay in a signed-off block.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Where
     - Until
   * - Behavioural switch drive, whose bias and amplitude scale with EBIAS
     - ``bdrv``
     - the stage schematic, which takes the drawn drive chain (report
       "Input match, preamplifier and interstage match")
   * - Strap capacitance of the arrays, 63 aF per um
     - ``cstd``, ``cstm``, ``cstm2``
     - the stage extraction
   * - Lumped wiring resistance of the arrays
     - ``rvss``, ``rm1``, ``rm2``, ``rd``
     - the stage extraction

Each corner and MIM extreme is run twice, each run with one ngspice thread
in its own folder at 100 steps per period:

- the reference, with EN high from the start for 1000 periods, which must
  meet the settling rule of the plan (envelope within 0.05 dB and hv gate
  average within 5 mV between the last two groups of 8 periods) and gives
  the settled amplitude of the last 8 periods;
- the step, with EN rising at 5 ns and 600 ns after it.

Both runs are limited by count, the number of periods, not by time. Their
cost on this machine in ``make enable``, with six runs side by side on its
eight cores, was 2.7 minutes for the reference and 4.2 minutes for the
step; the 1500 ns step of the tenfold fault took 13.5 minutes in ``make
enable-fault`` with nine runs side by side. The cell now holds 88 devices
against 34 before, with a ring that switches throughout; how much of the
longer run time each accounts for was not measured. The
whole CI job of this change took 30.5 minutes, 28.3 of them in the tests,
against 12.8 minutes before it.

The settle time is the end of the last period, after the edge, whose
fundamental amplitude at the output lies outside 1 dB of the reference
(``spokelay/envelope.py``). An envelope that never enters the band reads
the whole window. The stress is the largest ratio of any terminal pair of
any MOS, the generators' own included, to its rating over the whole step
run, so the disabled state before the edge is read too. The stress reader
holds each PMOS to the six ratings of its own card (section 5).

The operating point with EN low has a second solution near -0.55 V on the
floating stack nodes, with the switch conducting in reverse, which reads a
stress of 1.09 on the hv cascode before EN rises. The bench sets those nodes
near their physical values with ``.nodeset``, where ngspice finds them at
0.2 mV with pA in the stack.


3  Results at the corners
=========================

The EN step at the three corners and both MIM extremes is listed below, from ``make enable``. The reference columns are from the settled run with EN high from the start.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Settle (ns)
     - Start-up stress
     - Worst pair
     - Output power (dBm)
     - hv gate (V)
     - lv gate (V)
   * - tt
     - mim_low
     - 189.8
     - 0.925
     - xcas.gs
     - 14.59
     - 2.859
     - 1.335
   * - tt
     - mim_high
     - 209.0
     - 0.914
     - xcas.gs
     - 14.83
     - 2.857
     - 1.338
   * - ss_hot
     - mim_low
     - 209.0
     - 0.906
     - xcas.gs
     - 13.52
     - 2.881
     - 1.333
   * - ss_hot
     - mim_high
     - 234.3
     - 0.898
     - xcas.gs
     - 13.65
     - 2.876
     - 1.337
   * - ff_cold
     - mim_low
     - 179.6
     - 0.931
     - xcas.gs
     - 15.50
     - 2.823
     - 1.343
   * - ff_cold
     - mim_high
     - 194.7
     - 0.928
     - xgen.xm8.db
     - 15.87
     - 2.815
     - 1.344

Every corner settles within 234 ns of EN rising (``make enable`` at
aaba161), against the 300 ns of the specification, and no MOS passes 0.931
of a rating at start-up. The worst pair is the gate to source of the hv
cascode or the drain to body of M8, the hv gate's discharge switch. The
drain to body of M4, the worst pair before the lv gate filter (0.963 at
ff_cold), no longer leads, because M4 sits on ``gf``. The settle time is
up to 25 ns longer than before the filter and the larger bandgap (163 ns
to 219 ns), because the drive starts later (section 4.1). The output power
at ss_hot with the low MIM extreme is 13.52 dBm.

The same step at the five crossings, with the low MIM extreme, is listed below from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Settle (ns)
     - Start-up stress
     - Worst pair
     - Output power (dBm)
     - hv gate (V)
     - lv gate (V)
   * - slow_cold
     - mim_low
     - 227.8
     - 0.934
     - xgen.xm8.db
     - 14.12
     - 2.635
     - 1.336
   * - fast_hot_low
     - mim_low
     - 179.6
     - 0.967
     - xcas.gs
     - 14.48
     - 2.939
     - 1.332
   * - fast_cold_high
     - mim_low
     - 145.3
     - 0.975
     - xcas.gs
     - 15.95
     - 2.948
     - 1.340
   * - slow_best_pass
     - mim_low
     - 205.3
     - 0.893
     - xgen.xm8.db
     - 14.32
     - 2.788
     - 1.336
   * - fast_worst_pass
     - mim_low
     - 174.7
     - 0.966
     - xcas.gs
     - 14.71
     - 2.922
     - 1.333

The crossings settle within 228 ns and read a start-up stress of 0.975 at
most, at the fast-cold crossing with 1.26 V, where the review of the
three-device stack found 1.10 for a drive that ramps while the lv gate
still rises.


4  Gate levels over supply, corners and crossings
=================================================

Each corner and crossing was run to its steady state with EN high from
the start at 1.14 V, 1.2 V and 1.26 V, with the low MIM extreme (``make
levels``). The gate levels are compared with the windows of point D (hv
gate 2.70 V to 3.00 V between its failing neighbours, lv gate 1.23 V to
1.45 V), and the output power and the steady stress of the same run are
listed beside them.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - VDD (V)
     - hv gate (V)
     - lv gate (V)
     - Output power (dBm)
     - Stress
     - Worst pair
   * - tt
     - 1.14
     - 2.784
     - 1.331
     - 14.15
     - 0.906
     - xcas.gs
   * - tt
     - 1.20
     - 2.859
     - 1.335
     - 14.59
     - 0.926
     - xcas.gs
   * - tt
     - 1.26
     - 2.933
     - 1.336
     - 14.99
     - 0.945
     - xcas.gs
   * - ss_hot
     - 1.14
     - 2.807
     - 1.330
     - 13.09
     - 0.890
     - xcas.gs
   * - ss_hot
     - 1.20
     - 2.881
     - 1.333
     - 13.52
     - 0.909
     - xcas.gs
   * - ss_hot
     - 1.26
     - 2.955
     - 1.335
     - 13.93
     - 0.927
     - xcas.gs
   * - ff_cold
     - 1.14
     - 2.737
     - 1.342
     - 15.07
     - 0.910
     - xcas.gs
   * - ff_cold
     - 1.20
     - 2.823
     - 1.343
     - 15.50
     - 0.931
     - xcas.gs
   * - ff_cold
     - 1.26
     - 2.887
     - 1.340
     - 15.91
     - 0.966
     - xgen.xm8.db
   * - slow_cold
     - 1.14
     - 2.556 (out)
     - 1.306
     - 13.68
     - 0.896
     - xgen.xm8.db
   * - slow_cold
     - 1.20
     - 2.635 (out)
     - 1.336
     - 14.12
     - 0.934
     - xgen.xm8.db
   * - slow_cold
     - 1.26
     - 2.709
     - 1.337
     - 14.50
     - 0.971
     - xgen.xm8.db
   * - fast_hot_low
     - 1.14
     - 2.939
     - 1.332
     - 14.48
     - 0.968
     - xcas.gs
   * - fast_hot_low
     - 1.20
     - 3.013 (out)
     - 1.332
     - 14.94
     - 0.988
     - xcas.gs
   * - fast_hot_low
     - 1.26
     - 3.088 (out)
     - 1.335
     - 15.37
     - 1.008
     - xgen.xm6.db
   * - fast_cold_high
     - 1.14
     - 2.797
     - 1.342
     - 15.11
     - 0.934
     - xcas.gs
   * - fast_cold_high
     - 1.20
     - 2.886
     - 1.344
     - 15.55
     - 0.954
     - xcas.gs
   * - fast_cold_high
     - 1.26
     - 2.948
     - 1.340
     - 15.95
     - 0.975
     - xcas.gs
   * - slow_best_pass
     - 1.14
     - 2.712
     - 1.315
     - 13.88
     - 0.864
     - xcas.gs
   * - slow_best_pass
     - 1.20
     - 2.788
     - 1.336
     - 14.32
     - 0.893
     - xgen.xm8.db
   * - slow_best_pass
     - 1.26
     - 2.863
     - 1.338
     - 14.71
     - 0.931
     - xgen.xm8.db
   * - fast_worst_pass
     - 1.14
     - 2.847
     - 1.333
     - 14.26
     - 0.946
     - xcas.gs
   * - fast_worst_pass
     - 1.20
     - 2.922
     - 1.333
     - 14.71
     - 0.966
     - xcas.gs
   * - fast_worst_pass
     - 1.26
     - 2.995
     - 1.333
     - 15.14
     - 0.986
     - xcas.gs

The runs are those of ``make levels`` at aaba161, each a cold start of
2400 periods held to the settling rule. The lv gate lies at 1.306 V to
1.344 V at every point, inside its window, with the stage and its drive in
place. The hv gate follows the supply by 1.2 V to 1.3 V per V, because the
ladder starts from the switched supply and the clamp is soft, and the slow
and fast corners by the Schottky drops and the PMOS threshold of the clamp.
It lies inside its window at the three corners over the whole supply
range, and leaves it at slow_cold with 1.14 V and 1.2 V (2.556 V and
2.635 V) and at fast_hot with 1.2 V and 1.26 V (3.013 V and 3.088 V). The
sweep before the lv gate repair read 2.464 V to 2.685 V at slow_cold and
3.077 V at fast_hot with 1.26 V from runs of 1000 periods, which stopped
while the hv gate still crept upwards (design review RV3); the hv gate's
own parts did not change. The steady stress stays at 0.988 or less at every
point but fast_hot with 1.26 V, which reads 1.008 on the drain to body of
M6, the middle PMOS of the clamp. That point lies inside the operating
range of the specification without being one of its five crossings. The
output power is 13.09 dBm or more everywhere.

A regulated hv clamp was tried as a second attempt at the hv window and
not kept. The ladder started from the lv gate, and a shunt of two hv PMOS
drops over an hv NMOS, driven by an amplifier that compared a filtered
divider of the hv gate (510 kohm, 92 kohm, 1 pF) with ``vref``, was added
beside the fixed clamp. In the level sweep on that form (``make levels``
run on a schematic that was not kept), 11 of the 24 points did not meet
the settling rule in 1000 periods, the hv gate read 2.78 V to 3.05 V where
it settled, and the shunt NMOS read 1.715 of its drain-to-body rating,
because its drain follows the hv gate's swing of 1.6 V. A shunt whose
lowest device stays below 1.6 V needs a third drop, which lifts the
lowest level it can hold, and a loop slow enough to filter the swing but
settled within the start-up; neither was designed here.


4.1  lv gate regulator alone
----------------------------

The lv gate bench (``benches/enable/lv_gate_bench.py``, ``make lv-gate``)
runs the cell alone with the switch gate at ground, EN rising at 5 ns, for
1 us at every corner, crossing and supply. It reads the lv gate's mean and
ripple over the last 200 ns, the reference, the time from EN to the lower
end of the lv window and to EBIAS at half the supply, the cell's supply
current and the ring's frequency. Each run takes about 35 s. The results
are listed below.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - VDD (V)
     - lv gate (V)
     - Ripple (mV)
     - vref (V)
     - In window (ns)
     - Drive starts (ns)
     - Supply current (uA)
     - Clock (MHz)
   * - tt
     - 1.14
     - 1.3328
     - 0.7
     - 0.4137
     - 124.4
     - 145.0
     - 202
     - 164
   * - tt
     - 1.20
     - 1.3373
     - 1.0
     - 0.4142
     - 98.0
     - 116.2
     - 245
     - 176
   * - tt
     - 1.26
     - 1.3383
     - 1.2
     - 0.4135
     - 79.0
     - 98.1
     - 293
     - 187
   * - ss_hot
     - 1.14
     - 1.3321
     - 1.1
     - 0.4117
     - 129.0
     - 148.3
     - 185
     - 130
   * - ss_hot
     - 1.20
     - 1.3348
     - 1.3
     - 0.4117
     - 103.0
     - 124.3
     - 222
     - 140
   * - ss_hot
     - 1.26
     - 1.3372
     - 1.5
     - 0.4114
     - 84.0
     - 110.7
     - 261
     - 149
   * - ff_cold
     - 1.14
     - 1.3440
     - 0.4
     - 0.4191
     - 121.9
     - 154.1
     - 214
     - 216
   * - ff_cold
     - 1.20
     - 1.3442
     - 0.6
     - 0.4179
     - 93.6
     - 114.9
     - 267
     - 229
   * - ff_cold
     - 1.26
     - 1.3427
     - 1.6
     - 0.4162
     - 74.4
     - 89.7
     - 327
     - 242
   * - slow_cold
     - 1.14
     - 1.3080
     - 0.4
     - 0.4051
     - 148.1
     - 160.2
     - 169
     - 182
   * - slow_cold
     - 1.20
     - 1.3383
     - 0.8
     - 0.4142
     - 111.0
     - 128.9
     - 209
     - 197
   * - slow_cold
     - 1.26
     - 1.3396
     - 1.4
     - 0.4135
     - 87.0
     - 100.7
     - 259
     - 212
   * - fast_hot_low
     - 1.14
     - 1.3332
     - 1.2
     - 0.4149
     - 109.2
     - 130.4
     - 252
     - 154
   * - fast_hot_low
     - 1.20
     - 1.3346
     - 1.5
     - 0.4144
     - 89.0
     - 109.9
     - 300
     - 163
   * - fast_hot_low
     - 1.26
     - 1.3364
     - 1.7
     - 0.4141
     - 73.4
     - 97.8
     - 353
     - 171
   * - fast_cold_high
     - 1.14
     - 1.3440
     - 0.4
     - 0.4191
     - 121.9
     - 154.1
     - 214
     - 216
   * - fast_cold_high
     - 1.20
     - 1.3442
     - 0.6
     - 0.4179
     - 93.6
     - 114.9
     - 267
     - 229
   * - fast_cold_high
     - 1.26
     - 1.3427
     - 1.6
     - 0.4162
     - 74.4
     - 89.7
     - 327
     - 242
   * - slow_best_pass
     - 1.14
     - 1.3166
     - 0.9
     - 0.4075
     - 136.0
     - 148.0
     - 190
     - 150
   * - slow_best_pass
     - 1.20
     - 1.3382
     - 1.0
     - 0.4139
     - 105.1
     - 121.7
     - 228
     - 162
   * - slow_best_pass
     - 1.26
     - 1.3406
     - 1.2
     - 0.4138
     - 83.9
     - 100.7
     - 273
     - 174
   * - fast_worst_pass
     - 1.14
     - 1.3345
     - 0.7
     - 0.4149
     - 115.1
     - 138.8
     - 221
     - 178
   * - fast_worst_pass
     - 1.20
     - 1.3347
     - 1.4
     - 0.4139
     - 91.9
     - 110.5
     - 268
     - 189
   * - fast_worst_pass
     - 1.26
     - 1.3356
     - 4.0
     - 0.4131
     - 74.8
     - 96.7
     - 324
     - 200

The lv gate lies at 1.308 V to 1.344 V at every point (``make lv-gate`` at
aaba161, 78 s on six cores), inside 1.23 V to 1.45 V, and ``vref`` at
0.405 V to 0.419 V. The lowest level is at slow_cold with 1.14 V, where the
reference loses headroom. The drive starts 90 ns to 160 ns after EN, 12 ns
to 32 ns after the lv gate has entered its window. ff_cold and
fast_cold_high read alike here, because the cell sees the same MOS,
resistor and temperature corner at both.

The larger bandgap starts more slowly, and in a first form with C6 at 20 um
side the level detector fired before ``vref`` had risen at fast_hot_low, so
the drive started 50 ns before the lv gate reached its window. With C6 at
14 um every corner, crossing and supply starts the drive after the window.
The margin is the 12 ns to 32 ns above, and the mismatch samples of section
10 start from cold with the same sequence.

The reference and the level are compared at tt with 1.2 V with hand
values. From the run's own VBE of 0.7556 V, ``vref`` = R6 (V(a)/R4 + VT
ln 8 / R3) = 0.4045 V against 0.4142 V simulated (+2.4 %). From the run's
``vref``, the level ``vref`` (R7 + R8 + R9)/R9 = 1.288 V against 1.337 V
simulated (+3.8 %, the regulator's offset). Each is held within 7 %. ``tests/test_lv_gate_bench.py`` runs the whole table
in CI with that comparison and a planted patch,
``tests/faults/lv_divider_long.patch``, which draws R7 15 % longer; the
bench must read the lv gate above 1.45 V on it.


5  Stress reader for PMOS
=========================

``spokelay/stress.py`` reads the six ratings of every kit MOS from the model
cards and the headers of the model library, taking the lower value where a
header states a lower drain-source maximum. The table below is the reading.

.. list-table::
   :header-rows: 1

   * - Device
     - VGS
     - VGD
     - VGB
     - VDS
     - VDB
     - VSB
   * - sg13_lv_nmos
     - 1.6 V
     - 1.6 V
     - 1.6 V
     - 1.5 V
     - 1.6 V
     - 1.6 V
   * - sg13_hv_nmos
     - 3.0 V
     - 3.0 V
     - 3.0 V
     - 3.0 V
     - 1.6 V
     - 1.6 V
   * - sg13_lv_pmos
     - 1.6 V
     - 1.6 V
     - 1.6 V
     - 1.5 V
     - 1.6 V
     - 1.6 V
   * - sg13_hv_pmos
     - 3.0 V
     - 3.0 V
     - 3.0 V
     - 3.0 V
     - 1.6 V
     - 1.6 V

The lv PMOS card allows 1.6 V drain to source, and its header 1.5 V, which
the reader takes. The kit's two-terminal ESD clamps nmoscl_2 and nmoscl_4
have no rating and are refused, as is any MOS model the kit does not hold.
``tests/test_stress.py`` holds each PMOS rating 3 mV inside and past, the
worst device in both orders, missing and garbled cards, and one lv PMOS in
ngspice against its six pair voltages by hand.


6  Enable-path filter window
============================

The window of the enable-path filter was computed again from the enable
runs themselves, so it holds the delay of the gates and of the sequence.
Each corner and MIM extreme was run with the filter at 40 ns (``make
enable``) and with its capacitor ten times larger (``make enable-fault``,
the planted patch ``tests/faults/enable_cap_tenfold.patch`` on a copy of
the schematic, with a window of 1500 ns so that the faulted design settles
inside it). A straight line through the two settle times of each corner
gives the delay at zero filter and the settle time per ns of nominal time
constant, which carries the corner's rppd and MIM. The fault's settle time
is read against the settled reference of the clean schematic at the same
corner (``--reference-generators``): the larger capacitor leaves the
steady state as it is, and with the reference now starting from an
operating point in which the lv gate is not yet regulated, the faulted
reference does not settle within its 1000 periods. The largest time
constant meets 300 ns, and the least one still fails 300 ns when ten times
larger. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Settle at 40 ns (ns)
     - Settle at 400 ns (ns)
     - Delay (ns)
     - Slope
     - Least tau (ns)
     - Largest tau (ns)
   * - tt
     - mim_low
     - 176.3
     - 806.1
     - 106.3
     - 1.749
     - 11.1
     - 110.7
   * - tt
     - mim_high
     - 198.4
     - 1000.0
     - 109.3
     - 2.227
     - 8.6
     - 85.6
   * - ss_hot
     - mim_low
     - 193.5
     - 926.5
     - 112.0
     - 2.036
     - 9.2
     - 92.3
   * - ss_hot
     - mim_high
     - 219.2
     - 1144.1
     - 116.4
     - 2.569
     - 7.1
     - 71.5
   * - ff_cold
     - mim_low
     - 162.9
     - 700.0
     - 103.2
     - 1.492
     - 13.2
     - 131.9
   * - ff_cold
     - mim_high
     - 181.6
     - 871.0
     - 105.0
     - 1.915
     - 10.2
     - 101.8

The window is therefore 13 ns to 72 ns, bounded below at ff_cold with the
low MIM extreme and above at ss_hot with the high one. It is narrower than
the 17 ns to 88 ns of the previous change's runs, because the delay before
the filter has grown by about 50 ns with the wait for the regulated lv
gate. The filter of 40 ns (40 kohm and 1 pF) lies inside it, and its
tenfold fault reads 700 ns to 1144 ns, each run entering the band within
its 1500 ns window.
``tests/test_enable_bench.py`` runs that fault at ss_hot with the high MIM
extreme in CI.


7  Disabled stage
=================

The off bench (``make off``) holds EN low from the start for 160 periods and
averages the supply current over the last 80. It is run without drive, and
with the switch gate driven at full amplitude whatever the enable-path
filter says. The driven case is a bound in place of the -5 dBm drive,
which reaches the switch gate only through the preamplifier, and that is
not drawn. Every bias path, generator and clamp of the cell and the whole
output stage are in the bench. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Drive
     - Supply current (uA)
     - Stress
     - Worst pair
     - hv gate (V)
     - lv gate (V)
   * - tt
     - absent
     - 0.013
     - 0.800
     - xgen.xm2.ds
     - 0.000
     - 0.000
   * - tt
     - forced
     - 6.250
     - 0.941
     - xgen.xm3.ds
     - 0.901
     - 0.012
   * - ss_hot
     - absent
     - 0.093
     - 0.800
     - xgen.xm2.ds
     - 0.001
     - 0.000
   * - ss_hot
     - forced
     - 6.553
     - 0.934
     - xgen.xm3.ds
     - 0.915
     - 0.014
   * - ff_cold
     - absent
     - 0.002
     - 0.800
     - xgen.xm14.ds
     - 0.000
     - 0.000
   * - ff_cold
     - forced
     - 5.490
     - 0.942
     - xgen.xm3.ds
     - 0.870
     - 0.009
   * - fast_hot_low
     - absent
     - 0.264
     - 0.760
     - xgen.xm2.ds
     - 0.000
     - 0.000
   * - fast_hot_low
     - forced
     - 38.447
     - 0.916
     - xgen.xm3.ds
     - 1.160
     - 0.024

Without drive the stage draws 0.26 uA at most, at the fast-hot crossing,
against the 10 uA of the specification. With the bound drive it draws
5.5 uA to 6.6 uA at the three corners and 38.4 uA at the fast-hot crossing,
where the ladder pumps the hv gate to 1.16 V and the stack leaks. That
crossing is open in ``signoff/pending``. It read 26.5 uA with the lv gate
fed through 2 kohm (the form of the previous change, ``make off``). The
precharge Schottky D11 now rectifies the RF that reaches the lv gate, which
sits at 24 mV in place of 1 mV against the pull-down, and the stack's leak
rises with it. A copy with M4 and M13 four times wider (16 um), run once
with the same command and not kept, reads 29.3 uA with the lv gate at
7 mV. An earlier form in which ``ven`` floated with EN low
read 1.06 on M3 with the bound drive in ``make off``, because the ladder
pulled ``ven`` below ground, so M18 and M19 hold it. That form was not
kept.

``tests/test_off_bench.py`` runs every line of the table in CI, with the
fast-hot bound as a listed miss. Its planted patch
``tests/faults/off_leakage.patch`` adds 100 kohm from VDD to the lv gate in
a copy of the schematic, and the off bench must read more than 10 uA at
ss_hot, where the resistor is 10 % high.


8  Burst end
============

The burst-end run (``make burst``) settles the stage for 1000 periods with
EN high and the drive present, lets EN fall, and runs 500 ns more. It reads
the stress from EN falling to the end, the drain swing over the last 20
periods, and when the lv gate has fallen to half its level. The results
are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Stress after EN falls
     - Worst pair
     - Drain swing at the end (V)
     - lv gate released (ns)
   * - tt
     - mim_low
     - 0.925
     - xgen.xm4.db
     - 0.0000
     - 119.7
   * - tt
     - mim_high
     - 0.906
     - xgen.xm4.db
     - 0.0000
     - 143.4
   * - ss_hot
     - mim_low
     - 0.909
     - xgen.xm4.db
     - 0.0000
     - 160.6
   * - ss_hot
     - mim_high
     - 0.895
     - xgen.xm4.db
     - 0.0000
     - 192.8
   * - ff_cold
     - mim_low
     - 0.947
     - xgen.xm4.db
     - 0.0000
     - 85.9
   * - ff_cold
     - mim_high
     - 0.929
     - xgen.xm8.db
     - 0.0000
     - 103.4

Every run stays within 0.947 of a rating and is quiet at the end. The lv
gate is released 86 ns to 193 ns after EN falls, once the drive has
decayed. The release comes 33 ns to 106 ns later than with the lv gate
at VDD (53 ns to 87 ns in the previous change's ``make burst``). The cause
was not traced; the doubler, which runs from ``ven`` until M18 and M19
ground it, may hold the lv gate against the pull-down for part of that
time. A run takes about 2 minutes, so CI runs ff_cold with the low MIM
extreme only, with the planted patch ``tests/faults/lv_release_early.patch``
that ties the gate of M13 to VDD, so that the lv gate is released at once.
On the patched copy the release comes earlier (46.7 ns against 85.9 ns),
but the stress reads 0.946 against 0.947,
because the drive decays with the 40 ns filter about as fast as the lv gate
falls. The stress row therefore does not catch an early release here, and
the case stands in that test as a listed miss.


9  Late drive
=============

The late-drive run (``make late``) raises EN at 5 ns with the switch drive
absent, applies the drive at 300 ns, removes it at 600 ns and applies it
again at 800 ns. The switch gate keeps the DC bias that the enable-path
filter gives it throughout. The settle time after each application is taken
against the settled reference of the same corner. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Settle after the first drive (ns)
     - Settle after the second drive (ns)
     - Stress
     - Worst pair
   * - tt
     - mim_low
     - 26.5
     - 0.8
     - 0.924
     - xcas.gs
   * - ss_hot
     - mim_low
     - 34.3
     - 0.8
     - 0.905
     - xcas.gs
   * - ff_cold
     - mim_low
     - 20.8
     - 0.8
     - 0.930
     - xcas.gs

The runs are those of ``make late`` at aaba161. The hv gate stays at its
precharge until the drive starts, because it is pumped from the switch
gate. The stage then settles within 35 ns, because the lv gate is already
up, and the stress reads 0.930 at most, on the gate to source of the hv
cascode. Before the lv gate filter the worst pair was the drain to body of
M4 at 0.998 at ff_cold: the lv gate, regulated at 1.35 V, peaked at 1.597 V
8.6 ns after the drive was stepped on at full amplitude within 1 ns. M4 and
the shunt M52 now sit on ``gf`` behind the filter, and after 200 ns without
drive the hv gate has not fallen far, so the output is in band from the
first period. An earlier form with lv NMOS in the lv gate's
pull-down read 1.011 on its drain-source pair at ff_cold in ``make late``,
with the lv gate rising above 1.5 V as the drive arrived and the node
between the two devices floating, so both are hv NMOS. That form was not
kept. The late-drive runs take about
4 minutes each and are run outside CI.



10  Matching, lv gate filter and spurs
======================================

10.1  Hand mismatch of the lv gate
----------------------------------

The lv gate level is G (vref + Vos), where G = (R7 + R8 + R9)/R9 = 3.11 is
the divider's ratio and Vos the regulator's input offset. Each source of
the kit's mismatch enters through one device group, and its sigma follows
Pelgrom's law from the kit's own parameters (``spokelay/pelgrom.py``): the
threshold sigma is 3.9 mV um over the square root of W L for the lv NMOS
and 2.2 mV um for the lv PMOS, the current factor 0.5 % um and 0.33 % um.
The rppd's sigma was fitted to 40 seeds of the kit's resistor mismatch
library at four sizes (1.5 % um over the root of the area, with a width
edge term). The kit's pnpMPA carries no mismatch term, so the eight unit
pnp devices set the area ratio exactly in simulation, and the common
centroid guards it against gradients in the layout of step 5d. Each
device's gm/Id is read from a diode-connected run of that device alone at
the current the hand analysis gives it. The bandgap pair's offset reaches
``vref`` through R6 (1/R3 + 1/R4) = 3.19, and a mirror error through both
the PTAT current and branch a.

The contributions at GM, one sigma each, are listed below
(``benches/enable/mismatch_hand.py``, with V(a) of the lv gate bench at
1.2 V, 0.856 V at ff_cold and 0.667 V at ss_hot).

.. list-table::
   :header-rows: 1

   * - Contribution
     - ff_cold (mV)
     - ss_hot (mV)
   * - bandgap pair M26, M27 with its load M28, M29
     - 14.4
     - 14.7
   * - mirror ratio M20 to M21
     - 8.2
     - 7.0
   * - mirror M22 against M20 and M21
     - 7.2
     - 6.2
   * - regulator pair M48, M49 with its load M50, M51
     - 9.7
     - 8.3
   * - bandgap resistors R3 to R6
     - 5.1
     - 5.4
   * - divider R7 and R8 over R9
     - 2.7
     - 2.7
   * - total, root sum of squares
     - 21.3
     - 20.2

The bandgap's pair and mirrors were 4 um by 1 um and its pair load 2 um by
1 um before this change, and the regulator's pair 4 um by 1 um. Each group
now has four times the area at the same W/L, which halves its sigma, and
the same analysis of the earlier netlist gives 40.7 mV at ff_cold and
38.6 mV at ss_hot against the 21.3 mV and 20.2 mV above. Larger devices were tried (16 um by 4 um) and not kept: the
regulator rang with 60 mV to 200 mV at the clock, and the slower bandgap
let the level detector fire before ``vref`` had risen.

10.2  Mismatch samples
----------------------

``make mismatch`` runs the drive bench, with the drawn chain and the stack
of point D with the low MIM extreme, as a cold EN step of 2400 periods at
ff_cold and at ss_hot for seeds 1 to 20 (``.options seed``). Every kit
library that carries mismatch is taken in its mismatch section (lv and hv
MOS, rppd, cap_cmim and the HBT), and the Schottky diode, whose library has
none, takes its corner. Each sample prints both gate levels over its last
8 periods, the start-up stress over the whole run (every NMOS and PMOS of
the stage, the chain and the generators), the worst PMOS, the worst pair of
the lv gate's DC parts M4 and M52, and the output power and PAE. The run
took 37 minutes on seven cores of this machine at aaba161 (203 core
minutes, about 100 minutes on 2 cores), beside other runs. Every sample is
listed below, written by ``benches/drive/note_tables.py mismatch``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed
     - lv gate (V)
     - hv gate (V)
     - Start-up stress
     - PMOS
     - lv gate DC parts
     - Pout (dBm)
     - PAE (%)
     - Outside
   * - ff_cold
     - 1
     - 1.3305
     - 2.7923
     - 0.939 (xgen.xm6.db)
     - 0.939 (xgen.xm6.db)
     - 0.881 (xgen.xm4.db)
     - 15.75
     - 39.6
     - no
   * - ff_cold
     - 2
     - 1.3476
     - 2.7595
     - 0.934 (xgen.xm6.db)
     - 0.934 (xgen.xm6.db)
     - 0.889 (xgen.xm4.db)
     - 15.75
     - 39.3
     - no
   * - ff_cold
     - 3
     - 1.3511
     - 2.7541
     - 0.933 (xgen.xm5.db)
     - 0.933 (xgen.xm5.db)
     - 0.892 (xgen.xm4.db)
     - 15.77
     - 39.4
     - no
   * - ff_cold
     - 4
     - 1.3047
     - 2.7780
     - 0.938 (xgen.xm6.db)
     - 0.938 (xgen.xm6.db)
     - 0.869 (xgen.xm4.db)
     - 15.74
     - 39.8
     - no
   * - ff_cold
     - 5
     - 1.3517
     - 2.7484
     - 0.932 (xgen.xm6.db)
     - 0.932 (xgen.xm6.db)
     - 0.894 (xgen.xm4.db)
     - 15.73
     - 39.2
     - no
   * - ff_cold
     - 6
     - 1.3377
     - 2.7760
     - 0.935 (xgen.xm6.db)
     - 0.935 (xgen.xm6.db)
     - 0.883 (xgen.xm4.db)
     - 15.74
     - 39.5
     - no
   * - ff_cold
     - 7
     - 1.3631
     - 2.7565
     - 0.937 (xpre.xm2.gs)
     - 0.935 (xgen.xm6.db)
     - 0.898 (xgen.xm4.db)
     - 15.73
     - 39.2
     - no
   * - ff_cold
     - 8
     - 1.3556
     - 2.7645
     - 0.935 (xgen.xm6.db)
     - 0.935 (xgen.xm6.db)
     - 0.895 (xgen.xm4.db)
     - 15.76
     - 39.4
     - no
   * - ff_cold
     - 9
     - 1.3223
     - 2.7696
     - 0.935 (xgen.xm6.db)
     - 0.935 (xgen.xm6.db)
     - 0.879 (xgen.xm4.db)
     - 15.75
     - 39.7
     - no
   * - ff_cold
     - 10
     - 1.3308
     - 2.7863
     - 0.939 (xgen.xm6.db)
     - 0.939 (xgen.xm6.db)
     - 0.877 (xgen.xm4.db)
     - 15.74
     - 39.7
     - no
   * - ff_cold
     - 11
     - 1.3462
     - 2.8144
     - 0.942 (xgen.xm6.db)
     - 0.942 (xgen.xm6.db)
     - 0.884 (xgen.xm4.db)
     - 15.75
     - 39.6
     - no
   * - ff_cold
     - 12
     - 1.3357
     - 2.7762
     - 0.935 (xgen.xm6.db)
     - 0.935 (xgen.xm6.db)
     - 0.882 (xgen.xm4.db)
     - 15.72
     - 39.4
     - no
   * - ff_cold
     - 13
     - 1.3598
     - 2.7396
     - 0.936 (xpre.xm2.gs)
     - 0.933 (xgen.xm6.db)
     - 0.898 (xgen.xm4.db)
     - 15.77
     - 39.2
     - no
   * - ff_cold
     - 14
     - 1.3236
     - 2.7609
     - 0.934 (xgen.xm6.db)
     - 0.934 (xgen.xm6.db)
     - 0.876 (xgen.xm4.db)
     - 15.76
     - 39.7
     - no
   * - ff_cold
     - 15
     - 1.3589
     - 2.7452
     - 0.934 (xpre.xm2.gs)
     - 0.933 (xgen.xm6.db)
     - 0.897 (xgen.xm4.db)
     - 15.75
     - 39.3
     - no
   * - ff_cold
     - 16
     - 1.3540
     - 2.7643
     - 0.934 (xgen.xm5.db)
     - 0.934 (xgen.xm5.db)
     - 0.893 (xgen.xm4.db)
     - 15.74
     - 39.4
     - no
   * - ff_cold
     - 17
     - 1.3570
     - 2.7419
     - 0.933 (xpre.xm2.gs)
     - 0.933 (xgen.xm6.db)
     - 0.897 (xgen.xm4.db)
     - 15.75
     - 39.2
     - no
   * - ff_cold
     - 18
     - 1.3350
     - 2.7713
     - 0.937 (xgen.xm5.db)
     - 0.937 (xgen.xm5.db)
     - 0.881 (xgen.xm4.db)
     - 15.75
     - 39.6
     - no
   * - ff_cold
     - 19
     - 1.3049
     - 2.7641
     - 0.936 (xgen.xm5.db)
     - 0.936 (xgen.xm5.db)
     - 0.863 (xgen.xm4.db)
     - 15.76
     - 39.8
     - no
   * - ff_cold
     - 20
     - 1.3253
     - 2.7905
     - 0.938 (xgen.xm5.db)
     - 0.938 (xgen.xm5.db)
     - 0.876 (xgen.xm4.db)
     - 15.73
     - 39.8
     - no
   * - ss_hot
     - 1
     - 1.3212
     - 2.9158
     - 0.922 (xcas.gs)
     - 0.906 (xgen.xm6.db)
     - 0.882 (xgen.xm4.db)
     - 13.69
     - 30.4
     - no
   * - ss_hot
     - 2
     - 1.3339
     - 2.8861
     - 0.911 (xcas.gs)
     - 0.902 (xgen.xm6.db)
     - 0.891 (xgen.xm4.db)
     - 13.69
     - 30.3
     - no
   * - ss_hot
     - 3
     - 1.3368
     - 2.8943
     - 0.914 (xcas.gs)
     - 0.903 (xgen.xm5.db)
     - 0.888 (xgen.xm4.db)
     - 13.71
     - 30.4
     - no
   * - ss_hot
     - 4
     - 1.3025
     - 2.9111
     - 0.921 (xcas.gs)
     - 0.904 (xgen.xm6.db)
     - 0.874 (xgen.xm4.db)
     - 13.68
     - 30.6
     - no
   * - ss_hot
     - 5
     - 1.3391
     - 2.8854
     - 0.910 (xcas.gs)
     - 0.901 (xgen.xm6.db)
     - 0.896 (xgen.xm4.db)
     - 13.66
     - 30.2
     - no
   * - ss_hot
     - 6
     - 1.3295
     - 2.8998
     - 0.917 (xcas.gs)
     - 0.903 (xgen.xm6.db)
     - 0.886 (xgen.xm4.db)
     - 13.68
     - 30.4
     - no
   * - ss_hot
     - 7
     - 1.3544
     - 2.8947
     - 0.913 (xcas.gs)
     - 0.902 (xgen.xm6.db)
     - 0.904 (xgen.xm4.db)
     - 13.67
     - 30.1
     - no
   * - ss_hot
     - 8
     - 1.3447
     - 2.9012
     - 0.918 (xcas.gs)
     - 0.904 (xgen.xm6.db)
     - 0.895 (xgen.xm4.db)
     - 13.71
     - 30.3
     - no
   * - ss_hot
     - 9
     - 1.3143
     - 2.9106
     - 0.920 (xcas.gs)
     - 0.903 (xgen.xm6.db)
     - 0.877 (xgen.xm4.db)
     - 13.69
     - 30.6
     - no
   * - ss_hot
     - 10
     - 1.3197
     - 2.9130
     - 0.920 (xcas.gs)
     - 0.906 (xgen.xm6.db)
     - 0.878 (xgen.xm4.db)
     - 13.69
     - 30.5
     - no
   * - ss_hot
     - 11
     - 1.3368
     - 2.9232
     - 0.926 (xcas.gs)
     - 0.909 (xgen.xm6.db)
     - 0.897 (xgen.xm4.db)
     - 13.71
     - 30.6
     - no
   * - ss_hot
     - 12
     - 1.3295
     - 2.8924
     - 0.911 (xcas.gs)
     - 0.902 (xgen.xm6.db)
     - 0.887 (xgen.xm4.db)
     - 13.65
     - 30.2
     - no
   * - ss_hot
     - 13
     - 1.3497
     - 2.8868
     - 0.910 (xcas.gs)
     - 0.901 (xgen.xm6.db)
     - 0.900 (xgen.xm4.db)
     - 13.71
     - 30.2
     - no
   * - ss_hot
     - 14
     - 1.3182
     - 2.8983
     - 0.914 (xcas.gs)
     - 0.901 (xgen.xm6.db)
     - 0.876 (xgen.xm4.db)
     - 13.70
     - 30.5
     - no
   * - ss_hot
     - 15
     - 1.3465
     - 2.8883
     - 0.911 (xcas.gs)
     - 0.901 (xgen.xm6.db)
     - 0.897 (xgen.xm4.db)
     - 13.69
     - 30.2
     - no
   * - ss_hot
     - 16
     - 1.3440
     - 2.8991
     - 0.915 (xcas.gs)
     - 0.902 (xgen.xm6.db)
     - 0.899 (xgen.xm4.db)
     - 13.69
     - 30.4
     - no
   * - ss_hot
     - 17
     - 1.3448
     - 2.8848
     - 0.909 (xcas.gs)
     - 0.901 (xgen.xm6.db)
     - 0.895 (xgen.xm4.db)
     - 13.68
     - 30.2
     - no
   * - ss_hot
     - 18
     - 1.3290
     - 2.8994
     - 0.916 (xcas.gs)
     - 0.905 (xgen.xm5.db)
     - 0.885 (xgen.xm4.db)
     - 13.70
     - 30.4
     - no
   * - ss_hot
     - 19
     - 1.2991
     - 2.9083
     - 0.920 (xcas.gs)
     - 0.904 (xgen.xm5.db)
     - 0.864 (xgen.xm4.db)
     - 13.70
     - 30.6
     - no
   * - ss_hot
     - 20
     - 1.3168
     - 2.9212
     - 0.924 (xcas.gs)
     - 0.905 (xgen.xm5.db)
     - 0.875 (xgen.xm4.db)
     - 13.68
     - 30.6
     - no

Every sample lies inside both windows and at most 1.0. The lv gate reads
1.305 V to 1.363 V at ff_cold (sigma 17.6 mV) and
1.299 V to 1.354 V at ss_hot (sigma 15.4 mV), against
the hand sigma of 21.3 mV and 20.2 mV. The hand sigma is 1.2 to 1.3 times
the simulated one, mostly because the pair terms take both halves as
independent at the worst gm/Id. Before this change twelve samples at
ff_cold, without resistor mismatch, read a sigma of 53 mV (design review
RV2), and 20 samples of the lv gate bench alone at ff_cold, with every
library, read 32.5 mV (a run made for this change and not kept as a
target). The hv gate reads 2.740 V to 2.814 V at ff_cold and
2.885 V to 2.923 V at ss_hot. The start-up stress is
0.942 at most, the lv gate's DC parts 0.904
and the worst PMOS 0.942. The output power spreads
15.72 dBm to 15.77 dBm at ff_cold and 13.65 dBm to
13.71 dBm at ss_hot.

10.3  Stress of the lv gate's DC parts
--------------------------------------

The start-up stress of each cold run of ``make drive`` at aaba161 (the
drawn chain, EN high from the start, 2400 periods, the -5 dBm drive) is
listed below at the corners and crossings (``note_tables.py startup``).
The last column is the worst pair of M4 and M52.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Drive (dBm)
     - Start-up stress
     - PMOS
     - lv gate DC parts
   * - tt
     - low
     - -5
     - 0.932 (xcas.gs)
     - 0.928 (xgen.xm5.db)
     - 0.892 (xgen.xm4.db)
   * - tt
     - high
     - -5
     - 0.946 (xcas.gs)
     - 0.900 (xgen.xm6.db)
     - 0.879 (xgen.xm4.db)
   * - ss_hot
     - low
     - -5
     - 0.916 (xcas.gs)
     - 0.902 (xgen.xm5.db)
     - 0.890 (xgen.xm4.db)
   * - ss_hot
     - high
     - -5
     - 0.920 (xcas.gs)
     - 0.877 (xgen.xm5.db)
     - 0.876 (xgen.xm4.db)
   * - ff_cold
     - low
     - -5
     - 0.934 (xgen.xm5.db)
     - 0.934 (xgen.xm5.db)
     - 0.889 (xgen.xm4.db)
   * - ff_cold
     - high
     - -5
     - 0.942 (xcas.gs)
     - 0.904 (xgen.xm5.db)
     - 0.884 (xgen.xm4.db)
   * - slow_cold
     - low
     - -5
     - 0.935 (xgen.xm8.db)
     - 0.884 (xgen.xm5.db)
     - 0.884 (xgen.xm4.db)
   * - fast_hot_low
     - low
     - -5
     - 0.914 (xgen.xm6.db)
     - 0.914 (xgen.xm6.db)
     - 0.882 (xgen.xm4.db)
   * - fast_cold_high
     - low
     - -5
     - 1.008 (xmc.ds)
     - 1.004 (xgen.xm6.db)
     - 0.892 (xgen.xm4.db)
   * - slow_best_pass
     - low
     - -5
     - 0.963 (xcas.gs)
     - 0.935 (xgen.xm6.db)
     - 0.885 (xgen.xm4.db)
   * - fast_worst_pass
     - low
     - -5
     - 0.917 (xgen.xm5.db)
     - 0.917 (xgen.xm5.db)
     - 0.887 (xgen.xm4.db)

The drain to body of M4 reads 0.896 at most, at the fast-cold crossing with
1 dB more drive, against 0.992 at ff_cold and 1.003 at that crossing before
the filter. The mismatch samples of section 10.2 read 0.904 at most. The
burst end (``make burst``) and the late drive (``make late``), with the
stand-in drive, read 0.931 and 0.930 at most on any pair. The start-up
stress at the fast-cold crossing is 1.008 on the drain to source of the
lv cascode (``xmc.ds``) and 1.004 on the drain to body of M6 in the hv clamp,
both already open
in ``signoff/pending`` (``study:fast_cold_high_drive``); neither is a DC
part of the lv gate.

10.4  Spurs
-----------

The output's largest spur is the project's own figure, held to -45 dBc. It
is read over the last 320 periods of each run (131 ns, a resolution of
7.7 MHz, well below the clock of 130 MHz to 242 MHz that sets the
sidebands) with a 4-term Blackman-Harris window and four times zero
padding (``spokelay/spectrum.py``). Every bin from 2.0 GHz to 3.0 GHz
counts, except those within 5 bins of the carrier. The same record gives
the largest tone of the lv gate from 100 MHz to 600 MHz, the pump's clock or
twice it, and the output's sideband at the carrier plus and minus that
tone. The CI runs of the drive bench (three corners and three band
frequencies, low MIM extreme, precharged) print both and hold the spur to
its limit (``tests/test_drive_bench.py``). ``make spurs`` runs the same
points and is listed below (aaba161, ``note_tables.py spurs``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Carrier (MHz)
     - Largest spur (dBc)
     - At (MHz)
     - lv gate tone (mV)
     - Tone (MHz)
     - Its sideband (dBc)
   * - tt
     - 2402
     - -69.6
     - 2363
     - 0.266
     - 351
     - -78.7
   * - tt
     - 2441
     - -77.8
     - 2481
     - 0.265
     - 353
     - -79.4
   * - tt
     - 2480
     - -73.3
     - 2439
     - 0.262
     - 353
     - -79.3
   * - ss_hot
     - 2402
     - -74.4
     - 2541
     - 0.371
     - 139
     - -74.4
   * - ss_hot
     - 2441
     - -75.0
     - 2580
     - 0.375
     - 139
     - -75.0
   * - ss_hot
     - 2480
     - -75.6
     - 2620
     - 0.375
     - 140
     - -75.6
   * - ff_cold
     - 2402
     - -67.4
     - 2363
     - 0.167
     - 231
     - -84.3
   * - ff_cold
     - 2441
     - -73.5
     - 2481
     - 0.169
     - 231
     - -84.0
   * - ff_cold
     - 2480
     - -69.1
     - 2439
     - 0.170
     - 231
     - -84.0

The largest spur is -67.4 dBc at most, at ff_cold with a 2402 MHz carrier,
22 dB under the limit. Where it lies about 40 MHz from the carrier it is the
skirt of the carrier's own slow amplitude change over the short run, not the
pump, and the pump's sideband at the clock is -74 dBc to -84 dBc. The pump
therefore runs on once the level is regulated.

The sideband is compared at each point with the one that the pump's ripple
gives on the stage's own sensitivity to the lv gate. ``make spurs`` runs
each point again with a 70 uA sine into the lv gate at the tone that the
first run read there, reads the injected tone on the lv gate and its
sideband on the output, and scales the sideband by the ratio of the pump's
tone to the injected one, since a small ripple modulates the carrier
linearly. The comparison is listed below, from the rows of both runs
(``build/drive/spurs.json`` and ``spurs_injected.json``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Carrier (MHz)
     - Tone (MHz)
     - Injected tone (mV)
     - Its sideband (dBc)
     - Pump tone (mV)
     - Scaled (dBc)
     - Simulated (dBc)
     - Difference (dB)
   * - tt
     - 2402
     - 351
     - 2.16
     - -63.4
     - 0.266
     - -81.5
     - -78.7
     - +2.9
   * - tt
     - 2441
     - 353
     - 2.32
     - -63.2
     - 0.265
     - -82.1
     - -79.4
     - +2.7
   * - tt
     - 2480
     - 353
     - 2.13
     - -64.4
     - 0.262
     - -82.6
     - -79.3
     - +3.3
   * - ss_hot
     - 2402
     - 139
     - 5.76
     - -51.3
     - 0.371
     - -75.1
     - -74.4
     - +0.7
   * - ss_hot
     - 2441
     - 139
     - 5.87
     - -51.5
     - 0.375
     - -75.4
     - -75.0
     - +0.4
   * - ss_hot
     - 2480
     - 140
     - 6.13
     - -51.6
     - 0.375
     - -75.9
     - -75.6
     - +0.3
   * - ff_cold
     - 2402
     - 231
     - 3.78
     - -57.7
     - 0.167
     - -84.8
     - -84.3
     - +0.5
   * - ff_cold
     - 2441
     - 231
     - 3.50
     - -59.0
     - 0.169
     - -85.3
     - -84.0
     - +1.3
   * - ff_cold
     - 2480
     - 231
     - 3.77
     - -58.9
     - 0.170
     - -85.8
     - -84.0
     - +1.9

The scaled and simulated sidebands agree within 0.3 dB to 3.3 dB, closer
than the 6 dB that a factor of two in the ripple or the sensitivity would
give. The sensitivity at ss_hot, 5.8 mV on the lv gate for a sideband of
-51.4 dBc, is an amplitude modulation of 0.93 per V, 8.1 dB of output power
per V of lv gate. The largest difference is at tt, where the pump's tone is
at twice the clock and the clock itself also reaches the lv gate.


11  Open items
==============

The items below stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - ``study:hv_gate_window``
     - The clamp follows the supply by 1.2 V to 1.3 V per V and the corners
       by the Schottky drops and the PMOS threshold, so the hv gate leaves
       2.70 V to 3.00 V at slow_cold with 1.14 V and 1.2 V and at fast_hot
       with 1.2 V and 1.26 V (section 4). Two attempts are recorded: the
       fixed clamp of this cell and the regulated clamp of section 4, not
       kept.
   * - ``study:fast_hot_stress``
     - At fast_hot with 1.26 V the steady stress of the drain to body of
       M6, the middle PMOS of the hv clamp, is 1.008.
   * - ``study:fast_cold_high_clamp``
     - At the fast-cold 1.26 V crossing with the drawn chain the start-up
       stress of the hv clamp's PMOS reads 1.004 (M6) and 1.008 with 1 dB
       more drive (M5), from cold starts that read the whole run
       (section 10.3).
   * - ``cell:gate_generators``
     - The layout is not drawn, with the ring oscillator and doubler in
       their own guard ring on their own supply branch (design review RV6).
   * - ``bench:enable``, ``bench:off``
     - The sign-off enable and off benches on the stage wait for the stage
       schematic and the preamplifier in place of the stand-in drive.

Sections 3, 4, 4.1 and 10 were run at aaba161 on the generators with the lv
gate filter. Sections 6 to 9 hold the runs made on 2026-12-22 on the
generators before it. The same targets run again at aaba161 read as follows.
The tenfold fault (``make enable-fault``) settles in 715 ns to 1169 ns,
past 300 ns at every corner, with a stress of 0.928 at most. The off runs
(``make off``) read 0.26 uA at most with the drive absent and 42.8 uA at
fast_hot_low with the drive forced, and the drawn chain with EN low reads
0.05 uA to 0.17 uA at the corners and 3.78 uA at the fast-hot crossing.
The burst end (``make burst``) releases the lv gate 96 ns to 219 ns after
EN falls with the drain swing gone, at a stress of 0.931 at most, and the
late drive (``make late``) settles within 34 ns at a stress of 0.930 at
most.

The runs of ``tests/test_enable_bench.py`` (tt with the low MIM
extreme, ss_hot with the high one, ff_cold with both, and the tenfold fault
at ss_hot), of ``tests/test_off_bench.py`` (the whole off table, the
leakage fault, and the burst end at ff_cold with its early-release fault),
of ``tests/test_lv_gate_bench.py`` (the whole table of section 4.1 and
its divider fault) and the spur of ``tests/test_drive_bench.py`` are part
of CI. The crossings, the level sweep with the stage, the other burst-end
runs, the late-drive runs, the mismatch samples and the injected ripple are
not.
