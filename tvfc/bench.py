"""Transistor benches that run the whole circuit with a trim code"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import string
import subprocess
import sys

import numpy as np

from . import measure, network, search

ROOT = pathlib.Path(__file__).resolve().parents[1]
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)


class SimulationError(RuntimeError):
    pass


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
        self.runs = 0

    def oscillate(self, name, tth, sel, code, tstop, vdd=None):
        """Run the whole circuit with a fixed code; return time, osc, and the two supply currents.

        A run that ngspice stops with too small a time step is run once more with a 1 ns step limit.
        """
        self.runs += 1
        print(f"running {name}: thermistor {tth} C, reference {int(sel)}, code {code}", flush=True)
        for limit in ("", "0 1n"):
            out = self.folder / f"{name}.txt"
            deck = string.Template((ROOT / "benches/osc_tran.cir").read_text()).substitute(
                title=name, header=self.header, netlist=self.netlist, tth=tth, sel=int(sel), code=code,
                vsupply=self.vdd if vdd is None else vdd, tstop=f"{tstop:g}", limit=limit, out=out,
                bench=(ROOT / "benches/top_bench.inc").read_text().replace("$ROOT", str(ROOT)))
            path = self.folder / f"{name}.sp"
            path.write_text(deck)
            log = self.folder / f"{name}.log"
            with open(log, "w") as handle:
                done = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT, cwd=self.folder)
            text = log.read_text(errors="replace")
            found = ERRORS.search(text)
            if done.returncode == 0 and not found:
                break
            if limit or "Timestep too small" not in text:
                raise SimulationError(f"ngspice failed in {name}: {found.group(0) if found else done.returncode}; see {log}")
            (self.folder / f"{name}.first.log").write_text(text)
            print(f"{name}: ngspice stopped on its time step; rerun with a 1 ns step limit", flush=True)
        time, osc, i_vdd, i_core = measure.read_columns(out, 4)
        return time, osc, -i_vdd, -i_core


def half_level():
    return 0.5 * float(os.environ.get("SIGNOFF_VDD_CORE", "1.2"))


SETTLE = 6e-6


def run_length(tth, sel):
    """Start-up and settling, then nine and a half periods at 0.6 of the expected frequency."""
    ratio = 1.0 if sel else float(network.frequency_ratio(tth))
    return SETTLE + 9.5 / (0.6e6 * ratio)


def settled_frequency(ctx, name, tth, sel, code, vdd=None):
    time, osc, _, _ = ctx.oscillate(name, tth, sel, code, run_length(tth, sel), vdd)
    return measure.frequency(time, osc, half_level(), periods=8, after=SETTLE)


def trim(ctx):
    """Code that the calibration's search finds on the transistors at this corner, and its count."""

    def count(code):
        return search.count_of(settled_frequency(ctx, f"trial_{code:02d}", 25, True, code))

    code, counts = search.trim_search(count)
    for trial, value in sorted(counts.items()):
        print(f"trial code {trial}: count {value:.2f}", flush=True)
    return code, counts[code]


