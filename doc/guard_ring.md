# guard_ring

## 1. Description

guard_ring draws the ring that isolates and taps a group of 5 V devices. The ring is drawn outward from a clear box that holds the devices, and three types are available:

- deep_nwell, for nfet_g5v0d10v5 devices in an isolated p-well. A p+ tap ties the p-well, and an n-well ring with its own n+ tap closes a deep n-well under the box.
- ptap, for nfet_g5v0d10v5 devices on the substrate. A p+ tap ring ties the substrate around them.
- nwell, for pfet_g5v0d10v5 devices. One n-well covers the box and its n+ tap ring, which ties the well.

Every type is covered by the high-voltage marker (HVI) up to its outer edge. Layouts that hold their own devices call GuardRing.draw with the clear box and the type, and receive the outer box of each tap ring for their wiring.

Devices whose bodies sit on different sources need separate p-wells, but not separate deep n-wells. A deep_nwell ring may therefore enclose several clear boxes (holes), each an isolated p-well with a p+ tap ring of its own. The holes are parted by n-well strips, each carrying an n+ tap, and one n-well ring closes the deep n-well around them all. Neighbouring holes then need 3.95 um between their clear boxes, where two rings of their own would need 11.18 um. Layouts call GuardRing.draw_shared with the holes, and the translinear quad draws all its rings as holes of one deep n-well in this way.

The cell guard_ring is one ring of a given type signed off on its own. LVS needs a device to compare, so the cell encloses one small occupant device at the centre of the clear box, with its body on the ring's tap. A ring with holes has one occupant at the centre of every hole.

## 2. Layer stacks

Each ring is drawn with the offsets below, measured outward from the clear box (um). Every tap ring is 0.41 um wide and carries licon and mcon cuts at a pitch of 0.40 um, with local interconnect and metal 1 over its full width.

| edge | deep_nwell | ptap | nwell |
| --- | --- | --- | --- |
| tap ring, inner edge | 0.60 (p+) | 0.60 (p+) | 0.60 (n+) |
| tap ring, outer edge | 1.01 | 1.01 | 1.01 |
| implant of the tap ring (PSDM or NSDM) | 1.135 | 1.135 | 1.135 |
| n-well ring, inner edge | 1.41 | | |
| n+ tap of the n-well ring | 1.92 to 2.33 | | |
| deep n-well edge | 2.44 | | |
| n-well, outer edge | 2.84 | | 1.34 |
| HVI edge and cell outline | 2.84 | 1.19 | 1.34 |

HVI must reach 0.18 um beyond every 5 V diffusion and tap (diff/tap.22). In the ptap type it therefore ends 0.055 um beyond the implant of the tap ring, and in the other types it lies 0.33 um or more beyond the tap. The kit's DRC decks do not check this rule, so the HVI check (doc/hvi_check.md) does. In the deep_nwell type the n-well overlaps the deep n-well by 1.03 um inside and 0.40 um outside, and encloses the n+ tap by 0.51 um. In the nwell type the n-well covers the whole clear box and encloses the n+ tap by 0.33 um. The pfet generator draws an n-well of its own around each device, which merges with the ring's.

### 2.1 Holes in one deep n-well

Each hole keeps the p+ tap ring, its implant and the p-well edge of the deep_nwell column above. Its n+ tap ring is drawn 0.76 um outside the p+ tap, which is as close as rule diff/tap.20 allows, so two holes at the least gap share one n+ tap down the middle of the strip. The deep n-well edge, the outer edge of the n-well and the HVI edge lie 2.44 um, 2.84 um and 2.84 um outside the bounding box of all holes, as for a single clear box. The n-well covers the whole deep n-well except the p-well of each hole, so the n-well ring, the strips and the space beside a shorter hole are one polygon. The offsets from a hole are listed below (um).

| edge | offset from the hole |
| --- | --- |
| p+ tap ring | 0.60 to 1.01 |
| p-well edge (n-well begins) | 1.41 |
| n+ tap ring of the hole | 1.77 to 2.18 |

