..  ============================================================================
..  drive_chain.rst   Input match, preamplifier and interstage match
..  ============================================================================

==============================================
Input match, preamplifier and interstage match
==============================================


1  Design
=========

The drive chain takes the -5 dBm available at RFIN to the switch gate of the
output stage. It is drawn as three cells, each an xschem schematic of kit
devices and the project's inductor2 spirals: ``input_match``,
``preamplifier`` and ``interstage_match`` in ``design/classe_pa/``. The
schematics are written from the part lists of
``design/classe_pa/drive_chain.py`` (``make schematics``), which takes the
interstage values from the sizing table, and ``tests/test_drive_chain.py``
holds the committed schematics equal to its output. The ports of the three
cells are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Description
   * - input_match
     - RFIN
     - input
     - 50 ohm RF input of the stage
   * - input_match
     - GA, VB
     - output, inout
     - preamplifier gate, and its bias node that the match returns to
   * - preamplifier
     - VDD, VSS
     - supply
     - 1.2 V and ground
   * - preamplifier
     - EBIAS
     - input
     - enable-path filter output of the gate generators
   * - preamplifier
     - GA, VB
     - input, inout
     - gate, and the bias node of the 1:32 mirror
   * - preamplifier
     - GM
     - input
     - lv cascode gate of the output stage, which also biases the
       preamplifier's cascode
   * - preamplifier
     - PD, VGB
     - output
     - drain, and the switch gate bias
   * - interstage_match
     - VDD, VSS
     - supply
     - 1.2 V and ground
   * - interstage_match
     - PD, VGB
     - input
     - preamplifier drain, switch gate bias
   * - interstage_match
     - G
     - output
     - switch gate of the output stage

1.1  Input match
----------------

A series MIM C1 of 600 fF and a shunt spiral L1 of 5.6 nH (20 um track,
three turns) form a high-pass L section from 50 ohm onto the gate node,
where the rppd R1 of 650 ohm from GA to VB sets the real part. L1 and R1
return to the mirror's bias node VB, which the 10 pF MIM C2 holds at RF
ground, so the gate takes its DC bias through them. The section raises the
0.18 V peak of a matched -5 dBm source to 0.41 V to 0.44 V at the gate
(section 4). Its values were set on the drive bench at tt from the gate
node's admittance.

1.2  Preamplifier
-----------------

M1 (sg13_lv_nmos, 160 um in 32 fingers) is a common source. Its cascode M2
(120 um in 24 fingers) sits in its own isolated p-well, the kit's isolbox D1
with the well on M2's source and the NWell on VDD, so M2's drain to body
voltage equals its drain to source voltage. M2's gate is the output stage's
lv cascode gate GM, which the gate generators regulate to 1.33 V to 1.36 V.
Against a gate on VDD, that lifts M2's source by about 0.14 V and lowers
its drain to source voltage at the drain peak of up to 2.27 V by as much.

The bias is a 1:32 mirror. The rppd R2 (6.2 kohm) feeds the diode M6 from
the switched supply ``vs``, and C2 bypasses the mirror node VB. The PMOS M5
connects ``vs`` to VDD while EBIAS is high, through the inverter M3, M4,
whose output ``ebn`` also drives the pull-down M7 on VB. The divider R3, R4
(6.2 and 5.8 kohm) from ``vs`` sets the switch gate bias VGB. With EN low,
EBIAS is low, ``vs`` is open, VB and VGB are at ground, and GM is pulled to
ground by the generators, so the chain has no path from VDD to ground and
M2 is off. The preamplifier starts when EBIAS crosses the inverter's
threshold, after the lv cascode gate is in its window.

1.3  Interstage match
---------------------

The drain PD is fed from VDD through the rppd R5 (30 ohm), the 40 pF MIM C3
that decouples it, and the shunt spiral L2. The MIM C4 couples PD to the
switch gate G, and the trap L3, C5 from G to ground resonates at twice the
carrier. The rppd R6 (2 kohm) brings the bias VGB to G. The sizing table
(``[interstage]``, ``python -m spokelay.sizing``) sizes the network from
the relations below, with Cg the large-signal switch gate capacitance of
point D (2.55 pF), k the ratio of the gate amplitude to the drain amplitude
(0.68 V over 1.0 V) and Cpd the drain node (0.1 pF).

