# delay_line

The delay line is a chain of ten non-inverting stages plus one dummy stage. Each stage is a current-starved inverter followed by a static inverter, and each tap is taken from the stage output through a two-inverter buffer, so the line sees only the next stage and the buffer's first inverter. The dummy stage (stage 11) and its buffer give stage 10 the same load as the others. Every stage and every buffer is the same, so the cell can be drawn later as a common-centroid array with dummies at both ends.

Only the rising edge of the trigger fires the impulse generators. It passes each starved inverter as a falling edge (NMOS starver and NMOS switch) and each static inverter as a rising one (PMOS), while the falling trigger edge uses the PMOS starver, the PMOS switch and the static NMOS. The falling edge matters too, because every stage stretches the trigger's high time by its falling delay less its rising one. The target is to hold the two within 15 ps of each other at every corner's 100 ps setting, which the first pass met at four corners and this cut does not meet at fast_hot or slow_cold (see Falling edge and the fast_cold margin).

## Bias

VTUNE reaches VBND through a pass gate, so the VTUNE pin sees only gates and the pass gate's junctions, and the NMOS starvers run directly on the tuning voltage. VBPD comes from a replica: an NMOS at 1/32 of an NMOS starver (0.5/0.4 um) on VBND pulls its current from a diode-connected PMOS at 1/32 of a PMOS starver (1.2/0.25 um), so both starvers carry the same current while they are current-limited. A 20 x 20 um MIM capacitor on each rail holds it against the stages' kickback.

The two rails keep their meaning for the impulse generator's width replica: VBND is the NMOS starver gate, and VBPD is the gate voltage at which a PMOS starver of W/L 192 carries the current of an NMOS starver of W/L 50 on VBND.

At slow_hot the 100 ps setting sits high enough (VBPD at 0.41 V) that the PMOS starver is nearly fully on. There the falling delay is set by the strength of the PMOS switch and the static NMOS, not by the replica ratio, which is why those two devices are large.

In power-down the pass gate opens, VBND is clamped to VSS and VBPD to VDD, and the replica carries no current. A 0.3 um keeper PMOS on each stage's starved PMOS node pulls that node up, so with TIN low every tap sits low and no node floats.

## Wake-up

When PD falls, both rails have to travel about 0.5 to 0.7 V. Left to themselves they are slow. VBND charges from the VTUNE pin through the bench's 1 kohm and the pass gate, and at slow_cold a 1 um pass gate is a 37 kohm PMOS (its NMOS is off with VBND at 0.63 V), which gives VBND a time constant of about 65 ns with its 1.7 pF. VBPD starts at VDD and only the 1x replica pulls it down, with 9 to 11 uA into 2.3 pF, and its last few millivolts settle with C/gm of the replica PMOS, 24 ns at slow_cold and 31 ns at fast_hot. So the pass gate is now wide (48 um PMOS in eight fingers, 2 um NMOS), and VBPD gets a start-up boost.

The boost is a second replica at 20 times the first (MNB and MPB, built from the same 0.5 um and 1.2 um fingers, so the ratio holds). Its two drains meet on their own node (db), which a transmission gate (MNBS, MPBS) joins to VBPD while BOOST is high. During the boost, MPB's gate (gp) follows VBPD through a second transmission gate (MNGP, MPGP), so the pair acts as a diode-connected replica 20 times stronger, and VBPD slews and settles 21 times faster. The gate onto VBPD carries only the difference of the two halves, which is near zero once VBPD has settled, so the end of the boost leaves VBPD where it was. After the boost, a weak PMOS (MPGC, 0.3/1 um) lets gp up to VDD, so MPB turns off and the branch draws nothing.

BOOST comes from a timer that follows the replica. In power-down CT (17 x 17 um MIM, about 0.43 pF) is held at VDD. After PD falls, a copy of the replica NMOS (MNT, 0.5/0.4 um on VBND) discharges it, and BOOST ends when CT crosses the NAND's threshold. The replica current at the 100 ps setting is 8.8 uA at typical, 11.0 uA at slow_cold and 9.4 uA at fast_hot, and the boost's own settling speed scales with the same current, so the boost keeps about the same number of its own time constants at every corner. It ended 42 to 47 ns after PD fell at slow_cold and 37 to 42 ns after at fast_hot. Because MNT runs on VBND, the timer also waits for VBND to come up.

