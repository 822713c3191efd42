..  ============================================================================
..  second_review_runs.rst   Switch cell runs for the second review cases
..  ============================================================================

==============================================
Switch cell runs for the second review cases
==============================================


1  Bench
========

Three of the five second review cases (SR1, SR3 and SR5 of the design review
table) concern the output stage, and the only part of it drawn so far is the
extracted ``classe_switch`` cell. Each case was run once on that cell at the
typical corner, 27 C and 1.2 V, inside a stand-in network of ideal elements.
The enable network, the preamplifier and the real output network do not exist
yet, so these runs show the mechanism of a case on the drawn devices and
cannot close it.

The stand-in network is listed below. Its values gave the lowest cascode
stress of four tuning runs and are not an operating point of the stage.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - Switch gate drive
     - 0 V to 1.5 V pulse at 2.45 GHz, 20 ps edges
   * - DC feed from 1.2 V
     - 6 nH
   * - Shunt capacitor at the drain
     - 1.5 pF
   * - Series resonator
     - 1 nH and 10 pF
   * - Load
     - 20 ohm

The netlists come from ``make cost``, which writes the sign-off extraction
with wiring resistance and capacitance (``build/cost/classe_switch_rc.spice``)
and a capacitance-only extraction of the same layout
(``build/cost/classe_switch_c.spice``). The capacitance-only netlist keeps the
mid node as one net, so it is used wherever the mid node is probed. Each case
was run with
``.venv/bin/python benches/study/second_review/run.py DECK NETLIST`` and the
options shown in section 2, on 2026-12-21.


2  Results
==========

The cascode terminal voltage in the tables is the peak of V(D) - V(mid). With
the body on the mid node it is both VDS and VDB of the sg13_hv_nmos, whose
rating is 1.6 V.

The first table holds the steady state and the burst-end case (SR1), deck
``burst_end.sp``. The cascode gate falls from 1.8 V to 0 V in 2 ns after
12 periods while the switch drive continues.

.. list-table::
   :header-rows: 1

   * - Window
     - Cascode V(D) - V(mid) peak
     - Drain peak
     - Mid node peak
   * - Periods 8 to 12, gate at 1.8 V
     - 2.02 V
     - 2.83 V
     - 1.28 V
   * - Periods 12 to 24, gate falling
     - 2.10 V
     - 2.86 V
     - 1.28 V

The second table holds the late-drive case (SR3), deck ``drive_late.sp`` with
``--set vgc_dc=1.8`` and ``--set vgc_dc=1.2``. The drive starts at 0 with the
cascode gate held, and the peaks are read over periods 4 to 16.

.. list-table::
   :header-rows: 1

   * - Cascode gate
     - Cascode V(D) - V(mid) peak
     - Drain peak
     - Mid node peak
   * - 1.8 V, lifted
     - 2.14 V
     - 2.88 V
     - 1.28 V
   * - 1.2 V, not lifted
     - 1.70 V
     - 2.14 V
     - 0.68 V

The third table holds the wiring-loss case (SR5), deck ``wiring_loss.sp``,
with the cascode gate at 1.8 V and the figures averaged over periods 8 to 12.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Output power
     - Supply power
     - Drain efficiency
   * - Wiring C only
     - 43.8 mW
     - 79.3 mW
     - 55.2 %
   * - Wiring R and C (sign-off)
     - 40.2 mW
     - 76.2 mW
     - 52.7 %


3  Reading
==========

The stand-in network already holds the cascode at 2.02 V in steady state,
above its 1.6 V rating, so it is not a valid operating point, and SR1 and SR3
cannot be judged on it. Both stay open until the output-stage study gives a
point that meets the ratings. On this network the burst end adds 0.08 V to the
cascode peak, and a gate held at 1.2 V lowers the peak because the drain swing
falls with it. Neither result clears the cases, because the plan's figures
assume a drain that keeps its full swing while the gate is low.

SR5 holds on the switch cell alone. The wiring resistance of the cell costs
0.37 dB of output power and 2.5 points of drain efficiency against the
capacitance-only netlist. The sign-off configuration therefore extracts
``classe_switch`` with wiring resistance, and the merged extraction of the
stage must keep it.
