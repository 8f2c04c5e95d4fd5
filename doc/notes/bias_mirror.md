# bias_mirror

## Design

The cell turns the 50 uA that the board pushes into IREF into the four gate rails of the ten tap sources. VBN and VBP come from replicas of the tap stacks, built from the tap's own fingers at 1/100 of its size, so each replica runs at the tap's current density and the tap carries 100 times the replica current. The replicas take about 40 uA each, so a tap carries 4 mA for 50 uA in. The cascode gates VBNC and VBPC come from diodes at 1/200 of the tap cascode, fed with 20 uA.

IREF flows into the reference diode MR1 under its self-cascode MR1C. The gates of both (node NREF) reach the pin through the transmission gate MS1 and MS2, which carries no DC current, so the pin sits about one VGS above VSS. MR3 copies the current into the PMOS diode MR4 (node PREF). Every mirror device that sets a replica current is a self-cascoded pair: a 0.5 um device under a much wider 0.5 um device, both gates on NREF or PREF. The wide device holds the lower one's drain at about 0.1 to 0.2 V whatever the output voltage, so the copies stay within a few percent over corners where plain mirrors drifted by 10 to 20%.

| rail | branch | what sets the voltage |
|---|---|---|
| VBN | MB1 feed (42 uA) into MB2 to MB4 | NMOS tap stack at 1/100: cascode and switch as strings of five 2.8 um fingers, source as two 3 um fingers in series, source gate tied to the top |
| VBNC | MC1 feed (about 20 uA) into MC2, MC7, RC1, with MCS and RCS across RC1 | cascode diode as a string of ten 2.8 um fingers on 0.14 to 0.17 V, so the tap's switch and source get 0.13 V at slow_hot and 0.16 V at the fast corners |
| VBP | MP1 sink (40 uA) from MP2 to MP4 | PMOS tap stack at 1/100: cascode and switch as two strings of five fingers (3 and 3.25 um), source as one 5 um finger, source gate tied to the bottom |
| VBPC | MQ1 sink (about 20 uA) from MQ2, MQ7, RQ1, with MQS across RQ1 | cascode diode as one string of five 3 um fingers hanging from 0.07 V (fast corners) to 0.18 V (slow_cold) below VDD |

A string of five fingers in series behaves like a fifth of one finger to within a few millivolts of gate voltage, which is why the replicas are strings and not narrower fingers. The feed of VBN is trimmed 4.5% above 40 uA, which centres the NMOS side over the corners. The sink of VBP is not trimmed, which puts the PMOS side close to 4 mA at the slow corners, where the single-tap peak is smallest. MC7 and MQ7 copy the boost copies' MC6 and MQ6, so the boosted and settled rails agree.

The headroom split follows the budget at the slow corners. At slow_hot, with LINE at VTERM, the switch and source get 0.13 V on the NMOS side and 0.14 V on the PMOS side, and the cascode gets about 0.40 V. VBNC sits 0.14 V below VDD and VBPC 0.12 V above VSS there, set by the tap cascode's VGS at 4 mA. The PMOS side at typical and both sides at the fast corners are given less (see the next section).

Decoupling is MOS capacitance (10 x 1 um devices, 40 copies on VBN, VBNC and VBPC and 30 on VBP, NMOS on the N rails and PMOS on the P rails). The tap source gates add to it (the ten PMOS source devices alone are about 10 pF on VBP).

## Cascode gates against the line

An idle tap shows only its cascode drains to the line as long as both cascodes stay off at rest. The PMOS cascode conducts from the line side once LINE rises more than a threshold above VBPC, and then PC (the node between switch and cascode) hangs on the line through its channel. The NMOS side does the same with NC once LINE falls to within a threshold of VBNC. With the first cut of the cell at typical the idle tap read 164 fF at VTERM - 0.1 V and 249 fF at VTERM + 0.1 V, against about 100 fF with both cascodes off, and the eight idle taps between tap 1 and OUT slowed and lowered tap 1's pulse (tap 10 over tap 1 of 1.27 on the whole transmitter).

A cascode that is off at rest is also one that stays in saturation when it carries 4 mA, so the two aims agree. The cost is headroom. Raising VBPC by some amount takes the same amount from the switch and source device, and the replica then drives VBP lower to keep 4 mA. We swept one source with ideal biases at every corner (AC at 1 GHz for the idle tap, and the source gate searched for 4 mA with LINE at VTERM) to find the window between the two limits:

| corner | VBPC for the PMOS cascode off at VTERM + 0.1 V | VBPC at which 4 mA still fits | VBNC for the NMOS cascode off at VTERM - 0.1 V | VBNC at which 4 mA still fits |
|---|---|---|---|---|
| typical | at least 0.33 V | up to 0.36 V (VBP 0.29 V) | at most 0.86 V | down to 0.86 V (VBN 0.79 V) |
| slow_hot | at least 0.28 V | up to 0.12 V (VBP 0.16 V) | at most 0.82 V | down to 0.92 V (VBN 0.96 V) |
| slow_cold | at least 0.15 V | up to 0.12 V (VBP 0.10 V) | at most 0.92 V | down to 0.96 V (VBN 0.85 V) |
| fast_cold | at least 0.39 V | up to 0.50 V (VBP 0.73 V) | at most 0.92 V | down to 0.80 V (VBN 0.78 V) |
| fast_hot | at least 0.51 V | up to 0.56 V (VBP 0.74 V) | at most 0.81 V | down to 0.76 V (VBN 0.84 V) |

"Off" here means the idle tap within about 3 fF of its value with that cascode's gate at its rail. At the slow corners there is no window at all, because the 120/0.13 um PMOS and 56/0.13 um NMOS cascodes need an overdrive of about 0.34 V at 4 mA and the line sits only 0.44 to 0.64 V from either rail. At slow_hot the PMOS cascode would need its source above VDD. Both cascodes can only be off over the whole swing at typical and the fast corners, and there the windows are narrow. A VBN near 0.8 V also leaves the VBN feed little headroom, so the NMOS window at typical is practically closed.

The cell therefore narrows the drops under the cascode diodes where a window exists and leaves the slow corners as they were. Each drop resistor gets a MOS shunt whose gate drive is small at the slow corners:

