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
| slow_hot_high | ss | 1.32 V | 85 C | wcs | 0.66 V |

Each crossing first finds its own 100 ps setting with the tap search of `make tune`, since the
tuning table only knows the five corners and a deck picks its value by supply and temperature
(fast_hot_low shares slow_hot's pair). The search starts from the table's value of the corner with
the same supply and temperature. Then `impulse`, `ppm_range`, `powerdown` and `wakeup` run at
that VTUNE, which between them cover every block.

## Results

`make crossings` on 2026-12-21 with the benches of f7efdbd (schematic cells, extracted delay line), and the powerdown bench at fast_hot_low rerun on the cells of fd53240. The impulse rows of fast_hot_low, slow_hot_bcs and slow_hot_high come from the impulse bench that fires every tap alone, on the cells of 0e82016 (`signoff sim benches/crossings.toml impulse --corner CORNER --at vtune_set=VTUNE`). Figures marked * are from f7efdbd and were not rerun.

| figure | limit | fast_hot_low | slow_hot_bcs | fast_cold_wcs | slow_hot_high |
|---|---|---|---|---|---|
| VTUNE of the 100 ps setting | inside the supply | 0.39651 V | 0.62446 V | 0.41959 V | 0.5205 V |
| mean tap spacing at that VTUNE | 98 to 102 ps | 100.07* | 99.97* | 100.10* | 100.2 (taps 1 to 10 on the impulse bench) |
| impulse FWHM, widest | at most 150 ps | 123.0 | 117.3 | 106.5* | 130.6 |
| single-tap peak, smallest | at least 80 mV | 81.5 (tap 1 negative) | 78.4 (tap 1 negative; tap 1 positive 79.0) | 114.5* (taps 1 and 10) | 101.6 |
| tap 10 over tap 1 | at most 1.2 | 1.24 | 1.11 | 1.13* | 1.05 |
| TRIG-to-pulse delay, positive less negative | at most 10 ps | 2.6 | 9.2 | 3.6* | 4.0 |
| switch-gate pulse over the spacing, narrowest | at least 0.6 | 1.36 | 1.64 | 1.13* | 1.49 |
| VDD less the IREF pin | at least 0.35 V | 0.656 | 0.549 | 0.864* | 0.786 |
| power-down supply current | at most 2 uA | 5.08 | 0.109* | 0.159* | |
| wake-up (against each lobe's own last peak) | at most 100 ns | 42.7* | 73.0* | 32.5* | |
| PPM offset at VPPM = 0 and VDD | | 212 to 453 ps* | 337 to 758 ps* | 132 to 250 ps* | |

## Findings

Every block works at every crossing: a 100 ps setting exists inside the supply, every pulse fired with the right polarity, and wake-up stayed under 100 ns where it was run. The rows that miss are those that miss or hold narrowly at a neighbouring locked corner, and they are listed in `signoff/pending` (crossing_fast_hot_low, crossing_slow_hot_bcs).

- fast_hot_low gives the widest tap 1 pulse, which crosses nine idle taps on its way to OUT, and tap 10 over tap 1 of 1.24. Its power-down current, like fast_hot's, is leakage of the timing devices.
- At slow_hot_bcs the smallest peaks are tap 1's in both polarities, about 5 mV under slow_hot's, while tap 10 gains about 1 mV. Tap 1 sits next to the far termination, which is 45.7 ohm at bcs against 54.3 ohm at wcs. The cause was not traced further. This crossing woke in 73.0 ns against 43.0 ns.
- The tuning near the fast_cold setting is steep (0.74 ps/mV at fast_cold_wcs against about 0.55 ps/mV at typical), and at fast_hot_low the spacing flattens far from the target, so that search needed nine transients.
- slow_hot_high (slow transistors at the high supply) holds every impulse row with margin. Its tap search cannot start from the table, which gives it fast_hot's 0.38 V, where the first transient shows only four pulses in its window. tap_timing at 0.48, 0.55 and 0.525 V read 121.3, 88.5 and 97.7 ps, and the impulse bench ran at 0.5205 V.
- The wake-up was judged against each lobe's own last peak, as in release 0.2, and was not rerun against the awake state.
