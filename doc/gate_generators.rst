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

The lv gate is held by a shunt regulator at 3.07 times a reference, above
VDD, on its bypass C1, the 12.15 pF of point D. Every part is fed from
``ven``, so all of it is off with EN low. The parts are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Description
   * - Reference
     - M20 to M32, Q1, Q2, R3 to R6, C6
     - current-mode bandgap: a PTAT current of VT ln 8 over R3 (14 kohm)
       and a VBE current over R4 and R5 (120 kohm) in each branch, held
       equal by an lv NMOS pair with a PMOS mirror load; the sum mirrored
       into R6 (40 kohm) gives ``vref``, 0.413 V to 0.427 V (section 4.1).
       Q1 and Q2 are the
       kit's pnpMPA, 4 and 32 um2. M30 to M32 start it, and C6 (10 um
       side) sets the loop's dominant pole on the mirror gate ``pg``.
   * - Clock
     - M33 to M46
     - five-stage ring of lv inverters at L = 1 um, 130 MHz to 242 MHz
       over corners and supply (section 4.1), and two buffers for the clock
       ``ck`` and its inverse ``ckb``
   * - Doubler
     - C7, C8, D7 to D10
     - two-phase Schottky doubler: each phase's 16 um MIM charges from
       ``ven`` and delivers into GM, which it could lift to about twice VDD
   * - Precharge
     - D11
     - Schottky (Nx = 8) from ``ven``, which brings GM to about VDD less
       one diode drop within a few ns
   * - Regulator
     - R7 to R9, M47 to M52
     - divider 120.4 kohm, 4 kohm and 60 kohm, a PMOS-input amplifier that
       compares its lower tap ``gt`` with ``vref``, and the hv NMOS shunt
       M52 (24 um) from GM to ground, which sinks what the doubler gives
       above the level
   * - Level detector
     - M53 to M59
     - a second amplifier on the upper tap ``gd``, 6.7 % below the level,
       whose output through an inverter (``gmb``) starts the sequence of
       section 1.4

The reference holds ``vref`` within 1.7 % of its mean over corners, supply and
temperature in the runs of section 4.1, and the amplifier's systematic offset
sets the level about 4 % above the divider's ratio. The level lies at the
centre of the lv window of point D (1.23 V to 1.45 V), 0.1 V above the
1.233 V of the point itself. The pull-down of the lv gate is two hv NMOS in
series (M4 on ``enb``, M13 on the inverted filter output), drawn as hv
devices because the lv gate rises above 1.5 V when the drive is applied
late, while the node between them floats.

The doubler runs as long as EN is high, and the shunt sinks its excess,
so the cell draws 0.16 mA to 0.35 mA from VDD with EN high (section 4.1),
0.44 mW at most, under 1 % of the stage's DC power of 64 mW to 88 mW at
the corners (the reference runs of section 3). The ripple on GM at the clock
frequency is 13.5 mV peak to peak at most.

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
high. The
enable-path filter RFLT
(40 kohm rppd) and CFLT (1 pF cap_cmim) lies between ``gok`` and EBIAS, and
its time constant of 40 ns is the dominant one of the start-up. The drive
starts with EBIAS, so it starts only once the lv gate is in its window,
60 ns after EN rises at tt with 1.2 V and 43 ns to 97 ns over every corner,
crossing and supply (section 4.1).

When EN falls, ``gok`` falls at once, so the drive decays with the filter
first. An inverter with a weak PMOS (M16, M17) turns M13 and M19 on once
the filter output has fallen to about 0.35 V, and only then is the lv gate
pulled down.
The hv gate decays through R2 with a time constant of about 0.5 us.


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
     - 176.3
     - 0.941
     - xgen.xm4.db
     - 14.58
     - 2.836
     - 1.337
   * - tt
     - mim_high
     - 198.4
     - 0.915
     - xcas.gs
     - 14.81
     - 2.823
     - 1.341
   * - ss_hot
     - mim_low
     - 193.5
     - 0.928
     - xgen.xm4.db
     - 13.50
     - 2.838
     - 1.331
   * - ss_hot
     - mim_high
     - 219.2
     - 0.899
     - xcas.gs
     - 13.60
     - 2.814
     - 1.335
   * - ff_cold
     - mim_low
     - 162.9
     - 0.963
     - xgen.xm4.db
     - 15.50
     - 2.799
     - 1.350
   * - ff_cold
     - mim_high
     - 181.6
     - 0.931
     - xgen.xm4.db
     - 15.86
     - 2.798
     - 1.353

