Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
specification and the plan. They worked concrete cases by hand, with no simulation, and the plan
was fixed where they showed a fault. A second reading of the plan and the specification added
cases P1 to P3. The table keeps each failing case with the fix and the test or run that now
covers it. Rows of the sign-off configuration are named as in ``signoff/artpulse.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The negative impulse was NOR(A, not Ad), which is high just after A falls, so negative
       taps fired on the falling trigger edge, half a period late.
     - serious
     - NG = NOR(not A, Ad) from one true and complement pair, so both polarities start on the
       rising edge through equal paths.
     - ``impulse`` bench, row ``polarity_skew`` (TRIG-to-pulse delay of taps 1 and 10 in both
       polarities), and both PRBS rows at typical.
   * - R2
     - With DATA retimed on the early trigger's falling edge, a 0-to-1 select change opens the
       still-high late input for about 260 ps and sends an extra trigger down the line.
     - serious
     - DATA is retimed on the late trigger's falling edge, when both mux inputs are low.
     - ``prbs_ppm`` with row ``ppm_single_trigger`` (TOUT rises exactly once a period; the PRBS
       opens with 0 1 0 1 0), and the block bench ``ppm_splitter`` with alternating data.
   * - R3
     - A far termination in rsil moves from 34 to 67 ohm over corners, so tap 1 loses a fifth
       of its peak at fast_cold and its echo skews timing at slow_hot.
     - serious
     - rppd far termination (45.7 ohm at bcs, 54.3 ohm at wcs, measured at 27 C) and its
       reflection counted in the peak budget.
     - ``impulse`` bench, tap 1 in both polarities, at fast_cold and slow_hot (rows
       ``single_tap_peak`` and ``impulse_width``), each at its 100 ps setting. In the CI run
       of fd53240 the smallest single-tap peak is 108.2 mV at fast_cold and 80.2 mV at
       slow_hot, and the widest pulse 107.6 and 116.4 ps.
   * - R4
     - Cascodes sized for 4 mA in 0.35 V put about 250 fF on the line against a 140 fF budget.
     - serious
     - Switch at the rail, narrow cascode with most of the headroom, tap capacitance budget of
       170 fF at slow_hot, line section derived from the measured tap.
     - Block bench ``source_op`` at slow_hot with LINE at VTERM plus and minus 0.1 V
       (``doc/notes/switched_source.md``): the review's sizes gave 247 to 310 fF, the first
       cut gave 131 fF (PMOS on), 115 fF (NMOS on) and 164 fF (idle) before 20 fF of wiring.
       With the committed bias mirror the idle tap at slow_hot is 114 fF at VTERM but 171 and
       244 fF at VTERM -0.1 and +0.1 V (block bench ``bias_mirror_cascode``), where a cascode
       conducts from the line, so the budget is listed as open (``tap_capacitance``). Then
       the ``impulse`` bench on tap 1.
   * - R5
     - No decoupling met both the burst droop and the wake-up time from a 50 uA branch.
     - serious
     - A start-up boost drives each bias rail from a ten-times replica for about 20 ns after
       PD falls.
     - ``wakeup`` bench at every corner (row ``wakeup_time``), and the block bench
       ``bias_mirror`` with a ten-tap burst (tap 10 within 1.7 to 2.4% of a single pulse at
       typical and the fast corners). The boost is a 10x or 20x copy of each branch, and the
       rails need far less than the 30 to 70 pF of the review, because the tap source gates
       hold them. In the CI run of fd53240 the whole transmitter woke in 42.5 to 62.4 ns. The
       wake-up after a short power-down is case E1.
   * - R6
     - A 3 ps stage sigma gives one part in eight over the 5 ps spacing limit.
     - serious
     - Spacing budget of 2.5 ps in total, 2.2 ps from the stage.
     - ``tap_mismatch`` bench, 30 fixed-seed parts (row ``tap_spacing_sigma``): 1.26 to
       4.36 ps in the CI run of fd53240, against 4.0 to 13.6 ps in release 0.1 (case D5).
   * - R7
     - A starved inverter plus a loaded static inverter was about 130 ps at slow_hot with VTUNE
       at VDD, so 109 ps could not be reached inside the supply.
     - serious
     - Each tap through a small buffer, the slow_hot stage checked first, and a one-inverter
       fallback.
     - Block bench ``delay_stage`` at slow_hot and slow_cold with VTUNE at VDD
       (``doc/notes/delay_line.md``): 88.6 ps at slow_hot on the schematic and 87.3 ps as
       extracted (``signoff/delay_line.toml``, CI run of fd53240), so the fallback was not
       needed. Then the ``tap_timing`` bench (row ``tap_delay_tuning``, 0.38 to 0.48 V from the nearer rail of
       the supply).
   * - R8
     - IREF was shunted to VSS in power-down, so the bench's 50 uA kept flowing.
     - minor
     - The IREF path opens in power-down. The bench reference is a PMOS mirror on its own
       supply, and the figure counts VDD and VTERM.
     - ``powerdown`` bench at every corner.
   * - R9
     - The source energy was half of what ten 4 mA pulses draw.
     - minor
     - Energy budget of 16 pJ, counted as the net energy from VDD and VTERM.
     - ``energy`` bench at typical (the IREF supply is counted too).
   * - P1
     - GATE, counted on trigger edges, rises while TRIG is high. A gated input buffer then
       makes a late first edge, and the retimer, stopped while GATE was low, sends a stale bit.
     - serious
     - The input buffer is gated by PD only. GATE is retimed on the late trigger's falling
       edge with DATA, cleared in power-down, and applied at TOUT.
     - ``prbs_ook`` and ``prbs_ppm``: GATE opens while TRIG is high with DATA held at one, and
       the first symbol is a zero.
   * - P2
     - With VPPM tied to VSS the offset stages stop, the late trigger never falls, and OOK no
       longer follows DATA.
     - serious
     - A fixed minimum current in the offset bias.
     - Row ``ook_slots_vppm_zero`` (bench ``ook_vppm_zero``: the splitter and the delay line
       with the 32-bit PRBS in OOK at VPPM = 0, counted at TOUT, at typical and slow_cold), and
       the block bench ``ppm_splitter_vppm0``. A copy with MNFIX's gate tied to VSS counted 15
       errors, one for each one bit.
   * - P3
     - The plan limited the trigger's high time, but the select settles in the low time, so a
       short low time at 500 MHz lets a runt and a late edge through.
     - serious
     - The rule is stated for the low time, with the longest offset and retiming delay over
       corners (``doc/notes/ppm_splitter.md``). slow_hot sets it at 0.9 ns, so with margin
       the low time must be at least 1.0 ns and 500 MHz is the highest rate at 50% duty.
     - Block bench ``ppm_splitter_500mhz`` at the shortest allowed low time (1.0 ns) at
       typical: no slot error in 25 symbols. On the whole transmitter ``make rate`` at
       slow_hot lost symbols at 500 MHz because the impulse generators recover slowly, so
       the pin table states 250 MHz (case N1).

