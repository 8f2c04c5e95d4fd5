# switched_source

## First operating point at slow_hot

Before the rest of the cell was sized, we built the stack with the cascode widths estimated in the design review (PMOS 250 um, NMOS 110 um, L = 0.13 um, with a 90 um PMOS switch, 250 um PMOS source, 100 um NMOS source and 40 um NMOS switch) and ran `benches/blocks/source_op.sp` at slow_hot (mos_ss, 1.08 V, 85 C, res_wcs, cap_wcs). The bench holds LINE with a voltage source, first at VTERM + 0.1 V with the PMOS switch on, then at VTERM - 0.1 V with the NMOS switch on. It bisects the source gate for 4 mA and the cascode gate for 0.2 V across the cascode. The tap capacitance is the imaginary part of the LINE current at 1 GHz. Each cascode's share comes from a copy of that device whose terminals follow the cell's nodes through unity-gain sources, so the copy carries no current of its own into LINE.

| state | current | PMOS cascode drain | NMOS cascode drain | tap (both drains) |
|---|---|---|---|---|
| PMOS on, LINE 0.64 V | 4.00 mA | 243 fF | 67 fF | 310 fF |
| NMOS on, LINE 0.44 V | 4.00 mA | 142 fF | 105 fF | 247 fF |
| both off, LINE 0.54 V | 0 | 192 fF | 117 fF | 309 fF |

With 20 fF of wiring the tap is 267 to 330 fF against the budget of 170 fF, so the review's estimate of about 250 fF was, if anything, optimistic. The stack did not fit its headroom either. The 90 um PMOS switch alone dropped 145 mV at 4 mA, leaving 95 mV for the source device.

## Design

Each side is a stack of three devices. The source device sits at the rail, the switch below it, and the cascode below that, with its drain on LINE. With the switch in the middle, the wide source device never has its own source node swung, so it doesn't need to be recharged when the switch closes. A first version with the switch at the rail had a full-drive switch, but the 500 um PMOS source then had to recharge its source node at every pulse. A 70 ps gate pulse reached only 3.2 mA (see the failures below). The cascode keeps both the switch and the source device off the line.

| device | type | W / L (um) | fingers | gate | role |
|---|---|---|---|---|---|
| M2 | sg13_lv_pmos | 500 / 0.13 | 100 | VBP | PMOS source, at VDD |
| M1 | sg13_lv_pmos | 130 / 0.13 | 40 | PG | PMOS switch |
| M3 | sg13_lv_pmos | 120 / 0.13 | 40 | VBPC | PMOS cascode, drain on LINE |
| M4 | sg13_lv_nmos | 56 / 0.13 | 20 | VBNC | NMOS cascode, drain on LINE |
| M6 | sg13_lv_nmos | 56 / 0.13 | 20 | NG | NMOS switch |
| M5 | sg13_lv_nmos | 150 / 0.13 | 50 | VBN | NMOS source, at VSS |

The switch widths are set by the gate limits (200 fF on PG, 100 fF on NG). The cascode widths are set by the tap budget. The switches already take 85 to 105 mV at slow_hot, so we gave the cascode 0.29 V of the 0.44 V and made the PMOS source device wide enough to need only about 45 mV.

## Operating point and tap capacitance

Figures from `benches/blocks/source_op.sp`, which bisects the gates for 4 mA and for 0.15 V across switch and source. The typical and slow_cold runs are the same deck with that corner's sections, temperature and supply. The tap figures are device capacitance only, so 20 fF of wiring must be added for the line section.

| corner | state | VBP | VBPC | VBN | VBNC | switch | source | cascode | tap |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | PMOS on | 0.280 V | 0.077 V | | | 106 mV | 44 mV | 290 mV | 131 fF |
| slow_hot | NMOS on | | | 0.773 V | 0.984 V | 85 mV | 65 mV | 290 mV | 115 fF |
| slow_hot | both off | | | | | | | | 164 fF |
| slow_cold | PMOS on | 0.302 V | 0.058 V | | | 97 mV | 53 mV | 290 mV | 129 fF |
| slow_cold | NMOS on | | | 0.782 V | 1.011 V | 77 mV | 73 mV | 290 mV | 114 fF |
| slow_cold | both off | | | | | | | | 105 fF |
| typical | PMOS on | 0.562 V | 0.273 V | | | 72 mV | 78 mV | 350 mV | 126 fF |
| typical | NMOS on | | | 0.687 V | 0.931 V | 57 mV | 93 mV | 350 mV | 112 fF |
| typical | both off | | | | | | | | 103 fF |

