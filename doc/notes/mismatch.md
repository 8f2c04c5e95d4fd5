# Mismatch of the delay line

The specification holds each part's sigma of the nine adjacent tap spacings to 5 ps at the 100 ps setting. The architecture (Budgets) splits that into 2.5 ps in total: 1.6 ps from the stage (starver, switches and static inverter) and 1.0 ps from each tap's path from stage output to switch gate. This note covers the delay line's share, measured on delay_line alone, and the odd-and-even pattern seen in release 0.1's whole-transmitter parts.

## How the kit draws mismatch

The kit's MOS wrappers (sg13_lv_nmos and sg13_lv_pmos) draw four values for every device instance when ngspice expands the wrapper: the threshold shift (3.9 mV um for NMOS, 2.2 mV um for PMOS, over the square root of the gate area), a mobility factor, and W and L with 4 nm and 2 nm of sigma whatever the device's size. The draws come from one generator seeded by `.option seed`, in netlist order. Copies made with m share one draw, so the cell has no m > 1 device. A device with `mm_ok=0` gets no variation, which is how a split run keeps mismatch on one group of devices at a time.

Because the L sigma is absolute, a 0.13 um device keeps 1.5% of current sigma that no width removes. The W sigma matters only below about 1 um.

## Monte Carlo target

`make mc-delay_line` runs `benches/blocks/montecarlo.tcl`, which writes one deck a seed under `build/mc/`, runs at most two ngspice jobs at once on one thread each, and prints each part's sigma, mean spacing and odd-even skew (mean of the odd spacings less the mean of the even ones). The deck is the delay line at typical with the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch), VTUNE through 1 kohm (0.516 V by default, the typical 100 ps setting of release 0.2), TIN driven through 50 ohm with 50 ps edges, and every tap loaded by its own impulse_gen from the xschem netlist (EN and POL high, switch gates loaded with 200 fF and 100 fF). Mismatch is switched off in the impulse generators, so the figure is the delay line's alone. The sigma is the sample standard deviation of the nine spacings between tap rising edges at VDD/2, as in the tap_mismatch bench.

| variable | default | use |
|---|---|---|
| MC_GROUP | all | all, or one group: starver, switch, static, buffer, stage, bias (delay_line); front, width, output (impulse_gen) |
| MC_SAMPLES | 30 | seeds 1 to N |
| MC_JOBS | 2 | ngspice runs at once |
| MC_VTUNE | 0.516 | VTUNE in volts |

`make mc-impulse_gen` runs the same deck with mismatch on the ten impulse generators only and prints, for each part, the sigma over the ten tap paths of the delay from A to the falling PG edge (POL high, first trigger edge) and to the rising NG edge (POL low, second edge).

## Results

All figures are from the schematic, at typical, from `make mc-delay_line` with the group named. The release 0.1 cell was run at VTUNE = 0.558 V, its 100 ps setting. The release 0.2 cell was run at VTUNE = 0.516 V, its own 100 ps setting (109.1 ps a stage from `benches/blocks/delay_tuning.tcl typical search`). The rms is taken over the parts' sigmas.

| cell | mismatch on | seeds | sigma of nine spacings, range over parts (ps) | rms (ps) | odd-even skew, mean and sigma over parts (ps) |
|---|---|---|---|---|---|
| release 0.1 | every device | 30 | 2.38 to 9.20 | 5.43 | -0.21, 4.05 (14 of 30 negative) |
| release 0.1 | tap buffers | 15 | 3.37 to 7.02 | 5.09 | -0.50, 3.82 |
| release 0.1 | starvers | 15 | 1.38 to 2.68 | 2.14 | 0.09, 1.48 |
| release 0.1 | static inverters | 15 | 0.91 to 2.27 | 1.50 | 0.22, 1.31 |
| release 0.1 | starved inverters' switches | 15 | 0.44 to 0.93 | 0.75 | 0.12, 0.38 |
| release 0.2 | every device | 30 | 1.07 to 2.27 | 1.65 | 0.03, 1.36 (11 of 30 negative) |
| release 0.2 | tap buffers | 10 | 0.66 to 1.32 | 0.95 | 0.09, 0.85 |
| release 0.2 | starvers | 10 | 0.58 to 1.09 | 0.80 | 0.06, 0.60 |
| release 0.2 | static inverters | 10 | 0.54 to 1.48 | 1.21 | -0.18, 0.71 |
| release 0.2 | starved inverters' switches | 10 | 0.27 to 0.53 | 0.41 | 0.08, 0.26 |

