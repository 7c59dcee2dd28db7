DurableThermVFC datasheet
=========================

DurableThermVFC converts the temperature of an NTC thermistor on the board into a square wave whose
frequency is linear in temperature, 1.00 MHz at 25 C, for the battery monitor of an underwater
vehicle's pack. It is an IP block on IHP SG13G2: the analog part runs on sg13_hv devices from a 3.0
to 3.6 V supply, and a small calibration logic on the 1.2 V core supply trims the oscillator against
a 10 kOhm board reference at every wake-up. The host counts the output frequency and the held
reference count, and converts both to temperature with the equations below.

Operation
---------

A board network of Rf, Rcal and the thermistor Rt around the on-chip linearizing amplifier makes
Vout = Vin (1 + Rf / (Rt + Rcal)). Rcal places the inflection of Vout(T) at 17.5 C, so Vout is linear
in temperature to within 1.4% of span from -5 to 40 C (an ideal converter, worked out with
``tvfc.network``). The converter forces Vout across an on-chip
50 kOhm resistor Rs, and a cascode mirror charges and discharges the trim capacitor C1 with an eighth
of that current. Two comparators and an SR latch turn the ramp around at VH and VL, both divided from
Vin, so that Vin cancels:

.. code-block:: text

   f = g(Rt) / (0.6 K Rs C1),   g(R) = 1 + Rf / (R + Rcal),   K = 8

A resistor Rz in series with C1 advances each turn by about the loop delay, so the frequency keeps
almost none of the comparators' delay.

.. code-block:: text

    board                        analog, vdd 3.0 to 3.6 V                          core, vdd_core 1.2 V

    Vin --+--> vin ------> linearizing amplifier --> amp_out --> converter, Rs --> mirror --> C1 (5-bit trim)
          |                  ^ amp_fb                                                          |
    Rf: amp_out - amp_fb     |                       thresholds VH, VL from vin      ramp ----+
    Rcal: amp_fb - X --------+                                 |                               |
    Rt:   X - th_sw  --\                                  comparators x2 --> SR latch --> level shift --> osc
    Rref: X - ref_sw --+-- switch pair <--------- level shift <-- en, sel_ref, trim[4:0] <-- tvfc_cal
                                                                                               ^
                                               pd --> tvfc_logic_power --> vdd_logic, pd_logic --+
                                                                                 clk 32 MHz ----+--> done, ref_count, cal_range

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 62

   * - Pin
     - Direction
     - Domain
     - Function
   * - vin
     - in
     - analog
     - Reference voltage from the board, 0.650 V; decouple with 1 nF at the pin
   * - amp_out
     - out
     - vdd
     - Linearizing amplifier output, to Rf; pulled low in power-down
   * - amp_fb
     - in
     - vdd
     - Amplifier feedback input, the junction of Rf and Rcal
   * - th_sw
     - inout
     - vdd
     - Thermistor switch to vss, under 50 Ohm when closed
   * - ref_sw
     - inout
     - vdd
     - Reference resistor switch to vss, matched to th_sw
   * - clk
     - in
     - vdd_core
     - 32 MHz clock, used only for the calibration count
   * - rst_n
     - in
     - vdd_core
     - Asynchronous reset of the logic, active low
   * - pd
     - in
     - vdd_core
     - Power-down request; its falling edge starts a calibration
   * - osc
     - out
     - vdd_core
     - Oscillator output, the frequency that the host counts
   * - done
     - out
     - vdd_core
     - The code is held and the thermistor output has settled
   * - ref_count[10:0]
     - out
     - vdd_core
     - Clock half-cycles over eight reference periods at the held code; valid from done until pd rises
   * - cal_range
     - out
     - vdd_core
     - The held code is at an end of the range and more than one step from the target
   * - vdd, vdd_core, vss
     - supply
     -
     - 3.0 to 3.6 V analog supply, 1.08 to 1.32 V core supply, ground

The IP is delivered as three blocks: the analog part tvfc_top, the logic tvfc_cal, and the logic's
power switch tvfc_logic_power. The integrator joins tvfc_cal's en, sel_ref and trim[4:0] to
tvfc_top's inputs of the same names (vdd_core levels, which tvfc_top shifts up itself) and osc back
to tvfc_cal. tvfc_cal runs from vdd_logic, the switched rail that tvfc_logic_power makes from
vdd_core, and takes its pd from the switch's pd_logic output, while the host's pd drives the switch.

