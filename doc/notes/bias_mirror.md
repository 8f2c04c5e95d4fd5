# bias_mirror

The cell turns the 50 uA that the board pushes into IREF into the four gate rails of the ten tap sources. VBN and VBP come from replicas of the tap stacks, built from the tap's own fingers at 1/100 of its size, so each replica runs at the tap's current density and a tap carries 100 times its replica's current (40 uA, with the trims below). The cascode gates VBNC and VBPC come from diodes at 1/200 of the tap cascode, fed with about 20 uA.

## Ports

| port | direction | notes |
|---|---|---|
| IREF | input | 50 uA into the pin, pin at least 0.52 V below VDD at every corner |
| PD | input | active high, opens the IREF path and turns every tap source off |
| VBN, VBNC | output | NMOS source and cascode gates of the ten taps |
| VBP, VBPC | output | PMOS source and cascode gates (the ten source gates are about 10 pF on VBP) |
| VDD, VSS | supply | |

## Reference and replicas

IREF flows into the reference diode MR1 under its self-cascode MR1C. Their gates (NREF) reach the pin through a transmission gate (MS1, MS2) that carries no DC current, so the pin sits about one VGS above VSS. (Release 0.1's series NMOS switch dropped 0.57 V at slow_cold and starved the board's mirror.) MR3 copies the current into the PMOS diode MR4 (PREF). Every mirror device that sets a replica current is a self-cascoded pair (a 0.5 um device under a much wider one), which holds the lower drain at 0.1 to 0.2 V whatever the output, so the copies stay within a few percent over corners where plain mirrors drifted by 10 to 20%.

| rail | branch | what sets the voltage |
|---|---|---|
| VBN | MB1 feed (42 uA) into MB2 to MB4 | NMOS tap stack at 1/100: cascode and switch as strings of five 2.8 um fingers, source as two 3 um fingers in series |
| VBNC | MC1 feed (about 20 uA) into MC2, MC7, RC1, with MCS and RCS across RC1 | cascode diode of ten 2.8 um fingers in series, on a drop that leaves 0.13 V for switch and source at slow_hot and 0.16 V at the fast corners |
| VBP | MP1 sink (44 uA) from MP2 to MP4 | PMOS tap stack at 1/100: two strings of five fingers and one 7 um source finger |
| VBPC | MQ1 sink (about 20 uA) from MQ2, MQ7, RQ1, with MQS across RQ1 | cascode diode of five 3 um fingers, 0.07 V (fast) to 0.18 V (slow_cold) below VDD |

The VBN feed is trimmed 4.5% above 40 uA to centre the NMOS side over the corners. The VBP sink is 10% above 40 uA for the positive single-tap peak at slow_hot, where VBP sits at about 0.2 V and the self-cascoded sink delivers some 4% less than its nominal current. The PMOS side then carries 4.12 mA at slow_hot and up to 4.95 mA at fast_cold with LINE at VTERM. Decoupling is MOS capacitance (10 x 1 um units): 40 on VBN, VBNC and VBPC, and 4 on VBP, where the ten 700 um source gates carry most of it. The awake current is 184 uA at typical, about 2.2 pJ of each OOK pulse at 100 MHz.

## Cascode gates against the line

An idle tap shows only its cascode drains to the line while both cascodes stay off at rest. A cascode conducts from the line once LINE comes within a threshold of its gate, and its inner node then loads the line. Moving a cascode gate away takes the same amount from the switch and source, so a sweep of one source with ideal biases found a window only at typical and the fast corners. At the slow corners the cascodes need about 0.34 V of overdrive at 4 mA and the line sits only 0.44 to 0.64 V from either rail.

The cell narrows the drops under the cascode diodes where a window exists, with a MOS shunt across each drop resistor whose gate drive is small at the slow corners: MQS (1.5/0.13 um) across RQ1 with its gate on SP, which follows NREF while awake (VDD less NREF is 0.86 to 0.89 V at the fast corners and 0.52 to 0.55 V at the slow ones), and MCS (0.5/0.13 um with a 0.5 x 22 um rppd in series) across RC1 with its gate on SN, which follows VBP (0.66 V at the fast corners, 0.24 to 0.29 V at the slow ones). The boost copies have twenty-times shunts joined only during the boost. In power-down SP and SN are clamped to the shunts' own source voltages.

`benches/blocks/bias_mirror_cascode.sp` (ideal 50 uA, one tap of each polarity on, one idle tap for an AC run at 1 GHz) gives the idle tap at VTERM -0.1 / VTERM / +0.1 V:

