# bias_mirror

## Design

IREF (50 uA into the pin) flows through the power-down switch MS1 into the reference diode MR1 (node NREF). MR3 copies it into the PMOS diode MR4 (node PREF). From these two small nodes, 50 uA feeds and sinks drive four rail branches:

| rail | branch | what sets the voltage |
|---|---|---|
| VBN | MB1 feed into MB2 to MB4 | replica of the NMOS tap stack (cascode, always-on switch, source), gate of the source tied to the top, so the source device runs at the tap's current density |
| VBNC | MC1 feed into MC2, MC7, RC1 | replica cascode diode standing on 50 uA x 3 kohm (0.15 V), so the tap's switch and source get about 0.15 V |
| VBP | MP1 sink from MP2 to MP4 | replica of the PMOS tap stack, as for VBN |
| VBPC | MQ1 sink from MQ2, MQ7, RQ1 | replica cascode diode hanging from a 0.15 V drop below VDD |

The replicas are scaled from the tap devices and then trimmed at typical for 4 mA per tap with 50 uA in. The NMOS replica ends up at 1/70 of the tap and the PMOS replica at 1/83. The single-finger replica devices don't match the tap's 3 um fingers, and the replica drains sit at VBN and VBP rather than at VTERM plus or minus 0.1 V, so the ratio is not exactly 80. MC7 and MQ7 copy the on-resistance of the boost switches, so the boosted and settled rails agree.

Decoupling is MOS capacitance (m = 40 copies of a 10 x 1 um device on each rail, NMOS on VBN and VBNC, PMOS on VBP and VBPC). That is about ten times denser than cap_cmim, and all four rails stay above threshold at every corner we ran. The tap source gates add to it (the ten PMOS source devices alone are about 10 pF on VBP). The 1 um length keeps the channel time constant near 0.1 ns.

## IREF input

The reference diode MR1 now has its drain on the IREF pin at all times. The power-down switch MS1 sits between the pin and the diode's gate (node NREF), so it carries no DC current and the pin sits one VGS of MR1 above VSS. In power-down MS1 opens and MR2 pulls NREF to VSS, which turns MR1 off. The pin then floats up to the bench reference's supply and the bench mirror stops.

In release 0.1 the switch was in series with the diode. With its gate at VDD and its source on the diode it dropped 0.57 V at slow_cold, the pin sat at 1.03 V of 1.08 V, and the bench mirror (40/0.5 um PMOS pair, 50 uA) delivered only 28.6 uA.

