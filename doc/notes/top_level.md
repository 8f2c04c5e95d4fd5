# Top level and testbenches

The top level (`spice/artpulse.spice`) is the drawn core (`artpulse_core`: the five leaf cells and
the estimated wire loads between them, which are the kit's `cparasitic` so they follow the
capacitance corner) and the line around it (`spice/line10.spice`). The delay line is simulated
as extracted from its layout, so its own tap wiring comes from the extraction. The benches drive
the pins through 50 ohm (TRIG, DATA, GATE) or 1 kohm (static pins and the tuning inputs) with
50 ps edges, load OUT with the 50 ohm antenna to VTERM, and feed IREF from a PMOS mirror on its
own supply (`benches/supplies.inc`, `benches/harness.inc`).

## Each corner's 100 ps setting

Every bench takes VTUNE from `benches/tuning.inc`, which holds one value a corner and picks it
by the corner's supply and temperature in a behavioural source. Any other condition gets 0 V
(no tap fires, so every pulse measurement fails) unless the run sets `vtune_set`, as the
crossings and the tap search do. `make tune` runs the secant search of `benches/tap_timing.tcl`
at the five corners, one job each (`benches/tune.toml`, outside CI), and rewrites the table.
The search starts from the table's value and stops within 0.3 ps of 100 ps, so a current table
costs one transient a corner. In CI `tap_timing` runs the same deck once at the table's value,
so a stale table fails `tap_delay`.

## Mismatch deck

`tap_mismatch` runs the core without the line: each source drives 25 ohm to VTERM (the line seen
both ways) and every tap fires in one period. The line adds one section to every tap of every
part alike, so the spacing sigma is the core's. The core follows the bench's reference in both
decks, so a seed draws the same devices in both. With release 0.1's cells at typical, seeds 1
and 2 read 8.33 and 6.45 ps on the whole transmitter (3.6 minutes a part) and 8.31 and 6.91 ps
on the core deck (1.6 minutes a part), both from `signoff sim ... --samples 2`. At reltol 1e-3
the whole-transmitter deck moved seed 2 by 0.86 ps, so the mismatch runs stay at 1e-4.

## Operating point of an awake bench

With the first pass of release 0.2, the operating point of the whole transmitter with PD low
failed at slow_cold: gmin stepping, source stepping and the transient operating point all gave
up, and the bias mirror alone failed the same way. A shunt of 1 Gohm on every node
(`.option rshunt=1e9`) let it converge, so the awake benches carried one for a while. The cause
was in the bias mirror: after the start-up boost, about twenty nodes of its boost copies were
held only by off devices (doc/notes/bias_mirror.md). With those nodes held while awake, the
impulse deck converged at slow_cold without the shunt, and at fast_cold, with the second pass's
impulse generator, the shunt itself stopped the operating point of `impulse` and `prbs_ook`
(source stepping failed with it and completed without it, on copies of those run decks). The
benches therefore carry no shunt.

Two more things set where and how fast an awake operating point lands. The splitter's select
flops hold either state with PD low, and gmin stepping left them set at typical, so the first
trigger edge of a deck ran down the line before GATE had been retimed (255 of the 2,753 time
points of `tap_timing` at typical went into that edge). `benches/harness.inc` therefore clears
them with `.ic`, as PD would, and every deck now starts with them cleared. The harness also
includes `benches/nodeset.inc`, which `make nodeset` writes from the awake part at rest at
typical (`benches/operating_point.sp`), each node as a fraction of VDD. With it the operating
point of the awake transmitter took 9 to 11 s at typical, slow_hot and both fast corners against
60 to 90 s with gmin stepping alone (`signoff sim benches/tune.toml operating_point` at the five
corners on 2026-12-21, against operating-point runs of copies of the `prbs_ppm` decks of commit
5ffb2b4). At slow_cold the direct solution still fails and gmin
stepping takes about 47 s, as before. A guess from another corner's own operating point did no
better there, and ngspice evaluates a nodeset's value before the temperature is known, so the
file holds one column. KLU converged no more reliably: its operating points failed on the
`impulse` and `prbs_ppm` decks at typical, though its transients matched Sparse 1.3 within
1e-4 ps on `tap_timing` where both started from the same state.

## Period history