Review of release 0.1
---------------------

Release 0.1 was reviewed from its netlists, its notes and the waveforms and figures of a whole
clean-clone run, and the plan was revised (cases D1 to D11). The revision was read once more
(cases N1 to N6). Figures below are from the schematic unless they say extracted, and each
names the run that made it. Figures of the whole sign-off run are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - At slow_cold the IREF pin sat at 1.03 V of 1.08 V, because the power-down switch in
       series with the reference diode dropped 0.57 V, and the bench's mirror gave 28.6 uA.
     - serious
     - The reference diode stays on the pin and the power-down switch moved into its gate
       connection, with a footer under the NMOS mirrors (``doc/notes/bias_mirror.md``).
     - Project row ``iref_headroom`` (VDD less the pin at least 0.35 V) from the ``impulse``
       bench at every corner. The block bench put the pin 0.52 to 0.90 V below VDD.
   * - D2
     - The pulse was formed before four tapers and shrank in each, so slow_hot's 100 ps
       setting gave no pulse, and the width did not track the stage.
     - serious
     - The pulse is formed in the output stage from two full-swing steps, each through its
       own taper, with a width delay built as a scaled delay stage on VBND and VBPD
       (``doc/notes/impulse_gen.md``).
     - Project row ``gate_width_share`` (narrowest gate pulse over the spacing, at least 0.6)
       from the ``impulse`` bench at every corner. The gate pulse is wider than the plan's
       70%, because a narrower one lost peak at slow_hot; that end is listed as open.
   * - D3
     - Every bench held VTUNE at the typical 0.56 V.
     - serious
     - ``benches/tuning.inc`` holds each corner's 100 ps setting, found by ``make tune`` and
       picked by the corner's supply and temperature.
     - Rows ``tap_delay`` and ``tap_delay_tuning`` at every corner, measured at the table's
       value, so a stale table fails.
   * - D4
     - CI took about 620 core-minutes.
     - serious
     - No search in CI, the mismatch parts on the core without the line in one period,
       ``ppm_range`` on the splitter and delay line alone, shorter ``energy`` and ``wakeup``
       decks, operating-point guesses from ``make nodeset``, each deck's tolerances set by
       its figure, and a 1 ns trigger high time in the PRBS decks (``doc/notes/ci_time.md``).
       Release 0.2 took 228 and 257 core-minutes on eight cores. With the changes of case E8
       the two-core run of fecfd6f took 71.7 minutes in all (about 139 core-minutes of
       ``signoff run``, longest run 7.9 minutes).
     - The time of each bench in a whole run, recorded in ``doc/notes/ci_time.md``.
   * - D5
     - 28 of 30 parts read 4.0 to 13.6 ps of spacing sigma, most with odd spacings short.
     - serious
     - The odd-and-even lean is tap-path mismatch of the first parts' draws, not the circuit
       or the generator (``doc/notes/mismatch.md``). The delay line was resized with every
       timing device at 0.5 um2 of gate or more: 1.07 to 2.27 ps alone (``make mc-delay_line``).
     - ``make mc-delay_line`` and ``make mc-impulse_gen`` (30 seeds), then row
       ``tap_spacing_sigma`` on the extracted delay line, met in the second pass with 1.25 to
       4.46 ps over the 30 parts, after every device on the generator's rising path from A got
       0.5 um2 of gate.
   * - D6
     - The energy bench took a 3.5 pJ credit for the current that VTERM takes back.
     - serious
     - Each supply counts the energy it delivers, power flowing back counting zero, for all
       taps positive and all taps negative, and the costlier program is the figure.
     - Row ``ook_energy`` at typical.
   * - D7
     - Power-down drew 6.2 uA at fast_hot, 4 uA of it in the tapers.
     - minor
     - The generator has a PD input and holds both devices of every output stack off; the
       bias mirror has a stacked footer and draws 147 nA. On their own benches at fast_hot ten
       generators draw 3.13 uA, the delay line 0.87 uA and ten idle sources 0.88 uA, so the
       row stays open (three attempts in the notes of each cell).
     - Row ``powerdown_current`` at every corner.
   * - D8
     - Wake-up took 132 ns at slow_cold.
     - minor
     - The bias mirror's probe currents settle within 5% in 23 to 50 ns on its block bench.
       The delay line's VBPD, which started at VDD and was pulled down by the 1/40 replica
       alone, now gets a 20-times replica for about 40 ns after PD falls, through a wide VTUNE
       pass gate, and is within 1 mV 32 ns after PD falls at slow_cold
       (``doc/notes/delay_line.md``). Judged against the awake state (case E2), the whole
       transmitter wakes in 42.5 to 82.5 ns (decks of a6d5e40).
     - Row ``wakeup_time`` at every corner, met.
   * - D9
     - The idle tap is 184 fF at slow_hot with wiring, and the tap current spread from 4.11 to
       4.87 mA because the replicas' fingers did not match the taps'.
     - minor
     - Replicas built from the tap's own fingers at 1/100, with self-cascoded mirrors:
       3.63 to 4.26 mA over corners and line swing on the block bench.
     - ``impulse`` bench at every corner (peak rows). The idle tap's capacitance at typical
       and the slow corners and the tap current's spread (-9.7 to +15.5%) are listed as open.
   * - D10
     - Every pulse ends in a spike of its own polarity, so tap 10 peaked 31 to 44% above tap 1.
     - serious
     - The switch now closes over about 100 ps (10 um closing PMOS on PG, 4 um closing NMOS
       on NG), which spreads the channel charge of the switch. Its block bench gives 0.99 to
       1.20 with the source's own biases, but with the bias mirror's cascode gates both
       cascodes conducted at rest and the idle tap grew from 103 to 137 fF, which smeared tap
       1's pulse on its way to OUT. MOS shunts across the bias mirror's cascode drop
       resistors now raise VBPC and lower VBNC where there is headroom, and the ratio is 0.96
       to 1.19 over the five corners on the ``impulse`` bench. A dummy switch was not tried,
       because it adds to the idle tap.
     - Project row ``peak_ratio`` (at most 1.2) at every corner.
   * - D11
     - The polarities differed in amplitude and delay at the fast corners.
     - minor
     - The two sides are built as mirror images from one true and complement pair, and the
       NG start step's PMOS is trimmed so that NG starts later than PG. The skew is under
       10 ps at every corner on the ``impulse`` bench, with little margin at slow_cold.
     - ``impulse`` bench prints ``polarity_skew_ps`` and ``polarity_ratio`` at every corner;
       row ``polarity_skew`` holds typical.
   * - N1
     - The stage's slow falling edge ate the trigger's low time at 500 MHz.
     - serious
     - The PMOS starver now carries the NMOS starver's current (it carried twice), with wider
       switches: fall less rise is within 15 ps at four corners, +25.9 ps at slow_cold.
     - ``make rate`` at slow_hot with every tap enabled: 500 MHz lost 18 of 32 symbols,
       because the impulse generators do not recover within the low time left after a late
       symbol, and 250 MHz passed, which is the rate the pin table states. The falling-edge
       balance at fast_hot and slow_cold is listed as open.
   * - N2
     - The CI table left out the PRBS benches, the faults and the drawn core.
     - serious
     - As D4.
     - As D4.
   * - N3
     - With delivered energy counted, 16 pJ was out of reach and the new generator has two
       tapers a firing.
     - serious
     - Design target 18 pJ; EN and POL hold the idle polarity's tapers still. The generator
       costs 1.18 pJ (PG) and 1.12 pJ (NG) a firing at typical, against a 0.6 pJ share, the
       delay line 1.87 pJ a trigger (scaled to 0.8) and the bias mirror 182 uA awake. The row
       is missed, with three attempts recorded for each cell.
     - Row ``ook_energy`` at typical.
   * - N4
     - A sequencer raising GATE on a rising TRIG edge would fire a late first edge.
     - serious
     - Already handled by case P1.
     - ``prbs_ook`` and ``prbs_ppm`` open GATE while TRIG is high.
   * - N5
     - A width delay copying only the starved half of a stage drifts from 60% to 80% over
       corners.
     - minor
     - The width delay is a whole stage, scaled, on VBND and VBPD.
     - Row ``gate_width_share`` at every corner.
   * - N6
     - The crossing fast and hot at low supply shares slow_hot's supply and temperature.
     - minor
     - The table covers the five corners only, its generator refuses two corners with one
       pair, and every other condition passes ``vtune_set`` after its own search
       (``benches/crossings.toml``).
     - ``tests/test_benches.tcl`` (case ``tuning_table_shared_pair``), and ``make crossings``.