| corner | first cut (fF) | this cell (fF) |
|---|---|---|
| typical | 164 / 111 / 249 | 153 / 103 / 110 |
| slow_hot | 173 / 121 / 256 | 171 / 114 / 244 |
| slow_cold | 138 / 104 / 171 | 133 / 104 / 174 |
| fast_cold | 106 / 103 / 112 | 101 / 101 / 102 |
| fast_hot | 143 / 105 / 193 | 109 / 100 / 101 |

## Start-up boost

When PD falls, PDB charges the timer node through RT1 (rppd, about 40 kohm) into CT1 (cap_cmim, 31 x 31 um, about 1.4 pF), and BOOST = NOR(PD, DLY) is high for about 40 ns until DLY rises. MT9 (0.5/0.13 um NMOS, gate on PD) empties CT1 within 8 to 15 ns of PD rising, so the boost runs its full length after a power-down of any length. During BOOST each rail gets a copy of its own branch at ten times (VBN, VBP) or twenty times (VBNC, VBPC) the current, with self-cascoded feeds so the boosted rail lands on the settled value. Three details keep the end of the boost from disturbing the rails. The copies' feeds take their gates from NREFB and PREFB, which transmission gates join to NREF and PREF only during BOOST, so the channel charge of the large devices goes into isolated nodes when the boost ends. Each copy, feed and replica together, reaches its rail through one transmission gate (MBT, MCT, MPT, MQT), so both halves let go at once. MC7 and MQ7 put the same switch drop in the 1x branches. Once the boost is over MT6P, MT8N, MB11 and MP11 hold the copies' inner nodes, without which about twenty nodes were held only by off devices and the operating point did not converge at slow_cold.

The gate MT1 that joins NREFB to NREF is 30 um with its PMOS well on NREF (NREFB never rises above NREF). At slow_cold a 10 um gate with its well at VDD let NREFB lag by 7 mV for the whole boost, and the PMOS probe took 56 ns instead of 50 ns to come within 5%.

## Power-down

PD high opens MS1 and MS2, MR2 and MR5 clamp NREF to VSS and PREF to VDD, so no current flows into IREF and the board's mirror stops. MB10 and MC10 pull VBN and VBNC to VSS and MP10 and MQ10 pull VBP and VBPC to VDD, so every tap source is off whatever PG and NG do. The sources of the NMOS mirror devices share NFOOT, which a stacked footer (MF1, MF2, 60 um each) joins to VSS while awake, so the leakage of the off 0.5 um sinks (13 nA per um at fast_hot, against 1.9 nA at 0.13 um) must pass two more off devices. MT9 holds the timer node at VSS, and its gate adds 0.12 nA drawn from the PD pin at fast_hot and nothing from VDD. The replica switch strings have their gates on PDB and PD rather than VDD and VSS, because a gate with the full supply across it leaks about 0.7 nA per um2 at fast_hot. The decoupling devices sit at zero bias in power-down. The cell draws 148.6 nA at fast_hot.

## Results

`benches/blocks/bias_mirror.sp` loads the rails with ten switched_sources and two probe sources held on, from the harness's PMOS mirror, with PD falling at 100 ns, and later fires the ten PMOS taps as a burst 100 ps apart. Schematic, scratch copies of the block testbench at each corner on the cells of 0e82016 (IREF pin figures from the impulse bench, two-core CI run of fecfd6f; the IREF path is unchanged since):

| quantity | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| IREF delivered by the bench | 51.6 uA | 50.4 uA | 49.8 uA | 53.1 uA | 52.8 uA |
| IREF pin below VDD | 0.709 V | 0.549 V | 0.520 V | 0.864 V | 0.895 V |
| probe current within 5% after PD falls, PMOS / NMOS | 32.9 / 36.7 ns | 42.3 / 48.3 ns | 49.2 / 46.4 ns | 31.5 / 34.1 ns | 32.8 / 42.4 ns |
| tap 10 of the burst against a single tap | -2.1% | -1.2% | -2.9% | -3.1% | -2.6% |
| awake VDD current | 184 uA | 162 uA | 161 uA | 196 uA | 196 uA |
| power-down VDD current | 3.6 nA | 5.9 nA | 0.2 nA | 5.7 nA | 148.9 nA |

The probe figures of this table are read against the values at 299 ns, which hid part of the slow tail of VBP (see below).

