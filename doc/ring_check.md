# ring_check

## 1. Description

The ring check is a layout check of the project, written with klayout.db. It reads a GDS, flattens its single top cell and finds every MOS device, which is a diffusion polygon that poly overlaps. Each device is classified by the implant over its source and drain and by the wells around it, and it must lie inside a closed tap ring of the type that its body needs. The check is run as shown below, and it takes any number of files.

    python3 -m ensemble_loops.flow.ring_check build/gds/translinear_quad.gds build/gds/guard_ring.gds

A passing cell prints one line with its device and ring counts (for example `ring_check: guard_ring: 1 device, 1 p+ tap ring, 1 n+ tap ring`). A failing cell prints one line for every device that fails, in order of x and then y, followed by a tally line that names the cell.

## 2. Requirements of each device

The kind of a device is found from the layers over its diffusion, and each kind must lie inside the rings listed below.

| kind | recognised by | must lie inside |
| --- | --- | --- |
| nfet in a deep n-well | n+ implant over source and drain, diffusion inside deep n-well, no n-well over it | the hole of a closed p+ tap ring that lies in the same deep n-well and in the device's own p-well, where that ring lies inside the hole of a closed n+ tap ring on n-well, and that n-well covers the edge of the deep n-well |
| nfet on the substrate | n+ implant over source and drain, neither n-well nor deep n-well over it | the hole of a closed p+ tap ring |
| pfet | p+ implant over source and drain, diffusion inside n-well | the hole of a closed n+ tap ring that lies in the n-well covering the device |

A device fails when it fits none of these kinds. That is the case for an nfet under n-well, an nfet across a deep n-well edge, a pfet outside an n-well, and a diffusion with no implant or with both.

A p-well is a polygon of deep n-well that no n-well covers, and the device's own p-well is the one that holds its diffusion. Several p-wells may share one deep n-well, parted by n-well strips, as the guard ring draws them (Guard ring datasheet, Section 2.1). Each device then needs a p+ tap ring inside its own p-well, so a ring drawn across the n-well or around a smaller p-well parted off inside it does not tap the device. The n+ taps of such a well merge into one polygon with a hole around every p-well, and the n+ ring that a p+ ring needs is any polygon with a hole around it.

The whole diffusion polygon of a device, source and drain included, must lie in the hole, and it may touch the inner edge of the ring. Poly end caps and gate contacts beyond the diffusion are not tested. The position in a message is the centre of the diffusion's bounding box in the top cell, in um.

## 3. Ring recognition

The check reads the layers below from every level of the hierarchy.

| layer | GDS layer/datatype |
| --- | --- |
| DIFF | 65/20 |
| TAP | 65/44 |
| POLY | 66/20 |
| NWELL | 64/20 |
| DNWELL | 64/18 |
| PSDM | 94/20 |
| NSDM | 93/44 |

The p-wells are DNWELL NOT NWELL, merged in the same way as the layers. A p+ tap is TAP AND PSDM and an n+ tap is TAP AND NSDM, merged over the flattened cell, so a ring may be drawn from any number of shapes in any cells. A merged tap polygon with at least one hole is a closed ring. A gap of one grid (5 nm) in the tap or in its implant leaves the polygon without a hole, and a device beside it is then not inside any ring.

Shapes that touch only at a corner are never joined. KLayout's default merge would join them, so every layer and both tap layers are merged with minimum coherence (`Region.merged(True, 0)`, with `min_coherence` also set on the regions before the AND). Shapes that overlap or share a length of edge are still joined. Four tap strips that meet only corner to corner therefore stay four polygons without a hole, and a single corner contact anywhere around a ring leaves it open. The same holds for the implant, so a closed tap under implant strips that meet only at the corners is open. Two diffusions that touch only at a corner count as two devices.

The n+ tap ring of a deep n-well nfet closes the deep n-well, so the n-well under that ring must cover a band across the edge of the device's deep n-well. The band is the deep n-well grown by the outer overlap less the deep n-well shrunk by the inner overlap, sized with square corners as Magic's DRC deck does, and the overlaps are the rule values below.

| overlap of the deep n-well edge by n-well | value | rule |
| --- | --- | --- |
| beyond the edge | 0.4 um | nwell.5a |
| inside the edge | 1.03 um | nwell.6 |

The band must be covered all around, and only the n-well polygon that holds the n+ ring counts. A ring whose n-well stops one grid short of either limit on any side fails, and so does an n-well ring that lies wholly outside or wholly inside the deep n-well. The sizes are converted to the database unit of the GDS.

