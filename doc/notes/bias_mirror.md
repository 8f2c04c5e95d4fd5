# bias_mirror

## Design

IREF (50 uA into the pin) flows straight into the reference diode MR1, whose gate (node NREF) reaches the pin through the power-down switch MS1. MR3 copies it into the PMOS diode MR4 (node PREF). From these two small nodes, 50 uA feeds and sinks drive four rail branches:

| rail | branch | what sets the voltage |
|---|---|---|
| VBN | MB1 feed into MB2 to MB4 | replica of the NMOS tap stack (cascode, always-on switch, source), gate of the source tied to the top, so the source device runs at the tap's current density |
| VBNC | MC1 feed into MC2, MC7, RC1 | replica cascode diode standing on 50 uA x 3 kohm (0.15 V), so the tap's switch and source get about 0.15 V |
| VBP | MP1 sink from MP2 to MP4 | replica of the PMOS tap stack, as for VBN |
| VBPC | MQ1 sink from MQ2, MQ7, RQ1 | replica cascode diode hanging from a 0.15 V drop below VDD |

The replicas are scaled from the tap devices and then trimmed at typical for 4 mA per tap with 50 uA in. The NMOS replica ends up at 1/70 of the tap and the PMOS replica at 1/83. The single-finger replica devices don't match the tap's 3 um fingers, and the replica drains sit at VBN and VBP rather than at VTERM plus or minus 0.1 V, so the ratio is not exactly 80. MC7 and MQ7 copy the on-resistance of the boost switches, so the boosted and settled rails agree.

Decoupling is MOS capacitance (m = 40 copies of a 10 x 1 um device on each rail, NMOS on VBN and VBNC, PMOS on VBP and VBPC). That is about ten times denser than cap_cmim, and all four rails stay above threshold at every corner we ran. The tap source gates add to it (the ten PMOS source devices alone are about 10 pF on VBP). The 1 um length keeps the channel time constant near 0.1 ns.

## IREF input

The reference diode MR1 has its drain on the IREF pin at all times. The power-down switch MS1 sits between the pin and the diode's gate (node NREF), so it carries no DC current and the pin sits one VGS of MR1 above VSS. In power-down MS1 opens and MR2 pulls NREF to VSS, which turns MR1 off. The pin then floats up to the bench reference's supply and the bench mirror stops.

In release 0.1 the switch was in series with the diode. With its gate at VDD and its source on the diode it dropped 0.57 V at slow_cold, the pin sat at 1.03 V of 1.08 V, and the bench mirror (40/0.5 um PMOS pair, 50 uA) delivered only 28.6 uA.