Every corner settles within 219 ns of EN rising, against the 300 ns of the
specification, and no MOS passes 0.963 of a rating at start-up. The worst
pair at most corners is now the drain to body of M4, the upper device of
the lv gate's pull-down, which sees the regulated lv gate and its RF ripple
against its 1.6 V rating. The settle time is 47 ns to 59 ns longer than
with the lv gate at VDD (the form of the previous change, 104 ns to 172 ns
in ``make enable``), because the sequence now waits for the lv gate to
reach its window. The output power at ss_hot with the low MIM extreme is
13.50 dBm, back on the 13.5 dBm of point D's acceptance, since the lv gate
sits at 1.331 V.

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
     - 211.4
     - 0.948
     - xgen.xm4.db
     - 14.10
     - 2.598
     - 1.347
   * - fast_hot_low
     - mim_low
     - 172.2
     - 0.971
     - xgen.xm4.db
     - 14.47
     - 2.912
     - 1.330
   * - fast_cold_high
     - mim_low
     - 140.0
     - 0.975
     - xcas.gs
     - 15.95
     - 2.941
     - 1.348
   * - slow_best_pass
     - mim_low
     - 188.6
     - 0.941
     - xgen.xm4.db
     - 14.30
     - 2.752
     - 1.340
   * - fast_worst_pass
     - mim_low
     - 165.7
     - 0.966
     - xcas.gs
     - 14.71
     - 2.901
     - 1.332

The crossings settle within 212 ns and read a start-up stress of 0.975 at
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
     - 2.736
     - 1.339
     - 14.12
     - 0.927
     - xgen.xm4.db
   * - tt
     - 1.20
     - 2.836
     - 1.337
     - 14.58
     - 0.927
     - xgen.xm4.db
   * - tt
     - 1.26
     - 2.917
     - 1.336
     - 14.99
     - 0.940
     - xcas.gs
   * - ss_hot
     - 1.14
     - 2.744
     - 1.329
     - 13.05
     - 0.910
     - xgen.xm4.db
   * - ss_hot
     - 1.20
     - 2.838
     - 1.331
     - 13.50
     - 0.912
     - xgen.xm4.db
   * - ss_hot
     - 1.26
     - 2.924
     - 1.333
     - 13.92
     - 0.917
     - xcas.gs
   * - ff_cold
     - 1.14
     - 2.705
     - 1.356
     - 15.06
     - 0.951
     - xgen.xm4.db
   * - ff_cold
     - 1.20
     - 2.799
     - 1.350
     - 15.50
     - 0.948
     - xgen.xm4.db
   * - ff_cold
     - 1.26
     - 2.881
     - 1.349
     - 15.91
     - 0.966
     - xgen.xm8.db
   * - slow_cold
     - 1.14
     - 2.464 (out)
     - 1.345
     - 13.63
     - 0.916
     - xgen.xm4.db
   * - slow_cold
     - 1.20
     - 2.598 (out)
     - 1.347
     - 14.10
     - 0.933
     - xgen.xm8.db
   * - slow_cold
     - 1.26
     - 2.685 (out)
     - 1.344
     - 14.50
     - 0.971
     - xgen.xm8.db
   * - fast_hot_low
     - 1.14
     - 2.912
     - 1.330
     - 14.47
     - 0.959
     - xcas.gs
   * - fast_hot_low
     - 1.20
     - 2.998
     - 1.330
     - 14.94
     - 0.983
     - xcas.gs
   * - fast_hot_low
     - 1.26
     - 3.077 (out)
     - 1.331
     - 15.37
     - 1.005
     - xgen.xm5.db
   * - fast_cold_high
     - 1.14
     - 2.767
     - 1.356
     - 15.11
     - 0.951
     - xgen.xm4.db
   * - fast_cold_high
     - 1.20
     - 2.860
     - 1.350
     - 15.55
     - 0.950
     - xcas.gs
   * - fast_cold_high
     - 1.26
     - 2.941
     - 1.348
     - 15.95
     - 0.973
     - xcas.gs
   * - slow_best_pass
     - 1.14
     - 2.651 (out)
     - 1.335
     - 13.86
     - 0.912
     - xgen.xm4.db
   * - slow_best_pass
     - 1.20
     - 2.752
     - 1.340
     - 14.30
     - 0.916
     - xgen.xm4.db
   * - slow_best_pass
     - 1.26
     - 2.844
     - 1.339
     - 14.70
     - 0.931
     - xgen.xm8.db
   * - fast_worst_pass
     - 1.14
     - 2.810
     - 1.334
     - 14.24
     - 0.938
     - xgen.xm4.db
   * - fast_worst_pass
     - 1.20
     - 2.901
     - 1.332
     - 14.71
     - 0.960
     - xcas.gs
   * - fast_worst_pass
     - 1.26
     - 2.981
     - 1.332
     - 15.14
     - 0.982
     - xcas.gs

