Design notes
============

Each note gives a failure met while designing, its cause and its fix. Figures are from schematic
simulations: the bench in signoff/tvfc.toml of the block named, run by
`signoff sim signoff/tvfc.toml BENCH --corner tt` at the sizes the note gives, unless another corner is named.

Departures from the plan
------------------------

The switch pair takes sel_ref_h and en_h and makes both gates itself, so that power-down opens both
switches whatever the logic drives. The level shifters then need no inverted select.

The mirror's dummy node follows the ramp through a two-stage buffer, where the plan held it at vm.
With the dummy at vm the cascode drains still jumped by about 100 mV at each turn, and an ideal
dummy at the ramp's own voltage left 3.5 mV of spike against 21 mV at vm (see Converter and mirror).
The vm tap is kept but loads nothing.

VH and VL are 39/40 and 27/40 of Vin (634 and 439 mV) from a divider of forty units, where the plan
gave 0.95 and 0.65 Vin. The window stays 0.3 Vin, so the frequency is unchanged, and the ramp's bottom
clears the discharge cascode's 0.38 V floor by 16 mV more (see Thresholds and noise).

Rz is split in two (see Loop delay). Rz1 (0.50 kOhm) runs from the ramp to the trim bits' plates and
Rz2 (0.83 kOhm) from there to the base capacitor. The advance of each turn is then
Rz1 C1 + Rz2 Cb^2 / C1, which moves by 1.5% from code 0 to 31 where a single Rz moved by 65%. The
base capacitor is 44 units, where the plan gave Cb = 0.776 of C1 at code 14 (48.5 units): the
extracted core's wiring and the comparators move every corner, and the crossings, not ss_cold and
ff_hot, bind the range at both ends (see Trim range).

vl carries 24 pF of cap_cmim to vss, where the plan gave no decoupling. Its 23 kOhm source lets the
lower comparator's kickback move it (see Loop delay).

The bias cell draws about 30 uA at the typical corner for its five 5 uA outputs, above the plan's
20 uA. Its output current is 31% above typical at ff_hot and 21% below at ss_cold.

The comparators draw 33 uA each at tt and 43 uA at ff_hot (cmp_delay), against the plan's 40 uA.
The active current row is judged at tt (iq), where it keeps only 4% of its limit (Thin margins).

Thin margins
------------

