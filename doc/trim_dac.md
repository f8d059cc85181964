# trim_dac

## 1. Description

trim_dac sets the output scale of the multiplier/divider. A base leg of 120 unit pfets and five segments of 1, 2, 4, 8 and 16 units share source and body (VDD) and drain (Q), and differ only in their gate. The base leg takes the mirror gate line G. Segment i takes its own gate line GS{i}, which a pfet pass gate connects to G while TRIM{i} is high and a pfet tie-off holds at VDD while TRIM{i} is low. An nfet cannot pass G, which sits within a threshold of VDD, so each pass gate is driven by an inverter of a pfet and an nfet. With code c on TRIM[4:0], 120 + c units carry the mirrored current. No buffer is placed on the gate line, as in Hand sizing of the multiplier/divider (Sections 1 and 14).

The cell contains the devices listed below. The unit is a pfet_g5v0d10v5 of W = 0.5 um, L = 8 um and one finger, and the switch is an nfet_g5v0d10v5 of W = 2 um, L = 1 um and one finger. Both come from the design of the block and match its schematic cell trim_dac.

| device | size | D | G | S | B |
| --- | --- | --- | --- | --- | --- |
| MPB, 120 units | unit | Q | G | VDD | VDD |
| MPDUMMY, 2 units | unit | VDD | VDD | VDD | VDD |
| MPS{i}, 2^i units, i = 0 to 4 | unit | Q | GS{i} | VDD | VDD |
| MPP{i} | unit | GS{i} | TB{i} | G | VDD |
| MPT{i} | unit | GS{i} | TRIM{i} | VDD | VDD |
| MPN{i} | unit | TB{i} | TRIM{i} | VDD | VDD |
| MNI{i} | switch | TB{i} | TRIM{i} | VSS | VSS |

The units and dummies are drawn in rows of one generated multi-finger pfet each, in the order that the parameter set gives. Adjacent fingers share a diffusion strip, and each strip is wired to VDD or Q so that every unit has one of each. A dummy has VDD on both strips and its gate strapped to the outer one, so it is off. The gate contact of every finger is wired to the line of its own unit.

The step between codes 15 and 16 exchanges the 16-unit segment for the 15 units below it. A linear gradient across the array cancels in that step when both groups share a centroid, and it leaves the scale of every code alone when each segment is centred on the array. Both conditions are computed from the drawn gate centres of the units before anything is drawn.

The block's order has nine rows of 17, which pair up about the middle row. The 16-unit segment takes the two rows next to the middle one, in every other column, and the segments of 8, 4 and 2 units take the pairs further out. The unit of bit 0 sits at the centre, and the dummies at two opposite corners. Each row is the row as far on the other side of the middle turned end for end, so every segment lies on the centre of the array, and every row carries only G and one segment line.

## 2. Ports

The ports are listed below. G, Q and VDD are labelled on metal 2 at the top of the column lines on the right, TRIM0 to TRIM4 at the top of their lines above the nfets, and VSS on the top-left corner of the p+ ring.

| port | direction | meaning |
| --- | --- | --- |
| VDD | supply | sources and bodies of the pfets, n-well ring |
| VSS | supply | sources of the inverter nfets, p+ ring |
| G | inout | mirror gate line, gates of the base leg |
| Q | inout | drains of the base leg and the segments |
| TRIM0 to TRIM4 | input | trim code, 0 V or VDD |

## 3. Parameters

A parameter set is one TOML table, [trim_dac]. Every key is required, and a set with an unknown key, a wrong type or a value outside its range is rejected with an error that names the key, before anything is written. The keys are listed below.

| key | type | range | block value | meaning |
| --- | --- | --- | --- | --- |
| unit_w | float | 0.5 um to 100 um, on the 10 nm grid | 0.5 | width of every unit pfet (um) |
| unit_l | float | 0.8 um to 20 um, on the 10 nm grid | 8.0 | length of every unit pfet (um) |
| base | int | 1 to 1024 | 120 | units of the base leg |
| bits | list of int | 2 to 8 items of 1 to 512, binary-weighted | [1, 2, 4, 8, 16] | units of each segment, from TRIM0 up |
| dummies | int | 0 to 32 | 2 | dummy units, all on VDD |
| order | list of strings | 1 to 16 rows, with the rules below | nine rows of 17 | symbols of each row, from the top |
| switch_w | float | 0.47 um to 100 um, on the 10 nm grid | 2.0 | width of the inverter nfets (um) |
| switch_l | float | 0.8 um to 20 um, on the 10 nm grid | 1.0 | length of the inverter nfets (um) |
| unit_ring | string | nwell | nwell | ring of the pfets |
| switch_ring | string | ptap | ptap | ring of the nfets |