Review of release 0.2
---------------------

Release 0.2 was reviewed from its netlists, benches, scripts and notes and from the waveforms of
a clean-clone run (cases E1 to E10). Cases E11 and E12 were found later. Figures below name their
runs. The cases that need the switch drive redesigned (E3, E6, E7) and the supply's decoupling
(E4) are open and listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The bias mirror's boost timer had no reset, so a part powered down for 30 ns and
       released got no boost, and at slow_cold its doublet was still 8% short 200 ns later.
     - serious
     - MT9 (0.5/0.13 um NMOS, gate on PD) empties the timer capacitor within 8 to 15 ns of
       PD rising, so every release gets the full boost (``doc/notes/bias_mirror.md``).
     - Row ``wakeup_short_time`` (bench ``wakeup_short``: awake, 30 ns of power-down,
       release) at slow_cold and fast_hot: 52.94 ns at slow_cold, and at fast_hot the
       positive lobe is still 6.3% under its awake peak 102 ns after release, because VBP
       creeps back after the boost with a time constant of some 300 ns. Listed, with two
       attempts recorded. Block bench ``bias_mirror_wake``.
   * - E2
     - The wake-up row judged each lobe against its own last peak in the same run, so a
       rail still creeping passed against its own tail.
     - minor
     - ``benches/wakeup.sp`` runs awake from its operating point for the reference peaks and
       then from power-down, and ``supply::wake_time`` judges every later pulse against the
       awake peaks, which the bench prints.
     - Row ``wakeup_time`` at every corner: 42.5 to 82.5 ns (decks of a6d5e40), with later
       pulses up to 4.8% off the awake peak at fast_hot. The fast_hot figure of release 0.2
       (62.4 ns) had been judged against a peak 5.4% under the awake one.
   * - E3
     - The single-tap peak holds 80 mV by 0.2 mV at slow_hot, and seven of twelve
       fixed-seed parts read under 80 mV.
     - serious
     - Not done yet: replicas and feeds of several unit fingers and the peak centred with
       margin come with the redesign of the switch drive.
     - Listed (``tap_current_margin``).
   * - E4
     - The macro has no supply decoupling, and no bench puts the package in the supply.
     - serious
     - Not done yet.
     - Listed (``supply_decoupling``).
   * - E5
     - The PRBS slot check judged only the first lobe of each period, so a dead or inverted
       tap 3 passed both rows.
     - serious
     - ``benches/slots.tcl`` judges every lobe: the signs in order, and each lobe's height
       and area within 10% of its median over the same slot's symbols in the same run (the
       area catches a dead tap 1, whose loss of height is only 8 to 16%).
     - Rows ``ook_slots`` and ``ppm_slots`` at every corner, and tests of a record with the
       third lobe removed, inverted or weak. A copy of ``prbs_ppm`` with tap 3 positive gave
       32 errors in 32 symbols, and none with the old check.
   * - E6
     - Power-down draws 5.79 uA at fast_hot.
     - serious
     - Not done yet (redesign of the switch drive).
     - Row ``powerdown_current``, listed.
   * - E7
     - The energy per OOK pulse is 24.05 pJ.
     - serious
     - Not done yet (redesign of the switch drive).
     - Row ``ook_energy``, listed.
   * - E8
     - A two-core run of CI took 135 minutes, over CI's 120.
     - serious
     - KLU on the long decks (the line's far end left out of the operating-point guesses,
       which KLU could not hold), ``tap_timing`` with a short period 0, and the OOK case at
       VPPM = 0 counted at TOUT on the splitter and delay line instead of a sixth
       whole-transmitter run (``doc/notes/ci_time.md``).
     - ``.ci/run`` of fecfd6f in a fresh clone pinned to two cores: 4,301 s (71.7 minutes)
       against 80, recorded with each bench's time in ``doc/notes/ci_time.md``.
   * - E9
     - The design notes had grown to about 195 kB.
     - minor
     - Each note cut to what the block is, its ports, its sizes and each failure in a few
       lines.
     - Read at the release.
   * - E10
     - In PPM the late slot's positive lobe read 3 to 8% taller than the early slot's.
     - minor
     - Traced to the PRBS decks' solver settings (reltol 1e-3, trtol 12, 100 ps step limit):
       at reltol 1e-4, trtol 7 and a 20 ps step limit both slots give the same TOUT edge and
       spacings and lobes 0.04% (typical) and 0.08% (fast_hot) apart, so the splitter was not
       changed (``doc/notes/ppm_splitter.md``).
     - Row ``ppm_slot_lobes`` (at most 3%) on ``prbs_ppm`` at every corner, listed because the
       decks' own settings read 2.1 to 8.2% and the tight settings take 3.5 times the
       iterations.
   * - E11
     - The impulse bench fired only taps 1 and 10; tap 2 alone read 78.3 mV at slow_hot.
     - minor
     - Every tap fired alone; PMOS source 700 um, VBP sink 44 uA.
     - Row ``single_tap_peak`` at every corner.
   * - E12
     - The README gave OUT as one tap's swing and said nothing of power-up.
     - minor
     - OUT's swing with every tap of one sign, and PD held high through power-up.
     - README, Pins and Power-down and power-up.