Seven rows keep less than a fifth of their limit to spare in the sign-off run on a clean clone of
commit e176f5e (``.ci/run``), in ``make crossings`` at commit 2e8e016, or in the sign-off run of
82d181a. None is widened yet, for the reasons below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 48

   * - Row
     - Worst
     - To spare
     - Reason
   * - Active current (iq, tt; whole circuit with the extracted core, logic by OpenSTA)
     - 382.5 of 400 uA
     - 4%
     - 271 uA of analog current on Rref and 111 uA of logic clock current estimated at 0.1 toggles a
       cycle. Widening it means clocking the logic's timers from a divided clock and a
       linearizing amplifier whose 70 uA output source gives way to one that sources on demand,
       which are changes of the logic and of tvfc_opamp_lin not made here.
   * - Transfer ratio over mismatch (vfc, five samples at tt; whole circuit with the extracted core)
     - 0.879 of 1.0% (82d181a); 0.559 (e176f5e)
     - 12%; 44%
     - The two runs draw different mismatch: the mended dummy buffer changed the mirror's devices,
       and with them the draws. Five samples do not bound the spread, so the margin stays thin. Its
       cause is not traced yet (Transfer error larger than before, in Whole circuit). The discharge
       copy of the mirror matches worst and is the first place to widen it.
   * - Linearity (lin, tt; whole circuit with the extracted core)
     - 1.308 of 1.5%
     - 13%
     - The board network itself gives 1.338% over the same ten points (lin's ideal_err_pct), with Rcal
       set by the specification's inflection at 17.5 C. The circuit can only follow it.
   * - Converter phase margin, extracted core (pm_conv, ff_hot, Vout of -5 C)
     - 61.5 of 55 deg
     - 12%
     - The core's wiring takes 4.3 degrees at ff_hot (65.8 on the schematic). The Miller
       compensation has not been retuned for the extracted core.
   * - Converter and amplifier phase margin on the schematic (pm_conv and pm_lin, ff_hot)
     - 65.8 and 65.9 of 55 deg
     - 19.6 and 19.8%
     - Just short of a fifth at ff_hot, and pm_lin reads 65.1 to 65.4 at ff_cold, ff_cold_low and
       ss_fast_passives (``make crossings``, commit 2e8e016). Not widened, for the same reason.
   * - Trim coverage at the crossings (trim_coverage_crossings, ff_slow_passives; whole circuit with
       the extracted core, nominal devices, ``make crossings`` at commit 2e8e016)
     - 1.06 of 1 step
     - 6%
     - The two ends' spares add to about 2.3 steps over the crossings, so centring cannot give both
       more (Trim range). Widening it means a wider trim range or a window that moves less with
       process, neither made here; the mirror's matching (transfer over mismatch, above) bears on
       it too.

CI's CPU time passed its 150 minutes in the run of e176f5e (164.5; Sign-off time, and signoff/pending).

Whole circuit
-------------

Power-down operating point does not converge
   The whole circuit's operating point with en low failed in gmin and source stepping. Stack
   mid-points (between a mirror device and its cascode, both off) and comparator tails float in
   power-down, held only by leakage. ngspice's option rshunt = 1e12 in every run gives each node
   1 TOhm to ground, which adds at most a few nA over the whole circuit. The nodes are left to
   leakage in silicon, where they are harmless.

Transients stopped by 'timestep too small'
   Whole-circuit transients stopped at a comparator trip, with ngspice naming vin, the first node of
   the matrix. The logic nodes inside the comparators and the latch had no load at all, so each trip
   drove them in picoseconds. Replacing the comparators with behavioural ones or adding 3 fF to those
   nodes removed the stop, while looser tolerances, gmin alone or trapezoidal integration only moved
   it. Every internal net of the comparator, latch and level shifters now carries an estimated wire
   load of 3 fF (spice/tvfc_wire_loads.spice), which the layout will give them anyway. The board also
   has 1 nF of decoupling at the Vin pin, as any board has for a reference input.

Loop delay longer with wire loads
   The 3 fF loads raised the raw delay of comparator and latch from about 7 ns to 9.7 ns at the -5 C
   slope, and the effective delay to 3.5 and 4.5 ns at the two turns, over the 4 ns row. Rz went from
   0.48 to 0.79 kOhm, for 0.49 and 0.41 ns at the typical corner.

Whole-circuit runs stopped at every comparator trip
   With the comparators sized for offset, every whole-circuit transient at a 5 ns step limit
   stopped with 'timestep too small' at the lower comparator's first trip, where its third stage
   and trip stage (o, y1) switch. Loading those nets with 10 to 30 fF, ideal resistors in place of
   the comparator's rppd loads, moving the followers' drains and bodies, and itl4 up to 100 each
   moved the stop or left it. A 2 ns step limit, or trtol = 1 at 5 ns, ran every case to the end,
   and 2 ns was the cheaper by 30%. The whole-circuit runs now step at 2 ns. About two runs in five
   still stopped, most often at the PMOS follower (M28) that parked the trip stage's node o2 just
   above its trip, fed by a replica chain. The follower and its chain were removed, so o2 now swings
   between the rails, which the delay figures below include; a run that still stops is run again at
   1.7 ns and then at 1 ns, and says so in its log (tvfc/bench.py, RETRY_LIMITS). Every internal net of the
   comparator carries 3 fF of estimated wire.

Operating point lost in a mismatch sample
   One ss_cold mismatch sample of the coverage bench failed its power-down operating point (gmin and
   source stepping, then the transient operating point). The command benches then start that run
   from zero with the supplies up (uic), which reaches the power-down state in the first 100 ns, and
   say so in their log. The same sample then ran to the end.

Trim switches not connected
   The first trim-capacitor schematic left each bit switch's drain unlabelled, so the bit capacitors
   hung from a floating node and the operating point was singular. Each drain now carries its bit's
   label.

Transfer error larger than before, cause not yet traced
   The transfer rows are met, but with less room than the first cut had: the ratio error at -5 C
   reads 0.28% at tt, 0.00% at ss_cold and 0.63% at ff_hot, and 0.12 to 0.88% over the five mismatch
   samples at tt (vfc, sign-off run on a clean clone, commit 13c9999, each sample at the nominal code
   13), against 0.20, 0.35, 0.09 and at most 0.43% with the first-cut comparators. At every corner
   and sample the error at 40 C is about -0.3 times the error at -5 C, the shape of a fixed loop
   delay or of an offset in Ix. In the earlier run (commit a263b76), where each sample searched its
   own code, it grew with the held code (code 12: 0.13%, 13: 0.28 and 0.52%, 14: 0.36 and 0.40%, 15:
   0.89%); at the nominal code the largest error goes with the lowest reference count (497: 0.88%)
   and the smallest with the highest (518: 0.12%), though not strictly in between. The fixed loop delay at tt (0.2 to 0.5 ns) accounts for under 0.1%, so the
   rest is not explained yet; ff_hot's 2 to 3 ns accounts for about half of its figure. This stays to
   be traced with the model's terms, which part the loop delay, Ix's offset and the switches.

Loop delay
----------

The loop_delay bench measures the effective delay at both turns, at codes 0 and 31 and with the
thermistor at -5 and 40 C, with its sign. A turn's delay is taken on C1's charge voltage, the trim
bits' and the base's plate voltages weighted by their units, as the time from where the line fitted
to the ramp before a turn crosses the threshold to where it meets the line fitted after the turn. The
lines are fitted between 5 and 25 mV inside the threshold, so the steering spikes and the settling
right at the turn stay out. The row judges the fixed time of each turn, parted from a threshold
offset by the two ramp slopes (see Threshold offset read as delay).

Rz C1 grew with the code
   A single Rz of 0.79 kOhm in series with C1 advanced each turn by Rz C1, from 7.7 ns at code 0 to
   12.6 ns at code 31. At ss_cold the bench read +4.0 ns at code 0 and -4.1 ns at code 31 (schematic,
   first-cut comparators), over the 4 ns row at both ends. Rz is now split: Rz1 in series with all of
   C1 and Rz2 = 1.65 Rz1 in series with the base alone, which advances a turn by
   Rz1 C1 + Rz2 Cb^2 / C1. With the first-cut comparators the split cut the spread over the code from
   5.6 ns to 0.8 ns at tt and to 1.1 ns at ss_cold.

Delay read on a spike
   The first split measured the overshoot at the peak of the trim bits' plate, where a 2 mV steering
   spike through Rz1 moved the reading by up to 10 ns. The bench now fits the ramp's lines away from
   the turn, and its tests include a ramp with a spike at the turn that must leave the figure alone.

Advance against the comparators' delay over the corners
   Rz and C1 move by about 20% over the passive corners (wcs at ss_cold, bcs at ff_hot), while the
   comparators sized for offset keep their raw delay within 0.6 ns over the corners. Rz is therefore
   set so that the advance equals the raw delay at tt (Rz1 0.50 kOhm, Rz2 0.83 kOhm, about 13 ns on
   the extracted core), and the corners then keep about 2 ns of either sign.

Lower turn 1.5 to 4 ns later than the upper one
   With the comparators sized for offset and 4 pF on vl, every lower turn came 0.7 to 4.5 ns after
   the upper turn of the same run, most at the slowest ramp (ff_hot, code 31, -5 C: 4.4 and 8.9 ns,
   over the 4 ns row). A bench of the two comparators and the latch on a driven ramp (cmp_delay's deck
   with the taps' own source resistances) traced it to vl: its 23 kOhm source, nine times vh's, let
   the lower comparator's input pair pull it about 1 mV as the pair's common source moved through the
   crossing, and the lower trip came 15.0 ns after the crossing at 0.24 V/us against 11.7 ns with vl
   driven from 2.6 kOhm. With 8, 16, 24 and 32 pF on vl the trip came 14.5, 13.0, 12.2 and 11.7 ns
   after. vl now has 24 pF (six 4 pF cap_cmim units), which settle in 0.55 us after enable.

Threshold offset read as delay
   Even with 24 pF the lower turn read 1 to 2.5 ns later than the upper at the slowest ramp and
   0.7 to 1.4 ns at the fastest, and the gap scaled with the inverse of the slope. A part of a turn's
   delay that scales with 1/slope is a voltage offset at the threshold: it widens the window, scales
   the period like VH - VL, and the trim takes it out, so it bends no transfer. Only the fixed time
   (comparator, latch and steering less Rz C1) compresses the high frequencies that the row guards.
   The bench therefore fits each turn's delays at the two thermistor ends, td = t_fixed + V_off /
   slope, and judges t_fixed; it prints V_off beside it. The fit was tested on ramps of known delay
   and offset (tests/test_bench.py, test_fixed_delay_and_offset_from_two_known_ramps).

   The table gives the sign-off run on a clean clone (``.ci/run``, commit e176f5e), on the whole
   circuit with the extracted core, each run started from the held operating point and each turn
   read against the threshold over its own approach (Threshold read over the whole window, below).

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - Fixed time, upper turn, code 0 / 31 (ns)
        - -0.07 / 0.04
        - -1.61 / -1.59
        - 1.75 / 2.00
      * - Fixed time, lower turn, code 0 / 31 (ns)
        - 0.40 / 0.19
        - -1.20 / -1.42
        - 2.23 / 2.10
      * - Offset, upper turn, code 0 / 31 (mV)
        - 0.61 / 0.34
        - 0.56 / 0.34
        - 0.71 / 0.34
      * - Offset, lower turn, code 0 / 31 (mV)
        - 0.63 / 0.48
        - 0.61 / 0.47
        - 0.56 / 0.41
      * - Delay as seen at the slowest ramp, lower turn, code 31, -5 C (ns)
        - 2.82
        - 1.64
        - 3.98

   The largest fixed time is 2.25 ns at ff_hot, at the held code 25, 1.75 ns inside the row. The
   transfer rows (vfc, lin) measure the whole circuit and see both parts as they are.

Threshold read over the whole window
   The measure took each threshold's mean over its code's window, but vl drops by 0.4 to 1.1 mV and
   vh rises by 0.05 to 0.14 mV for a short time after each turn (the comparators' kickback into the
   divider), and both drift back after each change of code. The mean then depended on where the
   window began and ended: one lower turn at tt read 4.70 ns in a window ending at 9.1 us and 5.00
   ns in one ending at 8.5 us, and single turns differed by up to 0.45 ns between the sign-off runs
   of commits a263b76 and 13c9999. Each turn now takes the threshold's mean over its own approach,
   from 25 to 5 mV before the crossing, which is the level that the comparator sees as the ramp
   reaches it, and a test kicks both thresholds after every turn of a known ramp. Turn by turn, the
   fixed times then agree within 0.06 ns between the first turn half a period after a code change
   and the turns one and two periods later, at tt and at ff_hot (the saved vectors of the former
   bench's longer windows from ``signoff sim signoff/tvfc.toml loop_delay``, measured turn by turn).
   Each code's window therefore holds one turn of each kind after half a period of settling, about 2
   periods in all in place of 3.2, and the row's runs are a third shorter. The figure moved from
   0.83, 1.31 and 2.90 ns to 0.50, 1.61 and 2.19 ns at tt, ss_cold and ff_hot (whole circuit with
   the extracted core; the former bench in the CI run of commit 50e3c68, the new one in ``signoff
   sim`` at each corner, and the same in the CI run of 82d181a). The planted fault rz_too_short
   still reads 5.98 ns at tt (``signoff sim`` on a patched copy). ``make crossings`` (commit
   2e8e016, with the mended dummy buffer; whole circuit with the extracted core) reads 0.49 to 2.01
   ns in magnitude at the six crossings.

Trim range
----------

The trim is centred so that the corners that bind each end of the range keep equal room. The
figures below are on the whole circuit with the extracted core, Cb 44 units: held codes from the
sign-off run on a clean clone (``.ci/run``, commit 13c9999, f25), and the room at each end from
``make crossings`` (coverage, nominal devices) on the same circuit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Reference frequency at the binding end (MHz)
     - Steps to spare beyond 0.985 to 1.015 MHz
   * - ss_cold (fast end)
     - 1.0748 at code 0, step 2.1%
     - 2.65
   * - ss_hot (fast end)
     - 1.0421 at code 0, step 2.1%
     - 1.26
   * - ff_slow_passives (fast end)
     - 1.0378 at code 0, step 2.1%
     - 1.07
   * - ff_hot_low (slow end)
     - 0.9412 at code 31, step 1.1%
     - 4.21
   * - ff_cold (slow end)
     - 0.9729 at code 31, step 1.1%
     - 1.12
   * - ss_fast_passives (slow end)
     - 0.9720 at code 31, step 1.1%
     - 1.21

The sign-off's corners hold codes 13, 4 and 25 at tt, ss_cold and ff_hot (0.999, 0.990 and
1.007 MHz at 25 C, CI run of e176f5e). Over its five mismatch samples the trim_coverage row reads
2.30 to 3.70 steps at ss_cold and 2.33 to 5.01 at ff_hot in that run, whose draws differ from the
earlier runs' since the mirror's devices changed (2.12 to 4.20 and 1.96 to 5.32 before). The
crossings keep 1.06 to 1.25 steps at the binding ends (``make crossings``, commit 2e8e016), about
three sigma of the window's mismatch (1.16 mV, 0.3 of a step); the range has no more room to give,
as the two ends' spares add to about 2.3 steps. The crossings' row, trim_coverage_crossings, is held
at nominal devices by ``make crossings``.

Trim range ran out at ss_cold
   The sign-off on a clean clone read 0.976 MHz at ss_cold after calibration (code 0), and trim
   coverage -2.3 steps in one of its five mismatch samples there. The base of 49 units had been set
   on the schematic before the comparators sized for offset, the retuned Rz and the extracted core's
   wiring, which together slowed every corner by about 5%. At 45 units ss_cold kept 1.81 steps and
   ff_hot 5.50, and at 43 units 3.45 and 3.18.

Trim range bound at the crossings, not at ss_cold and ff_hot
   With 43 units, ``make crossings`` found ff_cold (ff devices and bcs passives at -20 C and 3.6 V)
   with 0.05 steps to spare at the slow end and ss_fast_passives with 0.12, while ff_hot kept 3.18:
   cold bcs passives run faster than hot ones. At the fast end ff_slow_passives kept 1.93 and ss_hot
   2.13 against ss_cold's 3.45. One more base unit, 44, moved about one step from each fast end to
   each slow end.

Converter and mirror
--------------------

Converter phase margin of 25 to 36 degrees
   A 10 uA tail and a 0.6 pF Miller capacitor gave a 20 MHz unity-gain frequency. The tail is 5 uA
   and the capacitor 1.35 pF with a 5.3 kOhm nulling resistor, for about 70 degrees at every corner.

Dummy node 90 to 190 mV above its reference
   A single-stage buffer with a 10 uA tail needed a large input imbalance to sink the steered 3 to
   6 uA. It is now a two-stage Miller buffer.

Dummy buffer ringing at ff_hot
   With an 8 uA output source, the output device fell to about 1.4 uA while sourcing Ix and its pole
   dropped below crossover. The source is 10 uA, the Miller capacitor 1.1 pF and the nulling resistor
   24 kOhm.

Dummy node slow to settle
   The dummy node swung about 200 mV at every turn and took most of a half period to come back
   (403 ns at tt and 418 ns at ss_cold, thermistor at 40 C), because the buffer's 2 uA tail slewed a
   1.1 pF Miller capacitor while the node's current stepped by 2 Ix. The buffer now has a 6 uA tail
   into a 20/0.5 um input pair in weak inversion, a 0.22 pF Miller capacitor, a 12 uA source and a
   weak-inversion sink, and no capacitor on the dummy node; its nulling resistor and sink are in the
   next note. Its input is now the ramp (see Steering spikes). The node follows the ramp about 4.5 mV
   behind and comes back within 1 mV of that 19.7 ns after a turn at tt, 23.6 ns at ss_cold and
   15.3 ns at ff_hot (mirror_turn on the schematic core, thermistor at 40 C, held codes 13, 4 and 25,
   commit 2e8e016), against a 393 ns half period.

Dummy buffer phase margin of 43 to 48 degrees while charging
   While the mirror charges C1, the discharge sink is steered to the dummy node and the buffer
   sources Ix, so its sink M34 carries its 12 uA source less Ix, 4 to 6 uA with the thermistor at
   40 C. M34's 1/gm then rose to 6.7 to 9.6 kOhm (operating points of the pm_dummy deck by hand), above the 3.6 kOhm nulling resistor, which left the
   Miller zero in the right half plane near the 30 to 45 MHz crossover, and the gate of sixteen 2/1 um
   units held the output pole low. No row measured this loop, and mirror_turn's settling passed with
   it. pm_dummy (Middlebrook's double injection at M31's gate, tvfc/loop.py; ``signoff sim`` on the
   schematic at commit d0a818c) read 48.4, 46.7 and 47.9 degrees at tt, ss_cold and ff_hot and 43.1
   at ff, 3.0 V, -20 C, charging with the thermistor at 40 C; 62.7 to 72.2 discharging. In hand runs
   of the same deck on the schematic, a 10.3 kOhm resistor alone gave 60.1 degrees at that crossing, a
   0.44 pF capacitor 57.5 with the crossover halved, an 18 uA source 59.6 for 6 uA more supply current,
   and the smaller sink alone 55.4. The resistor is now 9.3 kOhm (rppd, 1/36 um; 8.5 kOhm at ff_hot
   and 10.2 kOhm at ss_cold), above M34's 1/gm at its least current (6.2 to 8.6 kOhm over the same
   corners), and M34 is eight 2/0.5 um units, the same width over length at a quarter of the gate
   area. pm_dummy reads 74.5, 73.8 and 73.5 degrees at tt, ss_cold and ff_hot and at least 71.1 at
   the ten crossings, with at least 22 dB of gain margin (``signoff sim`` on the schematic, commit
   2e8e016; the same at the three corners in the CI run of e176f5e).

Steering spikes on the ramp node
   s1 and s2 switched the steering gates rail to rail in about 0.1 ns. Because Rz ties the ramp node
   to C1 with a time constant of about 80 ps, every unbalanced coupling current appears on the
   comparator input as its product with Rz. Two causes were found with a block bench of converter,
   mirror, comparators and latch around a driven C1 node. The gate edges coupled the switches'
   channel charge into the ramp node, and the cascode drains moved by about 97 mV between the dummy
   node at vm and the ramp at VH or VL, while both switches of a pair conducted for part of each edge
   and joined the ramp to the dummy node. With the dummy node held ideally at vm, slower gate edges
   still left 21 mV. With the dummy node held ideally at the ramp voltage, they left 3.5 mV. The
   buffer therefore follows the ramp, so that no switch ever joins two different voltages. The gates
   come from current-starved inverters whose limit devices take vbp and ibias. The PMOS limit (40/0.5
   um) is sized so that the rising gate slews like the falling one: with a 16 um PMOS limit the
   spike was 6 mV and the bottom turn came 2 ns later than the top turn, because the gates crossed
   late at the bottom. The spike is now 1.5 mV at tt and 2.2 mV at ss_cold (mirror_turn, against
   14.5 and 14.6 mV before). The slower gates add to the loop delay that Rz cancels: the effective loop delay
   at the two turns is 0.89 and 1.35 ns at tt and 0.83 and 1.01 ns at ss_cold (loop_delay, code 16),
   against 0.49 and 0.41 ns at tt before. Note that vm now has no load in tvfc_mirror.

Ramp bottom close to the discharge floor
   The ramp dipped 15 to 20 mV below VL, and the discharge drain reached 393 mV at tt and 384 mV at
   ss_cold against the 0.38 V floor. The spike was part of the dip. With the
   slew-limited steering gates, VL at 27/40 of Vin (439 mV) and the comparators sized for offset, the
   ramp dips 6.2, 7.7 and 6.2 mV below VL at tt, ss_cold and ff_hot, and the lowest discharge drain is
   428.3, 428.9 and 427.0 mV, which leaves 45.3, 45.9 and 44.0 mV above the floor after 3 mV of
   comparator offset (3 sigma), against the 40 mV aimed at (``signoff sim signoff/tvfc.toml
   mirror_turn --corner CORNER --schematic``, thermistor at 40 C, codes 13, 4 and 25). Run on the
   extracted core, the deck stopped with 'no such vector', because the extracted netlist does not
   name the mirror's inner nodes (dis, dummy) or the trim capacitor's top plate. It therefore runs on
   the schematic core, which the deck's first lines say. The rest of the dip is inherent: the
   comparator input sits Ix Rz below C1 while discharging, and the switch drops a few mV. In the same
   runs the spike is 0.40, 0.84 and 0.97 mV, the dummy node settles in 19.7, 23.6 and 15.3 ns against
   a 393 ns half period, and each comparator gives one pulse a period (commit 2e8e016).

Devices that must match in the layout
   The charge and feed sources (M11, M13) match the converter's reference units, and their cascodes
   (M12, M14) the reference cascode units. The NMOS diode and sink (M16, M18) and their cascodes
   (M15, M17) are two matched pairs. The four steering switches (M19 to M22) are equal, and the two
   gate drivers (M3 to M6 and M7 to M10) are mirror images, so that both gates slew alike. The
   buffer's input pair (M30, M31) and loads (M32, M33) are pairs.

Comparators and latch
---------------------

The comparators are sized for offset. Each has a PMOS input pair of 128/1 um in 16 fingers on a
cascoded 10 uA tail, resistor loads behind cascodes that hide the pair's drains, a second
resistor-loaded stage and a single-ended third stage into a mirror, then two current-loaded trip
stages and a gate that holds the output low in power-down. Every tail and load current is a
cascoded copy of the cell's own references, so the stages' currents hardly move with the supply.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
   * - Offset sigma at VH and at VL, 30 samples (mV), cmp_offset
     - 0.80, 0.76
     - not run
     - not run
   * - Raw delay to s1 at the -5 C slope, upper and lower turn (ns), cmp_delay
     - 11.8, 12.1
     - 12.3, 12.6
     - 11.8, 12.0
   * - The same at 3.0 V and at 3.6 V (ns)
     - 11.86 / 11.77, 12.17 / 12.04
     - not run
     - not run
   * - Current of one comparator (uA)
     - 36.1
     - 28.5
     - 47.2

The offset figures come from ``signoff sim signoff/tvfc.toml cmp_offset --corner tt --samples 30``,
which sweeps each comparator's input across its own threshold and bisects the trip, the delays
from ``signoff sim signoff/tvfc.toml cmp_delay`` at each corner and with ``--at vdd=3.0,3.6``. The
sweep presets a trip far outside the range, so a sample that never trips fails its figure; every one
of the 30 samples tripped within 2.1 mV of its threshold (``make coverage``, VH 634 mV and VL
439 mV, comparators without the o2 follower). The window VH - VL then has 1.16 mV sigma, 0.6% of its
195 mV, about 0.3 of a trim step. The delays were measured with the o2 follower still in place.

Comparator offset of 11 to 13 mV sigma
   The first cut's input pair was 10/0.45 um and its diode loads 2/0.45 um, so each load's mismatch
   reached the input with little gain in front of it. In 4 of 30 samples its upper comparator never
   tripped between 0.59 and 0.65 V; those samples were not traced further, because the cell was
   redrawn. The input pair's area grew from 9 to 128 um2, the loads became resistors behind cascodes,
   and the trip stages are current-loaded copies of the cell's references, which set the trip level
   without a replica of another device.


Comparator offset of tens of millivolts
   The mirror output rested near vdd minus one Vsg, far from the following inverter's threshold,
   with a front-end gain of about 7. A replica PMOS trip stage now switches near the mirror's own
   level at every corner.

Second comparator stage too slow
   A strong cross-coupled load (0.7 of the diode) raised the gain but put a 2 to 3 ns pole in the
   loop. At 0.25 of the diode the raw delay fell from 8.7 to 6.1 ns.

s1 and s2 crossing far from mid-supply
   s2 was driven one inverter earlier than s1, so they crossed at 2.93 V and 0.16 V. An always-on pass
   gate in the s2 path matches the two paths, and they cross between 1.56 and 1.86 V at every corner.

Supply change
-------------

The stretch row holds the frequency change from 3.0 to 3.6 V to 0.5% (psr, thermistor at 25 C). The
first cut changed by 0.56, 0.63 and 0.53% at tt, ss_cold and ff_hot (schematic, sign-off run). Ix,
VH and VL moved by less than 0.1 mV between the two supplies, while the comparators' raw delay fell
by about 12% (9.9 to 8.7 ns). That delay appears four times a period, and Rz C1 cancels only a fixed
part of it, so the period followed the supply.

Attempt 1: comparator stages on cascoded copies of the cell's own references
   The comparators sized for offset take every tail and load current from cascoded copies of their
   own references, so their stages' currents hardly move with vdd. The raw delay then moves by 0.09
   to 0.13 ns between 3.0 and 3.6 V (cmp_delay at tt), against 1.2 ns before. The frequency changes
   by 0.041% at tt (psr, schematic) and by 0.098 to 0.118% over the three corners in the sign-off
   of the whole circuit with the extracted core on a clean clone. The row is met at the first
   attempt, and no second one was needed.

Linearizing amplifier
---------------------

Loop gain of 53 dB at -5 C
   The output sink was built from the long load units and ran in strong inversion. It is a separate
   wide 80/1 um device, and the first-stage load is 4 um long, for 67 dB.

Input offset of -3.4 mV
   The load diode and the first-stage output sat 0.4 V apart. A wider load (8/4 um) brought the offset
   to -1.5 mV.

Slow settling on the reference
   With 4 pF the reference case crossed over at 199 kHz. The capacitor is 2.6 pF with a 36 kOhm
   resistor that adds a zero, for 300 kHz on the reference and 66 to 72 degrees at -5 C.

Output sink starved at ss_cold
   With twelve 5 uA source units, the output source gave 49 uA at ss_cold and the network took 40 uA
   with the thermistor at 40 C, which left the sink 8.7 uA. Fourteen units leave it 16.9 uA at
   ss_cold, 33.1 uA at tt and 56.1 uA at ff_hot (lin_sink), at 10 uA more supply current at tt. The
   phase margin is 69.0, 72.0 and 65.9 degrees at tt, ss_cold and ff_hot (pm_lin).

Thresholds and noise
--------------------

Threshold taps undecoupled
   vh and vl carried only 20 fF of wire, so the comparators' kickback and the mirror's buffer, which
   then sat on vm, moved vh by 4.0 mV and vl by 5.8 mV peak to peak at each turn (mirror_turn, tt,
   thermistor at 40 C). With 1 pF of cap_cmim on each they moved by 0.22 and 0.23 mV. The divider of
   forty units now sets vh at 39/40 and vl at 27/40 of Vin, so vh's source is 2.6 kOhm and vl's
   23 kOhm. vh has 2 pF (5 ns) and vl 24 pF (0.55 us), the latter against the lower comparator's
   kickback (see Loop delay). Start-up stays inside its row (startup), since the oscillator is within
   1% of its final frequency before vl has settled to 0.1%, and the first trial waits 10 us. vm is
   left undecoupled, since nothing loads it now.

Noise estimate
   ngspice's devices are silent in transient, so the period jitter is an estimate from .noise (the
   noise bench) on the operating point of each crossing. The bench uses the sparse solver, because
   KLU breaks .noise, and first checks that an rppd unit gives its 4kTR. The comparator's figure is
   its second stage's output noise up to 10 GHz, referred to the ramp by the low-frequency gain. That
   stage falls 3 dB near 250 MHz and the later stages are slower, so the figure bounds the noise that
   reaches the decision. A threshold error moves its turn twice, because the ramp overshoots and comes
   back, so each turn counts its threshold noise twice and the ramp current noise, integrated on C1
   over the half period, once. Turns are taken as uncorrelated, and the count over eight periods
   carries the jitter of sixteen turns. Four uncorrelated crossings a period would give 0.71 times the
   threshold part.

   The figures below are at tt with Rref selected (Vout 2.0 V, Ix 5.0 uA, 0.5 us half period), from
   ``signoff sim signoff/tvfc.toml noise --corner tt`` on the schematic, with the comparators sized
   for offset and the taps decoupled by 2 and 24 pF.

   ==========================================================  ====================
   Quantity                                                    Estimate (.noise)
   ==========================================================  ====================
   rppd unit (5.21 kOhm), .noise over sqrt(4kTR)               1.002
   Ramp at VH, referred from cmp_h's second stage              135 uV rms
   Ramp at VL, referred from cmp_l's second stage              139 uV rms
   Divider, Rz and mirror at cmp_h's inputs, to 250 MHz        66 uV rms
   Ramp current noise on C1 over a half period                 41 uV rms
   Period jitter, all sources                                  1.00 ns rms
   Count error over eight periods, all sources                 0.18 counts rms
   Period jitter without the comparators' own noise            0.50 ns rms
   Count error without the comparators' own noise              0.09 counts rms
   ==========================================================  ====================

   The first-cut comparators (10/0.45 um input pair) gave 747 and 752 uV rms, 5.4 ns of period
   jitter and 0.98 counts rms. The 128/1 um pair sized for offset brings the count error to 0.18
   counts rms, a fifth of the calibration's resolution.

