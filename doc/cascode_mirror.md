# cascode_mirror

## 1. Description

cascode_mirror holds the pfet_g5v0d10v5 mirror legs of the multiplier/divider and their two low-voltage cascodes. Every leg is a number of equal units with gate G and source VDD, and the ratio of two legs is the ratio of their unit counts. The first leg is the input leg. Its drain PI is the source of the input cascode MPIC, whose drain closes the loop on G. The output cascode MPOC takes the current of whatever drives Q (the legs of trim_dac in the block) and delivers it at OUT. Both cascodes are biased from CP.

The block's set has the input leg of 135 units of W = 0.5 um and L = 8 um in nine rows of 15, and cascodes of W = 40 um, L = 2 um in 4 fingers, as in the hand sizing. With a single leg the drain PI is internal. A set with two or more legs makes every drain a port, and a leg named Q drives the output cascode, which turns the cell into a complete cascoded mirror (the 1:2 set of tests/cases/mirror_one_to_two.toml, for example).

The units sit in rows inside one n-well ring whose n+ tap is on VDD. Each row holds the same units, laid out as a palindrome in which every leg is spread evenly over each half, and a dummy of the unit's size at each end has every terminal on VDD. Adjacent units of one leg are the fingers of one generated device. Each cascode sits in its own n-well ring with the tap on its source (PI or Q), which keeps body effect off both cascodes.

## 2. Ports

The ports are labelled on metal 2 at the top of the column lines on the right of the cell, as listed below.

| port | meaning |
| --- | --- |
| VDD | sources and body of every leg, dummies, n+ tap of the mirror ring |
| G | gates of every leg, drain of MPIC |
| CP | gates of both cascodes |
| Q | source and body of MPOC |
| OUT | drain of MPOC |
| leg names | drains of the legs, only in a set of two or more legs (a leg named Q adds no port) |

## 3. Parameters

A parameter set is one TOML table, [cascode_mirror]. Every key is required, and a set with an unknown key, a wrong type or a value outside its range is rejected with an error that names the key, before anything is written. The keys are listed below.

| key | type | range | block value | meaning |
| --- | --- | --- | --- | --- |
| unit_w | float | 0.48 um to 100 um | 0.5 | W of one unit (um) |
| unit_l | float | 0.6 um to 20 um | 8.0 | L of every unit and dummy (um) |
| unit_fingers | int | 1 to 16 | 1 | fingers of one unit |
| legs | list of [name, units] | 1 to 8 legs of 1 to 512 units | [["PI", 135]] | drain net and unit count of each leg, input leg first |
| rows | int | 1 to 12 | 9 | rows of units, every row alike |
| dummies | int | 1 to 4 | 1 | units of the dummy at each row end |
| cascode_w | float | 1.5 um to 1000 um | 40.0 | W of each cascode (um) |
| cascode_l | float | 0.6 um to 20 um | 2.0 | L of each cascode (um) |
| cascode_fingers | int | 1 to 64 | 4 | fingers of each cascode |
| ring | string | nwell | nwell | ring type |

Every W and L must lie on a 10 nm grid, and so must the finger widths unit_w / unit_fingers and cascode_w / cascode_fingers, because Magic's generator draws on that grid and rounds an odd multiple of 5 nm up. A unit finger must be at least 0.48 um wide. Below that width Magic's generator draws the n-well 0.84 um wider. The outline model follows it, but no narrower set has been through DRC and LVS, so such a set is refused naming the key. A cascode finger must be at least 1.5 um wide, because a source bar and a drain bar in metal 2 cross every finger. Both are at most 100 um.

A leg name must be a letter followed by up to 15 letters, digits or underscores. SPICE folds case, so names are compared without it. A leg must not be named VDD, G, CP, OUT or GND (ground in ngspice), no two legs may share a name, Q must be spelled in capitals, and the input leg may not be named Q. Errors in the legs name the key cascode_mirror.legs. Leg units are written as MPL followed by the leg name and a count, and dummies as MPDUMMY and a count, so no leg name can repeat an instance name.

