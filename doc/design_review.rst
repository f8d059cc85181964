Design review findings
======================

The design review of the multiplier/divider plan found thirteen cases in its
first round (R1 to R13) and three in its second (S1 to S3). Each is listed
below with its severity, its fix, and what shows it handled or the
signoff/pending row that keeps it open. An unbuilt row is open until the part
that it names lands.

1. Severity
-----------

The severities used in the table of Section 2 are defined below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - severity
     - meaning
   * - high
     - a row or a check would be wrong, or would not run
   * - medium
     - a margin or a budget is spent
   * - low
     - neither, but worth mending

2. Findings
-----------

The findings are listed below in the order of the review. A run named in the
last column is ``.ci/run`` on a clean clone of main, with an empty HOME, unless
the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - finding and failing case
     - severity
     - fix, or reason for none
     - shown by, or kept open by
   * - R1. ``make test`` ran the own checks before the build, so on a clean
       clone they opened a GDS and a sign-off report that did not exist yet
     - high
     - ``make test`` runs the unit tests, the build, the own checks,
       ``signoff run``, the tests that read its output, then prints
       signoff/pending
     - ``.ci/run`` on a clean clone with no build/ folder. No own check reads
       the build yet (unbuilt:muldiv:ring_check)
   * - R2. report.json keeps only the worst figure of a row, so the model
       agreement has no per-sample code or untrimmed gain to compare
     - high
     - the agreement test reads spec/values.csv and the log of each Monte
       Carlo run, matched by corner and seed, and fails when a sample is
       missing
     - tests/test_agreement.py reads the whole run after ``signoff run``
       and fails on a copy with one sample deleted. Codes and spread agree,
       the residual misses (open: unbuilt:muldiv:model)
   * - R3. A locked pending row under which nothing fails turns CI red
     - high
     - signoff/pending keeps a locked row only while something fails under
       it, and the block's DRC, LVS and extraction rows left the lock
     - ``signoff lock`` and the whole ``signoff run`` of every CI run (lock
       PASS, verdict SIGNOFF OPEN)
   * - R4. An analog configuration whose only rows are stretch rows (the ADC)
       measures no binding row and cannot pass
     - high
     - the locked ADC file adds the binding row codes.code_error_lsb. The kind
       of the library configuration is settled at the library step
     - open: unbuilt:adc:* and unbuilt:library:sweeps
   * - R5. Each bench trimmed at its own temperature, so the drift of a 27 C
       trim (about 1.2 % at -40 C for a sample with ln G = +4 %) was never
       simulated
     - high
     - every bench calibrates at 27 C with its own process and mismatch
       sample, then measures at the corner's temperature with that code.
       ``reset`` reloads the deck's own temperature, so the calibration
       script sets ``option temp=27`` after it
     - tests/test_calibration.py runs the script at -40 C, 27 C and 85 C and
       finds the trim's operating point at 27 C each time, and every bench
       includes it. The whole ``signoff run`` of 2026-12-23 on the schematic
       trims each Monte Carlo sample at 27 C and misses 1.5 % in 11 of 120
       samples (muldiv:spec:gain_error*)
   * - R6. At W/L = 25 the ideal loop reads 3.5 % to 4.2 % high at
       I_OUT = 500 nA (I_A = I_B = 100 nA, I_C = 20 nA)
     - medium
     - quad W/L of 100 or more. W = 200 um and L = 2 um are picked by
       the hand sizing (ensemble_loops/muldiv/design.py), and the transfer budget of the hand sizing
       gives at most 2.0 % (ss_hot) after the trim
     - tests/test_sizing.py requires params/translinear_quad.toml to equal the
       pick, and tests/test_budgets.py compares the loop from the curves with
       an ngspice loop closed by ideal sources. The transfer bench on the
       schematic reads at most 4.68 % (ff_hot, at I_OUT = 20 nA, where the
       hand sizing gives 2.0 %) in the ``signoff run`` of 2026-12-23.
       Open: muldiv:spec:transfer_error* until the layout
   * - R7. A wildcard pending row lets a met row break again while another
       row under it still fails
     - high
     - the locked list names single rows of built parts, and each review
       removes met rows from it. Wildcards remain only over blocks that are
       not built (unbuilt:adc:* and the later cells)
     - ``signoff lock`` in every CI run
   * - R8. Swapping TRIM[0] and TRIM[1] moves the final code by one unit in
       some samples only (1.5 % to 1.7 % against 1.5 %)
     - high
     - the dac_bits fault swaps TRIM[4] and TRIM[0], so code 16 drives code 1
       and the search clamps at every corner
     - tests/test_model.py: with TRIM[4] and TRIM[0] swapped the nominal part
       clamps at code 31 and misses by more than 10 %, and more than 90 % of
       400 mismatch samples miss the gain row, while with TRIM[1] and TRIM[0]
       swapped only some samples miss. A sample whose loop reads several sigma
       high can still pass with the MSB pair swapped, so the fault is judged
       on the nominal transfer row. Open: unbuilt:muldiv:fault_dac_bits
   * - R9. No bench ramped the supply or ran the line change at 3.0 V with all
       inputs at 500 nA, so a bias that never starts or a device out of
       saturation could pass
     - high
     - the step bench ramps VDD from 0 V with uic, line_pct covers the unit
       point and all inputs at 500 nA, and the crossings add ss at -40 C,
       3.0 V and 500 nA
     - the step bench starts every corner from a VDD ramp with uic, and the
       supply bench reads line_pct at 3.0 V and 3.6 V, in the ``signoff run``
       of 2026-12-23 on the schematic. Open: unbuilt:muldiv:crossings
   * - R10. About 500 ngspice runs with builds on top did not fit in 60 min
     - high
     - quad_wide and dac_bits fail transfer_error (5 runs each). trim_sign is
       caught by calibration.recovery_pct, a row of the project's own
       configuration at tt with the bench's I_C source scaled by 0.95 and
       1.05, not by a second Monte Carlo. Budgets are counted a core at a
       time, muldiv on the first core (at most 45 min), the library and the
       ADC on the second, each under 60 min
     - CI time in each closing note (the run of 2026-12-22 in Section 3).
       Open: unbuilt:muldiv:fault_trim_sign, unbuilt:library:sweeps and
       unbuilt:adc:*
   * - R11. Segment units of about 25 um2 put picofarads on the DAC gate
       line, which a 100 nA diode settles in 4.6 us at tt and 5.5 us at
       ff_hot before any loop pole
     - medium
     - every leg of the mirror and the DAC uses one 2 um by 2 um unit,
       because a 5 um by 5 um segment beside smaller legs moves the gain by
       up to 1.9 % from 27 C to a cold corner. No gate buffer is placed. The
       step bench on the schematic still reads 5.18 us at ss_hot and 5.16 us
       at ff_hot, so the fix is not enough
     - tests/test_budgets.py checks the settling of the load node against an
       ngspice transient, and the step bench runs at every corner. Open:
       muldiv:spec:settling* and unbuilt:library:trim_dac
   * - R12. A trim span set from the quad alone clamps a sample in one of six
       Monte Carlo sets or worse, because each pfet mirror in the path adds
       about 3.8 % of sigma at ss_cold
     - medium
     - sigma(ln G) is summed over the quad and every mirror leg (2.3 % at
       27 C), the span is centred in log with its shorter side at least
       4.5 sigma plus the corner shift, and k stays inside 0.68 to 1.47. The
       hand sizing still finds the trimmed gain error above 1.5 % at every
       corner but tt (2.4 % at ff_cold), which no quad, unit or base leg
       that keeps settling and area reaches
     - Hand sizing of the multiplier/divider, Sections 5 and 7. Open:
       muldiv:spec:gain_error*
   * - R13. A loop drain that follows VDD moves a quad-size nfet by 0.7 % to
       0.9 % over the 0.6 V supply step, most of the 1 % line row. The block
       layout with extraction and two faults was also too large for one
       issue
     - medium
     - an nfet cascode on the drain of MO, the one loop drain that would
       follow VDD, with its gate on three stacked diodes. The hand sizing gives
       0.15 % at most with it and up to 1.10 % without it. The supply bench
       on the schematic reads 0.17 % at most. The layout work is
       split into layout with DRC and LVS, then extraction with every row and
       the faults
     - Hand sizing of the multiplier/divider, Section 9. Open:
       muldiv:spec:line_change*. The
       split stands in the separate rows unbuilt:muldiv:layout,
       unbuilt:muldiv:ring_check and unbuilt:muldiv:fault_ring
   * - S1. A bias stuck in a low state holds I_OUT at 5 nA, the output never
       moves, and the settling time to its own final value reads 0 us
     - high
     - settle_us is printed only when the load current lies within 5 % of
       100 nA before the step and of 200 nA after it, and the bench fails
       otherwise
     - tests/test_benches.py runs the step bench on a stand-in block whose
       output sits near 5 nA, which must fail, and on outputs just inside and
       just past the 5 % window
   * - S2. No bench applied a pin voltage. A stacked loop input with a
       cascode sits near 2.5 V at ss_cold and 500 nA, above what a pfet output
       with a low-voltage cascode reaches at VDD = 3.0 V
     - high
     - every current pin must work up to 1.6 V at VDD = 3.0 V, a pin above
       that fails its bench, and the 500 nA transfer and line points repeat
       with I_OUT held at 1.6 V
     - tests/test_headroom.py runs the operating-point deck at ss, -40 C and
       3.0 V (Section 3), and Hand sizing of the multiplier/divider, Section 10,
       puts the highest pin at 1.578 V (I_A at ss_cold) with every device
       saturated. tests/test_benches.py fails the transfer bench on a pin at
       1.601 V and passes it at 1.599 V. The wide bench at ss_cold reaches
       1.61 V at 1 uA and gives no figure, which only the stretch row sees
   * - S3. The CI budget summed to 55.25 min for one simulation at a time,
       against a stated 45 min, before the library and the ADC were added
     - medium
     - muldiv is signed off on one core and the library and the ADC on the
       second, each in its own run folder, and trim_sign is caught by the
       recovery row at tt
     - CI time of each core in each closing note. Open:
       unbuilt:library:sweeps, unbuilt:adc:* and
       unbuilt:muldiv:fault_trim_sign