Bias reference
--------------

Cascoded core at zero current
   The first start-up pulled only the mirror gate down, while the cascode gate floated near vdd and
   blocked the core. The start-up now kicks the core diode and both gates.

Start-up taking 6 us
   The mirror gate's capacitance was slewed by the core's small current alone. Kicks on the mirror
   and cascode gates bring start-up to 0.2 to 0.3 us.

Start-up kick left on
   The sense device sank less than the start-up pull-up, so the kick stayed on and set a wrong
   current. The sense device is 40/2 um and the pull-up 0.5/200 um (0.23 uA).

Second stable state
   A resistor across the core diode flattened the current over corners but made a second, low-current
   stable state and a 7% supply dependence. It was removed, and the ff_hot output stays 31% above
   typical.

Real-number model
-----------------

model/tvfc_analog.sv holds the analog part as its equations: Vout from the board network with the
amplifier's offset, finite gain and settling, Ix = (k Vout - Vos) / Rs, the mirror's charge and
discharge ratios with their slope in Iref, C1(code) from the drawn array, the window with the
comparators' offsets, and each turn's delay less Rz C1. The ramp moves by events, one at each turn,
with steps of a quarter of the amplifier's time constant only while Vout settles, so a whole wake-up
with tvfc_cal takes about 40 ms in Icarus.