The lv gate lies at 1.329 V to 1.356 V at every point, inside its window,
with the stage and its drive in place. The hv gate follows the supply by
1.4 V to 1.8 V per V, because the ladder starts from the switched supply and
the clamp is soft, and the slow and fast corners by the Schottky drops and
the PMOS threshold of the clamp. It lies inside its window at the three
corners over the whole supply range, and leaves it at slow_cold at every
supply (2.464 V to 2.685 V), at slow_best_pass with 1.14 V (2.651 V) and
at fast_hot with 1.26 V (3.077 V). The steady stress stays at 0.983 or less
at every point but fast_hot with 1.26 V, which reads 1.005 on the drain to
body of M5, the upper PMOS of the clamp. That point lies inside the
operating range of the specification without being one of its five
crossings. The output power is 13.05 dBm or more everywhere.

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
     - 1.3384
     - 6.2
     - 0.4188
     - 80.1
     - 122.4
     - 201
     - 164
   * - tt
     - 1.20
     - 1.3382
     - 8.3
     - 0.4175
     - 60.1
     - 100.8
     - 245
     - 176
   * - tt
     - 1.26
     - 1.3387
     - 10.4
     - 0.4164
     - 46.1
     - 86.2
     - 293
     - 187
   * - ss_hot
     - 1.14
     - 1.3300
     - 8.0
     - 0.4138
     - 85.5
     - 127.0
     - 185
     - 130
   * - ss_hot
     - 1.20
     - 1.3315
     - 10.0
     - 0.4132
     - 65.4
     - 106.7
     - 222
     - 140
   * - ss_hot
     - 1.26
     - 1.3339
     - 12.0
     - 0.4128
     - 50.6
     - 93.0
     - 262
     - 149
   * - ff_cold
     - 1.14
     - 1.3562
     - 4.0
     - 0.4271
     - 77.0
     - 122.3
     - 211
     - 216
   * - ff_cold
     - 1.20
     - 1.3515
     - 6.3
     - 0.4240
     - 57.1
     - 96.9
     - 266
     - 229
   * - ff_cold
     - 1.26
     - 1.3483
     - 8.6
     - 0.4215
     - 43.1
     - 80.8
     - 325
     - 242
   * - slow_cold
     - 1.14
     - 1.3456
     - 3.6
     - 0.4214
     - 97.4
     - 143.1
     - 161
     - 182
   * - slow_cold
     - 1.20
     - 1.3479
     - 5.6
     - 0.4208
     - 69.4
     - 112.9
     - 207
     - 197
   * - slow_cold
     - 1.26
     - 1.3457
     - 7.6
     - 0.4186
     - 50.6
     - 93.0
     - 258
     - 212
   * - fast_hot_low
     - 1.14
     - 1.3297
     - 9.1
     - 0.4168
     - 71.4
     - 109.2
     - 252
     - 154
   * - fast_hot_low
     - 1.20
     - 1.3309
     - 11.3
     - 0.4160
     - 55.7
     - 93.4
     - 299
     - 163
   * - fast_hot_low
     - 1.26
     - 1.3329
     - 13.5
     - 0.4155
     - 44.1
     - 81.8
     - 352
     - 171
   * - fast_cold_high
     - 1.14
     - 1.3562
     - 4.0
     - 0.4271
     - 77.0
     - 122.3
     - 211
     - 216
   * - fast_cold_high
     - 1.20
     - 1.3515
     - 6.3
     - 0.4240
     - 57.1
     - 96.9
     - 266
     - 229
   * - fast_cold_high
     - 1.26
     - 1.3483
     - 8.6
     - 0.4215
     - 43.1
     - 80.8
     - 325
     - 242
   * - slow_best_pass
     - 1.14
     - 1.3360
     - 5.9
     - 0.4172
     - 91.1
     - 128.6
     - 187
     - 150
   * - slow_best_pass
     - 1.20
     - 1.3399
     - 7.8
     - 0.4175
     - 68.7
     - 104.0
     - 228
     - 162
   * - slow_best_pass
     - 1.26
     - 1.3403
     - 9.8
     - 0.4165
     - 51.7
     - 86.9
     - 273
     - 174
   * - fast_worst_pass
     - 1.14
     - 1.3364
     - 6.8
     - 0.4188
     - 70.3
     - 117.4
     - 221
     - 178
   * - fast_worst_pass
     - 1.20
     - 1.3359
     - 9.1
     - 0.4173
     - 54.6
     - 99.0
     - 268
     - 189
   * - fast_worst_pass
     - 1.26
     - 1.3366
     - 11.8
     - 0.4161
     - 42.6
     - 86.7
     - 323
     - 200


