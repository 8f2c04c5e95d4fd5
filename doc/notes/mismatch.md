# Mismatch of the delay line

Each part's sigma of the nine adjacent tap spacings must stay under 5 ps at the 100 ps setting. The budget is 2.5 ps in total: 1.6 ps from the stage (starver, switches and static inverter) and 1.0 ps from each tap's path from stage output to switch gate.

## How the kit draws mismatch

The kit's sg13_lv wrappers draw four values for every device instance: a threshold shift (3.9 mV um for NMOS, 2.2 mV um for PMOS, over the square root of the gate area), a mobility factor, and W and L with 4 nm and 2 nm of sigma whatever the device's size. The draws come from one generator seeded by `.option seed`, in netlist order, one set an instance. Copies made with m share one draw, so the cells have no m > 1 device, and a device with `mm_ok=0` gets no variation, which is how a split run keeps mismatch on one group at a time. Because the L sigma is absolute, a 0.13 um device keeps 1.5% of current sigma that no width removes.

## Monte Carlo targets

`make mc-delay_line` (benches/blocks/montecarlo.tcl) writes one deck a seed under build/mc/, runs at most two jobs at once, and prints each part's sigma, mean spacing and odd-even skew. The deck is the delay line at typical with the kit's mismatch sections, VTUNE through 1 kohm, TIN through 50 ohm, and every tap loaded by an impulse_gen without mismatch. MC_GROUP picks one group (starver, switch, static, buffer, stage, bias), MC_SAMPLES the seeds 1 to N, MC_VTUNE the tuning voltage. `make mc-impulse_gen` puts the mismatch on the generators instead and prints the sigma over the ten paths from A to PG and to NG (it needs the generator's PD port in the script's wrapper, see the impulse_gen notes).

## Results

Schematic, typical, each cell at its own 100 ps setting (release 0.1 at 0.558 V, release 0.2's first pass at 0.516 V), rms over the parts' sigmas:

| cell | mismatch on | seeds | sigma range (ps) | rms (ps) |
|---|---|---|---|---|
| release 0.1 | every device | 30 | 2.38 to 9.20 | 5.43 |
| release 0.1 | tap buffers | 15 | 3.37 to 7.02 | 5.09 |
| release 0.1 | starvers | 15 | 1.38 to 2.68 | 2.14 |
| release 0.1 | static inverters | 15 | 0.91 to 2.27 | 1.50 |
| release 0.2 | every device | 30 | 1.07 to 2.27 | 1.65 |
| release 0.2 | tap buffers | 10 | 0.66 to 1.32 | 0.95 |
| release 0.2 | starvers | 10 | 0.58 to 1.09 | 0.80 |
| release 0.2 | static inverters | 10 | 0.54 to 1.48 | 1.21 |
| release 0.2 | switches | 10 | 0.27 to 0.53 | 0.41 |

Release 0.1's tap buffers were the largest term by far. A fit of the 135 spacings of its 15 tap-buffer parts against each part's draws (R2 = 0.79, draws read back with `@n.xline.xmnta1.nsg13_lv_nmos[delvto]` and the like) gave 0.14 ps per mV on the 0.3 um first NMOS and 0.52 ps per nm of length on the 2 um PMOS that drives the tap. In release 0.2 every rising-edge device has at least 0.5 um2 and the tap-driving PMOS is wider. The stage's groups now add to 1.51 ps in quadrature against 1.6 ps, and the tap buffers give 0.95 ps of the 1.0 ps for the whole tap path. The static inverters are the largest stage term, and a longer channel there is the next lever, at a cost in speed at slow_hot. The stage at 0.8 of that size reads 1.06 to 2.33 ps (rms 1.67 ps) over 30 parts.

On the whole transmitter the extracted core reads 1.26 to 4.36 ps over 30 parts (tap_mismatch, CI run of fd53240), because each tap's impulse generator path has about 1.5 ps of delay sigma of its own, about 2.1 ps on a spacing (impulse_gen notes).

## The odd-and-even pattern

In release 0.1's whole-transmitter run, 8 of the first 11 parts had their odd spacings shorter than their even ones. Neither the circuit (nominal skew -0.15 ps, and -0.21 ps on average with 4.05 ps of sigma over 30 parts of the line alone) nor the draws (read back for 100 seeds of the line and 60 of the transmitter, with no odd-even bias and no correlation between neighbours or seeds) cause it. It is the signature of tap-path mismatch: a slow tap lengthens the spacing before it and shortens the one after. At seed 1 the tap buffers' drawn thresholds, with the fitted sensitivities, predict an odd-even skew of -7.3 ps (measured about -10 ps) and spacing offsets that follow the measured ones, and the same prediction is negative for 8 of seeds 1 to 11 and 30 of seeds 1 to 60. So the lean of the first parts is how their draws fell, and the cure is smaller tap-path mismatch. Release 0.2's line alone reads 0.03 ps of mean skew with 1.36 ps of sigma.
