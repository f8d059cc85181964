# hvi_check

## 1. Description

The HVI check is a layout check of the project, written with klayout.db. Every device of the library is a 5 V device, so every diffusion and tap must lie inside the high-voltage marker HVI (75/20), with HVI at least 0.18 um beyond it on every side (rule diff/tap.22). The check reads a GDS, flattens its single top cell and measures that enclosure. It is run as shown below, and it takes any number of files.

    python3 -m ensemble_loops.flow.hvi_check build/gds/guard_ring_ptap.gds build/gds/muldiv.gds

`make hvi` runs it on the GDS of every primitive and of the block, and `make test` runs it after the ring check. The sign-off's DRC does not report this rule, because the kit's KLayout deck has no check of it and Magic's deck uses diff/tap.22 only in the spacing of 1.8 V to 5 V diffusion.

## 2. Method

DIFF (65/20) and TAP (65/44) are merged into one region, and HVI is merged on its own. Shapes that touch only at a corner are kept apart, as in the ring check. Two faults are reported, listed below.

| fault | found as | position in the message |
| --- | --- | --- |
| diffusion or tap outside HVI | each polygon of DIFF or TAP NOT HVI | centre of the polygon's bounding box |
| HVI less than 0.18 um beyond diffusion or tap | each edge pair of KLayout's enclosing check of HVI around DIFF or TAP AND HVI, Euclidian metric | centre of the HVI edge |

A diffusion that crosses the HVI edge is reported by its part outside. Positions are in um in the top cell, and the failures are printed in order of x and then y. The least enclosure among the failures is given on the tally line.

## 3. Messages and exit codes

A passing cell prints one line with its count of merged diffusion and tap polygons (for example `hvi_check: guard_ring: 3 diffusion or tap shapes, each inside HVI by 0.18 um or more`). A failing cell prints one line for each fault and a tally line that names the cell, as below.

    hvi_check: guard_ring_ptap: HVI edge at (-1.135, 2.000) um lies 0.125 um beyond diffusion or tap
    hvi_check: guard_ring_ptap fails: 4 places below 0.18 um of HVI over diffusion or tap (diff/tap.22), least enclosure 0.125 um

The exit status is the worst over all files given, as listed below.

| status | meaning |
| --- | --- |
| 0 | every diffusion and tap of every file lies inside HVI by 0.18 um or more |
| 1 | at least one fault, and every file could be read |
| 2 | a file cannot be checked, or the command line is wrong |

A file cannot be checked when it is missing, empty, not a GDS stream, unreadable by KLayout, without cells or with more than one top cell, as in the ring check, or when its top cell holds no diffusion or tap. It then prints one line on standard error naming the file, and no line for its cell.

## 4. Limits of the method

The check tests the enclosure of diffusion and tap by HVI and nothing else of HVI. Its width and spacing (hvi.1, hvi.2a) are in the kit's DRC deck. The spacing of 1.8 V diffusion to HVI (diff/tap.23) is not tested, because the library draws no 1.8 V device, and a diffusion outside HVI is reported as a fault instead.

## 5. Verification

The tests in tests/test_hvi_check.py draw their layouts with klayout.db at test time. The cases are listed below.

| case | result |
| --- | --- |
| a 1 um tap with HVI 0.18 um beyond it | pass |
| the same tap or a diffusion with HVI 0.175 um beyond it | fail, 4 places, least 0.175 um |
| HVI 0.175 um beyond one side only | fail at that side alone |
| two taps with HVI 0.10 and 0.15 um beyond them, in both orders | fail, least 0.10 um, in position order |
| a diffusion across the HVI edge | fail, outside HVI |
| a tap without HVI | fail, outside HVI |
| a missing file, a garbled stream, a cell without diffusion or tap | status 2 |
| a passing and a failing file, and a failing and a missing file, in both orders | worst status |
| each ring type of GuardRing.draw around a 4 um clear box, and two holes of GuardRing.draw_shared | pass |

The planted fault hvi_tap (tests/faults/hvi_tap.patch) puts the HVI edge of the p+ tap ring back at its implant, 0.125 um beyond the tap. The fault entry of signoff/muldiv.toml builds guard_ring_ptap from the patched copy and requires the check to print `hvi_check: guard_ring_ptap fails`.
