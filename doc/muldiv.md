# muldiv

## 1. Description

muldiv is the trimmed multiplier/divider, I_OUT = k(code) I_A I_B / I_C. Four subthreshold nfet_g5v0d10v5 loop devices (translinear_quad), each in a p-well of its own with its body on its source, obey I_A I_B = I_C I_OUT. Followers drive the gates of MA and MC from the I_A and I_C pins, and the output array (trim_dac) mirrors the loop's output current to I_OUT through 120 + c of its units, where c is the code on TRIM[4:0]. An OTA follower drives the array's gate line g from the diode node m. The hand sizing (Hand sizing of the multiplier/divider) sets every size, and the schematic (schematics/muldiv.sch) is the LVS reference.

The calibration (benches/calibration.spice, included by every bench) trims the block at 27 C. It measures the unit-point gain G with code 16 and aims at ln k(code) = -1.05 ln G, past unity, because the loop's mismatch grows as 1 / (n U_T) on cooling while k(code) is a ratio of unit counts. The error left at -40 C and at 85 C is then about equal (Hand sizing of the multiplier/divider, Section 4). The search measures the code of that relation, then the neighbour of the better code on the side of the aim, and keeps the measured code nearest the aim.

The block has the ports listed below. Input currents flow into their pins, and the output current flows out of I_OUT into its load.

| port | direction | meaning |
| --- | --- | --- |
| I_A, I_B | input | multiplicands, 20 nA to 500 nA |
| I_C | input | divisor, 20 nA to 500 nA |
| I_OUT | output | I_A I_B / I_C scaled by the trim, 20 nA to 500 nA |
| TRIM0 to TRIM4 | input | trim code, 0 V or VDD |
| VDD | supply | 3.3 V nominal, 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |

## 2. Layout

