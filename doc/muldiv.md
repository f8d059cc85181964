# muldiv

## 1. Description

muldiv is the trimmed multiplier/divider, I_OUT = k(code) I_A I_B / I_C. Four subthreshold nfet_g5v0d10v5 loop devices (translinear_quad), each in a p-well of its own with its body on its source, obey I_A I_B = I_C I_OUT. Followers drive the gates of MA and MC from the I_A and I_C pins, and the output array (trim_dac) mirrors the loop's output current to I_OUT through 120 + c of its units, where c is the code on TRIM[4:0]. An OTA follower drives the array's gate line g from the diode node m. The hand sizing (Hand sizing of the multiplier/divider) sets every size, and the schematic (schematics/muldiv.sch) is the LVS reference.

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

The layout is written by `python3 -m ensemble_loops.muldiv.layout.block --out build` (`make views`) from the design object that also writes the schematic. Each cell of the predicted floorplan (Hand sizing of the multiplier/divider, Section 13) is drawn from the same design: the quad and the output array by their primitives, the cells of several devices in their rings (substrate nfets in a p+ tap ring, bias pfets in an n-well ring, the start-up stack in n-well rings on their own sources, the followers, the nfet cascode with its stack, NR2 and the buffer's pair in p-well holes of one deep n-well), and the three MIM capacitors and two xhigh_po resistors from Magic's generators. Every drawn cell equals its predicted size to the grid, and the outline is 277.12 um by 104.09 um, 28847 um2, the predicted outline.

The cells stand in three rows, listed below from the bottom. The stacks of a row are placed in the order that keeps a capacitor's metal 4 plate off the pin edges of the cells above and below it, so row 2 differs in order from the predicted plan.

| row | cells, left to right | height |
| --- | --- | --- |
| 1 | output array | 35.19 um |
| 2 | C1; substrate nfets; C2; start-up stack | 20.40 um |
| 3 | quad (mirrored, pins down); R1; shared deep n-well; R2; bias pfets under C3 | 42.41 um |

Each cell brings every net that leaves it to a metal 2 port and draws nothing above metal 2 but the capacitor plates. A net that joins elements of one cell only (the start-up chain, NK's stack, the array's own nodes) is wired inside its cell. Every other net gets one horizontal bus in metal 5 (1.6 um wide, on tracks 3.2 um apart), and each of its ports a via stack to metal 4 and a metal 4 path to a via4 on the bus. A path runs straight where it can, else with one jog, else along the cheapest path of a 0.4 um search grid, and a port that finds no path is routed first in a new try. Dense pin rows of the quad and the array fan out to 1.2 um before their paths leave them. Metal 4 keeps 0.3 um from other nets and 0.4 um from a capacitor plate (met4.5b), and never crosses a capacitor. The pins sit at the block's left or right edge, whichever is nearer their ports, as metal 5 squares with labels, and the nets m, g, a, c, vk and d_o carry labels on their buses for the benches' probes.

The long high-impedance lines are listed below with what each carries.

| net | carries | drawn as |
| --- | --- | --- |
| g | the gate line of the output array's 255 unit pfets, driven by the OTA follower | inside the array, and a bus of 72 um over the shared deep n-well |
| m | the diode node of the input leg, the buffer's input and the lead capacitor C3 | a bus of 74 um over row 3 |
| I_B (node b) | the drain and gate of MB and the gate of MO, driven by MB at the signal current | three metal 3 tracks of the quad and a bus of 133 um over the quad to the left edge |
| I_A, I_C | the input pins, the drains of MA and MC, the followers' gates and the MIM capacitors C1 and C2 | buses of 147 um and 169 um over the quad to the left edge |

## 3. Sign-off

`signoff run signoff/muldiv.toml` on the work tree that holds this datasheet (signoff 1.6c) gave drc 13 of 13 (the kit's KLayout deck and Magic's full rules, no error on the block), lvs 13 of 13 (the block against the xschem netlist with pins and sizes, no black box), pex 13 of 13, and faults 8 of 8. Every row below was simulated on the extracted block, the gain row on its 120 samples. The ring check (`make rings`) reads 76 devices, 18 p+ tap rings and 14 n+ tap rings in the block and passes.

The faults are judged on the extracted block, their patched layouts and schematics built again and matched by LVS. In the same run quad_wide read 26.58 % on transfer_error, dac_bits 23.28 % on trim_step, trim_sign 6.55 % on trim_recovery, and ring_deleted, which deletes the tap rings of the quad inside the block's GDS, made the ring check print `ring_check: muldiv fails`.

## 4. Rows

The rows are compared below between the schematic with the drawn cells' wiring lumped in (the CI run of commit 762d6c9) and the extracted block (the sign-off run of Section 3).

| row | limit | schematic | extracted block | verdict |
| --- | --- | --- | --- | --- |
| transfer_error | at most 5 % | 2.00 % (ss_cold) | 2.08 % (ss_cold) | met |
| gain_error, 120 samples | at most 1.5 % | 1.402 % (ss_cold, sample 5) | 1.173 % (ff_hot, sample 31) | met on this draw |
| supply_current | at most 10 uA | 8.86 uA (ff_hot) | 8.86 uA (ff_hot) | met |
| settling | at most 5 us | 4.96 us (ss_hot) | 5.35 us (ss_hot), 5.03 us (ff_hot) | missed |
| line_change | at most 1 % | 0.118 % (ss_cold) | 0.118 % (ss_cold) | met |
| area | at most 30000 um2 | 28847 um2 predicted | 28847 um2 | met |
| trim_recovery | at most 1.5 % | 0.32 % | 0.33 % | met |
| trim_step | at most 4 % | 0.098 % | 0.098 % | met |
| wide_error (stretch) | at most 10 % | 174 % (ff_hot) | 175 % (ff_hot) | missed |
| follower_margin (stretch) | at least 45 degrees | 28.7 degrees (gate line, ff_cold) | not measured | missed |

The settling of the extracted block at the other corners is 4.47 us at tt, 3.69 us at ss_cold and 3.57 us at ff_cold. The step bench now waits 100 us before its step, because the extracted block reaches 98 % of its output only 80 us after power-up at ss_cold, where the gate line slews down from VDD on the buffer's bias (a run of the step deck at ss_cold with a longer transient).

The Monte Carlo draw moves with the device list. The extraction of an earlier placement of the same cells read 1.97 % at ss_cold on sample 24, 2 of 120 samples past the limit, where this extraction reads 1.173 % at worst. The gain row therefore holds on this draw only, as the margin study foresaw (sigma(ln G) of 2.34 % scaled against a target of 1.6 %, Hand sizing of the multiplier/divider, Section 14.1).

The loops bench does not read the gate line's loop on the extracted block: its post stops with T at the lowest frequency 0.677 from 1, so the stretch row follower_margin is not measured.

## 5. Wiring capacitance

The extracted capacitance of the long lines (`signoff extract signoff/muldiv.toml muldiv`, summed over every capacitor of the net) is listed below beside the lumped wiring that the schematic of the margin study carried (params/wiring.toml, pairs of the quad and the output array mapped to the block's nets).

| net | lumped in the schematic | extracted block | largest parts |
| --- | --- | --- | --- |
| g | 894 fF | 923 fF | 681 fF to VDD inside the array |
| I_B (node b) | 131 fF | 166 fF | 58 fF to a, 39 fF to c, 27 fF to d_o (the quad's tracks) |
| I_A | 48 fF | 180 fF | 66 fF to VSS, 57 fF to a |
| I_C | 64 fF | 207 fF | 78 fF to VSS, 67 fF to c |
| I_OUT | 14 fF | 19 fF | 6 fF to vcp, 5 fF to q |
| a | 232 fF | 402 fF | 202 fF to VDD, with the p-well hole of MFA |
| c | 246 fF | 410 fF | 221 fF to VDD, with the p-well hole of MFC |

The lumped file held the quad and the array alone, so the pins, a and c gain their buses and the followers' p-well holes in the block. On copies of the extracted deck at ss_hot, removing every capacitor of I_B gave 4.89 us, of a and c 5.02 us, and of every wire 4.76 us, while moving I_B's coupling to a, c and d_o onto VSS gave 5.29 us, so node b's total capacitance and the followers' nodes set the miss of the settling row (runs of the step deck of an earlier placement, 5.27 us before the change).

The bus of TRIM0 is compared with a hand calculation. It runs 29.245 um by 1.6 um in metal 5 from the left edge, over the field between row 1 and row 2, with the buses of TRIM1 and TRIM2 1.6 um away on both sides along its whole length. The extraction style of Magic's kit file gives 6.32 aF/um2 of area and 38.85 aF/um of fringe to the substrate, and 155 aF/um / (1.6 um + 0.5 um) of sidewall coupling between the metal 5 lines. The hand calculation is listed below against the extraction, where the top-level wiring is TRIM0's capacitance in the block less that in the output array extracted alone (19.34 fF less 12.41 fF).

| part | hand calculation |
| --- | --- |
| area, 46.79 um2 | 0.30 fF |
| fringe, 61.69 um of edge | 2.40 fF |
| coupling to TRIM1 and TRIM2, 2 x 29.245 um | 4.32 fF |
| sum | 7.01 fF |
| extracted | 6.93 fF |
