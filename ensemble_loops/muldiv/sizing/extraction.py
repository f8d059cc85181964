# -----------------------------------------------------------------------------
# extraction.py   Settling attempts on the extracted block
# -----------------------------------------------------------------------------

from .tables import table

# signoff run and signoff sim on the block extracted by Magic, 2026-12-24;
# the first layout is the sign-off run of commit 909e204, the attempts ran on
# copies of that tree with the change given
ATTEMPTS = (
    ("first layout", "8, 9, 12, 6", "clean", "5.35 us (ss_hot)",
     "1.173 % (ff_hot)", "28847 um2", "settling row missed, 5.03 us at ff_hot"),
    ("1", "6, 8, 12, 4", "DRC fails", "4.76 us (ss_hot)", "not run", "28847 um2",
     "a via4 pad of m 0.135 um from the plate of C3, also on m (met4.5b)"),
    ("2", "8, 6, 12, 4", "clean", "4.67 us (ss_hot)", "1.839 % (ss_cold)", "28847 um2",
     "gain row missed on sample 39, and the model's level at ss_cold rises"),
    ("3", "8, 9, 18, 4", "LVS fails", "not run", "not run", "29540 um2",
     "the router stretched the bus of m into that of I_OUT on one track"),
    ("3, router mended", "8, 9, 18, 4", "clean", "4.72 us (ss_hot)", "1.176 % (ss_cold)",
     "29540 um2", "binding rows met; the I_C pin loop falls to 40.3 degrees at ff_cold"),
    ("3 with followers of 200 um", "8, 9, 18, 4, followers of 20 fingers", "not checked",
     "4.75 us (ss_hot)", "not run", "28994 um2", "slower than followers of 300 um"),
)


def extraction_text():
    out = []
    add = out.append
    add("### 14.2 After extraction\n")
    add("The first layout of the block, on the sizes of Section 14.1, missed the settling row "
        "once extracted: 5.35 us at ss_hot and 5.03 us at ff_hot, where the schematic with "
        "the lumped wiring read 4.96 us. The lumped file held the quad and the output array "
        "alone, so node b, the pins and the followers' nodes a and c, which carry the "
        "p-well holes of MFA and MFC, gained capacitance in the block (Multiplier/divider "
        "datasheet, Section 5). Copies of the extracted deck at ss_hot, with one net's "
        "capacitors removed, read 4.89 us without those of node b and 5.02 us without those "
        "of a and c, while moving node b's coupling to a, c and d_o onto VSS changed "
        "nothing. Node b's own capacitance is mostly the coupling along the fingers of MB "
        "and MO, so the attempts below shrink OUT, with W_A W_B = W_C W_OUT kept.\n")
    add(table("Each attempt was built, signed off in DRC, LVS and extraction, and run in the "
              "step bench and, where the step met the row, in the calibration bench with its "
              "Monte Carlo.",
              ("attempt", "fingers of A, B, C, OUT", "DRC and LVS", "settling", "gain error",
               "outline", "outcome"), ATTEMPTS))
    add("The router was mended after attempts 1 and 3. A bus that a path stretches is checked "
        "against the other buses of its track, a path that ends near a plate of its own net "
        "is joined to it, and every via4 keeps its metal 5 inside the outline. The block now "
        "takes attempt 3, with C of 18 fingers and OUT of 4. The larger C lowers the mismatch "
        "of the loop's widest device while the smaller OUT speeds node b, so the model's "
        "sigma(ln G) rises only from 2.07 % to 2.14 % (Section 14.1), where attempt 2's "
        "smaller B widened the spread of the trimmed error at ss_cold from 0.31 % to 0.39 % "
        "over 40 samples. The cost is the outline (29540 um2 of the 30000 um2 row), the transfer error "
        "(3.70 % at ss_cold of 5 %) and the I_C pin's loop (40.3 degrees at ff_cold). The "
        "figures of the block are those of the Multiplier/divider datasheet.\n")
    return "\n".join(out)
