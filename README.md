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

Release 0.2 stands, with the repairs of its review: every lobe of the doublet judged in the PRBS
rows, the wake-up judged against the awake state and after a short power-down, and the single-tap
peak taken on every tap alone. CI takes 104 minutes on two cores, over its budget of 100 (listed
in `signoff/pending`). Every block is a transistor schematic except the delay line, which is
drawn by a Magic Tcl script (`layout/`), passes DRC and LVS in its own configuration
(`signoff/delay_line.toml`) and is simulated as extracted in every bench of the transmitter.
Every bench runs at its corner's 100 ps setting from the committed tuning table
(`benches/tuning.inc`, `make tune`). Only `SIGNOFF PASS` from `signoff run` is signed off. Until
then every row that is not met, and every part of the specification not built yet, stands in
`signoff/pending` with its reason, and CI prints that list.

The macro has no feedback amplifier and no self-biased block. The bias mirror starts from the
bench's IREF, and its start-up after power-down is the wake-up row.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| VTERM | supply | VDD/2 | line termination supply |
| TRIG | input | CMOS | trigger at the pulse rate, at most 250 MHz at 50% duty (2.0 ns low), high for at least 1.0 ns (the PRBS benches run 200 MHz with 1.0 ns high). At slow_hot that rate in PPM with every tap enabled gave no slot error, while 500 MHz (1.0 ns low, the splitter's own limit) lost 18 of 32 symbols, because the impulse generators do not recover within the shorter low time (doc/notes/top_level.md) |
| DATA | input | CMOS | baseband bit, changes after the rising TRIG edge |
| MODE | input | CMOS | low for OOK, high for binary PPM |
| GATE | input | CMOS | trigger enable |
| PD | input | CMOS | power-down, active high; held high while the supply comes up and released once it is steady |
| EN1 to EN10, POL1 to POL10 | input | CMOS, static | tap enable and polarity (high is a positive pulse) |
| IREF | input | 50 uA into the pin | amplitude reference; the pin sits at least 0.35 V below VDD |
| VTUNE | input | 0 to VDD | tap spacing, set to each corner's 100 ps value |
| VPPM | input | 0 to VDD | PPM offset |
| OUT | output | VTERM + 116 to 121 mV or - 98 to 107 mV from one tap, + 173 or - 158 mV with every tap of one sign (typical) | line output into the 50 ohm antenna; one tap reaches + 140 and - 126 mV at fast_cold (Results) |

## Power-down and power-up

With PD high the sources are off, the IREF path is open, the starving gates are clamped and TRIG is
blocked at the first gate, so the macro draws only leakage. When PD falls, the bias mirror and the
delay line boost their rails for about 40 ns, and the output comes within 5% of its awake
amplitude within the wake-up time given under Results.

PD must be held high while the supply comes up and released once the supply is steady. The
wake-up time applies from that release. If PD is low through power-up, the MIM capacitor between
VDD and the delay line's VBPD rail drags VBPD up with the supply, and the boosts, which run only
after a PD release, do not help it back down. The PMOS starvers then cannot pass the falling
trigger edge until VBPD has settled on the replica's small current, so the first full pulses come
later than the wake-up time.

## Results

Figures of `signoff run signoff/artpulse.toml` in the two-core `.ci/run` of a fresh clone of
commit 183b185 (doc/notes/ci_time.md), with the delay line extracted from its layout and every
other block as a schematic, each corner at its 100 ps setting from `benches/tuning.inc`. Nothing
here comes from the model, which does not exist yet.

| row | limit | typical | slow_hot | slow_cold | fast_cold | fast_hot | bench |
|---|---|---|---|---|---|---|---|
| OOK slot errors, 32-bit PRBS, every lobe judged | 0 | 0 | 0 | 0 | 0 | 0 | `prbs_ook` |
| PPM slot errors, 32-bit PRBS, every lobe judged | 0 | 0 | 0 | 0 | 0 | 0 | `prbs_ppm` |
| OOK slot errors at VPPM = 0, counted at TOUT | 0 | 0 | | 0 | | | `ook_vppm_zero` |
| PPM offset at VPPM = 0.54 V (ps) |  | 292 | 491 | 493 | 200 | 219 | `prbs_ppm` |
| doublet lobes, late slot against early | at most 3% | 4.41 | 2.67 | 1.62 | 6.56 | 8.16 | `prbs_ppm` |
| mean tap spacing (extracted delay line, ps) | 98 to 102 | 99.87 | 99.90 | 99.82 | 100.08 | 100.40 | `tap_timing` |
| VTUNE distance from the nearer rail (V) | at least 0 | 0.477 | 0.458 | 0.456 | 0.420 | 0.382 | `tap_timing` |
| impulse FWHM, widest of every tap alone in each polarity (ps) | at most 150 | 115.2 | 116.4 | 90.5 | 111.7 | 121.8 | `impulse` |
| single-tap peak, smallest of every tap alone in each polarity (mV) | at least 80 | 97.7 | 80.9 | 80.5 | 108.3 | 102.3 | `impulse` |
| tap 10 over tap 1 | at most 1.2 | 1.08 | 1.03 | 0.97 | 1.16 | 1.19 | `impulse` |
| switch-gate pulse over the spacing | at least 0.6 | 1.41 to 1.43 | 1.65 to 1.74 | 1.52 to 1.54 | 1.19 to 1.23 | 1.18 to 1.29 | `impulse` |
| VDD less the IREF pin (V) | at least 0.35 | 0.709 | 0.549 | 0.520 | 0.864 | 0.894 | `impulse` |
| TRIG-to-pulse delay, positive less negative (ps) | at most 10 at typical | 4.7 | 9.2 | 11.1 | 4.6 | 1.7 | `polarity` at typical, `impulse` elsewhere |
| power-down supply current (uA) | at most 2 | 0.098 | 0.110 | 0.004 | 0.160 | 5.865 | `powerdown` |
| wake-up against the awake peaks (ns) | at most 100 | 42.7 | 53.0 | 53.0 | 92.5 | 42.5 | `wakeup` |
| wake-up after a 30 ns power-down (ns) | at most 100 | | | 52.9 | | not settled | `wakeup_short` |
| spacing sigma, 30 parts at typical (ps) | at most 5 | 1.26 to 4.24 | | | | | `tap_mismatch` |

The impulse bench fires each of the ten taps alone in each polarity. The smallest single-tap
peaks are negative pulses at the slow corners (tap 2 at slow_hot, tap 10 at slow_cold), within
1.2% of the row, and every positive pulse at slow_hot reads at least 82.0 mV. One tap alone at
typical gives +115.8 to +120.7 mV and -97.7 to -107.0 mV, and at fast_cold up to +139.9 and
-125.7 mV. With every tap of one sign the output reaches +173.2 mV and -157.7 mV at typical (a
copy of the energy bench that also saves OUT, run at reltol 1e-4 with a 20 ps step limit on the
cells of 0e82016). The power-down current misses at fast_hot, and after a 30 ns power-down at
fast_hot the positive lobe is still 5.92% under its awake peak (133.8 against 142.2 mV) at the
end of the run, because the bias mirror's VBP creeps back after the start-up boost. The doublet's
lobes differ between the PPM slots by up to 8.2% on the PRBS decks, which is the decks' numerical
error at reltol 1e-3: at tighter settings both slots give the same edge into the line and lobes
within 0.08% (doc/notes/ppm_splitter.md). Tap 10 over tap 1 holds with little margin at fast_hot,
and the wake-up band at fast_cold, whose negative lobes settle 2.9 to 5.7% above the awake
reference, so that two of them fall outside the 5% band and the wake-up reads 92.5 ns. The energy
per OOK pulse is 24.63 pJ at typical against 20 pJ (all taps positive, 23.41 pJ of it from VDD
and 1.22 pJ from the IREF supply; all negative 19.42 pJ). The delay line alone gives a spacing
sigma of 1.06 to 2.33 ps over 30 parts (`make mc-delay_line`), and the drawn delay line passes
DRC and LVS, with its stage at VTUNE = VDD taking 87.3 ps at slow_hot as extracted (`signoff run
signoff/delay_line.toml`, row at most 90 ps). The crossings of the ranges (fast and hot at the
low supply, the passives against the transistors, and slow transistors at the high supply) are in
doc/notes/crossings.md. Every open row and item, with its best figure, is in `signoff/pending`.

![Output of the PRBS benches at typical](doc/plots/prbs_typical.png)

The plot shows the output of both PRBS benches at typical over eight trigger periods, from
`make prbs` (`benches/plot.tcl`) in the fresh clone of fd53240 on 2026-12-21.

![The drawn delay line](doc/plots/delay_line_layout.png)

The drawn delay line, from `make layout-plot`: eleven stage columns with the starvers split
across mirrored columns, dummies at both ends of every row, the bias block and the two MIM
capacitors on the right (doc/notes/layout.md).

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
100 ps setting and rewrites `benches/tuning.inc`, `make nodeset` rewrites the operating-point
guesses in `benches/nodeset.inc` after a change of a cell's nets, `make crossings` runs the crossings of the
ranges with their own VTUNE, `make rate RATE=250mhz CORNER=slow_hot` runs PPM at a high trigger
rate with every tap enabled, `make mc-delay_line` and `make mc-impulse_gen` run 30 fixed-seed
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
