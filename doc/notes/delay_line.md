# delay_line

The delay line is a chain of ten non-inverting stages plus one dummy stage. Each stage is a current-starved inverter followed by a static inverter, and each tap is taken from the stage output through a two-inverter buffer, so the line sees only the next stage and the buffer's small first inverter. The dummy stage (stage 11) and its buffer, loaded with one impulse_gen input, give stage 10 the same load as the others.

Only the rising edge of the trigger fires the impulse generators, and it passes each starved inverter as a falling edge. The stage is therefore skewed for that edge: the starved inverter has equal 1.5 um switches (so the NMOS leads) and the static inverter has a 2.5 um PMOS over a 0.7 um NMOS. With VTUNE at VDD this is what brings the slow_hot stage delay under 90 ps.

## Bias

VTUNE reaches VBND through a pass gate, so the VTUNE pin sees only gates and the pass gate's junctions. The NMOS starvers therefore run directly on the tuning voltage. VBPD comes from a replica: an NMOS at one sixth of a starver (0.5/0.4 um) on VBND pulls current from a diode-connected PMOS at one twelfth of a PMOS starver (0.5/0.4 um), so each PMOS starver carries twice the NMOS starver current. The factor of two makes up for the weaker PMOS switch on the falling edge of the trigger. A 20 x 20 um MIM capacitor on each rail holds it against the stages' kickback.

In power-down the pass gate opens, VBND is clamped to VSS and VBPD to VDD, and the replica carries no current. A 0.3 um keeper PMOS on each stage's starved PMOS node pulls that node up, so with TIN low every tap sits low and no node floats.

## Sizes

| device | W/L (um) | reason |
|---|---|---|
| NMOS starver | 3/0.4 | W/L 7.5 keeps VTUNE for 109 ps near 0.56 V at typical and still gives 87 ps at slow_hot with VTUNE at VDD; the small drain keeps charge sharing on the starved node low |
| PMOS starver | 6/0.4 | twice the NMOS current through the replica ratio |
| starved inverter switches | 1.5 N, 1.5 P | skewed for the rising trigger edge |
| static inverter | 0.7 N, 2.5 P | skewed for the rising trigger edge |
| tap buffer | 0.3/0.6 then 1/2 | light load on the line, drives one impulse_gen input |
| replica | 0.5/0.4 N, 0.5/0.4 P | 9 to 22 uA of static current over the corners run |
| keeper | 0.3/0.13 P | power-down level only |

## Ports

| port | direction | notes |
|---|---|---|
| TIN | input | 6.2 fF at typical (5.8 to 6.5 fF over the corners run) |
| VTUNE | input | gates and one pass gate only |
| PD | input | active high |
| TAP1 to TAP10 | output | rising edge is the timing edge |
| VBND, VBPD | output | tuned starver gate voltages for the impulse generators |
| VDD, VSS | supply | |

## Results

Every figure below comes from the schematic netlist with ten impulse_gen instances as the tap loads (PG and NG loaded with 200 fF and 100 fF). The typical figures come from the delay_line testbench. The other corners come from the same deck with the corner's model sections, supply and temperature swapped in, run from the working area and not kept as testbenches. The stage delay is the tap 2 to tap 10 time divided by eight.

| corner | VTUNE (V) | rising stage delay (ps) | falling stage delay (ps) | tap rise / fall 10-90% (ps) |
|---|---|---|---|---|
| typical | 0.53 | 124.4 | 136.8 | 53 / 49 |
| typical | 0.55 | 113.2 | 131.4 | 53 / 49 |
| typical | 0.56 | 108.3 | 129.2 | 53 / 49 |
| slow_hot | 0.70 | 110.5 | 181.0 | 78 / 72 |
| slow_hot | 1.08 (VDD) | 87.4 | 173.8 | 77 / 72 |
| slow_cold | 1.08 (VDD) | 81.6 | 169.5 | 70 / 68 |
| fast_cold | 0.49 | 109.9 | 105.1 | 37 / 35 |
| fast_cold | 0.60 | 64.5 | 82.7 | 37 / 35 |

So VTUNE for 109 ps is about 0.56 V at typical, 0.71 V at slow_hot and 0.49 V at fast_cold. At typical the nine spacings at VTUNE = 0.56 V (delay_line testbench) ran from 108.0 to 109.7 ps. The first two are about 1.5 ps longer than the rest because stage 1 is driven by the testbench's 50 ohm edge. Near 109 ps the tuning slope at typical is about 5.6 ps per 10 mV, so the tuning search needs millivolt steps.