Segment i must hold bits[0] × 2^i units, or the set is refused with the key trim_dac.bits. A row of the order is a string with one symbol a unit. B is a unit of the base leg, a digit i a unit of segment i and D a dummy. The order is refused with the key trim_dac.order in the cases below.

- A row holds another symbol, is empty, differs in length from the first row or holds more than 64 units, the most fingers of one generated device.
- The order holds a different number of base units, segment units or dummies than base, bits and dummies ask for.
- A dummy sits inside a row, or an odd number of units lies between the two dummies of a row, which would put one of them on a drain strip.
- The centroid of a segment lies farther from the centre of the array than its count allows, in x or in y. An even count can sit exactly on the centre, and an odd count can come within the offset of the nearest row or column divided by the count.
- The top segment and the segments below it differ in centroid by more than 1e-6 um in x or in y.

With a single unit in bit 0, the last condition can only hold where a column and a row pass through the centre, so the block's order has an odd number of rows and of columns. For example, bit 0 moved one column from the centre lies 8.29 um off it.

Both lengths start at 0.8 um, because a strip stub and a gate stub side by side in metal 2 need 0.54 um between centres. For the same reason the drain strap of a unit and its gate via need 0.54 um between centres, which sets the least unit width of 0.5 um. The inverter nfet must be at least 0.47 um wide. Below that Magic's generator draws the high-voltage marker up to 0.025 um taller, which the outline model follows, but no narrower set has been through DRC and LVS. All four sizes must lie on the 10 nm grid, because Magic's generator draws W and L on that grid (as in the translinear_quad datasheet, Section 3).

Every p-diffusion in the n-well must lie less than 15 um from an n+ tap (rule LU.3), and every n-diffusion on the substrate less than 15 um from a p+ tap (rule LU.2). Magic's deck grows the tap contacts by 14.915 um for both, and the contacts lie 0.72 um outside the clear box, so the shorter side of each ring's clear box must be at most 2 × (14.9 um - 0.72 um) = 28.36 um. A set that breaks this is refused with the key trim_dac.order for the n-well ring, whose height grows with the rows, and trim_dac.switch_w for the p+ ring. The block's n-well ring is 27.64 um high, 0.72 um inside the limit, so units of W = 0.64 um (28.41 um) or a second segment line in any row are refused. An nfet of W = 27.61 um gives a p+ ring of 28.355 um, the largest on the grid that is accepted.

## 4. Layout

The block's layout is 154.375 um by 36.135 um, an area of 5578 um2 (signoff figure trim_dac.area_um2 of the run in Section 5). Three rows of 51 with four gate lines a row took 433.63 um by 24.77 um, or 10741 um2, in the same kind of run at commit 6a5db95. The layout is shown below with implant and high-voltage marker layers hidden (picture made by `python3 -m ensemble_loops.flow.render build/gds/trim_dac.gds doc/trim_dac.png` after the run of Section 5).

![trim_dac layout](trim_dac.png)

One n-well ring (kind nwell, tap on VDD) holds the nine rows of the array and, above them, a switch row with one three-finger pfet a bit. Its strips run TB{i}, VDD, GS{i} and G, so its fingers are MPN{i}, MPT{i} and MPP{i} in that order. The inverter nfets sit in one p+ ring (kind ptap, on VSS) above the n-well, each up and to the right of the pfets of its bit, and the last one reaches past the n-well on the right.

Every row is wired in the same way. VDD strips drop in metal 1 to a bar below the row that meets the tap ring on both sides. Q strips are joined by a metal 2 strap across the diffusion, which rises to metal 3 at its last strip and runs to the Q column line. Each gate contact rises on metal 2 to a metal 3 track above its row, one for each gate line in the row, and the tracks run on to vertical metal 2 column lines beyond the ring, one each for VDD, Q, G and GS0 to GS4. The tracks above the switch row carry TRIM and TB for each bit over the span of that bit, then G and GS0 to GS4. The p+ ring lies over the upper of those tracks, which only the stubs of its own nfets cross. Each nfet's source drops in metal 1 to the p+ ring, its drain rises to its TB track and its gate line runs from its TRIM track up to the pin.

The pitch of the array rows is set by the largest number of gate lines in a row at 0.8 um a track, so that the drain strap of the row above clears the top track by 0.3 um in metal 3. The block's order needs two, which gives 2.875 um. The size is predicted from the parameters alone by TrimDac.size(), without running Magic, and the unit tests require the bounding box of the built GDS to equal it within 5 nm. The offsets used are listed below.

