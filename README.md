# spokelay

spokelay is a Python library of layout primitives for 2.4 GHz power stages on
the IHP SG13G2 process. It draws what a generic analog placer draws badly: a
switch of a few millimetres of gate width as an array of fingers whose drain
and source straps are sized to the process's DC current limits, MIM arrays,
isolated guard rings, and spiral inductors that carry their own model. The
library is proved by `classe_pa`, a two-stage Class E amplifier for the 2402
to 2480 MHz band that a duty-cycled radio keys on for each burst.

The first cell of the stage is `classe_switch`: a 1.5 mm sg13_lv_nmos switch
under a 1.5 mm sg13_hv_nmos cascode. The cascode sits in an isolated p-well
(nBuLay with an NWell ring tied to the drain, drawn as the kit's isolbox)
whose body tap ring is on the mid node, and a substrate ring on VSS
surrounds the cell.

## 1 Set-up

Two commands serve a fresh machine. Both create a virtual environment in
`.venv` and install the Python packages into it.

| Command | What it does |
| --- | --- |
| `make` | builds the sizing table and every layout and netlist from source, then runs `signoff run signoff/classe_pa.toml` |
| `make test` | builds, runs pytest, the strap current check, the ring check and the well check, then the same sign-off run |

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
| `spokelay/spice.py` | ngspice run folders with the kit's models, one thread, and the figures a deck prints |
| `spokelay/files.py` | sizes files, JSON tables and layouts read with clear errors |
| `spokelay/spiral.py` | symmetric octagonal or square spirals on TopMetal2 with the kit's inductor recognition layers |
| `spokelay/inductor.py` | spiral geometry read back from the GDS, the inductor model (drawn-path or current-sheet DC inductance, crowding sections, corner and temperature) and the `inductor2` subcircuit |
| `spokelay/greenhouse.py` | second method: partial self and mutual inductances of the drawn segments |
| `spokelay/filament.py` | filament (PEEC) network of the drawn path, strips across and layers through each track: R and L against frequency |
| `spokelay/section.py` | two-dimensional cross-section R and L of rectangular bars, the converged reference of the filament computation |
| `spokelay/extract.py` | extraction of a cell that holds spirals or isolated wells: Magic on the wiring, the spiral model between the spiral's nets, the kit's isolbox between the well's nets |
| `design/models/` | generated `inductor2` subcircuit, included by sign-off |
| `design/classe_pa/` | sizing input and its generated table, sizes, layout script and xschem schematic of `classe_switch`, xschem schematic of the cascode gate generators with the enable network (`gate_generators`, generated by `gate_generators.py`), xschem schematics of the drive chain (`input_match`, `preamplifier` with its bias and enable, `interstage_match`, generated by `drive_chain.py`); `make schematics` writes the generated ones |
| `design/primitives/` | primitives laid out alone for sign-off (`switch_array`, `spiral_feed`, `iso_ring`, `mim_array`) |
| `benches/cost/` | cost per RF period of an extracted cell |
| `benches/gate/` | lumped gate resistance of an extracted cell |
| `benches/wiring/` | lumped drain, source and mid wiring resistance of the extracted switch cell, its scaling rule and the sizes of the grown cells that check it (`make wiring`, report "Drain, source and mid wiring of the switch cell") |
| `benches/enable/` | EN step of the output stage with the gate generators, settle time and start-up stress, the gate levels over supply, corners and crossings, the disabled stage, burst end and a late drive, and the lv gate regulator alone (`make enable`, `make enable-fault`, `make levels`, `make off`, `make burst`, `make late`, `make lv-gate`, report "Cascode gate generators and enable sequence") |
| `benches/drive/` | the drawn drive chain into the output stage with its gate generators: gate amplitude, preamplifier power and stress at two drive levels, input and interstage reflection over the band, and the disabled stage with the drive at RFIN (`make drive`, `make reflection`, `make off`, report "Input match, preamplifier and interstage match"); CI runs the band at the three corners with the low MIM extreme |
| `benches/wells/` | AC bench of the isolated-well junction of an extracted cell |
| `benches/spiral/` | AC bench of the DC-feed spiral, the filament grid carried to converged cross-sections, the fits behind the inductor model, the exact cases and the refinement study of the filament computation, and the figures of the report "Spiral inductors and their model" |
| `benches/study/` | studies run outside CI: the second review cases and the output-stage operating point with its full bench, search and acceptance (`output_stage/`, report "Output-stage operating point study") |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted patches |
| `doc/` | design review table and reports |

## 4 Open items

`signoff/pending` lists one row for every item of the specification that is
not yet built or met. CI prints it at the end of every run.