Across the strip between two holes the rules below apply, with the values that the strip gives at the least gap of 3.95 um (STRIP). The rule values are those of Magic's full rules in the kit's technology file.

| rule | requirement | in the strip |
| --- | --- | --- |
| diff/tap.20 | 5 V n+ tap in n-well at least 0.76 um from a p+ tap | 0.76 um on both sides, binding |
| diff/tap.19 | n-well over a 5 V n+ tap at least 0.33 um | 0.36 um |
| diff/tap.11 | p+ tap at least 0.13 um from n-well | 0.40 um |
| nwell.1 | n-well at least 0.84 um wide | 1.13 um |
| diff/tap.3, nsdm.1 | taps 0.27 um apart, n+ implants 0.38 um apart | the n+ taps of two holes are joined when they come within 0.63 um, so both rules hold at any gap |

The strip is therefore 0.60 + 0.41 + 0.76 + 0.41 + 0.76 + 0.41 + 0.60 = 3.95 um from clear box to clear box. At wider gaps each hole keeps its own n+ ring, and the rings are joined into one wider tap where they come within 0.63 um of each other. Every hole's ring gets its own contacts at the usual pitch, and where two rings share a strip, a contact closer than 0.19 um (ct.2) to one already placed is left out.

The least gap was found on a sample cell first. The set tests/cases/ring_shared.toml (cell guard_ring_shared) and four further sets drawn by a scratch script were checked by `signoff run signoff/wells.toml --only drc,lvs -v` and `signoff run signoff/variants.toml --only drc,lvs -v` (signoff 1.6c) on 2026-12-23, on the work tree at commit 1bacb7c with the changes of this section. Each scratch configuration held the corners of the block's limits and pointed at a scratch build. The script is not part of the library. The results are listed below.

| set | holes | drc | lvs |
| --- | --- | --- | --- |
| guard_ring_shared | 4 × 4, 6 × 2.5 and 3 × 5.5 um in a row at 3.95 um | no violation | 3 devices and 13 ports match |
| n+ tap 5 nm nearer both p+ taps | two of 4 × 4 um at 3.94 um | 160 diff/tap.20 markers in Magic's rules | 2 devices and 9 ports match |
| joined taps | eight of 4 × 4 um at 3.95, 4.2, 4.36, 4.5, 4.99, 5.0 and 5.3 um | no violation | 8 devices and 33 ports match |
| grid | four of 4 × 4 um in two rows and two columns at 3.95 um, and one of 3 × 6 um beside them offset by 5 um in y | no violation | 5 devices and 21 ports match |
| one hole | 4 × 4 um | no violation | 1 device and 5 ports match |
| latch-up limit | 28.36 × 30 um beside 4 × 4 um and 6 × 3 um, the last two stacked at 3.95 um | no violation | 3 devices and 13 ports match |

guard_ring_shared is a cell of signoff/muldiv.toml. `.ci/run` on a clean clone of commit 7283303 found it clean in drc, matched 3 devices and 13 ports in lvs and extracted 66.87 fF of wiring on 297.16 um2, and `make rings` passed on it with 3 p+ tap rings and 1 n+ tap ring.

The picture below shows guard_ring_shared with the implant and high-voltage marker layers hidden (made by `python3 -m ensemble_loops.flow.render` on the same build).

![three holes in one deep n-well (guard_ring_shared)](guard_ring_shared.png)

## 3. Ports

The occupant of each type is listed below. The pfet takes L = 0.6 um, the shortest length whose outline the generator predicts.

| type | occupant | W | L | fingers | outline |
| --- | --- | --- | --- | --- | --- |
| deep_nwell | nfet_g5v0d10v5 | 1.0 um | 0.5 um | 1 | 1.45 um × 1.645 um |
| ptap | nfet_g5v0d10v5 | 1.0 um | 0.5 um | 1 | 1.45 um × 1.645 um |
| nwell | pfet_g5v0d10v5 | 1.0 um | 0.6 um | 1 | 1.55 um × 1.815 um |