The lv gate lies at 1.330 V to 1.356 V at every point, inside 1.23 V to
1.45 V, and ``vref`` at 0.413 V to 0.427 V. The drive starts 81 ns to 143
ns after EN, 38 ns to 46 ns after the lv gate has entered its window.
ff_cold and fast_cold_high read alike here, because the cell sees the same
MOS, resistor and temperature corner at both.

The reference and the level are compared at tt with 1.2 V with hand
values. From the run's own VBE of 0.7555 V, ``vref`` = R6 (V(a)/R4 + VT
ln 8 / R3) = 0.4055 V against 0.4175 V simulated (+3.0 %). From the run's
``vref``, the level ``vref`` (R7 + R8 + R9)/R9 = 1.283 V against 1.338 V
simulated (+4.3 %, the regulator's offset). Each is held within 7 %. ``tests/test_lv_gate_bench.py`` runs the whole table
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
     - 26.1
     - 0.8
     - 0.977
     - xgen.xm4.db
   * - ss_hot
     - mim_low
     - 32.7
     - 0.8
     - 0.959
     - xgen.xm4.db
   * - ff_cold
     - mim_low
     - 20.4
     - 0.8
     - 0.998
     - xgen.xm4.db

The hv gate stays at its precharge until the drive starts, because it is
pumped from the switch gate. The stage then settles within 33 ns, because
the lv gate is already up. The stress reads 0.998 at ff_cold on the drain
to body of M4, and the shunt M52 shares that node: the lv gate, regulated
at 1.35 V, peaks at 1.597 V 8.6 ns after the drive is stepped on at full
amplitude within 1 ns, against the 1.6 V drain-to-body rating, and its
steady peaks are 1.52 V. That margin of 0.2 % is the least of any run in
this note; a lower regulated level or a larger C1 would widen it, and
neither was tried. After
200 ns without drive the hv gate has not fallen far, and the output is in
band from the first period. An earlier form with lv NMOS in the lv gate's
pull-down read 1.011 on its drain-source pair at ff_cold in ``make late``,
with the lv gate rising above 1.5 V as the drive arrived and the node
between the two devices floating, so both are hv NMOS. That form was not
kept. The late-drive runs take about
4 minutes each and are run outside CI.



10  Open items
==============

The items below stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - ``study:hv_gate_window``
     - The clamp follows the supply by 1.4 V to 1.8 V per V and the corners
       by the Schottky drops and the PMOS threshold, so the hv gate leaves
       2.70 V to 3.00 V at slow_cold, at slow_best_pass with 1.14 V and at
       fast_hot with 1.26 V. Two attempts are recorded: the fixed clamp of
       this cell and the regulated clamp of section 4, not kept.
   * - ``study:fast_hot_stress``
     - At fast_hot with 1.26 V the steady stress of the drain to body of
       M5, the upper PMOS of the hv clamp, is 1.005.
   * - ``cell:gate_generators``
     - The layout is not drawn.
   * - ``bench:enable``, ``bench:off``
     - The sign-off enable and off benches on the stage wait for the stage
       schematic and the preamplifier in place of the stand-in drive.

The enable runs, the level sweeps, the off, burst-end and late-drive runs
and the tenfold fault were made on 2026-12-22 with the schematic of this
change. The runs of ``tests/test_enable_bench.py`` (tt with the low MIM
extreme, ss_hot with the high one, ff_cold with both, and the tenfold fault
at ss_hot), of ``tests/test_off_bench.py`` (the whole off table, the
leakage fault, and the burst end at ff_cold with its early-release fault)
and of ``tests/test_lv_gate_bench.py`` (the whole table of section 4.1 and
its divider fault) are part of CI. The crossings, the level sweep with the
stage, the other burst-end runs and the late-drive runs are not.