In power-down BOOST is low, both transmission gates are open, gp sits at VDD and VBND at VSS, so the boost halves sit stacked across the supply and CT holds its charge with the timer NMOS off. This leaves 40 nA of leakage through MPB and MNB at fast_hot, most of it MPB's.

## Sizes

Every device that carries the rising timing edge has at least 0.5 um2 of gate, so its threshold sigma is at most 5.5 mV (NMOS). Wide devices use two or four fingers, which halves their drain junctions. That alone took the slow_hot stage from 88.6 to 78.8 ps rising and from 143 to 108 ps falling at VTUNE = VDD on one trial sizing.

In this pass the stage was scaled to 0.8 of its first size (switches, static inverter and both starvers alike, so the delay against VTUNE moves little) and the tap buffer's non-timing devices and its output PMOS were made smaller, for energy. A scale of 0.67 went over 90 ps at slow_hot with VTUNE = VDD (see Energy).

| device | W/L (um), fingers | reason |
|---|---|---|
| NMOS starver | 16/0.4, 4 | W/L 40 sets the typical 100 ps setting near 0.53 V; 6.4 um2 gives 1.5 mV of threshold sigma |
| PMOS starver | 38.4/0.25, 4 | 2.4 times the NMOS width, as the replica; nearly fully on at the slow corners, so it is made short and wide; its mismatch does not reach the rising edge |
| starved inverter switches | 4.8/0.13 N, 6.4/0.13 P, 2 each | the PMOS switch sets the falling delay at the slow corners |
| static inverter | 7.2/0.13 N, 10.4/0.13 P, 2 each | drives the next stage (11.2 um) and the tap buffer (4.5 um); the strong NMOS balances the falling edge |
| tap buffer, first inverter | 3.9/0.13 N, 0.6/0.13 P | the NMOS carries the timing edge, so it gets 0.5 um2; the PMOS only resets the tap |
| tap buffer, second inverter | 4/0.13 P in 2 fingers, 1.4/0.13 N | the PMOS drives one impulse_gen input (8.1 um of gate) with the timing edge |
| replica | 0.5/0.4 N, 1.2/0.25 P | 1/32 of each starver |
| keeper | 0.3/0.13 P | power-down level only |
| VTUNE pass gate | 48/0.13 P in 8 fingers, 2/0.13 N | VBND within 5 mV about 28 ns after PD falls at slow_cold, where the NMOS is off |
| boost replica (MNB, MPB) | 10/0.4 N in 20 fingers, 24/0.25 P in 20 fingers | 20 times the replica, in its own finger widths |
| boost gates (MNBS, MPBS; MNGP, MPGP) | 4/0.13 N and P; 2/0.13 N and P | a 0.5 um gp gate made the boost loop ring at slow_cold |
| gp pull-up (MPGC) | 0.3/1 P | lets MPB off slowly, after the gate onto VBPD has opened |
| timer (MNT, CT) | 0.5/0.4 N, 17 x 17 um MIM | boost of 37 to 47 ns at slow_cold and fast_hot |

## Ports

| port | direction | notes |
|---|---|---|
| TIN | input | starved inverter of stage 1 (11.2 um of gate, 20.4 fF at typical) |
| VTUNE | input | gates and one pass gate only |
| PD | input | active high |
| TAP1 to TAP10 | output | rising edge is the timing edge |
| VBND, VBPD | output | tuned starver gate voltages for the impulse generators |
| VDD, VSS | supply | |

## Results

