# switched_source

Each tap has a PMOS stack that pushes 4 mA into LINE and an NMOS stack that pulls 4 mA out of it. Each stack has the source device at the rail, the switch next, and the cascode with its drain on LINE. With the switch in the middle the wide source device never has its own source node swung, so nothing large is recharged when the switch opens, and the cascode keeps both off the line.

## Ports

| port | direction | notes |
|---|---|---|
| PG | input | PMOS switch gate, active low, about 160 fF with wiring |
| NG | input | NMOS switch gate, active high |
| VBP, VBPC, VBN, VBNC | input | source and cascode gates from bias_mirror |
| LINE | output | the line's tap, VTERM +- 0.1 V |
| VDD, VSS | supply | |

## Sizes

| device | W / L (um) | fingers | gate | role |
|---|---|---|---|---|
| M2 | 700 / 0.13 P | 140 | VBP | PMOS source, about 45 mV across it at slow_hot |
| M1 | 130 / 0.13 P | 40 | PG | PMOS switch |
| M3 | 120 / 0.13 P | 40 | VBPC | PMOS cascode |
| M4 | 56 / 0.13 N | 20 | VBNC | NMOS cascode |
| M6 | 56 / 0.13 N | 20 | NG | NMOS switch |
| M5 | 150 / 0.13 N | 50 | VBN | NMOS source |

The stack has 0.44 V at 1.08 V (VDD less VTERM less the 0.1 V swing). The switches take 85 to 105 mV at slow_hot at 4 mA, and the cascode gets about 0.29 V of the rest, since its width is what loads the line. The design review estimated cascodes of 250 um (PMOS) and 110 um (NMOS), which gave a tap of 247 to 310 fF at slow_hot on `benches/blocks/source_op.sp`, against 170 fF. The smaller cascodes with most of the headroom and a wide source device fixed it.

The PMOS source is 700 um, wider than 4 mA alone needs. At slow_hot a positive pulse lifts its own tap by about 0.1 V and the PMOS stack then carries some 4% less, so the single-tap peak there depends on the first 100 ps after the switch opens. The wider source, with the bias mirror's VBP sink 10% above 40 uA, keeps every positive single-tap peak above 80 mV at slow_hot (README, Results). The switch stays at 130 um, since a wider switch loads PG and slows the opening more than it gains, and a narrower one drops too much.

## Operating point and tap capacitance

`benches/blocks/source_op.sp` holds LINE at VTERM +- 0.1 V and bisects the gates for 4 mA with 0.15 V across switch and source. The table comes from scratch copies of it at each corner on the cell of 0e82016. The tap is the imaginary part of the LINE current at 1 GHz, device capacitance only (add 20 fF of wiring).

| corner | VBP | VBPC | VBN | VBNC | PMOS switch / source / cascode | tap, PMOS on / NMOS on / both off |
|---|---|---|---|---|---|---|
| typical | 0.608 V | 0.273 V | 0.687 V | 0.931 V | 72 / 78 / 350 mV | 129 / 112 / 103 fF |
| slow_hot | 0.364 V | 0.077 V | 0.773 V | 0.984 V | 106 / 44 / 290 mV | 132 / 115 / 164 fF |
| slow_cold | 0.357 V | 0.058 V | 0.782 V | 1.011 V | 97 / 53 / 290 mV | 131 / 115 / 106 fF |
| fast_cold | 0.782 V | 0.457 V | 0.645 V | 0.891 V | 47 / 103 / 410 mV | 131 / 111 / 102 fF |
| fast_hot | 0.846 V | 0.498 V | 0.609 V | 0.849 V | 54 / 96 / 410 mV | 126 / 109 / 101 fF |

The idle tap depends on the cascode gates that the bias mirror sets, because a cascode that conducts from the line at rest shows its inner node to the line. With the committed mirror the idle tap at slow_hot is 114 fF at VTERM and 171 and 244 fF at VTERM -0.1 and +0.1 V (bias_mirror notes).

At the fast corners the PMOS source runs with only 0.52 to 0.57 V of gate drive and the PMOS side must raise its inner node by about half a volt when the switch opens, which delays the positive pulse against the negative one there. The impulse generator starts NG late to balance it.

## Pulse test

`benches/blocks/switched_source.sp` (typical, run on the cell of 0e82016, ideal biases, gates from two tapered inverters, 70 ps gate pulses, 25 ohm to VTERM) gives 4.73 mA and 118 mV peak for the PMOS pulse and -4.43 mA and -111 mV for the NMOS one, with current FWHMs of 51 and 54 ps. Both peaks exceed 4 mA because the charge on the node between source and switch is dumped when the switch opens. The PMOS pulse draws 277 fC from VDD, while the NMOS pulse draws its charge from VTERM through the line.

The switch holds about 170 fF of channel charge while on, and a fast closing edge pushes half of it through the cascode into the line as a spike of the pulse's own polarity (the design review, case D10). The fix is a slow closing edge in the impulse generator. A half-size dummy switch was not used, because its junctions would sit on the node that the line sees through a conducting cascode.

In power-down (`benches/blocks/switched_source_powerdown.sp`, fast_hot, cell of 0e82016, rails clamped, LINE at VTERM through 25 ohm) ten idle sources draw 0.91 uA from VDD, 0.73 uA of it through the three-high PMOS stack into LINE and the VTERM supply.

## Design failures

- With the switch at the rail the 500 um source had to recharge its own source node at every pulse, and a 70 ps gate pulse gave 3.23 mA and 81 mV. Moving the switch between source and cascode gave 4.86 mA.
- The first operating-point bench tied the cascode copies' drains to LINE through zero-volt sources, so the copies carried current and the bisection settled at 2 mA a cell. The copies' drains now follow through unity-gain sources of their own.
- The first gate-driver chain of the pulse bench (three inverters from 5/2.5 um) swallowed a 70 ps pulse. Two larger stages fixed it.
- With a 500 um PMOS source and a 40 uA VBP sink, tap 2 fired alone read 78.3 mV at slow_hot. The sink loses 4% there with VBP near VSS, and the stack another 4% as the pulse lifts its tap. The 700 um source and a 44 uA sink fixed it.

## Open points

At the slow corners the cascodes need about 0.34 V of overdrive at 4 mA and the line sits 0.44 to 0.64 V from either rail, so no pair of cascode gates keeps both off over VTERM +- 0.1 V and still leaves switch and source their 0.13 to 0.15 V. Wider cascodes at lower overdrive would close it at the cost of drain capacitance on the line. The PMOS current also falls by about 4% as LINE rises by 0.1 V at slow_hot. The pulse test has been run at typical only.
