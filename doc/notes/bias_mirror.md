# bias_mirror

## Design

The cell turns the 50 uA that the board pushes into IREF into the four gate rails of the ten tap sources. Each rail comes from a replica of the tap stack, built from the tap's own fingers at 1/100 of its size, so the replica runs at the tap's current density and the tap carries 100 times the replica current. The replicas take 40 uA, which is 0.8 times IREF, so a tap carries 4 mA for 50 uA in.

IREF flows into the reference diode MR1 under its self-cascode MR1C. The gates of both (node NREF) reach the pin through the transmission gate MS1 and MS2, which carries no DC current, so the pin sits about one VGS above VSS. MR3 copies the current into the PMOS diode MR4 (node PREF). Every mirror device that sets a replica current is a self-cascoded pair: a 0.5 um device under a much wider 0.5 um device, both gates on NREF or PREF. The wide device holds the lower one's drain at about 0.1 to 0.2 V whatever the output voltage, so the copies stay within about 4% over corners where plain mirrors drifted by 10 to 20%.

| rail | branch | what sets the voltage |
|---|---|---|
| VBN | MB1 feed (41 uA) into MB2 to MB4 | NMOS tap stack at 1/100: cascode and switch as strings of five 2.8 um fingers, source as two 3 um fingers in series, source gate tied to the top |
| VBNC | MC1 feed into MC2, MC7, RC1 | cascode diode (as MB2) on about 0.12 V, so the tap's switch and source get about 0.15 V at slow_hot |
| VBP | MP1 sink (39 uA) from MP2 to MP4 | PMOS tap stack at 1/100: cascode and switch as two strings of five fingers (3 and 3.25 um), source as one 5 um finger, source gate tied to the bottom |
| VBPC | MQ1 sink from MQ2, MQ7, RQ1 | cascode diode (as MP2) hanging from about 0.15 V below VDD |

A string of five fingers in series behaves like a fifth of one finger to within a few millivolts of gate voltage, which is why the replicas are strings and not narrower fingers. The feed of VBN is trimmed 2.5% up and the sink of VBP 2.5% down, which centres both polarities on 4 mA at typical. MC7 and MQ7 copy the boost copies' MC6 and MQ6, so the boosted and settled rails agree.

The headroom split follows the budget. At slow_hot the switch and source of each side get 0.15 to 0.16 V, and the cascode gets 0.38 to 0.39 V with LINE at VTERM. VBNC sits 0.11 V below VDD and VBPC 0.10 V above VSS there, set by the tap cascode's VGS at 4 mA.

Decoupling is MOS capacitance (m = 40 copies of a 10 x 1 um device on each rail, NMOS on VBN and VBNC, PMOS on VBP and VBPC). The tap source gates add to it (the ten PMOS source devices alone are about 10 pF on VBP).

## IREF input

MR1's drain is on the IREF pin at all times, and the power-down switch is in its gate connection. In release 0.1 the switch was an NMOS in series with the diode. With its gate at VDD and its source on the diode it dropped 0.57 V at slow_cold, the pin sat at 1.03 V of 1.08 V, and the bench mirror delivered only 28.6 uA. The switch is now a transmission gate, because at slow_cold an NMOS alone passes the 0.56 V of NREF only in weak inversion and NREF took about 60 ns to settle.

We ran an operating point of the cell fed from the harness's PMOS mirror (40/0.5 um pair, 4 fingers, 50 uA into its diode) on its own supply at the cell's VDD, in scratch copies of one deck with each corner's model sections, supply and temperature. Schematic figures:

| corner | IREF pin | VDD less pin | IREF delivered | IREF with PD high |
|---|---|---|---|---|
| typical | 0.491 V | 0.710 V | 51.6 uA | 0.5 nA |
| slow_hot | 0.531 V | 0.549 V | 50.4 uA | 0.6 nA |
| slow_cold | 0.560 V | 0.520 V | 49.8 uA | 4.2 pA |
| fast_cold | 0.456 V | 0.864 V | 53.1 uA | 0.25 nA |
| fast_hot | 0.425 V | 0.895 V | 52.8 uA | 34 nA |

