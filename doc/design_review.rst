Design review findings
======================

The design review of the multiplier/divider plan found thirteen cases in its
first round (R1 to R13), three in its second (S1 to S3) and three in its third,
after the schematic (T1 to T3). The study of matching against speed found D1
to D6 by second simulations and schematic runs, and one reader of that change,
given only the plan, the specification and the change, found E1 to E9. The
planted faults of the trim and the drawn mirror and DAC arrays found F1 to F5.
The fourth review of the plan, before the block layout, found G1 to G9, a
random draw of parameter sets found H1, a reading of the datasheet against
the specification found I1, a run of the kit's rules beyond those that the
sign-off's DRC reports found J1, and the gain row's tail in the mismatch model
found K1. Each is listed below with its severity, its fix, and what shows it
handled or the signoff/pending row that keeps it open. An unbuilt row is open
until the part that it names lands.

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
     - ``.ci/run`` on a clean clone with no build/ folder. The ring check,
       the one own check that reads the build, runs after it and before
       ``signoff run`` (``make rings``)
   * - R2. report.json keeps only the worst figure of a row, so the model
       agreement has no per-sample code or untrimmed gain to compare
     - high
     - the agreement test reads spec/values.csv and the log of each Monte
       Carlo run, matched by corner and seed, and fails when a sample is
       missing
     - tests/test_agreement.py reads the whole run after ``signoff run``
       and fails on a copy with one sample deleted. Codes, spread and
       residual agree at every corner (Section 3)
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
       includes it. The whole ``signoff run`` on the schematic trims each
       Monte Carlo sample at 27 C, and the gain row holds on all 120 samples
       (1.49 % at ss_cold, Section 3). Met on the extracted block, 1.176 %
       (Multiplier/divider datasheet, Section 4)
   * - R6. At W/L = 25 the ideal loop reads 3.5 % to 4.2 % high at
       I_OUT = 500 nA (I_A = I_B = 100 nA, I_C = 20 nA)
     - medium
     - quad W/L of 100 or more for the smallest equal quad (200 um by
       2 um). The block's B and C keep it, while A and OUT stand at 80 (D3).
       The transfer budget of the hand sizing gives at most 1.90 % (ss_hot)
       after the trim
     - tests/test_sizing.py requires params/translinear_quad.toml to equal
       the sizing's loop, and tests/test_budgets.py compares the loop from
       the curves with an ngspice loop closed by ideal sources. The transfer
       bench on the schematic reads at most 2.07 % (ss_cold, Section 3).
       Met on the extracted block, 3.70 % at ss_cold (Multiplier/divider
       datasheet, Section 4)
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
     - the dac_bits fault of the sign-off, and tests/test_model.py at every
       corner of the hand sizing. With TRIM[1] and TRIM[0] swapped the
       schematic reads at most 2.59 % transfer error (ff_hot) and the model
       under 1 %, so that pair would escape. The two-pass search of T3 lets
       the chosen pair escape at the fast corners (D2, F2)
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
     - quad_wide fails transfer_error (5 runs) and dac_bits trim_step (1 run
       at tt). trim_sign is
       caught by calibration.recovery_pct, a row of the project's own
       configuration at tt with the bench's I_C source scaled by 0.95 and
       1.05, not by a second Monte Carlo. Budgets are counted a core at a
       time, muldiv on the first core (at most 45 min), the library and the
       ADC on the second, each under 60 min
     - CI time in each closing note (Section 3). Each fault reruns only its
       row. Open: unbuilt:library:sweeps and unbuilt:adc:*
   * - R11. Segment units of about 25 um2 put picofarads on the DAC gate
       line, which a 100 nA diode settles in 4.6 us at tt and 5.5 us at
       ff_hot before any loop pole
     - medium
     - the small-unit fix was wrong (T1). Every leg now uses one unit of
       0.5 um by 8 um, and the settling comes from a smaller OUT (T3). No
       gate buffer is placed
     - tests/test_budgets.py checks the settling of the load node against an
       ngspice transient, and the step bench on the schematic reads at most
       4.92 us (ss_hot, Section 3). The extracted block meets it, 4.72 us at
       ss_hot (Multiplier/divider datasheet, Section 4)
   * - R12. A trim span set from the quad alone clamps a sample in one of six
       Monte Carlo sets or worse, because each pfet mirror in the path adds
       about 3.8 % of sigma at ss_cold
     - medium
     - sigma(ln G) is summed over the quad and every mirror leg (2.0 % at
       27 C), the span is centred in log with its shorter side at least
       4.5 sigma plus the corner shift, and k stays inside 0.68 to 1.47
       (0.88 to 1.11 with the base leg of 120 units)
     - Hand sizing of the multiplier/divider, Sections 5 and 7. The gain row
       is met on the extracted block's draw (Multiplier/divider datasheet,
       Section 4)
   * - R13. A loop drain that follows VDD moves a quad-size nfet by 0.7 % to
       0.9 % over the 0.6 V supply step, most of the 1 % line row. The block
       layout with extraction and two faults was also too large for one
       issue
     - medium
     - an nfet cascode on the drain of MO, the one loop drain that would
       follow VDD, with its gate on three stacked diodes. The hand sizing gives
       0.13 % at most with it and up to 1.12 % without it. The supply bench
       on the schematic reads 0.12 % at most. The layout work is
       split into layout with DRC and LVS, then extraction with every row and
       the faults
     - Hand sizing of the multiplier/divider, Section 9. The line row reads
       0.118 % on the extracted block (Multiplier/divider datasheet, Section
       4), and the fault ring_deleted is judged on the block's GDS. The ring
       check is built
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
       puts the highest pin at 1.581 V (I_A at ss_cold) with every device
       saturated (D4, E1). tests/test_benches.py fails the transfer bench on a pin at
       1.601 V and passes it at 1.599 V. The wide bench at ss_cold reaches
       1.61 V at 1 uA and gives no figure, which only the stretch row sees
   * - S3. The CI budget summed to 55.25 min for one simulation at a time,
       against a stated 45 min, before the library and the ADC were added
     - medium
     - muldiv is signed off on one core and the library and the ADC on the
       second, each in its own run folder, and trim_sign is caught by the
       recovery row at tt
     - CI time of each core in each closing note. Open:
       unbuilt:library:sweeps and unbuilt:adc:*
   * - T1. The fix of R11 was wrong. Small base and input legs beside large
       segments drift apart with temperature, and a quarter of the legs'
       mismatch returns at -40 C. The schematic with 2 um by 2 um units read
       2.31 % at ss_cold, with the legs at 1.26 % of sigma each
     - high
     - one unit for every leg and segment. It is 0.5 um by 8 um, long and
       narrow for the cascode headroom of D1, and the legs fall to 0.96 %
       of sigma each at 27 C
     - Hand sizing of the multiplier/divider, Sections 4 and 6, and the
       calibration bench on the schematic (Section 3), and on the extracted
       block (Multiplier/divider datasheet, Section 4)
   * - T2. The step bench's load grew with the quad, so the sizing charged a
       larger quad for the bench's own pole (7.50 us at ss_hot for a 300 um
       by 3 um quad)
     - medium
     - the load is W = 200 um, L = 2 um, nf = 20 whatever the quad becomes,
       and the sizing's load node uses that device's own curve
     - benches/step.sch, and tests/test_budgets.py checks the load node
       against an ngspice transient of that device
   * - T3. The sizing traded the whole quad against settling. Only the gate
       of MO loads node b, the DAC gate line may be buffered, and a second
       pass of the search removes the exchanged segments' error. The
       schematic missed 1.5 % in 11 of 120 samples
     - high
     - A and OUT of 160 um and B and C of 200 um (W_A W_B = W_C W_OUT), a
       search of two passes that keeps the measured code nearest unity, a
       base leg of 120 units. The buffer was studied and not placed
     - Hand sizing of the multiplier/divider, Section 14, with its schematic
       runs, and the step and calibration benches on the schematic
       (Section 3). tests/test_calibration.py runs the script and the Python
       search on the same planted gains, every pass
   * - D1. The input cascode PIC fell into triode at low current on the hot
       corners, because the landed unit and bias diode left it no room. The
       landed schematic read 4.68 % transfer error at ff_hot (20 nA) where
       the hand sizing gave 1.93 %, and the nominal gain moved 1.1 % from
       27 C to ff_hot
     - medium
     - the hand model solves PIC in triode where its bias leaves no room, and
       the unit and the bias diode of 0.5 um by 8 um keep PIC saturated at
       the unit point at every corner (0.11 V of margin at ff_hot)
     - tests/test_budgets.py requires the landed design's hand figure within
       0.5 % of its schematic at ff_hot (4.67 % against 4.68 %) and at
       ss_hot. Found by a second simulation of the landed schematic with PIC
       replaced by an ideal cascode (1.76 % against 1.71 % in the hand model)
   * - D2. The two-pass search recovers from the swapped MSB pair of the
       dac_bits fault, because a code with both or neither of TRIM[0] and
       TRIM[4] set drives the right segments. The nominal block (untrimmed
       gain 1.013) goes from code 31 to code 14 and keeps it, and about half
       of 400 mismatch samples pass
     - high
     - none. The fault is planted and still fails transfer_error at tt,
       ss_cold and ss_hot (F2)
     - tests/test_model.py holds both cases as listed misses (xfail), and
       the faults check of the sign-off (Section 3)
   * - D3. A and OUT at W/L = 80 and 320 um2 fall 20 % short of the plan's
       weak-inversion targets
     - low
     - none. The smaller OUT speeds node b, and A follows to keep the width
       product. The transfer row, which the target protects, holds with
       margin
     - Hand sizing of the multiplier/divider, Section 2 lists both as missed,
       and the transfer bench reads at most 2.07 % (Section 3)
   * - D4. With 20 sink units under followers of 60 um the highest pin
       reached 1.598 V at ss_cold and VDD = 3.0 V (I_A at 500 nA), 2 mV
       under the 1.6 V limit, because the larger sinks raise each follower's
       V_GS
     - medium
     - followers of 100 um, whose V_GS is lower at the same current. The
       hand sizing gives 1.581 V and the transfer bench 1.582 V at ss_cold
     - Hand sizing of the multiplier/divider, Section 10, and the transfer
       bench, which fails above 1.6 V at every corner. Mismatch and the
       crossings are E1
   * - D5. A larger MC slows the pole of its follower. With C at 28 fingers
       a unit the hand phase margin of that loop fell to 20 degrees and the
       step bench gave no value at four corners, because the load current
       before the step lay more than 5 % off 100 nA
     - high
     - a hand phase-margin budget of 45 degrees for both follower loops over
       the transfer grid, and MC kept at 200 um. The hand model reads high
       (E2), so the loop gain decides
     - Hand sizing of the multiplier/divider, Sections 8 and 14, and
       tests/test_budgets.py checks the margin just past its limit. The step
       bench runs at every corner
   * - D6. The gain and settling rows hold on the schematic by thin margins,
       1.49 % of 1.5 % at ss_cold and 4.92 us of 5 us at ss_hot, so another
       seed set or the extracted block can miss them. The aims of the study,
       1.2 % and 4.5 us predicted, are missed (model and hand figures in
       Hand sizing of the multiplier/divider, Section 14)
     - medium
     - none found inside the area and supply rows. Section 14 of the hand
       sizing records the runs that were tried
     - the whole ``signoff run`` in CI. On the extracted block the gain row
       is met on its draw and the settling row met after the loop's OUT was
       cut to 4 fingers and C grown to 18 (Multiplier/divider datasheet,
       Section 4, and Hand sizing of the multiplier/divider, Section 14.2)
   * - E1. The I_A pin rises above 1.6 V on mismatch samples and at a
       crossing. With 20 sink units under followers of 60 um, 12 of 40
       samples at ss_cold and 3.0 V read above 1.6 V (sigma 5.6 mV), and the
       transfer bench at ss, -40 C, 3.0 V with low res and cap stopped at
       1.610 V
     - high
     - followers of 100 um bring the nominal pin to 1.582 V at ss_cold
       (18 mV, about 3 sigma of that spread). No bench applies mismatch to
       the pin and the crossings are not built, so the case stays open
     - the transfer bench at every corner. Open: unbuilt:muldiv:crossings
   * - E2. The follower loops had about 10 degrees of phase margin at
       ff_cold with 12 um pin capacitors, against a hand figure of 56
       degrees. An I_C step of 2 % rang at about 3 MHz with a damping factor
       near 0.1
     - high
     - pin capacitors back at 16 um, followers of 100 um and 20 sink units.
       An AC loop gain of each loop over the transfer grid gives 34.6
       degrees at ff_cold and 43.2 degrees at tt at the worst point. The
       hand model counts the gate of the device above each node and still
       reads about 18 degrees high
     - tests/test_schematic.py breaks the loop at the I_A follower's gate on
       the block netlist and requires the hand margin within 20 degrees above
       the simulated one at tt (500, 20 and 20 nA). Hand sizing of the
       multiplier/divider, Section 14, lists the loop-gain runs. A margin of
       35 degrees still rings, and no row covers it
   * - E3. With the two-pass search the dac_bits fault no longer clamps. At
       ff_cold the search goes 16, 31, 14, keeps code 14, which the swap does
       not touch, and reads 1.79 % transfer error. At tt it keeps code 16 and
       reads 11.1 %, but only because G(31) lies 0.045 % below the level at
       which the second pass takes code 14
     - high
     - none (D2, F2). A check in the calibration script on the measured
       scale of each step could catch it without weakening the design. It
       is not built
     - tests/test_model.py lists the model cases as misses (xfail), and the
       faults check of the sign-off (Section 3)
   * - E4. The settling margin is spent. The step bench reads 4.96 us at
       ss_hot, 4.991 us at ff, 85 C, 3.0 V with high res and cap, and
       4.991 us at ss_hot with code 8 forced, which leaves nothing for
       extraction
     - medium
     - part of D6. The block now reads 4.92 us at ss_hot and 4.84 us at
       ff_hot
     - the step bench at every corner, on the extracted block 4.72 us at
       ss_hot. Open: unbuilt:muldiv:crossings
   * - E5. The gain row holds by 0.046 % at ss_cold (1.4543 % at sample 5)
     - medium
     - part of D6. The block now reads 1.49 % at ss_cold, where the next
       seed set can miss
     - the calibration bench with 40 samples at three corners, on the
       extracted block in every sign-off run
   * - E6. With the sign of the search flipped, the search moves away twice
       and then keeps code 16, so the error falls back to the untrimmed one
       instead of doubling. A nominal part then reads 1.16 % and passes
       1.5 %, and the I_C source scaled by 1.05 reads 3.66 %
     - low
     - none. The recovery row fails the fault at 6.47 % with I_C scaled by
       0.95 and 3.66 % with 1.05, against 1.5 %. The plan's words about
       doubling no longer hold
     - the trim_sign fault of the sign-off (Section 3)
   * - E7. The script and calibration.search can choose different codes at
       exact ties, because the script searches on six-digit printed gains.
       81 of 100 exact-halfway cases differed, none of 300 cases with
       segment errors
     - low
     - none. The agreement test replays the search on the printed gains, so
       no check is wrong. The model searches on exact values, which moves a
       code only at an exact tie
     - tests/test_calibration.py runs both on the same planted gains
   * - E8. The model residual of the first agreement missed 0.3 % (0.370 %
       at ss_cold, seed 21)
     - low
     - the prediction weights the return of the loop and of the mirror by
       their variances. The residual now reads 0.27 % at ss_cold
     - tests/test_agreement.py, after the sign-off run (Section 3)
   * - E9. An I_B step at low I_A overshoots. At ss_cold and 20, 500 and
       50 nA the response from I_B to I_OUT peaks 1.73 times near 400 kHz,
       and a 5 % step overshoots by 55 % of the step
     - low
     - none. No row covers an I_B step, and both loops there keep 47 to 49
       degrees
     - no test or run in CI covers it
   * - F1. The row trim_recovery of the project's own configuration fails at
       the block until its layout exists, like every row, and the locked
       pending list has no row for it, so ``signoff lock`` refuses to hold it
       open
     - medium
     - the pending row gave a reason that started with 'tool:' while the
       item trim_recovery/schematic stood in (0.26 % at tt against 1.5 %).
       The row now reads 0.17 % on the extracted block
     - the spec check of every sign-off run (Multiplier/divider datasheet,
       Section 4)
   * - F2. With TRIM[4] and TRIM[0] swapped the search escapes at ff_cold and
       ff_hot. The untrimmed gain there is 0.1 % higher than at tt, the
       second pass rounds to code 14 instead of 15, and code 14 drives the
       right segments (1.97 % and 1.85 % transfer error)
     - low
     - none. The fault still fails the row at tt, ss_cold and ss_hot
       (11.1 % to 11.5 %). Where it escapes, the trimmed gain lies within
       0.26 % of unity
     - tests/test_model.py: the model gives the same three corners over
       10 % and the fast corners under 0.5 %. The case that asks every
       corner to fail is a listed miss (xfail)
   * - F3. The first drawn input leg took 8341 um2 for 137 units and its
       cascodes in five rows, about three times what the hand sizing's area
       estimate allows a unit (Section 13 of Hand sizing of the
       multiplier/divider, 27014 um2 against the 30000 um2 area row). In one
       row it took 21797 um2
     - medium
     - the leg is drawn in nine rows of 15 with one drain track a row, at a
       2.105 um pitch, and shares its row drawing with the trim DAC. The cell
       now takes 4887 um2 and the DAC 5578 um2 for 153 units, together
       10465 um2 against the sizing's 5862 um2 for the array
     - cascode_mirror.area_um2 and trim_dac.area_um2 in every sign-off run.
       The drawn block meets the area row, 29540 um2 (Multiplier/divider
       datasheet, Section 4)
   * - F4. The drawn trim DAC puts 617 fF of wiring on the gate line G, 353 fF
       of it to VDD, beside the 1.24 pF of gates that the settling budget
       counts, while the step bench holds 4.92 us against 5 us
     - medium
     - none in this change. The block layout must measure the settling with
       this wiring and the mirror's
     - the extracted netlist of trim_dac in every sign-off run (Trim DAC
       datasheet). The extracted block meets the settling row, 4.72 us at
       ss_hot (Multiplier/divider datasheet, Section 4)
   * - F5. The Monte Carlo draw of the sign-off follows the device list, so a
       change that only adds dummies on VDD moves every sample. With 2, 10
       and 18 dummies in the mirror the gain row read 1.49 %, 1.67 % and
       1.488 % at ss_cold (sample 5), and the worst model residual 0.271 %,
       0.329 % and 0.451 % against 0.3 %
     - high
     - none in this change. The gain row and the model's residual hold or
       miss with the draw, so the design needs margin, not another seed.
       Matching against speed must be opened again with the drawn wiring
       (F4), for example with the buffered gate line of Section 14 of the
       hand sizing
     - the gain row in every sign-off run, and tests/test_agreement.py, whose
       residual case was a listed miss (xfail) until the prediction of G1
       held it. The gain row is met on the extracted block's draw
   * - G1. The gain target sat below its floor. With the span fitted to
       sigma(ln G) at 27 C, the level that one sample in 80 exceeds at ss_cold
       is about 0.68 sigma_27, and a fresh draw met 1.5 % with a probability
       near one half (1.49 %, 1.67 %, 1.488 %). The model's residual missed 0.3
       % on some draws for the same reason
     - high
     - the margin study of the hand sizing (Section 14.1) tried a unit of 0.7
       um and 1 um, base legs of 140 and 150 units and larger A, B and C. The
       scaled sigma stays at 2.06 % to 2.34 %, past the target of 1.6 %, which
       asks for twice the gate area and passes the area limit, and the ss_cold
       level hardly moves (1.37 % to 1.42 %). The residual's prediction now
       lets the segments that the kept code exchanges return by the unit's n
       U_T ratio, which left only the split between loop and mirror (expected
       worst 0.23 % at ss_cold)
     - gain row 1.402 % at ss_cold (sample 5) and worst residual 0.213 % in the
       CI run of commit 762d6c9 on the schematic with the wiring lumped;
       tests/test_agreement.py. On the extracted block 1.176 % at ss_cold
       (sample 20) and worst residual 0.276 % in the sign-off run of the
       Multiplier/divider datasheet (Section 3), and 1.97 % at ss_cold on the draw of an earlier
       placement, so the row holds on its draw only and the target stays
       out of reach
   * - G2. Settling would miss once wiring was added, and the listed buffer
       broke headroom. The drawn DAC added 617 fF to the gate line
     - high
     - params/wiring.toml holds the extracted wiring of the quad and the output
       array, written by ``python3 -m ensemble_loops.muldiv.wiring``, and the
       schematic carries it as capacitors. An OTA follower with an nfet pair in
       p-well holes drives the gate line g from the diode node m, so PIC keeps
       its room, with a lead network on m. trim_dac brings the input cascode's
       drain out as port M (key buffered). Without the buffer the step bench
       read 6.52 us with the wiring lumped
     - settling 4.96 us at ss_hot, supply 8.86 uA at ff_hot, in the CI run of
       commit 762d6c9 on the schematic with the wiring lumped. The output array
       shares each drain track between two rows, which took PI's wiring from
       517 fF to 234 fF. The targets of 4.5 us and of 45 degrees for the
       gate-line loop at 500 nA (28.7 degrees at ff_cold in the loops bench)
       stay open with their attempts (Hand sizing of the multiplier/divider,
       Section 14.1). The first layout missed the row once extracted (5.35 us
       at ss_hot). With OUT of 4 fingers and C of 18 the extracted block
       reads 4.72 us in the sign-off run of the Multiplier/divider datasheet
       (Section 3), after three recorded attempts (Hand sizing of the
       multiplier/divider, Section 14.2)
   * - G3. A follower on node b breaks the pin limit. It puts the I_B pin a
       gate-source voltage above b, about 2.3 V at ss_cold with VDD = 3.0 V
     - high
     - dropped from the levers. The block speeds node b by a smaller MO (6
       fingers a unit) instead
     - highest pin 1.534 V at ss_cold in the transfer bench of the CI run of
       commit 762d6c9 on the schematic with the wiring lumped
   * - G4. A fitted span lets dac_bits escape at every corner. With TRIM[4] and
       TRIM[0] swapped the search can land on a code that the swap does not
       touch
     - high
     - the project row trim_step sweeps every code at tt and 27 C and prints
       the worst error of G(code)/G(16) against k(code)/k(16), limit 4 %, twice
       the segments' mismatch that one part in 1000 exceeds. dac_bits is judged
       on it
     - trim_step 0.098 % clean and 23.28 % with the fault, in the spec and
       faults checks of the CI run of commit 762d6c9; tests/test_trim_step.py
       holds the swap past the limit for every base leg from 100 to 200 units.
       On the extracted block trim_step reads 0.098 % clean and 23.28 % with
       the fault (sign-off run of the Multiplier/divider datasheet, Section 3)
   * - G5. The area row was at risk. The drawn mirror and DAC took 10465
       um2 where the estimate allowed 5862 um2, and every loop device,
       follower, the nfet cascode and its stack sat in a deep n-well of its
       own, 6.3 um from the next, so the block came to about 28500 um2 to
       31300 um2 of its 30000 um2
     - medium
     - one output array (G8, 9722 um2 for both old cells). guard_ring draws
       one deep n-well with several p-well holes, each with its own p+ tap
       ring, parted by n-well strips with n+ taps 3.95 um wide (diff/tap.20
       binds), and the quad draws its rings as holes of one deep n-well
       (5427 um2, was 6890 um2). Every primitive predicts its outline, and
       the hand sizing assembles the block from those outlines in a
       floorplan of rows and stacks in place of packing factors (Hand
       sizing of the multiplier/divider, Section 13)
     - tests/test_sizes.py holds every primitive's size() within 5 nm of
       the drawn cell for the block's set and one other; tests/test_rings.py
       and tests/test_ring_check.py cover the holes, their bad sets and a
       device outside its own p-well's tap ring. The sample cell
       guard_ring_shared is signed off in every run. The predicted block
       outline is 276.32 um by 87.91 um, 24291 um2, 5709 um2 under the area
       row (Hand sizing of the multiplier/divider, Section 13). The drawn
       block is 277.12 um by 106.59 um, 29540 um2, in the sign-off run of
       the Multiplier/divider datasheet (Section 3)
   * - G6. The ring check merged the tap layer with KLayout's default, which
       joins shapes that touch only at a point, so a substrate nfet inside
       four p+ tap strips meeting corner to corner read "1 p+ tap ring" and
       passed. A deep n-well whose n-well ring lay wholly outside it passed
       too
     - high
     - every layer is merged with minimum coherence, so a corner contact
       neither joins shapes nor closes a ring. The n-well under the n+ ring
       of a deep n-well nfet must cover the band across the deep n-well's
       edge, 0.4 um outside it (nwell.5a) and 1.03 um inside it (nwell.6),
       or the device fails with "has no n-well ring on the edge of its deep
       n-well"
     - tests/test_ring_check.py: rings with 4, 1 or 0 corners open (fail,
       and pass when filled), an n-well ring 5 nm clear of the deep n-well's
       edge outside and inside (fail) and on both limits (pass). ``make
       rings`` passes on every built cell (Ring check datasheet, Section 6)
   * - G7. The centroid tests of trim_dac and cascode_mirror took each unit's
       leg from the placement plan. A unit wired to another leg's slot
       passed them, LVS (parallel units merge) and the terminal totals.
       Bit 0 of the DAC drawn one column off centre, 8.29 um from the
       array's centre, passed
     - high
     - the centroid check (ensemble_loops/flow/centroid_check.py) extracts
       every finger from the drawn GDS with KLayout, groups the units by the
       nets of their gate and drain, and holds each group's centroid on the
       array's centre within the offset that its count allows (Centroid
       check datasheet, Section 4). ``make centroids`` runs it after the ring
       check
     - tests/test_centroid_check.py, with two units of different legs
       swapped in both orders (fail). The planted fault centroid_swap wires
       bit 0 one column off centre with the netlist unchanged, and the check
       names trim_dac in the faults check of every sign-off run
   * - G8. The input leg of the output mirror (135 units, in
       cascode_mirror) and the base leg and segments (in trim_dac) lay in
       two arrays around their own centres, so a linear gradient did not
       cancel between input and output, and 16 of the 18 row ends of
       trim_dac held no dummy. With the DAC cell 5 um above the mirror cell,
       a threshold gradient of 1 uV/um along y moved the gain by -653 ppm
       by hand and -649 ppm in a second simulation
     - medium
     - trim_dac is now the one output array: the input leg, the base leg and
       the segments around one centre in one n-well ring, a dummy at both
       ends of every row, one set of column lines and both cascodes, in an
       order that arrange() writes from the counts (trim_dac datasheet,
       Sections 1 and 5). The block's schematic uses it, and cascode_mirror
       left the block. The centroid check lets a one-unit group and another
       odd group lie apart by the sum of their allowances
     - tests/test_trim_dac.py and tests/test_gradient.py. ``make
       centroids`` reads 7 groups of 286 units on the centre (input leg
       0.034 um and bit 0 4.625 um off in x, as their counts allow); the
       same gradient leaves +0.64 ppm along x and 0.00 ppm along y by hand
       (+0.77 ppm and +0.02 ppm simulated, code 0). The planted fault
       centroid_swap still names trim_dac
   * - G9. Leg names were compared with case, while SPICE folds it. The legs
       [["pi", 4], ["PI", 4]] and [["PI", 4], ["vdd", 4]] were accepted, and
       the second wrote a drain that the netlist shorts to VDD while the
       layout draws it apart. A leg named PDUMMY repeated the dummies'
       instance names
     - high
     - leg names are compared folded, with each other and with VDD, G, CP,
       OUT and GND (ground in ngspice), and Q must be spelled in capitals.
       Leg units are written with the prefix MPL and the dummies with MPDUMMY
     - tests/test_cascode_mirror.py: test_bad_legs (each folded clash,
       refused naming cascode_mirror.legs), test_instance_names_differ_without_case,
       and the files mirror_leg_case.toml and mirror_leg_port_case.toml in
       tests/cases, refused with exit 2 and nothing written
   * - H1. A random draw of parameter sets found two sets that every check
       accepted and the build stopped on with a layout error (exit 1):
       cascode_mirror with unit_w = 0.42 um, drawn 0.84 um wider than
       predicted, and trim_dac with switch_w = 0.42 um, drawn 0.025 um
       taller. Two scratch sweeps of device.generate against device.outline
       at commit b424d03 (W = 0.42 um to 0.53 um at four lengths and 1 to 3
       fingers, and W = 0.47 um to 10 um at three lengths and 1, 4 and 16
       fingers, both models) drew the pfet 0.84 um wider than its outline up
       to W = 0.47 um and the nfet taller by 0.47 um - W up to W = 0.46 um,
       and every wider finger on its outline
     - medium
     - device.outline now predicts the narrow outlines (0.605 um of n-well
       at each side of a pfet under 0.48 um, and an nfet under 0.47 um
       taller by half the shortfall), for the block's own devices. The
       primitives refuse what has not been through DRC and LVS: the floors
       of cascode_mirror.unit_w (per finger) and trim_dac.switch_w are now
       0.48 um and 0.47 um, the narrowest widths of the plain outline. The
       other width keys already start higher (trim_dac.unit_w 0.5 um, the
       cascode and quad fingers 1.5 um)
     - tests/test_magic.py draws both models at 0.42 um and on both sides of
       the change against the outline, and test_narrow_outline_by_hand
       holds four outlines to a hand sum. mirror_narrow_unit.toml and
       dac_narrow_switch.toml in tests/cases, one grid below the floors, are
       refused naming the key, and the sets at the floors build
   * - I1. The datasheet gave settling and gain without conditions; read
       otherwise, each misses
     - low
     - Multiplier/divider datasheet, Section 4, names the step bench's
       conditions, what lengthens settling, and the gain row's corners
     - none; a document change
   * - J1. HVI ended 0.125 um beyond the p+ tap ring of substrate nfets,
       short of the 0.18 um of diff/tap.22, in guard_ring_ptap and in the
       block's ring of substrate nfets; the sign-off's DRC passed both
     - high
     - the ptap ring's HVI reaches 0.18 um beyond its tap (Guard ring
       datasheet, Section 2), and the HVI check measures the rule on every
       built GDS
     - tests/test_hvi_check.py; ``make hvi`` and fault hvi_tap, both passed
       in the run of f59460b. The moved cells of row 3 gave a new Monte Carlo
       draw (K1)
   * - K1. The mismatch model put the gain row's tail at ss_cold on 1.5 %,
       so the verdict followed the draw
     - high
     - the trim aims at ln k = -1.05 ln G and measures a neighbour code
     - tests/test_model.py; CI run of ae31a13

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