The line draws 0.64 pJ per trigger (rising and falling edge) from VDD at typical, and 0.51 pJ at slow_hot and 0.82 pJ at fast_cold. Its static current is the replica, 11 uA at typical. When these figures were taken, the load on VBND was the 0.6 pF MIM capacitor, eleven 3/0.4 um starver gates, the replica gate, and the first impulse_gen's 4/0.4 and 1.5/0.4 um starvers (about 35 um^2 of gate in all), and VBPD carried its own 0.6 pF capacitor, eleven 6/0.4 um starvers and that impulse_gen's 3/0.4 and 8/0.4 um starvers (about 70 um^2 of gate). The impulse_gen now puts one 2.4/0.4 um starver on VBND and nothing on VBPD, and each tap buffer drives 8.1 um of its gate. The delay line figures were not taken again with it. The gate capacitance was not measured.

In power-down at fast_hot (PD high, TIN low, VTUNE at 0.6 V) the line draws 0.26 uA from VDD, every tap is at 0 V, VBND is at 0 V and VBPD at VDD. Checked with a transient from the working area.

## Mismatch estimate

No Monte Carlo was run. The estimate uses the kit's mismatch coefficients (3.9 mV um for the NMOS threshold) and the measured tuning slope. A starver threshold shift acts like a VBND shift, so the 3.6 mV sigma of a 3/0.4 um starver gives 3.6 mV x 0.56 ps/mV = 2.0 ps of stage delay sigma. The switches, static inverter and tap buffers add about 0.6 ps in quadrature, so the adjacent spacing sigma from the stage is about 2.1 ps against the 2.2 ps budget. The margin is thin, and a Monte Carlo with the kit's mismatch section should be run before the layout.

## First run: two gates per stage at slow_hot

The design review expected about 130 ps per stage at slow_hot with VTUNE at VDD against the 90 ps budget, so this was run first. The first check was a hand-written deck in the working area (one stage among five, tap buffer driving a 1/2 um inverter as the impulse_gen input, starver gates at the rails) at slow_hot:

| stage sizes | rising stage delay (ps) |
|---|---|
| 2:1 inverters, starvers 2/0.5 um and 4/0.5 um | 124.8 |
| 2:1 inverters, starvers 4/0.13 um and 8/0.13 um | 96.9 |
| skewed 1.5/1.5 starved and 0.7/2.5 static, starvers 8/0.3 um | 73.8 |
| same, slow_cold | 71.9 |

The skewed two-gate stage met the budget, so the one-inverter-per-tap fallback was not needed. With the drawn cell, the bias replica and real impulse_gen loads, the delay_stage testbench gives 87.4 ps at slow_hot with VTUNE at VDD, and the same deck at slow_cold gives 81.6 ps.

## Design failures

- The first stage sizes (2:1 inverters, 0.5 um starvers) gave 124.8 ps at slow_hot even with the starver gates at the rails. The cause was the four-high stack driving a full 2:1 static inverter. We skewed both gates toward the rising trigger edge, which gave 73.8 ps in the hand deck.
- A wide starver (8/0.5 um and 8/1 um) put 109 ps at typical below VTUNE = 0.45 V, in the steep region near threshold, and a 4/1 um starver gave 95 ps at slow_hot with VTUNE at VDD. The 3/0.4 um starver sits between the two.
- The slow-side margin at fast_cold is not met. The starver's threshold there is 0.24 V (the gate voltage for 100 nA x W/L at VDS = VDD/2), and at 0.25 V above it (VTUNE = 0.49 V) the stage delay is 109.9 ps against the 130 ps target. So at fast_cold the tuning point sits right at threshold plus 0.25 V. A smaller starver W/L would fix fast_cold but costs the slow_hot fast end, which has only 2.6 ps of margin. The likely fix is a bias mirror with a steeper transfer (for example a source-degenerated VTUNE input), which has not been tried.
- The falling stage delay is longer than the rising one (129 against 108 ps at typical, 181 against 111 ps at slow_hot). Each stage stretches the trigger's high time by the difference, about 0.7 ns over ten stages at slow_hot. At a 500 MHz trigger this leaves about 0.3 ns of low time at tap 10. A larger PMOS starver ratio in the replica would reduce it.
- The power-down current of 0.26 uA at fast_hot is inside the 0.3 uA share, but only just.
