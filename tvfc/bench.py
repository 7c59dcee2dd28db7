"""Transistor benches that run the whole circuit"""

import argparse
import collections
import concurrent.futures
import os
import pathlib
import re
import resource
import string
import subprocess
import sys

import numpy as np

from . import measure, model, network, search, thermistor

ROOT = pathlib.Path(__file__).resolve().parents[1]
# A stop on the time step comes at a comparator trip and moves with the step sequence, so a slightly
# smaller limit usually passes at about the same cost; 1 ns is the last resort.
RETRY_LIMITS = ("0 1.7n", "0 1n")
OP_FAILED = re.compile(r"Transient op failed|operating point could not be simulated", re.I)
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)

# Settling before the first count: from power-down, start-up and opamp_lin's loop to 0.01%; from the
# held operating point, one period. Then the wait after each change of code or of sel_ref.
# A settled period repeats to within 60 ppm in these runs, so one period gives the frequency that
# the calibration counts over eight to a tenth of a count.
SETTLE = 5.0e-6
HELD_SETTLE = 1.0e-6
CODE_SETTLE_PERIODS = 1.0
SELECT_SETTLE = 5e-6
PERIODS = 1
EN_AT = 100e-9
EDGE = 2e-9

# nominal reference frequency at the centre code, for run lengths only
CENTRE_CODE = 14
LENGTH_MARGIN = 0.75

Phase = collections.namedtuple("Phase", "start sel code")


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    pass


