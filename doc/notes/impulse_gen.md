# impulse_gen

The impulse generator turns a rising tap edge A into one low-going pulse on PG or one high-going pulse on NG. Both outputs come from one true and complement pair of A and one of its delayed copy Ad, built the same way. The fast pair is made by an inverter from A (ab), then an inverter from ab for the true copy (at) and an always-on pass gate from ab for the complement (an), so at and an switch together. The delayed copy comes from one starved inverter (sd) on VBND, squared by a static inverter (ad). A second, identical pair from ad gives dt and dn. The skew between the polarities and the pulse width are therefore set by the starved stage and not by differences in gate depth.

PG is NAND(at, dn, enp) followed by four tapered inverters, and NG is NOR(an, dt, ennb) followed by four tapered inverters, so both polarities have the same depth from A. The leading input sits next to the output in each core gate, and the static enable device sits at the rail and is made wider, since its gate never switches. EN and POL are decoded into enp = EN and POL, and ennb = not (EN and not POL).

The width follows the tap spacing because the falling edge of sd is the same edge that sets the delay line's rising stage delay, made by an NMOS starver on the same VBND. The starver here is 2.4/0.4 um against the delay line's 3/0.4 um (see below for why it is not the 3.6/0.4 um of the block bench results). VBPD is not used inside the cell, because a falling A makes no pulse and only the falling edge of sd sets the width.

At rest, and whenever A is low or EN is low, PG is high and NG is low. In power-down VBND at VSS turns the starver off. With A low the starved node sd is held high by its own PMOS switch, so no node floats.

## Ports

| port | direction | notes |
|---|---|---|
| A | input | tap edge, rising edge fires, 8.1 um of gate |
| EN, POL | input | static CMOS, POL high selects PG |
| VBND | input | tuned NMOS starver bias from delay_line |
| VBPD | input | not connected inside the cell |
| PG | output | PMOS switch gate, active low, about 156 fF |
| NG | output | NMOS switch gate, active high, about 72 fF |
| VDD, VSS | supply | |

## Sizes

All lengths are 0.13 um except the starver.

| device | W (um) N / P | reason |
|---|---|---|
| F1, D1 (A to ab, ad to adb) | 2 / 4 | drive the second inverter and the pass gate with its core-gate load |
| F2, D2 (at, dt) | 2 / 4 | |
| F3, D3 pass gate (an, dn) | 3 / 3 | matches the second inverter, sets the PG/NG start skew |
| starved inverter switches | 1.5 / 0.6 | |
| starver | 2.4/0.4 N | sets the width, chosen in the whole transmitter at typical |
| squaring inverter | 1.2 / 3.6 | gives ad about the edge of a tap |
| NAND3 at, dn | 9 / 6 | the three-high stack must pull pgc down inside a 70 ps pulse |
| NAND3 enp | 12 / 0.6 | static |
| NOR3 an, dt | 3 / 6 | |
| NOR3 ennb | 0.6 / 8 | static |
| PG taper PT1 to PT4 | 2/3, 5/10, 12/24, 24/48 | fan-out about two, PT1 PMOS (3 um) left from a width trim |
| NG taper NT1 to NT4 | 1.2/3.2, 3/6, 6/12, 12/24 | fan-out about two, NT1 skewed to trim the NG width |

## Results

The figures in this section were taken with a 3.6/0.4 um starver, before the change described
under "In the whole transmitter". The block bench was not run again with 2.4/0.4 um.

The impulse_gen testbench runs the delay line with VTUNE through 1 kohm and an impulse_gen on every tap. Tap 5 fires PG, tap 6 fires NG, and tap 7 is disabled. PG and NG of taps 5, 6 and 7 each drive a real switched_source, whose bias rails come from ideal sources at its typical operating point and whose LINE sees 25 ohm to VTERM. The slow_hot and fast_cold columns are the same deck with that corner's model sections, supply, temperature and VTUNE, run from the working area. At slow_hot the source bias is that corner's operating point, and at fast_cold the typical one, since only the gate load matters here. Energy is the charge from the generator's own supply times VDD with the static current removed, over the rising tap edge (1.2 to 3.2 ns) and over the whole trigger cycle (0.5 to 5.5 ns).

