# centroid_check

## 1. Description

The centroid check is a layout check of the project, written with klayout.db. It reads a GDS, extracts the MOS transistors of its single top cell with the nets of their terminals, and picks out the units of a matched array. The units are grouped by the nets they are wired to, and the centroid of every group must lie on the centre of the array. The groups come from the drawn wiring and the positions from the drawn gates, so a unit wired to the slot of another group moves both centroids even when the netlist, the unit counts and LVS are unchanged. The check is run as shown below, and it takes any number of files.

    python3 -m ensemble_loops.flow.centroid_check --net G --net Q build/gds/trim_dac.gds build/gds/cascode_mirror.gds

A passing cell prints one line with its counts (for example `centroid_check: trim_dac: 6 groups, 151 units, 2 dummies`). A failing cell prints one line for every group off the centre, worst first, followed by a tally line that names the cell. The options are listed below.

| option | meaning | default |
| --- | --- | --- |
| `--net NET` | labelled net that marks the units by their gate or drain, given once for each net | none, at least one is required |
| `--supply NET` | labelled net of the unit sources and of the dummies | VDD |
| `--verbose`, `-v` | print the offset of every group, the centred ones too | off |

`make centroids` runs the check with `--net G --net Q` on trim_dac, trim_dac_small, cascode_mirror and cascode_mirror_one_to_two, and `make test` runs it right after the ring check. The same two nets serve both primitives and an array that holds the legs of both.

## 2. Extraction

The top cell is flattened, and the layers below are read from every level of the hierarchy. Net names are read only from text on the label layers of the top cell.

| layer | GDS layer/datatype | role |
| --- | --- | --- |
| DIFF | 65/20 | gate where poly crosses it, source and drain elsewhere |
| POLY | 66/20 | gate terminal |
| PSDM, NSDM | 94/20, 93/44 | pfet and nfet |
| TAP | 65/44 | conductor |
| LICON | 66/44 | diffusion, tap and poly to LI |
| LI, MCON | 67/20, 67/44 | local interconnect, contact to metal 1 |
| MET1, VIA1, MET2, VIA2, MET3 | 68/20, 68/44, 69/20, 69/44, 70/20 | routing |
| MET1, MET2, MET3 labels | 68/5, 69/5, 70/5 | net names |

A gate is DIFF AND POLY under one implant. KLayout's three-terminal MOS extractor makes one device of every gate shape, and the devices are not combined. Every finger of a generated multi-finger device is therefore a transistor of its own, placed at the centre of its gate's bounding box. Wells and body terminals are not extracted. A net takes its name from a label on its metal. A net without a label (for example the gate net of a DAC segment) is known by its identity alone, and messages call it unlabelled.

## 3. Units and groups

A unit is a transistor with one source or drain on the supply net and with its gate or its other source or drain on a net given with `--net`. That other terminal is called its drain. Units are grouped by their gate net and drain net together, and every finger counts as one unit. A dummy is a transistor with every terminal on the supply. Every other transistor is not part of the array. The rule selects the devices below in the project's cells.

| cell | units | groups | left out |
| --- | --- | --- | --- |
| trim_dac, trim_dac_small | array fingers with drain on Q | the base leg on gate G, and each segment on its own unlabelled gate net | switch pfets (no terminal on Q, and the pass gate none on VDD), inverter nfets |
| cascode_mirror, cascode_mirror_one_to_two | leg fingers with gate on G | one group for each leg drain (PI, Q) | cascodes (no source or drain on VDD) |

## 4. Centre and tolerance

The centre of the array is the centre of the bounding box of all unit gate centres. The centroid of a group is the mean of its unit gate centres, and its offset is the centroid less the centre in x and in y. The offset allowed in each axis depends on the count of the group, as listed below.