Release 0.1's tap buffers were the largest term by far. Their first NMOS was 0.3/0.13 um (19.7 mV of threshold sigma) and drove 3 um of gate, so a 1 mV shift moved its tap by 0.14 ps, and the 2/0.13 um PMOS after it, driving one impulse_gen input, moved its tap by 0.52 ps for 1 nm of channel length. Both figures come from a least-squares fit of the 135 spacings of the 15 tap-buffer parts against each part's draws (R2 = 0.79), which were read back from the decks with `@n.xline.xmnta1.nsg13_lv_nmos[delvto]` and the like. In release 0.2 every device on the rising edge has at least 0.5 um2 of gate, the PMOS that drives the tap is three times as wide, and the wide devices have two or four fingers (see the delay_line notes).

## The odd-and-even pattern

In release 0.1's whole-transmitter mismatch run, 8 of the first 11 parts had their odd spacings shorter than their even ones, and part 1 read 110, 117, 105, 119, 100, 114, 107, 113 and 107 ps between its taps. We checked both places where a cause could sit.

The circuit has none. Every stage is the same and non-inverting, so every stage passes the rising trigger the same way, and the nominal part's skew is -0.15 ps. With mismatch, 30 parts of the delay line alone give a skew of -0.21 ps on average with 4.05 ps of sigma, and 14 of them are negative.

The draws have none either. We read the four draws of every delay-line device back from ngspice for 100 seeds of the delay line alone and for 60 seeds of the whole transmitter's tap_mismatch netlist (parse only, no analysis). For each of the 40 pairs of device group and parameter, the mean over seeds of the odd stages' average less the even stages' average lay within 2.3 standard errors of zero, the correlation between neighbouring stages matched that of independent values (-0.11 for ten values about their own mean), and the draws of different seeds were uncorrelated (|r| < 0.1 for seeds 1 to 12). The draws follow the netlist order from the seed, one set a device instance.

The pattern is the signature of tap-path mismatch. A slow tap lengthens the spacing before it and shortens the one after, so one tap's offset shows up in two neighbouring spacings with opposite signs, and a handful of large offsets looks like alternation. In the whole transmitter at seed 1, the thresholds of the tap buffers' first NMOS were drawn at +15.5, -11.8, +19.0, -15.1, +11.6, -23.8, -5.3, -5.0, +33.2 and -0.8 mV for taps 1 to 10. With the fitted sensitivities, the tap buffers alone predict an odd-even skew of -7.3 ps for part 1 (measured about -10 ps, with the stages and the impulse generators on top), and spacing offsets of -0.6, +5.1, -7.1, +4.3, -5.2, +4.4, -0.8, +2.3 and -2.7 ps, which follow the measured ones (-0.8, +6.2, -5.8, +8.2, -10.8, +3.2, -3.8, +2.2 and -3.8 ps about their mean). The same prediction is negative for 8 of seeds 1 to 11 and for 30 of seeds 1 to 60 (mean -0.53 ps). So the lean of the first 11 parts is how their draws happened to fall, and it disappears over more seeds. The impulse generators' paths add to the same alternation, since they also sit between a stage and the output.

A fixed-seed run of 30 parts therefore does not average the pattern out, and the cure is the one for the sigma itself: smaller tap-path mismatch. In release 0.2 the delay line alone reads 0.03 ps of mean skew with 1.36 ps of sigma.

Against the budget, the stage's three groups add to 1.51 ps in quadrature (starvers 0.80, static inverters 1.21, switches 0.41 ps) against 1.6 ps, and the tap buffers give 0.95 ps against the 1.0 ps for each tap's whole path, which leaves little for the impulse generator's front end and output stage. The static inverters are now the largest stage term. Their 0.13 um channels keep 1.5% of length sigma, so a longer channel there is the next lever, at a cost in speed at slow_hot. Every one of the 30 parts of the delay line alone is under 2.3 ps.

## impulse_gen alone

`make mc-impulse_gen MC_SAMPLES=10 MC_VTUNE=0.516` was run on the impulse_gen of release 0.1 (the cell is being redesigned), driven by the release 0.2 delay line without mismatch. The spread is taken over the ten tap paths of one part, from A at VDD/2 to PG or NG at VDD/2.

| seeds | A to PG, sigma over paths (ps) | A to PG, mean (ps) | A to NG, sigma over paths (ps) | A to NG, mean (ps) |
|---|---|---|---|---|
| 10 | 2.03 to 3.55 | 264.6 to 268.2 | 1.45 to 3.26 | 268.4 to 269.8 |

A path sigma of 2.9 ps gives about 4 ps of spacing sigma, since each spacing takes the difference of two paths, so the release 0.1 impulse generator alone would use most of the 5 ps row.
