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
up. It holds kit devices only: lv and hv MOS, the Schottky diode
schottky_nbl1, rppd resistors and cap_cmim capacitors. Its ports are listed
below.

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
driven with EN low. They wait for the drive to decay as M13 does, because
the lv gate would otherwise discharge through R1 into ``ven``.

1.2  lv cascode gate
--------------------

The lv gate is ``ven`` through R1 (2 kohm rppd) onto its bypass C1, the
12.15 pF of point D, so it rises with a time constant of about 24 ns. Its
pull-down is two hv NMOS in series (M4 on ``enb``, M13 on the inverted
filter output), drawn as hv devices because the lv gate rises above 1.5 V
when the drive is applied late, while the node between them floats. Its
steady level is VDD. It is not lifted above VDD, because a level above VDD
that is regulated before the drive starts needs a clocked charge pump and
a reference, which this cell does not hold. The level therefore misses the
lower end of the lv window of point D (1.23 V) by up to 0.09 V over the
supply range (section 4), and that row is open.

1.3  hv cascode gate
--------------------

The hv gate sits above the drain peak (2.87 V against a drain peak of
2.19 V at tt in the run of section 3), so it cannot be rectified from the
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
0.68. The gate swings 2.10 V to 3.69 V at tt, 0.79 of the drain swing, in
the run of section 3.

R2 (500 kohm) discharges the gate when EN falls, through M8 (hv NMOS). The
Schottky D4 holds the node ``p`` between them at one diode drop above VDD
while EN is high, so M8 never sees the gate level, and the 2.5 uA that R2
then draws return to VDD.

1.4  Sequence and enable-path filter
------------------------------------

An inverter with a strong PMOS and a weak NMOS (M9, M10) reads the lv gate
and switches at about 0.8 V, and a NOR gate (M11, M14, M12, M15) drives
``gok`` high once the lv gate has passed it and while EN is high. The
enable-path filter RFLT
(40 kohm rppd) and CFLT (1 pF cap_cmim) lies between ``gok`` and EBIAS, and
its time constant of 40 ns is the dominant one of the start-up. The drive
starts with EBIAS, so it starts only once the lv gate is up, 25 ns after EN
rises at tt (``make enable``).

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
and both isolated wells as the kit's isolbox. The stand-ins that remain are
listed below. None may stay in a signed-off block.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - Where
     - Until
   * - Behavioural switch drive, whose bias and amplitude scale with EBIAS
     - ``bdrv``
     - the preamplifier of step 4c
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
     - 122.4
     - 0.927
     - xcas.gs
     - 14.48
     - 2.866
     - 1.199
   * - tt
     - mim_high
     - 147.8
     - 0.917
     - xcas.gs
     - 14.71
     - 2.865
     - 1.200
   * - ss_hot
     - mim_low
     - 142.0
     - 0.911
     - xcas.gs
     - 13.41
     - 2.886
     - 1.199
   * - ss_hot
     - mim_high
     - 171.8
     - 0.903
     - xcas.gs
     - 13.51
     - 2.881
     - 1.200
   * - ff_cold
     - mim_low
     - 104.1
     - 0.931
     - xcas.gs
     - 15.40
     - 2.818
     - 1.198
   * - ff_cold
     - mim_high
     - 126.1
     - 0.928
     - xgen.xm8.db
     - 15.74
     - 2.821
     - 1.199

Every corner settles within 172 ns of EN rising, against the 300 ns of the
specification, and no MOS passes 0.931 of a rating at start-up. The output
power at ss_hot with the low MIM extreme is 13.41 dBm, within the
specification's 13 dBm and under the 13.5 dBm of point D's acceptance,
because the lv gate sits at VDD rather than at point D's 1.233 V and the
spirals carry the refitted model.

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
     - 144.9
     - 0.934
     - xgen.xm8.db
     - 13.92
     - 2.637
     - 1.199
   * - fast_hot_low
     - mim_low
     - 109.8
     - 0.969
     - xcas.gs
     - 14.43
     - 2.946
     - 1.140
   * - fast_cold_high
     - mim_low
     - 101.2
     - 0.977
     - xcas.gs
     - 15.90
     - 2.957
     - 1.258
   * - slow_best_pass
     - mim_low
     - 123.3
     - 0.893
     - xgen.xm8.db
     - 14.15
     - 2.795
     - 1.199
   * - fast_worst_pass
     - mim_low
     - 121.6
     - 0.968
     - xcas.gs
     - 14.67
     - 2.929
     - 1.198