def kit_cell(name):
    """A kit standard cell's subcircuit, for benches that load a node with one."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"can't read the kit's cells: {error}") from None
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"{library} has no cell {name}")
    return found.group(0)


def board_text():
    """The whole circuit on its board, with the kit cell that loads osc."""
    board = (ROOT / "benches/top_board.inc").read_text().replace("$ROOT", str(ROOT))
    return board + "\n" + kit_cell("sg13g2_dfrbp_1") + "\n"


def half_level():
    return 0.5 * float(os.environ.get("SIGNOFF_VDD_CORE", "1.2"))


def expected_frequency(sel, tth, code, scale=1.0):
    """Rough frequency of a phase, from the trim array and the network, for run lengths."""
    base = search.base_units()
    ratio = 1.0 if sel else float(network.frequency_ratio(tth))
    return scale * 1e6 * ratio * (base + CENTRE_CODE) / (base + code)


def phase_length(settle, periods, frequency, margin=LENGTH_MARGIN):
    """Time that a phase needs: its settling, then the periods and one more at a margin below frequency."""
    return settle + (periods + 1) / (frequency * margin)


# Ramp inside the window, so that the operating point exists with the oscillator enabled, and
# discharging, with the latch's own nodes held too so that the operating point cannot pick the other
# state. From 60 mV above VL the first rising edge of osc comes about 0.16 us after release, and a
# run near 1 MHz that settles one period and measures whole periods ends on the edge just after them.
HOLDS = (".ic v(xtop.ramp)=0.5 v(xtop.s1)=0 v(xtop.s2)={vsupply} v(xtop.osc_h)=0"
         " v(xtop.xlatch.q)=0 v(xtop.xlatch.qb)={vsupply}")


def end_lines(after, stop):
    """ngspice control lines that end a run at the first rising edge of osc after a time.

    The run pauses at the first point after that time with osc low, then at the next point with osc
    high, which is the rising edge; wrdata then writes the run up to it. A run that reaches its stop
    time (its last point) before the first pause is not resumed. Two empty lines where no end is
    asked for.
    """
    if after is None:
        return "", ""
    if not 0 < after < stop:
        raise ValueError(f"the end of a run, after {after:g} s, must fall inside the run of {stop:g} s")
    level = f"{half_level():.6g}"
    first = f"stop when time > {after:.6g} when v(osc) < {level}"
    then = "\n".join(["let reached = time[length(time) - 1]",
                      f"if reached < {stop - 1e-12:.9g}",
                      "  delete all",
                      f"  stop when v(osc) > {level}",
                      "  resume",
                      "end"])
    return first, then


def logic_sources(phases, stop, held=False):
    """Bench sources for en, sel_ref and trim[4:0], 1.2 V through 1 kOhm, stepping at each phase.

    Held, the circuit starts enabled from its operating point with the ramp and the steering held
    by .ic, which ngspice lets go at the first time step. Otherwise en rises at EN_AT from power-down.
    """
    level = "{vdd_core}"

    def pwl(values):
        points = [(0.0, values[0])]
        for phase, value in zip(phases[1:], values[1:]):
            points += [(phase.start, points[-1][1]), (phase.start + EDGE, value)]
        return " ".join(f"{time:.6g} {level if high else 0}" for time, high in points)

    enable = f"ven en_src 0 {level}" if held else f"ven en_src 0 pwl(0 0 {EN_AT:.6g} 0 {EN_AT + EDGE:.6g} {level})"
    lines = [enable, "ren en_src en 1k",
             f"vsel sel_src 0 pwl({pwl([bool(phase.sel) for phase in phases])})", "rsel sel_src sel_ref 1k"]
    for bit in range(search.BITS):
        lines.append(f"vt{bit} t{bit}_src 0 pwl({pwl([bool(phase.code >> bit & 1) for phase in phases])})")
        lines.append(f"rt{bit} t{bit}_src trim{bit} 1k")
    if held:
        lines.append(HOLDS)
    return "\n".join(lines)


class Context:
    """Where the sign-off tool put this run's models, netlist and folder."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.runs = 0
        # measured over expected frequency, learnt from the first run
        self.scale = None

    def transient(self, name, tth, phases, stop, vdd=None, vectors=("v(osc)",), held=False, end_after=None):
        """Run the whole circuit through its phases; return the saved vectors by name.

        end_after: end the run at the first rising edge of osc after this time, and at stop at the
        latest. A run that ngspice stops on its time step is run again with a smaller step limit. A
        held start whose operating point fails raises OperatingPointError, and a start from
        power-down is rerun from zero (uic).
        """
        self.runs += 1
        steps = ", ".join(f"{phase.start * 1e6:.1f} us: {'reference' if phase.sel else 'thermistor'} code {phase.code}"
                          for phase in phases)
        begin = "held operating point" if held else "power-down"
        until = f"to the first rising edge of osc after {end_after * 1e6:.2f} us, at most " if end_after else "to "
        print(f"running {name}: thermistor {tth} C from the {begin}, {steps}, {until}{stop * 1e6:.1f} us", flush=True)
        board = board_text()
        first, then = end_lines(end_after, stop)
        out = self.folder / f"{name}.txt"
        limits = iter(RETRY_LIMITS)
        limit, start = "", ""
        for attempt in range(len(RETRY_LIMITS) + 2):
            deck = string.Template((ROOT / "benches/osc_tran.cir").read_text()).substitute(
                title=name, header=self.header, netlist=self.netlist, board=board, tth=tth,
                vsupply=self.vdd if vdd is None else vdd, sources=logic_sources(phases, stop, held),
                tstop=f"{stop:.6g}", limit=(limit or ("0 2n" if start else "")) + start, out=out, vectors=" ".join(vectors),
                end_first=first, end_then=then)
            path = self.folder / f"{name}.sp"
            path.write_text(deck)
            log = self.folder / f"{name}.log"
            with open(log, "w") as handle:
                done = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT, cwd=self.folder)
            text = log.read_text(errors="replace")
            found = ERRORS.search(text)
            if done.returncode == 0 and not found:
                break
            (self.folder / f"{name}.attempt{attempt + 1}.log").write_text(text)
            if OP_FAILED.search(text) and held:
                raise OperatingPointError(f"the held operating point of {name} failed; see {log}")
            if OP_FAILED.search(text) and not start:
                # Start from zero with the supplies up, as the power-down state is then reached in the run.
                start = " uic"
                print(f"{name}: the operating point failed; rerun from zero (uic)", flush=True)
                continue
            limit = next(limits, None) if "Timestep too small" in text else None
            if limit is None:
                raise SimulationError(f"ngspice failed in {name}: {found.group(0) if found else done.returncode}; see {log}")
            print(f"{name}: ngspice stopped on its time step; rerun with a step limit of {limit.split()[-1]}", flush=True)
        else:
            raise SimulationError(f"ngspice failed in {name} after {attempt + 1} attempts; see {log}")
        return measure.read_wrdata(out, vectors)

    def phased(self, name, tth, steps, periods, vdd=None, vectors=("v(osc)",), end=True,
               settle_periods=CODE_SETTLE_PERIODS, span=None):
        """Run (sel, code) steps one after another; return the vectors and each step's window.

        The run starts enabled from the held operating point, or from power-down where that fails.
        With end, it ends at the first rising edge of osc after the last step's settling and its
        periods at the margin's frequency, which leaves the periods whole in the last window; the
        length of the last step stays the limit. Without, it runs the whole length of its last step.
        settle_periods: wait after a change of code, in periods. span: each window's length after
        its settling, in periods, in place of one more than the periods measured.
        """
        margin = LENGTH_MARGIN if self.scale is None else 0.93
        scale = self.scale or 1.0
        for held in (True, False):
            phases, windows, start = [], [], 0.0
            for index, (sel, code) in enumerate(steps):
                expected = expected_frequency(sel, tth, code, scale)
                if index == 0:
                    settle = HELD_SETTLE if held else SETTLE
                elif sel != steps[index - 1][0]:
                    settle = SELECT_SETTLE
                else:
                    settle = settle_periods / (expected * margin)
                if span is None:
                    length = phase_length(settle, periods, expected, margin)
                else:
                    length = settle + span / (expected * margin)
                phases.append(Phase(start, sel, code))
                windows.append((start + settle, start + length))
                end_after = start + settle + periods / (expected * margin) if end else None
                start += length
            try:
                columns = self.transient(name, tth, phases, start, vdd, vectors, held, end_after=end_after)
                windows[-1] = (windows[-1][0], float(columns["time"][-1]))
                return columns, windows
            except OperatingPointError as error:
                print(f"{error}; rerun from power-down", flush=True)

    def expect(self, code, frequency):
        """Size the runs on a predicted reference frequency at a code, until a run measures one."""
        if self.scale is None:
            self.scale = frequency / expected_frequency(True, 25, code, scale=1.0)

    def frequencies(self, name, tth, steps, periods=PERIODS, vdd=None):
        """Frequency over the given periods at the end of each (sel, code) step of one run."""
        columns, windows = self.phased(name, tth, steps, periods, vdd)
        found = [measure.frequency(columns["time"], columns["v(osc)"], half_level(), periods, after, before)
                 for after, before in windows]
        if self.scale is None:
            sel, code = steps[0]
            self.scale = found[0] / expected_frequency(sel, tth, code, scale=1.0)
        return found