When several rings enclose a device, it passes if any one of them meets every requirement of its kind. For a failing device the message names the furthest requirement that any of the enclosing rings met. For example, a deep n-well nfet inside a substrate ring and inside its own p+ ring without an n+ ring around it is reported for the missing n+ ring, and not for the substrate ring leaving the deep n-well.

## 4. Messages and exit codes

The exit status is the worst over all files given, as listed below.

| status | meaning |
| --- | --- |
| 0 | every device of every file lies inside the rings of its kind |
| 1 | at least one device fails, and every file could be read |
| 2 | a file cannot be checked, or the command line is wrong |

A failing device prints `ring_check: CELL: KIND at (X, Y) um` followed by one of the reasons below. The reasons of each kind are listed in the order in which its requirements are tried.

| kind | reason |
| --- | --- |
| nfet | is not inside a closed p+ tap ring |
| nfet | has its p+ tap ring outside its deep n-well |
| nfet | has its p+ tap ring outside its own p-well |
| nfet | has no closed n+ tap ring around its p+ tap ring |
| nfet | has no n-well ring under the n+ tap ring around it |
| nfet | has no n-well ring on the edge of its deep n-well |
| nfet | lies in an n-well |
| nfet | lies across a deep n-well edge |
| pfet | is not inside a closed n+ tap ring |
| pfet | has its n+ tap ring outside the n-well that covers it |
| pfet | is not inside an n-well |
| device | has no single implant (p+ or n+) over its source and drain |

The tally line of a failing cell reads `ring_check: CELL fails: N of M devices outside a ring of their kind`.

A file that cannot be checked prints one line on standard error naming the file, and no line for its cell. The conditions are listed below.