The crossings settle within 145 ns and read a start-up stress of 0.977 at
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
     - 2.788
     - 1.139 (out)
     - 13.99
     - 0.903
     - xcas.gs
   * - tt
     - 1.20
     - 2.866
     - 1.199 (out)
     - 14.48
     - 0.927
     - xcas.gs
   * - tt
     - 1.26
     - 2.943
     - 1.258
     - 14.94
     - 0.948
     - xcas.gs
   * - ss_hot
     - 1.14
     - 2.809
     - 1.139 (out)
     - 12.91
     - 0.888
     - xcas.gs
   * - ss_hot
     - 1.20
     - 2.886
     - 1.199 (out)
     - 13.41
     - 0.910
     - xcas.gs
   * - ss_hot
     - 1.26
     - 2.962
     - 1.259
     - 13.88
     - 0.930
     - xcas.gs
   * - ff_cold
     - 1.14
     - 2.740
     - 1.139 (out)
     - 14.91
     - 0.906
     - xcas.gs
   * - ff_cold
     - 1.20
     - 2.818
     - 1.198 (out)
     - 15.40
     - 0.930
     - xcas.gs
   * - ff_cold
     - 1.26
     - 2.897
     - 1.258
     - 15.85
     - 0.966
     - xgen.xm8.db
   * - slow_cold
     - 1.14
     - 2.557 (out)
     - 1.139 (out)
     - 13.39
     - 0.896
     - xgen.xm8.db
   * - slow_cold
     - 1.20
     - 2.637 (out)
     - 1.199 (out)
     - 13.92
     - 0.934
     - xgen.xm8.db
   * - slow_cold
     - 1.26
     - 2.717
     - 1.258
     - 14.40
     - 0.972
     - xgen.xm8.db
   * - fast_hot_low
     - 1.14
     - 2.946
     - 1.140 (out)
     - 14.43
     - 0.968
     - xcas.gs
   * - fast_hot_low
     - 1.20
     - 3.022 (out)
     - 1.198 (out)
     - 14.91
     - 0.990
     - xcas.gs
   * - fast_hot_low
     - 1.26
     - 3.098 (out)
     - 1.259
     - 15.36
     - 1.010
     - xcas.gs
   * - fast_cold_high
     - 1.14
     - 2.800
     - 1.139 (out)
     - 14.96
     - 0.929
     - xcas.gs
   * - fast_cold_high
     - 1.20
     - 2.878
     - 1.198 (out)
     - 15.44
     - 0.954
     - xcas.gs
   * - fast_cold_high
     - 1.26
     - 2.957
     - 1.258
     - 15.90
     - 0.977
     - xcas.gs
   * - slow_best_pass
     - 1.14
     - 2.715
     - 1.139 (out)
     - 13.63
     - 0.859
     - xcas.gs
   * - slow_best_pass
     - 1.20
     - 2.795
     - 1.199 (out)
     - 14.15
     - 0.893
     - xgen.xm8.db
   * - slow_best_pass
     - 1.26
     - 2.874
     - 1.259
     - 14.62
     - 0.931
     - xgen.xm8.db
   * - fast_worst_pass
     - 1.14
     - 2.853
     - 1.139 (out)
     - 14.19
     - 0.945
     - xcas.gs
   * - fast_worst_pass
     - 1.20
     - 2.929
     - 1.198 (out)
     - 14.67
     - 0.968
     - xcas.gs
   * - fast_worst_pass
     - 1.26
     - 3.006 (out)
     - 1.258
     - 15.12
     - 0.989
     - xcas.gs

The hv gate follows the supply by 1.3 V per V, because the ladder starts
from the switched supply and the clamp is soft, and the slow and fast
corners by the PMOS threshold of the clamp. It lies inside its window at
the three corners over the whole supply range, and leaves it at slow_cold
below 1.26 V (down to 2.557 V) and at fast_hot above 1.14 V (up to
3.098 V). The steady stress stays at 0.990 or less at every point but
fast_hot with 1.26 V, which reads 1.010 on the hv cascode's gate-source
pair. That point lies inside the operating range of the specification
without being one of its five crossings. The lv gate is VDD and lies under
its window at 1.14 V and 1.2 V everywhere. The output power holds 13 dBm
everywhere but ss_hot at 1.14 V (12.91 dBm), where the rows do not bind.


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
constant, which carries the corner's rppd and MIM. The largest time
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
     - 122.4
     - 764.9
     - 51.1
     - 1.785
     - 13.9
     - 139.5
   * - tt
     - mim_high
     - 147.8
     - 966.5
     - 56.8
     - 2.274
     - 10.7
     - 106.9
   * - ss_hot
     - mim_low
     - 142.0
     - 893.5
     - 58.5
     - 2.087
     - 11.6
     - 115.7
   * - ss_hot
     - mim_high
     - 171.8
     - 1124.1
     - 66.0
     - 2.645
     - 8.8
     - 88.5
   * - ff_cold
     - mim_low
     - 104.1
     - 650.6
     - 43.4
     - 1.518
     - 16.9
     - 169.1
   * - ff_cold
     - mim_high
     - 126.1
     - 826.1
     - 48.3
     - 1.944
     - 12.9
     - 129.4