def model_code(ctx, **options):
    """The code that the model's search finds at this corner, printed with its scale."""
    found = model.search(ctx, **options)
    found.report()
    return found


def reference_count(ctx, found):
    """The transistors' count of the reference at the model's code, from the search's transient where it ran there."""
    code, frequency = found.reference_hz
    if code != found.code:
        (frequency,) = ctx.frequencies(f"reference_{found.code:02d}", 25, [(True, found.code)])
    return search.count_of(frequency)


def start_time_parameter():
    """T_START of the calibration logic, in microseconds."""
    text = (ROOT / "rtl/tvfc_cal.sv").read_text()
    found = re.search(r"parameter\s+int\s+T_START\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("rtl/tvfc_cal.sv has no T_START parameter")
    return int(found.group(1)) / network.CLOCK_HZ * 1e6


def thermistor_frequency(ctx, tth, code, periods=PERIODS):
    (frequency,) = ctx.frequencies(f"thermistor_{int(round(tth)):+03d}c", tth, [(False, code)], periods)
    return frequency


def f25(ctx):
    found = model_code(ctx)
    code, count = found.code, reference_count(ctx, found)
    print(f"code = {code}")
    print(f"ref_count = {count:.3f}")
    (f,) = ctx.frequencies("thermistor_25c", 25, [(False, code)])
    print(f"freq_mhz = {f / 1e6:.5f}")
    print(f"temp_c = {float(network.invert(f, reference=network.reference_frequency(count))):.3f}")


def lin(ctx):
    code = model_code(ctx).code
    print(f"code = {code}")
    points = np.arange(-5.0, 40.1, 5.0)
    # two runs at a time, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        freqs = np.array(list(pool.map(lambda t: thermistor_frequency(ctx, t, code), points)))
    for t, f in zip(points, freqs):
        print(f"point {t:+.0f} C: {f / 1e6:.5f} MHz, ideal ratio {float(network.frequency_ratio(t)):.5f}")
    print(f"err_pct = {measure.linearity_error(points, freqs):.4f}")
    print(f"ideal_err_pct = {measure.linearity_error(points, network.frequency_ratio(points)):.4f}")


def vfc(ctx):
    """Transfer ratio at -5 C and 40 C against the reference, at the model's code.

    A mismatch sample keeps the code that the model's search finds on nominal devices, and counts the
    reference on its own.
    """
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    found = model_code(ctx, nominal=sample)
    if sample:
        print(f"mismatch sample {os.environ['SIGNOFF_SEED']}: nominal code {found.code} kept")
        (frequency,) = ctx.frequencies(f"reference_{found.code:02d}", 25, [(True, found.code)])
        code, count = found.code, search.count_of(frequency)
    else:
        code, count = found.code, reference_count(ctx, found)
    reference = network.reference_frequency(count)
    print(f"code = {code}")
    print(f"ref_count = {count:.3f}")
    errors = []
    for tth in (-5.0, 40.0):
        f = thermistor_frequency(ctx, tth, code)
        error = 100 * (f / reference / float(network.frequency_ratio(tth)) - 1)
        print(f"err_{'cold' if tth < 0 else 'hot'}_pct = {error:.4f}")
        errors.append(error)
    for error in errors:
        print(f"ratio_err_pct = {abs(error):.4f}")


# start-up takes about 4 us, so the last four periods of a 10 us run give the final frequency
STARTUP_RUN = 10e-6


def start_up(ctx, name, code):
    """Start-up time from en rising, and the final frequency, with the reference selected."""
    columns = ctx.transient(name, 25, [Phase(0.0, True, code)], STARTUP_RUN)
    ends, freqs = measure.period_series(columns["time"], columns["v(osc)"], half_level())
    final = measure.final_value(freqs)
    settled = measure.settle_time(ends, freqs, final, 0.01)
    return (settled - EN_AT), final


def startup(ctx):
    """Time from en rising to the last period outside 1% of the final frequency.

    The first run is the first trial's (code 16), and its final frequency scales the model. The second
    runs at the code that the model's search finds.
    """
    first, final = start_up(ctx, "startup_16", 16)
    print(f"t_settle_first_us = {first * 1e6:.3f}")
    print(f"f_first_mhz = {final / 1e6:.5f}")
    found = model_code(ctx, reference=(16, final))
    held, final = start_up(ctx, f"startup_{found.code:02d}", found.code)
    print(f"code = {found.code}")
    print(f"t_settle_held_us = {held * 1e6:.3f}")
    print(f"f_final_mhz = {final / 1e6:.5f}")
    print(f"t_settle_us = {max(first, held) * 1e6:.3f}")
    print(f"t_start_param_us = {start_time_parameter():.3f}")


def supply_current(time, current, osc, periods=4):
    """Mean current over the last whole periods."""
    edges = measure.crossings(time, osc, half_level())
    if edges.size < periods + 1:
        raise ValueError("too few periods to average the supply current")
    window = (time >= edges[-1 - periods]) & (time <= edges[-1])
    return np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


# Logic's power estimate: data toggle rate, and the edges that the trial and hold gates pass in a
# calibration of about 77 us (six trials and the hold in 2460 cycles of clk)
LOGIC_ACTIVITY = 0.1
GATED_EDGES = 7
CALIBRATION_CYCLES = 2460
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)
POWER_INSTANCE = re.compile(r"^\s*[0-9.eE+-]+\s+[0-9.eE+-]+\s+[0-9.eE+-]+\s+([0-9.eE+-]+)\s+\S+$", re.M)


