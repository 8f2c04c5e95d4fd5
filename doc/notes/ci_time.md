# CI time

The figures come from `signoff run signoff/artpulse.toml -j 7` on commit 5ffb2b4 (the
second-pass cells with the searched tuning table), in the project folder on eight cores,
started at 10:08 on 2026-12-21. A run's time is the time from the birth of its `run.log` to
its `post.log`, so it includes no waiting for a free slot. Other simulations shared the machine
for most of that run (the 500 and 250 MHz PPM runs and the wake-up bench at five corners), with
9 to 16 simulations on the eight cores, so every figure reads high by up to about two times.

| bench | runs | core-minutes | longest run (minutes) | first whole run of release 0.2 | plan's target |
|---|---|---|---|---|---|
| prbs_ook | 5 | 58 | 13.6 (fast_cold) | | |
| prbs_ppm | 5 | 97 | 24.2 (fast_cold) | | |
| prbs_ook, prbs_ppm together | 10 | 155 | | 182 | 80 |
| tap_timing | 5 | 27 | 6.3 (typical) | 32 | 10 |
| tap_mismatch | 30 | 116 | 5.2 | 102 | 30 |

| impulse | 5 | 60 | 14.5 (fast_cold) | 40 | 20 |
| energy | 1 | 24 | 24.4 | 2 (stopped at its operating point) | 6 |
| powerdown | 5 | 15 | 3.3 (fast_cold) | 11 | 5 |
| wakeup | 5 | 100 | 20 (every run reached the cap) | 6 | 25 |
| ppm_range | 5 | 23 | 5.4 (fast_cold) | 11 | 10 |
| whole artpulse configuration | 66 | about 520 | | about 390 | about 240 |

The `prbs_ook` run at VPPM = 0 and the fault were still running when this was written.
The whole run is well over the plan's 240 core-minutes, the PPM runs are over 15 minutes each,
and the wake-up bench does not finish at all: with the second-pass delay line the taps fire
from the first periods after PD falls, so its fourteen doublet periods at reltol 1e-4 cost more
than a PRBS run at 1e-3, while in the first pass the line stalled and the run took 2.3 minutes.
All of this stays listed in `signoff/pending` (ci_time and wakeup_time).

## What took time out

The changes of this release, measured in Newton iterations on copies of the run decks at
typical (doc/notes/top_level.md, Simulation time), because seconds on a shared machine are not
comparable:

- The PRBS benches run at reltol 1e-3 with trtol 12 and a 100 ps step limit, 30% fewer
  iterations than reltol 1e-3 alone on the first 42 ns of `prbs_ppm`.
- The tap, mismatch and impulse decks stop before the last trigger edge falls, and GATE opens
  during period 0, so that period's edge never enters the line. The mismatch deck went from
  8,770 to 5,506 iterations, and the tap and impulse figures did not move by more than 0.05 ps
  and 0.02 mV.
- No bench carries a shunt any more, and gmin stepping converges on the second-pass cells, so
  the operating point no longer falls back to source stepping.

From the first release 0.2 run, `ppm_range` runs the splitter with the delay line alone, the
mismatch parts run on the core without the line in one period, the tap search left CI for
`make tune`, `energy` counts two pulses of each polarity, and `wakeup` runs 140 ns with a 100 ps
step limit.

## What is left

The PRBS benches are the largest item. A PPM period with its doublet costs about 1,300
iterations at reltol 1e-3, most of them while the pulses ring through the lumped line and while
both trigger edges run down the delay line, and 32 symbols need 35 periods. trtol 20 would take
another quarter off, but it lowered the doublet's first lobe by up to 12% and delayed it by up
to 16 ps on the 42 ns test, so it was not adopted without a whole run at every corner. The
mismatch parts took about twice the time that their iteration count suggests, because they ran
while the PRBS runs and the extra simulations held every core.
