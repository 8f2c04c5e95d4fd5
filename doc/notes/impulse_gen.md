# impulse_gen

The impulse generator turns the rising edge of a tap (A) into one low-going pulse on PG when POL is high, or one high-going pulse on NG when POL is low. From release 0.2 the pulse is formed only in the output stage. A and its delayed copy Ad each travel as a full-swing step through a short taper of their own, and the output stage is the NAND (PG) or the NOR (NG) of the two steps. A step cannot be swallowed by a slow taper the way a narrow pulse can, which is what killed release 0.1's generator at slow_hot.

## Operation

A first passes two inverters (ab, at), which give the width delay and the pair of A a sharp edge. From at an inverter (ab2) drives one true and complement pair (at2 from an inverter, an from an always-on pass gate), so both polarities start from the same rising edge through equal paths. The width delay runs from at to Ad, and a second pair built the same way gives dt and dn.

| step | PG side (POL high) | NG side (POL low) |
|---|---|---|
| start step | pgx1 = NAND(at2, pgon), pgx = NOR(pgx1, pgoff), pgx rises with A | ngx1 = NOR(an, ngoff), ngx = NAND(ngx1, ngon), ngx falls with A |
| end step | pgy1 = NAND(dn, pgon), pgy = NOR(pgy1, pgoff), pgy falls with Ad | ngy1 = NOR(dt, ngoff), ngy = NAND(ngy1, ngon), ngy rises with Ad |
| output stage | PG = NAND(pgx, pgy) | NG = NOR(ngx, ngy) |

So PG is low from the rising edge of A until the rising edge of Ad, and NG is high over the same window. The two sides are mirror images of each other. Each step is a fan-out of about three to four per gate.

Every taper gate has the enable as its second input, so pgon = EN and POL and not PD, and ngon = EN and not POL and not PD, hold the tapers of the polarity not in use still. The end steps have their timing edges on single devices. The start steps have theirs through the signal device in series with a wide enable device at the rail, whose gate never moves. We take that cost on the start step because the disabled state has to leave both devices of every stack off, in the taper and in the output stage alike (see Power-down).

On the falling edge of A the start step must return before the end step does, or the output stage would see both inputs active for a moment. It does, since the end step returns only after the width delay's falling edge, and no pulse appears on the falling edge at any corner run.

## Width delay

The width delay is a delay_line stage scaled up and driven from at: a starved inverter on VBND and VBPD, then a static inverter, loaded by the Ad pair. Both its halves scale with the tuning voltage and the process the way the stage does, so the gate pulse is a share of the tap spacing rather than a fixed time.

The sizes differ from the plan's first guess (starver about 1.5 times the stage's, static load about 0.65 of the stage's). Driven from a real tap, the starved half follows the input ramp, and a 1.5 times starver left the width delay at 0.9 to 1.0 of the stage at slow_hot. We now scale the whole starved inverter (switches and starvers) by 2.7 and the static inverter by 2.3, against a load (the Ad pair) of about half the scaled stage's. The width delay follows the delay_line stage of release 0.1 (switches 1.5 um, starvers 3/0.4 and 6/0.4 um, static inverter 0.7/2.5 um). If the delay line's stage changes, this copy must change with it.

## Power-down and disabled state

A disabled or powered-down generator holds PG high and NG low. In that state every enable drives its gate to the level that the gate would take after a firing, for the end steps, or at rest, for the start steps, and the signal inputs then leave both devices of each output stack off: pgx and pgy both low (both NMOS of the PG stage off), ngx and ngy both high (both PMOS of the NG stage off). PD is a port from this release, because EN and POL may sit high in power-down and the rest state alone would leave one device of the output stack on. In power-down the delay line holds A low, VBND at VSS and VBPD at VDD, and a 0.3 um keeper (gate not PD) holds the PMOS starver's drain at VDD so that no node floats.

## Ports

| port | direction | notes |
|---|---|---|
| A | input | tap edge, rising edge fires, 4.7 um of gate (ab, 1.5/3.15 um) |
| EN, POL | input | static CMOS, POL high selects PG |
| PD | input | power-down, active high, new in release 0.2 |
| VBND, VBPD | input | tuned starver bias from delay_line, one 8/0.4 um NMOS and one 16/0.4 um PMOS gate |
| PG | output | PMOS switch gate, active low |
| NG | output | NMOS switch gate, active high |
| VDD, VSS | supply | |