The layout is written by `python3 -m ensemble_loops.muldiv.layout.block --out build` (`make views`) from the design object that also writes the schematic. Each cell of the predicted floorplan (Hand sizing of the multiplier/divider, Section 13) is drawn from the same design: the quad and the output array by their primitives, the cells of several devices in their rings (substrate nfets in a p+ tap ring, bias pfets in an n-well ring, the start-up stack in n-well rings on their own sources, the followers, the nfet cascode with its stack, NR2 and the buffer's pair in p-well holes of one deep n-well), and the three MIM capacitors and two xhigh_po resistors from Magic's generators. Every drawn cell equals its predicted size to the grid, and the outline is 277.12 um by 106.59 um, 29540 um2, the predicted outline.

The cells stand in three rows, listed below from the bottom. The stacks of a row are placed in the order that keeps a capacitor's metal 4 plate off the pin edges of the cells above and below it, which here is the predicted order.

| row | cells, left to right | height |
| --- | --- | --- |
| 1 | quad (pins up); shared deep n-well | 42.41 um |
| 2 | output array | 35.19 um |
| 3 | substrate nfets; bias pfets; R1; start-up stack; R2; C1; C2; C3 | 22.90 um |

The layout is shown below with implant and high-voltage marker layers hidden (picture made by `make pictures`).

![muldiv layout](muldiv.png)

Each cell brings every net that leaves it to a metal 2 port and draws nothing above metal 2 but the capacitor plates. A net that joins elements of one cell only (the start-up chain, NK's stack, the array's own nodes) is wired inside its cell. Every other net gets one horizontal bus in metal 5 (1.6 um wide, on tracks 3.2 um apart), and each of its ports a via stack to metal 4 and a metal 4 path to a via4 on the bus. A path runs straight where it can, else with one jog, else along the cheapest path of a 0.4 um search grid, and a port that finds no path is routed first in a new try. A bus that a path stretches keeps 1.6 um from the other buses of its track. Dense pin rows of the quad and the array fan out to 1.2 um before their paths leave them. Metal 4 keeps 0.3 um from other nets and 0.4 um from a capacitor plate (met4.5b), never crosses a capacitor, and is joined to a plate of its own net that it ends near. The pins sit at the block's left or right edge, whichever is nearer their ports, as metal 5 squares with labels, and the nets m, g, a, c, vk and d_o carry labels on their buses for the benches' probes.

The long high-impedance lines are listed below with what each carries.

| net | carries | drawn as |
| --- | --- | --- |
| g | the gate line of the output array's 255 unit pfets, driven by the OTA follower | inside the array, and a bus of 72 um over it |
| m | the diode node of the input leg, the buffer's input and the lead capacitor C3 | a bus of 28 um over the array |
| I_B (node b) | the drain and gate of MB and the gate of MO, driven by MB at the signal current | three metal 3 tracks of the quad and a bus of 123 um over the quad and the shared deep n-well to the right edge |
| I_A, I_C | the input pins, the drains of MA and MC, the followers' gates and the MIM capacitors C1 and C2 | buses of 126 um and 121 um beside that of I_B |

## 3. Sign-off

The whole `signoff run signoff/muldiv.toml` of `.ci/run` on a clean clone of commit ae31a13, on two cores (signoff 1.6c), ended in SIGNOFF PASS for muldiv. It gave drc 13 of 13 (the kit's KLayout deck and Magic's full rules, no error on the block), lvs 13 of 13 (the block against the xschem netlist with pins and sizes, no black box), pex 13 of 13, spec 9 of 9 and faults 9 of 9. Every row below was simulated on the extracted block, the gain row on its 120 samples. In the same CI run the ring check (`make rings`) read 76 devices, 18 p+ tap rings and 14 n+ tap rings in the block and passed, and the HVI check (`make hvi`) found every diffusion and tap of the block inside HVI by 0.18 um or more (diff/tap.22), a rule that the sign-off's DRC does not report.

The faults are judged on the extracted block, their patched layouts and schematics built again and matched by LVS. In the same run quad_wide read 26.53 % on transfer_error, dac_bits 23.28 % on trim_step, trim_sign 6.07 % on trim_recovery, ring_deleted, which deletes the tap rings of the quad inside the block's GDS, made the ring check print `ring_check: muldiv fails`, and hvi_tap, which ends the HVI of the p+ tap ring at its implant, made the HVI check print `hvi_check: guard_ring_ptap fails`.

## 4. Rows

The block's loop devices are A, B, C and OUT of 8, 9, 18 and 4 fingers a unit, after the first layout (8, 9, 12 and 6) missed the settling row once extracted (Hand sizing of the multiplier/divider, Section 14.2). The rows are compared below between the schematic of the margin study with the drawn wiring lumped in (first sizes, the CI run of commit 762d6c9) and the extracted block (the sign-off run of Section 3).

| row | limit | schematic, first sizes | extracted block | verdict |
| --- | --- | --- | --- | --- |
| transfer_error | at most 5 % | 2.00 % (ss_cold) | 3.70 % (ss_cold) | met |
| gain_error, 40 samples at each of tt, ss_cold and ff_hot, 3.3 V | at most 1.5 % | 1.402 % (ss_cold, sample 5) | 1.324 % (ff_hot, sample 23) | met |
| supply_current | at most 10 uA | 8.86 uA (ff_hot) | 8.86 uA (ff_hot) | met |
| settling | at most 5 us | 4.96 us (ss_hot) | 4.69 us (ss_hot) | met |
| line_change | at most 1 % | 0.118 % (ss_cold) | 0.117 % (ss_cold) | met |
| area | at most 30000 um2 | 28847 um2 predicted | 29540 um2 | met |
| trim_recovery | at most 1.5 % | 0.32 % | 0.17 % | met |
| trim_step | at most 4 % | 0.098 % | 0.098 % | met |
| wide_error (stretch) | at most 10 % | 174 % (ff_hot) | 175 % (ff_hot) | missed |
| follower_margin (stretch) | at least 45 degrees | 28.7 degrees (gate line, ff_cold) | 29.2 degrees (gate line, ff_cold) | missed |

The worst sample of the gain row reads 0.688 % at tt (sample 12), 1.227 % at ss_cold (sample 4) and 1.324 % at ff_hot (sample 23). The schematic column ran the search of that time, two passes aimed at unity. The row is not claimed at the other corners or supplies, where no Monte Carlo runs.

Settling is measured with ideal input current sources, I_A stepping from 100 nA to 200 nA with a 1 ns edge and I_OUT driving 1 pF beside a quad-size diode to VSS (two nfet_g5v0d10v5 of W = 100 um, 10 fingers and L = 2 um), as the time until the diode's current stays within 1 % of its final value. Capacitance that a source adds to the input pins lengthens the settling past 5 us at ss_hot, and so does reading the diode's current to 1 % of the step. The settling of the extracted block at the other corners is 3.73 us at tt, 3.24 us at ss_cold, 2.80 us at ff_cold and 4.49 us at ff_hot. The step bench waits 100 us before its step, because the extracted first layout reached 98 % of its output only 80 us after power-up at ss_cold, where the gate line slews down from VDD on the buffer's bias (a run of the step deck at ss_cold with a longer transient).

The follower loops read the margins below in degrees on the extracted block, least over the points where MA or MC carries 500 nA. The gate line is driven by a current into g, because on the extracted block every trim line couples about 1 fF into the input cascode's source, which reaches m and spoils a drive through a trim pin.

| corner | I_A pin | I_C pin | gate line |
| --- | --- | --- | --- |
| tt | 61.10 | 47.73 | 34.76 |
| ss_cold | 55.21 | 43.10 | 37.94 |
| ss_hot | 64.75 | 54.81 | 39.90 |
| ff_cold | 56.39 | 39.60 | 29.19 |
| ff_hot | 65.65 | 52.54 | 30.61 |

The tests after that sign-off compared its Monte Carlo with the mismatch model. sigma(ln G) read 2.033 % at ss_cold against the model's 2.136 %, a spread ratio of 0.95, and the worst sample's error at the corner agreed with the model's prediction within 0.215 % (limit 0.3 %), with no code missed.

The Monte Carlo draw moves with the device list, so the gain row is also judged on the mismatch model (Hand sizing of the multiplier/divider, Section 7). The model puts the level that one sample in 80 exceeds at 0.69 % at tt, 1.30 % at ss_cold and 1.24 % at ff_hot, with upper bounds of 0.73 %, 1.36 % and 1.29 %. The margin target of sigma(ln G) at most 1.6 % scaled stays out of reach (2.42 %, Section 14.1).

## 5. Wiring capacitance

The extracted capacitance of the long lines (the netlist that the pex check of the CI run of commit f59460b wrote, summed over every capacitor of the net) is listed below beside the lumped wiring that the schematic of the margin study carried (params/wiring.toml, pairs of the first sizes' quad and output array mapped to the block's nets).

| net | lumped in the schematic | extracted block | largest parts |
| --- | --- | --- | --- |
| g | 894 fF | 964 fF | 681 fF to VDD inside the array |
| I_B (node b) | 131 fF | 156 fF | 60 fF to a, 33 fF to c, 31 fF to d_o (the quad's fingers and tracks) |
| I_A | 48 fF | 188 fF | 59 fF to a, 59 fF to VSS |
| I_C | 64 fF | 222 fF | 82 fF to VSS, 77 fF to c |
| I_OUT | 14 fF | 22 fF | 7 fF to vcp, 5 fF to q |
| a | 232 fF | 420 fF | 204 fF to VDD, with the p-well hole of MFA |
| c | 246 fF | 448 fF | 211 fF to VDD, with the p-well hole of MFC |

The lumped file held the quad and the array alone, so the pins, a and c gain their buses and the followers' p-well holes in the block. On copies of the first layout's extracted deck at ss_hot, removing every capacitor of I_B gave 4.89 us, of a and c 5.02 us, and of every wire 4.76 us, against 5.27 us, while moving I_B's coupling to a, c and d_o onto VSS gave 5.29 us. Node b's total capacitance set the miss, and most of it is the coupling along the fingers of MB and MO, which the smaller OUT of the block cuts.

The pin TRIM0 is compared with a hand calculation. Its bus runs 29.745 um by 1.6 um in metal 5 from the left edge, over the top of the output array where less than a tenth of its area lies over lower metal, with the buses of TRIM1 and TRIM2 1.6 um away on both sides along its whole length. The extraction style of Magic's kit file gives 6.32 aF/um2 of area and 38.85 aF/um of fringe to the substrate, and 155 aF/um / (1.6 um + 0.5 um) of sidewall coupling between metal 5 lines. The hand calculation is listed below against the extraction, where the top-level wiring is TRIM0's capacitance in the block less that in the output array extracted alone (19.97 fF less 12.41 fF). The via stack and the metal 4 path up from the pin are left out of the hand figure.

| part | hand calculation | extracted |
| --- | --- | --- |
| area, 47.59 um2 | 0.30 fF | |
| fringe, 62.69 um of edge | 2.44 fF | |
| coupling to TRIM1 | 2.20 fF | 2.22 fF |
| coupling to TRIM2 | 2.20 fF | 2.39 fF |
| sum | 7.13 fF | 7.56 fF |
