# trim_dac

## 1. Description

trim_dac is the output array of the multiplier/divider. It holds the diode-side input leg of the output mirror, the base leg and the five trim segments in one array of equal unit pfets inside one n-well ring, around one centre, so that a linear gradient across the array cancels between the input and the output (design review G8). The input leg of 135 units takes the gate line G, which its cascode MPIC holds at the level of the input current. The base leg of 120 units and the segments of 1, 2, 4, 8 and 16 units share the drain Q, which the output cascode MPOC passes to OUT. The base leg takes G. Segment i takes its own gate line GS{i}, which a pfet pass gate connects to G while TRIM{i} is high and a pfet tie-off holds at VDD while TRIM{i} is low. An nfet cannot pass G, which sits within a threshold of VDD, so each pass gate is driven by an inverter of a pfet and an nfet. With code c on TRIM[4:0], 120 + c output units mirror the current of 135 input units.

The cell contains the devices listed below. The unit is a pfet_g5v0d10v5 of W = 0.5 um, L = 8 um and one finger, the switch an nfet_g5v0d10v5 of W = 2 um and L = 1 um, and each cascode a pfet_g5v0d10v5 of W = 40 um, L = 2 um and four fingers. All come from the design of the block and match its schematic cell trim_dac.

| device | size | D | G | S | B |
| --- | --- | --- | --- | --- | --- |
| MPI, 135 units | unit | PI | G | VDD | VDD |
| MPB, 120 units | unit | Q | G | VDD | VDD |
| MPS{i}, 2^i units, i = 0 to 4 | unit | Q | GS{i} | VDD | VDD |
| MPDUMMY, 22 units | unit | VDD | VDD | VDD | VDD |
| MPIC | cascode | G, or M when buffered | CP | PI | PI |
| MPOC | cascode | OUT | CP | Q | Q |
| MPP{i} | unit | GS{i} | TB{i} | G | VDD |
| MPT{i} | unit | GS{i} | TRIM{i} | VDD | VDD |
| MPN{i} | unit | TB{i} | TRIM{i} | VDD | VDD |
| MNI{i} | switch | TB{i} | TRIM{i} | VSS | VSS |

The block's array has eleven rows, each a dummy, 13 units, a split, 13 units and a dummy, drawn as two generated multi-finger pfets a row. Adjacent fingers of one device share a diffusion strip, and each strip is on VDD, PI or Q, so every unit has one source on VDD and its drain on its own leg. Two units beside each other share their drain strip, so an input unit never shares one with an output unit. A dummy has VDD on both strips and its gate strapped to the outer one, so it is off.

The order is written by `arrange()` from the counts alone. Every unit has a twin turned through 180 degrees about the centre of the array, so a leg of an even count lies exactly on the centre. The two legs of an odd count, the input leg and bit 0, take the two innermost slots of the middle row on either side of the split. The input leg then lies d / 135 off the centre and bit 0 lies d off it, where d = 4.625 um is the distance from the centre to the nearest gate. Input units are placed on whole drain pairs, each pair with its twin, spread over the rows, and each segment on whole columns of its own on both halves.

A parameter set may carry no input leg and no cascodes. It is then a trim DAC alone, with G, Q and the segments, as tests/cases/dac_small.toml is.

A set with buffered = true brings the drain of MPIC out on a port of its own, M, and no longer ties it to G. The diode of the input leg is then closed outside the cell by a follower whose input is M and whose output drives G, so the gate capacitance of the array stays off the diode node. tests/cases/dac_buffered.toml is the block's set with this key.

## 2. Ports

The ports are listed below in the order of the subcircuit. VDD, G, M, CP, Q and OUT are labelled on metal 2 at the top of the column lines on the right, TRIM0 to TRIM4 at the top of their lines above the nfets, and VSS on the top-left corner of the p+ ring. Without an input leg, CP and OUT are absent, and M is present only in a buffered set.