| edge | offset |
| --- | --- |
| clear box to the lowest row | 0.35 um |
| top row or nfet to the clear box | 0.10 um |
| n-well ring beyond its clear box | 1.34 um |
| p+ ring beyond its clear box | 1.135 um |
| n-well ring to the p+ ring | 0.50 um |
| switch pfets to their nfet, in x | 0.60 um |
| bit columns apart | 1.00 um |
| n-well ring to the first column line | 1.00 um |

## 5. Verification

The figures below come from `signoff run signoff/scratch.toml --only drc,lvs,pex -v` (signoff 1.6c) on 2026-12-23, in a clone at commit b1c6f49, after the two views were built with `python3 -m ensemble_loops trim_dac params/trim_dac.toml --out build` and `python3 -m ensemble_loops trim_dac tests/cases/dac_small.toml --name trim_dac_small --out build`. The scratch configuration includes signoff/muldiv.limits.toml and lists the two cells, with muldiv on its schematic. Because it ran three checks only, its verdict was SIGNOFF PARTIAL. No bench, spec row, fault or lock check was run with this layout.

| check | trim_dac (block set) | trim_dac_small (tests/cases/dac_small.toml) |
| --- | --- | --- |
| drc (KLayout deck and Magic's full rules) | no violation | no violation |
| lvs | 173 devices and 9 ports match | 73 devices and 8 ports match |
| pex, wiring capacitance | 1514 fF | 287.0 fF |
| area | 5578 um2 | 1281.7 um2 |

The wiring capacitance of each line of the block's set is listed below, summed from the capacitors of the extracted netlist of that run with each capacitor counted on both of its nets. G carries 617 fF, of which 353 fF is to VDD and 80 fF to Q. That adds about half again to the 1.24 pF of gates on the DAC gate line in Hand sizing of the multiplier/divider (Section 8), before the wiring of the mirror is counted.

| line | wiring capacitance |
| --- | --- |
| G | 617 fF |
| Q | 197 fF |
| GS4, GS3, GS2, GS1, GS0 | 127, 98, 82, 64 and 50 fF |
| TRIM0 to TRIM4 | 12.3 fF to 13.0 fF |
| TB0 to TB4 | 10.0 fF to 11.6 fF |

The second set is a 4-bit DAC with a base leg of 40 units of W = 1 um and L = 2 um, segments of 1, 2, 4 and 8 units and nfets of W = 1 um and L = 0.8 um. Its three rows of 19 hold bits 0 to 2 in the middle row, which carries four gate lines.

The sign-off's LVS leaves out a device whose terminals all share one net, so it does not see the dummies. After the run above the extracted netlists of both cells were compared once with the written ones, by total W on each set of terminal nets with drain and source unordered and the case of Magic's internal net names folded. They agreed on every set, the two dummies of each cell on VDD included. The same comparison is the test test_extracted_devices_match_the_written_netlist, which `make agreement` runs after the sign-off.

Both cells are now cells of signoff/muldiv.toml. The whole `signoff run signoff/muldiv.toml -v` on 2026-12-23 at commit b390c9f (after `make views`) gave the same drc, lvs, pex and area figures as the table above, and the test above then passed. The ring check of the project (Ring check datasheet) passed on both cells in `make rings` of the same build, with one n+ tap ring and one p+ tap ring each.

The centroid check of the project (Centroid check datasheet) groups the units by the gate nets that the drawing wires and places them at their drawn gates. In `make centroids` on an export of commit b424d03 with that check added, every segment and the base leg of both sets lay 0.000 um from the array centre in x and in y (151 units in 6 groups and 55 units in 5 groups, 2 dummies each). Bit 0 may lie 1 nm off in both sets, because a unit gate lies on the centre of each array. The planted fault centroid_swap wires the gate of bit 0's unit to G and the gate of the base unit to its right to GS0. The written netlist stays the same, and KLayout's netlist comparer finds the extracted netlist equal to the clean one. The fault moves bit 0 8.290 um right and the base leg 0.069 um left, and the check fails on trim_dac.

The unit tests in tests/test_trim_dac.py (`python3 -m pytest -q -p no:cacheprovider tests/test_trim_dac.py`, 135 passed at commit b1c6f49) require the block's set to follow the design and the calibration, and compare the written netlist with the block schematic's trim_dac cell by kind, W, L and nets, with units in parallel counted as their total W and dummies by count. They check every limit with a value just past it and one at it, each grid, each order rule, the latch-up reach of both rings, garbled, missing and unknown input, and that a refused set writes nothing. They also build both sets, locate every drawn unit gate at its planned centre with its W and L, run the centroid check on the built layout, find every pfet gate inside the n-well and the nfet gates outside it, and read the pins on metal 2.