We ran an operating point of the cell alone, fed from the harness's PMOS mirror on its own supply at the cell's VDD (scratch copies of one deck, that corner's model sections, supply and temperature). Figures are from the schematic.

| corner | IREF pin | VDD less pin | IREF delivered | IREF with PD high | cell VDD current, awake |
|---|---|---|---|---|---|
| slow_cold | 0.506 V | 0.574 V | 50.3 uA | 4.8 pA | 212 uA |
| typical | 0.444 V | 0.756 V | 51.8 uA | 2.4 nA | 260 uA |
| slow_hot | 0.476 V | 0.604 V | 50.7 uA | 6.2 nA | 218 uA |
| fast_cold | 0.417 V | 0.903 V | 53.3 uA | 0.34 nA | 294 uA |
| fast_hot | 0.385 V | 0.935 V | 53.0 uA | 105 nA | 294 uA |

The release 0.1 cell in the same deck at slow_cold gave a pin of 1.032 V and 28.6 uA. The pin is now at least 0.57 V below VDD at every corner, against the 0.35 V that the board reference needs. The bench mirror delivers 50 to 53 uA, because its output device sees a much larger drain voltage than its diode; that error is the bench's own. In power-down the IREF current is leakage of the off diode MR1 (91 nA of the 105 nA at fast_hot), about 0.2% of the reference, so the mirror is stopped.

## Start-up boost

When PD falls, PDB charges the timer node through RT1 (rppd, 20 kohm) into CT1 (cap_cmim, 31 x 31 um, about 1.4 pF). DLY follows through two inverters and goes high about 20 ns later. BOOST = NOR(PD, DLY) is high in between. During BOOST each rail gets a ten-times copy of its own branch (MB5 to MB9, MC3 to MC6 with RC2, MP5 to MP9, MQ3 to MQ6 with RQ2), fed from the same NREF and PREF nodes, so the boosted rail sits at the settled rail voltage and the 1x branch only has to hold it.

## Power-down

PD high opens MS1, so no current flows into IREF and the bench reference stops. MR2 and MR5 clamp NREF to VSS and PREF to VDD, which turns every feed and sink off. MB10 and MC10 pull VBN and VBNC to VSS, and MP10 and MQ10 pull VBP and VBPC to VDD, so every tap source is off. The timer node discharges through RT1 while PD is high.

## Results

`benches/blocks/bias_mirror.sp` loads the rails with ten switched_sources, each with its own gate driver and 25 ohm to VTERM. The reference is a PMOS mirror (10/1 um) on its own supply with a resistor (10 kohm at typical). PD falls at 100 ns. Tap 1 fires alone at 300 ns, then all ten taps fire 100 ps apart from 310 ns. Tap 1 then gets a 10 ns PMOS pulse and tap 2 a 10 ns NMOS pulse for the static current. The slow_cold and fast_hot runs are the same deck with that corner's sections, temperature and supply, and with the bench resistor at 4.9 and 12.9 kohm.

| quantity | typical | slow_cold | fast_hot |
|---|---|---|---|
| IREF delivered by the bench | 49.8 uA | 28.1 uA | 52.2 uA |
| VBN | 0.674 V | 0.717 V | 0.611 V |
| VBNC | 0.954 V | 0.864 V | 0.917 V |
| VBP | 0.551 V | 0.388 V | 0.765 V |
| VBPC | 0.269 V | 0.238 V | 0.452 V |
| PMOS tap current, LINE through 25 ohm | 4.11 mA | 2.04 mA | 4.87 mA |
| NMOS tap current, LINE through 25 ohm | 3.99 mA | 2.19 mA | 4.57 mA |
| wake-up, VBN / VBNC / VBP / VBPC | 15 / 22 / 16 / 14 ns | 57 / 90 / 70 / 62 ns | 21 / 40 / 13 / 13 ns |
| awake VDD current of the cell | 251 uA | 132 uA | 291 uA |
| power-down VDD current of the cell | 9 nA | 0.09 nA | 402 nA |
| power-down VDD and VTERM current, cell and ten taps | 11 nA | 0.06 nA | 585 nA |
| IREF current in power-down | 0.2 nA | 0.5 pA | 14 nA |

Wake-up is the last time a rail leaves a band of 5% of its final value, the band being taken from its own supply rail (VSS for VBN and VBNC, VDD for VBP and VBPC). The final value is read at 299 ns, which is 199 ns after PD falls.

During the burst at typical, tap 1 peaks 0.4% above tap 1 fired alone and tap 10 peaks 1.1% below. The largest rail step is 15 mV on VBPC, with VBN, VBNC and VBP moving under 0.5 mV. At fast_hot the taps stay within +0.8% and -0.7%.

## Design failures

The first boost copies of VBNC and VBPC shared the 3 kohm drop resistor with the 1x branch, so during boost 550 uA ran through it and VBPC fell to 77 mV. Each copy now has its own 300 ohm resistor.

With the boost switches only in the 10x branches, the boosted rails settled away from the 1x values (VBP 0.567 V boosted against 0.482 V settled), and VBP took more than 100 ns to creep back after the boost. MC7 and MQ7 now put the same switch drop in the 1x branches.

With 70 units of decoupling the rails settled more slowly and the burst droop was 1.2% at tap 10. With 25 units it reached 3.1%, so we settled on 40 (1.1% at typical).

## Not working yet

At slow_cold the bench reference delivers only 28 uA, because the IREF pin sits too high for its output PMOS. The cell then gives about 2 mA per tap, and the wake-up (57 to 90 ns) and burst figures there are not meaningful. The bench reference must be fixed first (more headroom or a larger output device), and the pin voltage of the cell may have to come down.

VBNC sits only 0.25 V below VDD at typical and about 0.1 V at slow_hot, which leaves its PMOS feed (MC1) little room. The slow corners need a different way of generating VBNC.

At fast_hot the tap currents are 4.87 and 4.57 mA with 52 uA in, so the replica ratio drifts by 10 to 20% over corners.

The power-down current of the cell at fast_hot is 402 nA. That is under 0.5 uA, but not well under it.

slow_hot was not run for this cell.