The ports of the cell are labelled on metal 1. D, G and S lie on the occupant's own strips, and the tap ports on the bottom side of their tap ring.

| port | deep_nwell | ptap | nwell |
| --- | --- | --- | --- |
| D, G, S | occupant drain, gate and source | occupant drain, gate and source | occupant drain, gate and source |
| B | p+ tap of the isolated p-well | p+ tap of the substrate | n+ tap, and with it the n-well |
| VDD | n+ tap of the n-well ring and the deep n-well | none | none |

A ring with holes has an occupant in every hole, numbered in the order of the holes, and its ports are listed below. B1 to Bn are labelled on the bottom side of their p+ tap rings, and VDD on the bottom side of the n+ tap ring around the first hole.

| port | meaning |
| --- | --- |
| D1, G1, S1 to Dn, Gn, Sn | drain, gate and source of the occupant of each hole |
| B1 to Bn | p+ tap of each hole, and with it that hole's p-well |
| VDD | n+ taps of the strips and the n-well ring, and the deep n-well |

VDD of a deep_nwell ring must be the highest potential of its devices.

## 4. Parameters

A parameter set is one TOML table, [guard_ring], with the keys below. Every key is required. A set with an unknown key, a wrong type, a value out of range or off the grid, or a clear box past the latch-up reach is rejected with an error that names the key, before anything is written.

| key | type | range | meaning |
| --- | --- | --- | --- |
| type | string | deep_nwell, ptap or nwell | ring type |
| width | float | 2 um to 400 um, on the 5 nm grid | clear box inside the tap ring (um) |
| height | float | 2 um to 400 um, on the 5 nm grid | clear box inside the tap ring (um) |

Every diffusion must lie less than 15 um from the tap of the ring around it. The rule differs with the type, as listed below. Magic's deck checks all three by growing the tap contacts by 14.915 um, and the generator keeps the reach at 14.9 um. The point of the clear box farthest from the tap is its centre, which the occupant covers, and the inner edge of the tap contacts lies 0.72 um outside the clear box for every type. The shorter side must therefore be at most 2 × (14.9 um - 0.72 um) = 28.36 um. The error names the shorter side (width when both are equal) and the rule.

| type | diffusion | tap | rule | longest shorter side |
| --- | --- | --- | --- | --- |
| deep_nwell | n-diffusion in the deep n-well | p+ tap | LU.2.1 | 28.36 um |
| ptap | n-diffusion on the substrate | p+ tap | LU.2 | 28.36 um |
| nwell | p-diffusion in the n-well | n+ tap | LU.3 | 28.36 um |

The lower limit of 2 um holds the largest occupant. A clear box too small for the occupant's predicted outline is refused as well, with the same key, but no set within the limits reaches that check.

A ring with holes replaces width and height by the key below, and its type must be deep_nwell. A set that gives holes together with width or height is refused for the unknown key.

| key | type | range | meaning |
| --- | --- | --- | --- |
| holes | list of [x, y, width, height] | 1 to 64 holes; x and y from 0 um to 2000 um, width and height from 2 um to 400 um, all on the 5 nm grid | clear boxes of the holes, lower-left corner and size (um) |

A set is refused with the key guard_ring.holes, before anything is written, if the list is empty or not a list, if a hole is not four numbers or lies off the grid or outside the ranges, if two holes overlap, or if two holes are less than 3.95 um apart. The gap between two holes is taken along the axis that parts them most, so two holes that are 3.95 um apart in x may overlap in y. Each hole must also meet the latch-up reach above with its own p+ tap, so its shorter side must be at most 28.36 um.

The block's floorplan places holes with two helpers that draw nothing. hole_row(sizes) returns clear boxes of the given widths and heights left to right at 3.95 um with their bottoms at y = 0, and shared_size(holes) returns the width and height of the ring's outline.

## 5. Layout and area

