# -----------------------------------------------------------------------------
# margin.py   Margin study on the schematic with the wiring lumped
# -----------------------------------------------------------------------------

from .tables import table

# signoff sim of the step bench (worst corner) and a loop gain broken at the
# buffer's input by a driven gate (ff_cold, 500 nA), on netlists of the
# schematic, 2026-12-23;
# "gate line only" lumps 1.04 pF on the gate line, "all wiring" every pair of
# params/wiring.toml
STUDY = (
    ("before the study", "no buffer, gate line only", "5.73 us (ss_hot)", "none", "7.31 uA",
     "settling row missed"),
    ("OTA follower", "tail of 16 units, 0.5 pF on m, gate line only", "4.56 us (ss_hot)",
     "8.7 degrees", "about 9.8 uA", "the gate-line loop rings at 500 nA"),
    ("smaller OUT", "as above, A and OUT of 6 fingers", "3.87 us (ss_hot)", "not run",
     "about 9.8 uA", "node b was the slowest node"),
    ("lead network", "1.3 pF and 160 kOhm on m, pins of 20 um, gate line only",
     "4.77 us (ss_hot)", "70.5 degrees", "not run", "margin kept, settling target missed"),
    ("lead network", "0.8 pF and 250 kOhm on m, pins of 20 um, gate line only",
     "4.48 us (ss_hot)", "42.4 degrees", "not run", "margin target missed"),
    ("unit of 1 um", "W of the unit 1 um, 0.8 pF and 450 kOhm, gate line only",
     "4.85 us (ss_hot)", "24.9 degrees", "not run", "the larger gate line slows the buffer"),
    ("scratch choice", "A, B, C, OUT of 8, 9, 12, 6 fingers, followers of 300 um, tail of "
     "10 units, 1.0 pF and 80 squares, gate line only", "4.64 us (ss_hot)", "52.0 degrees",
     "8.85 uA", "settling, sigma and area targets missed"),
    ("unit of 0.7 um", "as above with W of 0.7 um and a base leg of 140 units, all wiring",
     "5.05 us (ss_hot)", "19.1 degrees", "not run", "settling row missed"),
    ("separate tracks", "as the scratch choice, all wiring", "4.94 us (ss_hot)",
     "27.6 degrees", "8.86 uA", "binding rows met, settling and margin targets missed"),
    ("larger lead capacitor", "as above with 1.57 pF on m", "5.38 us (ss_hot)",
     "47.1 degrees", "not run", "settling row missed"),
    ("shared tracks", "PI and Q tracks shared by two rows, PI 234 fF, 80 squares",
     "4.99 us (ss_hot)", "35.2 degrees", "not run", "margin target missed"),
    ("lead of 1.2 pF", "as above with a capacitor of 24 um and 74 squares", "5.08 us (ss_hot)",
     "40.5 degrees", "not run", "settling row missed"),
    ("block", "shared tracks, 1.0 pF and 57 squares", "4.96 us (ss_hot)", "34.0 degrees",
     "8.86 uA", "binding rows met, settling and margin targets missed"),
    ("no buffer", "as the block without the buffer, all wiring", "6.52 us (ff_hot)", "none",
     "not run", "settling row missed"),
)

# the mismatch model on the hand sizing's curves (4000 samples, seed 1), 2026-12-23
SIGMA = (
    ("before the study", "8, 10, 10, 8", "0.5 um", 120, "2.03 %", "2.30 %", "1.39 %"),
    ("unit of 0.7 um", "8, 9, 12, 6", "0.7 um", 140, "1.94 %", "2.19 %", "1.37 %"),
    ("unit of 1 um", "8, 9, 12, 6", "1 um", 150, "1.82 %", "2.06 %", "1.38 %"),
    ("larger A, B and C", "10, 12, 20, 6", "0.5 um", 120, "1.96 %", "2.21 %", "1.38 %"),
    ("first layout", "8, 9, 12, 6", "0.5 um", 120, "2.07 %", "2.34 %", "1.42 %"),
    ("block, Section 14.2", "8, 9, 18, 4", "0.5 um", 120, "2.14 %", "2.42 %", "1.50 %"),
)

# operating point of the buffer at VDD = 3.0 V with every input at the current
# given, ngspice op on the block's schematic, 2026-12-23 (V_DS over V_DS,sat)
BUFFER_POINT = (
    ("ff_hot", "20 nA", "2.406 V", "2.400 V", "1.54 uA", "0.119 / 0.052 V", "0.600 / 0.212 V"),
    ("ff_hot", "500 nA", "2.204 V", "2.203 V", "1.54 uA", "0.317 / 0.051 V", "0.797 / 0.211 V"),
    ("ss_cold", "20 nA", "2.065 V", "2.064 V", "0.74 uA", "0.482 / 0.031 V", "0.936 / 0.116 V"),
    ("ss_cold", "500 nA", "1.917 V", "1.917 V", "0.74 uA", "0.630 / 0.031 V", "1.083 / 0.116 V"),
)