The tap currents from an ideal 50 uA (cascode bench) at LINE = VTERM are 4.64, 4.12, 4.46, 4.95 and 4.80 mA (PMOS) and 4.02, 3.72, 3.76, 4.18 and 4.26 mA (NMOS) at typical, slow_hot, slow_cold, fast_cold and fast_hot, and over the line swing they span -9.7% to +27% of 4 mA. The PMOS side carries the VBP sink's 10% trim everywhere, and at the fast corners it is higher still because its switch and source have only 0.10 V, so the source is deep in triode and a few millivolts between tap and replica (the tap's single 0.13 um cascode against the replica's five-finger string) become several percent. The slow corners run low because the feeds there sit close to their rail.

### Short power-down and the awake state

`benches/blocks/bias_mirror_wake.sp` (`make block-bias_mirror_wake`) starts from power-down with ten idle taps and the two probes, releases PD at 50 ns, powers down again at 250 ns for 30 ns and releases, and judges the probes against the awake operating point. Schematic at commit ea121ed (typical from the committed deck, the other corners from scratch copies):

| quantity | typical | slow_cold | fast_hot |
|---|---|---|---|
| TIMER below 0.1 V after PD rises | 9.9 ns | 15.3 ns | 7.6 ns |
| boost after the long and the short power-down | 44.8 and 44.7 ns | 55.9 and 55.7 ns | 36.5 and 36.5 ns |
| probes within 5% after the long power-down, PMOS / NMOS | 37.2 / 36.3 ns | 53.7 / 45.9 ns | 36.7 / 36.1 ns |
| probes within 5% after the short power-down, PMOS / NMOS | 44.6 / 42.5 ns | 56.0 / 51.9 ns | 151.8 / 70.0 ns |
| probes 200 ns after the long power-down | -2.1 / +0.4% | -1.4 / +0.2% | -3.5 / +1.9% |
| probes 200 ns after the short power-down | -2.6 / +1.1% | -1.2 / +0.0% | -4.3 / +3.1% |