| port | direction | meaning |
| --- | --- | --- |
| VDD | supply | sources and bodies of the unit pfets, n-well ring |
| VSS | supply | sources of the inverter nfets, p+ ring |
| G | inout | mirror gate line, and the input node and drain of MPIC unless buffered |
| M | inout | drain of MPIC, the diode node of the input leg (buffered sets only) |
| CP | input | gate of both cascodes |
| Q | inout | drains of the base leg and the segments, source of MPOC |
| OUT | output | drain of MPOC |
| TRIM0 to TRIM4 | input | trim code, 0 V or VDD |

## 3. Parameters

A parameter set is one TOML table, [trim_dac]. A set with an unknown key, a wrong type or a value outside its range is rejected with an error that names the key, before anything is written. The keys are listed below. The block's set, params/trim_dac.toml, is written with the schematics from the design (`python3 -m ensemble_loops.muldiv.schematic --out schematics --params params`), so the layout and the schematic take one set of sizes.

| key | type | range | block value | meaning |
| --- | --- | --- | --- | --- |
| unit_w | float | 0.5 um to 100 um, on the 10 nm grid | 0.5 | width of every unit pfet (um) |
| unit_l | float | 1.35 um to 20 um, on the 10 nm grid | 8.0 | length of every unit pfet (um) |
| input | int | 0 to 1024, 0 if left out | 135 | units of the input leg |
| base | int | 1 to 1024 | 120 | units of the base leg |
| bits | list of int | 2 to 8 items of 1 to 512, binary-weighted | [1, 2, 4, 8, 16] | units of each segment, from TRIM0 up |
| dummies | int | 2 to 64 | 22 | dummy units, all on VDD |
| order | list of strings | 1 to 16 rows, with the rules below | eleven rows of 13 and 13 | symbols of each row, from the top |
| switch_w | float | 0.47 um to 100 um, on the 10 nm grid | 2.0 | width of the inverter nfets (um) |
| switch_l | float | 0.8 um to 20 um, on the 10 nm grid | 1.0 | length of the inverter nfets (um) |
| cascode_w | float | 1.5 um a finger to 1000 um, on the 10 nm grid | 40.0 | width of each cascode (um) |
| cascode_l | float | 0.6 um to 20 um, on the 10 nm grid | 2.0 | length of each cascode (um) |
| cascode_fingers | int | 1 to 64 | 4 | fingers of each cascode |
| buffered | bool | true or false, false if left out | true | drain of MPIC on port M instead of G |
| unit_ring | string | nwell | nwell | ring of the unit pfets |
| switch_ring | string | ptap | ptap | ring of the nfets |

An input leg needs all three cascode keys, and a set without one refuses them, naming the first such key. buffered = true needs an input leg too, and a set without one is refused with the key trim_dac.buffered. Segment i must hold bits[0] × 2^i units, or the set is refused with the key trim_dac.bits. A row of the order is a string with one symbol a unit. P is a unit of the input leg, B of the base leg, a digit i of segment i and D a dummy, and a bar (|) splits the row into two devices at the same place in every row. The order is refused with the key trim_dac.order in the cases below.

- A row holds another symbol, is empty, splits at another place than the first row, or holds a device of more than 64 units, the most fingers of one generated device.
- The order holds a different number of units of a leg, of a segment or of dummies than the set asks for.
- A row has no dummy at one of its ends, or a dummy inside it.
- An input unit shares a drain strip with an output unit, or a dummy sits on a drain strip.
- A column holds units of two segments, because a column carries one segment line.
- The centroid of a leg or a segment lies farther from the centre of the array than its count allows, in x or in y. An even count can sit exactly on the centre, and an odd count can come within the offset of the nearest gate divided by the count.
- The top segment and the segments below it differ in centroid by more than the offset that the lower segments' count allows.

