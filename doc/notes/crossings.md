# Crossings

The five locked corners pair slow transistors with the low supply and fast ones with the high
supply. The specification's ranges also allow the pairings in between, and the passives can sit
at the opposite corner to the transistors. `make crossings` runs the transmitter's shorter
benches at three such conditions, outside CI (`benches/crossings.toml`, `benches/crossings.tcl`).
Slow and cold is the locked corner slow_cold already.

| crossing | MOS | VDD | temperature | resistors and capacitors | VTERM |
|---|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | bcs | 0.54 V |
| slow_hot_bcs | ss | 1.08 V | 85 C | bcs | 0.54 V |
| fast_cold_wcs | ff | 1.32 V | -40 C | wcs | 0.66 V |

Each crossing first finds its own 100 ps setting with the tap search of `make tune`, since the
tuning table only knows the five corners and a deck picks its value by supply and temperature
(fast_hot_low shares slow_hot's pair). The search starts from the table's value of the corner with
the same supply and temperature. Then `impulse`, `ppm_range`, `powerdown` and `wakeup` run at
that VTUNE, which between them cover every block.

## Results

Figures from `make crossings` and `tclsh benches/crossings.tcl build/crossings_fhl fast_hot_low`
on 2026-12-21, with the benches as committed in f7efdbd (schematic cells, extracted delay line).
The searches of slow_hot_bcs and fast_cold_wcs ran before the search got its bounds and its ten
steps, which they did not need. The first search of fast_hot_low without them ran below 0 V and
stopped.

| figure | limit | fast_hot_low | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|
| VTUNE of the 100 ps setting | inside the supply | 0.39651 V | 0.62446 V | 0.41959 V |
| mean tap spacing at that VTUNE | 98 to 102 ps | 100.07 | 99.97 | 100.10 |
| impulse FWHM, widest | at most 150 ps | 126.4 | 116.6 | 106.5 |
| single-tap peak, smallest | at least 80 mV | 67.6 | 74.6 | 114.5 |
| tap 10 over tap 1 | at most 1.2 | 1.51 | 1.14 | 1.13 |
| TRIG-to-pulse delay, positive less negative | at most 10 ps | 0.9 | 8.1 | 3.6 |
| switch-gate pulse over the spacing, narrowest | at least 0.6 | 1.32 | 1.63 | 1.13 |
| VDD less the IREF pin | at least 0.35 V | 0.656 | 0.549 | 0.864 |
| power-down supply current | at most 2 uA | 5.08 | 0.109 | 0.159 |
| wake-up | at most 100 ns | 42.7 | 73.0 | 32.5 |
| PPM offset at VPPM = 0 and VDD (stretch, 200 to 400 ps) | | 212 to 453 ps | 337 to 758 ps | 132 to 250 ps |

## Findings

Every block works at every crossing: the search found a 100 ps setting inside the supply, every pulse fired with the right polarity, and wake-up stays under 100 ns. The rows that miss are the rows that miss or hold narrowly at a neighbouring locked corner, and they are listed in `signoff/pending` (crossing_fast_hot_low, crossing_slow_hot_bcs).

- fast_hot_low gave the smallest and widest tap 1 pulse of any condition, which crosses nine idle taps on its way to OUT, and draws 5.08 uA in power-down against 5.79 uA at fast_hot. Leakage of the timing devices sets both power-down figures.
- slow_hot_bcs loses about 4 mV of single-tap peak against slow_hot with the passives at wcs, and wakes in 73.0 ns against 43.0 ns. The cause was not traced.
- The tuning near the fast_cold setting is steep (0.74 ps/mV at fast_cold_wcs against about 0.55 ps/mV at typical), and at fast_hot_low the spacing flattens far from the target (56.6 ps at 0.62 V, 162.6 ps at 0.32 V), so that search needed nine transients.

## After the cascode shunts

The bias mirror's cascode shunts (doc/notes/bias_mirror.md) changed the tap current and the idle
tap, so the impulse bench was rerun at the two crossings that missed, and the power-down bench at
fast_hot_low, each at the VTUNE found above (`signoff sim benches/crossings.toml impulse
--corner CORNER --at vtune_set=VTUNE`, on 2026-12-21 with the cells of fd53240). fast_cold_wcs,
ppm_range and wakeup were not rerun.

| figure | limit | fast_hot_low | slow_hot_bcs |
|---|---|---|---|
| impulse FWHM, widest | at most 150 ps | 122.4 | 117.3 |
| single-tap peak, smallest | at least 80 mV | 82.1 | 75.8 |
| tap 10 over tap 1 | at most 1.2 | 1.23 | 1.11 |
| TRIG-to-pulse delay, positive less negative | at most 10 ps | 1.7 | 8.1 |
| switch-gate pulse over the spacing, narrowest | at least 0.6 | 1.35 | 1.63 |
| VDD less the IREF pin | at least 0.35 V | 0.656 | 0.549 |
| power-down supply current | at most 2 uA | 5.08 | not rerun |

At fast_hot_low the single-tap peak now meets its row and tap 10 over tap 1 fell from 1.51 to
1.23, still over 1.2. At slow_hot_bcs the peak rose only from 74.6 to 75.8 mV, against 80.2 mV
at slow_hot, so the passives' corner still costs about 4 mV there, for a reason not traced.