| figure | typical (0.56 V) | fast_cold (0.49 V) | slow_hot (0.71 V) |
|---|---|---|---|
| tap 5 to tap 6 (ps) | 108.5 | 110.3 | 109.0 |
| A rising to PG falling (ps) | 277.2 | 186.4 | no pulse |
| A rising to NG rising (ps) | 277.1 | 187.0 | no pulse |
| NG less PG start (ps) | -0.2 | 0.6 | |
| PG width at VDD/2 (ps) | 84.7 | 113.7 | |
| NG width at VDD/2 (ps) | 74.5 | 100.1 | |
| PG fall / rise 10-90% (ps) | 35.2 / 36.4 | 27.1 / 25.8 | |
| NG rise / fall 10-90% (ps) | 39.6 / 31.6 | 29.0 / 22.4 | |
| PG low / NG high level (V) | -0.013 / 1.191 | -0.039 / 1.380 | 1.080 / 0.0006 |
| PG firing, rising edge / cycle (pJ) | 0.81 / 0.95 | 1.10 / | |
| NG firing, rising edge / cycle (pJ) | 0.48 / 0.62 | 0.65 / | |

At typical there is no pulse on the falling edge of A (PG stays above 1.1999 V and NG below 25 uV), none on the unselected output, and none from the disabled generator.

In power-down at fast_hot (PD high, TIN low, VTUNE at 0.6 V, EN high, POL alternating), ten impulse generators on their own supply drew 4.07 uA from VDD, averaged over 10 to 20 ns of a transient. VBND sat at 0 V, VBPD at 1.32 V, PG at 1.32 V and NG at 0 V. This was run from the working area.

## Status

The second cut fires both polarities from the rising edge at typical and fast_cold with full-swing gate pulses, and its start skew is within 1 ps at both. It still misses several targets.

- The gate pulse is 84.7 ps (PG) and 74.5 ps (NG) at typical against 65 to 75 ps. A wider starver should narrow it, but the PG pulse collapses to a runt once the width at the core gate falls below about 75 ps (see below), so PG is left wide.
- The edges are 32 to 40 ps at typical against 20 to 30 ps. They meet the target at fast_cold.
- No pulse gets through at slow_hot. At fast_cold the width is 104% (PG) and 91% (NG) of the stage delay, against 60 to 70%. The width does not yet track the spacing, because the internal edges of the tapers are a large part of it.
- A firing costs 0.81 pJ (PG) and 0.48 pJ (NG) over the rising edge at typical, against about 0.4 pJ. The 24/48 um PG driver and its 12/24 um predriver take most of it, next to the 0.22 pJ of the switch gate itself.
- Ten generators leak 4.07 uA in power-down at fast_hot, against 0.5 uA. The off devices of the tapers at rest (the NMOS of PT4 and NT2, the PMOS of PT3 and NT4 and so on) leak about 2.3 nA/um (NMOS) and 3.7 nA/um (PMOS) at fast_hot. A longer NMOS leaks more in this kit (6.4 nA/um at 0.2 um), so only stacking helps the NMOS. A two-high NMOS stack leaks 0.47 nA/um and a two-high PMOS stack 1.0 nA/um. These figures came from single-device operating points at fast_hot in the working area.

The next step is a taper with fewer and stronger stages, or a faster core, so that a 65 ps pulse passes without loss. That would let the starver be widened for the width, and the same margin is what slow_hot needs. Cutting the energy and the leakage both mean a smaller PG driver, and the switch gate itself sets the floor.

## In the whole transmitter