The units of every leg must split evenly over the rows. Within a row a leg with an odd count places its last unit in the middle, and only one leg per row can do that. The centroid of every leg is computed from the planned device positions, and a set is refused when any leg's centroid lies more than 1e-6 um from that of the input leg in x or y. For example, 3 and 5 units in one row leave the second leg 2.403 um to the right. Magic's generator draws at most 64 fingers in one device. A longer run of one leg is therefore split into the fewest devices of whole units that keep the run symmetric (135 units become three devices of 45).

Every p-diffusion point must lie less than 15 um from an n+ tap (rule LU.3). As in the quad, a reach of 14.9 um from the tap contacts is kept. The centre of a ring's clear box is the point farthest from its tap, and the tap contacts lie 0.72 um outside the clear box. The shorter side of every clear box must therefore be at most 2 × (14.9 um - 0.72 um) = 28.36 um. The clear boxes are predicted from the parameters with the sizes below. The row pitch is the larger of W_finger + 1.605 um and 0.8 um for each leg, and the top row needs the larger of W_finger + 1.015 um and W_finger / 2 + 0.61 um + 0.8 um × (legs - 1).

| ring | width | height |
| --- | --- | --- |
| mirror | both dummies, the leg devices, 0.5 um before the first leg device and 0.3 um between the others | 0.35 um + (rows - 1) × pitch + top row |
| each cascode | fingers × L + (fingers + 1) × 0.29 um + 0.87 um | W_finger + 1.115 um |

With one leg the mirror ring is rows × W_finger + (rows - 1) × 1.605 um + 1.365 um high, so twelve rows of 0.77 um units fit (28.26 um) and twelve rows of 0.78 um units do not (28.38 um).

A generated unit device is fingers × L + (fingers + 1) × 0.29 um + 0.37 um wide. The error names rows or legs when the mirror ring is too high or too wide, and cascode_w or cascode_fingers for a cascode ring.

## 4. Layout

The block's layout is 181.79 um by 26.885 um, an area of 4887 um2 (figure cascode_mirror.area_um2 of `signoff run signoff/scratch.toml --only drc,lvs,pex -v` on 2026-12-23 at commit 662ceb2, a scratch configuration of the cells in Section 5, and of the whole `signoff run signoff/muldiv.toml -v` at commit b390c9f). The mirror ring holds nine rows at a pitch of 2.105 um, each of a dummy, one device of 15 units of the input leg and a dummy, and its clear box is 143.71 um by 18.705 um. Each cascode ring clears 10.32 um by 11.115 um. The block's schematic carries a dummy at both ends of every row (18 in all). The earlier five rows of 27 at a pitch of 4.515 um took 281.27 um by 29.655 um (8341 um2), and the same leg in one row takes 22739 um2. The layout is shown below with implant and high-voltage marker layers hidden (picture made by `python3 -m ensemble_loops.flow.render build/gds/cascode_mirror.gds doc/cascode_mirror.png` from the same build).

![cascode_mirror layout](cascode_mirror.png)

The 1:2 set shows the wiring at a readable scale (picture made by the same command from build/gds/cascode_mirror_one_to_two.gds). Each of its two rows is Q PI 2xQ PI Q between the dummies.

![cascode_mirror_one_to_two layout](cascode_mirror_one_to_two.png)

A metal 1 VDD bar runs 0.35 um below every row and crosses the ring into its tap on both sides. Every source strip, and every strip of a dummy, drops onto it. The gate contacts of all leg devices in a row are joined by one metal 1 bar, and each dummy's gate is strapped to its first strip. A single vertical metal 2 G line passes left of the first leg device, takes the gate bar of every row through a via, and rises to the G track above the rings. Each drain strip has a via at the middle of the diffusion. The track of the first leg lies at that height, so its drains reach metal 3 directly, and every further leg has its own track 0.8 um higher, reached by a metal 2 stub. A row therefore carries one track for each leg and none for G or VDD. The gate bar, 0.14 um of metal 1 space and the VDD bar of the next row set the pitch, and with three or more legs the tracks set it instead. The ring's tap meets the VDD track above the rings at its top right corner.