The delay of a tap depends on whether the line ran in the period before. A copy of `tap_timing`
that fires the odd taps in both of its periods shows it (copies of `tap_timing` run decks with only the
enables changed, 2026-12-21: at typical from this pass's benches before the operating-point
guesses, at fast_hot from commit 5ffb2b4 with the select flops' `.ic` added). At typical the odd taps fire 0.22, 0.71,
1.31, 1.85 and 2.26 ps later in the second period than in the first, which follows an idle
period. At fast_hot the same taps fire 0.51, 1.79, 2.72, 3.65 and 4.64 ps later. So each stage
is about 0.25 ps slower at typical and 0.5 ps slower at fast_hot after an active period. The
cause was not traced further. A kick of the stage's own switching into the tuned bias rails,
which then recover over more than a period, would fit, and the effect grows towards the fast
corners, where the stage is most starved.

For the waveform this is a shift of the whole pulse after an idle spell (after a zero in OOK), by
up to about 4.6 ps at tap 9 at fast_hot, and not a change of the spacing between taps of one
pulse. `tap_timing` fires the odd taps in its first period (after an idle one) and the even taps
in the next, so its odd-even skew and spacing sigma carry the effect (3.6 ps of odd-even skew
at typical), while its mean spacing moves by less than 0.5 ps (0.5%, against the specification's 2%). `tap_mismatch` fires every tap in one period and does not see it.

## Highest trigger rate

`make rate CORNER=slow_hot` runs `benches/ppm_500mhz.sp` through `benches/rate.toml`, outside CI:
the 32-bit PRBS of the PRBS benches in PPM with a 2 ns trigger period (1.0 ns low), every tap
enabled and positive, decoded by `benches/slots.tcl` with the same rules.

The first run, on the first-pass cells of release 0.2 with that day's slow_hot setting, lost 18
of the 32 symbols. TOUT rose exactly once in every period, so the splitter held its timing
rule. A copy of the deck with taps 1, 5 and 10 and the switch gates saved showed the cause. Each
tap falls about 140 ps later after the stage output than it rises (the tap buffer's small reset
PMOS), and the impulse generator needs A low for more than about 1.3 ns before it fires again at
full height: tap 1 low for 1.34 to 1.37 ns gave full PG pulses, 0.83 to 0.91 ns gave runts that
left PG at 0.75 to 0.95 V, and 0.40 ns gave nothing. In PPM a late symbol followed by an early one
leaves TOUT low for only the low time less the offset (about 0.54 ns here). The splitter's rule
on the low time is therefore not the only limit on the trigger rate. The generator's recovery
after a pulse and the tap buffer's falling edge limit it as well. The generator's end step is
restored by small devices to save energy, which would explain a slow recovery, but the run saved
no node inside the generator, so that was not shown.

On the second-pass cells, with the slow_hot setting of the new table (VTUNE 0.62155 V), the same
500 MHz run again lost 18 of 32 symbols (`signoff sim benches/rate.toml ppm_500mhz --corner
slow_hot`), while `ppm_250mhz`, the same deck with a 4 ns period and 2.0 ns of low time, gave no
slot error and no extra TOUT edge, with a PPM offset of 494 ps. The pin table therefore states
250 MHz at 50% duty as the highest rate. Rates between the two were not run.

## Slot check

`benches/slots.tcl` decodes the line output of the PRBS benches one trigger period at a time. A lobe is a stretch of one sign beyond 40 mV, half the smallest single-tap peak of the specification. Every lobe that starts within 1 ns of the period's first lobe belongs to the symbol, and a later one counts as an extra pulse. The first threshold crossing places the symbol in the early or the late slot. The symbol must then show the tap program's lobes in order (for the doublet, the positive lobe of taps 1 and 2 and then the negative lobe of tap 3), and each lobe's height and area must lie within 10% of its slot's reference. The area runs between the zero crossings around the lobe. The reference of a lobe is its median over the judged symbols of the same slot in the same run, so it follows the corner and is not moved by a minority of faulty symbols. A fault on every symbol alike moves the median too, so it is caught only by the signs (a lobe missing or inverted everywhere) or by the threshold.

The area is judged as well as the height because taps 1 and 2 peak about 100 ps apart, and the positive lobe's height is mostly tap 2's. On a copy of `prbs_ppm` cut to seven symbols with tap 1 disabled, at the PRBS decks' solver settings on the cells of a175566, the positive lobe lost 8% of its height at typical (against the early slot's median of the whole run), 15% at slow_hot and 10% at fast_hot, but 56 to 57% of its area. A copy of the whole `prbs_ppm` deck at typical with tap 3 set positive gave 32 slot errors in 32 symbols with this check, and none with the check before it, which judged the first lobe alone.

The figures below come from `signoff sim` of each bench at each corner on the cells of a175566. The post step was rerun on each run's waveform after the area check was added. The deviation is the largest of any judged lobe from its slot's median, and the slot difference the larger of the two lobes' differences between the slots, over the early slot's.

| run | slot errors | height deviation | area deviation | slot difference, height | slot difference, area |
|---|---|---|---|---|---|
| `prbs_ppm` typical | 0 | 1.53% | 1.76% | 4.48% | 2.16% |
| `prbs_ppm` slow_hot | 0 | 4.57% | 4.62% | 2.14% | 2.36% |
| `prbs_ppm` fast_hot | 0 | 7.75% | 1.60% | 8.15% | 0.73% |
| `prbs_ook` typical | 0 | 1.10% | 1.09% | | |
| `prbs_ook` typical, VPPM = 0 | 0 | 1.23% | 0.91% | | |
| `prbs_ook` slow_hot | 0 | 4.14% | 5.15% | | |
| `prbs_ook` slow_hot, VPPM = 0 | 0 | 3.34% | 4.92% | | |

The lobe heights depend on the PRBS decks' solver settings (reltol 1e-3, trtol 12, 100 ps step limit). On the seven-symbol copy at typical the positive lobe reads 117.1 mV in the early slot against 129.6 mV at reltol 1e-4, trtol 7 and a 20 ps step limit, and its spread within a slot at fast_hot is 7.9% against 0.2%. The areas agree within 1 to 2% (19.28 against 19.45 mV ns). A whole copy of `prbs_ppm` at the tighter settings read the positive lobe at 129.9 mV in both slots at typical and 141.1 mV at fast_hot, with heights within 0.9% of their medians. The difference between the slots is the solver's as well (the ppm_splitter note, Both slots at the line input), so the row `ppm_slot_lobes` (at most 3%) stays open while the PRBS decks keep those settings.

## Netlists of the cells

xschem writes each cell's netlist with the top-level `.subckt` line commented out, since the
cells are top-level schematics. signoff restores that line when it reads them, so the benches
under signoff see ordinary subcircuits. The block testbenches in benches/blocks include the same
netlists inside a `.subckt` wrapper of their own, in the cell's port order, so a port change in a
schematic must be copied into those wrappers by hand. Netlisting with xschem's `top_is_subckt`
would remove the wrappers; it was tried on switched_source and gives a plain `.subckt`, but the
benches were not moved over to it.

## Design failures

The merged cells of the first pass of release 0.2 stopped every awake bench at its operating
point at slow_cold (see above).

The whole-transmitter wake-up at typical fired its first pulse 12 ns after PD fell and then none
until 52 ns (`wakeup` deck cut to 60 ns, internal nodes saved). Tap 1 stays high after the first
pulse because the stage's falling edge waits for the delay line's VBPD. In power-down VBPD sits
at VDD, and after PD falls only the replica's 1/40 current pulls it down through 0.6 pF of MIM
and the starver gates, which took until about 90 ns to come within 5% on the delay line's own
block bench. Holding VBPD at VSS in power-down instead let the diode pull it up in a few
nanoseconds, and the taps toggled from the first period on the block bench, but the whole
transmitter then drew 147 uA in power-down at fast_hot (VBPD at 0.10 V), so the clamp went back
to VDD and the row stays open. The drawn delay line also places that clamp by hand.

A narrower width delay (starvers 12/0.4 and 28/0.25 um) put the gate pulse at 0.86 of the
spacing at typical, as the plan asks, but tap 1 then peaked at 78.8 mV at typical and 70.2 mV at
slow_hot (`impulse` bench at each corner's setting from the delay-line notes). The generator's
own sizes went back.

The first bench reference, a 10/1 um PMOS mirror, gave only 28 uA at slow_cold, because the IREF
pin sits high there and the mirror ran out of drain voltage. It is now 40/0.5 um, whose
saturation voltage is about half as large.

The first `tap_timing` script stopped at its first simulation because Tcl's `exec` wants `2>@1`
as its last word. The redirections were reordered. It then found no waveform, because ngspice
wrote it in the project root, so the script now runs ngspice from the run folder.

The first tap search started at VTUNE = 0.6 V, where the impulse generators of that day gave no
pulse at typical (see `doc/notes/impulse_gen.md`). It now starts at 0.47 of VDD (0.56 V at
typical).

The tap timing took each pulse's peak at first. The impulses are flat-topped at typical, so the
peak wandered along the top with the pulse width, and two mismatch samples read 12.7 and 10.3 ps
of spacing sigma with the odd spacings 16 ps shorter than the even ones. Each pulse is now timed
at its leading half-height crossing, which the switch turning on sets. The same runs also showed
that 7 ns was too short for the tuned bias to settle after a VTUNE step, so every VTUNE value now
gets a trigger period with no tap enabled before its odd and even periods. With both changes the
nominal part at typical read 0.74 ps of sigma and three mismatch samples read 4.1 to 8.9 ps.