| device | W / L | across | gate | what it does |
|---|---|---|---|---|
| MQS | 1.5 / 0.13 um | RQ1 (now 17 um long) | SP, which follows NREF while awake | VDD less NREF is 0.71 V at typical and 0.86 to 0.89 V at the fast corners, but 0.52 to 0.55 V at the slow ones, where MQS is nearly off |
| MQS2 | 20 x 1.5 / 0.13 um | RQ2 (now 8.5 um) | NREFS, joined to SP only during the boost | the boost copy's share |
| MCS with RCS | 0.5 / 0.13 um, rppd 0.5 x 22 um | RC1 | SN, which follows VBP while awake | VBP is 0.66 to 0.67 V at the fast corners, 0.49 V at typical and 0.24 to 0.29 V at the slow ones, so only the fast corners see it |
| MCS2 with RCS2 | 20 x 0.5 / 0.13 um, rppd 5 x 11 um | RC2 | SNB, joined to SN only during the boost | the boost copy's share |
| MSP1, MSP2, MSN1, MSN1P, MSN2 | 0.3 / 0.13 um | | PD, PDB | SP to VDD and SN to VSS in power-down |
| MTS1, MTS1P, MTS2, MTS3, MTS4 | 0.3 / 0.13 um | | BOOST, BOOSTB | SNB and NREFS to the shunt gates during the boost, held at VSS and VDD otherwise |

RQ1 went from 14 to 17 um to make up for what MQS still conducts at slow_hot. RCS caps the NMOS shunt, because without it VBNC fell so far at the fast corners that only 0.08 V was left for switch and source, and the NMOS probe then needed 72 to 94 ns to wake (see Rows not closed). The NMOS side at typical keeps its first-cut drop for the same reason. The VBNC and VBPC feeds are 7% and 5% narrower (MC1 2.8 um, MQ1 1.9 um, copies to match), with RC1 and RC2 6% longer to keep the slow corners' drop, which keeps the awake current at typical within its 182 uA.

`benches/blocks/bias_mirror_cascode.sp` feeds the cell from an ideal 50 uA and holds one PMOS and one NMOS tap on with LINE on a source, one idle tap on its own line source for the AC run at 1 GHz, and seven more idle taps on the rails. The other corners are scratch copies with that corner's sections, temperature and supply. Schematic, first cut of the cell (commit 5d0b2e6) against the final one:

| corner | VBPC | VDD less PC, PMOS tap on | VBNC | NC, NMOS tap on | idle tap at VTERM - 0.1 / VTERM / + 0.1 V |
|---|---|---|---|---|---|
| typical | 0.196 to 0.310 V | 0.216 to 0.123 V | 0.971 to 0.958 V | 0.191 to 0.179 V | 164 / 111 / 249 to 153 / 103 / 110 fF |
| slow_hot | 0.106 to 0.120 V | 0.147 to 0.138 V | 0.942 to 0.937 V | 0.137 to 0.133 V | 173 / 121 / 256 to 171 / 114 / 244 fF |
| slow_cold | 0.078 to 0.077 V | 0.146 to 0.147 V | 0.969 to 0.965 V | 0.131 to 0.127 V | 138 / 104 / 171 to 133 / 104 / 174 fF |
| fast_cold | 0.363 to 0.510 V | 0.227 to 0.100 V | 0.947 to 0.905 V | 0.198 to 0.162 V | 106 / 103 / 112 to 101 / 101 / 102 fF |
| fast_hot | 0.402 to 0.554 V | 0.225 to 0.100 V | 0.916 to 0.868 V | 0.206 to 0.164 V | 143 / 105 / 193 to 109 / 100 / 101 fF |

Both cascodes are now off at rest over the whole swing at fast_cold, and nearly so at fast_hot (109 fF at VTERM - 0.1 V). At typical the PMOS cascode is off, while the NMOS one still conducts at VTERM - 0.1 V (153 fF). At the slow corners both still conduct at the ends of the swing. With LINE at VTERM the idle tap is within 14 fF of its floor at every corner. An NMOS shunt strong enough to close typical as well (105 / 102 / 113 fF there) cost the NMOS probe its 50 ns wake-up (see Rows not closed).

## IREF input

MR1's drain is on the IREF pin at all times, and the power-down switch is in its gate connection. In release 0.1 the switch was an NMOS in series with the diode. With its gate at VDD and its source on the diode it dropped 0.57 V at slow_cold, the pin sat at 1.03 V of 1.08 V, and the bench mirror delivered only 28.6 uA. The switch is now a transmission gate.

`benches/blocks/bias_mirror_op.sp` feeds the cell from the harness's PMOS mirror (40/0.5 um pair, 4 fingers, 50 uA into its diode) on its own supply at the cell's VDD. Operating points of the schematic, in scratch copies with each corner's model sections, supply and temperature:

| corner | IREF pin | VDD less pin | IREF delivered | IREF with PD high |
|---|---|---|---|---|
| typical | 0.491 V | 0.709 V | 51.6 uA | 0.5 nA |
| slow_hot | 0.531 V | 0.549 V | 50.4 uA | 0.6 nA |
| slow_cold | 0.560 V | 0.520 V | 49.8 uA | 4.2 pA |
| fast_cold | 0.456 V | 0.864 V | 53.1 uA | 0.25 nA |
| fast_hot | 0.426 V | 0.895 V | 52.8 uA | 34 nA |

The pin is at least 0.52 V below VDD at every corner, against the 0.35 V that the board reference needs. The bench mirror delivers up to 53 uA at the fast corners, because its output device sees a much larger drain voltage than its diode. That error belongs to the bench. In power-down the IREF current is leakage of the off diode, so the mirror is stopped.

Note that at slow_cold MS1 and MS2 both pass the 0.56 V of NREF only in weak inversion (the NMOS gate has 0.52 V of drive and the PMOS sees its well at VDD). No DC current flows through them, so this costs no accuracy, but it is why the gate switch is slow there.

## Start-up boost

When PD falls, PDB charges the timer node through RT1 (rppd, about 40 kohm) into CT1 (cap_cmim, 31 x 31 um, about 1.4 pF). DLY follows through two inverters and goes high about 40 ns later. BOOST = NOR(PD, DLY) is high in between, and two inverter stages drive BOOST and BOOSTB into the gate load of the boost switches. MT9 (0.5/0.13 um NMOS, gate on PD) empties CT1 within 8 to 15 ns of PD rising, so the boost runs its full length after a power-down of any length (see Design failures).

During BOOST each rail gets a copy of its own branch (MB5 to MB9, MC3 to MC6 with RC2, MP5 to MP9, MQ3 to MQ6 with RQ2), ten times the VBN and VBP branches and twenty times the VBNC and VBPC branches. The feeds of the copies are self-cascoded like the 1x feeds, so the boosted rail lands on the settled value. Three details keep the end of the boost from disturbing the rails:

- The copies' feeds take their gates from NREFB and PREFB, which transmission gates join to NREF and PREF only during BOOST. The copies' cascode gates likewise sit on VBNCB and VBPCB. When the boost ends, the channel charge of these large devices goes into the isolated nodes and not into the reference or the rails.
- Each copy, feed and replica together, reaches its rail through one transmission gate (MBT, MCT, MPT, MQT). The feed and the replica balance locally, so almost no current crosses the gate at the end of the boost, and both halves let go at the same instant.
- The switch strings inside the replica copies have their gates on the same static level as the 1x replicas (PDB or PD).

The gate MT1 that joins NREFB to NREF is 30 um wide and its PMOS has its well on NREF. At slow_cold a 10 um gate with the well at VDD passed NREF so weakly that NREFB lagged NREF by 7 mV for the whole boost, and the PMOS probe took 56 ns to come within 5% and 107 ns within 2%. With the wider gate it takes 50 and 56 ns. The well can sit on NREF because NREFB never rises above NREF (it is held at VSS outside the boost). The same trick does not work on MT3, whose PREFB is held at VDD outside the boost and would forward-bias the well.

Once the boost is over, every node of the copies must still be held. MT6P and MT8N put VBNCB at VDD and VBPCB at VSS while the cell is awake (DLY high), so the copies' cascode strings conduct and tie the copy outputs to the copies' own replicas. MB11 and MP11 hold the midpoints of the self-cascoded copy feed (PA2) and copy sink (NA3) at VDD. In power-down these devices are off and MT6 and MT8 return VBNCB to VSS and VBPCB to VDD, so the copies keep their off state. Without them the operating point does not converge (see the next section).

## Operating point

The operating point of the cell with PD low did not converge at slow_cold, alone or in the whole transmitter, without a 1 Gohm shunt on every node. The cause was the boost copies. Outside the boost their feeds, sinks, cascode strings and output gates are all off, so about twenty nodes (PA2, BBT, BBC_1 to BBC_4, BCT, BCD_1 to BCD_4, NA3, PBT, PBBC_1 to PBBC_4, QBT, QBD_1 to QBD_4) were held only by off devices. We showed it three ways at slow_cold on the cell alone. With the copies removed from the netlist the operating point converged by gmin stepping. With shunts of 1 Gohm and 10 Gohm only these nodes moved between the two solutions (BBT from 17 to 128 mV, PBBC_1 from 13 to 107 mV), while every other node stayed within 1 mV. With the copies held as above, it converged by gmin stepping.

The gate switch MS1 and MS2 in its dead zone (see IREF input) looked like a second cause, since NREF is also held only through weak devices at slow_cold. Hard-wiring NREF to IREF did converge with the copies held, but so did the cell with the switch kept, and the hard-wired diode leaves IREF near VDD in power-down, which raised the cell's power-down current at fast_hot from 271 to 387 nA. The switch was kept.

We found one awake state, and it is the one reached from power-down. A DC sweep of VDD from 0 to 1.08 V at slow_cold (PD low, harness reference) ends on the rails of the operating point within 0.1 mV. The wake-up bench, which starts in power-down, has VBN, VBNC and VBPC within 0.3 mV of the operating point at 299 ns, and VBP approaches it from above (12 mV away at 299 ns and 3.5 mV at 599 ns at slow_cold, see wakeup_time). In the first pass VBP was 17 mV away at 299 ns.

Operating points of `benches/blocks/bias_mirror_op.sp`, schematic, scratch copies at each corner, no shunt and no nodeset. Every one of the eight analyses of the bench (awake, six tap points, power-down) converged by the method shown, and none fell back to a transient operating point:

| corner | first cut | final cell |
|---|---|---|
| typical | gmin stepping | four by gmin stepping, four by source stepping |
| slow_hot | gmin stepping | gmin stepping |
| slow_cold | gmin stepping | gmin stepping |
| fast_cold | source stepping, one point by gmin stepping | source stepping, one point by gmin stepping |
| fast_hot | source stepping, one point by gmin stepping | source stepping, one point by gmin stepping |

On the whole transmitter, `signoff sim signoff/artpulse.toml impulse --corner slow_cold` with the shunt commented out of benches/awake.inc in a working copy (not committed) converged by dynamic gmin stepping, both with the held copies alone and with the first cut (see Whole transmitter). That was not repeated with the final cell.

## Power-down

PD high opens MS1 and MS2, and MR2 and MR5 clamp NREF to VSS and PREF to VDD. MR1 is then off, so no current flows into IREF and the bench reference stops, and every feed and sink is off. The sources of the NMOS mirror devices (MR1, MR3, MP1, MQ1, MP5, MQ3) share the node NFOOT, which the stacked footer MF1 and MF2 (60 um each) joins to VSS while PD is low. Because they share it, the footer's few millivolts do not change the mirror ratio. In power-down the footer opens, so the leakage of the off 0.5 um sinks against the clamps has to pass two more off devices. MB10 and MC10 pull VBN and VBNC to VSS, and MP10 and MQ10 pull VBP and VBPC to VDD, so every tap source is off whatever PG and NG do. NREFB and VBNCB are held at VSS and PREFB and VBPCB at VDD. MT9 holds the timer node at VSS while PD is high. Its gate leaks 0.12 nA from PD at fast_hot and nothing from VDD (operating point with PD high in a fast_hot copy of `benches/blocks/bias_mirror_op.sp`: 2.965 against 2.845 nA from PD without MT9, 148.2 nA from VDD in both).

At fast_hot gate tunnelling is as large as channel leakage. A gate with the full supply across it leaks about 0.7 nA per um2, so the switch strings of the replicas and their copies have their gates on PDB (NMOS) and PD (PMOS) instead of VDD and VSS. Awake this is the same static level. In power-down the gates sit at the level of their channels and the strings are off. The 0.5 um NMOS mirror devices are the leakiest devices of the cell (13 nA per um of width at 1.32 V and 85 C, against 1.9 nA for 0.13 um), so their leakage is what the footer has to stop. The decoupling devices sit at zero bias in power-down, because the clamps put each rail on the decoupling device's own supply.

The drivers of BOOST and BOOSTB (MI4, MI6) and the NOR are small (3 um PMOS and 1.5 um NMOS for the drivers). They drive nothing faster than the end of the boost, and a 24 um driver alone leaked 50 nA.

## Results

