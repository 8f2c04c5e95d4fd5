# ppm_splitter

## Design

The splitter turns the bench trigger into one rising edge per period at TOUT. That edge comes either at the early slot or at the late slot, which is 300 ps later. All of the cell's logic is built from transistors in the one schematic. No standard cells are used, so the netlist needs nothing but the kit's MOS models.

| port | direction | use |
|---|---|---|
| TRIG | input | trigger clock at the pulse rate, up to 500 MHz |
| DATA | input | baseband bit, changes after the rising TRIG edge |
| MODE | input | low for OOK, high for binary PPM |
| GATE | input | trigger enable |
| PD | input | power-down, active high |
| VPPM | input | offset tuning, 0 to VDD, drives one gate only |
| TOUT | output | delay line trigger |
| VDD, VSS | supply | core supply |

The signal path is as follows:

- **Input gate.** TRIG enters a NAND with the inverted PD and then an inverter, which gives the early trigger. PD blocks TRIG at this first gate. GATE does not act here.
- **Offset delay.** Two current-starved inverters, each followed by a static inverter, turn the early trigger into the late trigger. Both edges are starved. A diode pair sets the starving gates `vbp` and `vbn`. The pair's current is the sum of a fixed part (MNFIX, whose gate is at VDD while awake) and a part set by VPPM (MNVPPM). Because of the fixed part, the late trigger keeps toggling when VPPM is tied to VSS.
- **Select and retiming.** We compute the two slot selects from DATA, MODE and GATE before the flops. The early select is GATE and (MODE xor DATA). The late select is GATE and MODE and DATA. Two master-slave transmission-gate flops retime the selects on the falling edge of the late trigger. At that moment both mux inputs are low, so a select can never change while the input it enables is high. With this arrangement the retiming delay is the clock-to-Q delay alone, because no select logic follows the flops.
- **Mux and driver.** A NAND per slot and a NAND combining them form the mux, followed by two inverters that drive TOUT. In both modes the early edge passes through the same NAND, so its delay does not depend on MODE.

GATE is retimed together with DATA, so opening GATE in the middle of a high TRIG can't release a partial or late edge. The first symbol after GATE opens always uses a bit that was retimed at the same edge. A bit presented during period n is retimed at the end of period n and sent on the rising TRIG edge of period n + 1. GATE has the same latency.

### Key sizes

| device | W / L (um) | reason |
|---|---|---|
| MNFIX | 0.5 / 5.8 | about 12 uA at typical, which gives the 420 ps offset at VPPM = 0 |
| MNVPPM | 1 / 1 | brings the offset to 200 ps at VPPM = VDD at typical |
| MPDIO, MPMIR, MPST1S, MPST2S | 4 / 0.5 | the starving PMOS mirrors its diode 1:1 and stays saturated up to the full current |
| MNDIO, MNST1S, MNST2S | 2 / 0.5 | the same on the NMOS side |
| MPST1, MNST1 (and stage 2) | 0.5, 0.3 / 0.13 | small switches keep the starved node capacitance low |
| MPDRV2, MNDRV2 | 4, 2 / 0.13 | 32 ps TOUT rise into the delay line input |
| MPCK, MNCK | 1.5, 0.75 / 0.13 | one inverter from the late trigger to the flop clock, to keep the retiming delay short |

In power-down the bias branch is opened by MNSW. `vbp` is clamped to VDD and `vbn` to VSS. Small pull-ups hold the two starved nodes high, so no node floats. Both flops are cleared through the NAND in their master latch. The late trigger is low in power-down, so the slave is transparent and both selects read 0. TOUT is then held low by the input gate and by the selects.

## Timing rule

The TRIG low time must cover the late falling edge's longest offset, the retiming delay and the select's settling at the mux, or a select is still moving when the next early edge arrives. The high time sets no limit. Exploration decks at VPPM = 0 (the longest offset), 200 MHz PPM and alternating data, not kept in the project, gave the low time at which the last select edge lands on the next early edge:

| corner | late fall after early fall | select settled after late fall | low time needed |
|---|---|---|---|
| typical | 320 ps | 192 ps | 527 ps |
| slow_hot | 562 ps | 323 ps | 895 ps |
| slow_cold | 496 ps | 315 ps | 831 ps |
| fast_cold | 197 ps | 123 ps | 328 ps |
| fast_hot | 246 ps | 131 ps | 388 ps |

slow_hot sets the rule, so the low time must be at least 1.0 ns. The whole transmitter is limited further by the impulse generators' recovery, and the pin table states 250 MHz (top-level notes).

## Results at typical

The block decks run at typical as `make block-NAME`. Each loads TOUT with an inverter of 2 um / 1 um plus 10 fF, which stands in for the delay line input. That inverter sits on its own supply, so the energy figure counts the splitter alone. Every input is driven through 50 ohm with 50 ps edges, and VPPM is driven through 1 kohm.

| figure | value | deck |
|---|---|---|
| slot errors, OOK and PPM, 24 symbols after GATE opens | 0 and 0 | ppm_splitter.sp |
| TOUT rising edges, OOK and PPM | 13 and 24, as expected | ppm_splitter.sp |
| TRIG to TOUT, early slot, OOK and PPM | 216.4 ps and 216.6 ps | ppm_splitter.sp |
| PPM offset at VPPM = 0.54 V | 298.5 ps | ppm_splitter.sp |
| TOUT rise time, 20 to 80% | 31.7 ps | ppm_splitter.sp |
| supply energy per trigger at 200 MHz, OOK and PPM | 0.43 pJ and 0.48 pJ | ppm_splitter.sp |
| slot errors, OOK at VPPM = 0, 16 symbols | 0 (8 edges for 8 ones) | ppm_splitter_vppm0.sp |
| slot errors, PPM at 500 MHz with 1.0 ns low time, 25 symbols | 0 | ppm_splitter_500mhz.sp |
| PPM offset at 500 MHz | 302.6 ps | ppm_splitter_500mhz.sp |