# loops bench (closed loop, least over the points where MA or MC carries 500 nA)
# and the gate-line loop broken at the buffer's input at 500 nA, 2026-12-23
LOOPS = (
    ("tt", "60.41", "54.57", "35.33", "40.3"),
    ("ss_cold", "55.39", "50.37", "38.53", "not run"),
    ("ss_hot", "64.13", "60.91", "41.31", "46.1"),
    ("ff_cold", "55.05", "46.99", "28.72", "34.0"),
    ("ff_hot", "64.47", "58.47", "30.56", "not run"),
)

# block_plan of the floorplan of Section 13, 2026-12-23
AREA = (
    ("first layout", "28847 um2"),
    ("followers of 200 um", "28725 um2"),
    ("pin capacitors of 16 um", "27809 um2"),
    ("both", "27664 um2"),
    ("no buffer", "26589 um2"),
)


def margin_text():
    out = []
    add = out.append
    add("### 14.1 Margin study\n")
    add("The block is laid out once, so its sizes were set against the design's own targets "
        "of Architecture Section 1.3 on the schematic with the drawn wiring lumped in. The "
        "wiring of the quad and of the output array comes from the extraction of their drawn "
        "cells (params/wiring.toml, written by `python3 -m ensemble_loops.muldiv.wiring`), "
        "and each pair of nets becomes a capacitor in the cell's schematic. An OTA follower "
        "now drives the gate line g from the diode node m. Its nfet pair stands in p-well "
        "holes of the shared deep n-well with the body on the common source, so the diode "
        "node and the gate line sit at one voltage and the input cascode PIC keeps its "
        "room. The follower's offset moves m against g only, inside the mirror's loop, so "
        "it does not reach the gain. A lead network of a MIM capacitor and an xhigh_po "
        "resistor on m sets the loop's zero near the follower's pole.\n")
    add(table("Each step of the study is listed below with its settling and the gate-line "
              "loop's margin at 500 nA, broken by driving the buffer's input gate.",
              ("step", "change", "settling", "gate-line margin", "supply", "outcome"), STUDY))
    add("The input cascode's source PI carried 517 fF of drawn wiring, 348 fF of it to the "
        "output's drain track Q beside it in every row. Its pole moves with the loop current "
        "just as the loop's crossover does, so the margin at 500 nA asks for a lead "
        "capacitor several times that node's capacitance, and the same capacitor sets the "
        "gate line's speed at the step's 150 nA. The output array now shares each drain "
        "track between two rows (trim_dac datasheet), which took PI to 234 fF. The block "
        "then meets the settling row at 4.96 us and leaves the gate-line loop 28.7 degrees "
        "at 500 nA at ff_cold in the loops bench (34.0 degrees by the driven break). A "
        "driven break takes the gate's load off m and reads 4 to 7 degrees above a double "
        "injection at the same gate, which the loops bench matches within 0.6 degrees, so "
        "the study's margins are high by about that. A larger lead capacitor buys margin "
        "only with settling: "
        "1.2 pF gave 40.5 degrees and 5.08 us. Node b limits the rest. With no wiring on PI "
        "and a small lead capacitor the step still took 4.65 us, because node b settles "
        "through MB at the signal current, and a smaller OUT (4 fingers) gained 0.26 us "
        "while the loop of the I_C pin fell to 21 to 33 degrees. The settling target of "
        "4.5 us and the margin target of 45 degrees therefore stay open, with their attempts "
        "in the table above.\n")
    add(table("The buffer stands at the operating points below (VDD = 3.0 V, every input at "
              "the current given, the pair's and the output load's V_DS over V_DS,sat).",
              ("corner", "inputs", "m", "g", "tail", "pair MNB1", "load MPL2"), BUFFER_POINT))
    add(table("The follower loops read the margins below in degrees, from the loops bench on "
              "the schematic and, for the gate line, from the loop broken at the buffer's "
              "input by a driven gate at 500 nA.",
              ("corner", "I_A pin", "I_C pin", "gate line", "gate line broken"), LOOPS))
    add(table("The mismatch model gives the figures below for the signal path (sigma at 27 C, "
              "scaled by the spread ratio of 1.13 that the Monte Carlo measured, and the level "
              "that one sample in 80 exceeds at ss_cold).",
              ("design", "fingers of A, B, C, OUT", "unit W", "base leg", "sigma",
               "scaled", "level at ss_cold"), SIGMA))
    add("The target of 1.6 % scaled stays out of reach. It asks for about half the variance, "
        "that is twice the gate area of every device in the path, which would add about "
        "5400 um2 to the quad and 9700 um2 to the output array and pass the area limit. "
        "The level at ss_cold hardly moves with the sizes tried, because the loop's mismatch "
        "that returns at -40 C and the half step of the trim make most of it, and the "
        "smaller OUT that settling needs adds to the loop's share. The gain row is met on "
        "the schematic's draw (1.402 % at ss_cold).\n")
    add(table("The floorplan of Section 13 gave the outlines below for the first layout and "
              "its variants.", ("design", "outline"), AREA))
    add("The buffer, the wider followers and the larger pin capacitors of the margin study "
        "take the outline past the target of 27000 um2, while the area row of 30000 um2 "
        "holds.\n")
    return "\n".join(out)
