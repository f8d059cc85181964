# translinear_quad

## 1. Description

translinear_quad holds the four loop devices of the multiplier/divider (A, B, C and OUT). Each is an nfet_g5v0d10v5 split into units, and every finger of every device has the same width and length, so a device's width is W_X = units of X × fingers per unit of X × finger width. The block's set gives A, B, C and OUT W = 160, 180, 360 and 80 um, all at L = 2 um, each in two units of 8, 9, 18 and 4 fingers of 10 um. The devices may differ in width, because the loop obeys I_A I_B = I_C I_OUT whenever W_A W_B = W_C W_OUT at one length (Eq. 17 of The translinear principle: a general framework for implementing chaotic oscillators, Section 2.3). The generator does not enforce that product but writes each W into the header of the netlist.

The units are drawn in rows, in the order that the parameter set gives. Units of one device that sit side by side in a row share one ring, and a dummy device at each row end shares the ring of the unit beside it. Every ring is a p-well hole with a p+ tap ring of its own, and all holes lie in one deep n-well. The body of every unit (the isolated p-well of its ring) is tied to its source in the layout, so no device sees body effect. Each dummy has drain, gate, source and body on the source net of its neighbour, so it is off.

A and B enter ln(I_A I_B / (I_C I_OUT)) with one sign and C and OUT with the other. A linear gradient of the threshold shifts each device by its centroid, so it cancels when the centroids of A and B add up to those of C and OUT in both x and y. The generator computes this from the drawn clear-box centres of the units, so units of unequal width count correctly. Every row starts at the same left edge, so the width of a row enters the x centroids of the devices in it. With the block's order the rings of each row are placed as listed below.

| row | rings, left to right | dummies on |
| --- | --- | --- |
| 1 (top) | dummy and A, C and C, A and dummy | S_A |
| 2 (bottom) | dummy and OUT, B and B, OUT and dummy | S_OUT |

## 2. Ports

The ports are labelled on metal 2 at the top of the column lines on the right of the array.

| port | meaning |
| --- | --- |
| D_A, G_A, S_A | drain, gate and source of device A (body on S_A) |
| D_B, G_B, S_B | drain, gate and source of device B (body on S_B) |
| D_C, G_C, S_C | drain, gate and source of device C (body on S_C) |
| D_OUT, G_OUT, S_OUT | drain, gate and source of device OUT (body on S_OUT) |
| VDD | n-well, its n+ taps and the deep n-well; must be the highest potential |
| VSS | substrate tap ring |

## 3. Parameters

A parameter set is one TOML table, [translinear_quad]. Every key is required, and a set with an unknown key, a wrong type or a value outside its range is rejected with an error that names the key, before anything is written. The keys are listed below.

| key | type | range | block value | meaning |
| --- | --- | --- | --- | --- |
| l | float | 0.5 um to 20 um, on the 10 nm grid | 2.0 | gate length of every loop device and dummy (um) |
| finger_w | float | 1.5 um to 100 um, on the 10 nm grid | 10.0 | width of every finger (um) |
| fingers_a, fingers_b, fingers_c, fingers_out | int | 1 to 64 | 8, 9, 18 and 4 | fingers of each unit of A, B, C and OUT |
| order | list of strings | 1 to 16 rows, with the rules below | ["A C C A", "OUT B B OUT"] | device names of each row, from the top, separated by spaces |
| dummy_fingers | int | 1 to 64 | 2 | fingers of each dummy |

An order is refused, with the key translinear_quad.order, if its rows hold different numbers of units, if it names anything but A, B, C and OUT, if a device has fewer than 2 or more than 16 units, or if the centroid sums of A and B and of C and OUT differ by more than 1e-6 um in x or y. The last condition depends on the finger counts. For example, ["A C OUT B", "OUT B A C"] cancels with equal devices but leaves 1.145 um in x once C has 11 fingers and the others 10.