Its parameters come from three block decks at the bench's own corner, through the corner's header
and the extracted core: benches/model_front.cir (bias, amplifier, switches and thresholds, about
3 CPU seconds), benches/model_core.cir (converter, mirror and C1, 10 s) and benches/model_decision.cir
(comparators and latch on two ramp slopes, 8 to 10 s), in the CI run of commit a7f364f. One transistor transient of the oscillator at the
reference, at the code that the model holds before it is scaled, then gives the scale of the model's
frequency. The scaled model's search gives the code that every oscillator bench runs.

C1 is not the sum of its bits
   The model's frequency at the reference agreed with the transient at the code that scaled it but
   read 0.48% low at the next code (model_reference, tt, code 14 against 13; agree on the extracted
   core). The AC capacitance of the extracted array at all 32 codes (hand AC runs at tt) departed from the sum of its bits by up to -0.27 pF: two bits on
   together give less than their sum, by 118 fF at code 14 (bits 1, 2 and 3), because their plates
   share wiring in the layout. A term for each pair of bits, from ten more AC runs, fits all 32 codes
   within 9 fF, and the row reads 0.005% at tt (``signoff sim signoff/tvfc.toml agree --corner tt``);
   in the CI run of commit e5d1053 it read 0.007, 0.011 and 0.011% at tt, ss_cold and ff_hot, and in
   that of a7f364f 0.001, 0.009 and 0.011%.