In power-down the switch turns the logic's rail off, so the logic draws no leakage, and its outputs
(en, sel_ref, trim, done, ref_count and cal_range) sit at vss with the rail. When pd falls the rail
is up within 4 ns and the logic leaves reset about 25 ns later. When pd rises the logic is reset at
once, so en falls, and the rail is cut about 25 ns later. These times are from transients of the
switch cell's schematic alone at the three corners, with 10 pF and 24 kOhm on its rail. The host must therefore read ref_count
after done and before it raises pd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Core supply vdd_core
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Die temperature
     - -20
     - 27
     - 85
     - C
   * - Thermistor temperature, calibrated range
     - -5
     -
     - 40
     - C
   * - Vin
     -
     - 0.650
     -
     - V
   * - Calibration clock clk
     -
     - 32
     -
     - MHz

The sign-off corners are typical (tt, 3.3 V, 27 C), slow and cold (ss_cold, 3.0 V, -20 C,
resistors and capacitors at their worst case) and fast and hot (ff_hot, 3.6 V, 85 C, best case).

Electrical characteristics
--------------------------

The table gives every row of the specification over the three corners, as the CI run of commit
e176f5e (``.ci/run`` on a clean clone, both sign-off configurations ending in SIGNOFF PASS) measured
it. doc/characteristics.py wrote it from that run's values.csv files. Min and max are over the
corners (and the mismatch samples, where the Where column says so), and Typ is the worst value at
tt. "Transistors, extracted core" means a whole-circuit
transistor simulation in which the voltage-to-current core (converter, Rs, mirror, C1 with Rz) is
its extracted layout and the other leaf cells are schematics with estimated wire loads. "Model" is
the real-number SystemVerilog model with the calibration logic, whose parameters come from block
simulations of the same circuit at the same corner. "Schematic" is a block bench on the schematic.

.. include:: characteristics.rst

Calibration
-----------

A calibration starts when pd falls. The logic enables the analog part with the reference selected
and code 16, waits 10 us for the amplifier and the bias to settle, and then runs a five-step
successive search on the trim code, from bit 4 down. Each trial waits 4 us, then counts 32 MHz
half-cycles over eight output periods, and keeps its bit when the count is 512 or less (1.00 MHz or
faster, because a larger code lowers the frequency). The code held is the nearer to 512 of the last
kept and the last dropped code. The logic then sets the held code, switches the thermistor in, and
raises done 4 us later. The clock gate closes on done, so the logic draws only leakage until the
next pd. Inside a calibration the registers of the trial results and of the held count take their
clock through gates of their own, which pass only the edges that change them.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Time
     - Condition
   * - Start-up, reference selected, code 16
     - 10 us
     - from pd falling
   * - Five trials, each 4 us and eight periods
     - about 62 us
     - at 1.00 MHz
   * - Thermistor selected at the held code, to done
     - 4 us
     -
   * - Whole calibration, pd falling to done
     - about 77 us
     - within the code's range
   * - A sixth trial at code 0 when every bit is dropped
     - about 99 us
     - circuit slower than the range

The whole calibration is 76.7, 79.1 and 75.8 us at tt, ss_cold and ff_hot (caltime, model, CI run of
commit e176f5e), and the sixth trial 99.2 us in the logic's testbench at ff_hot's parameters with
the circuit made 38% slower (tests/rtl, model). A whole wake-up of the transistors with the logic
co-simulated took 75.8 us at tt (wake, extracted core, same run).

The model's calibration at tt, with the trim code, sel_ref and done:

.. image:: tvfc_calibration.png

When the circuit is too slow or too fast for the range, the logic holds code 0 or 31 and raises
cal_range. The temperature read back with that code's ref_count is still correct, because the host
divides by the reference frequency that was counted, but the trim range no longer covers the
corner.

Reading temperature
-------------------

The host measures the output frequency f after done and converts it with the held reference count:

.. code-block:: text

   f_ref = 8 x 64 MHz / ref_count
   Rt    = Rf / ((f / f_ref) g(Rref) - 1) - Rcal,   g(Rref) = 1 + Rf / (Rref + Rcal)
   1 / T = A1 + B1 ln(Rt / R25) + C1 ln^2(Rt / R25) + D1 ln^3(Rt / R25)

with T in kelvin, R25 = 10 kOhm and the Steinhart-Hart coefficients of the thermistor's data sheet
(Vishay, "NTC Thermistors, Radial Leaded Standard Precision", NTCLE100E3 series, section "Formulas",
for the NTCLE100E3103 material): A1 = 3.354016e-3, B1 = 2.569850e-4, C1 = 2.620131e-6 and
D1 = 6.383091e-8. ``tvfc.network.invert`` does the same in Python.