.. list-table::
   :header-rows: 1

   * - Value
     - Relation
     - Table
   * - Trap capacitance C5
     - 1 / ((2 w0)\ :sup:`2` L3), L3 = 2.0 nH
     - 0.527 pF
   * - Gate side at the carrier
     - CG = Cg + 4/3 C5
     - 3.253 pF
   * - Coupling capacitance C4
     - k CG / (1 - k)
     - 6.913 pF
   * - Drain spiral L2
     - 1 / (w0\ :sup:`2` (C4 CG / (C4 + CG) + Cpd))
     - 1.825 nH
   * - Load line
     - vd\ :sup:`2` / (2 P), P = 2.9 mW
     - 172 ohm

L2 is drawn 10 % above the table's value (2.01 nH), because C3 sits in
series with it at RF and the tank is centred between the MIM extremes, as
the reflection runs of section 5 show. The load line takes the drive power
that the drawn chain delivers into the interstage at tt, 2.9 mW, against
the 1.70 mW that the operating point's model gave for the gate and its
resonating spiral. The model left out the trap, R6 and L2's own loss,
and how the difference splits among them was not measured.

Without the trap, the switch gate carries a second harmonic from its own
nonlinear gate charge. In an exploratory run made while the chain was
designed, and not kept as a bench, the first form of the chain left 0.13 V
of second harmonic on a 0.68 V fundamental at ff_cold. The study's full
bench with that harmonic added to its ideal gate source raised the drain
peak from 2.34 V to 2.58 V, the output power by 0.56 dB and the stress
from 0.927 to 1.010 (lv cascode drain to source). With the trap, the
second harmonic at the gate is -27 dBc to -29 dBc with the low MIM extreme
(section 4).

1.4  Amplitude limit
--------------------

The preamplifier is driven into compression at every corner. M1 is wide
enough that the drain swings down close to ground, so the drain amplitude
is held near the drain's DC level and the gate amplitude near k times that.
One dB more drive raises the gate amplitude by 0.8 % to 2.1 %, and the
corners and MIM extremes spread it over 0.690 V to 0.793 V (section 4). R5
lowers the drain's DC level by the preamplifier's current times 30 ohm,
which keeps M2 within its ratings at a drain peak of up to 2.27 V. Because
the compressed amplitude follows the drain's DC level, it follows the
supply too (section 6).

1.5  Spirals
------------

The three spirals are octagons on TopMetal2, drawn for their inductance by
the geometry search of the inductor model. Their figures at 2.45 GHz at the
port, with the other port grounded, are listed below
(``python design/classe_pa/drive_chain.py --spirals``).

L1 has a 20 um track, 3 turns and 310 um inside, L2 a 20 um track, 2 turns
and 244 um inside, and L3 a 10 um track, 2 turns and 222 um inside.

.. list-table::
   :header-rows: 1

   * - Cell
     - Spiral
     - Corner
     - L (nH)
     - R (ohm)
     - Q
   * - input_match
     - L1
     - tt
     - 6.079
     - 9.592
     - 9.76
   * - input_match
     - L1
     - ss_hot
     - 6.162
     - 12.034
     - 7.88
   * - input_match
     - L1
     - ff_cold
     - 5.994
     - 7.299
     - 12.64
   * - interstage_match
     - L2
     - tt
     - 1.998
     - 2.048
     - 15.02
   * - interstage_match
     - L2
     - ss_hot
     - 2.016
     - 2.787
     - 11.14
   * - interstage_match
     - L2
     - ff_cold
     - 1.980
     - 1.354
     - 22.50
   * - interstage_match
     - L3
     - tt
     - 1.994
     - 2.608
     - 11.77
   * - interstage_match
     - L3
     - ss_hot
     - 2.005
     - 3.668
     - 8.41
   * - interstage_match
     - L3
     - ff_cold
     - 1.975
     - 1.695
     - 17.94


2  Drive bench
==============

