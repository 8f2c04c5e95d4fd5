# impulse_gen

The impulse generator turns the rising edge of a tap (A) into one low-going pulse on PG when POL is high, or one high-going pulse on NG when POL is low. The pulse is formed only in the output stage. A and its delayed copy Ad each travel as a full-swing step through a short taper of their own, and the output stage is the NAND (PG) or the NOR (NG) of the two steps. A step cannot be swallowed by a slow taper the way a narrow pulse can, which is what killed release 0.1's generator at slow_hot.

## Operation

A first passes two inverters (ab, at). From at an inverter (ab2) drives one true and complement pair (at2 from an inverter, an from an always-on pass gate), so both polarities start from the same rising edge. The width delay runs from at to Ad, and a second pair built the same way gives dt and dn.

| step | PG side (POL high) | NG side (POL low) |
|---|---|---|
| start step | pgx1 = NAND(at2, pgon), pgx = NOR(pgx1, pgoff), pgx rises with A | ngx1 = NOR(an, ngoff), ngx = NAND(ngx1, ngon), ngx falls with A |
| end step | pgy1 = NAND(dn, pgon), pgy = NOR(pgy1, pgoff), pgy falls with Ad | ngy1 = NOR(dt, ngoff), ngy = NAND(ngy1, ngon), ngy rises with Ad |
| output stage | PG = NAND(pgx, pgy) | NG = NOR(ngx, ngy) |

So PG is low from the rising edge of A until the rising edge of Ad, and NG is high over the same window. Every taper gate has the enable as its second input, so pgon = EN and POL and not PD, and ngon = EN and not POL and not PD, hold the tapers of the polarity not in use still. The end steps have their timing edges on single devices. The start steps have theirs through the signal device in series with a wide enable device at the rail, whose gate never moves.

The two output stages are not mirror images any more. The opening devices (the 44/44 um NMOS stack on PG, the 60/60 um PMOS stack on NG) are fast, while the closing devices are small on purpose (a 10 um PMOS on PG, a 4 um NMOS on NG), so the switch is closed by a slow ramp (see Closing edge).

On the falling edge of A the start step returns before the end step does, since the end step returns only after the width delay's falling edge, and no pulse appears on the falling edge at any corner run.

## Width delay

The width delay is a scaled copy of the resized delay_line stage, driven from at and loaded by the Ad pair. Both its starved and its static half are copies of the stage's, so the gate pulse follows the tap spacing over corners rather than the process.

| device | stage (delay_line) | width delay | ratio |
|---|---|---|---|
| NMOS starver | 20/0.4 um, 4 fingers | 24/0.4 um, 4 fingers | 1.2 |
| PMOS starver | 48/0.25 um, 4 fingers | 56/0.25 um, 4 fingers | 1.17 |
| switches, N / P | 6 / 8 um | 3 / 4 um | 0.5 |
| static inverter, N / P | 9 / 13 um | 3 / 4.5 um | 0.35 |
| load | next stage and tap buffer, 18.9 um | Ad pair, 7 um | 0.37 |

The plan asked for a starver of about 1.5 times the stage's with the static part scaled with it. A whole stage at 1.5 times would need 1.5 times the stage's load as well, about 28 um of gate, and would cost about 0.3 pJ a firing, half of the generator's energy budget. We scaled the static half and its load down instead and put the starver ratio (starver width over static gate width) at 2.2 times the stage's. At typical the starved half then takes 34 ps and the static half 29 ps, against 110 ps for a stage, and the Ad pair and the end step add their own delay on top.

An earlier cut with narrower starvers (15/0.4 and 36/0.25 um) and the first pass's fast closing edge (a 40 um PMOS) gave a gate pulse of 0.93 to 1.06 of the spacing at all five corners, which shows that the copy tracks. The slow closing edge adds a ramp that is longer at the slow corners, so the committed cell's gate pulse at VDD/2 is 1.11 to 1.27 of the spacing at the fast corners, 1.36 to 1.42 at typical and 1.56 to 1.78 at the slow ones. The row asks for at least 0.6. We chose this width because the output rows did not improve with a wider gate pulse (the single-tap peak at slow_hot was 75.1 mV with a share of 1.04 and 75.4 mV with 1.7), while the FWHM grew with it.

## Closing edge

Every pulse used to end in a spike of its own polarity (the design review, case D10). The waveforms show where it comes from. The 130 um PMOS switch holds about 170 fF of channel charge while it is on, and when PG rises the channel charge leaves through both ends. The half that reaches PC runs through the cascode into the line as an extra current of one to two milliamps for 20 to 30 ps. At fast_hot tap 10's positive pulse sat at 92 mV and rose to 131 mV while PG went from 0 to 0.4 V, with the switch still conducting. Tap 1's spike is mostly filtered by the nine sections of line between it and OUT, so tap 10 grows against tap 1.

The channel charge cannot be removed, but it can be spread out. The closing PMOS on PG is now 10 um (it was 40 um), so PG ramps up over about 100 ps and the switch current falls over the same time. The NG side has a 4 um closing NMOS (it was 16 um). The opening edges are unchanged. A dummy switch was not used, because its junctions would sit on PC, which the line sees through the PMOS cascode whenever the cascode conducts at rest, and the idle tap is already over its budget at slow_hot.

