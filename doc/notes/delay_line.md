# delay_line

The delay line is a chain of ten non-inverting stages plus one dummy stage. Each stage is a current-starved inverter followed by a static inverter, and each tap is taken from the stage output through a two-inverter buffer, so the line sees only the next stage and the buffer's first inverter. The dummy stage (stage 11) and its buffer give stage 10 the same load as the others. Every stage and every buffer is the same, so the cell can be drawn later as a common-centroid array with dummies at both ends.

Only the rising edge of the trigger fires the impulse generators. It passes each starved inverter as a falling edge (NMOS starver and NMOS switch) and each static inverter as a rising one (PMOS), while the falling trigger edge uses the PMOS starver, the PMOS switch and the static NMOS. The falling edge matters too, because every stage stretches the trigger's high time by its falling delay less its rising one. Release 0.2 holds the two within 15 ps of each other at the 100 ps setting of four corners, while slow_cold is 25.9 ps apart (see Design failures).

## Bias

VTUNE reaches VBND through a pass gate, so the VTUNE pin sees only gates and the pass gate's junctions, and the NMOS starvers run directly on the tuning voltage. VBPD comes from a replica: an NMOS at 1/40 of an NMOS starver (0.5/0.4 um) on VBND pulls its current from a diode-connected PMOS at 1/40 of a PMOS starver (1.2/0.25 um), so both starvers carry the same current while they are current-limited. A 20 x 20 um MIM capacitor on each rail holds it against the stages' kickback.

The two rails keep their meaning for the impulse generator's width replica: VBND is the NMOS starver gate, and VBPD is the gate voltage at which a PMOS starver of W/L 192 carries the current of an NMOS starver of W/L 50 on VBND.

At slow_hot the 100 ps setting sits high enough (VBPD at 0.41 V) that the PMOS starver is nearly fully on. There the falling delay is set by the strength of the PMOS switch and the static NMOS, not by the replica ratio, which is why those two devices are large.

In power-down the pass gate opens, VBND is clamped to VSS and VBPD to VDD, and the replica carries no current. A 0.3 um keeper PMOS on each stage's starved PMOS node pulls that node up, so with TIN low every tap sits low and no node floats.

## Sizes

Every device that carries the rising timing edge has at least 0.5 um2 of gate, so its threshold sigma is at most 5.5 mV (NMOS). Wide devices use two or four fingers, which halves their drain junctions. That alone took the slow_hot stage from 88.6 to 78.8 ps rising and from 143 to 108 ps falling at VTUNE = VDD on one trial sizing.

| device | W/L (um), fingers | reason |
|---|---|---|
| NMOS starver | 20/0.4, 4 | W/L 50 sets the typical 100 ps setting near 0.52 V; 8 um2 gives 1.4 mV of threshold sigma |
| PMOS starver | 48/0.25, 4 | nearly fully on at the slow corners, so it is made short and wide; its mismatch does not reach the rising edge |
| starved inverter switches | 6/0.13 N, 8/0.13 P, 2 each | the PMOS switch sets the falling delay at the slow corners |
| static inverter | 9/0.13 N, 13/0.13 P, 2 each | drives the next stage (14 um) and the tap buffer (4.9 um); the strong NMOS balances the falling edge |
| tap buffer, first inverter | 3.9/0.13 N, 1/0.13 P | the NMOS carries the timing edge, so it gets 0.5 um2; the PMOS only resets the tap |
| tap buffer, second inverter | 6/0.13 P in 2 fingers, 2/0.13 N | the PMOS drives one impulse_gen input (8.1 um of gate) with the timing edge |
| replica | 0.5/0.4 N, 1.2/0.25 P | 1/40 of each starver |
| keeper | 0.3/0.13 P | power-down level only |

## Ports

