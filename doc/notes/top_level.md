# Top level and testbenches

The top level (`spice/artpulse.spice`) joins the five leaf cells, the line (`spice/line10.spice`)
and the estimated wire loads, which are the kit's `cparasitic` so they follow the capacitance
corner. The benches drive the pins through 50 ohm (TRIG, DATA, GATE) or 1 kohm (static pins and
the tuning inputs) with 50 ps edges, load OUT with the 50 ohm antenna to VTERM, and feed IREF from
a PMOS mirror on its own supply (`benches/harness.inc`).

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

The PRBS benches now set reltol 1e-3 in their control section. The slot check needs the first
lobe above 40 mV and within half the 300 ps PPM offset of its slot, so it does not depend on a
few percent of amplitude or 11 ps of delay. Every other bench, in particular those that time the
taps and measure the impulses, keeps gear with reltol 1e-4, which also gives this kit its
convergence margin. The wake-up bench at reltol 1e-3 stopped with 'timestep too small' at
slow_cold, so it stays at 1e-4.

## Design failures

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