The window is therefore 17 ns to 88 ns, bounded below at ff_cold with the
low MIM extreme and above at ss_hot with the high one. The filter of 40 ns
(40 kohm and 1 pF) lies inside it, and its tenfold fault reads 651 ns to
1124 ns, each run entering the band within its 1500 ns window.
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
     - xgen.xm10.ds
     - 0.000
     - 0.000
   * - tt
     - forced
     - 6.179
     - 0.939
     - xgen.xm3.ds
     - 0.907
     - -0.002
   * - ss_hot
     - absent
     - 0.093
     - 0.800
     - xgen.xm2.ds
     - 0.001
     - 0.000
   * - ss_hot
     - forced
     - 6.427
     - 0.935
     - xgen.xm3.ds
     - 0.917
     - -0.003
   * - ff_cold
     - absent
     - 0.002
     - 0.800
     - xgen.xm10.ds
     - 0.000
     - 0.000
   * - ff_cold
     - forced
     - 5.619
     - 0.938
     - xgen.xm3.ds
     - 0.878
     - -0.000
   * - fast_hot_low
     - absent
     - 0.261
     - 0.760
     - xgen.xm2.ds
     - 0.000
     - 0.000
   * - fast_hot_low
     - forced
     - 26.461
     - 0.913
     - xgen.xm3.ds
     - 1.170
     - 0.001

Without drive the stage draws 0.26 uA at most, at the fast-hot crossing,
against the 10 uA of the specification. With the bound drive it draws
5.6 uA to 6.4 uA at the three corners and 26.5 uA at the fast-hot crossing,
where the ladder pumps the hv gate to 1.17 V. That crossing is open in
``signoff/pending``. An earlier form in which ``ven`` floated with EN low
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
     - 0.926
     - xcas.gs
     - 0.0000
     - 62.7
   * - tt
     - mim_high
     - 0.917
     - xcas.gs
     - 0.0000
     - 75.4
   * - ss_hot
     - mim_low
     - 0.910
     - xcas.gs
     - 0.0000
     - 72.5
   * - ss_hot
     - mim_high
     - 0.903
     - xcas.gs
     - 0.0000
     - 87.1
   * - ff_cold
     - mim_low
     - 0.931
     - xcas.gs
     - 0.0000
     - 53.2
   * - ff_cold
     - mim_high
     - 0.929
     - xgen.xm8.db
     - 0.0000
     - 63.9

Every run stays within 0.931 of a rating and is quiet at the end. The lv
gate is released 53 ns to 87 ns after EN falls, once the drive has
decayed. A run takes about 2 minutes, so CI runs ff_cold with the low MIM
extreme only, with the planted patch ``tests/faults/lv_release_early.patch``
that ties the gate of M13 to VDD, so that the lv gate is released at once.
On the patched copy the release comes earlier, but the stress reads 0.930,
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
     - 24.1
     - 0.8
     - 0.926
     - xcas.gs
   * - ss_hot
     - mim_low
     - 29.8
     - 0.8
     - 0.909
     - xcas.gs
   * - ff_cold
     - mim_low
     - 18.8
     - 0.8
     - 0.930
     - xcas.gs

The hv gate stays at its precharge until the drive starts, because it is
pumped from the switch gate. The stage then settles within 30 ns, and no
MOS passes 0.930 of a rating, because the lv gate is already up. After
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
   * - ``study:lv_gate_window``
     - The lv gate is VDD, under the lv window of point D at a supply of
       1.2 V or less. A level regulated above VDD before the drive starts
       needs a clocked charge pump and a reference.
   * - ``study:hv_gate_window``
     - The clamp follows the supply by about 1.3 V per V and the corners by
       the PMOS threshold, so the hv gate leaves 2.70 V to 3.00 V at
       slow_cold and at fast_hot. A clamp referred to a reference in place
       of three source-gate drops would narrow it.
   * - ``study:fast_hot_stress``
     - At fast_hot with 1.26 V the steady stress of the hv cascode
       gate-source pair is above 1.0.
   * - ``study:off_fast_hot_forced``
     - With the switch driven at full amplitude while EN is low, the
       fast-hot crossing draws 26.5 uA. The drive through a disabled
       preamplifier replaces that bound once the preamplifier is drawn.
   * - ``cell:gate_generators``
     - The layout is not drawn.
   * - ``bench:enable``, ``bench:off``
     - The sign-off enable and off benches on the stage wait for the stage
       schematic and the preamplifier in place of the stand-in drive.

The enable runs and the level sweep were made on 2026-12-22 with the
schematic of this change. The runs of ``tests/test_enable_bench.py`` (tt
with the low MIM extreme, ss_hot with the high one, ff_cold with both, and
the tenfold fault at ss_hot) and of ``tests/test_off_bench.py`` (the whole
off table, the leakage fault, and the burst end at ff_cold with its
early-release fault) are part of CI. The crossings, the level sweep, the
other burst-end runs and the late-drive runs are not.