In the top level the pulse turned out to die a little above the typical 100 ps setting. With the
3.6/0.4 um starver the `impulse` bench at typical gave 90.5 mV at VTUNE = 0.56 V, but only
feedthrough at 0.60 V, where the first `tap_timing` search started. A stronger VBND shortens the
width delay until the tapers swallow the pulse. We ran the `impulse` deck at typical with the
starver at three widths (ngspice on copies of the bench's run folder, all other sizes as above):

| starver | VTUNE 0.56 V | VTUNE 0.60 V | VTUNE 0.66 V |
|---|---|---|---|
| 3.6 um | 90.5 mV, FWHM 61.6 ps | no pulse | not run |
| 3.0 um | 97.4 mV, FWHM 96.0 ps | 62.7 mV, FWHM 57.5 ps | not run |
| 2.4 um | 98.7 mV, FWHM 131.4 ps | 97.4 mV, FWHM 100.3 ps | no pulse |
| 1.8 um | 98.8 mV, FWHM 181.4 ps | not run | 97.5 mV, FWHM 100.0 ps |

The peak is the smallest of taps 1 and 10 in both polarities, and the FWHM the widest. The
starver is now 2.4/0.4 um, which keeps the pulse over the widest window around the typical
setting. At slow_hot with VTUNE = 0.71 V neither 2.4 um nor 1.8 um gives a pulse, so the
slow_hot failure is not the width alone.

The cause is that the width delay is a starved inverter with a light load, while the stage it
should track is a starved inverter driving the large static inverter of the delay line, and the
tapers add a fixed delay and edge that do not scale with VTUNE. The fix we expect to work is a
width delay that is a copy of the first half of a delay line stage (the same starver, switches
and static inverter load), so that the width is a fixed share of the stage at every corner, with
shorter tapers. That is left for the corner work.

## Design failures

These are from the first cut.

- The first cut took both Ad and not Ad from one starved inverter through a pass gate, with 0.5 um inverters in front. PG never fired, because at rose so slowly that the starved node fell with it. We made the input inverters larger.
- Squaring the starved ramp with two inverters gave a width floor of about 140 ps, because the end path was three gates longer than the start path. We changed to one starved inverter per polarity feeding the core gate directly, with the PMOS starver for NG.
- The first cut's width was 148 ps (PG) and 112 ps (NG) at a 108 ps stage delay. Widening its starvers made a runt below about 110 to 120 ps, because the taper's edges (60 to 90 ps at typical) swallowed the pulse. It gave no pulse at slow_hot, and its PG width grew to 204 ps at fast_cold.
- The first cut's start skew of 10.8 ps at typical came from its ab pass gate, its energy of 0.60 pJ was measured into 200 fF and 100 fF stand-ins, and its ten generators leaked 2.16 uA at fast_hot.

These are from the second cut, all at typical in the working area unless named.

- A first set of sizes (1/2 um inverters, a 3/0.4 um starver, two-stage tapers of 5/10 and 16/32 um) gave no pulse in a unit bench, where A came through a copy of the tap buffer and the bias was ideal. The internal edges were 50 to 150 ps, so the 74 ps pulse at the core gate never reached full swing. We raised the front-end sizes and went to four-stage tapers with a fan-out of about two.
- In the first netlist the enable decode had an internal node named en, which ngspice reads as the port EN because it ignores case. ennb could not go low, so NG never fired. The internal nodes were renamed.
- A starver of 8/0.4 um made the width at the core gate only 30 ps in the unit bench, and nothing reached PG or NG in the delay line bench.
- With a 4/5 um NAND3 (NMOS/PMOS) PG was still 99.5 ps wide with a 3.05/0.4 um starver in the delay line bench, and with 3.4/0.4 um it collapsed to a runt. The three-high stack could not pull pgc far enough down inside the pulse, and the taper then stretched what got through. A 7/5 um NAND3 passed PG at 3.4/0.4 um (92.5 ps) and nearly lost it at 3.8/0.4 um (PG down to only 0.14 V). The final 9/6 um NAND3 gives 84.7 ps at 3.6/0.4 um. A wider starver with it was not run.
- NG came out about 20 ps wider than PG with equal tapers in the unit bench. We skewed NT1 (1.2/3.2 um) to narrow NG. A stronger skew (1/4 um with NT3 at 4.5/15 um) removed the NG pulse altogether.