The A input is now 4.7 um of gate against 8.1 um in release 0.1, so the tap buffer sees a lighter load than the delay line was sized for. The width delay no longer hangs on A.

## Sizes

All lengths are 0.13 um except the width delay's starvers (0.4 um).

| group | W (um) | reason |
|---|---|---|
| ab, at | 1.5 / 3.15, 3 / 6 (N / P) | light on A, sharp edge for the width delay |
| pairs of A and Ad | inverter 1.5 / 3.15, then 2 / 4 and a 2 / 2 pass gate | the same on both, so the start and end steps see the same edges |
| width delay | switches 4 / 4, starvers 8 N and 16 P, static inverter 1.6 / 5.7 | gate pulse of 0.80 to 1.0 of the stage |
| PG start step | NAND signal 7 N over a 14 N enable; NOR signal 24 P under a 48 P enable | timing edges through the signal device, enable twice as wide |
| PG end step | NAND 12 P; NOR 24 N; restore stacks 1.5 / 1 N and 4 / 4 P | timing edges on single devices |
| PG output stage | NMOS stack 44 / 44, closing PMOS 40, PMOS on pgx 3 | opens the 130 um switch in about 40 ps at typical |
| NG start step | NOR signal 10 P under a 20 P enable; NAND signal 15 N over a 30 N enable | |
| NG end step | NOR 5 N; NAND 16 P; restore stacks 2 / 1 P and 3 / 3 N | a little slower than the PG end step, so NG is as wide as PG |
| NG output stage | PMOS stack 60 / 60, closing NMOS 16, NMOS on ngx 2 | |
| enable decode | NAND3 1 P and 3 N, inverter 2 N under two 3 P in series (the second on PD) | settles within 1 ns of an EN or POL change at slow_hot |
| PD and POL inverters, keeper | 0.5, keeper 0.3 P | static |

## Results

All figures are from the schematic. The block testbench `benches/blocks/impulse_gen.sp` runs the release 0.1 delay line with VTUNE through 1 kohm and a generator on every tap. Tap 5 fires PG and tap 6 fires NG, each into a real switched_source with 8 fF on the gate, 20 fF on LINE and 25 ohm to VTERM. Tap 7 is enabled with PD high. The source biases are ideal sources at the corner's operating point from the switched_source notes (typical, slow_hot, slow_cold), and at the typical values at the fast corners, so the peaks at the fast corners only show that a pulse is there. Stage is the tap 5 to tap 6 delay. Share is the gate pulse width at VDD/2 over the stage. Energy is the charge from the generator's own supply over one 5 ns trigger cycle times VDD, static current removed.

The typical column comes from `make block-impulse_gen`, the others from copies of the same deck with the corner's sections, temperature, supply, VTUNE and biases swapped in, run from the working area.

| figure | typical | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| VTUNE (V) | 0.56 | 0.71 | 0.68 | 0.49 | 0.47 |
| stage (ps) | 108.2 | 108.9 | 110.2 | 109.3 | 107.4 |
| PG width, share | 101.4 ps, 0.94 | 96.3 ps, 0.88 | 98.7 ps, 0.90 | 106.4 ps, 0.97 | 102.7 ps, 0.96 |
| NG width, share | 103.0 ps, 0.95 | 93.8 ps, 0.86 | 87.8 ps, 0.80 | 107.5 ps, 0.98 | 107.6 ps, 1.00 |
| NG start less PG start at the gates (ps) | 6.2 | 9.3 | 10.9 | 4.2 | 3.1 |
| PG low, NG high level (V) | -0.02, 1.21 | 0.08, 0.94 | 0.05, 0.93 | -0.03, 1.36 | -0.02, 1.35 |
| peak into 25 ohm, PG / NG (mV) | 121.9 / -108.3 | 97.9 / -87.2 | 101.1 / -81.6 | | |
| energy a cycle, PG / NG (pJ) | 1.21 / 1.03 | 0.81 / 0.64 | 0.82 / 0.63 | 1.57 / 1.33 | 1.60 / 1.36 |

No corner shows a pulse on the falling tap edge, on the unselected output, or from the generator in power-down. The slow_cold and fast_hot VTUNE values were set by hand until the stage in this deck came within 2 ps of 109 ps, and were not searched further.