The bench (``benches/drive/drive_bench.py``) is the enable bench of the
gate generators with the drive chain in place of its stand-in drive. It
holds the output stage of point D with the lumped wiring of the drawn
switch cell, every MIM as the kit's cap_cmim at the MIM extreme of the
kit's capacitor corner, the spirals as inductor2, the isolated wells as
the kit's isolbox, the gate generators of ``gate_generators.sch`` and the
three cells of the chain from their xschem netlists. A 50 ohm source at
RFIN delivers -5 dBm into a matched load. EN is high from the start, and
every run lasts 2400 periods at 100 steps per period, one ngspice thread in
its own folder. The run must meet the settling rule of
``spokelay/settling.py``: the envelope within 0.05 dB and the hv gate
average within 5 mV between the last two groups of 8 periods, and no more
than 0.05 dB and 5 mV still to come for the envelope and both gate
averages, extrapolated from the last three groups of 100 periods. Every
figure is read over the last 8 periods. Runs of 1000 periods, as the
figures of section 5 still are, read the hv gate 40 mV below its level and
the output power 0.04 dB low at ss_hot with the high MIM extreme (a single
run of 2500 periods made for this change and not kept as a bench). The
stand-ins that remain are the strap capacitance and the lumped wiring
resistance of the arrays, as in the enable bench. The chain holds none.

The figures are listed below. Phasors are the FFT fundamental of whole
periods (``spokelay/waveform.py``).

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is read
   * - Gate, gate peak
     - fundamental amplitude and largest value of the switch gate G
   * - Gate H2
     - second harmonic of G against its fundamental
   * - Preamplifier power
     - mean of VDD times the current into the preamplifier and into the
       interstage's drain feed
   * - Input reflection
     - (Z - 50) / (Z + 50), Z the fundamental of v(rfin) over the current
       into RFIN
   * - Interstage reflection
     - the same at PD against the load line of 172 ohm, Z from the current
       into the interstage
   * - Pout, gain, PAE
     - fundamental into 50 ohm; gain over the power delivered into RFIN
       at the fundamental, 0.5 Re(V I*) of the phasors of v(rfin) and the
       source current; PAE over the whole supply of the bench, generators
       and chain included
   * - Stress, preamplifier stress
     - the largest ratio of any terminal pair to its rating, over every MOS
       and over the preamplifier's alone

A period of the bench costs 0.115 s on one core (300 and 100 periods of
the tt deck, medians of three runs each). The 26 runs of ``make drive``
took 25 minutes on six cores of this machine, on 2026-12-23 at commit
b11af99. In CI the nine band runs start from the node levels of
``benches/precharge.json`` and last 400 periods each (README, section 5).
The reflection measure was checked against a hand value: a 50 ohm source
into 100 ohm in series with 1 pF reads the load within 2.4e-5 and its
reflection within 2e-5 in ``tests/test_waveform.py``. The input power was
checked against a hand value too: a 50 ohm source into 100 ohm with 4 mA
at twice the carrier injected at the port reads 0.200 mW at the
fundamental, where the mean of v x i reads 0.022 mW.


3  Tables of the cells
======================

The cells' own tables are listed below. The gate amplitudes are those of
point D's acceptance, which took 0.95 of the nominal 0.718 V at ss_hot and
15 % above 1.05 of it at ff_cold for the overdriven run. Each row applies
at the three corners and both MIM extremes.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
   * - Input reflection
     - 2402 MHz to 2480 MHz, -5 dBm
     - at most -10 dB
   * - Interstage reflection, against the load line
     - 2402 MHz to 2480 MHz, -5 dBm
     - at most -10 dB
   * - Gate amplitude at ss_hot
     - -5 dBm
     - at least 0.682 V
   * - Gate amplitude at ff_cold
     - 1 dB more drive
     - at most 0.867 V
   * - Preamplifier stress
     - -5 dBm
     - at most 0.95
   * - Preamplifier stress, and every MOS
     - 1 dB more drive
     - at most 1.0


4  Results at the corners
=========================

