# spokelay

spokelay is a Python library of layout primitives for 2.4 GHz power stages on
the IHP SG13G2 process. It draws what a generic analog placer draws badly: a
switch of a few millimetres of gate width as an array of fingers whose drain
and source straps are sized to the process's DC current limits, MIM arrays,
isolated guard rings, and spiral inductors that carry their own model. The
library is proved by `classe_pa`, a two-stage Class E amplifier for the 2402
to 2480 MHz band that a duty-cycled radio keys on for each burst.

The output device of the stage is point D of the sizing table, a switch
under an lv cascode on the regulated lv gate and an hv cascode on the hv
gate. That three-device stack is not drawn yet.

The switch cell drawn so far is `classe_switch`, the first-cut two-device
cell: a 1.5 mm sg13_lv_nmos switch under a 1.5 mm sg13_hv_nmos cascode. The
cascode sits in an isolated p-well (nBuLay with an NWell ring tied to the
drain, drawn as the kit's isolbox) whose body tap ring is on the mid node,
and a substrate ring on VSS surrounds the cell. On the hv gate level that
the gate generators hold for point D's stack, its mid node rises so far
that its lv switch exceeds its drain-to-source rating.

## 1 Set-up

Two commands serve a fresh machine. Both create a virtual environment in
`.venv` and install the Python packages into it.

| Command | What it does |
| --- | --- |
| `make` | builds the sizing table and every layout and netlist from source, then runs `signoff run signoff/classe_pa.toml` |
| `make test` | builds, runs pytest, the strap current check, the ring check and the well check, then the same sign-off run |

Where the environment sets no `PDK_ROOT`, the Makefile takes `/opt/pdk`, as
`.ci/run` does, and its first line says which it used. Where it sets no
`HOME`, the Makefile takes `build/home`, because Magic crashes without one.
Both commands work under `env -i PATH=/usr/bin:/bin:/usr/local/bin`.

## 2 Tools

The tools below must be on the machine. They are not installed by the
project.

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: kit DRC and LVS, extraction, benches over corners and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. |
| IHP SG13G2 PDK under `$PDK_ROOT` | device generators, models, DRC and LVS decks |
| Magic | device cells from the kit's generators, wiring extraction of cells that hold spirals |
| KLayout and its Python module | drawing through klayout.db, SG13_dev PCells as the fallback, the kit's LVS deck on spirals |
| xschem | schematics, netlisted in batch with the kit's xschemrc |
| ngspice 45 | simulation with the kit's .spiceinit |

The Python packages are numpy, scipy, spicelib, gdstk, klayout and pytest,
all served by PyPI under those names.

## 3 Layout

The package and the design files are laid out as below.

| Path | Contents |
| --- | --- |
| `spokelay/kit.py` | SG13G2 layers, drawing rules, metal and via DC current limits |
| `spokelay/devices.py` | MOS cells from Magic's generators, KLayout PCells as the fallback |
| `spokelay/switch.py` | multi-finger switch array with current-rated straps, trunks and gate path |
| `spokelay/geometry.py` | boxes, cut arrays and via stacks in um |
| `spokelay/checks.py` | strap current check of a drawn layout against its strap table, gate path included, and the ring continuity check against a ring table |
| `spokelay/ring.py` | isolated NMOS guard ring (body tap, NWell ring and tie, nBuLay, isolbox recognition) and substrate ring |
| `spokelay/wells.py` | isolated wells against the kit deck's isolbox and the schematic, and the well junction from the kit's cards |
| `spokelay/moscopy.py` | stand-in copies of the isolated-well cells without the isolbox (gdstk on the layout, spicelib on the netlist), which sign-off's LVS matches while it refuses the isolbox |
| `spokelay/kitdeck.py` | netlist extraction by the kit's KLayout LVS deck |
| `spokelay/mim.py` | MIM capacitor arrays of cap_cmim units sized from the kit model's area and perimeter terms, plates and cuts rated for the RF current, optional substrate ring |
| `spokelay/netcheck.py` | check of a netlisted schematic |
| `spokelay/sizing.py` | Class E, series resonator, L and pi match, cascode divider and transformer relations, and the sizing table with the accepted operating point |
| `spokelay/stress.py` | NMOS and PMOS ratings read from the kit's model cards, peak terminal voltages of every MOS against them |
| `spokelay/envelope.py` | fundamental envelope per RF period and the settle time against a reference amplitude |
| `spokelay/waveform.py` | numpy FFT figures from ngspice waveform files: output, input and supply power, PAE, gain, second harmonic |
| `spokelay/spectrum.py` | windowed spectrum of a record, the output's largest spur from 2.0 to 3.0 GHz against its -45 dBc limit, and the spur that a ripple gives on a known sensitivity |
| `spokelay/pelgrom.py` | the kit's MOS and rppd mismatch parameters, Pelgrom's law, and the hand sigma of the lv gate level |
| `spokelay/spice.py` | ngspice run folders with the kit's models, one thread, and the figures a deck prints |
| `spokelay/files.py` | sizes files, JSON tables and layouts read with clear errors |
| `spokelay/spiral.py` | symmetric octagonal or square spirals on TopMetal2 with the kit's inductor recognition layers |
| `spokelay/inductor.py` | spiral geometry read back from the GDS, the inductor model (drawn-path or current-sheet DC inductance, crowding sections, corner and temperature) and the `inductor2` subcircuit |
| `spokelay/greenhouse.py` | second method: partial self and mutual inductances of the drawn segments |
| `spokelay/filament.py` | filament (PEEC) network of the drawn path, strips across and layers through each track: R and L against frequency |
| `spokelay/section.py` | two-dimensional cross-section R and L of rectangular bars, the converged reference of the filament computation |
| `spokelay/stage.py` | corners and crossings, the operating point and its wells, spirals and wiring, the stack and output network written once for every bench, the bench with the gate generators, and the internal nodes of a cell |
| `spokelay/settling.py` | settling rule of every steady-state run: the last two groups of 8 periods, and the change still to come extrapolated from the last three groups of 100 periods |
| `spokelay/precharge.py` | precharged starts of the steady-state runs: node levels of a cold run, raised by their fall in a probe run, and the short form against the cold one |
| `spokelay/pool.py` | worker pools sized to the cores that the process may use |
| `spokelay/resistance.py` | lumped resistance of an extracted net between its sources and sinks, and the strap table's resistances |
| `spokelay/correction.py` | converged cross-section factors that carry the filament grid to the converged computation |
| `spokelay/schematic.py` | xschem pages written from a part table |
| `spokelay/extract.py` | extraction of a cell that holds spirals or isolated wells: Magic on the wiring, the spiral model between the spiral's nets, the kit's isolbox between the well's nets |
| `design/models/` | generated `inductor2` subcircuit, included by sign-off |
| `design/classe_pa/` | sizing input and its generated table, sizes, layout script and xschem schematic of `classe_switch`, xschem schematic of the cascode gate generators with the enable network (`gate_generators`, generated by `gate_generators.py`), xschem schematics of the drive chain (`input_match`, `preamplifier` with its bias and enable, `interstage_match`, generated by `drive_chain.py`); `make schematics` writes the generated ones |
| `design/primitives/` | primitives laid out alone for sign-off (`switch_array`, `spiral_feed`, `iso_ring`, `mim_array`) |
| `benches/cost/` | cost per RF period of an extracted cell |
| `benches/gate/` | lumped gate resistance of an extracted cell |
| `benches/wiring/` | lumped drain, source and mid wiring resistance of the extracted switch cell, its scaling rule and the sizes of the grown cells that check it (`make wiring`, report "Drain, source and mid wiring of the switch cell") |
| `benches/enable/` | EN step of the output stage with the gate generators, settle time and start-up stress, the gate levels over supply, corners and crossings, the disabled stage, burst end and a late drive, the lv gate regulator alone and the hand mismatch sigma of its level (`make enable`, `make enable-fault`, `make levels`, `make off`, `make burst`, `make late`, `make lv-gate`, `mismatch_hand.py`, report "Cascode gate generators and enable sequence") |
| `benches/drive/` | the drawn drive chain into the output stage with its gate generators: gate amplitude, preamplifier power and stress at two drive levels, input and interstage reflection over the band, the output's largest spur, start-up stress from a cold start, fixed-seed mismatch samples of the generators, and the disabled stage with the drive at RFIN (`make drive`, `make reflection`, `make mismatch`, `make spurs`, `make off`, report "Input match, preamplifier and interstage match", whose tables `note_tables.py` writes from the runs); CI runs the band at the three corners with the low MIM extreme |
| `benches/precharge.json` | node levels of the precharged starts that CI reads, with each short form against its cold run, generated by `make precharge` |
| `benches/wells/` | AC bench of the isolated-well junction of an extracted cell |
| `benches/spiral/` | AC bench of the DC-feed spiral, the filament grid carried to converged cross-sections, the fits behind the inductor model, the exact cases and the refinement study of the filament computation, and the figures of the report "Spiral inductors and their model" |
| `benches/study/` | studies run outside CI: the second review cases and the output-stage operating point with its full bench, search and acceptance (`output_stage/`, report "Output-stage operating point study") |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted patches |
| `doc/` | design review table and reports |

## 4 Open items

`signoff/pending` lists one row for every item of the specification that is
not yet built or met. CI prints it at the end of every run.

## 5 CI budget

`.ci/run` prints the wall time of each part at its end, from
`build/ci_times.txt`, which `make test` writes. The plan holds CI to
40 minutes on 2 cores. The table below sets the plan's share of each part
beside one fresh-clone run of commit b11af99 on 2026-12-23 under
`taskset -c 0,1`, with an empty HOME.

| Part | Share on 2 cores | b11af99 |
| --- | --- | --- |
| build from source | 5 min | 0.5 min |
| pytest | 12 min | 24.0 min |
| own layout checks | 2 min | 0.2 min |
| `signoff run` | 20 min | 0.6 min |
| whole of `.ci/run` | 40 min | 25.2 min |

A fresh-clone run of commit aaba161, which added the spur figure to the
drive runs, took 25.9 minutes under the same conditions, 24.7 of them in
pytest, while other runs shared one of its cores.

The same run of commit a16af1c, before this budget, took 39.7 minutes on
the same cores of this machine, 38.1 of them in pytest. pytest is over
its share because the stage benches still run there, on the drive chain
and the stand-in drive, until the stage schematic lets `signoff run` take
them. Its bench runs start together when the session starts
(`tests/stage_runs.py`), so both cores stay busy. In that run pytest
waited 14.4 minutes for the drive runs at the first drive test and
6.1 minutes more for the EN steps.

### 5.1 Runs that CI shares

Each figure is simulated once in a CI session, and no figure that CI gated
before this budget has left pytest. The runs changed as listed below.

| Figure | Before | Now |
| --- | --- | --- |
| EN step at four corner and MIM pairs | each step with its own reference of 1000 periods from a cold start | one reference of 400 periods from a precharged start for each pair, shared by every step there |
| tenfold enable-path fault at ss_hot, high MIM | its own reference of the clean generators, 1000 periods | the clean reference of the EN step at the same pair |
| drive band, three corners and frequencies | 1000 periods from a cold start | 400 periods from a precharged start |
| burst end and its early-release fault | 1000 periods of burst from a cold start, not judged before EN fell | 400 periods from a precharged start, held to the settling rule before EN falls |
| lv gate sweep, disabled stage, forced drive and leakage fault | their own runs | the same runs, started with the others |

A precharged start takes the node levels that a cold run of 2400 periods
settled at, each raised by the fall that a probe run from that level shows
in its first periods, from `benches/precharge.json`. `make precharge`
writes that table and compares the short form with the cold one over the
last 96 periods of each (15 cases of three runs, 19 minutes on 7 cores).
In its run on 2026-12-23 with the generators of commit aaba161 every CI
case held within 0.05 dB and 5 mV: the output power within 0.002 dB, the hv
and lv gates within 0.3 mV, the reflections within 0.010 dB and the stress
within 0.0006 of a rating. The table refuses a short form that departed,
and the settling rule still judges every run, so a precharge left behind
by a change of the design fails CI and is written again by
`make precharge`.

### 5.2 Full forms outside CI

The full forms for the datasheets stay make targets outside CI. Their cost
on 2 cores below is the periods they run times 0.115 s a period on one
core for the drive bench and 0.10 s for the stand-in drive, split over two
cores.

| Target | Runs | Cost on 2 cores |
| --- | --- | --- |
| `make enable` | 11 references of 2400 periods and 11 steps of 600 ns | 36 min |
| `make enable-fault` | 6 references and 6 steps of 1500 ns | 30 min |
| `make levels` | 24 references | 48 min |
| `make burst` | 6 runs of 2400 periods and 500 ns | 18 min |
| `make late` | 3 references and 3 runs of 1100 ns | 13 min |
| `make off` | 12 runs of 160 periods | 2 min |
| `make lv-gate` | 24 runs of the generators alone | about 4 min |
| `make drive` | 26 runs of 2400 periods | 60 min |
| `make reflection` | 18 runs of 2400 periods | 41 min |
| `make precharge` | 15 cold runs, probes and short forms | 41 min |
| `make mismatch` | 40 cold runs of 2400 periods with the kit's mismatch | 100 min (203 core-minutes at aaba161) |
| `make spurs` | 9 precharged runs and 9 more with a ripple injected on the lv gate | 8 min (15.5 core-minutes at aaba161) |

### 5.3 The stage benches of step 4d

A period of the drive bench, which holds every part of the stage (the
generators, the drive chain and the stack with kit MIMs, inductor2 spirals
and isolbox wells), costs 0.115 s on one core: 35.0 s for 300 periods
against 12.0 s for 100, medians of three runs of the tt deck on one core
of this machine. The stage schematic's netlist holds the same devices, so
its sign-off benches are planned at that cost below.

| Bench | Runs | Periods |
| --- | --- | --- |
| tran | 3 corners, precharged | 1200 |
| mismatch | 5 samples at tt, precharged from the tt levels, 600 periods each | 3000 |
| enable | 3 corners, steps of 600 ns, references shared with tran | 4410 |
| off | 3 corners of 160 periods | 480 |
| switch width cut | 3 corners of 800 periods | 2400 |
| shunt capacitor halved | 3 corners of 800 periods | 2400 |
| enable-path capacitor tenfold | 3 corners, steps of 600 ns, clean references | 4410 |
| all | | 18300 |

That is 35 core-minutes, 17.5 minutes on 2 cores if `signoff run` runs the
benches two at a time, inside its share of 20 minutes. The tenfold fault
reads its settle time within the 600 ns window, where the envelope has not
entered the band and the row fails by the window's length. A run of the
fault at 1500 ns at each corner would add 6600 periods and leave the share.
The pytest runs of the drive and enable benches give way to these once the
stage schematic exists.