The least unit length is 1.35 um, because two gate lines of metal 2 cross each column between the drain stubs of its strips, and a line must clear a stub by 0.14 um (m2.2). The least unit width is 0.5 um, the width that the drain via and the gate via of one unit have passed DRC at. The inverter nfet must be at least 0.47 um wide. Below that Magic's generator draws the high-voltage marker up to 0.025 um taller, which the outline model follows, but no narrower set has been through DRC and LVS. The cascode fingers must be at least 1.5 um wide to carry a source bar and a drain bar. Every size must lie on the 10 nm grid, because Magic's generator draws W and L on that grid (as in the translinear_quad datasheet, Section 3).

Every p-diffusion in an n-well must lie less than 15 um from an n+ tap (rule LU.3), and every n-diffusion on the substrate less than 15 um from a p+ tap (rule LU.2). Magic's deck grows the tap contacts by 14.915 um for both, and the contacts lie 0.72 um outside the clear box, so the shorter side of each ring's clear box must be at most 2 × (14.9 um - 0.72 um) = 28.36 um. A set that breaks this is refused with the key trim_dac.order for the array's n-well ring, whose height grows with the rows, trim_dac.switch_w for the p+ ring and trim_dac.cascode_w for a cascode's ring. The block's n-well ring is 24.04 um high, 4.32 um inside the limit, so two more rows would still fit.

## 4. Layout

The block's layout, a buffered set, is 277.12 um by 35.185 um, an area of 9750.5 um2 (signoff figure trim_dac.area_um2 of the run in Section 6). The same set without buffered is one column line narrower, 276.32 um by 35.185 um (9722.3 um2). The input leg and its cascodes in cascode_mirror and the old trim_dac took 4887 um2 and 5578 um2, 10465 um2 in all. The layout is shown below with implant and high-voltage marker layers hidden (picture made by `python3 -m ensemble_loops.flow.render build/gds/trim_dac.gds doc/trim_dac.png`).

![trim_dac layout](trim_dac.png)

One n-well ring (kind nwell, tap on VDD) holds the eleven rows of the array and, above them, a switch row with one three-finger pfet a bit. Its strips run TB{i}, VDD, GS{i} and G, so its fingers are MPN{i}, MPT{i} and MPP{i} in that order. The inverter nfets sit in one p+ ring (kind ptap, on VSS) above the n-well, each up and to the right of the pfets of its bit. The two cascodes sit to the right of the column lines, each in an n-well ring of its own with its body on its source.

Every row is wired in the same way. VDD strips drop in metal 1 to a bar of 0.14 um on the lower edge of the row, which meets the tap ring on both sides. The drain strips take metal 2 stubs to metal 3 tracks of 0.3 um, which run right to the PI and Q column lines. PI and Q take the row boundaries in turn, PI first from the top, and each track lies on the lower edge of the row above it and serves the rows on both sides, so the stubs of one row rise to one net's track and fall to the other's (Section 8). The top row's upper track lies 0.8 um above the middle of its diffusion and the lowest row's lower track at that middle. A set without an input leg has one Q track a row, at the middle of its diffusion. Each column carries up to two vertical metal 2 lines of 0.2 um over its gates, the G line 0.27 um left of the gate centre and its segment's line 0.27 um right of it, and every unit's gate contact takes a via to the line of its net. The lines run down past the lowest row to a band of metal 3 tracks under the ring, one for G and one for each segment line, which run on to the column lines G and GS0 to GS4. The cascodes take their stubs down to the same band, on the levels that the segment lines leave free to their right (CP, PI, Q and OUT). In a buffered set, M has a column line of its own after G and a band track on the level below OUT, which it shares with GS4 or, in a set of fewer than five bits, takes alone. MPIC's drain stub runs down to that track, and G's band track ends at the G column line. The tracks above the switch row carry TRIM and TB for each bit over the span of that bit, then G and GS0 to GS4, and the p+ ring lies over the upper of those tracks.

The pitch of the rows leaves room for a bar of 0.4 um centred 0.35 um below each row, 0.14 um clear of the gate vias of the row below in metal 1, and gives 2.025 um. The bar drawn there is narrower and higher (Section 7), 0.625 um clear of those vias and 0.24 um clear of the drain strips of its own row. The size is predicted from the parameters alone by TrimDac.size(), without running Magic, and the unit tests require the bounding box of the built GDS to equal it within 5 nm. The offsets used are listed below.