The release 0.1 cell in the same deck at slow_cold gave a pin of 1.032 V and 28.6 uA. The slow_cold row comes from a transient 380 ns after PD falls, because the operating point there does not converge. The pin is now at least 0.52 V below VDD at every corner, against the 0.35 V that the board reference needs. The bench mirror delivers up to 53 uA at the fast corners, because its output device sees a much larger drain voltage than its diode. That error belongs to the bench. In power-down the IREF current is leakage of the off diode, about 0.1% of the reference at fast_hot, so the mirror is stopped.

## Start-up boost

When PD falls, PDB charges the timer node through RT1 (rppd, about 40 kohm) into CT1 (cap_cmim, 31 x 31 um, about 1.4 pF). DLY follows through two inverters and goes high about 40 ns later. BOOST = NOR(PD, DLY) is high in between, and two inverter stages drive BOOST and BOOSTB into the large gate load of the boost switches.

During BOOST each rail gets a ten-times copy of its own branch (MB5 to MB9, MC3 to MC6 with RC2, MP5 to MP9, MQ3 to MQ6 with RQ2). The feeds of the copies are self-cascoded like the 1x feeds, so the boosted rail lands on the settled value. Three details keep the end of the boost from disturbing the rails:

- The copies' feeds take their gates from NREFB and PREFB, which transmission gates join to NREF and PREF only during BOOST. The copies' cascode gates likewise sit on VBNCB and VBPCB. When the boost ends, the channel charge of these large devices goes into the isolated nodes and not into the reference or the rails.
- Each copy, feed and replica together, reaches its rail through one transmission gate (MBT, MCT, MPT, MQT). The feed and the replica balance locally, so almost no current crosses the gate at the end of the boost, and both halves let go at the same instant.
- The switch strings inside the replica copies have their gates at the static level, as in the 1x replicas.

## Power-down

PD high opens MS1 and MS2, and MR2 and MR5 clamp NREF to VSS and PREF to VDD. MR1 is then off, so no current flows into IREF and the bench reference stops, and every feed and sink is off. The sources of the NMOS mirror devices (MR1, MR3, MP1, MQ1, MP5, MQ3) share the node NFOOT, which the footer MF1 joins to VSS while PD is low. Because they share it, the footer's few millivolts do not change the mirror ratio. In power-down MF1 opens, so the leakage of the off sinks against the clamps MP10 and MQ10 has to pass a second off device. MB10 and MC10 pull VBN and VBNC to VSS, and MP10 and MQ10 pull VBP and VBPC to VDD, so every tap source is off whatever PG and NG do. NREFB and VBNCB are held at VSS and PREFB and VBPCB at VDD outside the boost. The timer node discharges through RT1 while PD is high.

## Results

`benches/blocks/bias_mirror.sp` loads the rails with ten switched_sources, each with its own gate driver and 25 ohm to VTERM, and two probe sources held on (one PMOS, one NMOS) from their own supply into 25 ohm. The reference is the harness's PMOS mirror. PD falls at 100 ns. Tap 1 fires alone at 300 ns, then all ten taps fire 100 ps apart from 310 ns. Tap 1 then gets a 10 ns PMOS pulse and tap 2 a 10 ns NMOS pulse for the static current. The other corners are scratch copies of the deck with that corner's sections, temperature and supply. Schematic figures:

