# CI time

The figures come from two runs of `.ci/run`, each in a fresh clone with an empty HOME, which ran
`signoff run signoff/artpulse.toml -j 8` on eight cores on 2026-12-21: commit fd53240, started
at 20:52, and commit 0f4f5e5, started at 22:09. The two commits run the same decks and cells
(0f4f5e5 changes only a test helper, two block testbenches outside CI and docs). A run's time
is the time from the birth of its `run.log` to its `post.log`, so it includes no waiting for a
free slot.

| bench | runs | core-minutes, 0f4f5e5 | longest run, 0f4f5e5 (minutes) | core-minutes, fd53240 | longest run, fd53240 | f7efdbd | plan's target |
|---|---|---|---|---|---|---|---|
| prbs_ook | 6 | 42.9 | 8.6 (fast_cold) | 50.9 | 10.2 | 66.5 | |
| prbs_ppm | 5 | 60.1 | 14.4 (fast_cold) | 68.1 | 16.0 | 92.0 | |
| prbs_ook, prbs_ppm together | 11 | 103.0 | | 119.0 | | 158.5 | 80 |
| tap_timing | 5 | 17.7 | 4.4 (slow_cold) | 18.8 | 4.5 | 23.3 | 10 |
| tap_mismatch | 30 | 37.8 | 1.5 | 42.9 | 1.7 | 61.8 | 30 |
| impulse | 5 | 24.8 | 5.8 (fast_cold) | 26.1 | 6.2 | 32.8 | 20 |
| energy | 1 | 2.4 | 2.4 | 2.6 | 2.6 | 3.3 | 6 |
| powerdown | 5 | 2.2 | 0.6 | 2.2 | 0.6 | 2.9 | 5 |
| wakeup | 5 | 27.0 | 6.6 (fast_hot) | 29.5 | 7.1 | 35.5 | 25 |
| ppm_range | 5 | 7.6 | 1.9 | 8.6 | 1.8 | 10.1 | 10 |
| fault ng_driver_width (impulse at typical) | 1 | 4.4 | 4.4 | 5.4 | 5.4 | 6.2 | 20 (all faults) |
| delay_line configuration (DRC, LVS, extraction, its row) | 3 | 1.0 | 0.5 | 1.5 | 0.5 | about 1 | 5 |
| whole run | 71 | 228.0 | 14.4 | 256.6 | 16.0 | about 335 | about 240 |

The wall time of `.ci/run` was 2,280 s (38 minutes) for 0f4f5e5 and 2,554 s (43 minutes) for
fd53240, tests, netlists and layout included.

The run of 0f4f5e5 fits the plan's 240 core-minutes and keeps every run under 15 minutes, but
the run of fd53240, with the same decks, did neither (256.6 core-minutes, 16.0 minutes for PPM
at fast_cold). The spread between the two is about 12%, and its cause was not traced. Whether
other work shared the machine during the first minutes of the fd53240 run was not recorded. So
the budget is met by less than the spread, and it stays listed in `signoff/pending` (ci_time).
The benches that did not change since f7efdbd (`tap_timing`, `impulse`, `wakeup`, `ppm_range`)
also ran 15 to 25% faster than in that run, in which the crossing runs shared the machine for
the first minutes. One Newton iteration of the whole transmitter costs about 18 ms on a quiet
machine and 27 ms on a full one, so the same runs read lower with fewer jobs.

## What took time out

Each change was measured on copies of the run decks before it was kept.

- Operating point. `benches/harness.inc` includes `benches/nodeset.inc` (`make nodeset`), the
  awake part at rest at typical as fractions of VDD. The operating point of an awake deck took 9
  to 11 s at typical, slow_hot and both fast corners, against 60 to 90 s of gmin stepping (2,500
  to 3,700 iterations), and about 47 s at slow_cold as before. The mismatch deck goes straight to
  source stepping, 374 against 3,396 iterations on seed 1, because gmin stepping failed on 21 of
  the 30 parts and then source stepping converged.
- First trigger edge. The splitter's select flops start cleared (`.ic`), so period 0's edge
  stays out of the line, as the decks intended: 255 fewer of 2,753 time points in `tap_timing`
  at typical.
