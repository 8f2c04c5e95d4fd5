# delay_line layout

The delay line is drawn by `layout/delay_line.tcl`, which batch Magic runs with the kit's rcfile
(`make layout`). Every transistor and all three MIM capacitors come from the kit's generators, and the
script draws only wiring, taps, well and labels. It reads every device size from the schematic's
netlist (`build/xschem/delay_line.spice`), so a resize there redraws the cell. Widths, lengths
and finger counts follow the netlist. Starvers need 2 or 4 fingers, logic devices at most 2, and
every stage must match stage 1, otherwise the script stops with a message. The connections of the
bias block are drawn by hand in the script's bias section, so moving a clamp to the other rail
needs an edit there, and LVS will refuse the old drawing until it is made.

The cell is 230.3 x 31.5 um (7243 um2), of which the bias block and the three MIM capacitors
(the two 20 x 20 um rail capacitors and the 17 x 17 um boost timer) take the right 111 um.

![delay_line layout](../plots/delay_line_layout.png)

## Floor plan

The eleven stages (ten taps and the dummy stage 11) stand side by side in columns at a 10.1 um
pitch, stage 1 on the left. A column holds one stage's logic and two starver halves, and the rows
run across the whole array:

| row, bottom to top | y (um) | contents |
|---|---|---|
| VBND bar | 0.20 to 0.46 | Metal1 on every NMOS starver gate contact |
| NMOS starvers | 0.60 to 4.60 | two 2-finger halves a column, the NMOS replica in column 6 |
| VSS rail | 5.10 to 6.10 | Metal1 over a p+ substrate tap |
| lower logic row | 6.50 to 10.45 | switch NMOS on its own source strap, static NMOS, both tap buffer NMOS |
| gate gap | 10.45 to 12.83 | poly links from each NMOS gate to the PMOS gate above, three routing lines |
| upper logic row | 12.83 to 19.39 | keeper, switch PMOS on its source strap, static PMOS, both tap buffer PMOS |
| VDD rail | 19.75 to 20.75 | Metal1 over an n+ well tap |
| PMOS starvers | 21.25 to 30.85 | two 2-finger halves a column, the PMOS replica in column 6 |
| VBPD bar | 30.99 to 31.25 | Metal1 on every PMOS starver gate contact |

The NMOS and PMOS of each inverter sit one above the other with their gates joined in poly across
the gap, and their drains joined by a Metal2 line. In the gap, the line nearest the NMOS row (y1)
takes each drain to the next inverter's gate, the middle line (y2) carries the static output to
the next column in Metal3, and the top line (y3) carries PDB to every keeper in Metal3. Metal1 is
used for device straps, rails and bars, Metal2 runs vertically and Metal3 horizontally. Metal5 and
TopMetal1 appear only at the capacitors.

To the right of the array sits the bias block, and then the capacitors. CBND's top plate reaches
the VBND bar through a TopMetal1 strap and a via stack, CBPD's top plate goes to the VDD rail the
same way beside it, and the timer capacitor CT takes T from a Metal3 line on y2.

## Bias block

The bias block is a row of slots, each an NMOS in the lower logic row and a PMOS above it with
their gates joined in poly, where either device may be missing. From left to right:

| slot | NMOS | PMOS | gate |
|---|---|---|---|
| LOAD | MNDUMMY | MPDUMMY | tap 11 |
| PDINV | MNPD | MPPD | PD |
| CLAMPN | MNCLAMP | MPTUNE (8 fingers) | PD |
| TUNEN | MNTUNE | MPCLAMP | PDB |
| TSW | MNTS | MPT | PDB |
| NANDA | MNN1 | MPN1 | T |
| NANDB | MNN2 | MPN2 | PDB |
| INV | MNV | MPV | BOOSTB |
| INV2 | MNV2 | MPV2 | BOOST |
| GCL | | MPGC | BOOST |
| GTG | MNGP | MPGP | BOOST and BOOSTP, not joined |
| SWN | MNBS | | BOOST |
| SWP | | MPBS | BOOSTB |

The wide boost devices use the starver rows under and over the slots: MNB (20 fingers) on an extension of the VBND bar with MNT beside it, and MPB (20 fingers) on a Metal1 bar of its own (gp) under the VBPD bar. MPB's drains (db) run on a Metal3 bar to the switches. The array's VBND and VBPD bars end at the dummies, whose Metal1 lies on the rails, so the bias block's pieces are separate rectangles joined through vias to the Metal2 bars above them.

## Common centroid

Each stage's starver (4 fingers, NMOS and PMOS alike) is split into two halves. Column c holds the
left half of stage c and the right half of stage 12 - c, so stage 3, for example, has a half in
column 3 and one in column 9, and stage 6 has both in column 6. Every stage's starver therefore has
its centroid on the centre of the array, and a linear gradient along the row shifts all stages
alike. The replicas sit between the two halves of column 6, within 0.4 um of that centre.