| quantity | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| IREF delivered by the bench | 51.6 uA | 50.4 uA | 49.8 uA | 53.1 uA | 52.8 uA |
| PMOS tap current, LINE through 25 ohm | 4.06 mA | 3.62 mA | 3.70 mA | 4.36 mA | 4.36 mA |
| NMOS tap current, LINE through 25 ohm | 4.07 mA | 3.65 mA | 3.65 mA | 4.42 mA | 4.42 mA |
| rail wake-up to 5%, VBN / VBNC / VBP / VBPC | 31 / 33 / 20 / 23 ns | 44 / 35 / 46 / 23 ns | 40 / 36 / 45 / 30 ns | 27 / 33 / 18 / 22 ns | 30 / 35 / 20 / 22 ns |
| probe current within 5%, PMOS / NMOS | 27 / 41 ns | 50 / 51 ns | 59 / 51 ns | 24 / 43 ns | 26 / 49 ns |
| probe current within 2%, PMOS / NMOS | 31 / 56 ns | 77 / 79 ns | 105 / 80 ns | 26 / 60 ns | 30 / 67 ns |
| awake VDD current of the cell | 232 uA | 196 uA | 193 uA | 260 uA | 259 uA |
| power-down VDD current of the cell | 7 nA | 10 nA | 0.4 nA | 12 nA | 273 nA |
| tap 10 in the burst against tap 1 alone | -0.3% | | | -0.4% | -0.6% |

Rail wake-up is the last time a rail leaves a band of 5% of its final value, the band being taken from its own supply rail (VSS for VBN and VBNC, VDD for VBP and VBPC). The probe figures are the better measure, because a 5% band on VBP is about 35 mV, which moves the tap current by far more than 5%. Final values are read at 299 ns. The burst figure is meaningless at the slow corners, where the bench's 50 ps drive pulse does not get through the two inverters. The largest rail step in the burst is 16 mV on VBPC at fast_cold, with the other rails moving under 1 mV.

## Tap current over corners

`benches/blocks/bias_mirror_op.sp` takes operating points of the cell with nine idle switched_sources on its rails and a tenth whose LINE is held by a source. For the table its scratch copies drive IREF from an ideal 50 uA source and sweep LINE, so the figures show the cell's own ratio. At slow_cold the operating point does not converge, so that row comes from a transient of the same circuit, 380 ns after PD falls at each LINE voltage.

| corner | PMOS, LINE at VTERM - 0.1 / VTERM / + 0.1 V | NMOS, LINE at VTERM - 0.1 / VTERM / + 0.1 V |
|---|---|---|
| typical | 4.07 / 4.01 / 3.92 mA | 3.93 / 3.98 / 4.02 mA |
| slow_hot | 3.96 / 3.85 / 3.68 mA | 3.63 / 3.73 / 3.80 mA |
| slow_cold | 4.05 / 3.94 / 3.80 mA | 3.65 / 3.73 / 3.78 mA |
| fast_cold | 4.14 / 4.10 / 4.05 mA | 4.13 / 4.16 / 4.19 mA |
| fast_hot | 4.21 / 4.16 / 4.10 mA | 4.17 / 4.22 / 4.26 mA |

Release 0.1's replicas gave 3.47 to 4.97 mA in the same deck (with the new IREF input). The deck at typical with the harness mirror (51.6 uA in) gives 4.03 to 4.19 mA (PMOS) and 4.04 to 4.13 mA (NMOS).