The hand-sizing figures of the table are those of Hand sizing of the
multiplier/divider, which ``python3 -m ensemble_loops.muldiv.sizing --doc
doc/sizing.md`` wrote on 2026-12-23 from ngspice 45 runs of the kit's models,
and which a unit test regenerates and compares on every CI run.

The bench figures are those of a whole ``signoff run signoff/muldiv.toml`` on
the schematic netlist of the block, on 2026-12-23 at commit b390c9f, with the
nine-row mirror and its 18 dummies (lock, drc, lvs, pex and faults passed, spec
open only for the missing layout). They are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - row
     - worst
     - where
   * - transfer_error
     - 2.07 %
     - ss_cold
   * - gain_error
     - 1.488 %
     - ss_cold, sample 5, every one of the 120 samples at most 1.5 % (F5)
   * - supply_current
     - 7.31 uA
     - ff_hot
   * - settling
     - 4.92 us
     - ss_hot (4.84 us at ff_hot)
   * - line_change
     - 0.12 %
     - ss_cold
   * - trim_recovery
     - 0.26 %
     - tt, I_C scaled by 0.95 (0.16 % with 1.05)

The faults check of the same run read each fault's row against that row of
the clean run as below. It took 152 s on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - fault
     - row
     - clean
     - planted
   * - quad_wide
     - transfer_error
     - 2.07 % (ss_cold)
     - 26.45 % (ss_cold), every corner past 5 %
   * - trim_sign
     - trim_recovery
     - 0.26 % (I_C by 0.95)
     - 6.47 % (I_C by 0.95), 3.66 % (by 1.05)
   * - dac_bits
     - transfer_error
     - 2.07 % (ss_cold)
     - 11.49 % (ss_cold), 3 of 5 corners past 5 %