The lower limit of the finger width is set by the wiring, which runs a source bar and a drain bar in metal 2 across every finger. The length limits are those of Magic's generator and of the combined models. Both l and finger_w must lie on a 10 nm grid, because Magic's generator draws W and L on that grid and rounds an odd multiple of 5 nm up. Magic 8.3.629 drew L = 1.005 um as 1.01 um and a finger of 4.595 um as 4.6 um, which would give a netlist that differs from the layout.

Every n-diffusion point in a deep n-well must lie less than 15 um from a p+ tap (rule LU.2.1), and Magic's deck grows the tap contacts by 14.915 um to check it. The point of a ring farthest from its tap is the centre of its clear box, which the diffusion covers, so the shorter side of every ring's clear box must be at most 2 × (14.9 um - 0.72 um) = 28.36 um, where 0.72 um lies between the clear box and the tap contacts. The clear box of a ring is predicted from the parameters before anything is drawn. Each unit or dummy takes fingers × l + (fingers + 1) × 0.29 um + 0.87 um, the outline of Magic's device plus the room for the gate via, and the slots of one ring are 0.2 um apart. The height is finger_w + 0.945 um. The error names finger_w when the height is the shorter side, and otherwise the finger count of the widest slot in the ring. The rule treats the channel as diffusion too, so it can refuse a set that the deck would pass where the centre of a ring falls on a gate.

## 4. Sizing

The size follows the targets W/L of 100 or more and W L of 400 um2 or more per device. At L = 1 um and L = 2 um both need 400 um2, and the longer length is kept for its output resistance. The figures of one quad device at every corner, and the budgets of the whole block that set this size, are given in Hand sizing of the multiplier/divider (Sections 2 and 14). The final finger counts of each device come from that sizing. A larger quad lowers the mismatch but loads the gate of OUT and the quad-size load of the step bench, so settling sets the upper bound.

The kit's A_VT of 8.2 mV um gives sigma(V_T) = 0.41 mV for W L = 400 um2.

## 5. Layout

The block's layout is 164.6 um by 42.41 um, an area of 6981 um2 (translinear_quad.area_um2 in the sign-off run of the Multiplier/divider datasheet, Section 3), since the block's extraction (Hand sizing of the multiplier/divider, Section 14.2) set the fingers to 8, 9, 18 and 4. The margin study's set of 8, 9, 12 and 6 fingers took 137.12 um by 42.41 um, or 5815 um2. Its set before that study, of 8, 10, 10 and 8 fingers, took 127.96 um by 42.41 um, or 5427 um2, where separate deep n-well rings took 142.42 um by 48.375 um, or 6890 um2. With four equal devices of 200 um (tests/cases/quad_base.toml) the quad takes 137.12 um by 42.41 um, or 5815 um2, where separate rings took 151.58 um by 48.375 um, or 7333 um2. The run that checked these sizes is given in Section 6. The layout is shown below with implant and high-voltage marker layers hidden (picture made by `make pictures`).

![translinear_quad layout](translinear_quad.png)

The size is predicted from the parameters alone by TranslinearQuad.size(), without running Magic, from the clear boxes of Section 3, the ring stack, the row pitch and the column lines. The unit tests require the bounding box of the built GDS to equal it within 5 nm.

All rings are holes of one deep n-well, drawn by GuardRing.draw_shared as described in Guard ring datasheet (Section 2.1). Each hole has its own p+ tap ring 0.6 um outside its clear box and its own p-well, which ends 1.41 um outside the clear box. Neighbouring holes in a row are parted by an n-well strip that carries an n+ tap, and their clear boxes are 3.95 um apart (rule diff/tap.20 on both sides of that tap), where separate deep n-wells 6.3 um apart needed 11.18 um. The n-well ring, with the deep n-well edge 2.44 um and the n-well 2.84 um beyond the clear boxes, closes the well around the whole array. Inside a ring the clear boxes of the slots are 0.2 um apart, which keeps the high-voltage n-tip implants of neighbouring devices 0.7 um apart (hvntm.2).