- Step limits where nothing moves. `impulse` and `tap_mismatch` run with a 50 ps step limit
  (peaks within 0.01 mV, delays within 0.5 ps, seed 1's spacings within 0.2 ps against 10 ps),
  `powerdown` with 5 ns steps (same currents), and `energy` with 100 ps.
- Tolerances by figure. `energy` (an integral, 23.54 against 23.49 pJ), `ppm_range` (offsets
  within 1.5 ps) and `wakeup` (both lobes against their own last peak in the same run) run at
  reltol 1e-3. `energy` counts one period of each polarity, and `wakeup` ends 120 ns after release.
- TRIG high for 1.0 ns in the PRBS benches, so the falling edge runs down the line while the
  doublet still rings: 11% fewer iterations on a twelve-period PPM copy at typical, the same
  slots and peaks within 0.5 mV. The mismatch deck's period 0 is 3 ns with TRIG high for 1 ns
  (7% fewer iterations on seed 1, spacings within 0.02 ps).

## Tried and not kept

- trtol 20 on the PRBS decks. It took 21% fewer iterations on the first 30 ns of `prbs_ppm` at
  typical with the doublet within 2.4 mV, but in a whole run it brought three late PPM symbols at
  fast_hot and one at fast_cold 86 ps early, into the early slot. With trtol 12 the same
  fast_hot deck gave no slot error and the same 220 ps offset as before.
- Looser tolerances on the timing decks. At reltol 1e-3 the spacings of a mismatch part moved by
  up to 0.9 ps, `tap_timing`'s first delay by 6 ps and tap 1's peak on `impulse` by 4%. At reltol
  3e-4 the spacings still moved by up to 0.6 ps and the worst part's sigma fell from 4.40 to
  4.22 ps. Those decks stay at 1e-4.
- Other settings on the first 30 ns of `prbs_ppm` at typical: reltol 2e-3 and trtol 30 moved
  the first 40 mV crossing by 26 to 30 ps; chgtol 1e-13 by 50 to 60 ps; a 200 ps or 1 ns step
  limit and abstol 1e-10 with vntol 1e-5 changed the iterations by 3% or less; itl4 changed
  nothing.
- Trapezoidal integration on the twelve-period PPM copy: 15,385 iterations at trtol 12 and
  21,776 at trtol 7, against 12,834 with gear. Gear with maxord=3 changed nothing.
- The operating-point guesses on the mismatch deck (with the core's node names): the same
  4,437 iterations and a slower start. EN and GATE high from the operating point, with the
  select flops set by `.ic`: 26% fewer transient iterations, but the operating point took 655
  against 251 iterations, which left 6%.

## Where the time goes

A copy of the `prbs_ppm` deck at typical, stopped after twelve periods (nine symbols), was run
with ngspice's statistics on. One Newton iteration of the whole transmitter is a load of about
1,500 PSP devices into 5,374 equations, and 78% of the time is that load, so the cost is set by
the number of iterations. A symbol's period took about 260 accepted time points: about 130 while
the doublet forms and rings through the line (steps of 5 to 10 ps), 45 while the rising edge
runs on through taps 4 to 10 (about 18 ps), and 80 while the falling trigger edge runs down the
line (20 to 24 ps). A quarter of the steps were rejected, and each took 4.2 iterations. A whole
PPM run of 35 periods is therefore about 49,000 iterations, which is 15 minutes at the 18 ms of
a quiet machine and 22 minutes at the 27 ms of a full one. The OOK runs cost about 60% of that,
since a zero sends no edge down the line.

None of that is idle time that a deck could leave out. Each PRBS row asks for 32 symbols, and
the row at VPPM = 0 does as well, so a shorter stimulus is not an option. Firing taps 1 and 10
in one period of `impulse` would halve that bench, but tap 10's pulse would no longer be a
single tap's, so it was not done.

## This pass

Each change was measured on copies of the run decks on the cells of a175566, with ngspice's
`rusage all`. The analysis time is CPU time with three other workers on the machine, so only
the pairs that ran side by side are compared.

| bench at typical | transient iterations, before and after | analysis time (s), before and after | figures after, against before |
|---|---|---|---|
| `prbs_ook` | 23,148 and 23,150 | 268.5 and 229.6 | the same slots, early delay and lobes (within 1e-5 mV) |
| `prbs_ppm` | 38,495 and 38,495 | 372 and 307 (wall time) | the same slots, offset and lobes (within 1e-5 mV) |
| `impulse` | 15,486 and 15,622 | 162.0 and 134.1 | peaks within 0.04 mV, delays within 0.4 ps, spacing 100.17 and 100.21 ps |
| `tap_timing` | 10,285 and 9,422 | 113.1 and 89.6 | spacings within 0.02 ps, mean 99.888 and 99.887 ps |
| `tap_mismatch`, seeds 1 and 2 | 3,868 and 3,814, both unchanged | 40.4 and 36.4, 44.5 and 36.0 | the same sigmas (2.8994 and 2.1836 ps) |
| `energy` | 7,882 and 7,883 | 81.7 and 68.7 | 24.046 pJ both |

At slow_cold, whose operating point is the hard one, `impulse` went through gmin stepping with
either solver (1,844 iterations with Sparse, 2,113 with KLU), then took 15,214 and 15,189
transient iterations in 210.8 and 175.0 s, with peaks within 0.02 mV and delays within 0.2 ps.
There `tap_timing` took 12,086 and 11,268 transient iterations in 182.8 and 135.5 s, with the
mean spacing at 99.809 ps in both and the spacings within 0.01 ps.
`prbs_ppm` with KLU at slow_cold went through gmin stepping as well (2,401 iterations), then
took 34,294 transient iterations and gave no slot error and a 493.02 ps offset (493 ps in the CI
run of fd53240). With KLU the operating points of `prbs_ook`, `prbs_ppm` and `impulse` at
slow_hot, fast_cold and fast_hot, in copies stopped after the operating point, converged with
no stepping in 13 to 48 iterations. The committed `tap_timing` at fast_hot reads 100.44 ps
against 100.43 ps in that CI run.

Kept:
- KLU (`.option klu` in each deck above). Its operating points had failed because KLU can hold a
  node with `.nodeset` only through that node's own diagonal entry in the matrix. The line's far
  end is joined by an inductor and the kit's resistor alone and has none, so ngspice stopped
  with "out of memory". `benches/nodeset.tcl` now leaves that node out, and the operating point
  of `prbs_ppm` converges in the same 10 iterations with either solver. KLU takes the same time
  points. The device load is 82 to 91% of the analysis, so KLU saves only the factor and solve
  time, which falls from about 15% to 5% of it. The power-down deck keeps the default solver,
  because its operating point in power-down took 2,485 iterations with KLU against 1,122 and
  settled in a state that draws 1.2% more. The wake-up deck was not changed.
- `tap_timing` sends its first edge at 0.3 ns, and its period 0 lasts 3 ns with TRIG high for
  1 ns, as in the mismatch deck. The 3.7 ns left out ran at the 10 ps step limit.
- Row `ook_slots_vppm_zero` is counted at TOUT by `ook_vppm_zero`, which runs the splitter with
  the delay line and TOUT's wire load, as `ppm_range` does, on the PRBS stimulus with VPPM at
  VSS and MODE low. VPPM reaches the splitter alone, and the whole-transmitter run at VPPM = 0 was
  a sixth `prbs_ook` run (about 7 core-minutes). The new bench runs at typical and at slow_cold,
  where the late trigger falls last, and took 16,439 and 16,315 transient iterations in 50.0 and
  42.9 s there, with no slot error. In a copy of that run at typical with MNFIX's gate tied to VSS,
  which takes away the fixed bias of case P2 in the Design review, it counted 15 errors, one
  for each of the 15 ones.

Tried and not kept:
- A 50 ps step limit on `tap_timing` took 2% fewer iterations but moved the first delay by 0.4 ps
  and the spacing sigma from 1.62 to 1.89 ps. A 20 ps limit took as many iterations as 10 ps.
- Reltol 1e-3 with trtol 0.7 on `tap_timing`, which keeps the truncation tolerance and loosens
  only the Newton test: 5% fewer iterations.
- On `impulse`, a period 0 of 3 ns took 1% fewer iterations, and TRIG high for 1 ns in periods 1
  to 3 as well took 4% fewer. The polarity skew read 2.82, 2.55, 2.63 and 2.39 ps in these four
  runs, which is its noise.
- TRIG high for 1 ns in period 1 of `tap_timing`: 2% fewer iterations, with the odd-even skew
  0.08 ps higher.
- KLU on `ppm_range`, which holds the splitter and the delay line alone: 45.9 s against 48.7 s
  with Sparse at typical, but 49.3 s against 46.5 s at slow_cold, so no gain.

## Attempts against the budget

The budget has had four passes. The first took the whole run from about 620 to about 520
core-minutes (each corner's table value instead of a search in CI, shorter decks). The second
took it to about 335 (operating-point guesses, the first trigger edge kept out of the line,
step limits and tolerances by figure). The third took it to 257 and 228 in two runs of the
same decks, of which perhaps 50 core-minutes came from a quieter machine. The fourth (This
pass) takes about 15% off every bench but `wakeup`, `powerdown` and `ppm_range` by the ratios
above and replaces a PRBS run with two short ones, which would bring the 201 core-minutes of the
benches other than `wakeup` in 0f4f5e5 to about 168, and the whole run to about 195. That is an
estimate from single runs, not a CI run, and it is still above the 160 core-minutes that two
cores give in 80 minutes.

What is left is set by the iterations that 32 symbols at 200 MHz need and by the load of each
iteration (see Where the time goes). In the extracted delay line (the netlist that signoff
wrote for `prbs_ppm` at typical on a175566) each finger and dummy is its own device: 334
devices, of which 16 have every terminal on a supply, against 156 distinct sets of terminals
and length. Merged, the transmitter would load about 1,340 devices instead of 1,520, which
would be about 12% less on every deck that holds the line.