def logic_power(report, gated_share=GATED_EDGES / CALIBRATION_CYCLES):
    """Logic power in watts from OpenSTA's report: the total, less the power of the cells behind the
    trial and hold gates for the cycles in which their gates are shut."""
    total = POWER_TOTAL.search(report)
    _, _, gated = report.partition("gated cells")
    if not total or not gated:
        raise SimulationError("the power report has no total or no gated cells")
    powers = [float(value) for value in POWER_INSTANCE.findall(gated)]
    count = int(gated.split()[0])
    if count == 0 or len(powers) != count:
        raise SimulationError(f"the power report lists {len(powers)} of {count} gated cells")
    return float(total.group(4)) - sum(powers) * (1.0 - gated_share)


def logic_clock_current(ctx):
    """Core current of the logic while it calibrates: the flow places, routes and extracts it, and
    OpenSTA estimates its power at the typical Liberty corner (1.2 V, 25 C)."""
    work = pathlib.Path(ctx.folder) / "logic"
    print("running flow/run_flow.sh for the routed logic", flush=True)
    done = subprocess.run(["bash", str(ROOT / "flow/run_flow.sh")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(work)), cwd=ROOT)
    (pathlib.Path(ctx.folder) / "logic_flow.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"the flow of the logic failed; see {ctx.folder}/logic_flow.log")
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(os.environ, TIMING_LIB=f"{flow}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
               LOGIC_NETLIST=str(work / "timing/tvfc_cal.v"), LOGIC_SPEF=str(work / "timing/tvfc_cal.spef"),
               TVFC_SDC=str(ROOT / "flow/tvfc_cal.sdc"), ACTIVITY=f"{LOGIC_ACTIVITY}")
    log = pathlib.Path(ctx.folder) / "logic_power.log"
    done = subprocess.run(["sta", "-exit", "-no_init", "-no_splash", str(ROOT / "flow/power.tcl")],
                          capture_output=True, text=True, env=env, cwd=ctx.folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^(Error|Warning)", done.stdout, re.M):
        raise SimulationError(f"OpenSTA failed on the logic's power; see {log}")
    return logic_power(done.stdout) / 1.2


def iq(ctx):
    """Active current with the thermistor at 40 C, and on Rref as during calibration, at the model's code.

    The calibration state adds the logic's clock current, estimated by OpenSTA on the routed logic,
    to the simulated one.
    """
    code = model_code(ctx).code
    totals = {}
    for name, tth, sel in (("thermistor_40c", 40, False), ("reference", 25, True)):
        vectors = ("v(osc)", "i(vvdd)", "i(vvdd_core)")
        columns, _ = ctx.phased(f"iq_{name}", tth, [(sel, code)], 4, vectors=vectors)
        time, osc = columns["time"], columns["v(osc)"]
        i_vdd = -supply_current(time, columns["i(vvdd)"], osc) * 1e6
        i_core = -supply_current(time, columns["i(vvdd_core)"], osc) * 1e6
        print(f"i_{name}_vdd_ua = {i_vdd:.3f}")
        print(f"i_{name}_core_ua = {i_core:.3f}")
        totals[name] = i_vdd + i_core
    logic = logic_clock_current(ctx) * 1e6
    print(f"i_logic_clock_ua = {logic:.3f}")
    totals["reference"] += logic
    for name, total in totals.items():
        print(f"i_{name}_ua = {total:.3f}")
    print(f"code = {code}")
    print(f"i_active_ua = {max(totals.values()):.3f}")


def psr(ctx):
    """Frequency change between 3.0 and 3.6 V with the thermistor at 25 C, at the model's code."""
    code = model_code(ctx).code
    (low,) = ctx.frequencies("supply_3v0", 25, [(False, code)], vdd=3.0)
    (high,) = ctx.frequencies("supply_3v6", 25, [(False, code)], vdd=3.6)
    print(f"code = {code}")
    print(f"f_3v0_mhz = {low / 1e6:.5f}")
    print(f"f_3v6_mhz = {high / 1e6:.5f}")
    print(f"df_pct = {abs(high - low) / (0.5 * (high + low)) * 100:.4f}")


def c1_probes(netlist):
    """The nodes of C1 behind Rz1 (the trim bits' plates) and behind Rz2 (the base's), as vector names."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    if re.search(r"^\.subckt\s+tvfc_trim_cap\b", text, re.M | re.I):
        return "v(xtop.xcore.xtrim.top)", "v(xtop.xcore.xtrim.base)"
    return "v(xtop.xcore.xtrim_top)", "v(xtop.xcore.xtrim_base)"


def charge_voltage(top, base, code, base_units):
    """Voltage of C1's whole charge: the trim bits' and the base's plates weighted by their units."""
    return (code * np.asarray(top) + base_units * np.asarray(base)) / (code + base_units)


def turn_delay(time, ramp, threshold, near, far, upper):
    """Delay of the last whole turn at a threshold: from where the ramp's line crosses it to where the lines meet.

    Lines are fitted to the ramp between near and far volts inside the threshold on both sides of the
    turn, so the steering spikes and the settling right at the turn do not enter. The crossing takes
    the threshold's mean over the approach alone, the value that the comparator sees as the ramp
    reaches it, because the comparator's kickback and the divider's recovery move it after the turn.
    """
    threshold = np.asarray(threshold, dtype=float)
    level = float(np.mean(threshold))
    inside = (level - ramp) if upper else (ramp - level)
    cap = (inside < near).astype(int)
    starts = np.nonzero(np.diff(cap) == 1)[0] + 1
    ends = np.nonzero(np.diff(cap) == -1)[0] + 1
    for start in starts[::-1]:
        later = ends[ends > start]
        if later.size == 0:
            continue
        end = later[0]
        first = start
        while first > 0 and inside[first - 1] <= far:
            first -= 1
        last = end
        while last < inside.size - 1 and inside[last + 1] <= far:
            last += 1
        if first == 0 or last == inside.size - 1:
            continue
        before, after = slice(first, start), slice(end, last + 1)
        if start - first >= 4 and last + 1 - end >= 4:
            break
    else:
        raise ValueError("no whole turn in the window")
    slope_in, offset_in = np.polyfit(time[before], ramp[before], 1)
    slope_out, offset_out = np.polyfit(time[after], ramp[after], 1)
    apex = (offset_out - offset_in) / (slope_in - slope_out)
    crossing = (float(np.mean(threshold[before])) - offset_in) / slope_in
    return apex - crossing, abs(slope_in)


def overshoot_delays(time, ramp, vh, vl, window, near=0.005, far=0.025):
    """Turn delays at the upper and lower thresholds, and the slopes that approach them, within a window."""
    after, before = window
    inside = (time >= after) & (time <= before)
    time, ramp = time[inside], ramp[inside]
    if time.size < 16:
        raise ValueError("too few points in the window to measure the loop delay")
    td_top, slope_up = turn_delay(time, ramp, np.asarray(vh)[inside], near, far, upper=True)
    td_bottom, slope_down = turn_delay(time, ramp, np.asarray(vl)[inside], near, far, upper=False)
    return td_top, td_bottom, slope_up, slope_down


# settling after a change of code, and the span that holds a whole turn at each threshold, in periods
TURN_SETTLE_PERIODS = 0.5
TURN_SPAN_PERIODS = 1.4


def loop_delay(ctx):
    """Signed effective loop delay at both turns, codes 0 and 31 and the model's code, from the thermistor at -5 C and 40 C.

    A turn's delay is the overshoot of C1's charge voltage past the threshold over the ramp's slope.
    It is a fixed time (comparator, latch and steering less Rz C1) plus a voltage offset at the
    threshold over the slope. Only the fixed time bends the transfer; the offset scales the period
    like the window itself, and the trim takes it out. The two thermistor ends give two slopes at
    each code and turn, which part the two.
    """
    top, base = c1_probes(ctx.netlist)
    units = search.base_units()
    held = model_code(ctx).code
    codes = sorted({0, held, 31})
    print(f"code = {held}")
    vectors = ("v(osc)", top, base, "v(xtop.vh)", "v(xtop.vl)")
    seen = {}
    for tth in (-5.0, 40.0):
        # Each window holds one whole turn of each kind after half a period of settling, within
        # 0.06 ns of the turns a period later (design notes, Sign-off time).
        columns, windows = ctx.phased(f"loop_delay_{int(tth):+03d}c", tth, [(False, code) for code in codes], 1,
                                      vectors=vectors, end=False, settle_periods=TURN_SETTLE_PERIODS,
                                      span=TURN_SPAN_PERIODS)
        for code, window in zip(codes, windows):
            charge = charge_voltage(columns[top], columns[base], code, units)
            td_top, td_bottom, slope_up, slope_down = overshoot_delays(
                columns["time"], charge, columns["v(xtop.vh)"], columns["v(xtop.vl)"], window)
            label = f"{'cold' if tth < 0 else 'hot'}_code{code}"
            print(f"slope_up_{label}_v_per_us = {slope_up * 1e-6:.4f}")
            print(f"slope_down_{label}_v_per_us = {slope_down * 1e-6:.4f}")
            print(f"td_top_{label}_ns = {td_top * 1e9:.3f}")
            print(f"td_bottom_{label}_ns = {td_bottom * 1e9:.3f}")
            seen.setdefault(("top", code), []).append((slope_up, td_top))
            seen.setdefault(("bottom", code), []).append((slope_down, td_bottom))
    delays = []
    for (turn, code), ((slope_a, td_a), (slope_b, td_b)) in seen.items():
        fixed, offset = measure.delay_and_offset(slope_a, td_a, slope_b, td_b)
        print(f"td_fixed_{turn}_code{code}_ns = {fixed * 1e9:.3f}")
        print(f"offset_{turn}_code{code}_mv = {offset * 1e3:.3f}")
        delays.append(fixed)
    worst = measure.worst(delays)
    print(f"td_worst_signed_ns = {worst * 1e9:.3f}")
    print(f"td_eff_ns = {abs(worst) * 1e9:.3f}")


# the end of the trim range that binds at each corner
COVERAGE_ENDS = {"ss_cold": ("fast",), "ff_hot": ("slow",)}


def coverage(ctx):
    """Steps to spare beyond 0.985 to 1.015 MHz at the end of the trim range, at the reference."""
    ends = COVERAGE_ENDS.get(ctx.corner, ("fast", "slow"))
    spares = []
    for end in ends:
        codes = (0, 1) if end == "fast" else (31, 30)
        f_end, f_next = ctx.frequencies(f"coverage_{end}", 25, [(True, code) for code in codes])
        edge = 1.015e6 if end == "fast" else 0.985e6
        spare = (f_end - edge) / (f_end - f_next)
        print(f"f_code{codes[0]}_mhz = {f_end / 1e6:.5f}")
        print(f"f_code{codes[1]}_mhz = {f_next / 1e6:.5f}")
        print(f"spare_{end}_steps = {spare:.3f}")
        spares.append(spare)
    print(f"spare_steps = {min(spares):.3f}")


def wake(ctx):
    """Run the wake bench deck with the calibration logic; return its printed figures."""
    ctx.runs += 1
    vvp = ROOT / "build/rtl/tvfc_cal_cosim.vvp"
    if not vvp.exists():
        raise SimulationError(f"{vvp} is missing: run make rtl")
    # ngspice lowers the case of the sim_args path, so the model is linked into the run folder
    link = ctx.folder / "tvfc_cal_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    body = (ROOT / "benches/wake.sp").read_text().split("\n", 1)[1]
    body = body.replace("$ROOT/build/rtl/tvfc_cal_cosim.vvp", "./tvfc_cal_cosim.vvp")
    body = body.replace(".include $ROOT/benches/top_board.inc", board_text()).replace("$ROOT", str(ROOT))
    log = ctx.folder / "wake.log"
    print("running wake: calibration against Rref, then the thermistor at 25 C", flush=True)
    # The wake starts at the first of the step limits that the other runs fall back to.
    run_line = f"tran 2n 90u {RETRY_LIMITS[0]}\n"
    if run_line not in body:
        raise SimulationError(f"benches/wake.sp has no '{run_line.strip()}' line to limit")
    for attempt, limit in enumerate(RETRY_LIMITS):
        path = ctx.folder / "wake.sp"
        deck = body.replace(run_line, f"tran 2n 90u {limit}\n")
        path.write_text(f"* wake-up and calibration\n.include {ctx.header}\n.include {ctx.netlist}\n{deck}\n.end\n")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", path.name], stdout=handle, stderr=subprocess.STDOUT, cwd=ctx.folder)
        text = log.read_text(errors="replace")
        found = ERRORS.search(text)
        if done.returncode == 0 and not found:
            break
        if attempt == len(RETRY_LIMITS) - 1 or "Timestep too small" not in text:
            raise SimulationError(f"ngspice failed in wake: {found.group(0) if found else done.returncode}; see {log}")
        (ctx.folder / f"wake.attempt{attempt + 1}.log").write_text(text)
        print(f"wake: ngspice stopped on its time step; rerun with a step limit of {RETRY_LIMITS[attempt + 1].split()[-1]}",
              flush=True)
    figures = {}
    for name in ("freq_mhz", "cal_time_us", "code", "ref_count"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SimulationError(f"wake printed no {name}; see {log}")
        figures[name] = float(match.group(1))
    return figures


def wake_bench(ctx):
    """The whole wake-up with the calibration logic acting, and the frequency error at 25 C after it.

    The model's search at the same corner gives the code that the logic should hold.
    """
    figures = wake(ctx)
    for name in ("freq_mhz", "cal_time_us", "code", "ref_count"):
        print(f"{name} = {figures[name]:g}")
    found = model_code(ctx)
    print(f"code_from_model_steps = {int(figures['code']) - found.code}")
    print(f"freq_err_pct = {abs(figures['freq_mhz'] - 1.0) * 100:.4f}")


def main_job(ctx):
    """Wake-up and calibration, then the thermistor at three temperatures with the held code."""
    figures = wake(ctx)
    code, count = int(figures["code"]), figures["ref_count"]
    reference = network.reference_frequency(count)
    print(f"calibrated in {figures['cal_time_us']:.1f} us: code {code}, reference count {count:.0f}, "
          f"reference {reference / 1e6:.4f} MHz")
    print(f"code = {code}")
    print(f"ref_count = {count:.0f}")
    print(f"cal_time_us = {figures['cal_time_us']:.2f}")
    results = {25.0: figures["freq_mhz"] * 1e6}
    for tth in (-5.0, 40.0):
        results[tth] = thermistor_frequency(ctx, tth, code)
    print("thermistor C   frequency MHz   read back C")
    for tth in sorted(results):
        readback = float(network.invert(results[tth], reference=reference))
        print(f"{tth:12.1f}   {results[tth] / 1e6:13.5f}   {readback:11.3f}")
        label = f"{'m' if tth < 0 else ''}{abs(int(tth))}c"
        print(f"f_{label}_mhz = {results[tth] / 1e6:.5f}")
        print(f"t_{label}_c = {readback:.3f}")


def caltime(ctx):
    """Power-down to calibrated output of the model with the calibration logic acting."""
    found = model_code(ctx)
    print(f"code = {found.code}")
    print(f"cal_range = {found.figures['cal_range']:.0f}")
    print(f"t_cal_unscaled_us = {model.wake(ctx.folder, dict(found.parameters, scale=1.0), name='model_check')['t_cal_us']:.3f}")
    print(f"t_cal_us = {found.figures['t_cal_us']:.3f}")

    # trace the scaled wake-up for the datasheet's calibration plot
    trace = pathlib.Path(ctx.folder) / "model_trace.txt"
    model.wake(ctx.folder, found.parameters, trace=str(trace), name="model_trace")
    print(f"calibration trace in {trace.name}")


# thermistor points of the temperature error, 1 C apart
TERR_POINTS = np.arange(-5.0, 40.5, 1.0)


def readback_errors(figures, points, reference):
    """Read-back temperature less the thermistor's, at each point of a model run."""
    found = np.array([figures[f"point_{index}"] for index in range(len(points))])
    return np.asarray(network.invert(found, reference=reference)) - points


def terr(ctx):
    """Temperature error of the model over -5 to 40 C, calibrated at this corner, read back with the held count.

    The budget splits it into the count's quantisation (held count against the model's own reference
    frequency at the held code), the ratio error of the analog part with the switches, and the
    switches' share (a run with both switches ideal). The trim step's share is the error of a host
    that took 1.00 MHz for the reference instead of the held count, which the readout avoids.
    """
    found = model_code(ctx)
    points = [(f"{index}", float(thermistor.resistance(celsius))) for index, celsius in enumerate(TERR_POINTS)]
    run = model.wake(ctx.folder, found.parameters, points, name="model_terr")
    ideal = model.wake(ctx.folder, dict(found.parameters, ron_th=0.0, ron_ref=0.0), points, name="model_terr_switches")
    count = run["ref_count"]
    exact = run[f"ref_hz_{int(run['code'])}"]
    error = readback_errors(run, TERR_POINTS, network.reference_frequency(count))
    exact_error = readback_errors(run, TERR_POINTS, exact)
    no_switch = readback_errors(ideal, TERR_POINTS, ideal[f"ref_hz_{int(ideal['code'])}"])
    nominal = readback_errors(run, TERR_POINTS, 1.0e6)
    worst = int(np.argmax(np.abs(error)))
    print(f"code = {int(run['code'])}")
    print(f"ref_count = {count:.0f}")
    print(f"worst_at_c = {TERR_POINTS[worst]:.0f}")
    print(f"err_count_c = {np.max(np.abs(error - exact_error)):.4f}")
    print(f"err_ratio_c = {np.max(np.abs(no_switch)):.4f}")
    print(f"err_switch_c = {np.max(np.abs(exact_error - no_switch)):.4f}")
    print(f"err_trim_step_c = {np.max(np.abs(nominal)):.4f}")
    print(f"err_signed_c = {error[worst]:.4f}")
    print(f"err_c = {np.max(np.abs(error)):.4f}")


def agree(ctx):
    """Model against transistors: the reference at the code next to the one that scales it, and the
    thermistor at -5, 25 and 40 C at the model's code.
    """
    found = model_code(ctx, neighbour=True)
    (neighbour, measured), = found.neighbour.items()
    modelled = found.figures[f"ref_hz_{neighbour}"]
    print(f"ref_code = {neighbour}")
    print(f"ref_err_pct = {abs(modelled / measured - 1) * 100:.4f}")
    points = [(f"{int(celsius):+03d}c", float(thermistor.resistance(celsius))) for celsius in model.THERMISTOR_POINTS]
    run = model.wake(ctx.folder, found.parameters, points, name="model_points")
    errors = []
    for (label, _), celsius in zip(points, model.THERMISTOR_POINTS):
        measured = thermistor_frequency(ctx, celsius, found.code)
        error = (run[f"point_{label}"] / measured - 1) * 100
        print(f"err_{label}_pct = {error:.4f}")
        errors.append(abs(error))
    print(f"code = {found.code}")
    print(f"err_pct = {max(errors):.4f}")


BENCHES = {"f25": f25, "lin": lin, "vfc": vfc, "startup": startup, "iq": iq, "psr": psr, "loop_delay": loop_delay,
           "coverage": coverage, "wake": wake_bench, "main": main_job, "caltime": caltime, "terr": terr,
           "agree": agree}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        ctx = Context()
        BENCHES[args.bench](ctx)
    except (SimulationError, model.ModelError, ValueError) as error:
        print(f"Error: {error}", flush=True)
        return 1
    print(f"ngspice runs: {ctx.runs}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
