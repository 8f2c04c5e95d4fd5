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

The whole transmitter is about 850 PSP transistors. One trigger period of the PRBS bench takes
about 30 s of one core, and a timepoint about 45 ms, most of it in device evaluation. We tried
the usual options on the impulse bench at typical (27 ns, about 4,500 points, 227 s):

| change | time |
|---|---|
| KLU solver | within 10% |
| reltol 1e-3 | about 15% faster, 10% fewer points |
| bypass | about 10% faster |
| maximum step 25 ps or 50 ps instead of 10 ps | no change |
| no maximum step | slower |

None of these is worth the convergence margin that gear with reltol 1e-4 gives on this kit, so
the benches keep it. The PRBS benches (35 trigger periods) take about 18 minutes each at
typical, so CI is well over its 30 minute aim with every row at five corners. To keep the VTUNE
search short, `benches/tap_timing.tcl` runs two VTUNE values in one transient, and the mismatch
samples interpolate the spacings between a bracketing pair instead of running a confirming
transient.

## Design failures

The first bench reference, a 10/1 um PMOS mirror, gave only 28 uA at slow_cold, because the IREF
pin sits high there and the mirror ran out of drain voltage. It is now 40/0.5 um, whose
saturation voltage is about half as large.

The first `tap_timing` script stopped at its first simulation because Tcl's `exec` wants `2>@1`
as its last word. The redirections were reordered.