| edge | offset |
| --- | --- |
| clear box to the lowest row | 0.35 um |
| top row or nfet to the clear box | 0.10 um |
| the two devices of a split row | 0.30 um |
| n-well ring beyond its clear box | 1.34 um |
| p+ ring beyond its clear box | 1.135 um |
| n-well ring to the p+ ring | 0.50 um |
| switch pfets to their nfet, in x | 0.60 um |
| bit columns apart | 1.00 um |
| n-well ring to the first column line | 1.00 um |
| last column line to a cascode's n-well, and between the cascodes | 2.00 um |
| lowest band track below the clear box | 3.99 um |

## 5. Gradient

A linear threshold gradient g across the block raises |V_T| of a unit at position r by g · r. In weak inversion each unit's current then scales by exp(-g · r / (n U_T)), so to first order the gain of the mirror moves by -g · (c_out - c_in) / (n U_T), where c_in is the centroid of the input units and c_out that of the output units that the code switches on. The figures below come from `python3 -m ensemble_loops.muldiv.gradient --simulate` (tt, 27 C, g = 1 uV/um). The hand figure takes n U_T = 53.56 mV from the kit's curve of the unit pfet at 0.741 nA, and the second simulation solves the array in ngspice with a voltage source in series with every unit's gate, set by the unit's drawn position.

The gain errors at codes 0, 16 and 31 are listed below, in parts per million, for the two-array placement of the block before this change and for the one array.

| placement | gradient | code | first order | exponential sum | simulated |
| --- | --- | --- | --- | --- | --- |
| two arrays | x | 0 | +21.657 | +21.731 | +21.557 |
| two arrays | y | 0 | -652.780 | -652.562 | -649.302 |
| two arrays | x | 16 | +21.657 | +21.726 | +21.547 |
| two arrays | y | 16 | -652.780 | -652.563 | -649.321 |
| one array | x | 0 | +0.640 | +0.766 | +0.769 |
| one array | y | 0 | +0.000 | -0.001 | +0.021 |
| one array | x | 16 | +0.640 | +0.872 | +0.860 |
| one array | y | 16 | +0.000 | -0.001 | -0.003 |
| one array | x | 31 | +1.211 | +1.422 | +1.403 |
| one array | y | 31 | +0.000 | -0.001 | -0.004 |

The one array leaves about 1/500 of the two arrays' error along y and 1/20 along x. What it leaves comes from the odd legs, the input leg 0.034 um and bit 0 4.625 um off the centre in x, and from the different spread of the two legs in x, which the exponential sum counts and the first order does not (0.12 ppm at 1 uV/um, growing with the square of the gradient). The unit tests hold the second simulation to the exponential sum within 5 % at the largest one-array point (code 1, x gradient, +1.474 ppm by hand and +1.476 ppm simulated) and to the first order within 1 % for the two arrays, and a swapped gradient sign gives -1.223 ppm, which they refuse. The solver's noise is about 0.02 ppm.

The two-array placement is the input leg in cascode_mirror and the base leg and segments in the old trim_dac, with the DAC cell 5 um above the mirror cell and their left edges aligned (their output centroid then lies 34.965 um above the input centroid). Its slots were frozen before the change in tests/cases/dac_slots_two_arrays.csv. Along y that placement loses 18.7 ppm for every micrometre between the two centroids, at 1 uV/um.

## 6. Verification

The figures below come from `signoff run dac.toml --only drc,lvs,pex -v` (signoff 1.6c) on 2026-12-24, on a scratch configuration that includes signoff/muldiv.limits.toml and lists the four cells of the table, after they were built with `python3 -m ensemble_loops trim_dac SET --name CELL` from params/trim_dac.toml, tests/cases/dac_small.toml, tests/cases/dac_padded.toml and tests/cases/dac_buffered.toml. Because it ran three checks only, its verdict was SIGNOFF PARTIAL. The configuration also listed the block's set at the shortest unit (L = 1.35 um), which had no drc violation and matched in lvs with 330 devices and 12 ports.