def start_time_parameter():
    """T_START of the calibration logic, in microseconds."""
    text = (ROOT / "rtl/tvfc_cal.sv").read_text()
    found = re.search(r"parameter\s+int\s+T_START\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("rtl/tvfc_cal.sv has no T_START parameter")
    return int(found.group(1)) / network.CLOCK_HZ * 1e6


def f25(ctx):
    code, count = trim(ctx)
    print(f"code = {code}")
    print(f"ref_count = {count:.3f}")
    for end in (0, 31):
        f_end = settled_frequency(ctx, f"ref_code{end}", 25, True, end)
        print(f"f_ref_code{end}_mhz = {f_end / 1e6:.5f}")
    f = settled_frequency(ctx, "thermistor_25c", 25, False, code)
    print(f"freq_mhz = {f / 1e6:.5f}")
    print(f"temp_c = {float(network.invert(f, reference=network.reference_frequency(count))):.3f}")


def lin(ctx):
    code, count = trim(ctx)
    print(f"code = {code}")
    points = np.arange(-5.0, 40.1, 5.0)
    # two runs at a time, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        freqs = np.array(list(pool.map(lambda t: settled_frequency(ctx, f"thermistor_{int(t):+03d}c", t, False, code), points)))
    for t, f in zip(points, freqs):
        print(f"point {t:+.0f} C: {f / 1e6:.5f} MHz, ideal ratio {float(network.frequency_ratio(t)):.5f}")
    print(f"err_pct = {measure.linearity_error(points, freqs):.4f}")
    print(f"ideal_err_pct = {measure.linearity_error(points, network.frequency_ratio(points)):.4f}")


def startup(ctx):
    """Time from en rising (100 ns) to the last period outside 1% of the final frequency; code 16, no search."""
    time, osc, _, _ = ctx.oscillate("startup", 25, True, 16, 24e-6)
    ends, freqs = measure.period_series(time, osc, half_level())
    final = np.mean(freqs[-4:])
    settled = measure.settle_time(ends, freqs, final, 0.01)
    print(f"f_final_mhz = {final / 1e6:.5f}")
    print(f"t_settle_us = {(settled - 100e-9) * 1e6:.3f}")
    print(f"t_start_param_us = {start_time_parameter():.3f}")


def supply_current(time, current, osc, periods=8):
    """Mean current over the last whole periods."""
    edges = measure.crossings(time, osc, half_level())
    if edges.size < periods + 1:
        raise ValueError("too few periods to average the supply current")
    window = (time >= edges[-1 - periods]) & (time <= edges[-1])
    return np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def iq(ctx):
    """Active current with the thermistor at 40 C, and on Rref as during calibration; code 16, no search."""
    worst = []
    for name, tth, sel in (("thermistor_40c", 40, False), ("reference", 25, True)):
        time, osc, i_vdd, i_core = ctx.oscillate(f"iq_{name}", tth, sel, 16, run_length(tth, sel))
        total = supply_current(time, i_vdd + i_core, osc) * 1e6
        print(f"i_{name}_ua = {total:.3f}")
        worst.append(total)
    print(f"i_active_ua = {max(worst):.3f}")


def psr(ctx):
    """Frequency change between 3.0 and 3.6 V with the thermistor at 25 C; code 16, no search."""
    low = settled_frequency(ctx, "supply_3v0", 25, False, 16, vdd=3.0)
    high = settled_frequency(ctx, "supply_3v6", 25, False, 16, vdd=3.6)
    print(f"f_3v0_mhz = {low / 1e6:.5f}")
    print(f"f_3v6_mhz = {high / 1e6:.5f}")
    print(f"df_pct = {abs(high - low) / (0.5 * (high + low)) * 100:.4f}")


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
    body = body.replace("$ROOT/build/rtl/tvfc_cal_cosim.vvp", "./tvfc_cal_cosim.vvp").replace("$ROOT", str(ROOT))
    path = ctx.folder / "wake.sp"
    path.write_text(f"* wake-up and calibration\n.include {ctx.header}\n.include {ctx.netlist}\n{body}\n.end\n")
    log = ctx.folder / "wake.log"
    print("running wake: calibration against Rref, then the thermistor at 25 C", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], stdout=handle, stderr=subprocess.STDOUT, cwd=ctx.folder)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed in wake: {found.group(0) if found else done.returncode}; see {log}")
    figures = {}
    for name in ("freq_mhz", "cal_time_us", "code", "ref_count"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SimulationError(f"wake printed no {name}; see {log}")
        figures[name] = float(match.group(1))
    return figures


def main_job(ctx):
    """Wake-up and calibration, then the thermistor at three temperatures with the held code."""
    figures = wake(ctx)
    code, count = int(figures["code"]), figures["ref_count"]
    reference = network.reference_frequency(count)
    print(f"calibrated in {figures['cal_time_us']:.1f} us: code {code}, reference count {count:.0f}, "
          f"reference {reference / 1e6:.4f} MHz")
    results = {25.0: figures["freq_mhz"] * 1e6}
    for tth in (-5.0, 40.0):
        results[tth] = settled_frequency(ctx, f"thermistor_{int(tth):+03d}c", tth, False, code)
    print("thermistor C   frequency MHz   read back C")
    for tth in sorted(results):
        readback = float(network.invert(results[tth], reference=reference))
        print(f"{tth:12.1f}   {results[tth] / 1e6:13.5f}   {readback:11.3f}")


BENCHES = {"f25": f25, "lin": lin, "startup": startup, "iq": iq, "psr": psr, "main": main_job}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        ctx = Context()
        BENCHES[args.bench](ctx)
    except (SimulationError, ValueError) as error:
        print(f"Error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