| port | direction | notes |
|---|---|---|
| TIN | input | starved inverter of stage 1 (14 um of gate, 25.5 fF at typical) |
| VTUNE | input | gates and one pass gate only |
| PD | input | active high |
| TAP1 to TAP10 | output | rising edge is the timing edge |
| VBND, VBPD | output | tuned starver gate voltages for the impulse generators |
| VDD, VSS | supply | |

## Results

Every figure below is from the schematic netlist with ten impulse_gen instances as the tap loads (the release 0.1 impulse_gen, EN and POL high, PG and NG loaded with 200 fF and 100 fF), run by `benches/blocks/delay_tuning.tcl`. It writes one deck a corner and VTUNE under `build/tuning/`, with the corner's model sections, supply and temperature. The stage delay is the tap 2 to tap 10 time divided by eight, and the 100 ps setting is the VTUNE that gives a rising stage delay of 109 ps (100 ps at the output plus one 9 ps line section), found by the script's secant search.

| corner | VTUNE of the 100 ps setting (V) | rising (ps) | falling (ps) | falling less rising (ps) | VBPD (V) |
|---|---|---|---|---|---|
| typical | 0.516 | 109.1 | 113.0 | 3.9 | 0.611 |
| slow_hot | 0.641 | 109.0 | 121.6 | 12.6 | 0.406 |
| slow_cold | 0.632 | 109.0 | 134.9 | 25.9 | 0.404 |
| fast_cold | 0.463 | 109.0 | 101.8 | -7.2 | 0.768 |
| fast_hot | 0.440 | 108.7 | 94.0 | -14.7 | 0.799 |

The stage delay against VTUNE, from the same runs:

| corner | VTUNE (V) | rising (ps) | falling (ps) |
|---|---|---|---|
| typical | 0.500 | 118.3 | 121.1 |
| typical | 0.530 | 101.9 | 106.7 |
| slow_hot | 0.620 | 112.9 | 126.0 |
| slow_hot | 0.700 | 101.5 | 113.2 |
| slow_hot | 1.08 (VDD) | 86.4 | 99.9 |
| slow_cold | 0.620 | 112.6 | 140.4 |
| slow_cold | 0.700 | 96.3 | 115.4 |
| slow_cold | 1.08 (VDD) | 81.6 | 97.4 |
| fast_cold | 0.440 | 130.6 | 117.8 |
| fast_cold | 0.470 | 103.9 | 97.9 |
| fast_cold | 0.485 | 94.1 | 90.3 |
| fast_hot | 0.430 | 114.9 | 98.1 |
| fast_hot | 0.450 | 103.0 | 90.3 |

Near the 100 ps setting the tuning slope is about 5.5 ps per 10 mV at typical and 1.4 ps per 10 mV at slow_hot, so a tuning search needs millivolt steps. Every 100 ps setting lies at least 0.44 V inside the supply.

The stage delay at slow_hot with VTUNE at VDD is 86.4 ps against the 90 ps budget. At fast_cold the starver's threshold (the gate voltage for 100 nA per square at VDS = VDD/2, from a DC sweep of one 20/0.4 um starver) is 0.235 V, and at 0.25 V above it (VTUNE = 0.485 V) the stage takes 94.1 ps against the 130 ps budget (see Design failures).