| units in the group | allowed offset in each axis |
| --- | --- |
| even | 1 database unit (1 nm in the project's GDS) |
| odd, n units | d / n plus 1 database unit, where d is the distance in that axis from the centre to the nearest unit gate |

An odd group can place all but one unit in symmetric pairs and the last one on the slot nearest the centre, which gives d / n. The plan check of the trim DAC applies the same rule to its planned slots. The block's output array (trim_dac) splits every row in two devices, so no gate lies on the centre in x and d = 4.625 um there. Its 1-unit segment (bit 0) may then lie 4.625 um off in x and its input leg of 135 units 0.034 um, while its odd number of rows puts a gate on the centre in y.

Groups that pass must also coincide with each other, two at a time, within the larger of their two allowed offsets. That matters only for two odd groups, which could otherwise sit on opposite sides of the centre (as two odd mirror legs side by side in the middle of a row would). A group of one unit is the exception. It takes the slot nearest the centre, and when the rest of the array is turned through 180 degrees about the centre, the odd unit of another odd group takes that slot's twin on the other side, so such a pair may lie apart by the sum of the two allowed offsets. In the output array that pair is bit 0 and the input leg, 4.659 um apart in x.

Dummies are counted but do not set the centre. In the mirror rows the gate via room after the first dummy is 0.5 um and the gap before the last dummy 0.3 um, so the extent of the dummy gates is centred 0.100 um left of the legs. A linear gradient acts on the groups only through their centroids, and the legs coincide, so the dummies' place is left out.

## 5. Messages and exit codes

The exit status is the worst over all files given, as listed below.

| status | meaning |
| --- | --- |
| 0 | every group of every file is centred, and the centred groups coincide |
| 1 | a group is off the centre or two groups lie apart, and every file could be read |
| 2 | a file cannot be checked, or the command line is wrong |

A group off the centre prints the line below. The offsets are signed (positive to the right and up) and given to 1 nm.

    centroid_check: CELL: N units on gate G and drain Q lie DX um in x and DY um in y from the array centre, where AX um and AY um are allowed

An unlabelled net appears as "an unlabelled gate" or "an unlabelled drain". Two centred groups that lie apart print `centroid_check: CELL: GROUP lies DX um in x and DY um in y from GROUP, where AX um and AY um are allowed`. Groups come before pairs, each in order of the largest excess over the allowed offset. The tally line reads `centroid_check: CELL fails: K of M groups off the array centre`, followed by `, P pairs of groups apart` when pairs fail, or that part alone. With `--verbose` each centred group prints the same line as a failing one, ending in `within AX um and AY um`.

A file that cannot be checked prints one line on standard error naming the file, and no line for its cell. The conditions are listed below.

| condition | message after the file name |
| --- | --- |
| the file does not exist | no such file |
| the file has no bytes | empty file |
| the file does not open with a GDS HEADER record | not a GDS stream file |
| KLayout cannot read the stream | unreadable GDS (KLayout's reason) |
| the stream holds no cell | no cells |
| more than one top cell | N top cells (names), one expected |
| KLayout's extraction stops | extraction failed (KLayout's reason) |
| no extracted net carries a label | cell NAME has no labelled net |
| the supply or a net given with `--net` carries no label | cell NAME has no net labelled NET |
| no transistor is a unit | cell NAME has no unit with a source or drain on VDD and its gate or drain on G or Q |

## 6. Limits of the method

The check holds the groups against a linear gradient only. A quadratic or other gradient, the spread of a group about its centroid and the neighbours of each unit are not tested. Every finger weighs the same, so units of another W or L in one group are not weighted by size.

The expected count of each group is not known to the check. A unit whose gate and drain are both moved to nets that `--net` does not name drops out of the array without a message, and a group that vanishes only changes the counts printed. Those counts are left to LVS and to the comparison of the written netlist. A unit whose source and drain are exchanged stays in its group, so the direction of current in a unit is not tested.

Only the array is checked. The cascodes, the switch pfets, the inverter nfets and the dummies' own places are not, and neither is the input leg of the mirror against the base leg of the DAC, which lie in different cells. The device kind and the body are not part of a group, so a pfet and an nfet on the same three nets would fall into one group.

Nets are traced up to metal 3, which is the top of every cell here. A net joined only above metal 3 splits into two groups, and a net named only by a label in a lower cell or on a pin layer is unlabelled. A file with several top cells is refused.

## 7. Verification

The tests in tests/test_centroid_check.py draw small arrays with klayout.db at test time. A fake unit is a pfet finger of W = 2 um and L = 0.5 um with contacts on its strips and gate, and every net runs on its own metal 3 track to a metal 2 column with its label. A multi-finger row shares its strips between fingers, as the generated devices do. The cases are listed below.

| case | result |
| --- | --- |
| a 3-row DAC of multi-finger rows with bit 0 in the middle and bit 1 at two places mirrored through it | pass |
| a mirror row of two legs in the order dummy, A, B, B, A, dummy | pass |
| mirror legs on G and DAC segments on Q in one array | pass |
| a cascode, a pass gate and a tie-off beside a mirror row | pass, none of them counted |
| unit positions read at the drawn gate centres, single fingers and a two-finger device | as drawn |
| two units of legs A and B exchanged, with A or with B on the left | fail, both legs named |
| bit 0's gate moved one column right or left and a base unit's gate into the middle | fail, bit 0 first, then G |
| three units 4 / 3 um off the centre with the nearest slot 4 um away, and one grid (5 nm) past that | pass, fail |
| two units 1 nm and 5 nm off the centre | pass, fail |
| two legs in two rows, each in its own row | fail in y |
| two single units on either side of the centre, in both orders | fail as a pair apart |
| a single unit and an odd group of three on either side of the centre, apart by the sum of their allowed offsets and one grid past it, in both orders | pass, fail |
| a missing, garbled, empty or truncated GDS, no cells, two top cells | status 2 |
| no unit, no label, no supply label, a named net without a label | status 2 |

The selections are tested in both orders. Two groups off by 2 um and 1 um are placed with the worse one on the right and on the left, and under either name, and the worse one is named first. A passing and a failing file, and a failing and a missing file, are given in both orders, and the worst status is returned. The command line returns 0, 1 and 2 and refuses a call without `--net`.

The figures below come from `make centroids` in `.ci/run` on a clean clone of commit 7283303 on 2026-12-23, which exited with status 0. The same run checked trim_dac_padded (tests/cases/dac_padded.toml), 7 groups of 266 units with 42 dummies. The even groups of every cell lay 0.000 um from the centre in x and in y, as `--verbose` printed, and the odd ones at their allowed offset.

| cell | groups | units | dummies | offset of bit 0 | offset of the other odd group |
| --- | --- | --- | --- | --- | --- |
| trim_dac | 7 | 286 | 22 | 4.625 um in x | input leg, 0.034 um in x |
| trim_dac_small | 5 | 54 | 6 | 1.625 um in x | base leg, 0.042 um in x |
| cascode_mirror | 1 | 135 | 18 | no segment | none |
| cascode_mirror_one_to_two | 2 | 12 | 4 | no segment | none |

The planted fault centroid_swap is the patch tests/faults/centroid_swap.patch to the drawing of the output array. It wires the gate of bit 0's unit to the G line of its column and the gate of the nearest base unit below it in that column to bit 0's line GS0. Every gate net keeps its count of units, so the written netlist stays the same. In a copy of the project the patch applied with `patch -p1`, `python3 -m ensemble_loops trim_dac params/trim_dac.toml --out build` built the patched array, and the check exited with status 1 and printed the lines below.

    centroid_check: trim_dac: 1 unit on an unlabelled gate and drain Q lies -4.625 um in x and -4.050 um in y from the array centre, where 4.625 um and 0.000 um are allowed
    centroid_check: trim_dac: 120 units on gate G and drain Q lie 0.000 um in x and 0.034 um in y from the array centre, where 0.000 um and 0.000 um are allowed
    centroid_check: trim_dac fails: 2 of 7 groups off the array centre

In signoff/muldiv.toml the fault rebuilds trim_dac and expects `centroid_check: trim_dac fails`, and the faults check of the same run passed its item.

`python3 -m pytest -q -p no:cacheprovider tests/test_centroid_check.py` passed 52 tests.