With wiring, the tap is 123 to 146 fF at typical and 135 to 184 fF at slow_hot. The idle tap at slow_hot is the worst case. With VBPC only 77 mV above VSS and LINE at VTERM, the off PMOS cascode still conducts from the LINE side and shows its floating source node (the switch drain) to the line.

## Pulse test

`benches/blocks/switched_source.sp` runs at typical. Each gate is driven from a 50 ohm source with 25 ps edges through two tapered inverters (20/10 um and 48/24 um for PG, 10/5 um and 24/12 um for NG). The source widths are set so that PG and NG are 70 ps wide at their 50% points. LINE sees 25 ohm to VTERM (two 50 ohm resistors) and 20 fF of wiring. The bias rails are ideal sources at the typical operating point above.

| quantity | PMOS pulse (PG) | NMOS pulse (NG) |
|---|---|---|
| gate width at 50% | 70.3 ps | 71.2 ps |
| gate edge, 20 to 80% | 22.9 ps | 27.2 ps |
| gate charge / VDD | 156 fF | 72 fF |
| current peak | 4.86 mA | -4.43 mA |
| current FWHM | 49 ps | 54 ps |
| LINE peak from VTERM | 121 mV | -111 mV |
| charge from VDD | 279 fC | 1.2 fC |

The NMOS pulse draws its charge from VTERM through the line, so its VDD charge is only the leakage. Both peaks are above 4 mA because the charge stored on the node between source device and switch is dumped when the switch closes. The current pulse is also narrower than the gate pulse, so LINE peaks above the 95 to 100 mV aimed for, but with a FWHM of only about 50 ps. If the line needs a wider pulse, the gate pulse is the lever. A lower VBP (a smaller source device) would trade peak for width.

## Design failures

The review's cascode widths gave a tap of 247 to 310 fF at slow_hot (see above). The cure was a smaller cascode with most of the headroom and a wide PMOS source device.

The first version of the operating-point bench tied the cascode copies' drains to LINE through zero-volt sources. The copies then carried as much current as the cell, and the bisection settled at 2 mA per cell. The drains are now driven by their own unity-gain sources, and every figure above is from the corrected bench.

With the switch at the rail (first sizing, PMOS cascode 100 um) a 70 ps PG pulse gave only 3.23 mA and 81 mV on LINE at typical, because the switch had to recharge the source node of the 500 um source device. Moving the switch between source device and cascode gave 4.86 mA.

The first gate-driver chain in the pulse bench (three inverters from 5/2.5 um) could not pass a 70 ps pulse and swallowed it. Two larger stages driven straight from the 50 ohm source fixed it.

## Open points

At the slow corners the cascodes have almost no gate margin. They need about 0.34 V of overdrive at 4 mA, and the line sits only 0.44 to 0.64 V from either rail, so no pair of cascode gates keeps both of them off over VTERM +- 0.1 V there and still leaves switch and source their 0.13 to 0.15 V (the bias_mirror notes, Cascode gates against the line). With the committed bias mirror the idle tap at slow_hot is 114 fF with LINE at VTERM (134 fF with wiring, inside the 170 fF budget), but 171 fF at VTERM - 0.1 V and 244 fF at VTERM + 0.1 V, where one cascode conducts from the line. The PMOS current also falls by about 4% as LINE rises by 0.1 V there. Wider cascodes with a lower overdrive would close this at the cost of drain capacitance on the line. The pulse test has been run at typical only.

## Closing spike

The cell is unchanged in release 0.2. Every pulse used to end in a spike of its own polarity (the design review, case D10), and the waveforms of the line testbench (`benches/blocks/impulse_line.sp`, see the impulse_gen notes) show its cause. The 130/0.13 um switch holds about 170 fF of channel charge while it is on. When PG rises, that charge leaves through both ends, and the half that reaches PC runs through the cascode into the line while the switch still conducts. At fast_hot, with the first pass's 40 um closing PMOS, tap 10's positive pulse sat at 92 mV and rose to 131 mV in the 25 ps in which PG went from 0 to 0.4 V. The coupling through the switch's overlap capacitance after it has turned off adds a smaller part.

