# CI time

CI stops at 120 minutes and may run on two cores, so the budget is the wall time of `.ci/run` on a fresh clone with two cores, within 100 minutes once release 0.3 adds the model, the sequencer and two faults. The cost of a deck is its number of Newton iterations, each a load of about 1,520 PSP devices, so a deck should spend time points only on edges and pulses.

## Two-core run

`.ci/run` in a fresh clone of 183b185 with an empty HOME, pinned to cores 0 and 1 (`taskset -c 0,1`, so `make check` ran `signoff run -j 2`) with no other simulation on the machine, started at 22:15 on 2026-12-22. It passed, with a wall time of 6,245 s (104.1 minutes), tests, netlists, layout and both configurations included, which is over the budget (listed as `ci_time`). `signoff run signoff/artpulse.toml` took 6,036 s and ended SIGNOFF OPEN with every failing item on the open list, and `signoff/delay_line.toml` ended SIGNOFF PASS. A run's time is the time from the birth of its `run.log` to its `post.log`.

| bench | runs | core-minutes, two-core run of 183b185 | longest run (minutes) | core-minutes, two-core run of fecfd6f |
|---|---|---|---|---|
| prbs_ook | 5 | 16.6 | 3.8 (fast_hot) | 19.9 |
| prbs_ppm | 5 | 33.1 | 8.9 (fast_cold) | 32.9 |
| tap_timing | 5 | 10.1 | 2.7 (slow_cold) | 9.1 |
| tap_mismatch | 30 | 22.2 | 0.9 | 20.5 |
| impulse | 5 | 78.0 | 19.4 (fast_cold) | 14.1 |
| polarity | 1 | 2.6 | 2.6 | |
| energy | 1 | 1.4 | 1.4 | 1.2 |
| powerdown | 5 | 1.4 | 0.4 | 1.7 |
| wakeup | 5 | 21.4 | 5.0 (fast_hot) | 23.3 |
| wakeup_short | 2 | 8.3 | 4.4 (fast_hot) | 8.2 |
| ppm_range | 5 | 4.0 | 0.9 | 3.8 |
| ook_vppm_zero | 2 | 1.5 | 0.8 | 1.2 |
| fault ng_driver_width | 1 | 2.5 (polarity at typical) | 2.5 | 2.5 (impulse at typical) |
| delay_line configuration | 3 | about 0.7 | 0.4 | about 0.8 |
| whole run | 75 | about 204 | 19.4 | about 139 |

The impulse bench fires each of the ten taps alone in each polarity, twenty trigger periods where it fired taps 1 and 10 in four. A period costs some 700 time points at slow_hot and 1,000 at fast_cold, because both trigger edges run through the splitter, the ten stages and the ten generators' front ends at a few picoseconds a step, and only about 40% of it belongs to the pulse itself (a copy with no tap enabled took 2,951 time points against 4,517 for four firings at fast_cold). Firing two taps 500 ps apart in one period would halve it, but a pulse's tail is still 1 to 3 mV high 350 to 650 ps after its peak at slow_hot, so the taps would no longer be alone. Looser settings moved the peaks too far for a row with about 1 mV of margin: reltol 1e-3 by up to 3.6 mV and 36 ps, reltol 3e-4 by 1.2 mV, and trtol 12 or reltol 2e-4 by up to 1.7 mV at fast_cold. The polarity row and its planted fault run a short deck of their own (`benches/polarity.sp`, taps 1 and 10), so the fault still costs one short run.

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