The cascode rings stand to the right of the mirror ring, 2 um apart from it and from each other (nwell.8), because their n-wells carry PI and Q. Each cascode has a metal 2 source bar that ends on its ring's tap and a drain bar, and its drain, gate and source rise to a shared set of tracks above every ring. The tracks end on vertical metal 2 column lines, one a net, which carry the pins.

The size is predicted from the parameters by CascodeMirror.size() without running Magic, and the unit tests require the bounding box of the built GDS to equal it.

The mirror ring with its n-well takes 146.39 um by 21.385 um (3131 um2), or 23.2 um2 a unit, against 20.5 um2 a unit for the mirror and DAC array in Hand sizing of the multiplier/divider, Section 13. The rest of the cell is the two cascode rings, the six tracks above the rings and the column lines.

## 5. Verification

The block's set, the 1:2 set and the one-row set were signed off with trim_dac on a scratch configuration that includes the limits of the block. The figures below come from `signoff run signoff/scratch.toml --only drc,lvs,pex -v` (signoff 1.6c) on 2026-12-23 at commit 662ceb2, after `make views`. That run ends in SIGNOFF PARTIAL because it leaves out every step but drc, lvs and pex. The whole `signoff run signoff/muldiv.toml` has not been run on the nine-row set.

| check | cascode_mirror (block, nine rows) | cascode_mirror_one_to_two | one row |
| --- | --- | --- | --- |
| set | params/cascode_mirror.toml | tests/cases/mirror_one_to_two.toml | tests/cases/mirror_base.toml |
| drc (KLayout deck and Magic's full rules) | no violation | no violation | no violation |
| lvs | 29 devices and 5 ports match | 16 devices and 6 ports match | 7 devices and 5 ports match |
| pex, wiring capacitance | 1016 fF | 262.9 fF | 1527 fF |
| area | 4887.4 um2 | 2142.1 um2 | 22739 um2 |

The ring check of the project (Ring check datasheet) passes on the block's set and the 1:2 set with `python3 -m ensemble_loops.flow.ring_check`, with 3 n+ tap rings each. The fault ring_deleted now deletes the rings of the quad inside the block's GDS and has not been run on the mirror's sets.

The centroid check of the project (Centroid check datasheet) reads every leg finger, its drain net and its gate position from the drawn layout. In `make centroids` on an export of commit b424d03 with that check added, the leg of the block's set (135 units, 18 dummies) and both legs of the 1:2 set (4 and 8 units, 4 dummies) lay 0.000 um from the centre of the unit gates in x and in y. The dummy gates of both sets are centred 0.100 um left of the legs, because every row leaves 0.5 um after its first dummy for the gate via and 0.3 um before its last. The check takes its centre from the unit gates alone (Centroid check datasheet, Section 4).

The sign-off's LVS leaves out a device whose terminals all share one net, which hides the dummies from it. The test test_extracted_devices_match_the_written_netlist compares the total W on each set of terminal nets in the extracted netlist with the written one. Net names are compared without case, because Magic's netlist spells the internal net pi. The test reads the netlists of the whole sign-off, which the scratch run does not write, so it has not been run on the nine-row set.

The unit tests (`python3 -m pytest -q -p no:cacheprovider tests/test_cascode_mirror.py`) compare the block's subcircuit with the cascode_mirror cell of the schematic, by device kind, L, nets and total W, with the dummies compared by count. They require params/cascode_mirror.toml to follow the unit, input leg and cascode of the hand sizing and the row count of the block design, and they cover every limit of Section 3 with a value just past it and one at it. They check the row pitch for one, two and three legs and the block's size of at most 5000 um2. Three of them build the one-row set, the 1:2 set and the block's set with Magic and check the drawn diffusions against the planned positions, the legs with the centroid check on the built layout, one label for each port and the predicted size.