3. Runs behind the table
------------------------

The pin limit of S2 rests on one operating-point deck,
tests/cases/headroom_ss_cold.spice, which the unit tests fill in with the
kit's model library and run with ngspice 45 (ss, -40 C, VDD = 3.0 V, 500 nA).
Its figures from the unit tests of 2026-12-22 are given below.

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - node
     - voltage
     - test limit
   * - upper gate of two stacked quad-size loop devices
     - 1.519 V
     - within 3 mV of 1.519 V
   * - V_SG of a pfet_g5v0d10v5 diode (W = 20 um, L = 2 um)
     - 1.166 V
     - within 3 mV of 1.166 V
   * - gate of the lower loop device
     - 0.7595 V
     - within 3 mV of V_GS at 500 nA from the sizing sweep at ss_cold
       (0.7593 V)

A pfet output with a low-voltage cascode therefore reaches about
3.0 V - 1.166 V - 0.2 V = 1.63 V, which a stacked loop input with a cascode
exceeds. The 1.6 V limit holds one loop V_GS (0.76 V) plus an nfet cascode.

The hand-sizing figures of R6, R11, R12, R13 and S2 are those of Hand sizing
of the multiplier/divider, which ``python3 -m ensemble_loops.muldiv.sizing --doc
doc/sizing.md`` wrote on 2026-12-23 from ngspice 45 runs of the kit's models,
and which a unit test regenerates and compares on every CI run. The bench
figures are those of the whole ``signoff run`` of ``.ci/run`` below, on the
schematic netlist of the block.

The CI time of R10 and S3 is that of ``.ci/run`` on a clean clone of commit
08bd3ce beside a copy of the specification, with an empty HOME, on
2026-12-23: 430 s in ``make test``, 227 s of it in the 328 unit tests, 158 s
in the benches of the spec check, which ran 120 Monte Carlo samples and the
other benches at five corners, and 36 s in the tests that compare the Monte
Carlo with the mismatch model. Only the muldiv configuration exists so far,
so the second core is idle.

The budget sum of S3 was taken from the table of per-run budgets in ensemble-loops
architecture, Section 10 (Build and CI): 16 min of Monte Carlo, 8.75 min of benches, 16 min
for a second Monte Carlo under trim_sign, 2.5 min for the two transfer faults,
2 min for the two command faults and 10 min of build and layout checks.
