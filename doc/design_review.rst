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
     - ipd bench at ff_hot with the clock running into the gate cell as transistors; the synthesised
       logic joins it with the flow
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
     - iq prints the larger of the current with the thermistor at 40 C and on Rref as in calibration.
       The synthesised logic's clock current is not in it yet.
     - iq at the typical corner; the logic's share is listed as open in signoff/pending