The fix is in the impulse generator, whose closing devices are now small, so the switch closes over about 100 ps and its channel charge leaves while the current ramps down. With the source's design-point biases tap 10 over tap 1 is now 0.99 to 1.20 at the five corners (line testbench). A half-size dummy switch in antiphase was not used. Its junctions would sit on PC, which the line sees whenever the PMOS cascode conducts at rest, and the idle tap is already over its budget at slow_hot.

## Idle tap against the cascode biases

An idle tap shows its inner nodes (PC, NC) to the line whenever a cascode conducts from the line side at rest, which happens when LINE comes within a threshold of the cascode gate. The first cut of the bias mirror set VBPC to 0.196 V and VBNC to 0.971 V at typical, against 0.273 V and 0.931 V at the design point above, and the idle tap grew accordingly. Tap 10 over tap 1 was 1.27 at typical and 1.26 at fast_hot on the whole transmitter, against at most 1.2.

The mirror now gives VBPC 0.310 V at typical and 0.51 to 0.55 V at the fast corners, above the design point, and VBNC 0.868 to 0.905 V at the fast corners, while the slow corners are unchanged. The idle tap of `benches/blocks/bias_mirror_cascode.sp` (AC at 1 GHz, device capacitance only, LINE at VTERM - 0.1 / VTERM / + 0.1 V):

| corner | first cut of the mirror | this cut |
|---|---|---|
| typical | 164 / 111 / 249 fF | 153 / 103 / 110 fF |
| slow_hot | 173 / 121 / 256 fF | 171 / 114 / 244 fF |
| slow_cold | 138 / 104 / 171 fF | 133 / 104 / 174 fF |
| fast_cold | 106 / 103 / 112 fF | 101 / 101 / 102 fF |
| fast_hot | 143 / 105 / 193 fF | 109 / 100 / 101 fF |

With the mirror in the line testbench (`benches/blocks/bias_mirror_line.sp`, the extracted delay line at the corner's VTUNE, from the working area) tap 10 over tap 1 is 1.05 (positive) and 1.08 (negative) at typical and 1.16 and 1.17 at fast_hot. `benches/blocks/impulse_line.sp` with ideal biases at the fast_hot design point gives 1.14 and 1.16 on the same delay line. The whole transmitter gives 1.079 at typical, 1.182 at fast_hot, 1.194 at fast_cold, 1.031 at slow_hot and 0.961 at slow_cold. The NMOS cascode at typical still conducts at VTERM - 0.1 V, and both cascodes do at the slow corners (see Open points).

## Operating points at the fast corners

Copies of `benches/blocks/source_op.sp` with the fast corners' sections, temperature and supply (from the working area) give, for 4 mA with LINE at VTERM +- 0.1 V and 0.15 V across switch and source:

| corner | VBP | VBPC | VBN | VBNC | PMOS switch / source / cascode | NMOS switch / source / cascode |
|---|---|---|---|---|---|---|
| fast_hot | 0.804 V | 0.498 V | 0.609 V | 0.849 V | 54 / 96 / 410 mV | 53 / 97 / 410 mV |
| fast_cold | 0.748 V | 0.457 V | 0.645 V | 0.891 V | 47 / 103 / 410 mV | 43 / 107 / 410 mV |

At the fast corners the PMOS source device runs with only 0.52 to 0.57 V of gate drive, and the PMOS side must raise PC by about half a volt when the switch opens, against a smaller node on the NMOS side. This is the likely reason that the positive pulse leaves 11 to 16 ps after the negative one at the fast corners and 7 to 10 ps after it at typical and slow_hot (the output skew plus the gate skew, line testbench, taps 1 and 10). The impulse generator starts NG later than PG to balance this.

## Power-down leakage

`benches/blocks/switched_source_powerdown.sp` holds ten idle sources at fast_hot in power-down (VBP and VBPC at VDD, VBN and VBNC at VSS, PG high, NG low, LINE at VTERM through 25 ohm) and averages the supply currents over 20 to 30 ns of a transient. The ten draw 0.88 uA from VDD, and 0.69 uA of it leaves through LINE into the VTERM supply. The larger path is the three-high PMOS stack (source device, switch and cascode, all off) into the line.