`benches/blocks/bias_mirror.sp` loads the rails with ten switched_sources, each with its own gate driver and 25 ohm to VTERM, and two probe sources held on (one PMOS, one NMOS) from their own supply into 25 ohm. The reference is the harness's PMOS mirror. PD falls at 100 ns. Tap 1 fires alone at 300 ns, then all ten taps fire 100 ps apart from 310 ns. Tap 1 then gets a 10 ns PMOS pulse and tap 2 a 10 ns NMOS pulse for the static current. The other corners are scratch copies of the deck with that corner's sections, temperature and supply. Schematic figures:

| quantity | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| IREF delivered by the bench | 51.6 uA | 50.4 uA | 49.8 uA | 53.1 uA | 52.8 uA |
| PMOS tap current, LINE through 25 ohm | 4.07 mA | 3.62 mA | 3.81 mA | 4.41 mA | 4.28 mA |
| NMOS tap current, LINE through 25 ohm | 4.07 mA | 3.62 mA | 3.66 mA | 4.38 mA | 4.42 mA |
| rail wake-up to 5%, VBN / VBNC / VBP / VBPC | 29 / 37 / 30 / 21 ns | 41 / 39 / 50 / 24 ns | 39 / 39 / 41 / 26 ns | 27 / 34 / 28 / 19 ns | 29 / 36 / 34 / 20 ns |
| probe current within 5%, PMOS / NMOS | 32.8 / 36.5 ns | 44.2 / 48.0 ns | 48.2 / 46.1 ns | 31.6 / 33.9 ns | 33.1 / 41.1 ns |
| probe current within 2%, PMOS / NMOS | 47 / 38 ns | 56 / 56 ns | 56 / 54 ns | 36 / 35 ns | 37 / 66 ns |
| awake VDD current of the cell | 180 uA | 160 uA | 158 uA | 193 uA | 193 uA |
| power-down VDD current of the cell | 3.6 nA | 5.9 nA | 0.2 nA | 5.7 nA | 148.6 nA |
| tap 10 in the burst against tap 1 alone | -1.7% | | | -2.4% | -2.3% |

First cut, same bench: PMOS tap 4.15 / 3.69 / 3.82 / 4.46 / 4.45 mA and NMOS tap 4.07 / 3.63 / 3.66 / 4.37 / 4.38 mA, probes within 5% after 25.4 / 36.7, 49.6 / 49.1, 49.8 / 47.1, 23.1 / 33.4 and 24.3 / 35.7 ns, awake 182 / 161 / 160 / 195 / 196 uA, power-down 3.6 / 6.0 / 0.2 / 5.6 / 147 nA, burst -0.3% / - / - / -0.35% / -0.6% (in corner order).

Rail wake-up is the last time a rail leaves a band of 5% of its final value, the band being taken from its own supply rail (VSS for VBN and VBNC, VDD for VBP and VBPC). The probe figures are the better measure, because a 5% band on VBP is about 35 mV, which moves the tap current by far more than 5%. Final values are read at 299 ns. The burst figure is meaningless at the slow corners, where the bench's 50 ps drive pulse does not get through the two inverters. In the first cut the largest rail step in the burst was 16 mV on VBPC at fast_cold, with the other rails moving about 1 mV.

In the first cut the final values at 299 ns were not quite settled on the PMOS side at the slow corners, where VBP still crept (12 mV above its operating point at slow_cold). Copies of the deck with the taps fired at 600 ns and the final values read at 599 ns give 53.7 ns (slow_cold) and 55.3 ns (slow_hot) for the PMOS probe and 47.0 and 49.3 ns for the NMOS probe, and VBP at 599 ns is still 3.5 mV above its operating point at slow_cold.

The PMOS probe is slower than in the first cut at typical and the fast corners (33 against 25 ns). With 0.10 to 0.12 V for switch and source the tap current follows VBPC more steeply, which is the likely reason, and the burst droop at tap 10 grew from under 1% to about 2%. The NMOS probe at fast_hot takes 66 ns to come within 2%, against 48 ns in the first cut. The waveforms of the final cell were not inspected. The typical, slow_cold and fast_hot columns come from a scratch netlist that differs from the committed schematic only in the source and drain order of the pass devices MSN1P and MTS1P.

The awake current is 180 uA at typical with the 51.6 uA that the harness mirror delivers, and 175 uA from an ideal 50 uA (cascode bench). Of that, 50 uA is the PREF branch, 41 and 40 uA are the VBN and VBP replicas and 22 and 22 uA are the VBNC and VBPC diodes. At 12 fJ per uA per pulse the cell costs about 2.2 pJ per pulse at 100 MHz (2.8 pJ in the first pass).

### Short power-down

`benches/blocks/bias_mirror_wake.sp` (`make block-bias_mirror_wake`) has ten idle taps and the two probes on the rails. It first finds the awake operating point, then starts the transient from power-down. PD falls at 50 ns, rises at 250 ns for 30 ns and falls again. The probes are judged against the awake operating point. Schematic at commit ea121ed, typical from the committed deck, the other corners from scratch copies with that corner's sections, temperature and supply:

| quantity | typical | slow_cold | fast_hot |
|---|---|---|---|
| TIMER below 0.1 V after PD rises | 9.9 ns | 15.3 ns | 7.6 ns |
| boost after the long and the short power-down | 44.8 and 44.7 ns | 55.9 and 55.7 ns | 36.5 and 36.5 ns |
| probes within 5% after the long power-down, PMOS / NMOS | 37.2 / 36.3 ns | 53.7 / 45.9 ns | 36.7 / 36.1 ns |
| probes within 5% after the short power-down, PMOS / NMOS | 44.6 / 42.5 ns | 56.0 / 51.9 ns | 151.8 / 70.0 ns |
| probes 200 ns after the long power-down | -2.1 / +0.4% | -1.4 / +0.2% | -3.5 / +1.9% |
| probes 200 ns after the short power-down | -2.6 / +1.1% | -1.2 / +0.0% | -4.3 / +3.1% |

The PMOS probe still lies 1 to 4% under its operating point 200 ns after either release, so the bench's earlier figures, taken against the values at 249 ns, hid part of the wake-up (see wakeup_time). Copies of the deck with MT9 taken out of the netlist, and the probes judged against 249 ns, leave TIMER at 0.70 V (typical) and 0.67 V (slow_cold) at the end of the short power-down, the boost does not fire, and 200 ns after release the probes are still 18.5% low and 3.2% high (typical) and 19.1% and 6.3% low (slow_cold).

## Tap current over corners

`benches/blocks/bias_mirror_cascode.sp` (see Cascode gates against the line) gives the tap currents of the final cell from an ideal 50 uA, so the figures show the cell's own ratio without the harness mirror's error. Schematic, scratch copies at the other corners:

| corner | PMOS, LINE at VTERM - 0.1 / VTERM / + 0.1 V | NMOS, LINE at VTERM - 0.1 / VTERM / + 0.1 V |
|---|---|---|
| typical | 4.35 / 4.24 / 4.10 mA | 3.95 / 4.02 / 4.07 mA |
| slow_hot | 4.00 / 3.89 / 3.72 mA | 3.61 / 3.72 / 3.80 mA |
| slow_cold | 4.17 / 4.05 / 3.90 mA | 3.68 / 3.76 / 3.82 mA |
| fast_cold | 4.62 / 4.50 / 4.38 mA | 4.13 / 4.18 / 4.23 mA |
| fast_hot | 4.52 / 4.41 / 4.29 mA | 4.18 / 4.26 / 4.33 mA |

With LINE at VTERM the PMOS side is within -2.9% and +12.6% of 4 mA and the NMOS side within -7.0% and +6.5%. Over the line swing the spread is -9.7% to +15.5%. The first cut of the cell gave -1.8% to +6.5% (PMOS) and -6.7% to +5.4% (NMOS) at VTERM, and -9.4% to +7.7% over the swing, in `benches/blocks/bias_mirror_ratio.sp`, which has the same load. The ratio bench was not run again.

| corner | VBN | VBP | VBNC feed | VBPC sink |
|---|---|---|---|---|
| typical | 0.670 V | 0.487 V | 21.7 uA | 21.7 uA |
| slow_hot | 0.780 V | 0.243 V | 16.1 uA | 15.7 uA |
| slow_cold | 0.796 V | 0.288 V | 15.8 uA | 14.2 uA |
| fast_cold | 0.645 V | 0.658 V | 24.4 uA | 24.5 uA |
| fast_hot | 0.610 V | 0.673 V | 24.2 uA | 24.0 uA |

The PMOS side at the fast corners is the new error. With 0.10 V for switch and source the source device is deep in triode, so its current follows the voltage across it almost in proportion, and a few millivolts between tap and replica become several percent. The tap's single 0.13 um cascode has drain-induced barrier lowering that the replica's string of five fingers (0.65 um in all) does not reproduce, and in a scratch variant with the same shunt the tap's PC sat 9 mV further from VDD than the replica's at fast_hot (0.109 against 0.100 V), which is the 10% excess. The first cut, with 0.225 V across switch and source, was 6.5% high there.

The older errors remain and make the slow corners low. The feeds run 6 to 9% lower at the slow corners than at the fast ones, because there the outputs sit close to their rail (VBN at 0.78 V of 1.08 V, VBP at 0.24 V) while the diodes see a whole VGS. The NMOS replica ratio moves from about 96 at the slow corners to 99.4 at the fast ones. In triode the tap source's current follows its drain voltage, and the replica's source drain sat 2 mV higher than the tap's at slow_hot in the first cut (62 against 60 mV), which alone is about 3%.

## Whole transmitter

Runs of `signoff sim signoff/artpulse.toml BENCH --corner CORNER` from a working copy, schematic of every block but the delay line, at each corner's committed VTUNE. The impulse runs of this cut (the cascode shunts) use the drawn delay line, the current impulse generator and `--out` in the scratch area. The CI run of f7efdbd, on the first cut of this cell, gave tap 10 over tap 1 of 1.27 at typical and 1.26 at fast_hot, and a single-tap peak of 78.2 mV at slow_hot (README).

| bench, corner | cell | tap 10 over tap 1 | smallest single-tap peak | FWHM | polarity skew | pin headroom |
|---|---|---|---|---|---|---|
| impulse, typical | final | 1.079 (negative), 1.052 (positive) | 98.4 mV | 112.9 ps | 2.7 ps | 0.709 V |
| impulse, fast_hot | final | 1.182 (negative), 1.172 (positive) | 102.6 mV | 121.8 ps | 0.4 ps | 0.895 V |
| impulse, slow_hot | final | 1.031 | 80.2 mV (positive, tap 1) | 116.4 ps | 7.9 ps | 0.549 V |
| impulse, fast_cold | final | 1.194 (positive), 1.158 (negative) | 108.2 mV | 107.6 ps | 1.2 ps | 0.864 V |
| impulse, slow_cold | final | 0.961 | 80.5 mV (negative, tap 10) | 90.5 ps | 9.9 ps | 0.520 V |
| impulse, typical | PMOS shunt only | 1.084 | 97.9 mV | 112.7 ps | 2.6 ps | 0.709 V |
| impulse, fast_hot | PMOS shunt only | 1.209 (negative), 1.174 (positive) | 100.8 mV | 119.8 ps | 0.2 ps | 0.895 V |
| impulse, slow_hot | PMOS shunt only | 1.031 | 80.2 mV | 116.3 ps | 8.6 ps | 0.549 V |
| impulse, typical | both shunts on PREF and NREF, 4 and 1.5 um | 1.062 | 105.0 mV | 115.9 ps | 2.1 ps | 0.709 V |
| impulse, fast_hot | both shunts on PREF and NREF, 4 and 1.5 um | 1.191 (positive) | 106.7 mV | 128.8 ps | 3.7 ps | 0.895 V |

At fast_cold the CI run of f7efdbd gave 1.18, so the positive pulse there moved closer to the limit (1.194), most likely with the PMOS tap current, which is 4.50 mA at VTERM. With the PMOS shunt alone the negative pulse at fast_hot still missed (1.209), because the NMOS cascode conducted at VTERM - 0.1 V (131 fF). The capped NMOS shunt of the final cell brings that idle tap to 109 fF and the ratio to 1.182. The strong shunts of the last two rows also raised the negative single-tap peak at typical (105.0 against 98.4 mV), but they failed the wake-up (see Rows not closed).