## Polarity skew

The switched source's own positive pulse leaves later than its negative one, by 7 to 10 ps at typical and slow_hot and by 11 to 16 ps at the fast corners, because the PMOS side must raise PC by about half a volt before current reaches the line and its source device runs with little overdrive at the fast corners. We start NG later than PG at the gates to balance it. The NG start step's signal PMOS is 5 um in one finger (it was 10 um in three), which puts NG's start 10 ps after PG's at typical, 6 ps at the fast corners and 16 ps at slow_hot. The gate skew grows at the slow corners while the source's grows at the fast ones, so the residue spreads from -8.5 ps (slow_cold) to +9.6 ps (fast_cold) and cannot be centred with one device.

## Power-down and disabled state

A disabled or powered-down generator holds PG high and NG low. In that state every enable drives its gate to the level that the gate would take after a firing, for the end steps, or at rest, for the start steps, and the signal inputs then leave both devices of each output stack off: pgx and pgy both low (both NMOS of the PG stage off), ngx and ngy both high (both PMOS of the NG stage off). PD is needed because EN and POL may sit high in power-down and the rest state alone would leave one device of the output stack on. In power-down the delay line holds A low, VBND at VSS and VBPD at VDD, and a 0.3 um keeper (gate not PD) holds the PMOS starver's drain at VDD so that no node floats.

## Ports

| port | direction | notes |
|---|---|---|
| A | input | tap edge, rising edge fires, 5.9 um of gate (ab, 3.9 um NMOS and 2 um PMOS) |
| EN, POL | input | static CMOS, POL high selects PG |
| PD | input | power-down, active high |
| VBND, VBPD | input | tuned starver bias from delay_line, one 24/0.4 um NMOS and one 56/0.25 um PMOS gate |
| PG | output | PMOS switch gate, active low |
| NG | output | NMOS switch gate, active high |
| VDD, VSS | supply | |

The A input is 5.9 um of gate, against 4.7 um in the first pass of release 0.2 and 8.1 um in release 0.1. The ports and the instance lines in spice/artpulse.spice are unchanged.

## Sizes

All lengths are 0.13 um except the width delay's starvers. Every device that carries the rising edge from A to PG or NG has at least 0.5 um2 of gate (3.9 um at 0.13 um).

| group | W (um) | reason |
|---|---|---|
| ab, at | 3.9 / 2, 3 / 6 (N / P) | the NMOS of ab carries the timing edge, its PMOS only resets |
| ab2, at2, pass gate to an | 3.9 / 3.15, 3 / 6, 3.9 and 3.9 | 0.5 um2 on the rising path, at2 strong enough to match the pass gate |
| pair of Ad | the same as the pair of A | the end edges match the start edges |
| width delay | see Width delay | |
| PG start step | NAND signal 7 N over a 14 N enable; NOR signal 24 P under a 48 P enable | timing edges through the signal device, enable twice as wide |
| PG end step | NAND 12 P; NOR 24 N; restore stacks 1.5 / 1 N and 4 / 4 P | timing edges on single devices |
| PG output stage | NMOS stack 44 / 44, closing PMOS 10, PMOS on pgx 3 | fast opening, slow closing |
| NG start step | NOR signal 5 P in one finger under a 20 P enable; NAND signal 15 N over a 30 N enable | the narrow signal PMOS delays NG against PG (see Polarity skew) |
| NG end step | NOR 5 N; NAND 16 P; restore stacks 2 / 1 P and 3 / 3 N | |
| NG output stage | PMOS stack 60 / 60, closing NMOS 4, NMOS on ngx 2 | fast opening, slow closing |
| enable decode | NAND3 1 P and 3 N, inverter 2 N under two 3 P in series (the second on PD) | settles within 1 ns of an EN or POL change at slow_hot |
| PD and POL inverters, keeper | 0.5, keeper 0.3 P | static |

## Results

All figures are from the schematic. The line testbench `benches/blocks/impulse_line.sp` fires taps 1 and 10 positive in one trigger period and negative in the next, each into its own switched_source on the ten-section line, with the other eight sources idle on the line, the core's wire loads and 50 ohm at OUT. The two generators under test and their two sources have supplies of their own. The delay line is the extracted netlist of the drawn cell (from a clean CI run of commit a636f12, not committed) at the corner's VTUNE from benches/tuning.inc, the other taps are loaded by the first two inverters of a generator, and the source biases are ideal at the switched_source's 4 mA operating point (typical, slow_hot and slow_cold from the switched_source notes, fast_hot 0.804 / 0.498 / 0.609 / 0.849 V and fast_cold 0.748 / 0.457 / 0.645 / 0.891 V for VBP / VBPC / VBN / VBNC, from copies of `benches/blocks/source_op.sp`). `benches/blocks/impulse_line.tcl` measures the waveform the way the impulse bench does. Skew is the positive pulse's delay from the trigger less the negative one's. Energy is the charge a firing draws from the tap 1 generator's own supply over one trigger period, static current removed, times VDD. The deck prints the same for tap 1's source in the positive period (source_pos), since a negative firing draws nothing from VDD there. Every column is a copy of the committed deck with the extracted delay line and the corner's sections, temperature, supply, VTUNE and biases, run from the working area.

