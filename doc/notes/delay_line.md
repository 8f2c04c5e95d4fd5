# delay_line

The delay line is a chain of ten non-inverting stages plus one dummy stage. Each stage is a current-starved inverter followed by a static inverter, and each tap is taken from the stage output through a two-inverter buffer, so the line sees only the next stage and the buffer's first inverter. The dummy stage (stage 11) and its buffer give stage 10 the same load as the others. Every stage and every buffer is the same, so the cell can be drawn later as a common-centroid array with dummies at both ends.

Only the rising edge of the trigger fires the impulse generators. It passes each starved inverter as a falling edge (NMOS starver and NMOS switch) and each static inverter as a rising one (PMOS), while the falling trigger edge uses the PMOS starver, the PMOS switch and the static NMOS. The falling edge matters too, because every stage stretches the trigger's high time by its falling delay less its rising one. Release 0.2 sizes both paths to within 15 ps of each other at every corner's 100 ps setting (see Results).

## Bias

VTUNE reaches VBND through a pass gate, so the VTUNE pin sees only gates and the pass gate's junctions, and the NMOS starvers run directly on the tuning voltage. VBPD comes from a replica: an NMOS at 1/40 of an NMOS starver (0.5/0.4 um) on VBND pulls its current from a diode-connected PMOS at 1/40 of a PMOS starver (1.2/0.25 um), so both starvers carry the same current while they are current-limited. A 20 x 20 um MIM capacitor on each rail holds it against the stages' kickback.

The two rails keep their meaning for the impulse generator's width replica: VBND is the NMOS starver gate, and VBPD is the gate of a PMOS starver that carries the NMOS starver's current at 192 squares of W/L for the NMOS starver's 50.

At the slow corners the 100 ps setting sits high enough that VBPD falls to 0.4 V or less and the PMOS starver is nearly fully on. There the falling delay is set by the strength of the PMOS switch and the static NMOS, not by the replica ratio, which is why those two devices are large.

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
| TIN | input | starved inverter of stage 1 (14 um of gate) |
| VTUNE | input | gates and one pass gate only |
| PD | input | active high |
| TAP1 to TAP10 | output | rising edge is the timing edge |
| VBND, VBPD | output | tuned starver gate voltages for the impulse generators |
| VDD, VSS | supply | |

## Results
