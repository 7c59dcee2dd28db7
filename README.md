# DurableThermVFC

DurableThermVFC is a thermistor-to-frequency converter IP on IHP SG13G2 for the battery monitor of an
underwater vehicle's pack. It turns an NTC thermistor into a square wave of 1.00 MHz at 25 C whose
frequency is linear in temperature from -5 to 40 C, calibrates itself against a 10 kOhm board reference
at every wake-up, and is duty-cycled between readings. The analog part runs on sg13_hv devices from a
3.0 to 3.6 V supply over a die temperature of -20 to 85 C, and the calibration logic on the 1.2 V core
supply.

A board network of Rf, Rcal and the thermistor around an on-chip amplifier makes
Vout = Vin (1 + Rf / (Rt + Rcal)), which is linear in temperature because Rcal puts the inflection of
Vout(T) at 17.5 C. A converter forces Vout across an on-chip rppd resistor Rs, a cascode mirror charges
and discharges C1 with an eighth of that current, and two comparators with an SR latch turn the ramp
around at thresholds divided from Vin, so Vin cancels:

    f = g(T) / (0.6 K Rs C1),   g = 1 + Rf / (Rt + Rcal),   K = 8

A resistor Rz in series with C1 advances each turn by the typical loop delay, so the period keeps
almost none of it. At wake-up the logic selects the 10 kOhm reference, searches the 5-bit trim of C1
for 1.00 MHz, holds the code and the reference count, and switches the thermistor back.

```
 board                       analog, vdd 3.0 to 3.6 V                                   logic, vdd_core 1.2 V
 Vin --100R--+-- vin --> tvfc_opamp_lin (+)        tvfc_threshold (vin -> vh, vm, vl)
 Rf: amp_out - amp_fb -> tvfc_opamp_lin (-)             |     |
 Rcal: amp_fb - X         amp_out --> tvfc_core: converter, Rs, mirror, trim_cap --> ramp
 Rt:  X - th_sw  --+                                                    |
 Rref: X - ref_sw -+--> tvfc_switch_pair           tvfc_comparator x2 --> tvfc_latch --> tvfc_level_down --> osc
                          tvfc_level_up x7 <-- en, sel_ref, trim[4:0] <---------------- tvfc_cal <-- clk 32 MHz, pd
                          tvfc_bias (self-biased, start-up)                                  tvfc_cal --> done, ref_count
                                                          pd --> tvfc_logic_power --> vdd_logic, pd_logic --> tvfc_cal
```

