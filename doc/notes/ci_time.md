# CI time

The figures come from the first whole run of release 0.2: `.ci/run` in a fresh clone of commit
880e9e9 with an empty HOME, on eight cores, started at 04:48 on 2026-12-21. A run's time is the
time between its deck being written and its last file in `build/signoff/artpulse/spec/`, so it
includes waiting for a core and reads high where eight runs shared the machine. That run
simulated with VPPM floating (fixed in the next commit), and eleven runs stopped at their
operating point (`energy` at typical, `impulse` at fast_cold, `prbs_ook` at fast_cold, `wakeup`
at slow_cold and slow_hot, and six `tap_mismatch` parts), so those runs count for less than a
whole run would.

| bench | runs | core-minutes | longest run (minutes) | release 0.1 | plan's target |
|---|---|---|---|---|---|
| prbs_ook, prbs_ppm | 10 | 182 | 34.8 (prbs_ppm) | 85 | 80 |
| tap_timing | 5 | 32 | 9.0 | 92 | 10 |
| tap_mismatch | 30 | 102 | 4.6 | 200 | 30 |
| impulse | 5 | 40 | 10.9 | 21 | 20 |
| energy | 1 | 2 (stopped at its operating point) | 2.2 | 13 | 6 |
| powerdown | 5 | 11 | 2.5 | 5 | 5 |
| wakeup | 5 | 6 (two stopped at their operating point) | 2.3 | over 60 | 25 |
| ppm_range | 5 | 11 | 2.4 | 29 | 10 |
| whole artpulse configuration | 66 | about 390 | | about 620 | about 240 |

The whole run is over the plan's 240 core-minutes. The PRBS benches are now the largest item and
cost twice what release 0.1's did, because the wider pulses of the new impulse generator and the
larger delay line keep the line ringing for longer. One transient of the tap deck takes about
five minutes at the fast corners on a quiet machine, against three at typical.

The changes that took time out: `ppm_range` runs the splitter with the delay line alone (1.2
against 5.8 minutes at typical, same offsets within 0.1 ps), `tap_mismatch` runs the core
without the line in one period (1.6 against 3.6 minutes a part), the tap search left CI for
`make tune`, `energy` counts two pulses of each polarity, and `wakeup` runs 140 ns with a 100 ps
step limit (the same peaks as 20 ps within 0.2% on the first 60 ns, in 15% less time).