One source bar in metal 2 runs across all slots of a ring to the p+ tap on its right, which ties the body to the source. Each loop unit has its own drain bar and a gate via on its left, and every source, drain and gate strip of a dummy is joined to the source bar. Drains, gates, the source bar and the n+ tap at the top-left corner of each hole rise on metal 2 to horizontal metal 3 tracks above the row, one for each net of the devices in that row and one for VDD, and the tracks meet the vertical metal 2 column lines that carry the ports. The first track lies 0.4 um above the p+ tap ring, over the n-well between the rows. The row pitch is the larger of the clear box height plus the 3.95 um strip and the room for the tracks, and the tracks set it in every set tested. A p+ substrate tap ring on VSS encloses the array.

The single deep_nwell ring is signed off on its own as the guard_ring cell (4 um by 4 um) and the guard_ring_wide cell (37.205 um by 21.125 um), and holes in one deep n-well as the guard_ring_shared cell. Their occupants, ports, parameters and limits are given in Guard ring datasheet.

## 6. Verification

The shared deep n-well was checked by `signoff run --only drc,lvs -v` (signoff 1.6c) on scratch configurations on 2026-12-23, on the work tree at commit 1bacb7c with the changes of Section 5. Each configuration held the corners of the block's limits and pointed at a scratch build. The block's set was built by `python3 -m ensemble_loops translinear_quad params/translinear_quad.toml` with --out set to a scratch folder, and again by TranslinearQuad.build, and both builds passed. The other sets were built by TranslinearQuad.build. Extraction, the benches, the spec rows and the lock were not run with this layout there. `.ci/run` on a clean clone of commit 7283303 then signed off the block's quad in drc, lvs (12 devices and 14 ports) and pex (1346 fF of wiring), with an area of 5427 um2, and `make rings` passed on it with 7 p+ tap rings and 2 n+ tap rings. The block's written netlist was equal line for line to the one that the separate rings had. The results are listed below.

| set | drc | lvs | area |
| --- | --- | --- | --- |
| block set (params/translinear_quad.toml) | no violation | 12 devices and 14 ports match | 5427 um2 |
| tests/cases/quad_base.toml | no violation | 12 devices and 14 ports match | 5815 um2 |
| tests/cases/quad_unequal.toml | no violation | 12 devices and 14 ports match | 7369 um2 |
| quad_base.toml with the order ["A C", "OUT B", "B OUT", "C A"] | no violation | 16 devices and 14 ports match | 6652 um2 |
| quad_unequal.toml in one row, ["A C OUT B B OUT C A"] | no violation | 10 devices and 14 ports match | 8484 um2 |
| block set with finger_w = 27.41 um, rings 28.355 um high | no violation | 12 devices and 14 ports match | 10590 um2 |
| block order with l = 6.17 um, finger_w = 40 um, fingers 1, 2, 2 and 1, dummies of 1 finger | no violation | 12 devices and 14 ports match | 9016 um2 |

The ring check passed on every set of this table, with one p+ tap ring per ring plus the substrate tap, and one n+ tap polygon per row.

The sign-off's LVS leaves out a device whose terminals all share one net, so it does not see the nets of the dummies. The test test_extracted_devices_match_the_written_netlist, which `make agreement` runs after the sign-off, compares the total W on each set of terminal nets in the extracted netlist with the written one. It fails when one dummy of the written netlist is moved to VSS. It passed on the separate rings (commit 77e6941) and has not been run on the shared deep n-well.

The unit tests also build the block's set, the unequal set of tests/cases/quad_unequal.toml (fingers 12, 12, 16 and 9 of 10 um, so W_A W_B = 240 um × 240 um = W_C W_OUT = 320 um × 180 um) and two further orders. They check the drawn diffusions against the predicted positions, the gradient condition on the drawn centres, one deep n-well with one p-well per ring around exactly that ring's slots, no diffusion outside the p-wells, and the latch-up reach of every diffusion. Without drawing, they check that the holes of these four sets pass the hole checks of the guard ring, that neighbouring holes in a row are exactly 3.95 um apart, and the block size from the rules.

The fault bad_params of the sign-off plants a finger count of A given as a string, and the generator stopped with exit status 2 and the error translinear_quad.fingers_a (`signoff run signoff/muldiv.toml --only faults`, in a clone at commit 77e6941, with the other two faults of the guard ring).