In power-down tvfc_logic_power switches the logic's own rail off, so the logic draws no leakage.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit e176f5e, which ran
`make test`: `signoff run signoff/tvfc.toml` and `signoff run signoff/tvfc_core.toml` at the
specification's three corners, with both ending in SIGNOFF PASS. The source column says what was
simulated. W is the whole circuit as transistors with the core, tvfc_core, as its extracted layout
(capacitance only) and every other leaf cell a schematic with estimated wire loads. B is a block
bench on the schematic. M is the real-number model with the calibration logic in Icarus, its
parameters from block simulations at the same corner. L is the calibration logic: RTL in Icarus,
or the synthesised and routed netlist in OpenROAD and OpenSTA. signoff words the status of every
command bench "on the schematic", because it takes their figures as printed. doc/datasheet.rst
gives the same rows as minimum, typical and maximum.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Frequency at 25 C after calibration (MHz) | 0.985 to 1.015 | 0.999 | 0.990 | 1.007 | W f25 |
| Linearity, ten points -5 to 40 C (% of span) | 1.5 | 1.31 |  |  | W lin |
| Power-down to 1% of final frequency (us) | 20 | 3.60 | 4.50 | 3.59 | W startup, code 16 and the model's code |
| Power-down to calibrated output (us) | 100 | 76.7 | 79.1 | 75.8 | M caltime |
| Phase margin, linearizing amplifier, Vout of -5 / 40 C (deg) | 55 min | 69.0 / 86.8 | 72.0 / 88.3 | 65.9 / 84.9 | B pm_lin |
| Phase margin, converter, schematic, -5 / 40 C (deg) | 55 min | 72.1 / 78.7 | 77.0 / 82.9 | 65.8 / 73.2 | B pm_conv |
| Phase margin, converter, extracted core, -5 / 40 C (deg) | 55 min | 68.3 / 75.5 | 73.7 / 80.0 | 61.5 / 69.5 | B pm_conv_extracted (tvfc_core.toml) |
| Phase margin, mirror's dummy-node buffer, least of charging and discharging at -5 and 40 C (deg, own row) | 55 min | 74.5 | 73.8 | 73.5 | B pm_dummy |
| Active current, worse of 40 C and calibration (uA) | 400 | 382.5 |  |  | W iq, with the logic's clock current by OpenSTA (L) |
| Power-down current, clock running (uA) | 2 |  |  | 0.23 | W ipd, the synthesised logic as transistors behind its switch |
| Temperature error, -5 to 40 C (C) | 1.5 | 0.104 | 0.215 | 0.178 | M terr, read back with the held count. The model's figure: the transistors read back worse, 0.60% (about 0.32 C) at -5 C at ff_hot in W vfc, and make main at e176f5e read 40 C as 39.79 C at tt |
| Temperature error, typical (C, stretch) | 0.75 | 0.104 |  |  | M terr |
| Frequency change, 3.0 to 3.6 V (%, stretch) | 0.5 | 0.116 | 0.095 | 0.136 | W psr |
| Whole wake-up, error at 25 C (%) | 1.5 | 0.10 |  |  | W wake, logic in Icarus through d_cosim |
| Transfer ratio error at -5 / 40 C (%) | 1.0 | 0.27 / 0.10 | 0.01 / 0.04 | 0.60 / 0.25 | W vfc |
| Transfer ratio error, 5 mismatch samples (%) | 1.0 | 0.04 to 0.56 |  |  | W vfc, nominal code kept |
| Bias start-up to 90%, enable edge / supply ramp (us) | 5 | 0.23 / 0.00 | 0.29 / 0.00 | 0.19 / 0.00 | B bias |
| Model against transistors at -5, 25, 40 C (%) | 1 | 0.34 | 0.34 | 0.32 | M and W agree |
| Model against transistors at the reference (%, own row) | 0.25 | 0.007 | 0.018 | 0.015 | M and W agree, next code |
| Effective loop delay, signed worst (ns, own row) | 4 | 0.57 | -1.61 | 2.25 | W loop_delay, codes 0, 31 and the model's |
| Switch on-resistance (Ohm, own row) | 50 | 17.4 | 16.4 | 18.7 | B switches |
| Switch mismatch, 5 samples (Ohm, own row) | 31 | 0.08 to 0.33 |  |  | B switches |
| Trim steps to spare, 5 samples (own row) | 1 min |  | 2.30 to 3.70 | 2.33 to 5.01 | W coverage |
| Logic testbench failures, at three corners' parameters | 0 | 0 |  |  | L logic, RTL around the model |
| Unknown outputs after reset | 0 | 0 |  |  | L reset |
| Setup slack, slow corner (ns) | 0 min | 3.063 |  |  | L flow |
| Hold slack, slow corner (ns) | 0 min | 0.381 |  |  | L flow |
| Setup slack, fast corner (ns) | 0 min | 4.192 |  |  | L flow |
| Hold slack, fast corner (ns) | 0 min | 0.130 |  |  | L flow |
| Routing violations | 0 | 0 |  |  | L flow |

The transistor benches run the code that the model's search finds at their corner: 13 at tt, 4 at
ss_cold and 25 at ff_hot, the same in every bench (startup scales the model with its own run at
code 16 in place of a reference transient). The two stretch rows are met at every corner where they
are judged.

That `.ci/run` took 33.6 minutes on this machine's 8 cores and 164.5 CPU minutes (163.5 user, 1.0
sys, printed at its end), against the 150 CPU minutes that CI keeps to and the 30 minutes that it
aims at: signoff/pending lists it as ci_cpu. The runs of 82d181a and a4e522e took 143.7 and 134.6
CPU minutes; the same benches cost more on this shared machine on some days than on others, and a
2-core machine takes about 85 minutes.
doc/design_notes.rst (Sign-off time) gives each bench's share, what was tried, and the largest item
left.

## Getting started