Every figure below is from the schematic netlist with ten impulse_gen instances as the tap loads (the first-pass impulse_gen of release 0.2, EN and POL high, PD on the line's PD, PG and NG loaded with 200 fF and 100 fF), run by `benches/blocks/delay_tuning.tcl`. It writes one deck a corner and VTUNE under `build/tuning/`, with the corner's model sections, supply and temperature. The stage delay is the tap 2 to tap 10 time divided by eight, and the 100 ps setting is the VTUNE that gives a rising stage delay of 109 ps (100 ps at the output plus one 9 ps line section), found by the script's secant search.

This cut moves the stage delay, so every corner's setting moves with it. Figures of this cut:

| corner | VTUNE (V) | rising (ps) | falling (ps) | falling less rising (ps) | VBPD (V) |
|---|---|---|---|---|---|
| typical, 100 ps setting | 0.5247 | 108.9 | 109.3 | 0.4 | 0.602 |
| typical | 0.520 | 111.5 | 111.4 | -0.1 | 0.607 |
| typical | 0.530 | 106.2 | 107.1 | 0.9 | 0.598 |
| slow_cold | 0.630 | 113.7 | 136.9 | 23.2 | 0.405 |
| fast_cold, 100 ps setting | 0.4703 | 109.0 | 97.6 | -11.4 | 0.761 |
| fast_cold | 0.480 | 102.0 | 92.7 | -9.3 | 0.751 |
| fast_hot, 100 ps setting | 0.4473 | 108.8 | 91.0 | -17.8 | 0.793 |
| fast_hot | 0.440 | 113.2 | 93.7 | -19.5 | 0.799 |

The settings of slow_hot and slow_cold on this cut were not searched. The tables below are from the first pass of release 0.2, before the stage was scaled to 0.8.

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

The stage delay at slow_hot with VTUNE at VDD was 86.4 ps on the first pass and is 88.6 ps on this cut (`benches/blocks/delay_stage.sp`), against the 90 ps budget, and 87.3 ps as extracted (layout notes). At fast_cold the starver's threshold (the gate voltage for 100 nA per square at VDS = VDD/2, from a DC sweep of one 20/0.4 um starver) is 0.235 V, and at 0.25 V above it (VTUNE = 0.485 V) the stage takes 94.1 ps against the 130 ps budget (see Design failures).

The delay_line testbench (`benches/blocks/delay_line.sp`, typical, VTUNE = 0.516 V) on this cut gives 113.7 ps rising and 113.2 ps falling a stage, nine spacings from 113.4 to 114.7 ps (the first is the longest because stage 1 is driven by the testbench's 50 ohm edge), tap edges of 21.8 ps rising and 63.8 ps falling (10 to 90%), and 20.4 fF on TIN. The line draws 1.87 pJ per trigger (rising and falling edge) from VDD and 8.8 uA of static current in the replica, against 2.33 pJ for the first pass of release 0.2 and 0.64 pJ and 11 uA for release 0.1.

In power-down at fast_hot (`tclsh benches/blocks/delay_tuning.tcl fast_hot powerdown 0.440`: PD high, TIN low, a 20 ns transient read over its last 5 ns) the line draws 0.866 uA from VDD, every tap is below 10 uV, VBND sits at 0 V and VBPD at VDD, and the VTUNE source delivers 1.7 nA.

## Wake-up results

`tclsh benches/blocks/delay_tuning.tcl CORNER wakeup VTUNE` runs the tuning deck (every tap loaded by its impulse_gen, whose PD follows the line's) with PD falling at 10 ns through 1 kohm while TIN runs at 100 MHz from 2 ns, for 142 ns. It samples VBND and VBPD 0.1 ns before every rising TIN edge, so each sample is the rail's level between the stages' kicks, and takes the last sample as the final value. Schematic figures of this cut, at VTUNE 0.632 V (slow_cold) and 0.447 V (fast_hot, its 100 ps setting):

| time after PD falls | slow_cold, VBND | slow_cold, VBPD | slow_cold, rising stage | fast_hot, VBND | fast_hot, VBPD | fast_hot, rising stage |
|---|---|---|---|---|---|---|
| 1.9 ns | -372.3 mV | +671.3 mV | no edge (PD high) | -181.8 mV | +494.2 mV | no edge (PD high) |
| 11.9 ns | -112.8 mV | +472.5 mV | 407.0 ps | -4.0 mV | +17.4 mV | 213.8 ps |
| 21.9 ns | -14.3 mV | +18.0 mV | no edge | -0.1 mV | -0.5 mV | 110.9 ps |
| 31.9 ns | -0.8 mV | +0.8 mV | 117.0 ps | 0.0 mV | -0.7 mV | 109.1 ps |
| 41.9 ns | -0.1 mV | -0.2 mV | 113.3 ps | -0.6 mV | -1.1 mV | 109.1 ps |
| 51.9 ns | -0.6 mV | -0.7 mV | 113.1 ps | 0.0 mV | -0.7 mV | 109.4 ps |
| 61.9 ns and later | within 0.4 mV | within 0.4 mV | 113.1 to 113.2 ps | within 0.1 mV | -0.5 mV, falling to 0 | 109.0 to 109.2 ps |

The rising stage is that of the TIN edge 10 ns before the sample, and "no edge" means tap 2 did not rise while TIN was high. At slow_cold the edge 2 ns after PD fell still crawled through the line at 407 ps a stage, and its falling edge then stalled while VBPD was high, so tap 2 was still high when the next edge came. The final values are VBND 0.6319 V and VBPD 0.4041 V at slow_cold (VTUNE 0.632 V, 113.1 ps a stage on this cut), and VBND 0.4469 V and VBPD 0.7952 V at fast_hot (109.1 ps a stage). The boost ended 42 to 47 ns after PD fell at slow_cold and 37 to 42 ns after at fast_hot in the scratch runs below, which save BOOST. Between edges the rails also carry the stages' kicks, up to +3 and -4 mV at slow_cold and +9 and -11 mV at fast_hot in the scratch runs, which is the line's own behaviour and not part of the wake-up.

Before the change, the same kind of run (a scratch deck with inverter tap loads and the width starvers of the impulse generators as rail loads, slow_cold, VTUNE 0.632 V) still had VBND 132 mV low and VBPD 609 mV high 72 ns after PD fell, and no edge reached tap 10 in the first 80 ns. With the boost, that scratch deck gave VBND within 5 mV 28 ns after PD fell and VBPD 30 ns after, on the continuous waveform including the kicks.

## Mismatch

The Monte Carlo runs are in the mismatch notes. With every device drawn, 30 parts of the delay line alone at typical read 1.07 to 2.27 ps of spacing sigma (rms 1.65 ps), against 2.38 to 9.20 ps (rms 5.43 ps) for release 0.1. With mismatch on one group at a time, the tap buffers give 0.95 ps rms, the static inverters 1.21 ps, the starvers 0.80 ps and the switches 0.41 ps. Those figures are from the first pass. The stage at 0.8 of that size reads 1.06 to 2.33 ps (rms 1.67 ps) over 30 parts at its own 100 ps setting (see Energy); the split by group was not rerun.

## Energy

The line's budget is 1.6 pJ per trigger (rising and falling edge, from VDD, less the static replica current) at typical. The figures come from `benches/blocks/delay_line.sp` (typical, VTUNE 0.516 V) on scratch copies of the netlist, and the slow_hot figure from `benches/blocks/delay_stage.sp` (slow_hot, VTUNE = VDD, impulse_gen loads).

| sizing | energy per trigger | slow_hot stage at VTUNE = VDD, schematic | extracted (signoff row) |
|---|---|---|---|
| first pass of release 0.2 | 2.33 pJ | 86.4 ps | 84.2 ps |
| tap buffer only: 4 um output PMOS, 1.4 um NMOS, 0.6 um first PMOS | 2.18 pJ | 86.0 ps | not run |
| stage at 0.67, first pass tap buffer | 1.79 pJ | 92.0 ps | not run |
| stage at 0.67 and the smaller tap buffer | not run | not run | 90.8 ps |
| stage at 0.8 and the smaller tap buffer (this cut) | 1.87 pJ | 88.6 ps | 87.3 ps |

The stage at 0.67 gave 1.79 pJ with the first-pass tap buffer, and with the smaller tap buffer (about 0.15 pJ less again, energy not run) it failed the 90 ps row as drawn. The rest of the energy sits in nodes that do not shrink with the stage: the impulse generator's input on every tap, the tap buffer's first NMOS at the 0.5 um2 floor and the wiring. The energy row is not met for the line's share, and the stage cannot go lower without a faster stage at slow_hot. The cut at 0.8 keeps 2.7 ps of margin on the extracted row.

The Monte Carlo of the cut (`make mc-delay_line MC_VTUNE=0.525`, 30 seeds, typical, its own 100 ps setting) reads 1.06 to 2.33 ps of spacing sigma over the parts, rms 1.67 ps, against 1.07 to 2.27 ps and 1.65 ps before the shrink. The run leaves impulse_gen's new PD pin unconnected inside the loads, because the Monte Carlo script still wraps the cell with the first-pass port list, so the loads are correct only as gate capacitance.

## Power-down

The line's budget is 0.2 uA from VDD at fast_hot. In power-down with TIN low every node is at a rail, and what leaks are the devices that are off with the full supply across them. These are exactly the devices of the rising timing edge: the static inverters' PMOS, the tap buffers' first NMOS and output PMOS, and the starved inverter's NMOS switch, whose long NMOS starver below it leaks too much to stack it. An operating point of the first-pass line at fast_hot gave per stage 43 nA in the static PMOS, 21 nA in the tap buffer's output PMOS, 10 nA in its first NMOS and 13 nA through the switch and starver, 1.03 uA for the line.

| attempt | run | VDD current at fast_hot |
|---|---|---|
| first pass of release 0.2 | scratch power-down deck, fast_hot, VTUNE 0.44 V | 1.032 uA |
| boost with its halves on switches (rejected for the wake-up, see Design failures) | same deck | 1.044 uA |
| boost as drawn, halves stacked across the supply | same deck | 1.073 uA |
| boost as drawn and the stage at 0.8 with the smaller tap buffer (this cut) | `delay_tuning.tcl fast_hot powerdown 0.440` | 0.866 uA |

A header or footer switched by PD would have to sit in the rising edge's path, because that is where the off devices are. Sharing one between the stages keeps its mismatch out of the spacings, but the ten taps fire 100 ps apart and each one draws its edge current through the same switch, so the shared rail droops further with every tap unless the switch is as wide as the devices it serves, and then it leaks as much as they do. A switch in every stage adds its own mismatch to a stage budget that is nearly used (1.67 ps rms of 1.8). Neither was drawn, and the row is not met for the line's share. Holding the other rest state (TIN high) in power-down would put the small non-timing devices across the supply instead, but it drives every tap high, which the impulse generators and the top level do not expect.

## Slow-side tuning margin at fast_cold

The budget is at least 130 ps a stage at fast_cold with VTUNE 0.25 V above the starver's threshold, while the stage stays at most 90 ps at slow_hot with VTUNE at VDD. The threshold is the gate voltage for 100 nA per square at VDS = VDD/2, from a DC sweep of one starver (0.235 V for 20/0.4 um at fast_cold, so VTUNE = 0.485 V). Every run below is `tclsh benches/blocks/delay_tuning.tcl CORNER sweep VTUNE` on the schematic netlist, edited in a scratch copy for each attempt. The committed stage gives 100.5 ps rising at fast_cold and 88.6 ps at slow_hot.

Attempt 1, a longer NMOS starver. The starver went from 16/0.4 to 16/0.5 um (W/L 32), and the replica and its copies (MNREP, MNT, MNB) to 0.5 um as well. Its threshold is 0.226 V, so the check point is VTUNE = 0.476 V. The stage took 107.7 ps there, and 91.5 ps at slow_hot with VTUNE at VDD. Both rows fail, because a weaker starver slows the fast end as much as the slow one.

Attempt 2, a long starver at the old W/L. A 32/0.8 um starver (replica 1/0.8 um, MNB 20/0.8 um) should follow a square law further up and so gain more current at VDD than near threshold. Its threshold is 0.190 V at fast_cold (the kit's threshold falls with length), so the check point is VTUNE = 0.440 V, where the stage took only 64.5 ps. It gave 86.4 ps at slow_hot. The longer device is the faster one near its own threshold, and the row fails by a wide margin.

Attempt 3, a kit resistor and a sink. VBND was fed from the pass gate through a 6 kohm rppd (0.5 x 11.5 um), with a 0.3/3 um NMOS sink on VBND gated by VBPD. At fast_cold with VTUNE at 0.485 V, VBND sat at 0.427 V and the stage took 157.2 ps; at slow_hot with VTUNE at VDD, 88.7 ps. Both rows were met. Magic writes rppd without the EXTBlock layer, so the resistor could not be drawn by the layout script alone, and the series resistance went into MOS devices instead.

Attempt 4, a MOS series gate in place of the resistor. An always-on NMOS (0.5/0.8 um, gate on VDD) and PMOS (16/0.13 um in four fingers, gate on VSS) in series between the VTUNE pin and the pass gate, a 0.3/2.25 um NMOS sink on VBND gated by VBPD and switched off until the start-up boost ends, and a 48/0.13 um PMOS that joins VTUNE to VBND during the boost. The stage took 164.6 ps rising (140.0 ps falling) at fast_cold with VTUNE at 0.485 V (VBND 0.422 V), and 88.6 ps at slow_hot with VTUNE at VDD, so both rows were met. It was also drawn, and the delay line's own configuration passed DRC, LVS and its row with it. It is not in the cell. The loop through the sink is positive (a lower VBND raises VBPD, which opens the sink), with a gain of 0.25 to 0.4 near the fast corners' settings, the VTUNE pin then supplies up to 10 uA instead of seeing gates only, VBPD at fast_hot takes about 100 ns to come within 5 mV after PD falls (the stage is 13% fast at 50 ns, which the whole transmitter's wake-up row would see), power-down rises by 5 nA, and every corner's setting moves (by about 45 mV at fast_cold, 24 mV at fast_hot and 13 mV at typical). It needs a design review of the changed bias path, a new tuning search and the whole-transmitter wake-up at every corner before it can go in.

## Falling edge balance

The budget is a falling stage delay within 15 ps of the rising one at every corner's 100 ps setting. Runs of the committed stage (`delay_tuning.tcl CORNER sweep VTUNE`, schematic, today's impulse_gen loads), at the 100 ps settings of that cut and, for the slow corners, whose settings were not searched, a little below them:

| corner | VTUNE (V) | rising (ps) | falling (ps) | falling less rising (ps) |
|---|---|---|---|---|
| typical | 0.5247 | 110.0 | 111.8 | 1.8 |
| slow_hot | 0.622 | 116.2 | 127.5 | 11.3 |
| slow_cold | 0.630 | 113.9 | 138.0 | 24.1 |
| fast_cold | 0.4703 | 111.2 | 101.3 | -9.9 |
| fast_hot | 0.4473 | 110.5 | 94.1 | -16.4 |

The spread from fast_hot to slow_cold is 40.5 ps against a 30 ps window, so every attempt had to narrow the spread and not only shift it. The three attempts were run on scratch copies of the netlist at the VTUNE values above.

Attempt 1, a weaker PMOS starver. The PMOS starver went to 0.8 of its width (30.7 um), with the replica unchanged, so that VBPD keeps its meaning for the impulse generator. The falling edge got longer by about the same amount everywhere: 111.1 and 117.7 ps at fast_hot (+6.6 ps), 111.8 and 127.0 ps at fast_cold (+15.2 ps) and 114.1 and 158.0 ps at slow_cold (+43.9 ps). The spread only went from 40.5 to 37.3 ps.

Attempt 2, attempt 1 with a stronger falling path. The PMOS switch went from 6.4 to 8 um and the static NMOS from 7.2 to 9 um, to shorten the falling edge where the switch limits it (the slow corners). At fast_hot the stage gave 130.2 ps rising and 122.2 ps falling (-8.0 ps), but the larger gates slowed the rising edge by 20 ps at the same VTUNE. At slow_cold it gave 127.4 and 160.8 ps (+33.4 ps), and at slow_hot with VTUNE at VDD the rising stage took 98.3 ps, over the 90 ps row.

Attempt 3, a higher static inverter threshold. With the static NMOS stronger than the PMOS, the inverter's threshold is a larger fraction of VDD at low supply and slow thresholds, so the PMOS starver has further to pull at the slow corners. The static NMOS went from 7.2 to 4.8 um to raise the threshold everywhere, and the PMOS starver to 1.2 times its width (46.1 um) to pull the offset back. At fast_hot the stage gave 94.2 ps rising and 81.9 ps falling (-12.3 ps), at slow_cold 103.5 and 129.3 ps (+25.8 ps), so the spread narrowed only from 40.5 to 38.1 ps. The lighter starved node made the rising edge faster (81.5 ps at slow_hot with VTUNE at VDD), which would leave room for a stronger falling path. Attempt 2 showed, however, that a stronger falling path moves the fast corners at least as much as the slow ones (against attempt 1, -14.6 ps at fast_hot and -10.5 ps at slow_cold).

The row stays open. Both kinds of change moved the falling edge by nearly the same amount at every corner, and the part of the spread that follows the supply (long at the 1.08 V corners, short at the 1.32 V ones) was hardly touched.

## Design failures

- The wake-up took 130 to 150 ns at slow_cold in the whole transmitter. Two causes added up. The 1 um pass gate is a 37 kohm PMOS at slow_cold with its NMOS off, so VBND alone needed about 65 ns a time constant, and the 1x replica slewed VBPD down from VDD with 11 uA into 2.3 pF, which takes about 140 ns for 0.68 V. Clamping VBPD to VSS in power-down instead would turn every PMOS starver on and put the replica PMOS across the supply. The pass gate is now 48 um of PMOS and VBPD has a 20x boost (see Wake-up).
- A 10x boost joined to VBPD by a transmission gate (scratch netlist, light deck, slow_cold) left VBPD 13 mV high 32 ns after PD fell; 20x gave 3.1 mV.
- The boost halves first reached VBPD through a switch each, so that in power-down each half sat behind an open switch. An NMOS switch on the PMOS half cannot pass the half's current with its source at VBPD, and VBPD settled 130 mV low at slow_cold and 160 mV low at fast_hot. With a PMOS switch there, the release went wrong instead: the two switches let go at different moments and the half still on moved VBPD by -130 mV (the PMOS gate on the NAND's slow edge) or +26 mV (both gates on sharp edges one inverter apart) at slow_cold.
- With both halves on one node and a single transmission gate to VBPD, the release is clean, but the block bench at typical then read 185 uA of static current: after the boost the two halves kept conducting through each other. A series NMOS to break the branch lowered MNB's drain below the replica's and left VBPD 9 mV high during the boost at slow_cold, where the replica NMOS sits near the edge of saturation. Switching MPB's gate instead (gp to VBPD during the boost, to VDD after it) breaks the branch without touching the current path.
- gp first followed VBPD through 0.5 um devices. Their resistance with MPB's gate put a pole close to the boost loop's own, and VBPD rang by -27 mV at slow_cold 22 ns after PD fell. With 2 um devices it settles without overshoot.
- Release 0.1's tap buffer (0.3/0.6 um, then 2/1 um at 0.13 um) gave 5.1 ps of spacing sigma on its own, through the 19.7 mV threshold sigma of the first NMOS and the 2 nm length sigma of the PMOS that drives the tap. Both are now at least 0.5 um2 and the PMOS is wider (three times on the first pass, for 0.95 ps, and twice in this cut).
- The first resized stage (switches 4 um, static inverter 10/4 um, starvers 16/0.4 and 32/0.4 um, one finger each) met 90 ps at slow_hot with VTUNE at VDD (85.6 ps) but fell in 159 ps. Raising the PMOS starver's share does little there. Doubling it in release 0.1's cell (replica PMOS 0.25/0.4 um) moved the slow_hot falling delay at VTUNE = 0.7 V only from 181.1 to 175.2 ps, because VBPD already sat at 0.16 V and the PMOS starver was nearly fully on. The falling delay was set by the PMOS switch and the static NMOS, and every width added to them slowed the rising edge past 90 ps (106 ps with an 8 um PMOS switch and a 6 um static NMOS). Much of the load turned out to be the drain junctions of single-finger devices. A sizing with 6 and 8 um switches, a 14/7 um static inverter and 24/0.4 and 48/0.4 um starvers went from 88.6 ps rising and 143 ps falling to 78.8 and 108 ps when the switches and the static inverter got two fingers and the starvers four, which left room for the stronger falling path.
- The falling delay is within 15 ps of the rising one at four corners but not at slow_cold, where it is 25.9 ps longer. At slow_cold the PMOS starver still limits (VBPD 0.40 V with a cold threshold), but a larger PMOS share would push fast_hot, already at -14.7 ps, out of the window on the other side. An 11 um PMOS switch with a 10 um static NMOS closed slow_cold to about 14 ps at VTUNE = 0.632 V but slowed the rising edge by 11 ps at the same VTUNE, so slow_hot at VTUNE = VDD would land near or over 90 ps (not run). Ten stages now stretch the trigger's high time by about 0.13 ns at slow_hot and 0.26 ns at slow_cold (0.7 ns at slow_hot in release 0.1).
- The slow-side tuning margin at fast_cold is not met (100.5 ps against 130 ps, 94.1 ps on the first pass and 109.9 ps in release 0.1). The fast_cold 100 ps setting sits only 0.23 V above the threshold, and slow_hot at VTUNE = VDD has only 2.7 ps of margin on the extracted row, so a weaker starver alone cannot help (see Slow-side tuning margin at fast_cold).
