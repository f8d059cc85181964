# Design review status

## 1. First review, R1 to R13

Each finding of the design review of the architecture is listed below with what shows it handled, or with the pending row that keeps it open. A run named here is the whole `make test` of 2026-12-22 unless stated otherwise.

| finding | status | shown by, or kept open by |
| --- | --- | --- |
| R1, checks before their inputs | handled | `make test` runs unit tests, then the build, then `signoff run`, then prints signoff/pending. The unit tests build what they read into their own temporary folders. Run: `.ci/run` on a clean clone with no build/ folder. No own check reads the build yet (the ring check is unbuilt:muldiv:ring_check) |
| R2, per-sample figures not in report.json | open | unbuilt:muldiv:model |
| R3, locked pending rows that cover nothing | handled | signoff/pending keeps only rows under which something fails. The muldiv:faults rows were dropped because those faults do not exist yet (unbuilt:muldiv:fault_*). Run: whole `signoff run signoff/muldiv.toml` with lock PASS and verdict SIGNOFF OPEN |
| R4, analog configuration with only stretch rows | open | unbuilt:adc:* and unbuilt:library:sweeps |
| R5, trim at 27 C kept at every corner | open | unbuilt:muldiv:calibration |
| R6, W/L = 25 spends the transfer row | partly handled | quad size W = 200 um, L = 2 um (W/L = 100) picked by ensemble_loops/sizing.py, with tests/test_sizing.py requiring params/translinear_quad.toml to equal the pick. The transfer bench stays open: unbuilt:muldiv:benches and muldiv:spec:transfer_error* |
| R7, wildcard pending rows | handled | signoff/pending names single rows. Run: lock check of the whole run |
| R8, low trim bits caught by some seeds only | open | unbuilt:muldiv:fault_dac_bits |
| R9, start-up and 3.0 V headroom | open | unbuilt:muldiv:benches and unbuilt:muldiv:crossings |
| R10, CI over 60 minutes | handled so far | `.ci/run` on a clean clone with an empty HOME took 28 s on 2026-12-22, 23 s of it in `make test`. The budget grows with the benches (Section 2, case 3) |
| R11, DAC residual against settling | open | unbuilt:muldiv:sizing and unbuilt:library:trim_dac |
| R12, trim span from the quad alone | open | unbuilt:muldiv:sizing |
| R13, loop drains that follow VDD | open | unbuilt:muldiv:sizing and muldiv:spec:line_change* |

## 2. Second review of the plan

The cases of the second review were read against the plan and the specification. Each case is given below in short, with its status and what was run.

| case | holds for the plan | status |
| --- | --- | --- |
| 1, a dead output reads as 0 us settling | yes | not built yet. The rule is in the description of unbuilt:muldiv:benches: the step bench prints settle_us only when the load current lies within 5 % of 100 nA before the step and of 200 nA after it, and fails otherwise |
| 2, no limit on pin voltage | yes | not built yet. The rule is in unbuilt:muldiv:sizing and unbuilt:muldiv:benches: I_A, I_B, I_C and I_OUT must stay at or below 1.6 V at VDD = 3.0 V, a bench fails above it, and the 500 nA transfer and line points are repeated with I_OUT held at 1.6 V |
| 3, CI budgets add up to 55 minutes | yes | not built yet. The rule is in unbuilt:adc:* and unbuilt:library:sweeps: those configurations are signed off on the second core beside muldiv, each in its own run folder, and each core stays under 60 minutes |

Case 2 was checked with the operating-point deck tests/cases/headroom_ss_cold.spice (ss, -40 C, VDD = 3.0 V, 500 nA), run with ngspice 45 on 2026-12-22. Two quad-size loop devices stacked with bodies tied to sources put the upper gate at 1.519 V, and a pfet_g5v0d10v5 diode (W = 20 um, L = 2 um) needs 1.166 V of V_SG. The lower device sits at 0.760 V, which agrees with the 0.759 V of the sizing sweep at the same corner. A pfet output with a low-voltage cascode therefore reaches about 3.0 V - 1.166 V - 0.2 V = 1.63 V, which a stacked loop input with a cascode exceeds. The 1.6 V limit fits one V_GS (0.76 V) plus an nfet cascode.

Case 3 was checked by summing the budget table of the architecture for one simulation at a time: 16 min of Monte Carlo, 8.75 min of benches, 16 min for the trim_sign fault, 2.5 min for the two transfer faults, 2 min for the two command faults and 10 min of build and layout checks, 55.25 min in all.