C1 read high at 1 MHz
   The first cut took C1 from the ramp's admittance at 1 MHz, where the series resistance of the
   array already adds to Im(Y). C1 now comes from 100 kHz, and the resistance from Re(Y) at 1 MHz at
   codes 0, 4 and 16.

Block deck slowed by a reset at each code
   Setting each AC's code with alterparam and reset took the core deck to 30 CPU seconds. The bits
   are now set with alter, at the same capacitance to the printed digit, in 16 s (hand runs of the
   deck at tt on the extracted core), and in 10 s with both frequencies from one AC (Sign-off time).

Unscaled model fast by 1 to 2.4%
   Before its scale, the model runs 1.41% fast at tt, 1.02% at ss_cold and 2.35% at ff_hot (caltime,
   model_scale_pct, CI runs of commits e5d1053 and a7f364f). The block decks measure the currents and the
   comparators on held or linear ramps, and miss what happens at each turn in the whole circuit,
   such as the mirror's output recovering after the steering switches. The scale from one transient takes it out, and the scaled
   model agrees with the transistors within 0.36% at -5, 25 and 40 C at every corner (agree, same
   runs).

Reference transient too short for a slow circuit
   With the planted fault tests/faults/vl_wrong_tap.patch the circuit runs at 0.63 MHz, and the
   transient at the reference, sized for 1 MHz, saw one rising edge and stopped the bench. The run is
   now sized on the model's own frequency at that code, and the fault reads 130 us on cal_time at tt
   (caltime on a patched copy, model with the extracted core's transient).

Calibration logic
-----------------

done one cycle early
   The hold timer ended one cycle short of T_SETTLE after sel_ref fell. done now fires when the timer
   reaches T_SETTLE.

Logic leakage over the power-down limit
   With the synthesised logic as transistors (690 kit cells, 93 of them flip-flops), the ipd bench
   read 6.07 uA at ff_hot against the 2 uA limit, nearly all of it on vdd_core (signoff sim ipd, the
   kit cells' schematics with the rest of the IP). One sg13g2_dfrbpq_1 leaks 21 nA at ff_hot and a
   two-input gate about 1.4 nA (hand operating points of one cell), so no smaller logic would fit beside the
   analog part's share. The logic now runs from its own rail, vdd_logic, through a header switch
   (tvfc_logic_power, a 50 um core PMOS) that pd turns off, with a small NMOS that holds the rail at
   vss meanwhile. In power-down the logic and its switch then draw 0.19 uA at ff_hot (an operating
   point of the logic with the switch, kit models at ff, 85 C, 1.32 V), and the whole IP 0.23 uA in
   the ipd bench with the clock running (CI run of commit e5d1053).

Logic released before its rail was up, cut before its reset
   A switch driven by pd alone would let the logic leave reset while its rail was still rising, and
   cut the rail before the reset had cleared en on the way down. The switch cell therefore delays pd
   by an RC of about 30 ns and makes two signals from it: pd_logic, which rises with pd and falls
   late, drives the logic's pd input, and the header's gate, which falls with pd and rises late.
   On the way up the rail is within 5% 2 to 4 ns after pd falls, and pd_logic falls 22 to 26 ns
   after it; on the way down pd_logic rises within 1 ns and the header opens 24 to 26 ns later, at
   every corner (hand transients of the cell's schematic alone, with 10 pF and 24 kOhm on its rail). The first cut with thick-oxide
   gates took 93 ns to raise the rail at ss_cold, because their threshold leaves little drive at
   1.08 V; core devices add about 10 nA of leakage and switch in nanoseconds. ref_count and cal_range
   now reset with the rest of the logic, because their flip-flops lose their state with the rail.

Logic clock current over the active-current limit
   With all 93 flip-flops on one gated clock, OpenSTA put the logic's current at 140 uA during a
   calibration (hand run of flow/power.tcl on the synthesised netlist, typical Liberty, clock at
   32 MHz, data at 0.1 toggles a cycle), and the routed logic at 131 uA even after the next fix
   (hand run on a routed design of flow/run_flow.sh). With the analog part's 271 uA on Rref
   that exceeds the 400 uA limit. The 45 flip-flops of the trial results and the held count now take
   their clock through two more clock gates, which pass only the edges that change them, and the
   clock tree is built of sg13g2_buf_2 in place of the flow's sg13g2_buf_8, whose tree drew a third
   of the routed logic's power. The routed logic then draws 111 uA by the same estimate (iq, CI run
   of commit e5d1053). A transistor run of the synthesised netlist before these changes read 106 uA
   over the start-up wait alone, where only the timer counts, and took 16 CPU minutes for 0.9 us
   (a deck of the kit cells' schematics, not kept), so the iq bench takes OpenSTA's estimate on a
   routed logic of its own. OpenSTA gives every pin behind a clock gate the full clock's activity,
   even with set_sense -stop_propagation at the gate, so flow/power.tcl lists the cells behind the
   trial and hold gates and tvfc/bench.py scales their power by the edges that the gates pass.

Clock-gate model in Icarus
   Icarus does not parse the kit's whole cell library (ifnone on edge-sensitive paths). The build takes
   sg13g2_lgcp_1 alone from it.

Layout
------

The drawn core is tvfc_core, one flat cell written by layout/tvfc_core.tcl in Magic with the kit's
device generators (``make layout``, then ``make plot`` for doc/tvfc_core_layout.png). Every transistor
and resistor has its own guard ring, a substrate tie for NMOS devices and resistors and an nwell tie
for PMOS devices, so every N+ area outside a well lies within a few micrometres of a tie. Devices
stand in rows on a Metal1 body rail. Gates and top resistor heads reach Metal3 tracks above the row,
diffusions and bottom heads reach tracks below it, one track per net, and vertical Metal4 trunks join
the tracks of one net across rows. vs touches only PMOS drains and rppd bodies, so no N+ diffusion
sits on it.

The matching drawn is as follows.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Devices
     - Arrangement
   * - Converter input pair, 8 units of 10/1 um
     - D A B B A A B B A D in one row
   * - Mirror reference (8 units of 32/2 um) with the charge and feed sources (M11, M13)
     - D R R R R C F R R R R D, the copies at the centre
   * - Reference cascode (8 units of 16/1 um) with the two copy cascodes (M12, M14)
     - the same order in the row above
   * - Converter load pair, 2 units of 8/2 um each
     - D A B B A D
   * - NMOS diode and sink (M16, M18), 2 units of 15/2 um each, and their cascodes (M15, M17),
       2 units of 7.5/1 um each
     - D A B B A D in two rows
   * - Steering switches M19 to M22, 2/0.45 um
     - D S S S S D in one row
   * - Steering gate drivers, M3 to M6 and M7 to M10
     - two identical stacks side by side, the PMOS halves (M3, M4 and M7, M8) in the buffer row and
       the NMOS halves (M6, M5 and M10, M9) in the row below
   * - Dummy buffer input pair (M30, M31), 2 units of 10/0.5 um each
     - D A B B A D
   * - Dummy buffer loads (M32, M33), 2/2 um
     - D A B D
   * - Rs, ten 5 kOhm segments
     - one row with a shorted dummy segment at each end
   * - C1, 44 base and 1, 2, 4, 8, 16 trim units
     - 9 by 9 common-centroid array in a ring of dummies

The C1 array places the LSB unit at the centre and every other unit in point-symmetric pairs, so
each bit's centroid is the array's centre. Each trim bit takes pairs spread evenly over the distance
from the centre, and the base takes the nearest pairs left. The six places left over are
dummies at the array's edge. Every unit has the same bottom-plate tab and
Metal4 stub through the full channel below it. The trim units' top plates form node top and the
base's form node base, each joined to its neighbours of the same node on TopMetal1. Every group of
joined plates (19 in all) drops once to its own track, from its lowest unit. The channel below each
row of units carries the tracks in the order top, vss, base, b0 to b4, so that vss lies between the
two plate tracks and little wiring capacitance bridges Rz2. Each track runs from its first stub to
its trunk. Dummy units have their top plate shorted to their own bottom plate on vss. The unit counts
and the lengths of Rz1 and Rz2 (rz1_length, rz2_length) are parameters at the top of the script.
When Rz is retuned, you copy the schematic's lengths there. The plan is printed in
build/layout/magic.log.

The nets top and base carry the labels xtrim_top and xtrim_base, their names in the extracted core,
because benches probe them and a layout that LVS refuses keeps only labelled names.

The figures below are on the extracted core (capacitance only). The phase margins come from
``signoff run signoff/tvfc_core.toml``, and the loop delay and the ramp slope from the sign-off run on
a clean clone of commit e176f5e (``.ci/run``). The schematic column comes from ``signoff sim signoff/tvfc.toml
pm_conv --corner tt``, whose bench holds the converter and mirror as schematics without wire loads,
and from the loop_delay bench run with ``--schematic`` at tt, with the estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Schematic, tt
   * - Converter phase margin, Vout of -5 C (deg)
     - 68.3
     - 73.7
     - 61.5
     - 72.1
   * - Converter phase margin, Vout of 40 C (deg)
     - 75.5
     - 80.0
     - 69.5
     - 78.7
   * - Effective loop delay, fixed time, worst of both turns at codes 0 and 31 and the held code (ns)
     - 0.57
     - -1.61
     - 2.25
     - not run
   * - Ramp slope at -5 C, code 0, rising (V/us)
     - 0.291
     - 0.246
     - 0.353
     - not run

The loop delay is given with its sign, where a negative delay means that Rz advances the turn by
more than the loop delays it; the table in Loop delay gives each turn and code. On the first drawn
core every turn at tt came 0.6 to 1.3 ns later on the extracted core than on the schematic, and Rz
is tuned on the extracted core.

The core measures 304.4 by 413.9 um (125,990 um2). Its wiring adds 2.67 pF in all (the extracted
core of the CI run of e176f5e). The wiring
capacitance of C1's nodes is given below (extracted by ``signoff run signoff/tvfc_core.toml``).

==================  ==========  =========================================
Net                 Total (fF)  Largest parts (fF)
==================  ==========  =========================================
top                 252         vss 159, base 35, b4 21, b3 11, ramp 10
base                242         vss 170, top 35, b0 18, ramp 10
b0                  67          vss 28, base 18, b1 15
b1                  91          vss 33, b2 31, b0 15
b2                  104         b1 31, b3 31, vss 29
b3                  172         b4 65, vss 55, b2 31, top 11
b4                  238         vss 126, b3 65, top 21, trim_en_b 12
==================  ==========  =========================================

A bit whose switch is open leaves its bottom-plate wiring in series with its units, so C1 at code 0
reads higher than on the schematic. The ramp slope at code 0 was 7% lower on the extracted core at
tt, about 3.5 units of the base, and the trim range is centred on the extracted core (see Trim
range).

pSD too close to the gate ends
   With gate contacts on the top side only, the generator placed the guard ring 0.3 um from the
   bottom end of each gate, where thick-oxide devices need 0.4 um (pSD.i1, pSD.j1). Every transistor
   is now drawn with its guard ring 1 um from the device core (set_y_to_guard).

Metal2 notch in multi-finger devices
   With its gates joined (conn_gates), the generator ran a Metal2 bar 0.15 um from the top of each
   source and drain strip (M2.b). The fingers' gates are now drawn apart and each one is brought to
   its track.

Capacitor terminals shorted to trunks
   LVS found the two compensation nets joined to ib_mir: the via stacks that bring each capacitor's
   plates down to Metal2 have Metal4 pads, and trunks ran through them. Trunks over the device rows
   now skip the capacitor terminals.

Bias cell without a layout in the core's bench
   Listing tvfc_bias as a cell of the core's configuration made the extracted phase-margin row read
   as met on the schematic only. The bench reads the bias cell's netlist itself, so the row is judged
   on the extracted core.

s1 kicking the ramp at every turn
   With the new mirror drawn and the Rz split, the effective loop delay read -24.2 ns on the
   extracted core at tt (upper turn, code 31, -5 C) against +0.9 ns on the schematic. The s1 trunk
   ran beside the ramp's trunk, which now climbs to the buffer's input in the top mirror row, and
   coupled 25.5 fF into the ramp. Each s1 edge put about 84 fC (25.5 fF times 3.3 V) through Rz1,
   which pulled top 70 mV below base for about a nanosecond at the upper turn at code 0 and moved
   C1's charge at every turn. s1 and s2 now take the first trunks, beside the vdd trunk and en_h,
   away from the ramp and from the enable inverters' outputs. That still left the s1 track beside
   the ramp's in the buffer row (1.4 fF), so the vdd track of the dummies' gates now runs between
   them, and the steering gates' trunks were moved off the dummy node's trunk (3.3 fF to g_dis).
   These two changes moved the upper turns by 0.3 to 0.4 ns at tt and the lower ones by up to
   0.2 ns. s1 and s2 now couple 0.23 and 0.24 fF into the ramp, which cancel, and nothing into top
   or base.

Rule scripts
------------

layout/rules.py measures two of the kit's rules on a GDS file with the project's own code, apart from
the kit's DRC deck. You run it on the drawn core with ``make rules``, which ``make test`` also calls
before pytest, or on any layout with ``python3 layout/rules.py LAYOUT CELL``. It prints each rule's
count of violations as ``name = value`` with the place of each, and exits with 1 when any violation is
found. It exits with 2 when the layout is missing or unreadable, when the cell is not in it or holds no
shape on the measured layers, and when a cell with Activ has no N+ area or no substrate tie.

For LU.b, N+ is taken as the kit's deck takes it: Activ not under pSD or nSD.block, outside NWell
and PWell.block. A substrate tie is Activ under pSD outside the same two layers. Every part of every
N+ area must lie within 20 um of a tie as a Euclidean distance. The script draws that reach as the
ties with a 256-sided stadium around each of their edges, with every vertex on the circle, so a
distance can read up to 2 nm high at 20 um. It also prints the largest distance found
(lu_b_worst_um), found by halving the radius down to 1 nm. Note that the kit's deck flags only an N+
area that the reach misses entirely, so a long area that leaves it in part is caught here alone.

The spacing rules take the wide part of each line as what is left after it is shrunk and grown back
by half the width, as in the kit's deck, and check the space between every shape and that wide part.
A width or a run must exceed its value by one database unit (1 nm).

.. list-table::
   :header-rows: 1
   :widths: 22 22 18 18 20

   * - Rule
     - Layers
     - Wider than (um)
     - Run above (um)
     - Space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2
     - 5
     - 50
     - 5

Shielding is turned off in the spacing check. With it on, the wide part lies on its own line's edges
and hides every pair of two wide lines, and the script then misses its case m1_e_both_wide (two
0.4 um Metal1 lines 0.21 um apart). With it off, a pair is also measured through a shape that stands
between the two lines. The kit's minimum width and space leave room for that only under M1.f
(0.18 + 0.16 + 0.18 um is less than 0.6 um), where the shape between itself stands closer than the
limit to the wide line. Inductor areas are not left out of TM2.bR as in the kit's deck, because the
core has none.

The cases in tests/cases/rules/ place each figure on both sides of its limit (N+ at 19.9 and
20.1 um from a tie, spaces of 0.21 and 0.23 um on Metal1, widths of 0.29 and 0.31 um, runs of 0.9
and 1.1 um, and the same pairs for the 10 um case, Metal2 to Metal5 and TopMetal2). tests/test_rules.py
writes them as GDS files in a temporary folder and also feeds the script missing, garbled and empty
layouts. ``python3 -m pytest -q tests/test_rules.py`` passed its 72 tests in 20 s.

``make rules`` on the drawn core from ``make layout`` found no violation of any of the 12 rules in 5 s.
The farthest part of an N+ area lies 2.550 um from a tie (60 N+ areas, 78 ties).

Sign-off time
-------------

CI's CPU time comes from the CPU report at the end of ``.ci/run`` on a clean clone, with shared/
beside it, an empty HOME and this machine's 8 cores:

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Commit
     - CPU minutes (user, sys)
     - Minutes on 8 cores
     - What it ran
   * - e5d1053
     - 182.8 (181.4, 1.4)
     - 40.7
     - the model's search in every oscillator bench, every run to its full length
   * - 243e2db
     - 165.5 (164.3, 1.2)
     - 36.1
     - the same with noopiter; the same values.csv
   * - 7a7dc16
     - 124.2 (123.2, 1.0)
     - 30.2
     - runs that end at the first edge after their periods, loop_delay's too
   * - a7f364f
     - 151.1 (149.9, 1.2)
     - 37.0
     - the same with loop_delay at its full length again
   * - eb323c8
     - 149.0 (147.8, 1.2)
     - 35.9
     - the documents of a7f364f's run on the same decks; the same values.csv
   * - 1050da5
     - 153.0 (151.8, 1.2)
     - 38.3
     - the same decks; the same values.csv
   * - 50e3c68
     - 151.6 (150.3, 1.3)
     - 31.9
     - the wake at trtol 7 with a 1.7 ns step limit; values.csv as before but for wake
   * - 82d181a
     - 143.7 (142.4, 1.3)
     - 28.1
     - loop_delay with each turn read against its own approach and short windows
   * - a4e522e
     - 134.6 (133.4, 1.2)
     - 26.9
     - the same decks and the same values.csv
   * - 17ddca7
     - 183.4 (182.3, 1.1)
     - 36.1
     - the mended dummy buffer; most held runs one period longer (see below)
   * - e176f5e
     - 164.5 (163.5, 1.0)
     - 33.6
     - held runs started discharging, as the former circuit's operating point had them

The same benches cost 15 to 30% more CPU time in one run than in another on this shared machine:
f25 at tt took 1.54 CPU minutes in the run of 7a7dc16 and 1.83 in that of a7f364f with the same
decks, and the wake bench 18.3 and 22.4. On one day the reference transient at tt took 26 to 31 CPU
seconds alone and 30 to 34 seconds with seven copies beside it (hand runs of one deck), and the
wake took 14.5 CPU minutes alone (``signoff sim``) and 15.6 to 17.1 in the CI runs of 50e3c68 and
82d181a. The runs of 82d181a and a4e522e kept 4 and 10% of the 150 CPU minutes to spare, a weak
point that the runs of 17ddca7 and e176f5e show: both pass 150.

In the run of 17ddca7 the mended dummy buffer had changed the held operating point's latch state.
The held start asked for the ramp at 0.5 V charging, but on the former circuit the operating point
had put the latch into the other state, so the oscillator discharged first and its first rising edge
came 0.16 us after release; a run near 1 MHz that settles one period and measures one ended on the
rising edge at 2.16 us, just after its 2.06 us mark. On the mended circuit the oscillator charged
first, its rising edges fell at 0.84, 1.84 and 2.84 us, and such runs ran to 2.84 us with the same
number of time points per microsecond (f25 at tt by hand, both circuits side by side). The held start
now asks for the discharging state, with the latch's own nodes held, and the runs end at 2.14 to
2.22 us again. The run of e176f5e still took 164.5 CPU minutes. The former circuit costs as much on
this machine today: lin at tt took 8.50 CPU minutes on 8b5846c and 8.99 on e176f5e side by side
(``signoff sim``), against 6.4 in the CI run of 82d181a; iq took 8.02 and 9.79, the latter with
one run stopped on its time step and rerun; startup's 10 us run from power-down took 8,017 and
8,016 time points on the two circuits; and the wake of 8b5846c took 18.1 CPU minutes alone that
day, against 14.5 alone when it was committed. The row
ci_cpu in signoff/pending holds it. The largest item left is the model's transistor transient at the
reference, which 35 of the 38 searches run to scale the model (about 16 CPU minutes); a model that
needs no scale would remove it, and a 2-core machine takes about 85 minutes.

The table gives each command bench's own CPU time (cpu_min, user and sys of its ngspice, Icarus and
OpenROAD runs) in the run of e176f5e. Faults rerun their benches in a patched copy: rz_too_short
runs loop_delay at the three corners again (13.0 CPU minutes), and vl_wrong_tap runs caltime (3.5).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench (CPU minutes)
     - tt
     - ss_cold
     - ff_hot
   * - f25
     - 2.3
     - 1.6
     - 2.1
   * - lin (ten points)
     - 8.5
     -
     -
   * - startup
     - 6.3
     - 5.0
     - 6.4
   * - iq (with the logic's flow)
     - 8.7
     -
     -
   * - psr
     - 2.6
     - 3.7
     - 1.9
   * - vfc, nominal
     - 2.7
     - 2.5
     - 2.7
   * - vfc, five mismatch samples
     - 3.5, 3.0, 2.9, 4.2, 3.4
     -
     -
   * - loop_delay
     - 3.9
     - 4.4
     - 3.7
   * - coverage, five mismatch samples
     -
     - 1.5, 1.4, 1.5, 1.4, 2.5
     - 1.7, 1.7, 1.8, 1.8, 2.0
   * - wake
     - 18.6
     -
     -
   * - caltime
     - 1.0
     - 1.2
     - 1.1
   * - terr
     - 1.4
     - 1.5
     - 1.1
   * - agree
     - 3.6
     - 3.8
     - 3.5
   * - flow (no corner)
     - 3.0
     -
     -

Every whole-circuit transient costs about 11 CPU seconds for each microsecond simulated (about 450
PSP devices; one Newton iteration of the whole circuit takes about 2.2 ms, 80% of it loading the
device matrix, where a PSP device takes about 3.5 us a load and an rppd resistor 0.6 us, hand
transients of 100 of each), so the time goes into fewer microseconds:

- Each run starts enabled from an operating point with the ramp held at 0.5 V and the steering and
  the latch's output held in the charging state (.ic), which ngspice releases at time zero. The
  latch itself settles in the other state (hand operating point of the reference at tt), which it
  drives at release. The oscillator
  then runs from its first period and the amplifier and thresholds are settled at once, so a run
  measures after 1 us in place of 5 us from power-down. The period that starts at release is still
  315 to 330 ppm short, and the one from 1 us within 30 ppm of the settled one (hand runs of 9 us at
  tt: the reference, and the thermistor at -5 and 40 C).
- A frequency is measured over one period, because a settled period repeats within 60 ppm and one
  period gives the count to a tenth of a count. A code step settles in one period.
- A run that measures whole periods ends at the first rising edge of osc after its last window's
  periods (benches/osc_tran.cir): a stop pauses ngspice at the first point after that time with osc
  low, a second at the next point with osc high, and wrdata writes the run up to there. Before, each
  run went on to a length sized for two periods at 7% below the expected frequency. The period
  measured is the same one, the last whole one in its window; the pause moves its closing edge by
  16 ppm of the period (hand runs of the reference at tt with and without it). Between the runs of
  243e2db and 7a7dc16 the frequency at 25 C moved by 20 ppm and the transfer ratio errors by up to
  0.02% (values.csv), and loop_delay more, below. The reference
  at tt now ends at 2.19 us in place of 3.15 us, and f25 at tt took 1.54 CPU minutes against 2.28.
- The model's search costs each oscillator bench its three block decks (about 3, 10 and 8 to 10
  CPU seconds) and one reference transient of about 2.2 us (about 22 CPU seconds). The core deck takes
  both AC frequencies of a code from one analysis (ten points from 100 kHz to 1 MHz; a two-point
  sweep gave one point), because each AC costs an operating point in gmin stepping; that saved 3 s
  a search with the same figures. There are 38 searches in a CI run, because benches share no
  results and each mismatch sample repeats the search on nominal devices.
- Every operating point of the whole circuit and of the core deck ends in gmin stepping, because
  the off trim plates float, so ngspice skips the direct Newton attempt (noopiter).
- startup runs 10 us at code 16, whose final frequency scales the model in place of a separate
  transient, and 10 us at the model's code.
- The wake bench's 32 MHz clock runs inside the co-simulated logic (tests/rtl/tvfc_cal_cosim.sv), so
  the analog solver never steps through its edges. With any XSPICE instance in a deck, ngspice cuts
  trtol from 7 to 1, as its log says, and so took about 270 steps through each turn of the ramp in
  place of 128 (hand runs of the wake deck over 6 us at tt, with and without each instance). The
  bridges and the co-simulated logic have no truncation error of their own, so the wake deck sets
  xtrtol = 7, the value of every other transistor bench. At the 2 ns step limit that stopped on the
  time step at 68 us, so the wake starts at 1.7 ns, the first fallback of the other benches, and
  falls back to 1 ns. It took 14.5 CPU minutes against 21.1 (``signoff sim`` wake at tt, whole
  circuit with the extracted core), with the same code 13, a reference count of 512 against 513,
  75.8 us against 74.8 us of calibration and a frequency error of 0.105% against 0.150%. xtrtol of
  2, 3 and 4 at 2 ns had each passed 15 CPU minutes without ending and were stopped.

Ending loop_delay at the first edge moved its figure
   With the same end in loop_delay, and its code windows cut to 1.35 periods, loop_delay took 3.7 to
   4.1 CPU minutes a corner in place of 5.1 to 6.3, but the fixed delay at ff_hot read 3.38 ns in
   place of 2.90 (CI run of 7a7dc16): code 26's lower turn went from 2.90 to 1.21 ns and code 31's
   from 2.62 to 3.38 ns. The windows then ended a period earlier, and the thresholds' means over
   them moved, not the turns (Threshold read over the whole window, in Loop delay). With each turn
   read against its own approach, the windows are now short.

Several ways failed. reltol = 2e-4 saved nothing at tt (2.91 CPU minutes for f25 against 2.75,
signoff sim f25 on a copy at the three corners) and moved the ss_cold reference by 0.03%, enough
to hold code 4 in place of 3. KLU took the core deck from 20 to 31 CPU seconds (it ran on two
threads), and .nodeset on the trim plates left every operating point in gmin stepping (hand runs
of the core deck at ss_cold). noopiter saved 13% of f25 at tt (2.39 against 2.75 CPU minutes,
signoff sim f25) with the same figures. A step limit of 3 or 4 ns saved 8 and 16% of a reference
run at tt but moved its period by -200 and +230 ppm, and 5 ns or more, or trtol = 14, stopped
ngspice on its time step within 1.2 us (hand runs); at 3 ns vfc moved by up to 0.03% and
ff_hot's code from 26 to 25 (signoff sim vfc on a copy). Nodesets from a bench's first operating
point cut the next operating point from 1548 Newton iterations to 38 where the next run keeps the
reference selected, but Newton failed from it with the thermistor selected, which then costs the
failed attempt as well (signoff sim f25 on a copy), so few runs would gain. In each CI run 11 or
12 runs stopped on their time step about 4.5 ns before an edge of osc, at the
comparators' decision, and were run again at 1.7 ns (reference_04 at ss_cold at 1.673 us each
time, in seven benches, until the held start changed in e176f5e; 8 runs in its CI run). itl4 = 20 left that stop in place (signoff sim f25 on a copy), and so did
itl4 = 50, with the same figures to the last digit (signoff sim f25 at ss_cold and loop_delay at tt
on a copy). ngspice writes that stop to standard error, so a hand run that keeps only its output
seems to run through. A step limit of 1.7 ns from the start cost a reference run at tt 13% more (hand runs),
more than the reruns cost. In the held operating point before e176f5e the oscillator latch held
the state opposite to the held steering, and a larger gmin factor (100 or 1000) saved up to 2 CPU
seconds an operating point but landed the latch the other way round (hand runs of the reference at
tt), so every held run would have started from another state; the direct Newton attempt did not converge with
itl1 of 400 or 1000 either, with or without the latch's nodes held as well. In the core deck a
larger gmin factor was slower. The logic's flow with the platform's own routing tracks in place of
flow/make_tracks.tcl took 9.5 CPU minutes against 2.8, with 336 violations after the first detailed
routing pass against 254 (run_flow.sh by hand).
