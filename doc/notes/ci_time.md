# CI time

The figures come from `.ci/run` in a fresh clone of commit f7efdbd with an empty HOME, which ran
`signoff run signoff/artpulse.toml -j 8` on eight cores, started at 16:34 on 2026-12-21. For its
first six minutes the four benches of the crossing fast_hot_low shared the machine. A run's
time is the time from the birth of its `run.log` to its `post.log`, so it includes no waiting for
a free slot.

| bench | runs | core-minutes | longest run (minutes) | previous whole run | plan's target |
|---|---|---|---|---|---|
| prbs_ook | 6 | 66.5 | 13.0 (fast_cold) | 58 (five runs) | |
| prbs_ppm | 5 | 92.0 | 22.6 (fast_cold) | 97 | |
| prbs_ook, prbs_ppm together | 11 | 158.5 | | 155 | 80 |
| tap_timing | 5 | 23.3 | 6.4 (slow_cold) | 27 | 10 |
| tap_mismatch | 30 | 61.8 | 2.3 | 116 | 30 |
| impulse | 5 | 32.8 | 7.7 (fast_cold) | 60 | 20 |
| energy | 1 | 3.3 | 3.3 | 24 | 6 |
| powerdown | 5 | 2.9 | 0.7 | 15 | 5 |
| wakeup | 5 | 35.5 | 8.8 (fast_cold) | 100 (every run at its cap) | 25 |
| ppm_range | 5 | 10.1 | 2.2 | 23 | 10 |
| fault ng_driver_width (impulse at typical) | 1 | 6.2 | 6.2 | | 20 (all faults) |
| delay_line configuration (DRC, LVS, extraction, its row) | 3 | about 1 | 0.5 | | 5 |
| whole run | 71 | about 335 | | about 520 | about 240 |

The previous whole run is the in-project run of commit 5ffb2b4, with 9 to 16 simulations on the
eight cores. The wall time of this `.ci/run` was 3,320 s (55 minutes), tests, netlists and layout
included.

The whole run is still over the plan's 240 core-minutes, and the PPM runs (18 to 23 minutes) and
the OOK runs (9 to 13 minutes) take most of it.
With eight simulations on eight cores every run is slower than alone: one Newton iteration of the
whole transmitter costs about 18 ms on a quiet machine and 27 ms on a full one, so the same run
reads about a third lower with fewer jobs. Both stay listed in `signoff/pending` (ci_time).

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

## Tried and not kept

- KLU. With the same starting state its waveforms matched Sparse 1.3 within 1e-4 ps on
  `tap_timing` in two thirds of the time, and an `impulse` run within 0.03 mV in three quarters.
  But its operating points failed on `impulse` and `prbs_ppm` at typical (gmin stepping, source
  stepping and the transient operating point all gave up), and it refuses a `.nodeset` ("KLU
  mode cannot create a new element").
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

## What is left

The PRBS benches take about half of the run, and the PPM runs are the longest. A PPM period with
its doublet costs about 1,400 iterations at reltol 1e-3, most of them while the pulses ring
through the lumped line and while both trigger edges run down the delay line, and 32 symbols
need 35 periods. Not tried yet: a shorter stimulus for the VPPM = 0 row, and firing taps 1 and
10 in the same period of `impulse`, which would halve it if the two pulses, 900 ps apart at OUT,
are shown not to disturb each other.