The temperature error row splits into these terms, each the largest over -5 to 40 C, in the same
CI run (terr, model). The count term is the held integer count against the model's exact reference
frequency at the held code, the ratio term the model's error of the analog part with ideal
switches, the switch term what the switches' resistance adds, and the trim-step term the error of a
host that took 1.00 MHz for the reference instead of the held count.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term (C)
     - tt
     - ss_cold
     - ff_hot
     - Note
   * - Whole error, with the held count
     - 0.104
     - 0.215
     - 0.178
     - worst at -5 C
   * - Count quantisation
     - 0.111
     - 0.034
     - 0.117
     - counts 512, 517 and 509
   * - Ratio error, ideal switches (model)
     - 0.069
     - 0.218
     - 0.090
     -
   * - Switches
     - 0.023
     - 0.022
     - 0.028
     -
   * - Trim step, host taking 1.00 MHz
     - 0.104
     - 0.848
     - 0.620
     - avoided by the held count

The terms do not add, because each is its own worst over the range and they partly cancel.

These are the model's figures, and the transistors read back worse. The whole circuit's ratio error
at -5 C is 0.60% at ff_hot (transfer row, vfc, extracted core, CI run of e176f5e), about 0.32 C by
``tvfc.network``, and ``make main`` read 40 C as 39.79 C at tt (whole circuit, extracted core, run
at e176f5e).

Using ref_count in place of a nominal 1.00 MHz removes the trim step from the error. The count is an
integer, so it carries up to half a count of quantisation, 0.1% of the reference frequency at 512.
That share of the temperature error is largest at 40 C, where a half count gives 0.10 C, and 0.06 C
at -5 C (worked out with ``tvfc.network`` for an ideal converter). A host that takes 1.00 MHz for the reference instead adds up to half a trim step, 0.8%.

Board parts
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Part
     - Value
     - Notes
   * - Rt
     - NTCLE100E3103
     - 10 kOhm at 25 C, B25/85 = 3977 K
   * - Rf
     - 43.2 kOhm, 0.1%
     - amp_out to amp_fb
   * - Rcal
     - 10.5 kOhm + 280 Ohm in series, 0.1% each
     - amp_fb to X; 10.78 kOhm, the value the host uses
   * - Rref
     - 10.0 kOhm, 0.1%
     - X to ref_sw
   * - Vin
     - 0.650 V source through 100 Ohm, 1 nF at the pin
     - the frequency does not depend on Vin to first order
   * - amp_out load
     - 10 pF or less
     - as simulated

Rcal = 10.78 kOhm puts the inflection of Vout(T) at 17.5 C for this thermistor, but it is not a
standard 0.1% value. Two E96 parts in series give it exactly: 10.5 kOhm and 280 Ohm, with the host's
constant kept at 10.78 kOhm. A single 10.7 kOhm part (E192) also serves: the host must then use
Rcal = 10.70 kOhm, and its linearity error over -5 to 40 C rises from 1.34 to 1.39% of span for an
ideal converter. A host that kept 10.78 kOhm with a 10.7 kOhm part would read up to 0.11 C wrong, at
-5 C. The tolerances of the 0.1% parts each add at most 0.04 C (Rref), 0.02 C (Rf) and 0.01 C
(Rcal) over -5 to 40 C, worked out with ``tvfc.network`` for an ideal converter.

Curves
------

The curves are drawn by doc/plots.py (``make datasheet``) from the outputs of the CI run of commit
e176f5e, and each names that run.

Frequency against thermistor temperature at tt, the calibrated code, transistor points with the
extracted core and the model's line:

.. image:: tvfc_transfer.png

Linearity error of the transistor points from their best-fit line:

.. image:: tvfc_linearity.png

Temperature error of the model over -5 to 40 C, calibrated at each corner's die temperature and read
back with the held count:

.. image:: tvfc_temp_error.png

Start-up from en rising with the reference selected, at code 16 (the first trial) and at the held
code, as the frequency of each period against its final value:

.. image:: tvfc_startup.png

The drawn core, tvfc_core (304.4 by 413.9 um):

.. image:: tvfc_core_layout.png

What was simulated
------------------

Every figure above is from ngspice on the kit's models, or from the model in Icarus Verilog, at the
three sign-off corners. The whole circuit was not laid out: only the core is drawn, and its
extraction holds capacitance only. The calibration logic was synthesised, placed and routed with the
kit's standard cells, and its clock current and leakage were simulated on the synthesised netlist
as transistors.