The runs of ``make drive`` (first command, ``build/drive/corners.json``)
at 2.45 GHz, made on 2026-12-23 at commit b11af99, are listed below. The
table was written by ``benches/drive/note_tables.py corners``. The gain is
read with the input power at the fundamental. Against the earlier runs of
1000 periods, which took the mean of v x i at RFIN, the input power reads
0.04 dB to 0.11 dB higher, the output power 0.00 dB to 0.04 dB higher and
the gain 0.00 dB to 0.11 dB lower.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Drive (dBm)
     - Gate (V)
     - Gate peak (V)
     - Gate H2 (dBc)
     - Preamp (mW)
     - Pout (dBm)
     - Gain (dB)
     - PAE (%)
     - Stress
     - Preamplifier stress
   * - tt
     - low
     - -5
     - 0.723
     - 1.281
     - -28.7
     - 6.23
     - 14.81
     - 19.84
     - 34.9
     - 0.932 (xcas.gs)
     - 0.904 (xpre.xm2.gs)
   * - tt
     - low
     - -4
     - 0.731
     - 1.287
     - -28.7
     - 6.40
     - 14.85
     - 18.89
     - 34.9
     - 0.941 (xcas.gs)
     - 0.906 (xpre.xm2.gs)
   * - tt
     - high
     - -5
     - 0.758
     - 1.384
     - -19.5
     - 7.14
     - 14.93
     - 20.02
     - 34.3
     - 0.946 (xcas.gs)
     - 0.871 (xpre.xm2.gs)
   * - tt
     - high
     - -4
     - 0.769
     - 1.394
     - -19.6
     - 7.28
     - 14.99
     - 19.07
     - 34.3
     - 0.957 (xcas.gs)
     - 0.876 (xpre.xm2.gs)
   * - ss_hot
     - low
     - -5
     - 0.690
     - 1.244
     - -29.1
     - 6.14
     - 13.69
     - 18.74
     - 30.4
     - 0.916 (xcas.gs)
     - 0.881 (xpre.xm2.gs)
   * - ss_hot
     - low
     - -4
     - 0.700
     - 1.252
     - -29.5
     - 6.30
     - 13.74
     - 17.81
     - 30.3
     - 0.928 (xcas.gs)
     - 0.884 (xpre.xm2.gs)
   * - ss_hot
     - high
     - -5
     - 0.706
     - 1.309
     - -19.3
     - 6.86
     - 13.77
     - 18.85
     - 29.4
     - 0.921 (xcas.gs)
     - 0.847 (xpre.xm2.gs)
   * - ss_hot
     - high
     - -4
     - 0.721
     - 1.323
     - -19.6
     - 7.02
     - 13.85
     - 17.92
     - 29.4
     - 0.936 (xcas.gs)
     - 0.854 (xpre.xm2.gs)
   * - ff_cold
     - low
     - -5
     - 0.739
     - 1.300
     - -27.2
     - 6.39
     - 15.75
     - 20.77
     - 39.3
     - 0.949 (xgen.xm4.db)
     - 0.930 (xpre.xm2.gs)
   * - ff_cold
     - low
     - -4
     - 0.746
     - 1.304
     - -27.2
     - 6.56
     - 15.79
     - 19.81
     - 39.3
     - 0.949 (xgen.xm4.db)
     - 0.931 (xpre.xm2.gs)
   * - ff_cold
     - high
     - -5
     - 0.793
     - 1.439
     - -19.2
     - 7.41
     - 15.90
     - 21.01
     - 39.1
     - 0.941 (xcas.gs)
     - 0.900 (xpre.xm2.gs)
   * - ff_cold
     - high
     - -4
     - 0.802
     - 1.448
     - -19.2
     - 7.51
     - 15.94
     - 20.04
     - 39.0
     - 0.951 (xcas.gs)
     - 0.905 (xpre.xm2.gs)

