# delay_line

The delay line is a chain of ten non-inverting stages plus one dummy stage. Each stage is a current-starved inverter followed by a static inverter, and each tap is taken from the stage output through a two-inverter buffer, so the line sees only the next stage and the buffer's first inverter. The dummy stage and its buffer give stage 10 the same load as the others. The cell is drawn as a common-centroid array with dummies at both ends (layout notes).

Only the rising trigger edge fires the impulse generators. It passes each starved inverter as a falling edge (NMOS starver and switch) and each static inverter as a rising one, while the falling trigger edge uses the PMOS starver, the PMOS switch and the static NMOS. The falling edge matters too, because every stage stretches the trigger's high time by its falling delay less its rising one.

## Ports

| port | direction | notes |
|---|---|---|
| TIN | input | starved inverter of stage 1 (11.2 um of gate, 20.4 fF at typical) |
| VTUNE | input | gates and one pass gate only |
| PD | input | active high |
| TAP1 to TAP10 | output | rising edge is the timing edge |
| VBND, VBPD | output | tuned starver gate voltages for the impulse generators' width delays |
| VDD, VSS | supply | |

## Bias and wake-up

VTUNE reaches VBND through a pass gate, so the NMOS starvers run directly on the tuning voltage. VBPD comes from a replica: an NMOS at 1/32 of a starver on VBND pulls its current from a diode-connected PMOS at 1/32 of a PMOS starver, so both starvers carry the same current while they limit. A 20 x 20 um MIM capacitor on each rail holds it against the stages' kickback. At slow_hot the PMOS starver is nearly fully on at the 100 ps setting, so the falling delay there is set by the PMOS switch and the static NMOS, which is why those two are large.

In power-down the pass gate opens, VBND is clamped to VSS and VBPD to VDD, and a 0.3 um keeper on each stage's starved PMOS node pulls it up, so with TIN low every tap sits low and nothing floats.

On release both rails travel 0.5 to 0.7 V. The pass gate is 48 um of PMOS (at slow_cold its NMOS is off and a 1 um gate was 37 kohm, a 65 ns time constant on VBND). VBPD gets a start-up boost: a second replica at 20 times the first (MNB, MPB, from the same fingers) joined to VBPD by a transmission gate while BOOST is high, with MPB's gate (gp) following VBPD through a second transmission gate, so the pair acts as a diode-connected replica 20 times stronger. The gate onto VBPD carries only the difference of the two halves, so the end of the boost leaves VBPD where it was. A weak PMOS (MPGC, 0.3/1 um) then lets gp up to VDD and the branch draws nothing. BOOST comes from a timer whose capacitor (CT, 17 x 17 um MIM) is held at VDD in power-down and discharged after release by a copy of the replica NMOS (MNT) on VBND, so the boost lasts about the same number of its own time constants at every corner (42 to 47 ns at slow_cold, 37 to 42 ns at fast_hot) and also waits for VBND.

With the line's block deck (`tclsh benches/blocks/delay_tuning.tcl CORNER wakeup VTUNE`, every tap loaded by an impulse_gen, TIN at 100 MHz), VBND and VBPD are within 1 mV of their final values 32 ns after PD falls at slow_cold and 22 ns after at fast_hot, and the stage delay is within 0.2 ps of final from 42 ns.

## Sizes

Every device that carries the rising edge has at least 0.5 um2 of gate. Wide devices use two or four fingers, which halves their drain junctions (that alone took a trial stage at slow_hot from 88.6 to 78.8 ps rising and from 143 to 108 ps falling). The stage is at 0.8 of release 0.2's first size, for energy.

| device | W/L (um), fingers | reason |
|---|---|---|
| NMOS starver | 16/0.4, 4 | W/L 40 puts the typical setting near 0.5 V, 6.4 um2 for 1.5 mV of threshold sigma |
| PMOS starver | 38.4/0.25, 4 | 2.4 times the NMOS width, as the replica, short since it is nearly on at the slow corners |
| starved inverter switches | 4.8/0.13 N, 6.4/0.13 P, 2 each | the PMOS switch sets the falling delay at the slow corners |
| static inverter | 7.2/0.13 N, 10.4/0.13 P, 2 each | drives the next stage (11.2 um) and the tap buffer, strong NMOS for the falling edge |
| tap buffer, first inverter | 3.9/0.13 N, 0.6/0.13 P | the NMOS carries the timing edge, the PMOS only resets |
| tap buffer, second inverter | 4/0.13 P in 2, 1.4/0.13 N | the PMOS drives the generator's input with the timing edge |
| replica | 0.5/0.4 N, 1.2/0.25 P | 1/32 of each starver |
| VTUNE pass gate | 48/0.13 P in 8, 2/0.13 N | VBND settles in about 28 ns at slow_cold, where the NMOS is off |
| boost replica (MNB, MPB) | 10/0.4 N in 20, 24/0.25 P in 20 | 20 times the replica in its own fingers |
| boost gates (MNBS, MPBS; MNGP, MPGP) | 4/0.13 N and P; 2/0.13 N and P | a 0.5 um gp gate made the boost loop ring at slow_cold |
| timer (MNT, CT) | 0.5/0.4 N, 17 x 17 um MIM | |

## Results

The whole transmitter's tap spacing with the extracted cell is in the README (tap_timing, CI run of fd53240: 99.81 to 100.43 ps at the table's settings, VTUNE 0.38 to 0.62 V). The stage's own figures come from `benches/blocks/delay_tuning.tcl` (schematic netlist, ten impulse_gen tap loads, one deck a corner and VTUNE under build/tuning/), which finds the VTUNE for a rising stage of 109 ps (100 ps at the output plus one 9 ps line section).