The delay_line testbench (`make block-delay_line`, typical, VTUNE = 0.516 V) gives 108.9 ps rising and 112.8 ps falling a stage, nine spacings from 108.8 to 109.5 ps (the first is the longest because stage 1 is driven by the testbench's 50 ohm edge), tap edges of 23.6 ps rising and 57.9 ps falling (10 to 90%), and 25.5 fF on TIN. The line draws 2.42 pJ per trigger (rising and falling edge) from VDD and 8.8 uA of static current in the replica, against 0.64 pJ and 11 uA for release 0.1.

In power-down at fast_hot (PD high, TIN low, VTUNE at 0.47 V, a 20 ns transient read over its last 5 ns) the line draws 1.03 uA from VDD, every tap is below 10 uV, VBND sits at 0 V and VBPD at VDD, and the VTUNE source delivers 0.9 nA. This deck was run from the working area and not kept.

## Mismatch

The Monte Carlo runs are in the mismatch notes. With every device drawn, 30 parts of the delay line alone at typical read 1.07 to 2.27 ps of spacing sigma (rms 1.65 ps), against 2.38 to 9.20 ps (rms 5.43 ps) for release 0.1. With mismatch on one group at a time, the tap buffers give 0.95 ps rms, the static inverters 1.21 ps, the starvers 0.80 ps and the switches 0.41 ps.

## Design failures

- Release 0.1's tap buffer (0.3/0.6 um, then 2/1 um at 0.13 um) gave 5.1 ps of spacing sigma on its own, through the 19.7 mV threshold sigma of the first NMOS and the 2 nm length sigma of the PMOS that drives the tap. Both are now at least 0.5 um2 and the PMOS is three times wider, for 0.95 ps.
- The first resized stage (switches 4 um, static inverter 10/4 um, starvers 16/0.4 and 32/0.4 um, one finger each) met 90 ps at slow_hot with VTUNE at VDD (85.6 ps) but fell in 159 ps. Raising the PMOS starver's share does little there. Doubling it in release 0.1's cell (replica PMOS 0.25/0.4 um) moved the slow_hot falling delay at VTUNE = 0.7 V only from 181.1 to 175.2 ps, because VBPD already sat at 0.16 V and the PMOS starver was nearly fully on. The falling delay was set by the PMOS switch and the static NMOS, and every width added to them slowed the rising edge past 90 ps (106 ps with an 8 um PMOS switch and a 6 um static NMOS). Much of the load turned out to be the drain junctions of single-finger devices. A sizing with 6 and 8 um switches, a 14/7 um static inverter and 24/0.4 and 48/0.4 um starvers went from 88.6 ps rising and 143 ps falling to 78.8 and 108 ps when the switches and the static inverter got two fingers and the starvers four, which left room for the stronger falling path.
- The falling delay is within 15 ps of the rising one at four corners but not at slow_cold, where it is 25.9 ps longer. At slow_cold the PMOS starver still limits (VBPD 0.40 V with a cold threshold), but a larger PMOS share would push fast_hot, already at -14.7 ps, out of the window on the other side. An 11 um PMOS switch with a 10 um static NMOS closed slow_cold to about 14 ps at VTUNE = 0.632 V but slowed the rising edge by 11 ps at the same VTUNE, so slow_hot at VTUNE = VDD would land near or over 90 ps (not run). Ten stages now stretch the trigger's high time by about 0.13 ns at slow_hot and 0.26 ns at slow_cold (0.7 ns at slow_hot in release 0.1).
- The slow-side tuning margin at fast_cold is not met, and it is worse than in release 0.1 (94.1 ps against 109.9 ps, budget 130 ps at 0.25 V above the starver's threshold). The fast_cold 100 ps setting sits only 0.23 V above the threshold. A weaker starver would move the setting up, but slow_hot at VTUNE = VDD has only 3.6 ps of margin. What the row needs is a bias transfer whose gain is below one near threshold and which still reaches VDD at the top, so that the starver sees less overdrive than VTUNE near the slow end. It has not been tried.
- The energy per trigger rose from 0.64 to 2.42 pJ at typical, because every timing device now has 0.5 um2 of gate and the stage was widened around them to keep slow_hot under 90 ps. At 100 MHz with every tap on that is 1.8 pJ more per pulse against the 20 pJ energy row. The stage has not been shrunk back toward the 0.5 um2 floor (a 3.9 um NMOS switch and a smaller static inverter), which would give back part of it.
- The power-down current at fast_hot rose from 0.26 to 1.03 uA with the wider devices, against a design target of 1 uA for the whole macro. It is the off-state leakage of the static inverters' PMOS and of the tap buffers, which have no starver in series. A header or footer switched by PD would stop it, but it would sit in series with a timing device, so its cost in delay and matching must be checked first.
