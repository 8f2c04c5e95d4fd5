# Top level and testbenches

The top level (`spice/artpulse.spice`) is the core (`artpulse_core`: the five leaf cells and the estimated wire loads between them, kit `cparasitic` so they follow the capacitance corner) and the line around it (`spice/line10.spice`). The delay line is simulated as extracted from its layout, so its tap wiring comes from the extraction. The benches drive the pins through 50 ohm (TRIG, DATA, GATE) or 1 kohm (static pins and tuning inputs) with 50 ps edges, load OUT with the 50 ohm antenna to VTERM, and feed IREF from a PMOS mirror on its own supply (`benches/supplies.inc`, `benches/harness.inc`).

## Each corner's 100 ps setting

Every bench takes VTUNE from `benches/tuning.inc`, which picks one value a corner by the corner's supply and temperature in a behavioural source. Any other condition gets 0 V (no tap fires, so every pulse measurement fails) unless the run sets `vtune_set`, as the crossings and the tap search do. `make tune` runs the secant search of `benches/tap_timing.tcl` at the five corners (`benches/tune.toml`, outside CI) and rewrites the table. In CI `tap_timing` runs once at the table's value, so a stale table fails `tap_delay`.

## Operating point of an awake bench

The splitter's select flops hold either state with PD low, and gmin stepping left them set at typical, so the first trigger edge ran down the line before GATE had been retimed. `benches/harness.inc` clears them with `.ic`, as PD would. The harness also includes `benches/nodeset.inc`, which `make nodeset` writes from the awake part at rest at typical, each node as a fraction of VDD. With it the awake operating point takes 9 to 11 s at typical, slow_hot and both fast corners against 60 to 90 s with gmin stepping alone (`signoff sim benches/tune.toml operating_point` at the five corners, 2026-12-21). At slow_cold the direct solution still fails and gmin stepping takes about 47 s. ngspice evaluates a nodeset before the temperature is known, so the file holds one column.

The first pass of release 0.2 did not converge at slow_cold at all, without a 1 Gohm shunt on every node. The cause was about twenty nodes of the bias mirror's boost copies held only by off devices (bias_mirror notes). With them held, no bench needs a shunt, and at fast_cold the shunt itself stopped the operating point.

## Mismatch deck

`tap_mismatch` runs the core without the line: each source drives 25 ohm to VTERM (the line seen both ways) and every tap fires in one period. The line adds one section to every tap of every part alike, so the spacing sigma is the core's. The core follows the bench's reference in both decks, so a seed draws the same devices. With release 0.1's cells seeds 1 and 2 read 8.33 and 6.45 ps on the whole transmitter and 8.31 and 6.91 ps on the core deck, in less than half the time.

## Period history

A tap's delay depends on whether the line ran in the period before. A copy of `tap_timing` that fires the odd taps in both its periods (2026-12-21, typical and fast_hot) has them fire 0.22 to 2.26 ps later at typical and 0.51 to 4.64 ps later at fast_hot in the second period than in the first, so each stage is about 0.25 ps (typical) and 0.5 ps (fast_hot) slower after an active period. A kick of the stages into the tuned bias rails that recovers over more than a period would fit, and it was not traced further. For the waveform this shifts a whole pulse after an idle spell. `tap_timing` fires the odd taps after an idle period and the even taps after an active one, so its odd-even skew carries the effect (3.6 ps at typical) while its mean spacing moves by under 0.5 ps.

## Highest trigger rate

`make rate RATE=500mhz CORNER=slow_hot` runs the PRBS in PPM with a 2 ns period (1.0 ns low) and every tap enabled (`benches/rate.toml`, outside CI). It lost 18 of 32 symbols on both passes of release 0.2 (second pass at VTUNE 0.62155 V), while TOUT rose exactly once in every period. Each tap falls about 140 ps later than it rises (the tap buffer's small reset PMOS), and the generator needs A low for more than about 1.3 ns to fire again at full height (0.83 to 0.91 ns gave runts, 0.40 ns nothing), while a late symbol followed by an early one leaves only the low time less the offset. `ppm_250mhz` (4 ns period, 2.0 ns low) gave no slot error, so the pin table states 250 MHz.

## Slot check

`benches/slots.tcl` decodes the line output of the PRBS benches one trigger period at a time. A lobe is a stretch of one sign beyond 40 mV (half the smallest single-tap peak), every lobe that starts within 1 ns of the period's first one belongs to the symbol, and a later one is an extra pulse. The first crossing places the symbol in the early or late slot. The symbol must show the program's lobes in order (for the doublet, the positive lobe of taps 1 and 2, then tap 3's negative one), and each lobe's height and area (between the zero crossings around it) must lie within 10% of its median over the judged symbols of the same slot in the same run. A median is not moved by a minority of faulty symbols and follows the corner. A fault on every symbol alike moves it too, so that case is caught only by the signs or the threshold.

The area is judged because taps 1 and 2 peak about 100 ps apart and the positive lobe's height is mostly tap 2's: with tap 1 disabled on a seven-symbol copy of `prbs_ppm` the lobe lost 8 to 16% of its height but 56 to 57% of its area (typical, slow_hot, fast_hot, cells of a175566). A whole `prbs_ppm` copy at typical with tap 3 positive gave 32 errors in 32 symbols, and none with the check of release 0.2.

On the cells of a175566 (`signoff sim`, post step rerun on the saved waveforms) no symbol was in error, and the largest deviation of a lobe from its median was 1.1 to 7.8% in height and 0.9 to 5.2% in area over `prbs_ppm` at typical, slow_hot and fast_hot and `prbs_ook` at typical and slow_hot. The merged decks at fast_cold (`signoff sim` on commit 4b29ac0) gave 3.9% and 2.7% on `prbs_ppm` and 1.1% and 1.9% on `prbs_ook`. The heights carry the PRBS decks' own numerical error, which is up to about 8% at reltol 1e-3 and trtol 12 (ppm_splitter notes, Both slots at the line input), while the areas do not.

## Netlists of the cells

xschem writes each cell's netlist with its `.subckt` line commented out, since the cells are top-level schematics, and signoff restores it. The block testbenches in benches/blocks wrap the same netlists in a `.subckt` of their own in the cell's port order, so a port change in a schematic must be copied into those wrappers by hand.

## Design failures

- The whole-transmitter wake-up first fired one pulse and then none for 40 ns, because tap 1 stayed high until the delay line's VBPD came down from VDD on its replica's current. Clamping VBPD to VSS in power-down instead drew 147 uA at fast_hot. Fixed in the delay line by the VBPD boost.
- A width delay narrowed to 0.86 of the spacing lowered tap 1 to 78.8 mV at typical and 70.2 mV at slow_hot. The sizes went back.
- The first bench reference (a 10/1 um PMOS mirror) ran out of drain voltage at slow_cold and gave 28 uA. It is 40/0.5 um.
- The first `tap_timing` script stopped because Tcl's `exec` wants `2>@1` last, and then found no waveform because ngspice wrote it in the project root. It now runs ngspice from the run folder.
- Timing each pulse at its peak let the peak wander along flat tops, and two mismatch parts read 12.7 and 10.3 ps. Pulses are now timed at their leading half-height crossing, and every VTUNE value gets an idle period first, since 7 ns was too short for the bias to settle after a step.