The tests that read that run compare its Monte Carlo with the mismatch model as
below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - corner
     - codes that differ
     - sigma(ln G), Monte Carlo over model
     - worst residual
   * - tt
     - 0 of 40
     - 2.292 % over 2.037 % (1.13)
     - 0.000 %
   * - ss_cold
     - 0 of 40
     - 2.278 % over 2.025 % (1.13)
     - 0.451 % (sample 3), past 0.3 % (F5)
   * - ff_hot
     - 0 of 40
     - 2.303 % over 2.047 % (1.13)
     - 0.239 % (sample 3)

The CI time of R10 and S3 is that of ``.ci/run`` on a clean clone of commit
932a053 beside a copy of the specification, with an empty HOME, on two cores
(``taskset -c 0,1``) on 2026-12-23: 1103 s in ``make test``, 340 s of it in the
438 unit tests, 562 s in the spec check, which ran 120 Monte Carlo samples and
the other benches at five corners, 147 s in the faults check and 48 s in the
tests that compare the Monte Carlo with the mismatch model. Only the muldiv
configuration exists so far, so the library and the ADC share its run.

The budget sum of S3 was taken from the table of per-run budgets in ensemble-loops
architecture, Section 10 (Build and CI): 16 min of Monte Carlo, 8.75 min of benches, 16 min
for a second Monte Carlo under trim_sign, 2.5 min for the two transfer faults,
2 min for the two command faults and 10 min of build and layout checks.
