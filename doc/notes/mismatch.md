# Mismatch of the delay line

The specification holds each part's sigma of the nine adjacent tap spacings to 5 ps at the 100 ps setting. The architecture (Budgets) splits that into 2.5 ps in total: 1.6 ps from the stage (starver, switches and static inverter) and 1.0 ps from each tap's path from stage output to switch gate. This note covers the delay line's share, measured on delay_line alone, and the odd-and-even pattern seen in release 0.1's whole-transmitter parts.

## How the kit draws mismatch

The kit's MOS wrappers (sg13_lv_nmos and sg13_lv_pmos) draw four values for every device instance when ngspice expands the wrapper: the threshold shift (3.9 mV um for NMOS, 2.2 mV um for PMOS, over the square root of the gate area), a mobility factor, and W and L with 4 nm and 2 nm of sigma whatever the device's size. The draws come from one generator seeded by `.option seed`, in netlist order. Copies made with m share one draw, so the cell has no m > 1 device. A device with `mm_ok=0` gets no draw, which is how a split run keeps mismatch on one group of devices at a time.

Because the L sigma is absolute, a 0.13 um device keeps 1.5% of current sigma that no width removes. The W sigma matters only below about 1 um.

## Monte Carlo target

`make mc-delay_line` runs `benches/blocks/montecarlo.tcl`, which writes one deck a seed under `build/mc/`, runs at most two ngspice jobs at once on one thread each, and prints each part's sigma, mean spacing and odd-even skew (mean of the odd spacings less the mean of the even ones). The deck is the delay line at typical with the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch), VTUNE at 0.558 V through 1 kohm, TIN driven through 50 ohm with 50 ps edges, and every tap loaded by its own impulse_gen from the xschem netlist (EN and POL high, switch gates loaded with 200 fF and 100 fF). Mismatch is switched off in the impulse generators, so the figure is the delay line's alone. The sigma is the sample standard deviation of the nine spacings between tap rising edges at VDD/2, as in the tap_mismatch bench.

| variable | default | use |
|---|---|---|
| MC_GROUP | all | all, or one group: starver, switch, static, buffer, stage, bias (delay_line); front, width, output (impulse_gen) |
| MC_SAMPLES | 30 | seeds 1 to N |
| MC_JOBS | 2 | ngspice runs at once |

`make mc-impulse_gen` runs the same deck with mismatch on the ten impulse generators only and prints, for each part, the sigma over the ten tap paths of the delay from A to the falling PG edge (POL high, first trigger edge) and to the rising NG edge (POL low, second edge).

## Results
