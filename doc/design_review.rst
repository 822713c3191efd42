..  ============================================================================
..  design_review.rst   Design review findings and their covering tests
..  ============================================================================

=============
Design review
=============


1  Review of the plan
=====================

Before any design work, the architecture of the project was read by reviewers
who were given only the requirements and the plan. Each finding was worked
through a concrete failing case, and the plan was fixed without easing any
limit.

The findings of the Design review of the plan are listed below with the test or
run that covers each. Section numbers in the Fix column refer to the
architecture of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 16 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - The plan raised the hv VDB and VSB ratings from the card's 1.6 V to
       3.0 V. With the body on the source, the cascode VDB reaches 2.8 to
       3.0 V, up to 1.9 times the card value, while the stress ratio still
       prints 1.0 or less.
     - serious
     - Card values kept and read from the model files. The stack then holds
       3.1 V, and the drain must peak below it (section 2.3).
     - Unit test of the rating reader against the model cards. Stress rows at
       every corner.
     - Rating reader in place. ``tests/test_stress.py`` holds the table read
       from the model cards and library headers against section 2.3, and a
       short ngspice run against a hand value. The stress rows at every
       corner wait for the tran and enable benches (rows
       ``classe_pa:spec:stress`` and ``classe_pa:spec:stress_startup``).
   * - DR2
     - With its drain at VDD, an lv preamplifier may swing only 0.3 V
       (0.24 V at 1.26 V). Delivering 2 mW at that swing takes 13 mA of RF
       current and about 16 mW of DC against 6 mW budgeted, and at 5 mA the
       0.8 V swing gives a stress ratio of 1.33.
     - serious
     - Drive power set by the resonated switch gate and kept near 1 mW by a
       high-Q interstage. Preamplifier cascoded where its swing would exceed
       the lv ratings (section 3.3).
     - Stress figure over every preamplifier MOS. Drain swing and DC power of
       the sizing study at every corner.
     - Covered. The drawn preamplifier is cascoded by an lv NMOS in its own
       isolated p-well under the lv gate GM (report "Input match,
       preamplifier and interstage match", section 1.2). The drive bench
       (``make drive``) reads its DC power at 6.15 mW to 7.41 mW, its drain
       swing at 1.00 V to 1.17 V and the stress of every preamplifier MOS at
       0.931 or below at the three corners and both MIM extremes (section
       4 of that report). ``tests/test_drive_bench.py`` runs the band at the
       three corners in CI and holds the preamplifier's stress to 0.95.
   * - DR3
     - A cascode gate self-biased at VDD conducts near 0.85 V, where Ron x W
       is 24300 ohm um at ss_hot and the loss floor 0.77 instead of the 0.25
       planned at 1.0 V and tt, so PAE falls to about 23 %. The divider window at a
       4.3 V peak (0.226 to 0.290) is narrower than the shift of alpha from
       MIM tolerance and the fourfold hv Cgd change.
     - serious
     - Cascode gate lifted above VDD by the rectified drain swing, drain peak
       shaped to 2.2 to 2.4 VDD, bypass sized by a nonlinear transient at
       every corner and MIM extreme (sections 1.1, 3.2, 3.3).
     - Output-stage study with the margin of every terminal pair at every
       corner and MIM extreme.
     - Open. The output-stage study ran every corner and MIM extreme. With
       one hv cascode no point meets stress and PAE together. With an lv
       cascode under the hv cascode, point C meets both with ideal gate
       sources (report "Output-stage operating point study", section 5). Its
       hv gate sits above the drain peak, so it is pumped from the switch
       gate by a Cockcroft-Walton ladder and held by a PMOS clamp (report
       "Cascode gate generators and enable sequence", section 1.3). The
       stage with the generators in place waits for the stage schematic
       (row ``review:DR3``).
   * - DR4
     - The spiral model followed neither corner nor temperature. TopMetal2
       reaches 17.7 mohm/sq at ss_hot against the 11 mohm/sq assumed, about
       1 dB of output power, and the DC-feed drop (0.6 dB at tt, 1.0 dB at
       ss_hot) sat in no budget line.
     - serious
     - rsh_rppd mapped onto the TopMetal2 sheet resistance with 3800 ppm/K,
       oxide capacitance scaled by cap_cpara, every spiral budgeted at every
       corner (sections 3.2, 3.6).
     - Model test at three corners and two temperatures against a hand
       calculation. Second-method comparison at tt.
     - Covered. ``tests/test_inductor.py`` holds the TopMetal2 sheet at the
       three corners and at -40 C, 27 C and 85 C against hand values, and the
       inductor2 subcircuit against the Python model at the same points. The
       model takes the drawn path's Greenhouse sum and crowding sections
       fitted to the project's filament computation, with the comparisons of
       the report "Spiral inductors and their model", section 4
       (``tests/test_inductor_field.py``), carried to converged
       cross-sections (section 4.4 of that report). Against the field
       computation of the review it meets DC and R at 2.45 GHz and misses L
       at 2.45 GHz by +3.8 %, a listed miss. The output-stage study runs its
       spirals on this model.
   * - DR5
     - The enable bench took its settled value from the end of its own 450 ns
       window, so it could never report more than about 357 ns. A design of
       tau 200 ns that settles in 316 ns would read 248 ns and pass, and a
       measure that never triggered voided the run instead of failing it.
     - serious
     - Reference taken from the tran steady state at the same corner, window
       length printed when the band is never entered, window long enough for
       the faulted design (section 3.7).
     - Bench test on a synthetic envelope of known tau. The tenfold
       enable-path fault.
     - Covered on the gate generators. ``tests/test_envelope.py`` holds the
       settle reading against a synthetic envelope of known tau, and
       ``benches/enable/enable_bench.py`` takes its reference from a
       settled run of the same corner with EN high from the start (report
       "Cascode gate generators and enable sequence", section 2). The
       review's figures hold for an output power that rises as a single
       pole. For an amplitude that rises so, tau 200 ns settles in 444 ns
       and reads 319 ns against its own window end. The sign-off enable
       bench on the stage waits for the stage schematic.
   * - DR6
     - A tenfold enable-path capacitor was not sure to fail. If the cascode
       gate RC set start-up, tau moved from 3 ns to 30 ns and still passed,
       and if the bypass were the enlarged part, alpha fell to 0.04 and the
       stress row failed in place of enable_settle.
     - serious
     - The enable-path capacitor is a named bias filter with a tau of about
       15 ns to 100 ns (sections 2.5, 3.4).
     - Tenfold fault on the schematic and on the extracted block.
     - Tried on the schematic of the gate generators. The filter is 40 kohm
       and 1 pF, and its tenfold capacitor fails the settle row at every
       corner (report "Cascode gate generators and enable sequence",
       section 6, and ``tests/test_enable_bench.py``). The fault on the
       stage and on the extracted block waits for them
       (``fault:enable_cap_tenfold``).
   * - DR7
     - Halving the shunt MIM moves PAE by only about half a point, because
       output power rises as efficiency falls. A MIM large enough to trip the
       stress row under the fault doubles the loss floor and costs about
       9 points of PAE at ss_hot.
     - serious
     - Fault names spec stress alone, MIM share chosen for efficiency,
       faulted drain peak recorded at each corner, fault listed as a miss if
       no efficient design trips it (section 2.5).
     - Fault run on the extracted block. Faulted drain peaks in the sizing
       table.
     - Open. At point C of the output-stage study the halved shunt MIM
       trips the stress row only at ff_cold with the high MIM extreme, not
       at the MIM of any kit corner. At point D it trips nothing (0.933 at
       most, study report section 9.4), so the fault is expected to stand as
       a listed miss. The fault run on the stage waits for step 5.
   * - DR8
     - A wildcard pending row such as ``classe_pa:spec:*`` stays while any row
       under it fails, so a row that was met and later lost would not fail CI.
     - serious
     - One pending row per open item, and no wildcard item for a part that
       exists (section 6).
     - ``signoff/pending``, one row per open item.
     - In place, checked when the pending list is edited.
   * - DR9
     - At 62.5 mA of DC the switch carries 96 mA RMS. A 1.1 mm cascode in
       5 um fingers has 113 drain stripes, each carrying 0.55 mA on average
       against 0.36 mA allowed on narrow Metal1, and the stacked straps add
       about 63 aF per um of width to Cp outside the budget.
     - serious
     - Strap stack and finger width fixed in the sizing study, strap
       capacitance counted in Cp, the larger of average and RMS current
       compared with the DC rule (sections 3.5, 4.4).
     - The strap check (``make check-straps``) on every drawn switch, its
       tests, and the planted fault ``strap_narrowed`` in the sign-off run.
       The switch array sizes every stripe for the larger of DC and RMS
       current on Metal1 to Metal3.
     - Strap check in place. The strap capacitance is in the output-stage
       study bench. The strap stack for the 85 mA DC and 112 mA RMS of
       point C is fixed with its layout (row ``review:DR9``).
   * - DR10
     - A 450 ns enable run spans 1100 RF periods. Ten periods of 600 PSP
       instances took 28 s at a 2 ps step, so one extracted enable run would
       take about an hour and CI could not close in 60 minutes.
     - serious
     - Extraction merges parallel fingers, the cost per period of the
       extracted cell is measured, start-up stress is read at a fine step only
       around the peak (section 3.7).
     - Cost per period of the extracted switch cell, measured with
       ``make cost`` (report "Cost per period of the extracted switch
       cell"). CI time of every landing.
     - Measured. The sign-off extraction keeps all 600 fingers and costs
       about 114 s per period with wiring resistance, so the merged
       extraction stays open for step 5 (row ``review:DR10``).
   * - DR11
     - The tran bench ran 60 periods (24.5 ns), shorter than the time constant
       of the rectified cascode bias, so every figure was read with the gate
       about 0.2 V below its burst value.
     - serious
     - Tran bench starts from the enabled state or runs five of the slowest
       time constants, and fails while the envelope or the gate average still
       moves (section 3.7).
     - Settling test inside the tran bench.
     - Open, step 4 (tran bench settling test).
   * - DR12
     - The PAE of the budget table did not follow from its own rows.
     - minor
     - Table recomputed at ss_hot (section 3.2).
     - No test needed.
     - Fixed in the plan.
   * - DR13
     - The lv gate capacitance at a gate of 0.75 V is 1.5 fF/um, above the
       0.9 to 1.2 fF/um first stated.
     - minor
     - Value corrected (section 3.1).
     - No test needed.
     - Fixed in the plan.
   * - DR14
     - The first stress window was stated at the textbook drain peak, which
       the card ratings of DR1 no longer allow.
     - minor
     - Window rewritten for the card ratings (section 3.3).
     - No test needed.
     - Fixed in the plan.

Each open finding has its own row in ``signoff/pending`` under the key
``review:DRn`` (for example ``review:DR3``). DR1 has none, because its
remaining part is the stress rows of the specification.


2  Second review
================

A second reading of the plan gave five more cases. None of the parts they
concern is built yet (the enable-path bias network, the preamplifier, the
enable and tran benches, and the extraction of the full stage), so the Fix
column states the rule that each part must follow when it is built. SR1, SR3
and SR5 were run once on the extracted switch cell inside a stand-in network
of ideal elements (report "Switch cell runs for the second review cases").
SR2 and SR4 needed parts that did not exist then.

The five cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 16 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - SR1
     - At the end of a burst EN falls and the cascode gate is pulled to ground
       while the RF drive is still present. As the gate passes about 1.2 V the
       mid node peaks near 0.6 V, so the cascode holds about 2.1 V (2.7 V less
       0.6 V) against its 1.6 V VDB rating at every burst end, and no stress
       row looks at EN falling.
     - serious
     - On EN low the switch drive is stopped first, and the cascode gate is
       pulled down only after the drain swing has decayed.
     - Stress run from EN falling to off with the drive present, at every
       corner.
     - Run on the gate generators with the output stage (``make burst``,
       report "Cascode gate generators and enable sequence", section 8).
       EN falling stops the drive through the enable-path filter, the lv
       gate is released 86 ns to 193 ns later, and the stress stays at 0.947
       or below at every corner and MIM extreme. ``tests/test_off_bench.py``
       runs ff_cold in CI. Its early-release patch does not push the stress
       past 1.0, a listed miss, so the stress row does not catch an early
       release here.
   * - SR2
     - The disabled current is measured without drive, but the row binds with
       the -5 dBm drive present. With EN low, the input match steps 0.316 mW
       up to about 0.56 V peak at a 500 ohm gate, which turns the lv
       preamplifier NMOS on every cycle and can draw hundreds of uA against
       10 uA.
     - serious
     - The preamplifier cascode is mandatory, with its gate grounded while EN
       is low.
     - Off bench run with the -5 dBm drive, its supply current held to 10 uA.
     - Covered on the drive bench. The drawn preamplifier's cascode gate is
       the lv gate GM, which the generators hold at ground while EN is low.
       With the -5 dBm drive at RFIN and EN low, the chain and the stage
       draw 0.05 uA to 0.17 uA at the three corners and 3.79 uA at the
       fast-hot crossing, and the switch gate carries 1.8 mV (``make off``,
       report "Input match, preamplifier and interstage match", section 7).
       ``tests/test_drive_bench.py`` runs ff_cold and the fast-hot crossing
       in CI. The earlier bound, the switch gate driven at full amplitude
       while EN is low, read 38.4 uA at the fast-hot crossing and stays a
       listed miss in ``tests/test_off_bench.py``. The sign-off off bench on
       the stage waits for the stage schematic (row
       ``classe_pa:spec:off_current``).
   * - SR3
     - Drive that starts after EN (for example 1 us later) meets a cascode gate
       that has not lifted, because only the rectified drain swing lifts it. A
       2.6 V drain peak over a mid node near 0.7 V puts 1.9 V on the cascode
       against 1.6 V.
     - serious
     - The cascode gate is lifted independently of the RF drive, or the drain
       swing is limited until the gate has lifted.
     - Stress run that steps the drive on with EN already high.
     - Run on the gate generators with the output stage (``make late``,
       section 9 of the same report). The drive applied 300 ns after EN,
       removed and applied again, settles within 33 ns and stays at 0.998
       of a rating or below at the three corners. The lv gate is up before
       the drive, and the hv gate is pumped from the drive itself. The 0.998
       is the drain to body of M4 at ff_cold, where the regulated lv gate
       peaks at 1.597 V as the drive is stepped on; it is the least margin
       of the generators' runs.
   * - SR4
     - The tran and enable benches take their references from each other. A
       slow bias error (output 3 dB low, recovering with 1 us) passes the
       0.05 dB drift check between two groups of 8 periods, and the enable
       bench then reads 215 ns against a true 1100 ns.
     - serious
     - Drift is judged on the extrapolated remaining error, with the groups at
       least one slowest time constant apart. The tran bench runs until that
       error is below 0.05 dB, whatever its starting state.
     - The rule in ``spokelay/settling.py`` with its tests
       (``tests/test_settling.py``), applied to every steady-state run of
       the enable and drive benches (RV3, section 7).
     - Rule built. The tran bench takes it when the stage schematic exists
       (row ``review:DR11``).
   * - SR5
     - The extraction is held only to wiring capacitance, so strap, via,
       supply and ground resistance can drop out. At 96 mA RMS, 0.6 ohm loses
       5.5 mW and takes PAE at ss_hot from 28 % to about 24.4 %, while a
       capacitance-only netlist still reports 28 %.
     - serious
     - The extracted netlist holds strap, via, supply and ground resistance in
       the high-current paths, lumped per merged group, and that loss is in
       the budget.
     - One high-current path against a hand calculation. PAE row on the
       extracted netlist at ss_hot.
     - Holds on the switch cell. Its wiring resistance costs 0.37 dB of
       output power and 2.5 points of drain efficiency, so ``classe_switch``
       is signed off with ``parasitics = "rc"``. The stage extraction and the
       hand check are not built. Row ``review:SR5``.


3  Change of architecture
=========================

The output-stage study (report "Output-stage operating point study") found
its operating point only with a third device: an sg13_lv_nmos cascode in its
own isolated p-well between the switch and the hv cascode. The plan names
this as the next attempt and requires a review of its own before any layout
follows it. That review was held (Design review of the plan, section 3), and
its findings are in section 4 below. The case that opened it is listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Id
     - Case
     - Why it matters
     - Status
   * - AR1
     - Point C holds its hv cascode gate at 2.71 V, above the drain peak of
       2.1 V to 2.6 V, and its lv cascode gate at 1.38 V, both from ideal
       sources. A peak rectifier from the drain cannot reach the hv level.
     - The bias network decides start-up, the enable time and the disabled
       current, and the worst stress margin is 3.2 %.
     - Closed by the review of the three-device stack, whose findings AR2 to
       AR9 stand in section 4. The generators themselves are AR5.



4  Review of the three-device stack
===================================

The three-device stack of the output-stage study was reviewed with the
project's own runner, adding the parts that the study bench leaves out one
at a time. Its findings are listed below with the test or run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 16 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - AR2
     - The lv cascode's isolated well adds 1.1 to 1.5 pF of isolbox
       junction. With its NWell on the drain, the switch gate-drain voltage
       reaches 1.07 times its rating at tt and 1.10 at ff_cold. No bench,
       extraction or LVS sees the junction, because the layouts draw no
       isolbox recognition.
     - serious
     - The lv well's NWell and nBuLay are tied to VDD. Every isolated well
       is drawn as the kit's isolbox, carried in the schematic and in the
       extraction, and every bench carries the junctions.
     - ``make check-wells`` on ``iso_ring`` and ``classe_switch``, the
       project's extraction with the isolbox, ``tests/test_wells.py`` and
       ``benches/wells/junction_ac.py`` (guard ring note, section 4); the
       MOS match of both cells through the stand-in copies
       ``classe_switch_mos_copy`` and ``iso_ring_mos_copy`` in ``signoff
       run``, with the fault ``cascode_gate_open_cell`` (section 4.1).
     - Wells drawn as isolbox, with the NWell tie a parameter of ``ring.py``
       and of ``classe_switch``. The kit's deck extracts each well as an
       isolbox that matches the schematic and the drawn nBuLay. The
       extraction carries the junction within 0.6 % of the hand value on
       ``iso_ring``. The sign-off LVS refuses the isolbox (rows
       ``classe_pa:lvs:iso_ring`` and ``classe_pa:lvs:classe_switch``, tool);
       copies without the isolbox match every MOS of both cells in the
       same run.
       The fourth search carries both junctions in every run, the lv well
       on VDD and the hv well on the drain, and prints the largest forward
       bias (report "Output-stage operating point study", section 9). On
       VDD the hv well's junction conducts (0.58 V to 1.04 V forward at
       point C), so the hv well stays on the drain.
   * - AR3
     - With every known loss counted, the PAE of point C at ss_hot falls
       from 30.3 % to 24.0 % against 25 %.
     - serious
     - The search is repeated with every loss in its bench and accepts a
       point only with 2 points of PAE margin at ss_hot and the stress
       margins of section 3.2 of the plan.
     - ``study.py search`` and ``study.py accept`` on the full bench
       (``tests/test_study_full_bench.py`` runs it at one corner and holds
       the acceptance limits either side).
     - Point C on the full bench reads 24.3 % at ss_hot with the high MIM
       extreme. Point D of the fourth search reads 29.6 % there and meets
       every condition of the acceptance, with 0.02 dB of output power
       margin at ss_hot (study report, section 9.3). The
       PAE row on the extracted stage waits for the stage
       (``classe_pa:spec:pae``).
   * - AR4
     - A drive that ramps while the lv cascode gate still rises puts the lv
       cascode at up to 1.2 times its VDS rating at ff_cold.
     - serious
     - Both cascode gates come up first, the drive starts only once the lv
       gate is in its window, and the lv gate is released after the swing
       has decayed.
     - The enable bench and the burst-end run of the gate generators.
     - The drive starts from the enable-path filter only once a comparator
       has read the lv gate past about 1.25 V, inside its window, and
       ``make enable`` reads a start-up stress of 0.963 at most at the three
       corners with both MIM extremes and 0.975 at the fast-cold 1.26 V
       crossing (report "Cascode gate generators and enable sequence",
       section 3; ``tests/test_enable_bench.py`` in CI). The lv gate bench
       reads the drive starting 38 ns to 46 ns after the lv gate has entered
       its window at every corner, crossing and supply (same report,
       section 4.1; ``tests/test_lv_gate_bench.py`` in CI).
       At burst end the lv gate is released 86 ns to 193 ns after EN falls,
       once the drive has decayed, with the stress at 0.947 or below (same
       report, section 8).
   * - AR5
     - The hv gate window at point C is about 0.1 V wide, and a gate that
       follows the drain amplitude or the supply leaves it at ff_cold or at
       the fast-cold 1.26 V crossing.
     - serious
     - Regulated generators whose spread lies inside the window that the
       search states for each gate.
     - The generators swept over supply, corners and crossings.
     - Swept by ``make levels`` and ``make lv-gate`` (report "Cascode gate
       generators and enable sequence", sections 4 and 4.1). The lv gate,
       regulated by a shunt on a bandgap reference, lies at 1.329 V to
       1.356 V, inside 1.23 V to 1.45 V at every point, and
       ``tests/test_lv_gate_bench.py`` runs that sweep in CI with a planted
       divider fault. The hv gate leaves 2.70 V to 3.00 V at slow_cold, at
       slow_best_pass with 1.14 V and at fast_hot with 1.26 V; a regulated
       hv clamp was tried and not kept (rows ``review:AR5``,
       ``study:hv_gate_window``).
   * - AR6
     - The switch gate peaks at exactly 1.5 V, and a fixed-bias preamplifier
       gives 1.3 to 1.7 times the amplitude at ff_cold.
     - serious
     - The amplitude is set at ff_cold with margin by compression or a
       limit, and the search takes each corner's amplitude from the
       preamplifier's model; 15 % more drive at ff_cold stays within the
       ratings.
     - The full bench's drive spread and the ``overdrive`` runs of
       ``study.py accept``.
     - In part. The drawn preamplifier is compressed, and the drive bench
       holds the switch gate at 0.690 V to 0.793 V over the corners and MIM
       extremes, 0.728 V to 0.804 V with the source amplitude 15 % either
       way at ff_cold, with the stress at 0.950 or below (``make drive``,
       report "Input match, preamplifier and interstage match", sections 4
       and 6). At the fast-cold 1.26 V crossing the stage reads 1.004 (row
       ``review:AR6``).
   * - AR7
     - The fast-hot 1.14 V and fast-cold 1.26 V crossings read 0.977 and
       1.012 with inductor2 and the VDD-tied well.
     - minor
     - The crossings are run on every accepted point, at most 1.0.
     - The ``crossing`` runs of ``study.py accept``.
     - In the acceptance. Point D reads 0.960 at most at the crossings.
       Row ``study:crossings`` stays until the stage itself runs them.
   * - AR8
     - A switch halved in width still gives 13.26 dBm at ss_hot.
     - minor
     - The switch-width fault states its cut, from the output power against
       the cut at every corner.
     - The cut sweep at the accepted point.
     - Recorded at point D: one half gives 12.1 dBm at ss_hot, one quarter
       fails at every corner (study report, section 9.4). The fault comes
       with the tran bench (row ``fault:switch_width_cut``).
   * - AR9
     - A generator device on the hv gate node sees up to 3.6 V, and the
       stress reader refuses PMOS.
     - minor
     - The generators are held to the stack's ratings and the stress reader
       reads the PMOS cards.
     - The stress reader's PMOS tests and the generator benches.
     - Covered. The stress reader holds each PMOS to its own card
       (``tests/test_stress.py``), and the enable bench reads every
       generator device with the stack. The discharge NMOS M8 is the
       generators' most stressed device, at up to 0.93 of its drain-body
       rating at the corners at start-up.


5  Random draw of the own checks
================================

The strap check and the ring check were scored on a random draw with a
fixed seed at the review of the three-device stack. The strap check caught
29 of 30 straps narrowed just past their rule or left one via short, and
the ring check 20 of 20 gaps. The survivors are listed below with the
repair and the tests that now hold each one.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 16 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RD1
     - A source trunk of ``classe_switch`` left with 34 of the 35 Via4 that
       its current needs passed, reading 50, because the body-tap Via4
       under the trunk were counted.
     - serious
     - Cuts are counted joint by joint, only inside the overlap where the
       current crosses to the next metal and only where both metals are
       drawn, against the current of that joint.
     - ``tests/test_checks.py``: ``test_source_trunk_joint_one_via4_short``,
       ``test_source_trunk_left_under_its_current_by_one_via4``,
       ``test_cuts_outside_the_joint_box_do_not_count``.
     - Repaired. The drawn joint at x 11.66 reads 11 of 12 and fails, and
       12 of 12 passes.
   * - RD2
     - A band-to-trunk junction left with one Via4 passed, because Via4
       were counted over the whole trunk box.
     - serious
     - Each band carries one Via4 joint for each trunk it feeds, at that
       trunk's share of the band current.
     - ``tests/test_checks.py``: ``test_band_to_trunk_joint_left_with_few_via4``
       (1, one short and just enough),
       ``test_least_spare_joint_is_reported_in_both_orders``.
     - Repaired.
   * - RD3
     - A 45 degree notch to 0.97 of the needed width passed on a trunk, a
       band and the VSS bus, because the width was probed only between
       vertex positions and read the drawn width less half the notch depth.
     - minor, every generator draws rectangles today
     - The strap is cut into slabs at every vertex position along the path,
       and each piece is read at both ends of its slab and where two pieces
       cross, which gives the narrowest width exactly.
     - ``tests/test_checks.py``: ``test_sloped_notch_on_a_drawn_strap``
       (0.97 fails and 1.02 passes on all three straps),
       ``test_sloped_notch_reads_its_tip``,
       ``test_sloped_notch_on_a_horizontal_band``,
       ``test_crossing_pieces_read_where_they_cross``.
     - Repaired. A band split into two parallel lines is still read as its
       widest line, a known limit held by
       ``test_split_band_reads_its_widest_line``.
   * - RD4
     - A 1 by 1 um hole in the nBuLay between the NWell ring and the guarded
       area passed, because only the ring band and the guarded box were
       tested.
     - serious, the hole joins the isolated p-well to the substrate
     - The nBuLay must cover the whole area inside the outer edge of its
       NWell ring.
     - ``tests/test_rings.py``: ``test_nbulay_hole_between_ring_and_guarded_box``
       (the hole beside the tap and one grid step inside the outer edge
       fail, a hole just outside passes).
     - Repaired.


6  Review after step 4a
=======================

Three findings were made after the operating point of step 4a was accepted.
Each is listed below with its failing case and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 16 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - LV1
     - Since the wells are drawn as the kit's isolbox, the sign-off run
       refuses the schematics of ``iso_ring`` and ``classe_switch``, so
       nothing of either cell is compared and an opened hv cascode gate in
       ``classe_switch`` passes CI.
     - serious
     - Copies of both cells without the isolbox marker and line
       (``classe_switch_mos_copy``, ``iso_ring_mos_copy``) are compared by
       the sign-off run as stand-ins. The 'tool:' rows of the two cells stay.
     - ``signoff run`` LVS of both copies, the fault
       ``cascode_gate_open_cell`` (``tests/faults/cascode_gate_open.patch``)
       and ``tests/test_moscopy.py`` (guard ring note, section 4.1).
     - Repaired. Every MOS of both copies matches, and the cut GC bus fails
       the copy's LVS.
   * - LV2
     - Point D meets the acceptance with 0.02 dB of output power at ss_hot,
       so the hv gate window is under 0.14 V wide about 2.86 V. A generator
       spread of 0.07 V either way over corners and mismatch leaves it.
     - serious
     - The stage schematic reads the margins with the drawn generators, and
       the point is searched again with their spread in the bench if it
       fails.
     - Not yet covered. It waits for the gate generators and the stage
       schematic (``cell:gate_generators``, ``cell:stage_schematic``).
     - Open.
   * - LV3
     - Two filament computations of the same drawn spiral differ by 3 % in
       L and 13 % in R at 2.45 GHz, and neither is shown converged. The
       model fitted to the wrong one moves the spiral loss by 10 %, more
       than point D's margin.
     - serious
     - Exact cases (bars, an opposite pair, a square loop) against a 2D
       cross-section solution and closed forms, a refinement study of the
       DC feed, and the crowding fit carried to converged figures.
     - ``tests/test_filament_exact.py``, ``benches/spiral/exact_cases.py``,
       ``benches/spiral/refine_feed.py``, ``benches/spiral/correct_grid.py``
       and ``tests/test_inductor_field.py`` (report "Spiral inductors and
       their model", section 4.4).
     - Repaired. The project's computation converges to 1.434 ohm at
       2.45 GHz, 10.6 % below the review's R. The refitted model raises
       point D's spiral loss by 4 % to 6 %, and point D misses its output
       power margin by 0.02 dB (row ``study:point_d_acceptance``).


7  Review after steps 4b and 4c
===============================

The gate generators and the drive chain were reviewed once they were drawn,
and four of the findings came from runs made beside the review: a numpy
reading of the drive bench's waveforms, an axisymmetric reference for the
spirals and a random draw against the layout checks. Each finding is listed
below with its failing case and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 26 16 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RV1
     - The pull-down M4 and the shunt M52 are hv NMOS with their body on VSS
       and their drain on the lv cascode gate, which carries about 0.17 V of
       carrier ripple. Their drain-to-body voltage reads 0.992 of its rating
       at ff_cold with the drawn chain, 1.003 at the fast-cold 1.26 V
       crossing and 1.011 with the level 30 mV high.
     - serious
     - The DC-only parts of the lv gate (shunt, pull-down, divider) and the
       pump sit on an inner node behind 2 kohm, with 2 pF on that node, so
       the carrier ripple on GM reaches them 31 times smaller.
     - Cold starts of ``make drive`` at the corners and crossings with the
       drawn chain, read over the whole run: M4's drain to body reads 0.896
       at most, at the fast-cold crossing with 1 dB more drive. The 40
       mismatch samples of ``make mismatch`` read 0.904 at most, and
       ``make burst`` and ``make late`` 0.931 at most on any pair (report
       "Cascode gate generators and enable sequence", section 10.3, runs at
       aaba161).
     - Repaired.
   * - RV2
     - Twelve fixed-seed mismatch samples of the lv gate at ff_cold read
       1.283 V to 1.484 V, a sigma of 53 mV, against the window of 1.23 V to
       1.45 V. The bandgap's pair and mirrors are 4 by 1 um and its pnp
       ratio is one device against one.
     - serious
     - The bandgap's mirrors and pair and the regulator's pair at four
       times the area, sized from a hand analysis with the kit's Pelgrom
       parameters (40.7 mV before, 21.3 mV after at ff_cold); the pnp ratio
       as eight unit devices around Q1 in a 3 by 3 array.
     - ``tests/test_pelgrom.py`` (the kit's parameters, a garbled or
       missing parameter failing, both orders of a pair's halves, four
       times the area halving the pair and mirror terms) and ``make
       mismatch``: 20 seeds at ff_cold and at ss_hot with every kit mismatch
       library and the drawn chain, every sample inside both windows and at
       most 0.942, the lv gate's sigma 17.6 mV and 15.4 mV (report "Cascode
       gate generators and enable sequence", sections 10.1 and 10.2, runs at
       aaba161).
     - Repaired for the schematic. The common centroid is drawn in step 5d.
   * - RV3
     - The settling rule of 8 against 8 periods passes while the hv gate
       still rises by 20 mV per 100 periods after 1000 periods. The enable
       and drive references of 1000 periods read the hv gate 40 mV to 55 mV
       below its level and the output power 0.04 dB low (ss_hot with the
       high MIM extreme, one run of 2500 periods of each bench made for
       the repair and not kept as a bench).
     - serious
     - Every steady-state run is held to the local rule and to the change
       still to come, extrapolated from its last three groups of 100 periods
       for the envelope and both gate averages, at most 0.05 dB and 5 mV.
       A cold run takes 2400 periods. CI starts its runs from the node
       levels of those cold runs, 400 periods each, and a short form is used
       only where ``make precharge`` has shown it within 0.05 dB and 5 mV of
       the cold one.
     - ``tests/test_settling.py`` (a creep of 20 mV per 100 periods fails,
       a change of 4.9 mV still to come passes and 5.1 mV fails, a run too
       short for the groups fails), ``tests/test_precharge.py``, and the
       comparison in ``benches/precharge.json``.
     - Repaired for the enable and drive benches. The tran bench takes the
       same rule when the stage schematic exists.
   * - RV4
     - The drive bench took the input power as the mean of v x i at RFIN.
       The preamplifier sends harmonics back into the source, so the gain
       read 0.08 dB (ss_hot) to 0.10 dB (tt) high.
     - moderate
     - The input power is the power at the fundamental, from the phasors of
       the RFIN voltage and the source current.
     - ``tests/test_waveform.py``: a synthetic case with a harmonic sent
       back, and an ngspice hand case of a 50 ohm source into 100 ohm with
       4 mA at twice the carrier injected at the port (0.200 mW at the
       fundamental, 0.022 mW as the mean of v x i).
     - Repaired. The drive chain note's gain is read again with it
       (report "Input match, preamplifier and interstage match", section 4).
   * - RV5
     - The filament computation gives every strip the length of the
       track's centreline, so the shorter inner path of a bend is lost and
       R at 2.45 GHz reads 5 % to 13 % low.
     - serious
     - Strips that follow the drawn edges, the ring as an exact case, the
       crowding refitted and the point judged again.
     - Not yet covered. The spiral crowding repair.
     - Open.
   * - RV6
     - The ring oscillator of the lv gate pump runs free at 130 MHz to
       242 MHz, its harmonics fall inside the band, and no bench reads the
       spurs on the output.
     - serious
     - The largest spur from 2.0 GHz to 3.0 GHz is the project's own figure,
       held to -45 dBc. The lv gate filter of RV1 puts the pump's ripple on
       GM 20 times lower, so the pump runs on. The ring goes in its own
       guard ring in the layout.
     - ``tests/test_drive_bench.py`` holds the spur of each CI run (three
       corners, three band frequencies) to -45 dBc, and
       ``tests/test_spectrum.py`` the figure itself (a spur just past and
       inside the limit, two spurs in both orders, tones outside the band,
       a garbled record failing). ``make spurs`` reads -67.4 dBc at most and
       checks the clock's sideband against a known ripple injected on the
       lv gate, within 3.3 dB (report "Cascode gate generators and enable
       sequence", section 10.4, runs at aaba161).
     - Repaired for the schematic. The guard ring waits for step 5d
       (``cell:gate_generators``).
   * - RV7
     - CI on a fresh clone of a16af1c took 42.7 minutes on 8 cores and
       46.2 minutes on 2 cores with schematic benches alone, over the plan's 40 minutes before a single
       stage bench. Pools took fixed counts of 4 to 9 workers.
     - serious
     - A budget for each part of CI, printed by ``.ci/run`` and recorded in
       the README. Every pool takes its size from the cores that the process
       may use. Each figure is simulated once in a session, and the
       steady states start precharged.
     - ``.ci/run`` (wall time of each part), ``tests/test_pool.py``,
       ``tests/stage_runs.py`` (the runs that the tests share) and the
       README's budget table.
     - Repaired (README, section 5).

One minor finding came from the random draw. The ring check flags a notch
cut into the nBuLay from outside the NWell ring that leaves 1.36 um of
nBuLay under the NWell band, where the kit asks for 0.62 um (RD5), because
it holds the plate layers to the whole outer box. It is not yet covered and
stays open with the ring check's next change.