What is left is about 4% of mirror error at the slow corners (the self-cascode's wide device is itself only a 0.5 um cascode, and VBP at 0.31 V leaves the VBP sink little room) and an NMOS replica ratio that moves from about 96 at the slow corners to 101 at the fast ones.

## Whole transmitter

`signoff sim signoff/artpulse.toml wakeup --corner slow_cold`, run once with the IREF fix and release 0.1's replicas, gave 141.98 ns. A copy of that deck with internal nodes saved shows why. One pulse comes out 16 ns after PD falls and the next only 153 ns after it, because tap 1 of the delay line stays high in between. The delay line's own starving gate VBPD starts at VDD and takes about 150 ns to fall to its final 0.55 V. In the same run VBN was within 1% of its final value 30 ns after PD fell. The row at slow_cold is therefore set by the delay line's bias and not by this cell. The same command with the cell of this release, before the power-down footer MF1 was added, gave 142.09 ns. That run saved no internal nodes, but a change of 0.1 ns points to the same limit. The command was not run again with the footer, which slows the cell's own wake-up at slow_cold by 9 ns in the block bench.

## Design failures

The first boost copies of VBNC and VBPC shared the 3 kohm drop resistor with the 1x branch, so during boost 550 uA ran through it and VBPC fell to 77 mV. Each copy has its own resistor.

With the boost switches only in the 10x branches, the boosted rails settled away from the 1x values (VBP 0.567 V boosted against 0.482 V settled), and VBP took more than 100 ns to creep back after the boost. MC7 and MQ7 put the same switch drop in the 1x branches.

With 70 units of decoupling the rails settled more slowly and the burst droop was 1.2% at tap 10. With 25 units it reached 3.1%, so we settled on 40.

Replicas built from the tap's own fingers alone did not close the corner spread. With the node voltages of replica and tap agreeing within 5 mV, the tap current still ran from 3.7 to 5.1 mA. The 0.5 um mirrors that make the replica currents see drain voltages from 0.2 to 0.9 V and sit near weak inversion, so the feeds ranged from 35 to 51 uA. Longer mirrors (2 um) were still 10% off and loaded NREF and PREF badly. The self-cascoded mirrors fixed it.

With plain 0.5 um boost copies beside the self-cascoded 1x feeds, the copies (whose drains sit much further from their rail than the lower 1x devices) delivered more than ten times the feed, so the boosted VBN landed near 0.79 V against 0.667 V final at typical, and the 1x branch took 92 ns to pull it back. Self-cascoding the copies made them accurate, but with switches in their drains the wide cascodes dropped into triode when the boost ended and their gate-drain capacitance pulled NREF down by 0.1 V, and the rails then took 77 to 148 ns. Moving the copies' gates onto the switched nodes NREFB and PREFB removed that.

Switching the feed and the replica of each copy separately left a few hundred picoseconds in which one ran without the other. The rails stepped by 10 to 25 mV at the end of the boost, and the tap current at typical took 99 ns instead of 29 ns to settle within 2%. Joining each copy to its rail through one transmission gate removed the step.

An NMOS-only gate switch at the IREF pin passed NREF only slowly at slow_cold, once the self-cascode had raised NREF to 0.56 V. The pin sat at 1.0 V for 60 ns after PD fell. MS2 makes it a transmission gate.

With the switch and source share at 0.13 V (drop resistors of 3.5 um), VBP fell to 0.21 V at slow_hot and the self-cascoded VBP sink kept only 60 mV across its upper device. The PMOS drop resistor is therefore 7 um, which gives 0.15 V at the slow corners and a VBP of 0.31 to 0.32 V.

## Not run and open

The tap current is within -9% and +7% of 4 mA over corners and line swing, not at 4 mA. The slow corners lose up to 9% on the NMOS side (3.63 mA at slow_hot with LINE at VTERM - 0.1 V). We tried two trims. A 1.7 kohm resistor that brought the NMOS replica's cascode drain 70 mV closer to the line moved every corner up by about 0.7% and did not narrow the spread, so the replica drain is not the main cause. A wider PMOS self-cascode (40 um instead of 16 um) lifted the slow NMOS corners by 1.5% but slowed the NMOS tap current's wake-up to 63 ns at slow_cold, so it was left out. A longer self-cascode is the next lever.

VBNC sits 0.09 to 0.11 V below VDD and VBPC 0.07 to 0.10 V above VSS at the slow corners, where their 40 uA feeds are in triode. That moves the headroom split but not the tap current, because the replicas see the same cascode gates.

The cell draws 273 nA in power-down at fast_hot (release 0.1: 402 nA), about a quarter of the macro's 1 uA design target. Without the footer it was 484 nA, mostly the off NMOS sinks leaking against the clamps of VBP and VBPC. What remains is spread over the footer, the BOOSTB driver MI4 (about 50 nA) and the boost copies. A 120 um footer cut the slow_cold wake-up back by 6 ns but left 361 nA, and a matching header for the PMOS mirrors (237 nA in all) starved the VBNC boost copy at slow_cold, whose feed has only 86 mV, and slowed VBNC to 57 ns. Both were left out.

The whole-transmitter wake-up was run at slow_cold only, and it stays at 142 ns until the delay line's VBPD wakes faster. The burst droop at the slow corners was not measured, because the bench's drive pulse does not reach the sources there.
