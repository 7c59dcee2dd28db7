Design review
=============

The plan was read against the specification case by case before any circuit was drawn, and again by a
second reading of the plan alone. Each finding below was worked through with the plan's own numbers. The
table gives the failing case, its severity, what the design does about it, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In power-down at ff_hot the 32 MHz clock still reaches every flip-flop of the calibration logic,
       about 1 uA each on vdd_core, far above the 2 uA power-down limit.
     - Blocks i_powerdown
     - The clock passes the kit's clock-gate cell sg13g2_lgcp_1, which is open only while pd is low and
       calibration is not done.
     - ipd bench at ff_hot with the synthesised logic as transistors; see R4-1 for its leakage
   * - DR-2
     - The loop delay adds four times to each period, and hurts most at -5 C where the ramp is slowest.
       10 ns gives 1.67% of ratio error at -5 C against the 1.0% transfer limit.
     - Blocks transfer
     - Rz in series with C1 advances each turn by Rz C1, which is set to the typical delay of the
       comparators and latch, so only the spread of that delay remains.
     - loop_delay row (4 ns or less at every corner); vfc at -5 C and 40 C; cmp_delay design bench
   * - DR-3
     - At ss_cold half a trim step, one count, the model and the switches add to 1.55% at 25 C,
       over the 1.5% limit.
     - Blocks freq_25c
     - The count runs on both clock edges, a tie keeps the lower code, and the host reads the held
       reference count.
     - f25 at every corner; logic bench cases for the tie and the count
   * - DR-4
     - At ff_hot the trim needs code 29.8 of 31 with the plan's first base capacitance.
     - Erodes freq_25c
     - Cb is 0.776 of C1 at code 14, so the typical corner lands near the middle of the range.
     - f25 prints the held code and the reference frequency at codes 0 and 31 at every corner
   * - DR-5
     - Calibration takes 92.5 us at ss_cold once each count waits for an osc edge, and a sixth trial
       repeated a code already counted.
     - Erodes cal_time
     - Five trials; the held code is the nearer of the last kept and last dropped codes, both counted;
       a sixth trial only when every bit was dropped.
     - logic bench; wake bench prints the calibration time; caltime on the model when it is built
   * - DR-6
     - At 40 C the ramp's lowest point sits 5 to 10 mV above the discharge cascode's limit.
     - Erodes transfer
     - VH = 0.95 Vin and VL = 0.65 Vin, with the same 195 mV window.
     - vfc prints the ramp's lowest voltage at 40 C
   * - DR-7
     - The linearizing amplifier settles in about 3 us at the reference, so start-up is close to an
       8 us wait before the first trial.
     - Erodes cal_time
     - The logic waits T_START = 10 us, above the start-up measured at every corner.
     - startup bench at every corner prints the measured start-up and T_START
   * - R2-1
     - The phase margin bench of the linearizing amplifier left out the switched-off reference branch.
       With 5 pF on ref_sw and on board node X the loop loses 5 to 9 degrees at -5 C.
     - Blocks pm_lin
     - pm_lin carries the whole board network with 5 pF on each of th_sw, ref_sw and node X, and the
       amplifier is compensated for it.
     - pm_lin at every corner, with the thermistor at -5 C and on Rref
   * - R2-2
     - The active-current bench measured only after calibration and at no stated thermistor
       temperature, missing the calibration state and the extra network current at 40 C.
     - Erodes i_active
     - iq prints the larger of the current with the thermistor at 40 C and on Rref as in calibration,
       with the synthesised logic's clock current in the calibration state (see R4-2).
     - iq at the typical corner
   * - R3-1
     - The active-current bench read ngspice's time column as the vdd current, because wrdata writes a time
       column before every vector. It printed 254 uA where the circuit draws about 269 uA.
     - Erodes i_active
     - The waveform reader takes each vector by the name that ngspice writes above it (wr_singlescale and
       wr_vecnames), and checks the time columns of the paired layout.
     - tests/test_measure.py on files written by ngspice (tests/cases/wrdata); iq at tt
   * - R3-2
     - Comparator offsets of 11 to 13 mV sigma move the window by about 8% sigma, while the corners leave two
       trim codes at ff_hot and four at ss_cold, so many dies could not be calibrated.
     - Blocks freq_25c
     - The comparators are sized for offset (0.80 and 0.76 mV sigma), the base capacitor is 44 units so that
       the corners and crossings that bind each end keep equal margins (1.07 to 1.26 steps at the
       crossings, 1.95 to 5.30 over the sign-off's mismatch samples), and rows of the project's own hold
       one step to spare at the binding end.
     - trim_coverage (5 samples at ss_cold and ff_hot); trim_coverage_crossings (make crossings); make coverage
       (30 samples, recorded in the design notes)
   * - R3-3
     - loop_delay ran code 16 at every corner and printed its magnitude, while Rz C1 moves by 5 ns over the code.
     - Erodes transfer
     - Rz is split so that the advance is flat over the code, and the row runs codes 0 and 31 at both
       thermistor ends with the sign kept, judged on the largest magnitude of each turn's fixed time,
       which the two thermistor ends part from a threshold offset. vl's 24 pF stops the lower
       comparator's kickback from delaying the lower turn.
     - loop_delay at every corner; planted fault rz_too_short
   * - R3-4
     - The supply-ramp case of bias_start was timed against its own final current, so a bias stuck low passed.
     - Erodes bias_start
     - The ramp case is timed from the moment the supply passes 3.0 V against 90% of the enable case's current.
     - bias at every corner; planted fault bias_no_startup
   * - R3-5
     - switch_match had no mismatch samples and read zero by construction.
     - Erodes switch_match
     - The row takes five mismatch samples.
     - switch_match (5 samples)
   * - R3-6
     - The mirror's dummy node took most of a half period to settle at each turn and dragged the taps.
     - Erodes transfer
     - The dummy buffer follows the ramp with a faster second stage, and the taps are decoupled.
     - mirror_turn design bench at every corner
   * - R3-7
     - Steering spikes of 14 to 20 mV at each turn, and a ramp bottom at the discharge cascode's floor at
       ss_cold with the thermistor at 40 C.
     - Erodes transfer
     - Slew-limited, matched steering gates and a dummy node at the ramp's voltage. VL moves to 27/40 of Vin.
       The spike is under 1 mV, and the discharge drain keeps 44 to 46 mV above the floor after 3 mV of
       comparator offset at every corner (mirror_turn on the schematic core).
     - mirror_turn (spike, margin, pulses per period at ff_hot)
   * - R3-8
     - The divider taps had 20 fF each and no noise figure existed.
     - Erodes freq_25c
     - 2 pF of cap_cmim on vh and 24 pF on vl, and a .noise estimate turned into period jitter (1.0 ns rms)
       and count error (0.18 counts rms over eight periods).
     - noise design bench (estimate from .noise)
   * - R3-9
     - The host's read-back returned a temperature for an open or shorted thermistor or a full-scale count.
     - Erodes temp_error
     - tvfc.network refuses a resistance outside -40 to 150 C of the curve, a zero or full-scale count and a
       frequency that is not finite.
     - tests/test_network.py, both sides of each limit
   * - R3-10
     - startup, iq, psr and loop_delay ran code 16 while the documents said otherwise.
     - Erodes the documents
     - startup runs code 16 as the first trial sees it, loop_delay and coverage the ends of the range, iq and
       psr the code held at their corner on nominal devices, each stated in the README and signoff/pending.
     - the benches print the code they ran
   * - R3-11
     - make main printed no figure that a user sees.
     - Erodes use
     - main prints the held code, count, calibration time, and frequency and read-back at -5, 25 and 40 C.
     - make main; sample in the README
   * - R3-12
     - osc was loaded with 5 fF, two helpers were dead code, the deck's thermistor was untested, and a test
       could not fail.
     - Erodes the benches
     - osc drives a kit flip-flop's D pin and 15 fF; board.inc's thermistor is tested against the curve; the
       run-length test checks the slowest corner.
     - tests/test_thermistor.py, tests/test_bench.py
   * - R3-13
     - The comparators' raw delay falls by 12% from 3.0 to 3.6 V and counts four times a period.
     - Erodes supply_change (stretch)
     - Attempts recorded in the design notes.
     - psr at every corner
   * - R3-14
     - CI took 277 CPU minutes, beyond 120 minutes on a 2-core machine.
     - Blocks landing
     - Whole-circuit runs start enabled from a held operating point and measure one settled period.
       f25, lin and vfc confirm the corner's held code by one count of the reference and search only
       where it is not confirmed, and mismatch samples keep the nominal code. The wake bench's clock
       runs inside the co-simulated logic, and ipd runs 10 us with the clock in its last 3 us. CI
       took 90.0 CPU minutes (23.6 minutes on 8 cores, clean clone of commit 2ff6ee6).
     - CI's CPU time, reported with each landing
   * - R4-1
     - With the synthesised logic in the power-down bench (690 kit cells, 93 flip-flops) the IP drew
       6.07 uA at ff_hot. The clock gate stops only the clock, and one flip-flop leaks 21 nA there.
     - Blocks i_powerdown
     - The logic runs from a switched rail. tvfc_logic_power cuts it in power-down and orders the
       switch and the logic's reset so that the logic leaves reset only with its rail up and is reset
       before the rail goes. ref_count and cal_range reset at every wake-up.
     - ipd at ff_hot with the synthesised logic as transistors behind its switch
   * - R4-2
     - With every flip-flop clocked at 32 MHz through a calibration the logic draws about 140 uA
       (OpenSTA, typical Liberty), which with the analog part's 271 uA on Rref passes the 400 uA limit.
     - Blocks i_active
     - The trial results and the held count, 45 flip-flops, take their clock through gates that pass
       only the edges that change them, for about 102 uA in all.
     - iq at tt, with the logic's share estimated by OpenSTA from the synthesised netlist
   * - R4-3
     - The model's C1 as the sum of its bits put the model 0.48% off the transistors one code from
       the code that scaled it, because bits on together give less than their sum in the drawn array.
     - Blocks model_reference
     - C1 has a term for each pair of bits, from AC runs of the drawn array at every one- and two-bit
       code.
     - agree at every corner
   * - R4-4
     - Each oscillator bench kept a code from a table of earlier runs or searched on the transistors,
       where the specification asks for the code that the model's search finds at the same corner.
     - Erodes every row after calibration
     - The benches take the model's code, from block simulations and one reference transient of
       their own, and print it with the model's scale; a mismatch sample keeps the nominal code.
     - f25, lin, vfc, startup, iq, psr, loop_delay and wake print the model's code
   * - R4-5
     - With the model's search in every oscillator bench, each mismatch sample repeating it on
       nominal devices, and the rows on the model, CI takes 165.5 CPU minutes against 150 (clean clone of
       243e2db).
     - Erodes landing
     - Operating points skip the direct Newton attempt that never converges (13% of a whole-circuit
       run), and runs that measure whole periods end at the first rising edge of osc after them
       (about 25%). The wake keeps trtol at 7 where ngspice would cut it to 1 for its XSPICE
       instances (a third of its 21 CPU minutes), and loop_delay reads each turn against its own
       approach, which lets its windows shrink by a third. CI took 143.7 and 134.6 CPU minutes (28.1
       and 26.9 minutes) on clean clones of 82d181a and a4e522e, with 4 to 10% to spare, and 164.5
       on e176f5e (signoff/pending); the model's reference transients (about 16 CPU minutes) are the
       largest item left.
     - CI's CPU time, reported with each landing
   * - R6-1
     - The dummy buffer had 43 to 48 degrees of phase margin while sourcing Ix; no row measured it.
     - Blocks phase margin
     - Nulling resistor 9.3 kOhm, above its sink's 1/gm; sink of eight 2/0.5 um units.
     - pm_dummy row; make crossings