You need the machine's tools on PATH (ngspice, xschem, Icarus Verilog, Magic, KLayout, OpenROAD,
Yosys, OpenSTA, make, Python 3 with pip), the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk) and
OpenROAD-flow-scripts with its ihp-sg13g2 platform under FLOW_HOME (default /opt/orfs/flow). The project also needs the
sign-off command `signoff`, which judges every figure against the specification's limits. Only a run
whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list
in signoff/pending, and the design is not signed off.

Two commands do all the set-up on a fresh machine:

    make main     # whole circuit at the typical corner: wake-up, calibration, then the thermistor at -5, 25 and 40 C
    make test     # pytest, then signoff run on every configuration in signoff/

`make main` prints the calibration's held code and reference count, the calibration time, and the
frequency and the temperature read back from it at three thermistor temperatures, as figures. A run
on the schematic leaf cells with the extracted core (`signoff sim signoff/tvfc.toml main --corner
tt`, the command that `make main` runs, at commit e176f5e; 20.7 CPU minutes), printed:

```
main tt: code=13, ref_count=512, cal_time_us=75.78, f_m5c_mhz=0.59088, t_m5c_c=-4.916, f_25c_mhz=0.99899, t_25c_c=24.929, f_40c_mhz=1.1933, t_40c_c=39.794, cpu_min=20.7
```

The bench's own log, build/signoff/tvfc.sim.main/spec/main/tt/command.log, gives the same as a table:

```
running wake: calibration against Rref, then the thermistor at 25 C
calibrated in 75.8 us: code 13, reference count 512, reference 1.0000 MHz
code = 13
ref_count = 512
cal_time_us = 75.78
running thermistor_-05c: thermistor -5.0 C from the held operating point, 0.0 us: thermistor code 13, to the first rising edge of osc after 3.22 us, at most 5.4 us
running thermistor_+40c: thermistor 40.0 C from the held operating point, 0.0 us: thermistor code 13, to the first rising edge of osc after 1.90 us, at most 2.8 us
thermistor C   frequency MHz   read back C
        -5.0         0.59088        -4.916
f_m5c_mhz = 0.59088
t_m5c_c = -4.916
        25.0         0.99899        24.929
f_25c_mhz = 0.99899
t_25c_c = 24.929
        40.0         1.19332        39.794
f_40c_mhz = 1.19332
t_40c_c = 39.794
ngspice runs: 3
cpu_min = 20.70
```

The read-back temperatures carry the count's quantisation and the transfer's own ratio error. The
logic held 512 where the transistors' reference at code 13 is 512.5 counts (f25 in the CI run of
e176f5e), and 40 C reads as 39.79 C. The temperature error row gives each term over the whole range
on the model (terr).

`make test` prints signoff/pending before the sign-off. Other targets, run outside CI:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the three phase margins at the rest of the twelve crossings of 3.0 and 3.6 V with -20 and 85 C; writes doc/crossings.rst |
| `make coverage` | 30 mismatch samples of the comparators' offset and of the trim coverage (recorded in doc/design_notes.rst) |
| `make layout`, `make plot` | draw tvfc_core in Magic; picture of it in doc/tvfc_core_layout.png |
| `make rules` | the project's own measurement of LU.b and the wide-metal spacing on the drawn core |
| `make model-params` | the model's parameters at the three corners for the logic's testbench (model/params) |
| `make datasheet` | the datasheet's curves and characteristics table from the last sign-off run |

## Drawn core

The converter with Rs, the mirror with its steering switches and dummy buffer, and the C1 array with
Rz are drawn as one cell, tvfc_core (304.4 by 413.9 um), by layout/tvfc_core.tcl in Magic
(`make layout` writes build/layout/tvfc_core.gds). Every whole-circuit bench simulates it as
extracted by signoff (capacitance only). `signoff run signoff/tvfc_core.toml` judges its DRC in the
kit's KLayout deck, its LVS and the converter's phase margin with the loop broken at the core's own
inn and vs pins, and ends in SIGNOFF PASS: the extracted phase margin is 68.3 and 75.5 deg at tt,
73.7 and 80.0 deg at ss_cold and 61.5 and 69.5 deg at ff_hot (Vout of -5 and 40 C, against 55 deg).
`make rules` measures the kit's LU.b and wide-metal spacing rules on it with the project's own
script and finds no violation. doc/design_notes.rst describes the matching.

