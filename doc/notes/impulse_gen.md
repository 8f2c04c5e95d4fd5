# impulse_gen

The impulse generator turns the rising edge of a tap (A) into one low-going pulse on PG when POL is high, or one high-going pulse on NG when POL is low. The pulse is formed only in the output stage. A and its delayed copy Ad each travel as a full-swing step through a short taper of their own, and the output stage is the NAND (PG) or the NOR (NG) of the two steps. A step cannot be swallowed by a slow taper the way a narrow pulse can, which is what killed release 0.1's generator at slow_hot.

## Operation

A passes two inverters (ab, at). From at an inverter (ab2) drives one true and complement pair (at2 from an inverter, an from an always-on pass gate), so both polarities start from the same rising edge. The width delay runs from at to Ad, and a second pair built the same way gives dt and dn.

| step | PG side (POL high) | NG side (POL low) |
|---|---|---|
| start step | pgx1 = NAND(at2, pgon), pgx = NOR(pgx1, pgoff), pgx rises with A | ngx1 = NOR(an, ngoff), ngx = NAND(ngx1, ngon), ngx falls with A |
| end step | pgy1 = NAND(dn, pgon), pgy = NOR(pgy1, pgoff), pgy falls with Ad | ngy1 = NOR(dt, ngoff), ngy = NAND(ngy1, ngon), ngy rises with Ad |
| output stage | PG = NAND(pgx, pgy) | NG = NOR(ngx, ngy) |

PG is low from the rising edge of A until the rising edge of Ad, and NG is high over the same window. Every taper gate has the enable as its second input (pgon = EN and POL and not PD, ngon = EN and not POL and not PD), so the tapers of the polarity not in use stay still. On the falling edge of A the start step returns before the end step, and no pulse appears on the falling edge at any corner run.

The opening devices of the output stages are wide and fast (a 44/44 um NMOS stack on PG, a 60/60 um PMOS stack on NG). The closing devices are small on purpose (a 10 um PMOS on PG, a 4 um NMOS on NG), so the switch closes on a ramp of about 100 ps. The 130 um PMOS switch holds about 170 fF of channel charge, and a fast closing edge pushed half of it through the cascode into the line as a spike of its own polarity (the design review, case D10). Tap 1's spike is filtered by nine sections of line and tap 10's is not, so the spike set tap 10 over tap 1. A dummy switch was not used, because its junctions would sit on the node that the line sees through the cascode.

A disabled or powered-down generator holds PG high and NG low. Every enable then drives its gate to the level that the gate takes after a firing (end steps) or at rest (start steps), which leaves both devices of each output stack off. PD is needed because EN and POL may sit high in power-down. The delay line holds A low, VBND at VSS and VBPD at VDD in power-down, and a 0.3 um keeper (gate not PD) holds the PMOS starver's drain at VDD.

## Ports

| port | direction | notes |
|---|---|---|
| A | input | tap edge, 5.9 um of gate (ab: 3.9 um NMOS, 2 um PMOS) |
| EN, POL | input | static CMOS, POL high selects PG |
| PD | input | power-down, active high |
| VBND, VBPD | input | tuned starver bias from delay_line, one 24/0.4 um NMOS and one 56/0.25 um PMOS gate |
| PG | output | PMOS switch gate, active low |
| NG | output | NMOS switch gate, active high |
| VDD, VSS | supply | |

## Width delay

The width delay is a scaled copy of the delay_line stage, driven from at and loaded by the Ad pair. Both its starved and its static half are copies of the stage's, so the gate pulse follows the tap spacing over corners rather than the process (a copy of the starved half alone drifts by about 20% of the stage, because the static half spreads 2:1 over corners).

| device | stage (delay_line) | width delay | ratio |
|---|---|---|---|
| NMOS starver | 20/0.4 um, 4 fingers | 24/0.4 um, 4 fingers | 1.2 |
| PMOS starver | 48/0.25 um, 4 fingers | 56/0.25 um, 4 fingers | 1.17 |
| switches, N / P | 6 / 8 um | 3 / 4 um | 0.5 |
| static inverter, N / P | 9 / 13 um | 3 / 4.5 um | 0.35 |
| load | next stage and tap buffer, 18.9 um | Ad pair, 7 um | 0.37 |