The cell is the clear box grown on every side by the outer edge of Section 2, so a ptap ring of 4 um by 4 um measures (4 + 2 × 1.19) um on each side. A ring with holes is their bounding box grown by 2.84 um, so guard_ring_shared measures (20.9 + 5.68) um by (5.5 + 5.68) um, or 26.58 um by 11.18 um. GuardRing.size() predicts both from the parameters without running Magic (through shared_size for holes), and the unit tests require the built GDS to match it within 5 nm.

The three types are shown below, each around a clear box of 4 um by 4 um, with the implant and high-voltage marker layers hidden (pictures made by `python3 -m ensemble_loops.flow.render build/gds/NAME.gds doc/NAME.png` at commit 215f277, and guard_ring_ptap.png again by `make pictures` at commit f59460b).

![deep_nwell ring (guard_ring)](guard_ring.png)

![ptap ring (guard_ring_ptap)](guard_ring_ptap.png)

![nwell ring (guard_ring_nwell)](guard_ring_nwell.png)

The six sets below were checked by `signoff run signoff/scratch.toml --only drc,lvs,pex -v` (signoff 1.6c) on 2026-12-23 at commit 215f277, the two ptap sets again after their HVI edge moved (paragraph after the table), after `make views` and `python3 -m ensemble_loops guard_ring tests/cases/ring_NAME.toml --name guard_ring_NAME --out build` for the other four. The scratch configuration included the block's limits and listed these six cells. Only DRC, LVS and extraction were run, so the verdict was SIGNOFF PARTIAL. Every check of every cell passed, and DRC found no violation in the kit's KLayout deck or in Magic's full rules.

| cell | parameter set | type | clear box | lvs | wiring capacitance | area |
| --- | --- | --- | --- | --- | --- | --- |
| guard_ring | params/guard_ring.toml | deep_nwell | 4 um × 4 um | 1 device and 5 ports match | 22.33 fF | 93.70 um2 |
| guard_ring_wide | tests/cases/ring_wide.toml | deep_nwell | 37.205 um × 21.125 um | 1 device and 5 ports match | 276.7 fF | 1149.5 um2 |
| guard_ring_ptap | tests/cases/ring_ptap.toml | ptap | 4 um × 4 um | 1 device and 4 ports match | 0.627 fF | 40.70 um2 |
| guard_ring_nwell | tests/cases/ring_nwell.toml | nwell | 4 um × 4 um | 1 device and 4 ports match | 7.736 fF | 44.62 um2 |
| guard_ring_ptap_wide | tests/cases/ring_ptap_wide.toml | ptap | 40.005 um × 28.36 um | 1 device and 4 ports match | 0.634 fF | 1302.9 um2 |
| guard_ring_nwell_wide | tests/cases/ring_nwell_wide.toml | nwell | 28.36 um × 40.005 um | 1 device and 4 ports match | 171.4 fF | 1324.9 um2 |

The two wide sets put the shorter side at the latch-up limit of Section 4, and Magic's LU.2 and LU.3 checks passed on them. Both sides of guard_ring_wide are odd multiples of the grid, so its centred occupant falls between grid points and is snapped. At that commit the project's sign-off configuration listed guard_ring and guard_ring_wide only.

The ptap rows were measured again after the HVI edge of the ptap type moved from 1.135 um to 1.19 um, by `signoff run signoff/scratch.toml --only drc,lvs,pex -v` (signoff 1.6c) on 2026-12-25 on the work tree of that change, with guard_ring_ptap from `make views` and guard_ring_ptap_wide built from its set into a scratch folder. Both passed DRC with no violation and LVS with 1 device and 4 ports, and extraction gave the wiring capacitance above and the areas of 40.70 um2 and 1302.9 um2 listed in the table.

## 6. Spacing between rings

