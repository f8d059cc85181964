# translinear_quad

## 1. Description

translinear_quad holds the four loop devices of the multiplier/divider (A, B, C and OUT), each an nfet_g5v0d10v5 of W = 200 um and L = 2 um. Each device is split into units that are placed common-centroid, so that a linear gradient across the array moves every device by the same amount and cancels in I_A I_B / (I_C I_OUT). Every unit sits in its own deep n-well ring, and its body (the isolated p-well) is tied to its source in the layout, so the loop obeys I_A I_B = I_C I_OUT for any slope factor and no device sees body effect. A dummy device closes every row at both ends.

With the parameter set in params/translinear_quad.toml the array has two rows:

| row | slots |
| --- | --- |
| 1 (top) | dummy, OUT, C, B, A, dummy |
| 0 (bottom) | dummy, A, B, C, OUT, dummy |

## 2. Ports

The ports are labelled on metal 2 at the top of the column lines on the right of the array.

| port | meaning |
| --- | --- |
| D_A, G_A, S_A | drain, gate and source of device A (body on S_A) |
| D_B, G_B, S_B | drain, gate and source of device B (body on S_B) |
| D_C, G_C, S_C | drain, gate and source of device C (body on S_C) |
| D_OUT, G_OUT, S_OUT | drain, gate and source of device OUT (body on S_OUT) |
| VDD | n-well rings and deep n-wells; must be the highest potential |
| VSS | substrate tap ring and every dummy terminal |

## 3. Parameters

A parameter set is one TOML table, [translinear_quad]. Every key is required, and a set with an unknown key, a wrong type or a value outside its range is rejected with an error that names the key, before anything is written.

| key | type | range | block value | meaning |
| --- | --- | --- | --- | --- |
| w | float | on the 5 nm grid, with the finger width w / (units fingers) from 1.5 um to 100 um and on the grid | 200.0 | total width of each loop device (um) |
| l | float | 0.5 um to 20 um, on the 5 nm grid | 2.0 | gate length (um) |
| fingers | int | 1 to 64, with the unit inside the latch-up reach | 10 | fingers of each unit |
| units | int | even, 2 to 16 | 2 | units of each loop device |
| rows | int | 1 to 16, a divisor of 4 × units | 2 | rows of the array |
| dummy_fingers | int | 1 to 64, with the dummy unit inside the latch-up reach | 2 | fingers of each dummy device |

The lower limit of the finger width is set by the wiring, which runs a source bar and a drain bar in metal 2 across every finger. The length limits are those of Magic's generator and of the combined models. Every length must lie on the 5 nm drawing grid. Magic's generator draws an off-grid gate on the grid, so an off-grid L would give a netlist that differs from the layout (L = 1.003 um netlisted, 1.000 um drawn by Magic 8.3.629).

Every n-diffusion point in a deep n-well must lie less than 15 um from a p+ tap (rule LU.2.1), and Magic's deck grows the tap contacts by 14.915 um to check it. The point of a unit farthest from its ring is the centre of the clear box, which the diffusion covers, so the shorter side of every unit's clear box (Section 5) must be at most 2 × (14.9 um - 0.72 um) = 28.36 um, where 0.72 um lies between the clear box and the tap contacts. The clear box is predicted from the parameters before anything is drawn: fingers × l + (fingers + 1) × 0.29 um + 0.87 um wide and w / (units × fingers) + 0.945 um high, the outline of Magic's device plus the room for the gate via. The rule treats the channel as diffusion too, so it refuses a few sets that the deck passes, where the centre of a unit falls on a gate (for example l = 13.4 um with 2 fingers of 50 um, which passed DRC in `signoff run --only drc,lvs` on a scratch copy on 2026-12-22).

## 4. Sizing

The size follows the targets W/L of 100 or more and W L of 400 um2 or more per device. At L = 1 um and L = 2 um both need 400 um2, and the longer length is kept for its output resistance. The figures of one quad device at every corner, and the budgets of the whole block that set this size, are given in Hand sizing of the multiplier/divider (Sections 2 and 14). A larger quad lowers the mismatch but loads the gate of OUT and the quad-size load of the step bench, so settling sets the upper bound.