Every row of section 3 that applies at 2.45 GHz holds. The gate
amplitude at -5 dBm lies at 0.690 V to 0.793 V, and one dB more drive
raises it by 0.9 % to 2.2 %. The drain of the preamplifier swings 1.00 V
to 1.17 V with its peak at 2.05 V to 2.27 V, and the preamplifier's gate
swings 0.41 V to 0.44 V at -5 dBm. The gate's second harmonic is -27 dBc
to -30 dBc with the low MIM extreme and -19 dBc to -20 dBc with the high
one, where the trap's MIM puts it 5 % below twice the carrier. The worst
pairs of the stage are the hv cascode's gate to source and the lv gate
pull-down M4 of the generators (drain to body, 0.949 at ff_cold with the
low MIM extreme at -5 dBm, 0.957 on the hv cascode at tt with the high
one at -4 dBm). The preamplifier's worst pair is its cascode's gate to
source, 0.931 at most. At ss_hot the stage gives 13.69 dBm, 18.74 dB and
30.4 % with the low MIM extreme and 13.77 dBm, 18.85 dB and 29.4 % with
the high one, which meets point D's acceptance (13.5 dBm, 18.5 dB, 27 %).
The stage's own second harmonic at the output is -22 dBc to -45 dBc,
which misses the -30 dBc stretch row with the low MIM extreme at every
corner.