| figure | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gate pulse over spacing | 1.36 to 1.42 | 1.69 to 1.78 | 1.56 to 1.58 | 1.11 to 1.21 | 1.11 to 1.27 |
| FWHM, widest (ps) | 114.3 | 115.9 | 90.5 | 105.3 | 120.7 |
| single-tap peak, smallest (mV) | 96.5 | 72.7 | 87.0 | 100.6 | 95.6 |
| tap 10 over tap 1, positive / negative | 1.11 / 1.05 | 1.20 / 1.16 | 0.99 / 1.01 | 1.13 / 1.14 | 1.14 / 1.16 |
| skew, tap 1 / tap 10 (ps) | -0.4 / -3.6 | -7.0 / -8.2 | -8.4 / -8.5 | 9.6 / 8.2 | 8.4 / 5.9 |
| positive over negative peak, tap 1 / tap 10 | 0.97 / 1.02 | 0.93 / 0.96 | 1.00 / 0.98 | 1.04 / 1.03 | 1.04 / 1.02 |
| energy a firing, PG / NG (pJ) | 1.18 / 1.12 | 0.86 / 0.93 | 0.85 / 0.92 | 1.52 / 1.37 | 1.55 / 1.40 |

`make block-impulse_line` runs the committed deck as it stands, on the schematic delay line at its own typical setting (VTUNE 0.516 V), and `tclsh benches/blocks/impulse_line.tcl build/blocks/impulse_line.txt` prints its figures: FWHM 101.3 ps, smallest peak 97.6 mV, tap 10 over tap 1 1.04 and 1.04, skew -0.6 and -3.1 ps, a spacing of 105.1 ps from the pulses, gate pulse 1.15 to 1.23 of it, 1.16 and 1.10 pJ a generator firing and 0.50 pJ a positive source firing. The gate pulse is shorter there than on the extracted line (1.36 to 1.42), because the drawn line reaches 100 ps at a lower VTUNE (0.474 V) and the width delay, which keeps the schematic's junctions, runs slower at that VBND.