The gate pulse is 0.80 to 1.0 of the stage, against the plan's 60 to 70%. An earlier sizing with a stronger width delay gave 0.65 to 0.93 (0.72 and 0.80 at slow_hot), but then the whole transmitter at slow_hot put out 58 ps wide pulses of only 72.7 mV, against 77.5 mV with the present sizing (below). The plan derived 60 to 70% from an output FWHM of 100 to 130 ps. With this generator and switch the output is much narrower than the gate pulse (85 ps FWHM from a 0.94 share at typical), because current flows only while PG is well below VDD less the PMOS threshold. We therefore kept the wider pulse, and the share target needs to be set again from the FWHM and peak rows.

### Whole transmitter

`signoff sim signoff/artpulse.toml impulse` runs taps 1 and 10 alone in both polarities. Away from typical VTUNE was set through a local copy of the tuning table, which was not committed.

| figure | typical (VTUNE 0.56 V) | slow_hot (0.71 V) | fast_cold (0.49 V) | fast_hot (0.47 V) |
|---|---|---|---|---|
| tap 1 peak, positive / negative (mV) | 103.2 / -97.2 | 78.7 / -78.3 | 125.4 / -112.0 | 117.9 / -104.8 |
| tap 10 peak, positive / negative (mV) | 131.5 / -114.7 | 87.2 / -77.5 | 178.0 / -146.2 | 167.1 / -135.8 |
| tap 10 over tap 1, positive / negative | 1.27 / 1.18 | 1.11 / 0.99 | 1.42 / 1.31 | 1.42 / 1.30 |
| FWHM, widest (ps) | 85.0 | 65.4 | 96.8 | 100.0 |
| TRIG-to-pulse, positive less negative, worst tap (ps) | 3.7 | 1.3 | 11.1 | 8.7 |

At fast_cold the positive pulse leaves 11.1 ps after the negative one at tap 10 (6.5 ps at tap 1), against at most 10 ps, although PG starts 4.2 ps before NG at the switch gates in the block testbench. The rest of the difference comes from the two halves of the switched source, whose response differs more at the fast corners, so it has to be trimmed at the gates per corner pair or found in the source. The positive pulse is also 12% larger than the negative one there (125.4 against 112.0 mV at tap 1).