The gaps below were measured between the outer edges of two rings (the cell outlines of Section 2). The gaps were found with pairs of rings around 4 um clear boxes, drawn by GuardRing.draw at gaps in steps of 50 nm from 0.05 um to 3 um and in steps of 5 nm near each limit, and checked by `signoff run` with `--only drc` on 2026-12-23 at commit 215f277. After the HVI edge of the ptap type moved to 1.19 um, the nwell and ptap pairs were drawn again at 0.25 um and 0.245 um under one HVI shape and at 0.7 um and 0.695 um with separate HVI, and checked in the same way on 2026-12-25. The pairs at 0.25 um and 0.7 um passed, and those at 0.245 um and 0.695 um failed on the rules named below. The scripts that drew the pairs are not part of the library.

| pair | HVI | least gap that passed | largest gap that failed | rule at the limit |
| --- | --- | --- | --- | --- |
| nwell and nwell | separate | 2.000 um | 1.950 um | nwell.8, 2.0 um between HV n-wells |
| nwell and nwell | one shape over both | 2.000 um | 1.995 um | nwell.8 |
| nwell and ptap | separate | 0.700 um | 0.695 um | hvi.2a, 0.7 um between HVI shapes |
| nwell and ptap | one shape over both | 0.250 um | 0.245 um | diff/tap.20, 0.76 um from the n+ tap in the n-well to the p+ tap |

Magic's deck applies nwell.8 to any two n-wells that do not touch, whatever their nets. Two nwell rings on the same net can share one n-well instead.

## 7. Verification

The unit tests in tests/test_rings.py build every type, compare the bounding box with GuardRing.size(), and check that the cell holds one diffusion inside the clear box, the wells of its own type only and a label for every port. On the two wide sets they check that every diffusion lies within 14.9 um of the tap contacts and that some of it lies beyond 14.895 um. For every type they refuse an unknown key, a missing key, a wrong type, an unknown ring type, values just past the lower and upper limits, values off the grid and a shorter side of 28.365 um in both orders, each with the key named and no build folder written, and they accept the values at each limit.

The unit tests of the holes form check that STRIP follows from the rule values of Section 2.1, that hole_row places unequal sizes in both orders at that gap, and that shared_size and GuardRing.size() predict the outline without drawing. They build the sample set and a set with a hole stacked over another and one diagonal to them, and require the outline within 5 nm of the prediction, one deep n-well, one p-well per hole holding its own occupant, and a label for every port. A hole of 28.36 um beside a small one keeps every diffusion within 14.9 um of its own p+ tap contacts, and some of it beyond 14.895 um. They refuse an empty list, holes that overlap, holes 3.945 um apart in x in both orders and in y, holes that touch, a shorter side of 28.365 um, items of three or five numbers, a string, a boolean, values off the grid or outside the ranges, holes in a ptap or nwell ring and holes given with width, each with its key, and they accept holes exactly 3.95 um apart in x, in y and diagonally, sides of 28.36 um and a single hole of 2 um. The bad sets in tests/cases (ring_shared_overlap, ring_shared_narrow, ring_shared_latchup, ring_shared_empty, ring_shared_garbled, ring_shared_not_list and ring_shared_with_width) are refused through the command line with no build folder written.

The sets guard_ring, guard_ring_wide, guard_ring_ptap (tests/cases/ring_ptap.toml) and guard_ring_nwell (tests/cases/ring_nwell.toml) are cells of signoff/muldiv.toml, and guard_ring_shared (tests/cases/ring_shared.toml) was added beside them with its own rule in the Makefile. In the whole `signoff run signoff/muldiv.toml -v` on 2026-12-23 at commit b390c9f each passed drc with no violation, lvs with its one device and pex, with the areas of Section 5. The ring check passed on each in `make rings` of the same build. The whole sign-off has not yet been run with guard_ring_shared. In the scratch run of Section 2.1 the ring check passed on guard_ring_shared with 3 devices, 3 p+ tap rings and 1 n+ tap ring.

The GDS of a single clear box of every type, built at commit 87ce719 and again at commit 215f277, was equal byte for byte apart from the dates in the record headers, and the XOR of every layer was empty. With the holes form added, the GDS and SPICE views of guard_ring, guard_ring_wide, guard_ring_ptap and guard_ring_nwell were again equal record for record to those of commit 1bacb7c, apart from the dates.