We ran an operating point of the cell alone, fed from the harness's PMOS mirror on its own supply at the cell's VDD (scratch copies of one deck, that corner's model sections, supply and temperature). Figures are from the schematic.

| corner | IREF pin | VDD less pin | IREF delivered | IREF with PD high | cell VDD current, awake |
|---|---|---|---|---|---|
| slow_cold | 0.506 V | 0.574 V | 50.3 uA | 4.8 pA | 212 uA |
| typical | 0.444 V | 0.756 V | 51.8 uA | 2.4 nA | 260 uA |
| slow_hot | 0.476 V | 0.604 V | 50.7 uA | 6.2 nA | 218 uA |
| fast_cold | 0.417 V | 0.903 V | 53.3 uA | 0.34 nA | 294 uA |
| fast_hot | 0.385 V | 0.935 V | 53.0 uA | 105 nA | 294 uA |

The release 0.1 cell in the same deck at slow_cold gave a pin of 1.032 V and 28.6 uA. The pin is now at least 0.57 V below VDD at every corner, against the 0.35 V that the board reference needs. The bench mirror delivers 50 to 53 uA, because its output device sees a much larger drain voltage than its diode. That error belongs to the bench. In power-down the IREF current is leakage of the off diode MR1 (91 nA of the 105 nA at fast_hot), about 0.2% of the reference, so the mirror is stopped.

## Start-up boost

When PD falls, PDB charges the timer node through RT1 (rppd, 20 kohm) into CT1 (cap_cmim, 31 x 31 um, about 1.4 pF). DLY follows through two inverters and goes high about 20 ns later. BOOST = NOR(PD, DLY) is high in between. During BOOST each rail gets a ten-times copy of its own branch (MB5 to MB9, MC3 to MC6 with RC2, MP5 to MP9, MQ3 to MQ6 with RQ2), fed from the same NREF and PREF nodes, so the boosted rail sits at the settled rail voltage and the 1x branch only has to hold it.

## Power-down

PD high opens MS1, and MR2 and MR5 clamp NREF to VSS and PREF to VDD. MR1 is then off, so no current flows into IREF and the bench reference stops, and every feed and sink is off. MB10 and MC10 pull VBN and VBNC to VSS, and MP10 and MQ10 pull VBP and VBPC to VDD, so every tap source is off. The timer node discharges through RT1 while PD is high.

## Results

`benches/blocks/bias_mirror.sp` loads the rails with ten switched_sources, each with its own gate driver and 25 ohm to VTERM. The reference is the harness's PMOS mirror (40/0.5 um pair, 4 fingers, 50 uA into its diode) on its own supply. PD falls at 100 ns. Tap 1 fires alone at 300 ns, then all ten taps fire 100 ps apart from 310 ns. Tap 1 then gets a 10 ns PMOS pulse and tap 2 a 10 ns NMOS pulse for the static current. The other corners are scratch copies of the deck with that corner's sections, temperature and supply. All figures below are from the schematic with the IREF input described above and the release 0.1 replicas.

| quantity | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| IREF delivered by the bench | 51.8 uA | 50.7 uA | 50.3 uA | 53.3 uA | 53.0 uA |
| PMOS tap current, LINE through 25 ohm | 4.25 mA | 3.49 mA | 3.46 mA | 4.91 mA | 4.93 mA |
| NMOS tap current, LINE through 25 ohm | 4.12 mA | 3.57 mA | 3.51 mA | 4.66 mA | 4.62 mA |
| wake-up, VBN / VBNC / VBP / VBPC | 14 / 21 / 15 / 13 ns | 21 / 29 / 39 / 14 ns | 21 / 26 / 22 / 16 ns | 12 / 27 / 12 / 12 ns | 21 / 37 / 13 / 12 ns |
| awake VDD current of the cell | 260 uA | 218 uA | 212 uA | 294 uA | 294 uA |
| power-down VDD current of the cell | 9 nA | 21 nA | 0.09 nA | 3 nA | 402 nA |
| power-down VDD and VTERM current, cell and ten taps | 11 nA | 25 nA | 0.06 nA | 3 nA | 585 nA |
| IREF current in power-down | 2.4 nA | 6.2 nA | 4.8 pA | 0.34 nA | 105 nA |
| tap 10 in the burst against tap 1 alone | -1.1% | -0.4% | | -1.8% | -1.0% |

Wake-up is the last time a rail leaves a band of 5% of its final value, the band being taken from its own supply rail (VSS for VBN and VBNC, VDD for VBP and VBPC). The final value is read at 299 ns. With 50 uA now reaching the cell at slow_cold, every rail settles within 39 ns of PD falling at every corner, against 57 to 90 ns at slow_cold in release 0.1. The budget is 50 ns, so the boost was left as it is.

The burst figure is meaningless at the slow corners, where the bench's 50 ps drive pulse does not get through the two inverters (tap 1 alone peaks at 0.4 to 0.6 mA). The largest rail step at the other corners is 21 mV on VBPC at fast_cold, with VBN, VBNC and VBP moving under 1 mV.

## Tap current over corners

`benches/blocks/bias_mirror_op.sp` takes operating points of the cell with nine idle switched_sources on its rails and a tenth whose LINE is held by a source. For the table below its scratch copies drive IREF from an ideal 50 uA source, so the figures show the cell's own ratio. The same deck with the harness mirror at typical gives 4.30 to 4.54 mA (PMOS) and 4.12 to 4.25 mA (NMOS) with 51.8 uA in.

| corner | PMOS, LINE at VTERM - 0.1 / VTERM / + 0.1 V | NMOS, LINE at VTERM - 0.1 / VTERM / + 0.1 V |
|---|---|---|
| typical | 4.40 / 4.30 / 4.17 mA | 4.00 / 4.07 / 4.12 mA |
| slow_hot | 3.75 / 3.64 / 3.49 mA | 3.53 / 3.63 / 3.71 mA |
| slow_cold | 3.70 / 3.60 / 3.47 mA | 3.49 / 3.57 / 3.63 mA |
| fast_cold | 4.89 / 4.80 / 4.69 mA | 4.42 / 4.48 / 4.52 mA |
| fast_hot | 4.97 / 4.88 / 4.76 mA | 4.42 / 4.50 / 4.57 mA |

The spread (3.47 to 4.97 mA) has three causes, found by comparing the replica's nodes with the tap's. The L = 0.5 um mirrors that make the 50 uA feeds run from 0.4 V to 0.9 V of drain voltage, and near weak inversion their current follows it, so the feeds themselves range from about 35 to 51 uA over corners. The replica cascode's drain sits at VBN or VBP (0.6 to 0.8 V from its rail) rather than at the line, which moves the replica ratio by a few percent in opposite directions at the slow and fast corners. The narrow replica fingers add the rest.

## Design failures

The first boost copies of VBNC and VBPC shared the 3 kohm drop resistor with the 1x branch, so during boost 550 uA ran through it and VBPC fell to 77 mV. Each copy now has its own 300 ohm resistor.

With the boost switches only in the 10x branches, the boosted rails settled away from the 1x values (VBP 0.567 V boosted against 0.482 V settled), and VBP took more than 100 ns to creep back after the boost. MC7 and MQ7 now put the same switch drop in the 1x branches.

With 70 units of decoupling the rails settled more slowly and the burst droop was 1.2% at tap 10. With 25 units it reached 3.1%, so we settled on 40 (1.1% at typical).

We tried replicas built from the tap's own fingers (1/100 of the tap at 40 uA: one 5 um PMOS source finger, the NMOS source as two 3 um fingers in series, and the switches and cascodes as strings of five fingers in series, two strings in parallel for the PMOS). With the node voltages of the replica and the tap agreeing within 5 mV, the tap current still ran from 3.7 to 5.1 mA, which showed that the mirrors, not the replicas, carried most of the error. Self-cascoded mirrors (a wide L = 0.5 um device over each mirror device, both gates on NREF or PREF) then held the feeds within about 4%, and the tap current at VTERM came to 3.67 to 4.10 mA (NMOS) and 3.81 to 4.35 mA (PMOS) with 50 uA in. That version failed the wake-up, though. The uncascoded boost copies delivered about a fifth more than ten times the feed, so the boosted VBN landed near 0.79 V against 0.667 V final at typical, and the 1x branch took 92 ns to pull it back. Cascoding the boost copies as well made them accurate, but their gates loaded NREF and PREF until the rails took 77 to 148 ns. That version is therefore not in the schematic.

## Not working yet

The tap current is not 4 mA at every corner. It reads 3.47 to 3.75 mA at the slow corners and 4.42 to 4.97 mA at the fast ones with 50 uA in, so the slow corners lose about a tenth of their peak. The next step is the self-cascoded mirror above, with boost copies whose landing voltage matches the settled rail without loading the reference nodes (for example, cascodes at L = 0.13 um, or a boost that drives only the feed of each rail).

VBNC sits 0.1 V below VDD and VBPC 0.1 V above VSS at the slow corners. The feeds of those two rails are then in triode, which changes how the 0.44 V is shared but not the tap current, because the replicas see the same cascode gate. Moving it needs a smaller switch and source share, which we tried (3.5 um drop resistors) only together with the replica change above.

The awake current of the cell is 294 uA at both fast corners, against the 300 uA budget, because the mirror feeds run high there.

The power-down current of the cell at fast_hot is 402 nA, a fifth of the macro's limit.
