# ensemble-loops

ensemble-loops is a Python library of SKY130 layout primitives for current-mode translinear circuits on the 3.3 V/5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1), and the trimmed blocks that are built from them. The first block is a trimmed multiplier/divider with I_OUT = I_A I_B / I_C. Its loop of four subthreshold nfets obeys I_A I_B = I_C I_OUT whatever the slope factor is, because every loop device sits in its own deep n-well with its body tied to its source. An 8-bit single-slope ADC and further cells follow.

Four primitives are drawn and signed off so far.

| cell | contents | datasheet |
| --- | --- | --- |
| translinear_quad | four nfet_g5v0d10v5 loop devices (A, B, C, OUT), each split into units in an order that cancels a linear gradient across the loop, units of one device side by side in a p-well of their own with body tied to source, all p-wells in one deep n-well and parted by n-well strips, and a dummy at every row end in the p-well beside it | doc/translinear_quad.md |
| cascode_mirror | pfet_g5v0d10v5 mirror legs of equal units in a common-centroid order inside an n-well ring, with dummies at the row ends, and two cascodes, each in an n-well ring on its own source (a library cell, no longer used by the block) | doc/cascode_mirror.md |
| trim_dac | the block's output array: the mirror's input leg of 135 units, a base leg of 120 units and binary segments of 1 to 16 units switched by TRIM0 to TRIM4, in eleven rows around one centre in one n-well ring with a dummy at every row end, and the two cascodes in n-well rings on their own sources | doc/trim_dac.md |
| guard_ring | deep n-well ring for nfets in an isolated p-well, or one deep n-well with several p-well holes, each with its own p+ tap ring; p+ tap ring for nfets on the substrate; n-well ring with n+ tap for pfets; chosen by type | doc/guard_ring.md |

The block muldiv is drawn as an xschem schematic from its hand sizing (doc/sizing.md). Its layout is generated from the same design object: the primitives and the cells of several devices are placed as the predicted floorplan places them, and the block is wired over the cells in metal 4 and metal 5. The benches run on the extracted block at every corner (doc/muldiv.md).

Each primitive is a Python class that reads a TOML parameter set (params/), checks every key against its range, every length against the 5 nm grid and every device against the latch-up reach of its p+ tap, draws its devices with Magic's sky130 generator, and places, wires and labels them with klayout.db. The same parameter set writes the SPICE subcircuit that is the cell's LVS reference.

## 1. Tools

The flow runs on the tools of the machine and installs nothing else but the Python package, pytest and docutils.

| tool | used for |
| --- | --- |
| signoff | the project's sign-off: DRC, LVS, extraction, benches, faults and the lock (`signoff help`) |
| Magic 8.3 with sky130A.magicrc | device generation |
| KLayout Python module (klayout.db, klayout.lay) | placement, rings, wiring, pictures |
| ngspice 45 with the kit's combined models | device sweeps of the hand sizing, the calibration script, the operating point of the block |
| xschem 3.4 with the kit's xschemrc | netlists of the block's schematic and of its testbenches |
| Netgen | used by signoff for LVS |
| Python 3.11, pytest | unit tests |

Every package that the design names is served on this machine, so none is replaced.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is printed at the end of every check.

## 2. Commands

| command | does |
| --- | --- |
| `make` | builds every view from source: GDS and SPICE of each primitive into build/, the block's GDS build/gds/muldiv.gds, the datasheet pictures (`make pictures` alone), the sizing datasheet doc/sizing.md (`make sizing` alone), the xschem schematics of the block and the quad's parameter set (`make schematics`), its netlist build/spice/muldiv.spice (`make netlists`) and the testbench decks build/benches/*.spice (`make benches`), all netlisted by xschem |
| `make rings` | runs the ring check (doc/ring_check.md) on the GDS of every built primitive and of the block |
| `make hvi` | runs the HVI check (doc/hvi_check.md) on the GDS of every built primitive and of the block |
| `make centroids` | runs the centroid check (doc/centroid_check.md) on the drawn unit arrays of trim_dac and cascode_mirror, each in its block set and the other sets that are signed off |
| `make test` | the whole check: unit tests, the build, the ring, HVI and centroid checks, `signoff run signoff/muldiv.toml`, the tests that compare that run's Monte Carlo with the mismatch model (`make agreement`), then a print of signoff/pending |

`python3 -m ensemble_loops.muldiv.sizing --doc doc/sizing.md` sweeps every device of the multiplier/divider with the kit's models at the five corners, computes each sizing budget from the curves, runs the study of matching against speed and writes the sizing datasheet (about three minutes). `make` runs it whenever a source changes, and a unit test regenerates the datasheet and requires it to equal the committed one. `.ci/run` installs the package with pip and runs `make test`.

## 3. Repository

The folders are listed in the table below.

| folder | contents |
| --- | --- |
| ensemble_loops/ | the library, in the three folders below. `python3 -m ensemble_loops CELL PARAMS` builds a primitive's views |
| ensemble_loops/primitives/ | one module per primitive (translinear_quad, cascode_mirror with its row order in mirror_rows, trim_dac with its drawing in trim_dac_layout, unit_rows for the unit pfet rows and the cascodes that both draw, guard_ring). A new primitive goes here |
| ensemble_loops/muldiv/ | the multiplier/divider: its sizes and operating conditions, the hand operating point, the trim code relation, the mismatch model and its agreement with the calibration's Monte Carlo, the schematic writer, the hand sizing in muldiv/sizing/ (corners and curves, a module for each group of budgets, and the datasheet writer), and the block layout in muldiv/layout/ (the cells of several devices, the capacitors and resistors, the over-the-cell router and the assembly). A new block gets a folder of its own beside it |
| ensemble_loops/flow/ | the helpers that every cell and block share (kit layers and rules, the Magic driver, placement, the layout and SPICE writers, parameter checks, the ngspice and xschem runners, device curves from the kit's models, pictures, the ring, HVI and centroid checks). None of them imports a primitive or a block |
| params/ | parameter sets of the library's cells. translinear_quad.toml and trim_dac.toml are written with the schematics, so the layout and the schematic of the quad and of the output array take one set of sizes. cascode_mirror.toml is the mirror that the block used before the one output array |
| schematics/ | xschem schematics and symbols of translinear_quad, trim_dac and muldiv, written by `python3 -m ensemble_loops.muldiv.schematic --out schematics --params params` from the hand sizing |
| benches/ | xschem testbenches of the calibration, transfer, supply, step and wide benches, the calibration control script that each of them includes, and the grid loop that transfer and wide share |
| signoff/ | muldiv.toml, the locked limits files and the pending list |
| tests/ | pytest tests; tests/cases/ for inputs written here, tests/fixtures/ for files taken from elsewhere, tests/faults/ for planted faults |
| doc/ | datasheets, pictures, the sizing datasheet (doc/sizing.md, generated), short reports and the design review table (doc/design_review.rst) |

GDS, waveforms and extraction output are never committed. The specification is locked: signoff/*.limits.toml are copies of the locked files and must not be edited.