| check | trim_dac | trim_dac_small | trim_dac_padded | trim_dac_buffered |
| --- | --- | --- | --- | --- |
| drc (KLayout deck and Magic's full rules) | no violation | no violation | no violation | no violation |
| lvs | 330 devices and 12 ports match | 76 devices and 8 ports match | 330 devices and 11 ports match | 330 devices and 12 ports match |
| pex, wiring capacitance | 2263 fF | 245.5 fF | 2190 fF | 2263 fF |
| area | 9750.5 um2 | 1075.5 um2 | 9722.3 um2 | 9750.5 um2 |

All four are cells of signoff/muldiv.toml. trim_dac_small is a 4-bit DAC without an input leg, with a base leg of 39 units of W = 1 um and L = 2 um, segments of 1, 2, 4 and 8 units and nfets of W = 1 um and L = 0.8 um, in three rows of 9 and 9. trim_dac_padded has a base leg of 100 units, whose rows end in extra dummies, 42 in all. The same run on builds of commit 086d141, before the drain tracks were moved (Section 8), gave the same drc, lvs and area figures, with 2561 fF, 246.4 fF, 2470 fF and 2561 fF of wiring. `.ci/run` on a clean clone of commit 7283303, before the block's set was buffered and before the bars and gate lines were narrowed (Section 7), found no drc violation and matched lvs on the first three cells, with 2705 fF, 258.4 fF and 2612 fF of wiring, and its faults check caught centroid_swap.

The centroid check of the project (Centroid check datasheet) groups the units by the gate and drain nets that the drawing wires and places them at their drawn gates. Run as `python3 -m ensemble_loops.flow.centroid_check --net G --net Q` on the four builds above, it found every leg and segment within its allowance. trim_dac and trim_dac_buffered gave 7 groups of 286 units with 22 dummies, the input leg 0.034 um and bit 0 4.625 um off the centre in x and every even group on it. trim_dac_padded gave 7 groups of 266 units with 42 dummies, and trim_dac_small 5 groups of 54 units with 6 dummies, its base leg of 39 units 0.042 um and bit 0 1.625 um off. The planted fault centroid_swap wires the gate of bit 0's unit to the G line of its column and the gate of the nearest base unit below it to GS0. The written netlist stays the same, bit 0 moves 4.050 um down, and the check fails on trim_dac, as it did when the patch was applied to a copy of the present drawing. `python3 -m ensemble_loops.flow.ring_check` passed on the four builds, with three n+ tap rings and one p+ tap ring in trim_dac, trim_dac_padded and trim_dac_buffered.

The unit tests in tests/test_trim_dac.py require the block's set to follow the design, and compare the written netlist with the block schematic's trim_dac cell by kind, W, L and nets. They check every limit with a value just past it and one at it, each order rule, the arrangement of the block's counts and of others, the latch-up reach of the rings, garbled, missing and unknown input, and that a refused set writes nothing. They refuse buffered without an input leg and as anything but a bool, and require port M, and MPIC's drain on it, only in a buffered set. They require the drain tracks to take the row boundaries in turn, PI first, with every stub 0.14 um clear of the via pads at the middle of the next row, for the block's counts in 11 and 10 rows and for others, and one Q track a row in a set without an input leg. They also build the block's set, the small set, the buffered set and the block's set at the shortest unit, run the ring and centroid checks on the built layouts, require one metal 3 shape for each drain track, and require the drawn fingers of MPIC to join the drains of the input leg to G, or in the buffered set to M, which reaches no other device.

## 7. Wiring of the gate line

G carries the gate lines of the input leg as well as of the base leg (the old trim_dac alone put 617 fF on G). The wiring capacitance of a line is summed from the capacitors of the extracted netlist, with each capacitor counted on both of its nets. The table below lists G of the block's set, then without buffered, by the net on the other side. The figures come from `signoff run dac.toml --only drc,lvs,pex -v` on 2026-12-23, on builds with the narrow bars and lines and on builds of commit 20515c9, before the VDD bars and the gate lines were narrowed.

| G to | before | after |
| --- | --- | --- |
| VDD | 781.2 fF | 672.2 fF |
| PI | 90.1 fF | 87.4 fF |
| GS0 to GS4 | 81.1 fF | 74.6 fF |
| Q | 68.7 fF | 68.6 fF |
| TB0 to TB4, TRIM0 to TRIM4 | 17.0 fF | 17.0 fF |
| CP | 4.2 fF | 4.2 fF |
| all | 1042.3 fF | 924.1 fF |

Most of G's capacitance to VDD lies in the units themselves. The generator draws each gate 1.115 um tall in poly over the n-well, 0.615 um of it outside the channel, to hold a contact strip of local interconnect and metal 1 along the whole 8 um length. With the kit's extraction coefficients for poly over the well (106.13 aF/um2 and 55.27 aF/um of edge), that poly has 4.92 um2 and 17.23 um of edge a unit, 1.47 fF by hand, or 376 fF over the 255 units on G. The rest comes from the drawing of the cell, mainly the VDD bar of the next row up, which ran 0.23 um from each gate contact strip over its whole length, the gate lines where they cross the bars, and the band track of G, which lies over the n-well and the lowest bar.

Scratch builds that changed one thing at a time, each clean in drc and matched in lvs, gave the figures that follow. A bar of 0.14 um on the lower edge of its row, 0.71 um from the strip, took 104.7 fF off G to VDD and 101.7 fF off G. Moving it up or down by up to 0.1 um changed G by less than 3 fF, and a bar of 0.2 um added about 10 fF. Gate lines of 0.2 um instead of 0.4 um then took another 16.5 fF off G (4.3 fF of it to VDD, the rest to PI, Q and the segment lines). Neither change moves a device or the outline. The poly and the contact strips belong to the generated unit and were left as drawn. The metal 3 drain tracks, which cross every gate of their row and carry most of G to PI and to Q, were left as they were in this step, because narrowing them to 0.3 um took only 6.4 fF off G (Section 8 moves and narrows them). A shorter row pitch, which the narrow bar would allow, was not tried, because it moves every unit.

The narrow bar has a higher resistance. With 0.741 nA a unit, the drop along a bar reaches 0.54 uV in the middle of its row, and because the two legs spread differently along the rows the gain moves by +0.9 ppm at code 31 by hand, against +0.3 ppm with the bar of 0.4 um. The shift grows in proportion to the current.

The other lines of the set are listed below before and after the change. In the buffered set G was then 917.2 fF, because the drain of MPIC and its stub moved to M, and M did not change with the bars and lines.

| line | before | after |
| --- | --- | --- |
| PI | 520.9 fF (347.9 fF to Q, 90.1 fF to G, 38.5 fF to VDD) | 515.2 fF (348.0 fF to Q, 87.4 fF to G, 36.3 fF to VDD) |
| Q | 533.6 fF (347.9 fF to PI, 68.7 fF to G, 55.7 fF to VDD) | 521.7 fF (348.0 fF to PI, 68.6 fF to G, 44.5 fF to VDD) |
| CP | 31.5 fF | 31.5 fF |
| OUT | 13.6 fF | 13.6 fF |
| GS0, GS1, GS2, GS3, GS4 | 84.5, 88.7, 98.1, 114.1 and 123.7 fF | 82.6, 86.0, 93.8, 108.1 and 114.8 fF |

## 8. Wiring of the drain lines

In a buffered set the gate loop runs from G through the input units to PI, through MPIC to M, and through the follower outside the cell back to G. The loop has a pole at PI, the transconductance of MPIC over the capacitance of PI, which moves with the current as the loop's crossover does. The capacitance of PI therefore sets how fast the gate line can be at a given phase margin, and the drain tracks are drawn to keep it low.

Each row used to carry a PI track at the middle of its diffusion and a Q track 0.8 um above it, both 0.4 um wide, so the two ran 0.4 um apart along the whole row. The tracks now lie on the row boundaries and each serves the rows on both sides (Section 4). The block's array has six PI tracks and six Q tracks instead of eleven of each, and an inner PI track lies one row pitch, 2.025 um, from the Q track on either side. The closest pair is the top PI track and the Q track below it, 1.36 um apart. The two outer tracks keep the places of the old ones, so the band under the array and the outline do not move (277.12 um by 35.185 um before and after). The tracks are 0.3 um wide, the least width of metal 3. The longest is 227 um, about 36 ohm, which is of no account on a drain under a cascode.

The figures of this section come from `python3 -m ensemble_loops.muldiv.wiring --build BUILD --out FILE` on 2026-12-24, on builds of the block's set from commit 086d141 and with the tracks moved. The totals are the command's own, and each pair is summed from the same extraction before the pairs under 1 fF are folded. PI is listed below by the net on the other side.

| PI to | before | after |
| --- | --- | --- |
| Q | 349.3 fF | 98.3 fF |
| G | 83.1 fF | 52.4 fF |
| VDD | 36.3 fF | 33.4 fF |
| VSS | 23.9 fF | 24.3 fF |
| GS0 to GS4 | 9.8 fF | 6.9 fF |
| CP | 9.6 fF | 9.6 fF |
| M | 5.0 fF | 4.9 fF |
| TB0 to TB4, TRIM0 to TRIM4 | 0.1 fF | 4.3 fF |
| OUT | 0.2 fF | 0.2 fF |
| all | 517.3 fF | 234.3 fF |

Most of the fall is PI to Q. PI to G falls by 30.7 fF, because six PI tracks cross the gate lines instead of eleven. The top track of the block's set is PI, and it adds 4.2 fF to the switch row's TB and TRIM lines above it.

The coupling between the tracks was compared with a hand calculation. Magic's extraction rules for the kit couple two facing edges of metal 3 by 74 aF for each micrometre of length, divided by the gap plus 0.4 um. Summed over the facing lengths of neighbouring PI and Q tracks in the drawn layouts, that gives 335.3 fF before and 88.7 fF after, a fall of 246.6 fF against the 251.0 fF extracted. The rest of PI to Q, 14.0 fF before and 9.6 fF after, lies elsewhere in the wiring of the two nets.

The lines of the block's set are listed below before and after the move.

| line | before | after |
| --- | --- | --- |
| PI | 517.3 fF | 234.3 fF |
| Q | 523.7 fF (349.3 fF to PI, 68.1 fF to G, 44.5 fF to VDD) | 258.0 fF (98.3 fF to PI, 74.2 fF to G, 33.0 fF to VDD) |
| G | 917.2 fF (672.2 fF to VDD, 83.1 fF to PI, 68.1 fF to Q) | 892.0 fF (671.7 fF to VDD, 52.4 fF to PI, 74.2 fF to Q) |
| M | 14.0 fF | 13.6 fF |
| CP | 30.8 fF | 30.8 fF |
| OUT | 13.9 fF | 13.9 fF |

Q falls by about half for the same reason as PI. Its coupling to G grows by 6.1 fF, because the lowest track of the block's eleven rows is Q, and it lies 0.7 um above the band track of G. M is 13.6 fF, of which 4.9 fF is to PI, 3.3 fF to CP, 2.2 fF to G, 1.4 fF to VSS, 0.9 fF to Q and 0.8 fF to OUT.

Two variants were measured with the wiring extraction alone, without drc and lvs. Tracks of 0.4 um on the same boundaries gave 244.8 fF on PI, so the narrow tracks take 10.5 fF more off. With tracks of 0.4 um, Q first from the top puts the lowest PI track beside the band track of G, and it gave 260.8 fF on PI against 244.8 fF.