| condition | message after the file name |
| --- | --- |
| the file does not exist | no such file |
| the file has no bytes | empty file |
| the file does not open with a GDS HEADER record | not a GDS stream file |
| KLayout cannot read the stream | unreadable GDS (KLayout's reason) |
| the stream holds no cell | no cells |
| more than one top cell | N top cells (names), one expected |
| the top cell holds no diffusion crossed by poly | cell NAME has no MOS device |

## 5. Limits of the method

The check tests the presence and type of rings. Of their rules it tests only the n-well overlap of the deep n-well edge in Section 3. Widths, spacings, the n-well enclosure of an n+ tap, the spacing from other n-well to a deep n-well (nwell.7) and the latch-up reach of the taps are left to DRC and to the parameter checks of each primitive.

The overlap test is stricter than DRC in one respect, because DRC accepts any n-well over the band while the check accepts only the n-well under the n+ ring. It tests only the deep n-well that holds the device, so a deep n-well without a device in it is not tested.

Connectivity is not traced. A closed ring that has no contacts or is wired to the wrong net passes, and so does a p+ ring that lies in the device's p-well but in another hole's n+ ring. The p+ ring of a substrate nfet is not required to lie outside the wells, and a ring need not be the one nearest to the device.

Only diffusion crossed by poly counts as a device. Diodes, resistors and capacitors are not recognised, and a poly line over a diffusion that is not a transistor is taken as one. A file with several top cells is refused, so every cell is checked from a file of its own.

## 6. Verification

The tests in tests/test_ring_check.py draw their layouts with klayout.db at test time. A fake device is a 1 um by 2 um diffusion with a poly line across it, its implant and, where needed, its well. A tap ring is drawn as four strips that share edges, with the implant around them. The deep n-well stack is drawn at the limits of Section 3, with the n-well ring 1.03 um inside and 0.4 um beyond the deep n-well edge. The cases are listed below.

| case | result |
| --- | --- |
| a correct ring of each kind, 0.6 um and 5 nm from the diffusion | pass |
| the deep n-well, p+ and n-well rings drawn by GuardRing.draw around a fake device | pass |
| a Magic nfet_g5v0d10v5 in a p+ ring and a pfet_g5v0d10v5 in an n-well ring, both from GuardRing.draw | pass |
| a substrate ring around a deep n-well ring, and either of two n+ rings whose n-well lies on the deep n-well edge | pass |
| a p+ ring around a substrate nfet and an n+ ring around a pfet, each of four strips that meet only at the corners, with all four corners or one corner open and the implant drawn as a frame or on the tap | fail |
| the same rings with all four corners filled | pass |
| the same rings, with or without their corners filled, under implant on the four strips alone | fail |
| a 5 nm gap in the p+ tap, the n+ tap, the n+ ring of a deep n-well or a p+ implant | fail |
| a diffusion 5 nm across the inner edge of the ring, for each kind | fail |
| a device 5 nm beyond the outer edge of a ring, nfet and pfet | fail |
| an n+ ring around an nfet, a p+ ring around a pfet | fail |
| a deep n-well nfet without its n-well ring | fail |
| a deep n-well edge 5 nm further out or in than the limits, over its whole outline or over 1 um of one side | fail |
| an n-well ring 5 nm clear of the deep n-well edge, outside it and inside it | fail |
| the deep n-well edge at the limits and 5 nm beyond them in a GDS with a 0.5 nm database unit | pass, fail |
| a deep n-well or n-well edge 5 nm inside the outer edge of the ring | fail |
| a device of no known kind | fail |
| two holes of GuardRing.draw_shared at the least strip, a fake device in each | pass |
| the second hole's device on its p+ ring's inner edge, on the strip side and the outer side | pass |
| the same device 5 nm across that ring, on either side | fail, not inside a closed p+ tap ring |
| a device in the n-well strip between the holes | fail, lies in an n-well |
| the p+ ring of either hole removed | fail, not inside a closed p+ tap ring |
| the p+ ring of either hole removed, and a p+ ring around both holes on the n-well | fail, p+ tap ring outside its own p-well |
| an n-well ring with its n+ tap inside a hole, parting off a p-well around the device, without and with a p+ ring of its own in it | fail, pass |
| the n-well of a deep n-well ring on the outer edge of the p+ ring, and 5 nm over it | pass, fail |
| a missing, garbled, empty or truncated GDS, no cells, two top cells, no device | status 2 |

The selections are tested in both orders. In the shared well the bad device or the missing ring is in the first hole and then in the second. One bad and one good device are placed left and right and then swapped, and only the bad one is named. Two failures are printed in position order whichever kind is on the left. Two p+ rings that stop at different requirements are swapped, and the message names the furthest. Two n+ rings, one without n-well and one whose n-well is off the deep n-well edge, are swapped, and the message names the edge. A passing and a failing file, and a failing and a missing file, are given in both orders, and the worst status is returned.

The figures below come from the work tree at commit 1bacb7c with the holes of Guard ring datasheet (Section 2.1), the quad in one shared deep n-well and the p-well requirement of Section 2. The six cells below were built into a scratch folder from the same sets as `make views`, and `python3 -m ensemble_loops.flow.ring_check` on their six GDS files exited with status 0. The mirror and DAC cells were being redrawn at the time and were not part of this run.

| cell | substrate nfets | deep n-well nfets | pfets | p+ tap rings | n+ tap rings | result |
| --- | --- | --- | --- | --- | --- | --- |
| translinear_quad | 0 | 12 | 0 | 7 | 2 | pass |
| guard_ring | 0 | 1 | 0 | 1 | 1 | pass |
| guard_ring_wide | 0 | 1 | 0 | 1 | 1 | pass |
| guard_ring_ptap | 1 | 0 | 0 | 1 | 0 | pass |
| guard_ring_nwell | 0 | 0 | 1 | 0 | 1 | pass |
| guard_ring_shared | 0 | 3 | 0 | 3 | 1 | pass |

A device here is one diffusion crossed by poly, so a generated device of many fingers counts once. The n+ taps of each row of the quad merge into one polygon, with a hole around the p+ tap ring of every ring in that row. The n-well ring of translinear_quad lies exactly on both overlap limits. On copies of its GDS whose deep n-well was grown or shrunk by 5 nm, all 12 devices failed with "has no n-well ring on the edge of its deep n-well".

The planted fault ring_deleted is the script tests/faults/ring_deleted.py, run as `python3 tests/faults/ring_deleted.py GDS CELL`. It rewrites a built GDS in place without the tap, and the implant, licon and mcon shapes that overlap the tap, in the named cell and the cells under it. Local interconnect and metal 1 of the rings are left. It refuses, and leaves the file as it was, when the file cannot be read, the cell is absent, the cell holds no tap, or a subcell with taps is also placed outside the cell. In signoff/muldiv.toml it deletes the rings of translinear_quad inside build/gds/muldiv.gds. In the sign-off run of the Multiplier/divider datasheet (Section 3) the check then exited with status 1 and printed 'ring_check: muldiv fails', which passed the fault item; run by hand on a copy of the block it named the 12 quad nfets and printed `ring_check: muldiv fails: 12 of 76 devices outside a ring of their kind`.

On the unpatched block (build/gds/muldiv.gds, `make rings`) the check reads 76 devices, 18 p+ tap rings and 14 n+ tap rings and exits with status 0, with the quad mirrored about x, the other cells moved, and the MIM capacitors and resistors, which hold no diffusion, left out.

`python3 -m pytest -q -p no:cacheprovider tests/test_ring_check.py` passed 98 tests, 5 of them with Magic, in the same work tree.
