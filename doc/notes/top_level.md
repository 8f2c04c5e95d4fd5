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

With release 0.2's bias mirror and impulse generator, the operating point of the whole
transmitter with PD low fails at slow_cold: gmin stepping, source stepping and the transient
operating point all give up, the bias mirror alone fails the same way, and neither nodesets on
the reference nor a 1 Gohm shunt on the boost copies' nodes helped. A shunt of 1 Gohm on every
node (`.option rshunt=1e9`, `benches/awake.inc`) lets it converge. In power-down at fast_hot the
shunt added 1.17 uA (7.04 against 5.87 uA, `signoff sim ... powerdown --corner fast_hot`, with
and without), so the power-down and wake-up benches, which start with PD high and converge
without it, leave it out. In an awake bench it adds about 0.01 pJ to a 10 ns period.

## Line section

The idle tap is 103 fF of devices at typical (`benches/blocks/source_op.sp`) plus 20 fF of
wiring, so a 6.1 um square MIM (57 fF) makes the 180 fF section, and L = 2500 x C = 0.45 nH gives
50 ohm. The far termination is an rppd of w = 10 um and l = 1.655 um, which measured 49.99 ohm at
typical, 54.29 ohm at wcs and 45.69 ohm at bcs (operating point at 27 C).

Note that the idle tap is 164 fF at slow_hot, so the section is heavier there and the line
drops to about 43 ohm. That corner is not closed yet.

## Simulation time

The whole transmitter is about 850 PSP transistors, and a timepoint costs about 45 ms, most of it
in device evaluation. We first tried the usual options on the impulse bench at typical (27 ns,
about 4,500 points, 227 s):

| change | time |
|---|---|
| KLU solver | within 10% |
| reltol 1e-3 | about 15% faster, 10% fewer points |
| bypass | about 10% faster |
| maximum step 25 ps or 50 ps instead of 10 ps | no change |
| no maximum step | slower |

The PRBS benches were much slower than that suggests. At reltol 1e-4 a PPM period with a
doublet took about 1,700 timepoints, most of them 1 ps steps while the pulses ring through the
lumped line, and the whole 35-period PPM bench did not finish within an hour of one core. We
ran the first 42 ns of `prbs_ppm` at typical (five doublets) with three settings, ngspice on a
copy of the bench's run folder:

| setting | time | points | doublet peaks | first crossing of 40 mV |
|---|---|---|---|---|
| reltol 1e-4 (reference) | 542 s | 10,192 | +160 / -97 mV | reference |
| reltol 1e-4, trtol 20 | 353 s | 6,036 | +160 / -94 mV | 5 ps later |
| reltol 1e-3 | 152 s | 3,032 | +154 / -92 mV | 11 ps later |
| reltol 1e-3, trtol 20 | 121 s | 2,397 | +144 / -89 mV | 15 ps later |

The PRBS benches set reltol 1e-3 in their control section. The slot check needs the first
lobe above 40 mV and within half the 300 ps PPM offset of its slot, so it does not depend on a
few percent of amplitude or 11 ps of delay. Every other bench, in particular those that time the
taps and measure the impulses, keeps gear with reltol 1e-4, which also gives this kit its
convergence margin. The wake-up bench at reltol 1e-3 stopped with 'timestep too small' at
slow_cold, so it stays at 1e-4.

For release 0.2 we ran the same
42 ns of `prbs_ppm` at typical again on the new cells, counting Newton iterations, which track
the time on a shared machine better than seconds do:

| setting | iterations | points | doublet peaks | first crossing of 40 mV |
|---|---|---|---|---|
| reltol 1e-3, step limit 20 ps (release 0.1's deck) | 11,608 | 3,057 | +134 / -75 mV | reference |
| the same, trapezoidal | 13,102 | 3,529 | +137 / -79 mV | within 6 ps |
| step limit 100 ps | 10,234 | 2,094 | +131 to +133 mV | within 8 ps |
| step limit 100 ps, trtol 12 | 8,076 | 1,575 | +124 to +131 mV | within 8 ps |
| step limit 100 ps, trtol 20 | 6,000 | 1,125 | +118 to +131 mV | 3 to 16 ps later |

Bypass on top of the 100 ps step limit gave exactly the same iterations. The PRBS benches now
use the 100 ps step limit with trtol 12. The operating point of the same
deck took 4,116 iterations, because gmin stepping failed before source stepping found it, and
853 with gmin stepping left out (`gminsteps=0`). With the cells of the second pass,
though, dynamic gmin stepping converges and source stepping fails, on the impulse deck at
typical and the wake-up deck at slow_cold, so the option was taken out again. The tap, mismatch
and impulse decks stop before the last trigger edge falls, and GATE opens during period 0, so
that period's edge retimes GATE and DATA without entering the line. On mismatch seed 1 that took
the deck from 8,770 to 5,506 iterations and moved its sigma from 3.11 to 3.16 ps.

## Design failures

The merged release 0.2 cells at slow_cold stopped every awake bench at its operating point (see
above). The benches that start awake now include the shunt.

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