At slow_hot the pulses reach 77.5 mV at the worst tap, against at least 80 mV. The output pulse (61 to 65 ps FWHM) has no flat top there yet, so a wider gate pulse or faster switch-gate edges would raise it, and so would a source current closer to 4 mA (the bias mirror's cases D1 and D9). The same run with the narrower sizing gave 72.7 mV, and with the enable decode of the first cut it gave 14.6 mV on the taps whose EN or POL had changed 1 ns before (see the design failures).

## Energy

Split by group with a zero-volt source in each group's supply (typical, one 5 ns cycle, an earlier sizing with a 48 um closing PMOS on PG and a slightly different width delay, 1.24 pJ in all against 1.21 pJ for the committed cell), one PG cycle costs:

| group | pJ |
|---|---|
| pair of A (ab, at, at2, an) | 0.17 |
| width delay | 0.06 |
| pair of Ad | 0.10 |
| PG start step | 0.16 |
| PG end step | 0.30 |
| PG output stage, PG itself included | 0.46 |
| total | 1.24 |

The switch gate alone is 156 fF, about 0.22 pJ. The output stage takes about twice that, and the end step's driver about as much again, mostly as crowbar current while the slow restore edges pass through wide gates and while pgy falls against the closing PMOS. The new form as cut here (1.21 pJ a PG cycle, 1.03 pJ an NG cycle at typical) therefore costs more than release 0.1's generator (0.95 pJ and 0.62 pJ), and it misses the roughly 0.45 pJ per generator that the macro's 18 pJ design target leaves for it.

## Power-down current

`benches/blocks/impulse_gen_powerdown.sp` holds ten generators in power-down at fast_hot (PD high, A low, VBND at 0 V, VBPD at 1.32 V, EN and POL in all four combinations, PG and NG loaded with 160 fF and 80 fF) and averages the supply current over 20 to 30 ns of a transient. The ten draw 2.91 uA, against 4.07 uA in release 0.1, with PG at 1.32 V and NG at 2 uV. A split by group (an earlier sizing, 2.92 uA in all, from the working area) gives per generator:

| group | nA |
|---|---|
| enable decode | 10 |
| pair of A | 44 |
| width delay | 36 |
| pair of Ad | 18 |
| PG start step / end step / output stage | 44 / 14 / 26 |
| NG start step / end step / output stage | 29 / 13 / 58 |

The stacks that are both off leak about 0.6 nA/um (NMOS) and 1 nA/um (PMOS) at fast_hot, so the 44 um and 60 um output stacks alone cost 84 nA a generator. The ungated inverters of the two pairs and the width delay, with one device off each, cost about the same again.

## Open points

- The gate pulse is 0.80 to 1.0 of the stage against the plan's 60 to 70%, kept wide on purpose (see Results). The slow_hot peak is 77.5 mV against 80 mV.
- Energy (1.21 pJ PG, 1.03 pJ NG a cycle at typical) is above release 0.1 and far above the share that the 18 pJ target leaves. The restore stacks and the end step's output are the first places to look.
- Power-down current (2.91 uA for ten at fast_hot) is over the whole macro's 1 uA design target. A power-down footer under the pairs and the width delay, with the output stacks kept off as now, is the next step.
- The closing spike is not addressed yet (tap 10 over tap 1 at 1.27 for the positive pulse at typical and 1.42 at both fast corners). See the switched_source notes for the fix we propose, which needs a port on both cells.
- The polarity skew is 11.1 ps at fast_cold on the whole transmitter, against at most 10 ps, and 1.3 to 8.7 ps at the other corners run. At the switch gates NG starts 10.9 ps after PG at slow_cold in the block testbench. slow_cold was not run on the whole transmitter.
- No Monte Carlo was run. The ab inverter, the pass gates and the small restore devices are under 0.5 um2 of gate.
- The width delay copies the release 0.1 stage and was run only on the release 0.1 delay line.

## Design failures

These were met while cutting the new form, all in the block testbench from the working area.

- The first cut put the enable into both devices of every start and end step stack, so every timing edge passed a two-high stack. At slow_hot the start step took 320 ps from A to pgx and the NG pulse reached only 0.18 V. We moved the end steps' timing edges onto single devices and widened the start steps' enable devices to twice the signal device.
- A three-high PG stage with a static footer and a three-high PMOS NG stage with a header gave a weak NG pulse (0.40 V at slow_hot). Both stages are now two-high, and the disabled state leaves both devices off instead.
- With the width delay driven from A, its starved half followed the tap's slow edge (about 80 ps at slow_hot) and stayed near 100 ps whatever the starver. Driving it from at and adding the second pair of A removed the tap edge from the width.
- An Ad pair of 0.8/1.6 um inverters (a static load of 0.62 of the stage's) was 90 ps slower than the pair of A at slow_hot, which widened the pulse by that much. Both pairs are now the same size.
- A closing PMOS of 24 um on PG made the slow_hot pulse a runt (PG only down to 0.15 V) for 0.07 pJ less energy. It is 40 um.
- Upsizing the restore devices to cut crowbar current raised the energy at typical from 1.11 to 1.18 pJ, so they stay small.
- To pull the positive pulse earlier at fast_cold we widened the at2 inverter to 2.5/5 um. In the block testbench the gate skew (NG start less PG start) went from 6.2 to 13.4 ps at typical and to 20.5 and 21.8 ps at slow_hot and slow_cold, and NG narrowed to 0.77 and 0.71 of the stage there, with its peak into 25 ohm down to -79.8 and -69.3 mV. Widening the pass gate's inverter side also made ab2 and so an later. We kept the 2/4 um inverter. From the runs above, the switched source's own positive-less-negative delay is about 10 ps at typical and slow_hot but 15 ps at fast_cold, while the gate skew shrinks at the fast corners, so no single gate trim fits every corner.
- In the whole transmitter at slow_hot the taps whose EN or POL had changed 1 ns before fired at 33 mV and 14.6 mV, while the others gave 73 to 76 mV. The enable decode was built from 0.5 um devices and drove the 48 um enable PMOS of the PG start step, so the enable nets took about a nanosecond to settle. The NAND3 now has 3 um NMOS and 1 um PMOS, and the inverters 2 um NMOS under 3 um PMOS.

Release 0.1's generator formed the pulse from at, dn and the enable in a NAND3 (NOR3) and passed it through four fan-out-two inverters. No pulse reached PG or NG at slow_hot's 100 ps setting, the width was 104% (PG) and 91% (NG) of the stage at fast_cold, and ten generators leaked 4.07 uA at fast_hot.