A whole stage at 1.5 times would need 1.5 times the load as well and cost about 0.3 pJ a firing, so we scaled the static half and its load down and put the starver ratio at 2.2 times the stage's. An earlier cut with the fast closing edge gave a gate pulse of 0.93 to 1.06 of the spacing at all five corners, which shows that the copy tracks. The closing ramp adds more at the slow corners, and the committed cell gives 1.18 to 1.29 at the fast corners, 1.39 to 1.42 at typical and 1.51 to 1.75 at the slow ones (impulse bench, CI run of fd53240). 

## Sizes

Lengths are 0.13 um except the width delay's starvers. Every device that carries the rising edge from A to PG or NG has at least 0.5 um2 of gate.

| group | W (um) | reason |
|---|---|---|
| ab, at | 3.9 / 2, 3 / 6 (N / P) | the NMOS of ab carries the timing edge, its PMOS only resets |
| ab2, at2, pass gate to an | 3.9 / 3.15, 3 / 6, 3.9 and 3.9 | 0.5 um2 on the rising path, at2 strong enough to match the pass gate |
| pair of Ad | as the pair of A | end edges match start edges |
| PG start step | NAND 7 N over a 14 N enable, NOR 24 P under a 48 P enable | timing edge through the signal device, enable twice as wide |
| PG end step | NAND 12 P, NOR 24 N, restore stacks 1.5 / 1 N and 4 / 4 P | timing edges on single devices |
| PG output stage | NMOS stack 44 / 44, closing PMOS 10, PMOS on pgx 3 | fast opening, slow closing |
| NG start step | NOR 5 P in one finger under a 20 P enable, NAND 15 N over a 30 N enable | the narrow PMOS starts NG late (polarity skew) |
| NG end step | NOR 5 N, NAND 16 P, restore stacks 2 / 1 P and 3 / 3 N | |
| NG output stage | PMOS stack 60 / 60, closing NMOS 4, NMOS on ngx 2 | fast opening, slow closing |
| enable decode | NAND3 1 P and 3 N, inverter 2 N under two 3 P in series | the end step is ready about 1.3 ns after an EN or POL change at slow_hot |

The source's positive pulse leaves after its negative one, because the PMOS side must raise its inner node by about half a volt first, so NG starts late at the gate by the narrow NOR PMOS: 10 ps at typical, 6 ps at the fast corners and 16 ps at slow_hot. The gate skew grows at the slow corners and the source's at the fast ones, so one device cannot centre both. On the whole transmitter the polarity skew is 1.7 to 11.1 ps over the corners (two-core CI run of 183b185: 4.7 ps at typical on the polarity bench, and 11.1 ps at slow_cold, where the row does not apply).

## Results

The whole-transmitter figures (width, peak, tap 10 over tap 1, gate pulse, polarity skew) are in the README, from the impulse bench, which fires every tap alone in each polarity, and the polarity bench in the two-core CI run of 183b185. The line testbench (`make block-impulse_line`) fires taps 1 and 10 in each polarity into their own sources on the ten-section line with ideal source biases, and reads higher peaks and lower ratios than the whole transmitter, because the bias mirror sets the idle taps' cascodes and so their load on the line.

## Energy and power-down

The energy bench's deck, rerun with one VDD supply a group of blocks (typical, all ten taps, on the cells before the bias mirror's cascode shunts), gave per OOK pulse:

| supply | all positive (pJ) | all negative (pJ) |
|---|---|---|
| ten generators | 11.81 | 10.40 |
| ten sources | 5.62 | 0.00 |
| bias mirror | 2.16 | 2.17 |
| delay line | 1.98 | 1.98 |
| splitter | 0.75 | 0.75 |
| IREF supply | 1.22 | 1.22 |

One firing costs 1.18 pJ (PG) and 1.12 pJ (NG) in the line testbench at typical. By group of a PG firing: the output stage 0.39 pJ (0.24 pJ of it the 164 fF switch gate), the end step 0.24, the start step 0.16, the pair of A 0.20, the pair of Ad 0.12, the width delay 0.06. It is nearly all capacitance swung twice a firing, and crowbar is small. The pairs and the width delay serve both polarities, and every generator's width delay fires as the edge passes, enabled or not.

In power-down ten generators draw 3.13 uA at fast_hot (benches/blocks/impulse_gen_powerdown.sp). By an operating point of one generator, its 310 nA go to the NG output stack (57 nA), the PG start NOR stack (36), the PG output stack (21), the inverters of the two pairs (100), the width delay (25) and the rest (70). The devices that leak are the ones the timing edge turns on, because the power-down state is the rest state, so a header or footer would sit in series with exactly those devices.

