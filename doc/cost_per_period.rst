..  ============================================================================
..  cost_per_period.rst   Cost per period of the extracted switch cell
..  ============================================================================

===============================================
Cost per period of the extracted switch cell
===============================================


1  Fixture
==========

The extracted ``classe_switch`` cell is switched at 2.45 GHz in the testbench
``tests/cases/cost_per_period.sp``. The switch gate is driven by a 0 V to
1.5 V pulse with 20 ps edges, the cascode gate is held at 1.8 V, and the drain
is fed from 1.2 V through 6 nH, with 5 pF in series to a 30 ohm load. These
feed, blocking and load elements are ideal, because the fixture measures run
time only. The models are the kit's typical MOS corner at 27 C. ngspice runs
one thread (``set num_threads=1`` and ``OMP_NUM_THREADS=1``) with a 2 ps
maximum step over a fixed count of periods, and the script checks that the
drain actually switched before it reports a time.

The cell has the provisional sizes of ``design/classe_pa/switch.toml``: 300
fingers of sg13_lv_nmos and 300 fingers of sg13_hv_nmos, each 5 um wide, with
every gate bar strapped on Metal2 to Metal4.


2  Results
==========

The table below was made by ``make cost`` on 2026-12-21 on this project's
8-core machine, after the gate bars were strapped. Short pytest runs shared
the machine during the run. The first row is the netlist that sign-off
simulates (``parasitics = "rc"``). The second row is the same layout extracted
with ``parasitics = "c"``.

.. list-table::
   :header-rows: 1

   * - Extraction
     - Devices
     - Resistors
     - Capacitors
     - Periods
     - Seconds
     - Seconds per period
   * - Wiring R and C
     - 600
     - 21306
     - 40
     - 4
     - 455.7
     - 113.9
   * - Wiring C only
     - 600
     - 0
     - 10
     - 10
     - 22.9
     - 2.29

The extraction does not merge parallel fingers. Every finger of both arrays
is its own instance in the netlist that ``signoff extract`` writes. The gate
straps raised the resistor count from 13218 and the cost per period from
64.5 s, as measured by the same command before the change.


3  Consequence for the benches
==============================

An enable run of 450 ns is 1100 periods. At the rates above it would take
about 35 hours with wiring resistance and about 42 minutes with wiring
capacitance only, for the switch cell alone. Neither fits a CI run of
60 minutes, so the project's own extraction must merge the fingers of each
device group before the enable bench runs on an extracted netlist. The budget
per run is set when that extraction exists (design review finding DR10).