The two halves of a stage meet on a Metal3 track of their own. Every track runs the full width of
the array, whatever the distance between its halves, so that every starved node carries the same
wire. The left half also drops in Metal2 to its own switch's source strap. The NMOS tracks are
spread over the starvers and the lower logic row (0.91 um pitch), and the PMOS tracks over the
starvers and the upper logic row (1.73 um pitch); see the failures below for why.

The replica's drain runs the whole column height in Metal2 beside the static inverter's output.
Every other column gets the same Metal2 line, tied to VSS, so that all ten outputs see the same
wiring.

## Dummies

Every row of matched devices ends in a dummy at both sides: a starver half in each starver row
and a switch-sized device in each logic row, placed where the next column's device would be.
Their gates, sources and drains are covered in Metal1 down to their own rail (VSS for NMOS, VDD
for PMOS), so they never conduct. The LVS comparison drops them as shorted devices, and no
schematic change is needed. They stay in the extracted netlist, where all their terminals sit on
one rail.

## Ports

| port | layer | place |
|---|---|---|
| TIN | Metal3 | left edge, y = 11.61 um |
| VTUNE | Metal1 | bias block, y1 line |
| PD | Metal1 | bias block, y2 line |
| TAP1 to TAP10 | Metal2 | drain line of each column's last buffer, x = 8.92 + 10.1 (k - 1) um |
| VBND, VBPD | Metal1 | left end of their bars |
| VDD, VSS | Metal1 | left end of their rails |

## Checks and the stage delay row

`signoff run signoff/delay_line.toml` gives DRC clean in the kit's KLayout deck (one thread, density and antenna rules not run), an LVS match, extraction (capacitance only) and the configuration's row, SIGNOFF PASS in the CI run of fd53240. `signoff extract signoff/delay_line.toml delay_line` shows the LVS match alone in a few seconds.

The row is the mean stage delay at VTUNE = VDD, at most 90 ps, measured by `benches/delay_line_alone.sp` from TAP1 to TAP10 on the rising edge (stages 2 to 10), with TIN through 50 ohm and each tap loading an inverter of impulse_gen's input size. Extracted, this cut takes 54.7 ps at typical, 87.3 ps at slow_hot and 36.1 ps at fast_cold (84.2 ps at slow_hot on the first pass). The falling edge, timed once on a scratch copy at VTUNE = VDD, takes 59.4 ps extracted against 64.1 ps on the schematic at typical.

Extracted wiring of the main nets (every capacitor touching the net, coupling included): TAP1 to TAP10 1.54 to 1.63 fF inside the cell, stage outputs 8.61 fF, starved outputs 4.3 to 4.6 fF, the starved nodes 18.1 to 19.5 fF (stage 1 15.1 and 22.2 fF on the edge tracks, which do not enter a spacing), VBND 66 fF and VBPD 75 fF beside their 0.6 pF, 639 fF for the whole cell.

At VTUNE = VDD the extracted stage is about 2.5 ps faster than the schematic, but at typical with VTUNE = 0.5 V it takes 97.4 ps against 119.2 ps. Most of that is not wiring. Magic writes every device with `pre_layout=0`, which makes the kit's model drop its own estimate of overlap and fringe capacitance on the assumption that the extraction adds it, while Magic adds wiring only. With every wiring capacitor removed the extracted netlist gives 94.0 ps with `pre_layout=0` and 131.7 ps with `pre_layout=1`. So the extracted cell reaches its 100 ps setting at a lower VTUNE than the schematic (0.474 against 0.516 V at typical in release 0.2's line testbench).

## Design failures

- MNB's and MPB's gate bars first extended the array's VBND and VBPD Metal1 bars, which run through the dummy columns, whose Metal1 lies on VSS and VDD. LVS reported VBND shorted to VSS and VBPD to VDD. The bias block's bar pieces now start east of the dummies and join through a via.
- Single-finger gates fed only through poly left 0.26 x 0.16 um contact pads and a narrow via pad under the Metal1 area rule (31 errors over two cuts). Lone pads are now 0.6 um wide, and a via pad on a narrow strip grows away from the gate contacts.
- Metal2 and Metal3 lines ending flush with their vias broke the endcap rules (M2.c1, V2.c1, M3.c1). They run 0.05 um past the via.
- The starved-node tracks first sat at 0.44 um pitch over the NMOS starvers, and each carried 46 fF, 20 fF of it to each neighbour. The node holds the charge the switch dumps before the starver limits, so at typical with VTUNE = 0.5 V the stage took 81.4 ps against 106.1 ps without that wiring. Spread over the logic rows as well, the nodes came to 16.8 to 18.3 fF and the stage to 96.9 ps.
- With 2-finger starvers the drain sits off the half's centre, and tracks ending 0.3 um past the centres left the last via without its endcap. They end 0.3 um past the drains.
- The replica's Metal2 line beside stage 6's output added 1.3 fF there. A VSS line in every other column evens it out.

## Not covered

Mismatch, slow_cold and fast_hot were not run on the extracted cell alone, and the wake-up boost has been simulated on the schematic only.