The tables of this section were made at b11af99, on the gate generators
before the lv gate filter (report "Cascode gate generators and enable
sequence", section 1.2). ``make drive`` at aaba161, on the generators with
the filter and from cold starts read over the whole run, gives the same
output power and gain within 0.01 dB and the PAE within 0.15 points of
the table above, the gate amplitude at
0.690 V to 0.794 V, and the stage's worst pair 0.957 at most at the
corners (the hv cascode's gate to source). M4 reads 0.896 at most at every
corner and crossing, and the worst pair at ff_cold with the low MIM extreme
is now the drain to body of M5 in the hv clamp, 0.934.


5  Band and reflection
======================

The runs of ``make reflection`` (``build/drive/reflection.json``) at the
three band frequencies with the -5 dBm drive are listed below. They were
made before the settling rule took its extrapolation, with runs of 1000
periods, and were not made again. The drain
load is the large-signal impedance that the interstage presents at PD.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Frequency (MHz)
     - Input (dB)
     - Interstage (dB)
     - Drain load (ohm)
     - Gate (V)
     - Pout (dBm)
   * - tt
     - low
     - 2402
     - -15.8
     - -9.2
     - 125 +97j
     - 0.725
     - 14.76
   * - tt
     - low
     - 2441
     - -20.3
     - -11.8
     - 155 +85j
     - 0.723
     - 14.79
   * - tt
     - low
     - 2480
     - -26.7
     - -15.7
     - 184 +58j
     - 0.720
     - 14.80
   * - tt
     - high
     - 2402
     - -20.4
     - -23.6
     - 197 +3j
     - 0.764
     - 14.98
   * - tt
     - high
     - 2441
     - -17.6
     - -18.0
     - 184 -44j
     - 0.760
     - 14.93
   * - tt
     - high
     - 2480
     - -15.6
     - -12.8
     - 153 -74j
     - 0.747
     - 14.84
   * - ss_hot
     - low
     - 2402
     - -14.6
     - -9.0
     - 110 +84j
     - 0.687
     - 13.62
   * - ss_hot
     - low
     - 2441
     - -18.4
     - -11.3
     - 132 +75j
     - 0.690
     - 13.66
   * - ss_hot
     - low
     - 2480
     - -24.4
     - -14.7
     - 153 +58j
     - 0.690
     - 13.68
   * - ss_hot
     - high
     - 2402
     - -21.3
     - -24.1
     - 162 +18j
     - 0.719
     - 13.80
   * - ss_hot
     - high
     - 2441
     - -18.3
     - -24.4
     - 159 -15j
     - 0.709
     - 13.75
   * - ss_hot
     - high
     - 2480
     - -16.0
     - -15.9
     - 143 -42j
     - 0.689
     - 13.64
   * - ff_cold
     - low
     - 2402
     - -17.6
     - -9.5
     - 149 +112j
     - 0.746
     - 15.71
   * - ff_cold
     - low
     - 2441
     - -22.6
     - -12.2
     - 191 +90j
     - 0.740
     - 15.74
   * - ff_cold
     - low
     - 2480
     - -24.8
     - -15.3
     - 226 +43j
     - 0.735
     - 15.75
   * - ff_cold
     - high
     - 2402
     - -19.1
     - -15.1
     - 234 -37j
     - 0.792
     - 15.98
   * - ff_cold
     - high
     - 2441
     - -16.5
     - -11.9
     - 195 -94j
     - 0.793
     - 15.91
   * - ff_cold
     - high
     - 2480
     - -14.8
     - -9.0
     - 145 -116j
     - 0.789
     - 15.81

The input reflection is -14.6 dB to -26.7 dB over the band, which meets its
row everywhere. The interstage reflection misses -10 dB at 2402 MHz with
the low MIM extreme at all three corners (-9.0 dB to -9.5 dB) and at
2480 MHz with the high MIM extreme at ff_cold (-9.0 dB). The tank at the
drain has a loaded Q of about 6, so the 10 % MIM tolerance and the 3 %
band together move it further than -10 dB allows. The misses are a pending
row (``study:interstage_band_edges``). The compressed preamplifier keeps
the gate amplitude within 4.2 % across the band in every case, and the
output power varies by 0.17 dB at most, against the 0.5 dB of the stretch
row for flatness.

``tests/test_drive_bench.py`` runs the three frequencies at the three
corners with the low MIM extreme in CI, nine runs, and holds both
reflections to -10 dB, the preamplifier's stress to 0.95, every MOS to
1.0, and the gate amplitude at the band edges within 1 dB of the centre at
tt. Its three interstage cases at 2402 MHz are listed misses (strict
xfail), so a change that meets them fails the test until the list is
updated. The same file runs the disabled stage of section 7 at ff_cold and
at the fast-hot crossing.


6  Drive sweep and crossings
============================

AR6 of the design review asks for the drive 15 % either way at ff_cold.
The runs of ``make drive`` (second command, ``build/drive/sweep.json``) at
-6.41 dBm and -3.79 dBm, the source amplitude 0.85 and 1.15 times that of
-5 dBm, made with the runs of section 4, are listed below (written by
``benches/drive/note_tables.py drives``).

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Drive (dBm)
     - Gate (V)
     - Gate peak (V)
     - Preamp (mW)
     - Pout (dBm)
     - Gain (dB)
     - PAE (%)
     - Stress
     - Preamplifier stress
   * - ff_cold
     - low
     - -6.41
     - 0.729
     - 1.293
     - 6.17
     - 15.70
     - 22.13
     - 39.4
     - 0.948 (xgen.xm4.db)
     - 0.928 (xpre.xm2.gs)
   * - ff_cold
     - low
     - -3.79
     - 0.747
     - 1.304
     - 6.60
     - 15.79
     - 19.61
     - 39.3
     - 0.950 (xgen.xm4.db)
     - 0.931 (xpre.xm2.gs)
   * - ff_cold
     - high
     - -6.41
     - 0.775
     - 1.422
     - 7.29
     - 15.82
     - 22.36
     - 39.0
     - 0.928 (xgen.xm8.db)
     - 0.891 (xpre.xm2.gs)
   * - ff_cold
     - high
     - -3.79
     - 0.803
     - 1.449
     - 7.53
     - 15.95
     - 19.84
     - 39.0
     - 0.953 (xcas.gs)
     - 0.905 (xpre.xm2.gs)

The gate amplitude moves by 0.018 V to 0.028 V over the 2.6 dB between the
two levels, and the stress stays at 0.953 or below. The amplitude is set
by the compression of section 1.4, not by the drive.

The crossings of the specification, with the low MIM extreme at -5 dBm
(third command, ``build/drive/crossings.json``), are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Drive (dBm)
     - Gate (V)
     - Gate peak (V)
     - Preamp (mW)
     - Pout (dBm)
     - Gain (dB)
     - PAE (%)
     - Stress
     - Preamplifier stress
   * - slow_cold
     - low
     - -5.00
     - 0.755
     - 1.305
     - 5.69
     - 14.65
     - 19.69
     - 37.2
     - 0.935 (xgen.xm8.db)
     - 0.913 (xpre.xm2.gd)
   * - slow_cold
     - low
     - -4.00
     - 0.762
     - 1.310
     - 5.85
     - 14.70
     - 18.76
     - 37.1
     - 0.936 (xgen.xm8.db)
     - 0.915 (xpre.xm2.gd)
   * - fast_hot_low
     - low
     - -5.00
     - 0.657
     - 1.191
     - 6.17
     - 14.35
     - 19.40
     - 32.0
     - 0.933 (xgen.xm4.db)
     - 0.897 (xpre.xm2.gs)
   * - fast_hot_low
     - low
     - -4.00
     - 0.666
     - 1.198
     - 6.31
     - 14.39
     - 18.44
     - 32.0
     - 0.934 (xgen.xm4.db)
     - 0.899 (xpre.xm2.gs)
   * - fast_cold_high
     - low
     - -5.00
     - 0.780
     - 1.373
     - 6.96
     - 16.38
     - 21.40
     - 40.4
     - 1.005 (xmc.ds)
     - 0.935 (xpre.xm2.gd)
   * - fast_cold_high
     - low
     - -4.00
     - 0.787
     - 1.376
     - 7.14
     - 16.41
     - 20.43
     - 40.3
     - 1.012 (xmc.ds)
     - 0.935 (xpre.xm2.gd)
   * - slow_best_pass
     - low
     - -5.00
     - 0.773
     - 1.320
     - 5.65
     - 14.79
     - 19.85
     - 37.5
     - 0.963 (xcas.gs)
     - 0.919 (xpre.xm2.ds)
   * - slow_best_pass
     - low
     - -4.00
     - 0.780
     - 1.326
     - 5.78
     - 14.84
     - 18.91
     - 37.5
     - 0.971 (xcas.gs)
     - 0.922 (xpre.xm2.ds)
   * - fast_worst_pass
     - low
     - -5.00
     - 0.669
     - 1.238
     - 6.92
     - 14.75
     - 19.77
     - 31.9
     - 0.939 (xgen.xm4.db)
     - 0.904 (xpre.xm2.gs)
   * - fast_worst_pass
     - low
     - -4.00
     - 0.677
     - 1.244
     - 7.10
     - 14.78
     - 18.81
     - 31.9
     - 0.939 (xgen.xm4.db)
     - 0.907 (xpre.xm2.gs)

At the fast-cold 1.26 V crossing the lv cascode's drain to source reads
1.005, and 1.012 with one dB more drive, so the stress row of the
specification fails there (pending row ``study:fast_cold_high_drive``).
The gate amplitude there, 0.780 V, is close to the 0.775 V of the enable
bench's sine drive, but the stage gives 16.38 dBm against 15.95 dBm with
that sine, with the gate's second harmonic at -27 dBc. The cause was not
traced further. The interstage reflection misses -10 dB at slow_cold
(-9.3 dB) and at slow_best_pass (-8.1 dB) (pending row
``study:interstage_crossings``). Every other figure holds.


7  Disabled stage with the drive at RFIN
========================================

With EN low from the start and the -5 dBm drive at RFIN, the runs of
``make off`` (its second command, ``build/enable/off_chain.json``, 160
periods with the supply current averaged over the last 80) read as below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (uA)
     - Switch gate (mV)
     - Stress
   * - tt
     - 0.117
     - 1.80
     - 0.904 (xpre.xm2.ds)
   * - ss_hot
     - 0.174
     - 1.80
     - 0.897 (xpre.xm2.ds)
   * - ff_cold
     - 0.051
     - 1.80
     - 0.912 (xpre.xm2.ds)
   * - fast_hot_low
     - 3.793
     - 1.75
     - 0.861 (xpre.xm2.ds)

The preamplifier's cascode gate is at ground and the mirror is off, so the
switch gate carries 1.8 mV and the stack stays off. The 3.79 uA at the
fast-hot crossing is 3.5 uA above the 0.26 uA of the off bench without
drive (report "Cascode gate generators and enable sequence", section 7);
which devices carry it was not traced. The earlier bound, the switch gate
driven at full amplitude while EN is low, read 38.4 uA there and stays a
listed miss of ``tests/test_off_bench.py``. The stress of the disabled
runs is read from the start of the run, and its worst pair is the
preamplifier cascode's drain to source at 0.861 to 0.912.


8  Against the operating point's model
======================================

Point D was accepted with a model of the preamplifier: the gate amplitude
of each corner as a stated spread of the nominal 0.718 V, and a supply
power of VDD times 1.25 times the RF current that the gate network takes at
a 0.9 V drain amplitude. The acceptance run on the refitted spiral model
(report "Output-stage operating point study", section 9.5, 200 periods)
gave that power as 4.88 mW to 5.91 mW.
The drawn chain at -5 dBm against that model is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MIM
     - Gate (V)
     - Model (V)
     - Difference (V)
     - Preamp (mW)
     - Model (mW)
     - Difference (%)
     - Past a margin
   * - tt
     - low
     - 0.723
     - 0.718
     - +0.005
     - 6.23
     - 5.68
     - +10
     - no
   * - tt
     - high
     - 0.758
     - 0.718
     - +0.040
     - 7.14
     - 5.27
     - +36
     - yes
   * - ss_hot
     - low
     - 0.690
     - 0.682
     - +0.009
     - 6.14
     - 5.91
     - +4
     - no
   * - ss_hot
     - high
     - 0.706
     - 0.682
     - +0.024
     - 6.86
     - 5.56
     - +23
     - yes
   * - ff_cold
     - low
     - 0.739
     - 0.753
     - -0.014
     - 6.39
     - 5.34
     - +20
     - yes
   * - ff_cold
     - high
     - 0.793
     - 0.753
     - +0.039
     - 7.41
     - 4.88
     - +52
     - yes

The gate amplitude lies within 0.05 V of the model everywhere, 0.040 V at
most. The preamplifier's power exceeds the model by 4 % to 52 %, past
10 % in four of the six runs. Its drive into the interstage is 2.7 mW to
3.1 mW against the model's 1.5 mW to 1.8 mW (section 1.3), and the drain
swings 1.00 V to 1.15 V against the model's 0.9 V. Point D was therefore run again with the drawn chain in
place of the model, and those runs are the figures of section 4. They meet
point D's acceptance at ss_hot: 13.69 dBm and 18.74 dB with the low MIM
extreme, 29.4 % PAE with the high one, and a stress of 0.949 at most at
the corners. The PAE of section 4 counts the gate generators' own supply
in place of the model's 1 mW.


9  Design review rows
=====================

The design review rows that this step covers are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding
     - Covered by
   * - DR2
     - An lv preamplifier with its drain at VDD may swing only 0.3 V.
     - The cascoded preamplifier of section 1.2, its stress and DC power at
       every corner (section 4) and in CI.
   * - AR6
     - The switch gate peaked at 1.5 V and a fixed-bias preamplifier gave
       1.3 to 1.7 times the amplitude at ff_cold.
     - The compression of section 1.4 and the drive sweep of section 6. The
       fast-cold 1.26 V crossing reads 1.005, so the row stays open.
   * - SR2
     - The disabled current must hold with the -5 dBm drive present.
     - The cascode gate on GM and the runs of section 7.


10  Open items
==============

The items below stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - ``cell:input_match``, ``cell:preamplifier``, ``cell:interstage_match``
     - The layouts are not drawn. The 40 pF feed bypass C3 is drawn in the
       schematic as one cap_cmim of 163 um a side, which the layout may
       split into an array.
   * - ``classe_pa:spec:off_current``
     - The sign-off off bench on the stage waits for the stage schematic.
   * - ``study:point_d_acceptance``
     - The margins are read again on the stage schematic.
   * - ``study:interstage_band_edges``, ``study:interstage_crossings``
     - The interstage reflection misses -10 dB at the band edges and at two
       crossings (sections 5 and 6).
   * - ``study:fast_cold_high_drive``, ``review:AR6``
     - The stage reads 1.005 at the fast-cold 1.26 V crossing (section 6).

The runs of this report were made on 2026-12-23 with the schematics of this
change. The drive and reflection runs outside CI took about 5 minutes each.
The enable, burst-end and late-drive benches of the gate generators still
run with their stand-in drive, and the stage schematic with the drawn chain
is the next step.