`benches/blocks/bias_mirror_line.sp` is the impulse_gen line testbench with this cell in place of the ideal biases (reference from the harness's PMOS mirror, 60 fF on each rail). Scratch copies with the extracted delay line of the impulse runs and the corner's VTUNE give tap 10 over tap 1 of 1.047 (positive) and 1.080 (negative) at typical and 1.160 and 1.172 at fast_hot, within 0.01 of the whole transmitter, with a smallest peak of 98.4 and 103.0 mV.

Runs of the first cut, with the impulse generator and delay line of that time:

| bench, corner | cell | figures |
|---|---|---|
| impulse, slow_hot | first cut | single-tap peak 80.7 mV (positive, tap 1) and 84.5 mV (negative), FWHM 94.2 ps, pin headroom 0.549 V, tap 10 over tap 1 1.22 |
| impulse, slow_hot | before the VBP sink went to 40 uA | single-tap peak 79.1 mV (positive) and 84.5 mV (negative) |
| impulse, slow_cold, shunt removed | first cut | operating point by gmin stepping, smallest single-tap peak 92.9 mV, FWHM 91.2 ps, pin headroom 0.520 V, tap 10 over tap 1 1.14 |
| impulse, slow_cold, shunt removed | held copies only | operating point by gmin stepping, single-tap peak 91.6 mV, pin headroom 0.520 V |
| powerdown, fast_hot | first cut | 5.74 uA in all (5.05 uA from VDD, 0.69 uA from VTERM), against 5.87 uA in the first whole run |
| wakeup, slow_cold | first cut | 116.81 ns, against 141.98 ns with release 0.1's replicas |
| energy, typical | first cut | 25.93 pJ per pulse with all taps positive (24.71 pJ from VDD, 1.22 pJ from IREF), 20.53 pJ with all taps negative |

The smallest single-tap peak at slow_hot is set by the positive pulse, which is why the VBP sink carries the full 40 uA. The power-down current of the macro is set by the other blocks, and this cell's share fell from 273 to 147 nA in the first cut. Of the 25.93 pJ per pulse, this cell's static current is about 2.2 pJ and the reference 1.2 pJ.

`signoff sim signoff/artpulse.toml wakeup --corner slow_cold`, run once with the IREF fix and release 0.1's replicas, gave 141.98 ns. A copy of that deck with internal nodes saved shows why. One pulse comes out 16 ns after PD falls and the next only 153 ns after it, because tap 1 of the delay line stays high in between. The delay line's own starving gate VBPD starts at VDD and takes about 150 ns to fall to its final 0.55 V. In the same run VBN was within 1% of its final value 30 ns after PD fell. The row at slow_cold is therefore set by the delay line's bias and not by this cell. The run with the first cut gives 116.81 ns. It saved no internal nodes, so the share of the delay line was not measured again.

In the `.ci/run` of fd53240, with the cascode shunts, the whole transmitter's wake-up took 62.4 ns at fast_hot and 53.0 ns at slow_hot, against 42.5 and 43.0 ns in the run of f7efdbd before them, and 42.5 to 53.0 ns at the other corners as before. The row's limit is 100 ns. This follows the slower PMOS probe at the fast corners on the wake-up bench (see Results), and its cause was not traced further.

The wake-up rows are judged against the awake state. `benches/wakeup.sp` runs the transmitter twice, once awake from its operating point (the second pulse is the reference, since the first trigger edge after the operating point only retimes GATE) and once from the power-down operating point. `benches/wakeup_short.sp` takes its reference from the awake section before a 30 ns power-down. Runs of the decks of commit a6d5e40 (reltol 1e-3, trtol 7) through `signoff sim`, with `rusage` added in scratch copies; the worst pulses are those of each lobe furthest from the reference after the settling time:

| bench | corner | wake_ns | awake reference, positive / negative | worst later pulse, positive / negative |
|---|---|---|---|---|
| wakeup | typical | 42.67 | 125.08 / -84.34 mV | -2.4 / +3.0% |
| wakeup | slow_hot | 52.96 | 90.93 / -61.41 mV | -2.8 / -3.4% |
| wakeup | slow_cold | 52.97 | 87.74 / -70.02 mV | -1.7 / -1.1% |
| wakeup | fast_cold | 82.51 | 126.97 / -99.78 mV | -3.8 / +4.7% |
| wakeup | fast_hot | 42.52 | 129.32 / -89.70 mV | -4.8 / +3.8% |
| wakeup_short | typical | 42.65 | 125.06 / -84.39 mV | -3.4 / +4.0% |
| wakeup_short | slow_cold | 52.94 | 87.74 / -70.02 mV | -2.3 / -3.2% |
| wakeup_short | fast_hot | not settled | 129.32 / -89.70 mV | last pulse 121.2 mV (-6.3%) |

A scratch copy of the short deck at slow_cold, with MT9 taken out of the netlist, ended with a positive pulse of 31.2 mV, 64% short of the reference, 103 ns after release. The old figure at fast_hot (62.4 ns in the CI run of fd53240) compared each lobe with its own last peak.

The peaks depend on the time step more than the band allows for. At trtol 12 (commit ecd5b9c) the wake-up run at slow_hot had one pulse 3.6% below its neighbours, 103 ns after release, and the row failed on it. The same run at reltol 1e-4 and trtol 7 rose smoothly over the same pulses, though 5 to 8% away from the reltol 1e-3 heights (93.1 against 87.6 mV positive, 59.8 against 65.4 mV negative), and it took 42,400 iterations for the wake-up run alone. The decks run at trtol 7, where neighbouring pulses still differ by up to 3.5% (123.2 and 127.6 mV at fast_hot, 83 and 93 ns after release). At trtol 12 the reference heights at typical were 6% lower (117.56 / -89.24 mV), and fast_hot did not settle in either bench.

## Rows not closed

### wakeup_time

At fast_hot wakeup_short_time is not met, and wakeup_time holds with one pulse 4.8% under the awake peak. The boost lasts 36.5 ns at fast_hot, because the timer's rppd and MIM capacitor are smallest, and it ends before VBP has come down (fast_hot copy of `bias_mirror_wake.sp`, release at 50 ns):

| rail | operating point | end of boost | 200 ns after release |
|---|---|---|---|
| VBN | 0.614 V | 0.635 V | 0.627 V |
| VBNC | 0.886 V | 0.816 V | 0.878 V |
| VBP | 0.662 V | 0.737 V | 0.706 V |
| VBPC | 0.541 V | 0.544 V | 0.540 V |

After the boost VBP creeps back with a time constant of some 300 ns. With 0.10 V across switch and source at the fast corners, the replica's source device is deep in triode and gives the VBP diode little transconductance against the 13 pF on the rail. VBNC ends the boost 70 mV low as well, while PREF is still 14 mV above its settled value, and it then rises with a similar tail. On the whole transmitter at trtol 7 the positive lobe stays 1.3 to 4.8% under the awake peak from 50 ns after release, and 6.3 to 7.1% under it after the short power-down, where the block bench also shows the PMOS probe further off (-4.3% against -3.5% at 200 ns). At fast_cold the negative lobe runs 4 to 5% over its awake peak after release, and wakeup_time holds there at 82.5 ns. Two attempts on the block bench at fast_hot were not kept:

Longer boost. RT1 at 123 um (1.6 times) put both probes within 0.8% of the operating point 70 ns after release, but the PMOS probe then fell to -2.0% at 200 ns, so the tail only moves past the row's window. The boost would also grow to some 90 ns at slow_cold.

VBP copy at twenty times. VBP landed within 5 mV of its operating point at the end of the boost and stayed there (PMOS probe -0.2% at 200 ns). The doubled copy sinks on NREFB slowed NREF and PREF (NREF 0.356 against 0.407 V and PREF 1.127 against 1.004 V 10 ns after release), VBNC reached only 0.728 V by the end of the boost, and the NMOS probe was still 3.7% high at 200 ns.

The earlier text of this section compares the probes with their own values at 299 ns:

The cell's share of the row is 50 ns from PD release to the probe currents within 5%. The bench's own figures (final values at 299 ns) are within it at every corner, but against final values at 599 ns the PMOS probe takes 53.7 ns at slow_cold and 55.3 ns at slow_hot. VBP approaches its final value slowly at the slow corners, because the replica's source device works in triode and gives the diode little transconductance against the 13 pF on VBP. These figures and the attempts below are from the first cut. The final cell was run against the 299 ns values only (44.2 ns at slow_hot and 48.2 ns at slow_cold for the PMOS probe, see Results). These attempts were made on the wake-up bench (final values at 299 ns unless stated):

NREFB gate. MT1 went from 10 to 30 um with the PMOS well on NREF. The PMOS probe at slow_cold came within 5% after 49.8 ns instead of 56 ns, and within 2% after 56 ns instead of 107 ns.

VBP decoupling. 30 units instead of 40 on VBP brought the PMOS probe at slow_hot from 50.2 to 48.5 ns, while the burst droop at tap 10 went from +0.1% to -1.0% at fast_hot.

VBP sink. The sink at 40 uA instead of 39 uA (for the single-tap peak) left the PMOS probe at 49.6 ns (slow_hot) and 49.8 ns (slow_cold) on the bench, and 55.3 and 53.7 ns against the 599 ns values.

### Cascodes off at rest

The aim of case D9 is both cascodes off at rest with LINE anywhere in VTERM +- 0.1 V at every corner. The cell meets it at fast_cold, and at fast_hot to within 9 fF, but not at typical on the NMOS side (153 fF at VTERM - 0.1 V) or at the slow corners on either side. At the slow corners it cannot be met with the present switched_source (see Cascode gates against the line). These attempts on the NMOS side were made with the PMOS shunt in place, each on the cascode bench and the wake-up bench (final values at 299 ns):

PREF-gated shunt. MCS (4/0.13 um, no series resistor) with its gate on PREF, and a twenty-times copy on PREFB. The idle tap at typical came to 105 / 102 / 113 fF and at fast_hot to 99 / 100 / 101 fF. The NMOS probe at typical then took 59.9 ns to come within 5%, against 36.7 ns, because the copy's 80 um of NMOS gate slowed PREF on its way down from VDD and the boosted VBNC landed 20 mV below its settled value.

VBP-gated shunt. The same 4 um device on VBP, with the copy cut to 14 units so that the boosted VBNC landed within 3 mV at typical. The NMOS probe at typical came within 5% after 42.7 ns, but at fast_hot only 0.08 V was left for switch and source, VBN sat at 0.94 V, and the VBN replica had so little gain there that VBN crept for 120 ns and the NMOS probe took 94 ns. The power-down current at fast_hot rose to 170 nA (see Design failures).

Capped shunt. An 8 um device with a 5.5 um rppd in series (6 um with 5 um of rppd in a second try, gated from PREF), both behind power-down switches. The idle tap at typical was 106 to 108 fF at VTERM - 0.1 V, and 0.10 to 0.11 V was left for switch and source at the fast corners. The NMOS probe took 50.1 and 54.6 ns at typical and 75.3 and 71.8 ns at fast_hot. With the gate on VBP the copy's gate also lagged VBP during the boost (0.57 V against 0.32 V at slow_cold), which cost 56 ns there.

The committed cell uses a weaker capped shunt (0.5 um with 22 um of rppd), which acts at the fast corners only and leaves 0.16 V for switch and source there.

### Tap current target

The design target is each polarity within 3% of 4 mA at VTERM and within 5% over the line swing at every corner. This is not met (see Tap current over corners), and the PMOS side at the fast corners is further off than in the first cut. These attempts were made on the ratio bench, the last one on the cascode bench:

Longer wide devices. MR1C, MR3C, MR4C, MB1C and MP1C went from 0.5 to 1 um at twice the width. The NMOS tap at VTERM moved from 3.73 to 3.79 mA at slow_hot and from 4.21 to 4.16 mA at fast_hot, and the PMOS tap from 3.85 to 3.87 and from 4.15 to 4.11 mA. On the wake-up bench the probe currents at slow_cold then took 78 ns (PMOS and NMOS) to come within 5%, against 56 and 48 ns, because the boost copies no longer matched the 1x feeds. It was left out.

Wider PMOS feed pair. MR4, MR4C, MB1 and MB1C at twice the width lowered their overdrive, and the VBN feed at slow_hot rose from 38.6 to 39.8 uA. The feed still ran 6.8% higher at fast_hot than at slow_hot, and the NMOS tap still ran from 3.80 to 4.22 mA. It was left out.

Longer lower devices. MR1, MR3, MR4, MB1 and MP1 at 1 um made the VBP sink drop into triode at the slow corners (32.4 uA at slow_cold) and the PMOS tap fell to 3.45 mA. It was left out.

Trims. The VBN feed went up by 2% (MB1 and MB5 from 8.2 to 8.36 um), which centres the NMOS side between 3.73 and 4.22 mA at VTERM, and the VBP sink went up by 2.5% to 40 uA. Both are in the cell.

PMOS shunt with a series resistor. With the cascode shunts in place the PMOS tap at the fast corners rose to 4.41 and 4.50 mA at VTERM (see Tap current over corners). MQS at 4 um with 6 um of rppd in series and RQ1 at 19 um left 0.126 V for switch and source at fast_hot instead of 0.100 V, which brought the PMOS tap only to 4.39 and 4.43 mA, cost 1% at slow_hot (3.85 mA), and raised tap 10 over tap 1 of the positive pulse at fast_hot in the line testbench from 1.16 to 1.21 (both runs with an earlier NMOS shunt). It was left out.

## Design failures

The boost timer had no reset. In power-down CT1 discharged only through RT1, so after 30 ns TIMER still stood above the threshold of MI2, the boost did not fire, and VBP, which the clamps had already pulled to VDD, slewed back on its own 40 uA branch (see Short power-down). MT9 now empties CT1 when PD rises.

The first shunts across RC2 and RQ2 had their gates on VBP and NREFB, which put the full supply across 56 and 30 um of gate in power-down. The cell's power-down current at fast_hot rose from 144 to 168 nA (operating point with PD high, bench reference). The shunt gates now sit on SN, SNB, SP and NREFS, which follow their sources only while awake or during the boost and otherwise sit at the shunt's own source voltage. The final cell draws 148.6 nA on the wake-up bench.

The first pass gate to NREFS, a transmission gate from NREF, had its PMOS well on NREF, as MT1 does. NREFS sits at VDD outside the boost, which forward-biased the well, and the cell drew 105 uA in power-down. The pass gate now runs from SP and is a single NMOS.

The boost copies left about twenty nodes held only by off devices once the boost had ended, and the operating point with PD low did not converge at slow_cold without a shunt (see Operating point). MT6P, MT8N, MB11 and MP11 hold them while awake.

A footer of two 20 um devices in series cut the power-down current at fast_hot to 119 nA, but its resistance let NFOOT, and NREF with it, rise during the boost and fall back when it ended. NREFB lags behind NREF, and the PMOS probe at slow_cold took 83 ns instead of 56 ns to come within 5%. Two 60 um devices restored the wake-up at 147 nA.

Halving the PREF branch to 20 uA slowed the NMOS wake-up at slow_cold from 51 to 117 ns. PREF starts at VDD in power-down and has to fall by one VGS while charging the copies' gates on PREFB, and at 20 uA that is slow. At 40 uA the NMOS probe at fast_hot took 60 ns, so the branch stays at 50 uA.

Reducing the VBPC sink to 1.5 um (17 uA) moved the PMOS tap current by 1 to 5% at every corner, because the replica and the tap respond differently to their cascode gate, and the VBPC boost copy then landed away from the settled rail, which took 81 to 88 ns at typical and the fast corners. The VBNC and VBPC diodes are therefore halved together with their feeds, at the density of the copies.

The first boost copies of VBNC and VBPC shared the 3 kohm drop resistor with the 1x branch, so during boost 550 uA ran through it and VBPC fell to 77 mV. Each copy has its own resistor.

With the boost switches only in the 10x branches, the boosted rails settled away from the 1x values (VBP 0.567 V boosted against 0.482 V settled), and VBP took more than 100 ns to creep back after the boost. MC7 and MQ7 put the same switch drop in the 1x branches.

With 70 units of decoupling on every rail the rails settled more slowly and the burst droop was 1.2% at tap 10. With 25 units it reached 3.1%, so we settled on 40. VBP has 30, because the tap source gates already put about 10 pF on it, and 40 units held the PMOS probe at slow_hot 0.2 ns over 50 ns.

Replicas built from the tap's own fingers alone did not close the corner spread. With the node voltages of replica and tap agreeing within 5 mV, the tap current still ran from 3.7 to 5.1 mA. The 0.5 um mirrors that make the replica currents see drain voltages from 0.2 to 0.9 V and sit near weak inversion, so the feeds ranged from 35 to 51 uA. Longer mirrors (2 um) were still 10% off and loaded NREF and PREF badly. The self-cascoded mirrors fixed it.

With plain 0.5 um boost copies beside the self-cascoded 1x feeds, the copies delivered more than ten times the feed, so the boosted VBN landed near 0.79 V against 0.667 V final at typical, and the 1x branch took 92 ns to pull it back. Self-cascoding the copies made them accurate, but with switches in their drains the wide cascodes dropped into triode when the boost ended and their gate-drain capacitance pulled NREF down by 0.1 V, and the rails then took 77 to 148 ns. Moving the copies' gates onto the switched nodes NREFB and PREFB removed that.

Switching the feed and the replica of each copy separately left a few hundred picoseconds in which one ran without the other. The rails stepped by 10 to 25 mV at the end of the boost, and the tap current at typical took 99 ns instead of 29 ns to settle within 2%. Joining each copy to its rail through one transmission gate removed the step.

An NMOS-only gate switch at the IREF pin passed NREF only slowly at slow_cold, once the self-cascode had raised NREF to 0.56 V. The pin sat at 1.0 V for 60 ns after PD fell. MS2 makes it a transmission gate.

With the switch and source share at 0.13 V (drop resistors of 3.5 um), VBP fell to 0.21 V at slow_hot and the self-cascoded VBP sink kept only 60 mV across its upper device. The PMOS drop resistor is therefore 7 um (14 um at the halved current), which gives 0.15 V at the slow corners and a VBP of 0.28 to 0.29 V.

## Not run and open

Tap 10 over tap 1 is 1.079 at typical, 1.182 at fast_hot, 1.194 at fast_cold, 1.031 at slow_hot and 0.961 at slow_cold on the whole transmitter with the final cell. The smallest single-tap peak is 80.2 mV at slow_hot (78.2 mV in the first cut) and 80.5 mV at slow_cold (80.7 mV), both just over 80 mV. The fast corners leave little margin. At fast_hot the figure is close to what ideal biases at the design point give in `benches/blocks/impulse_line.sp` (1.14 and 1.16), while at fast_cold it rose from 1.18 in the first cut.

The cascodes are not off at rest over the whole line swing at the slow corners, nor is the NMOS one at typical (see Cascodes off at rest). The slow corners need wider cascodes in the switched_source.

The tap current is within -9.7% and +15.5% of 4 mA over corners and line swing. The PMOS side at the fast corners is the high one (4.41 to 4.50 mA at VTERM) and the NMOS side at the slow corners the low one (3.72 to 3.76 mA), see Tap current target.

The awake current at typical is 180 uA from the harness mirror's 51.6 uA, inside 182 uA. The power-down current of the cell at fast_hot is 148.6 nA, against 147 nA in the first cut and a share of 150 nA. What remains is the leakage of the 0.5 um copy sinks into the footer (about 57 nA), of the copy feeds through the off output gates into the clamps of VBN and VBNC (about 35 nA), of the PMOS clamps of VBP and VBPC (about 30 nA), and about 3 nA of the shunts' gate switches, which hold the full supply in power-down.

With the final cell the impulse bench was run at all five corners, the cell's own benches (wake-up, operating point, cascode) at all five corners and the line testbench at typical and fast_hot. The powerdown, wakeup and energy benches of the whole transmitter were not run. The first cut's wake-up row at slow_cold (116.81 ns) stays over 100 ns until the delay line's VBPD wakes faster. The burst droop at the slow corners was not measured, because the bench's drive pulse does not reach the sources there. The cell does not move the delay line, so the stage delay and benches/tuning.inc are unaffected.