![tvfc_core layout](doc/tvfc_core_layout.png)

## Simulation conditions

Every transistor figure comes from ngspice on the kit's models at the corner that the sign-off gives:
typical (3.3 V, 27 C), slow and cold (3.0 V, -20 C, resistors and capacitors at their worst case) and
fast and hot (3.6 V, 85 C, best case). In the whole circuit the core (converter, Rs, mirror and C1
with Rz) is its extracted layout; the other leaf cells are simulated as schematics with these
additions:

- Junction areas and perimeters of every MOS device come from the kit's sg13_hv subcircuit, which
  computes as, ad, ps and pd from w and ng whenever they are given as zero, as the schematics leave them.
- Estimated wire loads are in one file, spice/tvfc_wire_loads.spice. It sets the loads on the nets
  of tvfc_top, and lists the nets inside the comparator, latch and level shifters that
  `make netlists` loads with 3 fF each (spice/wire_loads.py).
- The board network (benches/board.inc) has the thermistor in Steinhart-Hart form with its own
  temperature, Vin through 100 Ohm with 1 nF of decoupling, 10 pF on amp_out, and 5 pF on amp_fb, on
  node X and on each switch pin.
- The solver runs with method=gear, reltol=1e-4, gmin=1e-11 and rshunt=1e12. rshunt lets the
  power-down operating point converge where stack mid-points are left to leakage. Together they add
  at most a few nA to any current. Whole-circuit transients step at 2 ns at most; a run that ngspice
  stops on its time step runs again at 1.7 ns and then 1 ns, and says so in its log. The wake and
  main benches keep trtol at 7 with xtrtol, where ngspice would cut it to 1 for their XSPICE
  instances, and step at 1.7 ns at most.
- Whole-circuit command benches start enabled from an operating point in which ngspice holds the
  ramp at 0.5 V and the steering and the latch's output in the charging state (.ic), released at time zero, so
  the oscillator runs from its first period; the amplifier and thresholds are settled from the
  start, and a run measures after 1 us. Where that operating point does not converge, the run starts
  from power-down with 5 us of settling and says so in its log. A frequency is measured over one
  period, which repeats within 60 ppm once settled, so the count is good to a tenth of a count.
- Every transistor bench that runs the oscillator (f25, lin, vfc, startup, iq, psr, loop_delay's
  held code and wake's comparison) takes the code that the real-number model's search finds at its
  corner, and prints it with the model's scale. The model's parameters come from block simulations
  at the same corner, and one transistor transient at the reference scales its frequency. A mismatch
  sample keeps the code of nominal devices and says so. wake and main take the code from the
  calibration logic itself, and loop_delay and coverage also run the ends of the range.
- The calibration logic is simulated in three ways. In wake and main it runs in Icarus Verilog
  through ngspice's d_cosim, at the RTL. In ipd it is the synthesised netlist as the kit's cells in
  transistors, behind its power switch. In iq its clock current in the calibration state is an
  OpenSTA estimate from the synthesised netlist at the typical Liberty corner (flow/power.tcl).

## Datasheet

doc/datasheet.rst is the integrator's datasheet: pins, operating conditions, the electrical
characteristics over the corners, the calibration sequence, the host's conversion with the held
reference count, the board parts and the main curves.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics, drawn by hand |
| spice/ | tvfc_core.spice and tvfc_top.spice, which join the leaf cells, and the estimated wire loads |
| layout/ | The Magic script that draws tvfc_core, the EXTBlock step for its GDS, and the script of its picture |
| rtl/ | tvfc_cal.sv, the calibration logic |
| model/ | The real-number model of the analog part, its wake-up testbench with tvfc_cal, and its parameters at the sign-off's corners for the logic's testbench |
| flow/ | The OpenROAD flow of tvfc_cal on the kit's cells, its timing and power scripts, and the netlist writer that turns it into kit cells for ngspice |
| benches/ | ngspice benches and the board network |
| tvfc/ | Python: thermistor curve, transfer and inversion, waveform measurements, the model's parameter fits and search, command benches |
| tests/ | pytest tests, the logic's Icarus benches (tests/rtl), planted faults (tests/faults) |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| doc/ | Design review, design notes |
