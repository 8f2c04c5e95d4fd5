# artpulse

artpulse is a hard macro on IHP SG13G2 for an impulse-radio UWB transmitter: a 10-tap, 10 GS/s
dual-polarity distributed waveform generator. A slow trigger runs down a current-starved delay
line. Each of the ten taps fires a NAND/NOR impulse generator, which switches a cascoded 4 mA
current source for about 100 ps. The sources inject straight into a ten-section lumped 50 ohm line,
terminated at both ends, so the output is the sum of ten programmable impulses spaced 100 ps
apart. Binary PPM and OOK act on the trigger before it enters the line. Every device is sg13_lv
MOS on one 1.08 to 1.32 V supply, rated from -40 to 85 C.

```
 TRIG DATA MODE GATE          VTUNE              IREF   PD
   |    |    |    |             |                  |     |
 +-v----v----v----v---+   +-----v--------------+  +v-----v-----+
 | ppm_splitter       |-->| delay_line         |  | bias_mirror|--VBN VBNC VBP VBPC--+
 +--------------------+   +--+--+--- ... ---+--+  +------------+                     |
                          tap1 tap2       tap10 --VBND VBPD--+                       |
                             |  |            |               v                       |
                     impulse_gen x10 (EN, POL)  ------>  switched_source x10 <-------+
                                                              |  |      |
   VTERM--[50 ohm]--FAR--L--T1--L--T2 ... L--T10--L--OUT--[50 ohm antenna]--VTERM
```

The far termination sits at the tap 1 end and the output at the tap 10 end, so a pulse and the
trigger travel the same way and the spacing at the output is the stage delay less one line
section (about 9 ps).

## Status

This is release 0.1: every block is a first-cut transistor schematic, and the whole transmitter
is checked at the typical corner. Only `SIGNOFF PASS` from `signoff run` is signed off. Until
then every row that is not met, and every part of the specification not built yet, stands in
`signoff/pending` with its reason, and CI prints that list.

The macro has no feedback amplifier and no self-biased block. The bias mirror starts from the
bench's IREF, and its start-up after power-down is the wake-up row.

## Results

Figures of the schematic (every leaf cell as transistors, the line with ideal inductors, estimated
wire loads), as printed by `signoff sim` (`make sim BENCH=NAME CORNER=CORNER`) or by the first
`make check` on this release's cells. Nothing here comes from an extracted layout or from the
model, neither of which exists yet. VTUNE is 0.56 V and VPPM 0.54 V at every corner unless the
row says otherwise, so away from typical the taps are not at the 100 ps setting. CI prints the
same figures for every corner in its `signoff run`.

| row | limit | typical | other corners run | bench |
|---|---|---|---|---|
| OOK slot errors, 32-bit PRBS | 0 | 0 | 0 at the other four | `prbs_ook` |
| PPM slot errors, 32-bit PRBS | 0 | 0 (offset 297 ps) | 0 at the other four (offset 187 to 492 ps) | `prbs_ppm` |
| OOK slot errors with VPPM at 0 V | 0 | 0 | | `prbs_ook` |
| mean tap spacing after tuning | 98 to 102 ps | 99.95 ps at VTUNE = 0.558 V | no figure at slow_cold and slow_hot, where a pulse could not be timed | `tap_timing` |
| spacing sigma, one part | at most 5 ps | 0.71 ps without mismatch, 4.0 to 13.6 ps in 28 of 30 mismatch samples (4 under 5 ps) | | `tap_timing`, `tap_mismatch` |
| impulse FWHM, widest of taps 1 and 10 | at most 150 ps | 131 ps | 93.6 ps fast_cold, 98.4 ps fast_hot, 177 ps slow_hot, 226 ps slow_cold | `impulse` |
| single-tap peak, smallest | at least 80 mV | 98.7 mV | 111.6 mV fast_cold, 104.0 mV fast_hot, 79.9 mV slow_hot, 56.4 mV slow_cold | `impulse` |
| TRIG-to-pulse delay, positive less negative | at most 10 ps | 5.6 ps | 14.6 ps fast_cold, 11.5 ps fast_hot, 1.6 ps slow_hot, 5.6 ps slow_cold | `impulse` |
| energy per OOK pulse at 100 MHz, all taps | at most 20 pJ | 19.6 pJ | | `energy` |
| power-down supply current | at most 2 uA | | 6.2 uA fast_hot, 0.15 uA fast_cold, 0.12 uA slow_hot, 0.004 uA slow_cold | `powerdown` |
| wake-up to within 5% | at most 100 ns | 62.9 ns (a run before the impulse width starver was narrowed to 2.4 um) | 73.4 ns slow_hot, 132 ns slow_cold | `wakeup` |
| PPM offset at VPPM = VDD and 0 V (stretch) | 200 ps or less, 400 ps or more | 204.6 ps, 420.6 ps | | `ppm_range` |

![Output of the PRBS benches at typical](doc/plots/prbs_typical.png)

The plot shows the output of both PRBS benches at typical over eight trigger periods, from
`make prbs` (`benches/plot.tcl`) with the decks at reltol 1e-4. The decks now run at reltol
1e-3 to save time (`doc/notes/top_level.md`), and gave the same slot check.

The energy counts the net energy from VDD and VTERM and the IREF supply, per pulse over ten
pulses: 21.9 pJ from VDD, -3.5 pJ from VTERM (which takes back the positive pulses' current) and
1.2 pJ from IREF. It has little margin at typical. The rows that are not met at every corner stand in `signoff/pending`.

## Using it

The project needs the `signoff` command (the sign-off tool installed on this machine), ngspice 45,
xschem, Magic, netgen, KLayout, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. On a fresh machine:

```
make prbs            # the whole transmitter with a 32-bit PRBS in OOK and PPM at typical,
                     # printing the slot check and writing build/plots/prbs_typical.png
make check           # the tests: measurement scripts, netlists, layout, signoff run on every
                     # configuration (see doc/notes/ci_time.md for its length)
```

`make sim BENCH=impulse CORNER=slow_hot` runs one bench at one corner, and `make block-NAME` runs a
block testbench from `benches/blocks/` at typical. Outside CI, `make tune` finds each corner's
100 ps setting and rewrites `benches/tuning.inc`, `make crossings` runs the crossings of the
ranges with their own VTUNE, `make mc-delay_line` and `make mc-impulse_gen` run 30 fixed-seed
Monte Carlo parts of one block alone, and `make layout` draws the delay line into `build/layout/`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted into `build/xschem/` |
| `layout/` | the Magic Tcl script that draws the delay line |
| `spice/` | the line (`line10`) and the top level (`artpulse`, the core `artpulse_core` and the line) with estimated wire loads |
| `benches/` | ngspice testbenches of the specification's rows, their Tcl measurements, the tuning table and its search |
| `benches/blocks/` | block testbenches and the Monte Carlo script, run by hand |
| `tests/` | tests of the measurement scripts (`tclsh tests/run.tcl`), their inputs, and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | design review table, design notes and plots |