The kit's A_VT of 8.2 mV um gives sigma(V_T) = 0.41 mV for W L = 400 um2.

## 5. Layout

The layout is 184.52 um by 57.27 um, an area of 10567 um2 (signoff figure translinear_quad.area_um2 of the run in Section 6). It is shown below with implant and high-voltage marker layers hidden (picture made by `make pictures`).

![translinear_quad layout](translinear_quad.png)

Each unit is a ring cell around one generated device. The ring is drawn outward from the clear box around the device, with the offsets in the table below.

| edge | offset from the clear box |
| --- | --- |
| p+ tap of the isolated p-well (0.41 um wide) | 0.60 um |
| n-well inner edge | 1.41 um |
| n+ tap in the n-well (0.41 um wide) | 1.92 um |
| deep n-well edge | 2.44 um |
| n-well outer edge | 2.84 um |

The n-well overlaps the deep n-well by 1.03 um inside and 0.40 um outside, and encloses the n+ tap by 0.51 um. Deep n-wells of neighbouring units are 6.3 um apart. Sources, drains and gates of each unit rise on metal 2 to horizontal metal 3 tracks above the row, one per net, and the tracks meet the vertical metal 2 column lines that carry the ports. A p+ substrate tap ring on VSS encloses the array.

The guard_ring cell is the same ring signed off on its own. Because LVS needs a device to compare, its view encloses one nfet_g5v0d10v5 (W = 1 um, L = 0.5 um) whose body is the isolated p-well, with ports D, G, S, B (p-well tap) and VDD (n-well tap). Its parameter set is one TOML table, [guard_ring], with the keys below. A set that breaks a limit is rejected with an error that names the key, before anything is written.

| key | type | range | block value | meaning |
| --- | --- | --- | --- | --- |
| type | string | deep_nwell | deep_nwell | ring type |
| width | float | 2 um to 400 um, on the 5 nm grid | 4.0 | clear box inside the p+ tap (um) |
| height | float | 2 um to 400 um, on the 5 nm grid | 4.0 | clear box inside the p+ tap (um) |

The shorter of width and height must be at most 28.36 um, the latch-up limit of Section 3, because the enclosed device sits at the centre.

The lower limit of 2 um holds the enclosed device (1.45 um by 1.65 um). Besides the block's set (4 um by 4 um, 93.70 um2), a ring of 37.205 um by 21.125 um (tests/cases/ring_wide.toml, cell guard_ring_wide) is signed off in every run. Both of its sides are odd multiples of the grid, so the centred device lies between grid points and is snapped.

## 6. Verification

The figures below come from the whole run `signoff run signoff/muldiv.toml` (signoff 1.6c) made by `.ci/run` on a clean clone of commit 8f6348e on 2026-12-22. The verdict of that run was SIGNOFF OPEN, with only the block's locked rows open.

| check | translinear_quad | guard_ring | guard_ring_wide |
| --- | --- | --- | --- |
| drc (KLayout deck and Magic's full rules) | no violation | no violation | no violation |
| lvs | 12 devices and 14 ports match | 1 device and 5 ports match | 1 device and 5 ports match |
| pex, wiring capacitance | 1937 fF | 22.3 fF | 276.7 fF |
| area | 10567 um2 | 93.70 um2 | 1149.53 um2 |

The ring areas follow from the clear box grown by the 2.84 um of Section 5 on every side, for example (37.205 + 5.68) um × (21.125 + 5.68) um = 1149.53 um2.

The extracted netlist ties the body of every loop device to its source net, and the four dummy devices have every terminal on VSS. The unit tests check the written netlist for the same ties, and the common-centroid placement of the built layout at three array shapes.

The same run planted three corrupted parameter sets as faults, and the generator stopped on each with exit status 2 and an error that names the key: a finger count given as a string (translinear_quad.fingers), a ring width of 4.598 um, off the grid (guard_ring.width), and a ring of 40 um by 30 um, whose centre lies beyond the latch-up reach (guard_ring.height).