At fast_hot the boost lasts only 36.5 ns (the timer's rppd and MIM are smallest there) and ends with VBP 75 mV above its operating point and VBNC 70 mV below. VBP then creeps back with a time constant of some 300 ns, because the replica's source is deep in triode with 0.10 V across switch and source and gives the diode little transconductance against 13 pF, and VBNC follows through the shunt gate SN.

On the whole transmitter `benches/wakeup.sp` runs twice, awake from its operating point for the reference (the second pulse, since the first edge after the operating point only retimes GATE and comes about 1% low) and from power-down, and `benches/wakeup_short.sp` takes its reference from an awake stretch before a 30 ns power-down. Both run at reltol 1e-3 and trtol 7 (at trtol 12 one slow_hot pulse fell 3.6% below its neighbours and failed the row). Decks of a6d5e40:

| bench | corner | wake (ns) | awake reference, + / - (mV) | worst later pulse, + / - |
|---|---|---|---|---|
| wakeup | typical | 42.67 | 125.08 / -84.34 | -2.4 / +3.0% |
| wakeup | slow_hot | 52.96 | 90.93 / -61.41 | -2.8 / -3.4% |
| wakeup | slow_cold | 52.97 | 87.74 / -70.02 | -1.7 / -1.1% |
| wakeup | fast_cold | 82.51 | 126.97 / -99.78 | -3.8 / +4.7% |
| wakeup | fast_hot | 42.52 | 129.32 / -89.70 | -4.8 / +3.8% |
| wakeup_short | typical | 42.65 | 125.06 / -84.39 | -3.4 / +4.0% |
| wakeup_short | slow_cold | 52.94 | 87.74 / -70.02 | -2.3 / -3.2% |
| wakeup_short | fast_hot | not settled | 129.32 / -89.70 | last pulse 121.2 mV (-6.3%) |

The release 0.2 figure at fast_hot (62.4 ns) compared each lobe with its own last peak, which was itself 5.4% under the awake one. Neighbouring pulses at reltol 1e-3 and trtol 7 still differ by up to 3.5%, so the 5% band has little margin.

On the whole transmitter (impulse bench with every tap alone, two-core CI run of 183b185) the cell gives tap 10 over tap 1 of 0.97 to 1.19 and a smallest single-tap peak of 80.9 mV (slow_hot) and 80.5 mV (slow_cold), both on negative pulses.

## Attempts on the open targets

Cascodes off at rest (NMOS side, with the PMOS shunt in place):
1. A 4 um PREF-gated shunt: idle tap 105 / 102 / 113 fF at typical, but the copy's 80 um of gate slowed PREF and the NMOS probe took 59.9 ns.
2. The same on VBP: 42.7 ns at typical, but at fast_hot only 0.08 V was left for switch and source and the NMOS probe took 94 ns.
3. An 8 um shunt with 5.5 um of rppd: 106 to 108 fF at typical, but 75.3 ns for the NMOS probe at fast_hot.
The committed shunt (0.5 um with 22 um of rppd) acts at the fast corners only.

The wake-up after a short power-down at fast_hot (fast_hot copies of the block testbench):
1. RT1 at 1.6 times its length: both probes within 0.8% at 70 ns, but the PMOS probe -2.0% at 200 ns, so the tail only moves later, and the boost would grow to some 90 ns at slow_cold.
2. The VBP boost copy at twenty times: VBP lands within 5 mV and stays (-0.2% at 200 ns), but the doubled copy sinks on NREFB slow NREF and PREF, VBNC reaches only 0.728 V by the end of the boost, and the NMOS probe is still 3.7% high at 200 ns.

Tap current within 3% of 4 mA at VTERM: wide mirror devices at 1 um (about 1% better, but the boost copies no longer matched and the probes took 78 ns), a wider PMOS feed pair (the feed still ran 6.8% higher at fast_hot than at slow_hot), lower mirror devices at 1 um (the VBP sink fell into triode at the slow corners), and a PMOS shunt with 6 um of rppd (4.39 and 4.43 mA at the fast corners, but 1% lost at slow_hot and tap 10 over tap 1 of 1.21). Trims of the VBN feed (+2%) and VBP sink (+2.5%) were kept.

## Design failures

- The boost timer had no reset, so after 30 ns of power-down TIMER still stood above the NAND's threshold, the boost did not fire, and VBP slewed back on its 40 uA branch (probes still 19% low 200 ns after release, and a 31.2 mV pulse 103 ns after release on the whole transmitter at slow_cold). MT9 now empties CT1 when PD rises.
- Shunt gates on VBP and NREFB put the full supply across 86 um of gate in power-down (168 against 144 nA at fast_hot). They now sit on nodes that follow the shunt's source outside the awake state. The first pass gate to NREFS had its well on NREF while NREFS sat at VDD (105 uA in power-down), and is now a single NMOS.
- A footer of two 20 um devices let NFOOT and NREF rise during the boost (PMOS probe 83 ns at slow_cold). Two 60 um devices fixed it.
- Halving the PREF branch to 20 uA slowed the NMOS wake-up at slow_cold from 51 to 117 ns, because PREF must fall one VGS while charging the copies' gates.
- The boost copies first shared the 1x drop resistors (VBPC pulled to 77 mV), had switches only in the 10x branches (VBP boosted to 0.567 against 0.482 V), and switched feed and replica separately (rail steps of 10 to 25 mV at the end of the boost). Each copy now has its own resistor, MC7 and MQ7 put the same drop in the 1x branches, and one transmission gate joins each copy.
- Plain copies beside self-cascoded feeds overshot, and with switches in their drains the wide cascodes pulled NREF down by 0.1 V at the end of the boost. The copies' gates moved to NREFB and PREFB.
- Replicas from the tap's fingers alone still gave 3.7 to 5.1 mA over corners, because the 0.5 um mirrors saw drain voltages from 0.2 to 0.9 V. The self-cascoded mirrors fixed it.
- 70 units of decoupling slowed the rails and 25 let the burst droop reach 3.1% at tap 10, so the rails have 40 (VBP only 4, since its ten source gates add 14 pF).

## Open points

- After a 30 ns power-down at fast_hot the positive lobe is still 5.9% under its awake peak about 100 ns after release (VBP's tail after the boost).
- The cascodes are not off at rest over the whole swing at the slow corners, nor the NMOS one at typical (153 fF at VTERM - 0.1 V). The slow corners need a different source stack.
- The tap current spans -9.7% to +27% of 4 mA (PMOS high at the fast corners, NMOS low at the slow ones).
- With the 700 um PMOS sources, tap 10 of a ten-tap burst carries 3.1% less than a single tap at fast_cold (2.4% with the 500 um sources), against the plan's 3%. VBPC sets it: it rises by about 20 mV during the burst. More VBP decoupling does not move it (3.2% with 30 units). 60 units on VBPC gave 1.0 to 2.4% over the corners, but took 0.25 mV off tap 2's positive single-tap peak at slow_hot and stopped the slow_cold operating point of a four-firing impulse copy from converging, so it is not in the cell.
- In power-down what remains at fast_hot is the copy sinks' leakage into the footer (about 57 nA), the copy feeds into the clamps (35 nA), the PMOS clamps (30 nA) and the shunts' gate switches (3 nA).