The same deck with the bias_mirror of that time (before its cascode shunts) in place of the ideal biases (IREF from the benches' PMOS mirror, 60 fF on each rail) reproduces the whole transmitter: at typical it gives 80.8 mV and 104.9 mV for taps 1 and 10 positive, against 80.8 mV and 104.7 mV from the impulse bench. The mirror sets VBPC to 0.184 V and VBNC to 1.034 V at typical, against 0.273 V and 0.931 V at the source's design point. Both cascodes then conduct from the line at rest and show their inner nodes to it, so an idle tap is 137 fF instead of 103 fF (an AC run of one source at 1 GHz). The eight idle taps slow and lower tap 1's pulse on its way to OUT, which is most of the difference between the table above and the whole transmitter below.

### Whole transmitter

`signoff sim signoff/artpulse.toml impulse --corner CORNER` with the bias mirror, schematic cells and the extracted delay line, each corner at its VTUNE from benches/tuning.inc.

| figure | typical | fast_hot | slow_hot | slow_cold |
|---|---|---|---|---|
| FWHM, widest (ps) | 116.0 | 120.9 | 116.8 | 92.6 |
| single-tap peak, smallest (mV) | 80.8 | 92.7 | 76.8 | 82.1 |
| tap 10 over tap 1 | 1.30 | 1.29 | 1.08 | 0.96 |
| gate pulse over spacing | 1.34 to 1.40 | 1.10 to 1.25 | 1.67 to 1.77 | 1.55 to 1.57 |
| polarity skew (ps) | 1.2 | 7.1 | 7.9 | 9.1 |
| positive over negative peak, worse tap | 1.03 | 1.03 | 1.02 | 1.02 |

The typical run was made on commit 2b04c92, whose generator netlist is the same as the committed one. At fast_cold the bench stopped at its operating point (see Open points).

## Energy

### Where the energy of a pulse goes

To see which block the OOK energy goes to, we ran the energy bench's deck (the deck that `signoff sim signoff/artpulse.toml energy --corner typical` writes) again from the working area with one VDD supply for each group of blocks inside the core, everything else unchanged. Each figure is the net energy that a supply delivers over one trigger period at typical with all ten taps fired, on this cell.

| supply | all positive (pJ) | all negative (pJ) |
|---|---|---|
| ten impulse generators | 11.81 | 10.40 |
| ten switched sources | 5.62 | 0.00 |
| bias mirror | 2.16 | 2.17 |
| delay line | 1.98 | 1.98 |
| ppm_splitter | 0.75 | 0.75 |
| VDD in total | 22.33 | 15.30 |
| IREF supply | 1.22 | 1.22 |
| VTERM | takes back 2.81 | 2.83 |

The VDD totals match the bench's own figures (22.32 and 15.31 pJ from `signoff sim signoff/artpulse.toml energy --corner typical` on the cells before the cascode shunts, which also gives the 23.54 pJ of the row). The generators are the largest share, about half of VDD, and the sources are a quarter. A positive source draws its 4 mA from VDD for about as long as the switch conducts (0.57 pJ a tap at typical in the line testbench, the charge of 119 ps at 4 mA, for a gate pulse of 136 ps at VDD/2). A negative source draws from VTERM at half the voltage, which is why the negative program costs less.

### The generator's own share

One firing at typical costs 1.18 pJ (PG) and 1.12 pJ (NG) in the line testbench, against 1.22 and 1.17 pJ for the first pass in the same deck. A copy of the line testbench from the working area at typical, on the present extraction, gives the tap 1 generator one supply for the PMOS sources of each group, so each figure is the charge that group's PMOS devices take from VDD in one firing, times VDD:

| group | PG firing (pJ) | NG firing (pJ) |
|---|---|---|
| enable decode | 0.01 | 0.00 |
| pair of A (ab, at, ab2, at2, an) | 0.20 | 0.19 |
| width delay | 0.06 | 0.06 |
| pair of Ad | 0.12 | 0.12 |
| PG start step (drives pgx) | 0.16 | 0.01 |
| PG end step (drives pgy) | 0.24 | 0.05 |
| PG output stage (drives PG) | 0.39 | 0.01 |
| NG start step | 0.00 | 0.14 |
| NG end step | 0.00 | 0.22 |
| NG output stage | 0.00 | 0.31 |
| total | 1.18 | 1.12 |

Most of it is capacitance that every firing must swing twice: the switch gate (164 fF with wiring, 0.24 pJ of the output stage's 0.39 pJ, the rest being the stack's drains and the switch's gate-drain charge), the output stack's gates on pgx and pgy (44 um NMOS each, with the closing PMOS on pgy) and the pairs, which gained gate for matching. The pairs and the width delay serve both polarities and cost 0.38 pJ whichever fires. An NG firing still takes 0.05 pJ in the PG end step, where dn swings the gates of pgy1 while pgy1 is held high (not traced further). Crowbar is a small part. See the attempts below.

## Power-down current

`benches/blocks/impulse_gen_powerdown.sp` (fast_hot, ten generators, PD high, EN and POL in all four combinations) gives 3.13 uA for the committed cell, with PG at 1.32 V and NG at 6 uV, against 2.91 uA for the first pass. The larger width delay and the 0.5 um2 devices on the rising path added the difference. An operating point of one generator (EN and POL high, from the working area) split by device shows where its 310 nA go:

| path | nA |
|---|---|
| NG output PMOS stack, 60/60 um, both off | 57 |
| PG start NOR PMOS stack, 24/48 um, both off | 36 |
| PG output NMOS stack, 44/44 um, both off | 21 |
| inverters of the two pairs (at, at2, dt at 21 to 22 each, ab, ab2, adb at 10 to 12 each) | 100 |
| width delay static inverter and switches | 25 |
| the rest (NG start stacks, enable decode, keeper) | about 70 |

The devices that leak are the ones the timing edge turns on, because the power-down state is the rest state. A footer or header would sit in series with exactly those devices.

`benches/blocks/switched_source_powerdown.sp` holds ten idle sources at fast_hot with VBP and VBPC at VDD, VBN and VBNC at VSS, PG high, NG low and LINE at VTERM through 25 ohm. They draw 0.88 uA from VDD, of which 0.69 uA leaves through LINE into the VTERM supply. That is about half of the macro's unexplained 1.7 uA.

## Mismatch

`tclsh benches/blocks/impulse_gen_mc.tcl 30 2` runs `benches/blocks/impulse_gen_mc.sp` with seeds 1 to 30 (typical, the kit's mismatch sections). Each deck drives ten generators with POL high and ten with POL low from one 25 ps stage edge through copies of the delay line's tap buffer without mismatch, with VBND at 0.474 V and VBPD from the line's 1/40 replica, and PG and NG loaded by 160 fF and 80 fF. Each part's figure is the standard deviation over its ten paths of the delay from A to PG or NG at VDD/2. `make mc-impulse_gen` cannot run this cell, because benches/blocks/montecarlo.tcl still writes the generator's subcircuit without the PD port.

The committed cell gives, over seeds 1 to 30 (run as seeds 1 to 15 and 16 to 30 with one job each):

| path | sigma, smallest to largest part (ps) | rms over 30 parts (ps) | mean delay (ps) |
|---|---|---|---|
| A to PG falling | 0.78 to 2.09 | 1.46 | 175 |
| A to NG rising | 1.00 to 2.44 | 1.62 | 185 |

Both are twice the 0.7 ps target. Every device on these paths has at least 0.5 um2 of gate, so the threshold sigma is at most 5.5 mV (NMOS), and what is left is mostly the 2 nm length sigma that the kit draws whatever the device's size. It is 1.5% of a 0.13 um channel, and each of the seven stages from A to the gate contributes about 1.5% of its 20 to 30 ps. Fewer stages or longer channels on the small early stages are the levers. Each spacing takes the difference of two paths, so a path sigma of 1.5 ps adds about 2.1 ps to the spacing sigma of the core.

The first pass's cell in the same deck (seeds 1 to 6, netlist from the working area) gave 1.72 to 2.43 ps (PG) and 1.47 to 3.05 ps (NG), rms 2.13 ps, with mean delays of 224 and 230 ps. The committed cell gives rms 1.55 ps over the same six seeds. The 0.5 um2 devices on the rising path took about 50 ps off the path, because the ab and ab2 NMOS were 1.5 um and slow, and the sigma fell with it.

## Shortening the gate pulse

This pass tried to cut the OOK energy by shortening the positive gate pulse, since each 10 ps of it is about 0.05 pJ a tap at typical. Every attempt below is a copy of the line testbench from the working area (the delay line as extracted by `signoff sim` on these cells, the corner's VTUNE from benches/tuning.inc, ideal biases), compared with this cell in the same copies. Energy is a positive tap's generator and source together at typical, where this cell takes 1.18 and 0.57 pJ, and the peak is tap 1's positive peak at slow_hot.

| change | gate pulse over spacing, typical | fast_hot | slow_hot | energy (pJ) | slow_hot peak (mV) | tap 10 over tap 1, positive, typical / fast_hot |
|---|---|---|---|---|---|---|
| this cell | 1.36 to 1.42 | 1.13 to 1.29 | 1.65 to 1.75 | 1.75 | 72.1 | 1.11 / 1.14 |
| width-delay starvers doubled (48/0.4 and 112/0.25 um) | 0.99 to 1.13 | 0.74 to 0.96 | 1.37 to 1.55 | 1.53 | 64.7 | 0.97 / 1.06 |
| the same and a 14 um closing PMOS | 0.80 to 1.13 | | 1.09 to 1.55 | 1.47 | 63.6 | 1.00 / |
| starvers four times as wide | 0.82 to 1.00 | 0.59 to 0.83 | 1.22 to 1.44 | 1.43 | 58.7 | 1.01 / 1.01 |
| 14 um closing PMOS | 1.10 to 1.42 | | 1.31 to 1.75 | 1.66 | 71.6 | 1.11 / |
| 20 um closing PMOS | 0.90 to 1.42 | 0.79 to 1.29 | 1.06 to 1.75 | 1.60 | 70.9 | 1.14 / 1.22 |
| 20 um closing PMOS, PG end step at half | 1.01 to 1.39 | 0.87 to 1.27 | 1.23 to 1.67 | 1.60 | 72.9 | 1.16 / 1.20 |
| starvers doubled, 14 um closing PMOS, PG end step at a third, NG end step at three quarters | 1.13 to 1.27 | 0.85 to 1.07 | 1.62 to 1.78 | 1.58 | 73.1 | 1.10 / 1.17 |

The gate pulse is the sum of the tuned width delay, the untuned delays of the Ad pair and the end step, and the closing ramp. At slow_hot the switch has little overdrive and PG falls slowly, so the tap current is still rising when the closing starts (this cell's tap 1 source touches 4.1 mA for a moment only), and every picosecond taken off the tuned delay costs the slow_hot peak about 0.3 mV. A faster closing edge costs less there, because at slow_hot the current is mostly gone by the time PG reaches 0.3 V, but it brings back the closing spike (the design review, case D10) and raises tap 10 over tap 1. Untuned delay goes the way the source needs, since it grows at slow_hot and shrinks at the fast corners. A cut with almost no tuned delay left (starvers four times as wide) had a gate pulse 1.4 to 1.5 times longer at slow_hot than at typical, against 1.2 times for this cell. The last cut in the table uses that, with smaller end steps holding the slow_hot pulse and wider starvers and a faster closing edge shortening it at typical.

That cut was run on the whole transmitter at every corner (`signoff sim signoff/artpulse.toml impulse --corner CORNER`, and the energy bench at typical), against this cell's figures from the CI run of f7efdbd:

| figure | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| energy per OOK pulse (pJ) | 21.83 (23.54) | | | | |
| single-tap peak, smallest (mV) | 84.7 (85.1) | 79.3 (78.2) | 75.0 (80.7) | 106.1 (108.6) | 92.2 (98.7) |
| tap 10 over tap 1 | 1.26 (1.27) | 1.10 (1.06) | 0.98 (0.96) | 1.23 (1.18) | 1.35 (1.26) |
| FWHM, widest (ps) | 98.4 (112.0) | 118.7 (115.7) | 90.3 (90.4) | 80.4 (106.3) | 98.1 (119.0) |
| gate pulse over spacing | 1.11 to 1.26 (1.35 to 1.42) | 1.62 to 1.77 (1.64 to 1.75) | 1.48 to 1.53 (1.51 to 1.55) | 0.79 to 0.95 (1.13 to 1.23) | 0.84 to 1.05 (1.13 to 1.29) |
| polarity skew (ps) | 1.3 (1.4) | 7.3 (8.7) | 8.9 (9.0) | 5.3 (6.6) | 5.4 (5.5) |
| spacing from the pulses (ps) | 100.85 (100.19) | 100.37 (100.26) | 100.20 (100.21) | 102.35 (100.46) | 102.36 (100.65) |

It saved 1.71 pJ of the row (the same split of its energy deck gave 10.96 pJ for the generators and 4.76 pJ for the sources) and raised the slow_hot peak by 1.1 mV, and `benches/blocks/impulse_gen_powerdown.sp` gave 3.08 uA. It was not kept, for three reasons. The slow_cold peak fell to 75.0 mV at tap 10 negative, under the 80 mV row that this cell meets, because NG topped out 34 mV lower there (0.90 V against 0.94 V at tap 1). The wider starvers shorten NG's tuned delay as well, and the slower NG end step did not make up for it at slow_cold. Tap 10 over tap 1 rose to 1.23 at fast_cold, over the 1.2 row that this cell meets, and to 1.35 at fast_hot, while the line testbench with ideal biases gave 1.13 and 1.17. With the bias mirror's cascode gates the idle taps smear a short tap 1 pulse much more. The spacing grew by 0.7 ps at typical (`tap_timing`, 100.50 against 99.76 ps) and by 1.7 to 1.9 ps at the fast corners (from the pulses on the impulse bench), which would move the tuning table. Every generator's width delay fires as the edge passes, enabled or not, so the wider starvers probably couple more charge into VBND and VBPD while the edge runs down the line. That was not checked further. The same cut with halved switches and static inverter in the width delay, in place of wider starvers, lengthened the pulse instead (see Design failures).

So the gate pulse cannot be shortened on its own while the idle taps load the line as they do now. Once the cascode gates stop the idle taps from loading the line, the last cut is worth running again on the whole transmitter at every corner, with NG's pulse checked at slow_cold and the starvers no wider than needed. It is the cheapest lever found for the energy row.

## Rows not met

### Tap 10 over tap 1 (peak_ratio, at most 1.2)

1. The first-pass output stage (40 um closing PMOS, 16 um closing NMOS) with the new width delay, line testbench with ideal biases: 1.23 / 1.15 at typical, 1.33 / 1.25 at fast_hot, 1.32 / 1.17 at slow_hot.
2. Closing devices of 12 um and 5 um: 1.15 / 1.11 at typical, 1.19 / 1.21 at fast_hot, but the FWHM grew to 134 to 140 ps.
3. Closing devices of 10 um and 4 um with a faster width delay (the committed cell): 0.99 to 1.20 in the line testbench at every corner, but 1.30 at typical and 1.29 at fast_hot in the whole transmitter, where the bias mirror's cascode gates load the line with the idle taps' inner nodes. A 15% wider gate pulse with the mirror's biases gave 1.29 / 1.22 at typical, so the width is not the lever there. The cascode biases are.
4. A shorter positive pulse for energy (see Shortening the gate pulse): in the line testbench a faster closing edge raised the ratio (1.22 at fast_hot with a 20 um closing PMOS) and a shorter tuned delay lowered it (0.97 at typical with the starvers doubled), but on the whole transmitter the best cut gave 1.23 at fast_cold and 1.35 at fast_hot. Not kept.

### Single-tap peak at slow_hot (single_tap_peak, at least 80 mV, plan 82 mV)

1. Gate pulse of 1.04 of the spacing (fast closing edge), ideal biases at 4 mA: 75.1 mV (tap 1 positive).
2. Gate pulse of 1.7 (slow closing edge, slower width delay): 75.4 mV.
3. The committed cell: 72.7 mV in the line testbench and 76.8 mV in the whole transmitter, whose cascode biases differ (72.1 mV in the line testbench on the present extraction and 78.2 mV in the CI run of f7efdbd). A smaller PG output stack (36/36 um, tried for energy) dropped the line testbench's figure to 68.0 mV and was undone.
4. A 60/60 um PG output stack, for a faster opening: 67.2 mV against 64.7 mV with the starvers doubled, and 73.5 mV against 71.6 mV with a 14 um closing PMOS, but 0.10 pJ more a firing at typical. Not kept.
5. End steps at a quarter of their size with the starvers doubled, so that the untuned delay stretches the pulse at slow_hot: 76.4 mV, but the gate pulse grew to 2.4 to 3.6 of the spacing and the negative FWHM to 304 ps (see Design failures).
6. The best cut for energy (see Shortening the gate pulse): 73.1 mV in the line testbench and 79.3 mV on the whole transmitter at slow_hot, but 75.0 mV at slow_cold. Not kept.

Into 25 ohm the same source reaches about 98 mV at slow_hot. On the line, tap 1's pulse crosses nine sections loaded by idle taps of about 184 fF (the switched_source notes). At slow_hot the tap current is still rising when the closing starts, so tap 1's peak grows with the pulse. In the line testbench it was 58.7, 64.7, 72.1 and 76.4 mV for positive gate pulses of 1.2, 1.4, 1.65 and 2.4 of the spacing. The FWHM row limits how far the pulse can be stretched, and the rest has to come from the source current and the idle taps' load.

### Energy per OOK pulse (ook_energy, at most 20 pJ at typical)

The energy bench gives 23.54 pJ (see Energy for the split). Each attempt is a copy of the line testbench at typical from the working area, and the figure is a positive tap's generator and source energy together, against 1.75 pJ for this cell. Each 0.1 pJ a tap is 1 pJ on the row.

1. Width-delay starvers twice as wide, nothing else: 1.53 pJ, but the slow_hot peak fell from 72.1 to 64.7 mV. With a 14 um closing PMOS on top, 1.47 pJ and 63.6 mV.
2. A faster closing edge alone: 1.66 pJ with a 14 um PMOS (slow_hot 71.6 mV) and 1.60 pJ with a 20 um PMOS (70.9 mV, tap 10 over tap 1 at fast_hot 1.22).
3. The 20 um closing PMOS with the PG end step at half, so that the end step's untuned delay holds the slow_hot pulse: 1.60 pJ and 72.9 mV, but tap 10 over tap 1 of 1.16 at typical and 1.20 at fast_hot.
4. Starvers doubled, 14 um closing PMOS, PG end step at a third and NG end step at three quarters: 1.58 pJ, and 21.83 pJ on the energy bench (`signoff sim signoff/artpulse.toml energy --corner typical`), but the slow_cold peak and tap 10 over tap 1 at fast_cold fell out of their rows on the whole transmitter (see Shortening the gate pulse). Not kept.

With the other blocks as they are (bias mirror, delay line, splitter and IREF supply together 6.11 pJ), 20 pJ needs a positive tap at about 1.39 pJ. The source's share cannot fall much more without the slow_hot peak, so most of the rest has to come from the generator's swing (see Energy a firing) or from the other blocks.

### Switch-gate pulse at most 70% of the spacing (gate_width_upper)

The plan asks for a gate pulse of 60 to 70% of the stage delay at every corner. The attempts are in the table of Shortening the gate pulse.

1. Starvers doubled: 0.99 to 1.13 at typical and 0.74 to 0.96 at fast_hot, but the slow_hot peak fell by 7.4 mV.
2. The same with a 14 um closing PMOS: 0.80 to 1.13 at typical, slow_hot peak down by 8.5 mV.
3. Starvers four times as wide: 0.82 to 1.00 at typical, but 0.59 at fast_hot, under the 0.6 row, and the slow_hot peak down by 13.4 mV.

The plan's figure assumes that the source needs the same pulse at every corner. It does not (see Single-tap peak at slow_hot), and the pulse that holds the slow_hot peak is about 1.6 of the spacing there.

### Energy a firing (0.6 pJ budget)

1. Smaller end and start steps (PG end NMOS 24 to 14 um, NAND PMOS 12 to 8 um, PG start NOR 24/48 to 20/36 um, NG end 16 to 10 um): 1.11 pJ (PG) and 1.02 pJ (NG) at typical, against 1.18 and 1.04 pJ, and NG 23 ps wider.
2. A 36/36 um PG output stack on top: 1.07 pJ (PG), but 68 mV and a positive over negative ratio of 0.88 at slow_hot.
3. Faster restore devices (pgx1, pgy1, ngx1 and ngy1) with weaker crowbar partners: 1.07 and 1.06 pJ, no gain, so crowbar is not the main cost.
4. End steps at a third (PG, 8 um NMOS and 4 um PMOS) and three quarters (NG, 3.5 um NMOS and 12 um PMOS) with doubled starvers and a 14 um closing PMOS: 1.10 and 1.01 pJ, and the whole transmitter's operating point converged at every corner with it. Not kept (see Shortening the gate pulse).

The committed cell keeps the first pass's output stage and steps (1.18 and 1.12 pJ). The smaller PG end step alone (16 um NMOS, 8 um PMOS) saved 0.035 pJ, but with it the whole transmitter's operating point failed at typical (see Design failures). Reaching 0.6 pJ needs a different output stage, since the switch gate and the output stack's two inputs already take about 0.45 pJ.

### Tap-to-gate delay sigma (0.7 ps target)

1. The first pass's cell: rms 2.13 ps over seeds 1 to 6, largest 3.05 ps.
2. At least 0.5 um2 of gate on every rising-path device (ab and ab2 NMOS and the pass gate at 3.9 um, at2 at 6 / 3 um): rms 1.54 ps over seeds 1 to 30, largest 2.44 ps.

A third attempt, longer channels on ab, ab2 and the pass gate, was not run. See Mismatch for what limits the figure.

### Power-down current (0.4 uA for ten generators)

Each attempt is a netlist copy run in `benches/blocks/impulse_gen_powerdown.sp` from the working area, against 3.13 uA for the committed cell.

1. A 12 um PMOS header (gate PD) under the dt inverter and the width delay's static inverter, and an 8 um NMOS footer (gate not PD) under adb, all off the rising path: 2.77 uA.
2. The NG output PMOS stack at 48/48 um: 2.99 uA, but NG 25 ps narrower at slow_hot (see Design failures).
3. The PG output stack at 36/36 um with a 20/40 um start NOR and a 16/8 um end step: 3.00 uA, but 68 mV at slow_hot (see the energy attempts).

None was kept. The first saves 12% and moves the end of both pulses, so it needs the corner runs again, and the gap to 0.4 uA is eight times. The leaking devices are the timing devices themselves (see Power-down current). What remains is to give the pair of A a power-down state opposite to its rest state, so that the small reset devices leak instead of the wide timing devices, while keeping the start steps' stacks off. That needs gates with PD in place of ab and at, and it was not tried.

## Open points

- Tap 10 over tap 1 is 1.30 at typical and 1.29 at fast_hot in the whole transmitter (1.08 at slow_hot), set by the bias mirror's cascode gates (the design review, case D9). With the source's design-point biases the line testbench gives 0.99 to 1.20.
- The slow_hot single-tap peak is 76.8 mV in the whole transmitter and 72.7 mV in the line testbench at 4 mA. It is set by the loaded line and the source current, not by the generator.
- Polarity skew is within 10 ps at every corner run, with little margin: 9.6 ps at fast_cold in the line testbench and 9.1 ps at slow_cold in the whole transmitter.
- The impulse bench does not start at fast_cold with this cell. The transient's operating point fails (gmin stepping, source stepping and the transient operating point all give up), while a plain operating point of the same deck converges by source stepping, and the same deck with the first pass's generator converges. Closing devices 10% larger (an 11 um PMOS or a 4.5 um NMOS) did not help. Typical, slow_hot, slow_cold and fast_hot start. The cause was not found.
- Energy (1.18 pJ and 1.12 pJ a firing at typical) and power-down current (3.13 uA for ten) are far over their budgets. The generators take 11.8 pJ of the 23.54 pJ OOK pulse and the sources 5.6 pJ (see Energy). A shorter gate pulse saves energy but costs the slow_cold peak and tap 10 over tap 1 at the fast corners while the idle taps load the line as they do now (see Shortening the gate pulse).
- The slow_cold copy of the line testbench does not start on the present extraction (its operating point fails at a logic input, with either cut) unless it gets the delay line's operating-point guesses from benches/nodeset.inc with the instance name changed. The whole transmitter starts there.
- The tap-to-gate delay sigma is over its 0.7 ps target (see Mismatch).
- The stage delay is unchanged (the generator loads the tap with 5.9 um of gate instead of 4.7 um), so the tuning table needs no new search for this cell alone.
- benches/blocks/montecarlo.tcl needs PD in its impulse_gen port list.

## Design failures

These were met in the line testbench and its generator-only copy from the working area. The last five are from the attempts at a shorter gate pulse, which were not kept.

- A width delay scaled as a quarter of the stage with a quarter of its load (starvers 5/0.4 and 12/0.25 um) gave a gate pulse of 1.9 to 2.0 of the spacing at typical. The starved half's delay depends on the ratio of starver to static gate, not on the scale, so the starvers were made wider than the stage's and the static half smaller.
- Giving the ab2 NMOS and the pass gate 0.5 um2 for matching moved PG's start 44 ps earlier at typical and widened both pulses by about 38 ps, while mirroring the same change into the Ad pair narrowed PG and widened NG, because PG starts through the inverter and ends through the pass gate, while NG does the opposite. Widening the at2 and dt inverters to 6 / 3 um restored the balance.
- A 48/48 um NG output PMOS stack (to delay NG and save energy) made NG's pulse 25 ps narrower at slow_hot and lowered its peak, with the skew moving the wrong way. It is back at 60/60 um.
- The first Monte Carlo deck changed POL 0.4 ns before the second edge, and the NG pulses did not fire. The deck now has ten generators of each polarity on one edge.
- With the PG end step cut to a 16 um NMOS and an 8 um PMOS, the whole transmitter's operating point at typical failed (gmin and source stepping and the transient operating point all gave up), although the line testbench and the impulse bench at fast_hot and slow_hot ran. The end step is back at 24 um and 12 um, with which the same bench converges.
- Driving the Ad pair from ws directly (without the static half and adb, to save two stages) tripled the starved stage's load. The gate pulse grew to 1.54 to 1.72 of the spacing at typical, and at slow_hot the pulse was a runt of 18 mV. A starved stage cannot drive the pair, so the width delay keeps its static half.
- End steps at a quarter of their size (PG NAND 3 um PMOS and NOR 6 um NMOS, NG NOR 1.5 um NMOS and NAND 4 um PMOS) stretched the pulse far too much: 1.6 to 2.4 of the spacing at typical, 2.4 to 3.6 and a negative FWHM of 304 ps at slow_hot.
- The NG end step at half its size (NOR 2.5 um NMOS, NAND 8 um PMOS) gave a negative FWHM of 174 ps at slow_hot, over the 150 ps row, because its delay grows faster at slow_hot than the PG end step's. Three quarters (3.5 um and 12 um) gave 118 ps.
- Halving the width delay's switches and static inverter, instead of widening the starvers, was meant to leave the load on VBND alone. The halved static inverter slowed the static half more than the starved half gained, and the gate pulse grew to 1.48 to 1.68 of the spacing at typical.
- The best cut for energy met its rows in the line testbench at typical, slow_hot, fast_cold and fast_hot, but on the whole transmitter it lost the slow_cold peak and tap 10 over tap 1 at fast_cold, and moved the spacing at the fast corners by almost 2 ps (see Shortening the gate pulse). The line testbench's ideal biases hide how much a short tap 1 pulse loses to the idle taps, so a cut that moves the pulse must be judged on the whole transmitter at every corner.

Release 0.1's generator formed the pulse from at, dn and the enable in a NAND3 (NOR3) and passed it through four fan-out-two inverters. No pulse reached PG or NG at slow_hot's 100 ps setting. The first pass of release 0.2 (this form with release 0.1's width delay) gave a gate pulse of 1.25 to 1.64 of the spacing on the resized delay line.