| corner | VTUNE (V) | rising (ps) | falling (ps) | falling less rising (ps) |
|---|---|---|---|---|
| typical | 0.5247 | 110.0 | 111.8 | 1.8 |
| slow_hot | 0.622 | 116.2 | 127.5 | 11.3 |
| slow_cold | 0.630 | 113.9 | 138.0 | 24.1 |
| fast_cold | 0.4703 | 111.2 | 101.3 | -9.9 |
| fast_hot | 0.4473 | 110.5 | 94.1 | -16.4 |

Near the setting the slope is about 5.5 ps per 10 mV at typical and 1.4 ps per 10 mV at slow_hot, so a tuning search needs millivolt steps. At slow_hot with VTUNE at VDD the stage takes 88.6 ps on the schematic (`benches/blocks/delay_stage.sp`) and 87.3 ps as extracted, against 90 ps. Ten stages stretch the trigger's high time by about 0.13 ns at slow_hot and 0.26 ns at slow_cold (0.7 ns at slow_hot in release 0.1).

The block testbench (`benches/blocks/delay_line.sp`, typical) gives tap edges of 21.8 ps rising and 63.8 ps falling and 1.87 pJ per trigger with 8.8 uA in the replica. In power-down at fast_hot (`delay_tuning.tcl fast_hot powerdown 0.440`) the line draws 0.866 uA. The leaking devices are exactly those of the rising edge (static PMOS 43 nA a stage, tap buffer output PMOS 21 nA and first NMOS 10 nA, switch and starver 13 nA, on the first-pass line), so a header or footer would sit in the timing path. A shared one droops with every tap, and one a stage adds its mismatch to a stage budget that is nearly used. Neither was drawn.

Thirty parts of the line alone (`make mc-delay_line MC_VTUNE=0.525`, typical) read 1.06 to 2.33 ps of spacing sigma (rms 1.67 ps). The split by group (first-pass stage) is in the mismatch notes.

## Attempts on the open targets

Falling edge within 15 ps of the rising one at every corner (spread 40.5 ps from fast_hot to slow_cold, scratch netlists at the settings above):
1. PMOS starver at 0.8 of its width: every corner's falling edge longer by about the same amount, spread 37.3 ps.
2. The same with an 8 um PMOS switch and a 9 um static NMOS: spread 41.4 ps, and the slow_hot stage at VDD 98.3 ps, over 90 ps.
3. A 4.8 um static NMOS and a 1.2 times wider PMOS starver (higher inverter threshold): spread 38.1 ps.
Both kinds of change move every corner alike, and the part of the spread that follows the supply (long at 1.08 V, short at 1.32 V) stays.

At least 130 ps a stage at fast_cold with VTUNE 0.25 V above the starver's threshold (0.235 V), while slow_hot at VDD stays within 90 ps (committed stage 100.5 ps and 88.6 ps):
1. A 16/0.5 um starver: 107.7 ps, and 91.5 ps at slow_hot, since a weaker starver slows both ends.
2. A 32/0.8 um starver: its threshold falls to 0.190 V and the stage took 64.5 ps at the check point.
3. VBND through a 6 kohm rppd with a VBPD-gated sink: 157.2 and 88.7 ps, both met, but Magic writes rppd without its EXTBlock layer, so the script could not draw it.
4. The same with MOS series devices, drawn (DRC, LVS and the row passed): 164.6 and 88.6 ps. Not in the cell, because the loop through the sink is positive (gain 0.25 to 0.4 near the fast settings), the VTUNE pin then supplies up to 10 uA, VBPD at fast_hot needs about 100 ns to settle and every setting moves. It needs a review of the bias path and a new tuning search first.

Energy: the stage at 0.67 gave 1.79 pJ but 92.0 ps at slow_hot (90.8 ps extracted), over 90 ps, so the stage stays at 0.8 (1.87 pJ, 87.3 ps extracted). What is left sits in nodes that do not shrink with the stage (the generator's input, the tap buffer's 0.5 um2 NMOS, wiring).

## Design failures

- Wake-up took 130 to 150 ns at slow_cold. The 1 um pass gate was 37 kohm with its NMOS off, and the 1x replica slewed VBPD with 11 uA into 2.3 pF. Fixed by the 48 um pass gate and the 20x boost. A 10x boost left VBPD 13 mV high after 32 ns.
- The boost halves first reached VBPD through a switch each. An NMOS switch on the PMOS half could not pass its current (VBPD 130 to 160 mV low), and with a PMOS switch the two let go at different moments and moved VBPD by -130 or +26 mV. One node for both halves and one transmission gate fixed it.
- With one node for both halves, the halves kept conducting through each other after the boost (185 uA static). A series NMOS starved the replica at slow_cold, so MPB's gate is switched instead (gp to VBPD during the boost, to VDD after it).
- gp first followed VBPD through 0.5 um devices, which put a pole near the boost loop's own, and VBPD rang by -27 mV at slow_cold. 2 um devices settle without overshoot.
- Release 0.1's tap buffer (0.3/0.6 um, then 2/1 um) gave 5.1 ps of spacing sigma alone, from the first NMOS's 19.7 mV threshold sigma and the output PMOS's length sigma. Both now have at least 0.5 um2 and the PMOS is wider.
- A first resized stage with single-finger devices met 90 ps at slow_hot rising but fell in 159 ps. The drain junctions of single fingers were much of the load, and two and four fingers took it to 78.8 and 108 ps, which left room for the stronger falling path.