Every block deck counts the rising TOUT edges in each slot of each period against the data, and alternating data moves the select from 0 to 1 in every other period, which is the case in which a select retimed on the early falling edge would release a spurious edge. In `ppm_splitter.sp` GATE rises 1 ns into the TRIG high time of the period whose bit is the first 0 after four ones, and no edge, short or late, appears before the following symbol.

## Both slots at the line input

Both slots pass the same mux NAND and driver into the delay line. The PRBS runs read the late slot's positive lobe 4.5% above the early slot's at typical and 8.2% above it at fast_hot (`prbs_ppm`, cells of a175566), so we traced it on a copy of `prbs_ppm` cut to seven symbols (each slot with DATA moving during its pulse and with DATA still), with TOUT, the mux nodes, taps 1 to 3 and their switch gates saved. At reltol 1e-4, trtol 7 and a 20 ps step limit the two slots agree: TOUT rises in 45.4 ps (early) and 45.3 to 45.6 ps (late) at typical and 33.2 to 33.4 ps in both at fast_hot, tap 1 follows TOUT within 1 ps of the same delay, the first spacing is within 0.5 ps, and the positive lobes' medians are 129.55 and 129.56 mV at typical and 140.57 and 140.68 mV at fast_hot.

At the PRBS decks' settings (reltol 1e-3, trtol 12, 100 ps step limit) the same copy gave a TOUT rise of 58.6 ps in the early slot against 50.5 to 79.4 ps in the late one at typical, a first spacing 5 to 12 ps shorter in the late slot, and positive lobes of 117.1 against 122.4 mV. So the difference comes from where the solver's time steps fall, not from the splitter, which was not changed. A whole copy of `prbs_ppm` at the tight settings read the slots 0.04% apart at typical and 0.08% at fast_hot, but took 172,402 and 167,110 iterations against 38,495 for the deck, which CI cannot afford, so the row `ppm_slot_lobes` is listed. A 20 ps step limit alone left 2.6% at typical for 22% more iterations. The lobe areas, which do not depend on where a step falls, differ by 0.7 to 2.4% between the slots on the decks as they stand.

## Offset range

These figures are the late slot minus the early slot at TOUT, at 200 MHz, from the exploration decks. The stretch goal is 200 ps or less at VPPM = VDD and 400 ps or more at VPPM = 0.

| corner | VPPM = 0 | VPPM = VDD | early TRIG to TOUT |
|---|---|---|---|
| typical | 421 ps | 201 ps | 215 ps |
| slow_hot | 758 ps | 335 ps | 336 ps |
| slow_cold | 654 ps | 314 ps | 337 ps |
| fast_cold | 250 ps | 127 ps | 148 ps |
| fast_hot | 316 ps | 145 ps | 159 ps |

At typical the long end is met, and the short end misses by 1 ps (201 ps against 200 ps). The range is not met at the other corners, because both bias currents follow the process and the supply. The slow corners stay above 300 ps at VPPM = VDD, and the fast corners stay below 400 ps at VPPM = 0, so the nominal 300 ps is out of reach at slow_hot, slow_cold and fast_cold. A bias that tracks the process less would be needed to meet the range everywhere.

## Power-down and start-up

In power-down at fast_hot (a transient deck in the run folder, PD high and TRIG stopped) the splitter draws 116 nA, against 217 uA awake. After PD falls the offset bias needs about 2 ns at typical to charge the starving gates, and a trigger that comes earlier loses its late edge, so no edge is sent in the next period and no spurious edge appears either.

## Design failures

- The first bias (1 um mirrors, MNVPPM 0.5/2 um) reached only 278 to 389 ps and flattened above VPPM = 0.8 V, because the starving devices left saturation at high current. Bias and starving devices went to 0.5 um at twice the width, MNVPPM to 1/1 um and MNFIX to 5.8 um long.
- With the select logic after the flops (an XNOR and two NORs) the select settled 620 ps after the late falling edge at slow_hot, which made the low-time rule 1.23 ns. The select logic moved ahead of the flops.
- A NOR as the flop's slave output and a three-inverter clock still took 323 to 347 ps at slow_hot. The flops now clear through the master NAND alone (the slave is transparent whenever the late trigger is low), with a plain inverter out and a one-inverter clock: 192 ps at typical, 323 ps at slow_hot.
- A 2/1 um inverter after the second starved stage loaded the starved node and added about 120 ps to the offset at VPPM = 0. It stays 1/0.5 um.
- The first 500 MHz deck released PD 0.45 ns before the first trigger, and period 1 came out empty (the offset bias needs about 2 ns). The deck waits 3.5 ns.

## Not yet run

The block decks run at typical only. The 500 MHz and GATE-opening cases were not run at the other corners, and there was no mismatch run and no check of metastability when GATE moves close to the retiming edge. OOK at VPPM = 0 runs at typical and slow_cold with the delay line as load in CI (bench `ook_vppm_zero`).