## Mismatch

`tclsh benches/blocks/impulse_gen_mc.tcl 30 2` drives ten generators of each polarity from one stage edge through unmatched tap buffers (typical, seeds 1 to 30). The delay from A to the switch gate has a sigma over the ten paths of 0.78 to 2.09 ps (PG, rms 1.46 ps) and 1.00 to 2.44 ps (NG, rms 1.62 ps), twice the 0.7 ps target. With 0.5 um2 on every rising-path device, what is left is mostly the kit's 2 nm length sigma, 1.5% of each of seven stages of 20 to 30 ps. Fewer stages or longer channels on the early stages are the levers.

## Attempts on the open targets

Copies of the line testbench at typical and slow_hot, against 1.75 pJ (generator and source of a positive tap), 72.1 mV (slow_hot, line testbench) and 3.13 uA for the committed cell:
1. Width-delay starvers doubled: 1.53 pJ but 64.7 mV. Four times as wide: 1.43 pJ, 58.7 mV and a gate pulse of 0.59 at fast_hot, under the 0.6 row.
2. A 14 or 20 um closing PMOS: 1.66 and 1.60 pJ, 71.6 and 70.9 mV, tap 10 over tap 1 of 1.22 at fast_hot.
3. Starvers doubled, a 14 um closing PMOS and end steps at a third (PG) and three quarters (NG): on the whole transmitter 21.83 pJ, but 75.0 mV at slow_cold and a ratio of 1.23 at fast_cold and 1.35 at fast_hot.
4. PG output stack at 36/36 um: 1.07 pJ a firing, 68.0 mV. At 60/60 um: about 2 mV more for 0.10 pJ more.
5. A PD header and footer off the rising path: 2.77 uA, but they move both pulse ends. A 48/48 um NG stack: 2.99 uA, NG 25 ps narrower at slow_hot.

At slow_hot the tap current is still rising when the closing starts, so every picosecond off the tuned delay costs about 0.3 mV there, and a faster closing edge brings back the spike. The row's 20 pJ needs a positive tap at about 1.39 pJ with the other blocks as they are, and 0.6 pJ a firing needs a different output stage, since the switch gate and the output stack's inputs already take about 0.45 pJ.

## Design failures

- A width delay of a quarter of the stage with a quarter of its load gave a gate pulse of 1.9 to 2.0 of the spacing, because the starved half follows the ratio of starver to static gate, not the scale. The starvers were made wider and the static half smaller.
- Giving the ab2 NMOS and the pass gate 0.5 um2 widened both pulses by about 38 ps, because PG starts through the inverter and ends through the pass gate and NG does the opposite. Widening at2 and dt (6 um PMOS, 3 um NMOS) restored the balance.
- The Ad pair driven from the starved node directly tripled its load, and the pulse at slow_hot was an 18 mV runt, so the width delay keeps its static half.
- End steps at a quarter of their size stretched the pulse to 2.4 to 3.6 of the spacing at slow_hot, and the NG end step at half gave a 174 ps FWHM there. Three quarters gave 118 ps.
- With the PG end step at 16 um N and 8 um P the whole transmitter's operating point failed at typical, so it is back at 24 and 12 um.
- The best energy cut met its rows in the line testbench but not on the whole transmitter, where the idle taps smear a short tap 1 pulse, so a cut that moves the pulse must be judged on the whole transmitter at every corner.
- The impulse bench first changed EN and POL 0.5 ns before a tap's period. At slow_hot the end step had not settled, and tap 1's first pulse read 70.2 mV with a 134 ps gate instead of 80.2 mV and 164 ps. The bench now changes them 2 ns ahead.
- Release 0.1 formed the pulse in a NAND3 and passed it through four fan-out-two inverters, and no pulse reached the switch gate at slow_hot's 100 ps setting. That is why the pulse is now formed in the last stage.

## Open points

- Energy (1.18 and 1.12 pJ a firing) and power-down current (3.13 uA for ten) are far over their budgets. Both come from the width of the switches and so of the output stacks and drivers.
- The tap-to-gate delay sigma is twice its 0.7 ps target.
- benches/blocks/montecarlo.tcl needs PD in its impulse_gen port list, so `make mc-impulse_gen` cannot run this cell.
