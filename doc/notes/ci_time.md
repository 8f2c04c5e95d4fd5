# CI time

CI stops at 120 minutes and may run on two cores, so the budget is the wall time of `.ci/run` on a fresh clone with two cores, within 80 minutes now and 100 minutes once release 0.3 adds the model, the sequencer and two faults. The cost of a deck is its number of Newton iterations, each a load of about 1,520 PSP devices, so a deck should spend time points only on edges and pulses.

## Two-core run

`.ci/run` in a fresh clone of fecfd6f with an empty HOME, pinned to cores 0 and 1 (`taskset -c 0,1`, so `make check` ran `signoff run -j 2`) with nothing else on the machine, started at 05:04 on 2026-12-22. It passed, with a wall time of 4,301 s (71.7 minutes), tests, netlists, layout and both configurations included. `signoff run signoff/artpulse.toml` took 4,101 s and ended SIGNOFF OPEN with every failing item on the open list, and `signoff/delay_line.toml` ended SIGNOFF PASS. A run's time is the time from the birth of its `run.log` to its `post.log`.

| bench | runs | core-minutes, two-core run of fecfd6f | longest run (minutes) | core-minutes, eight-core run of 0f4f5e5 |
|---|---|---|---|---|
| prbs_ook | 5 | 19.9 | 4.4 (fast_cold) | 42.9 (6 runs) |
| prbs_ppm | 5 | 32.9 | 7.9 (fast_cold) | 60.1 |
| tap_timing | 5 | 9.1 | 2.2 (slow_cold) | 17.7 |
| tap_mismatch | 30 | 20.5 | 0.7 | 37.8 |
| impulse | 5 | 14.1 | 3.5 (fast_cold) | 24.8 |
| energy | 1 | 1.2 | 1.2 | 2.4 |
| powerdown | 5 | 1.7 | 0.4 | 2.2 |
| wakeup | 5 | 23.3 | 5.5 (fast_cold) | 27.0 |
| wakeup_short | 2 | 8.2 | 4.2 (fast_hot) | |
| ppm_range | 5 | 3.8 | 0.8 | 7.6 |
| ook_vppm_zero | 2 | 1.2 | 0.6 | |
| fault ng_driver_width (impulse at typical) | 1 | 2.5 | 2.5 | 4.4 |
| delay_line configuration | 3 | about 0.8 | 0.4 | 1.0 |
| whole run | 74 | about 139 | 7.9 | 228.0 |

The same decks read far fewer core-minutes on two quiet cores than on eight busy ones, because one iteration costs about 18 ms on a quiet machine and 27 ms on a full one. The eight-core figures of 0f4f5e5 come from the run recorded in release 0.2 and are not directly comparable. This pass made no eight-core run of its own. Measured by iterations and by analysis time on side-by-side copies at typical, the changes below took 6 to 17% off each deck they touched (about 16% over the benches other than wakeup), and the wake-up benches grew by about 1.8 times.

## What took time out

- KLU on the PRBS, impulse, tap_timing, tap_mismatch and energy decks (`.option klu` in each deck). Its operating points had failed because KLU holds a `.nodeset` node only through that node's own diagonal entry, and the line's far end, joined by an inductor and a resistor alone, has none. `benches/nodeset.tcl` leaves that node out. KLU takes the same time points, with figures within 2e-5 mV on the PRBS decks, 0.04 mV and 0.4 ps on impulse and 0.02 ps on tap_timing, and saves only the factor and solve time, since the device load is 82 to 91% of the analysis.
- `tap_timing` sends its first edge at 0.3 ns with a 3 ns period 0 (8% fewer iterations at typical with KLU, spacings within 0.02 ps).
- The OOK case at VPPM = 0 is counted at TOUT on the splitter and the delay line (`ook_vppm_zero`, 16,439 iterations at typical) instead of a sixth whole-transmitter PRBS run.
- Kept from earlier passes: operating-point guesses (`make nodeset`), the splitter's select flops cleared by `.ic`, step limits of 50 ps on impulse and tap_mismatch, 5 ns on powerdown and 100 ps on energy, reltol 1e-3 on energy, ppm_range and the PRBS and wake-up decks, one period of each polarity for energy, TRIG high for 1.0 ns in the PRBS decks, and the mismatch parts on the core without the line.

## Tried and not kept

- KLU on powerdown (its operating point took 2,485 against 1,122 iterations and settled 1.2% higher) and on ppm_range (6% faster at typical, 6% slower at slow_cold).
- A 50 ps step limit on tap_timing (2% fewer iterations, the first delay moved by 0.4 ps and the sigma from 1.62 to 1.89 ps), and reltol 1e-3 with trtol 0.7 there (5% fewer).
- Trtol 20 on the PRBS decks (three late symbols at fast_hot landed in the early slot), trapezoidal integration (15,385 against 12,834 iterations on a twelve-period copy), reltol 1e-3 or 3e-4 on the timing decks (spacings moved by up to 0.9 ps), and reltol 2e-3 or a 500 ps step limit on the wake-up decks (peaks moved by up to 12% and 2%).
- A line model whose Q falls above 5 GHz (about 20% fewer time points on prbs_ppm, but the doublet peak moved by 15 to 24%).

## Where the time goes

A PPM symbol takes about 260 accepted time points: about 130 while the doublet forms and rings through the line, 45 while the rising edge runs on through taps 4 to 10 and 80 while the falling trigger edge runs down the line. The extracted delay line holds 334 devices, of which 16 have every terminal on a supply, against 156 distinct devices, since each finger and dummy is its own device, and the ten impulse generators are 850 of the 1,520. A generator with fewer devices, which the redesign of the switch drive is expected to give, shortens every whole-transmitter deck.

The PRBS and wake-up decks' tolerances (reltol 1e-3) cost accuracy in the pulse heights: the lobes move by up to about 8% with where the time steps fall (ppm_splitter notes, Both slots at the line input), so the row `ppm_slot_lobes` is listed, and the wake-up decks run at trtol 7 because trtol 12 failed slow_hot on one pulse. The same PPM deck at reltol 1e-4, trtol 7 and a 20 ps step limit takes about 4.5 times the iterations.
