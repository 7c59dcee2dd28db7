"""Parameters of the real-number model from block simulations, and its runs with the calibration logic"""

import copy
import math
import os
import pathlib
import re
import string
import subprocess

import numpy as np

from . import network, thermistor

ROOT = pathlib.Path(__file__).resolve().parents[1]
VVP = ROOT / "build/rtl/tvfc_model_tb.vvp"
FIGURE = re.compile(r"^([A-Za-z0-9_+\-]+)\s*=\s*(\S+)\s*$", re.M)
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", re.M)

# Vout over the range of the thermistor, for the converter and mirror
VOUT_SWEEP = (1.1, 2.5, 0.7)
THERMISTOR_POINTS = (-5, 25, 40)
BIT_CODES = (0, 1, 2, 4, 8, 16)
PAIR_CODES = tuple((1 << j) | (1 << k) for k in range(5) for j in range(k))
C1_CODES = BIT_CODES + PAIR_CODES
RZ_CODES = (0, 4, 16)


class ModelError(RuntimeError):
    pass


def figures(text):
    """The name = number lines of a log, as floats; later lines win."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def wire_load(name, table=ROOT / "spice/tvfc_wire_loads.spice"):
    """A wire load of the whole circuit, in farads."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.]+)f\b", pathlib.Path(table).read_text(), re.M)
    if not found:
        raise ModelError(f"{table} has no wire load {name}")
    return float(found.group(1)) * 1e-15


def nominal_header(header, folder):
    """The corner's header without mismatch, for the code that a sample keeps."""
    text = pathlib.Path(header).read_text()
    nominal = re.sub(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", text, flags=re.M)
    nominal = re.sub(r"\bseed=\d+\s*", "", nominal)
    path = pathlib.Path(folder) / "header_nominal.spice"
    path.write_text(nominal)
    return str(path)


def run_deck(folder, name, template, header, netlist, **values):
    """Run one block deck through the corner's header and netlist; return its figures."""
    deck = string.Template((ROOT / "benches" / template).read_text()).substitute(
        header=header, netlist=netlist, root=str(ROOT), **values)
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = pathlib.Path(folder) / f"{name}.log"
    print(f"running {name}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        raise ModelError(f"ngspice failed in {name}: {found.group(0) if found else done.returncode}; see {log}")
    return figures(text)


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"the block runs printed no {', '.join(missing)}")
    return [values[name] for name in names]


def fit_amplifier(vin, points):
    """Offset and open-loop gain of the linearizing amplifier from Vout at several loads.

    points: [(rx, vout)] with rx the resistance from node x to ground. From
    Vout (1 + g / A) = (Vin + Vos) g, each point gives Vos - Vout / A = Vout / g - Vin.
    """
    rows, rhs = [], []
    for rx, vout in points:
        g = float(network.gain(rx))
        rows.append([1.0, -vout])
        rhs.append(vout / g - vin)
    (vos, inverse_gain), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    gain = 1.0 / inverse_gain if inverse_gain > 1e-9 else 1e9
    return float(vos), float(gain)


def fit_line(x, y):
    slope, intercept = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(slope), float(intercept)


def fit_series_resistance(capacitance, resistance):
    """rz1 and q of R(code) = rz1 + q / C1(code)^2, the resistance in series with C1 seen at the ramp."""
    c = np.asarray(capacitance, float)
    # scale the second column to order one, so that the fit is well conditioned
    unit = float(np.min(c)) ** 2
    rows = np.column_stack([np.ones_like(c), unit / c**2])
    (rz1, q), *_ = np.linalg.lstsq(rows, np.asarray(resistance, float), rcond=None)
    return float(rz1), float(q * unit)


def block_parameters(folder, header, netlist, vdd):
    """Simulate the blocks at this corner and turn their figures into the model's parameters."""
    front = run_deck(folder, "model_front", "model_front.cir", header, netlist,
                     points=" ".join(str(point) for point in THERMISTOR_POINTS))
    vin, kh_v, kl_v, vm, vout_ref, vx_ref, vsw_ref = need(front, "vin_ref", "vh_ref", "vl_ref", "vm_ref",
                                                          "vout_ref", "vx_ref", "vsw_ref")
    p = {"vin": vin, "kh": kh_v / vin, "kl": kl_v / vin}
    p["ron_ref"] = vsw_ref / ((vx_ref - vsw_ref) / network.RREF)
    loads = [(network.RREF + p["ron_ref"], vout_ref)]
    ron = []
    for point in THERMISTOR_POINTS:
        vout, vx, vsw = need(front, f"vout_{point}", f"vx_{point}", f"vsw_{point}")
        rt = float(thermistor.resistance(point))
        ron.append(vsw / ((vx - vsw) / rt))
        loads.append((rt + ron[-1], vout))
    p["ron_th"] = float(np.mean(ron))
    p["vos_lin"], p["gain_lin"] = fit_amplifier(vin, loads)
    (settle,) = need(front, "lin_settle_us")
    p["tau_lin"] = settle * 1e3 / math.log(100.0)
    currents = dict(zip(("ib_conv", "ib_mir", "ib_cmph", "ib_cmpl"),
                        need(front, "ib_conv", "ib_mir", "ib_cmph", "ib_cmpl")))

    mid = 0.5 * (kh_v + kl_v)
    core = run_deck(folder, "model_core", "model_core.cir", header, netlist,
                    vout_low=VOUT_SWEEP[0], vout_high=VOUT_SWEEP[1], vout_step=VOUT_SWEEP[2], vref=f"{vout_ref:.6g}",
                    ramp=f"{mid:.6g}", vm=f"{vm:.6g}", vsupply=f"{vdd:g}", codes=" ".join(map(str, C1_CODES)),
                    rz_codes=" ".join(map(str, RZ_CODES)),
                    **{name: f"{value:.6g}" for name, value in currents.items() if name in ("ib_conv", "ib_mir")})
    (p["rs"],) = need(core, "rs")
    count = round((VOUT_SWEEP[1] - VOUT_SWEEP[0]) / VOUT_SWEEP[2]) + 1
    vout = need(core, *(f"vout_{index}" for index in range(count)))
    vs = need(core, *(f"vs_{index}" for index in range(count)))
    charge = need(core, *(f"ic_{index}" for index in range(count)))
    discharge = need(core, *(f"id_{index}" for index in range(count)))
    p["k_conv"], intercept = fit_line(vout, vs)
    p["vos_conv"] = -intercept
    iref = np.asarray(vs) / p["rs"]
    p["iref_mid"] = float(iref[len(iref) // 2])
    p["slope_c"], p["ratio_c"] = fit_line(iref - p["iref_mid"], np.asarray(charge) / iref)
    p["slope_d"], p["ratio_d"] = fit_line(iref - p["iref_mid"], np.asarray(discharge) / iref)
    # C = Im(Y) / w at 100 kHz; R = Re(Y) / (w C)^2 at 1 MHz, where Re(Y) is the series resistance's
    c1 = {code: value / (2 * math.pi * 1e5) for code, value in
          zip(C1_CODES, need(core, *(f"y_100k_{code}" for code in C1_CODES)))}
    rz = [value / (2 * math.pi * 1e6 * c1[code]) ** 2 for code, value in
          zip(RZ_CODES, need(core, *(f"g_1meg_{code}" for code in RZ_CODES)))]
    p["c_base"] = c1[0]
    for bit in range(5):
        p[f"c_bit{bit}"] = c1[1 << bit] - c1[0]
    for k in range(5):
        for j in range(k):
            both = (1 << j) | (1 << k)
            p[f"c_pair{j}{k}"] = c1[both] - c1[1 << j] - c1[1 << k] + c1[0]
    p["rz1"], p["rz2_q"] = fit_series_resistance([c1[code] for code in RZ_CODES], rz)

    slope = charge[len(charge) // 2] / c1[16]
    decision = run_deck(folder, "model_decision", "model_decision.cir", header, netlist,
                        vh=f"{kh_v:.6g}", vl=f"{kl_v:.6g}", slow=f"{slope:.4g}",
                        ib_cmph=f"{currents['ib_cmph']:.6g}", ib_cmpl=f"{currents['ib_cmpl']:.6g}")
    td_top, td_bottom, p["os_top"], p["os_bottom"], c_cmp = need(
        decision, "td_top", "td_bottom", "os_top", "os_bottom", "c_comparators")
    p["td_top"], p["td_bottom"] = td_top * 1e9, td_bottom * 1e9
    p["c_cmp"] = c_cmp + wire_load("cw_ramp")
    return p


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in sorted(parameters.items())]


def wake(folder, parameters, points=(), trace=None, name="model"):
    """One wake-up of the model with tvfc_cal in Icarus, then the thermistor points: its figures.

    points: [(label, ohms)]. The figures hold code, ref_count, cal_range, t_cal_us, ref_hz_N for
    every code, and point_LABEL (running model) and steady_LABEL (its arithmetic) for each point.
    """
    if not VVP.exists():
        raise ModelError(f"{VVP} is missing: run make rtl")
    folder = pathlib.Path(folder)
    arguments = ["vvp", "-n", str(VVP)] + plusargs(parameters)
    if points:
        listing = folder / f"{name}_points.txt"
        listing.write_text("".join(f"{label} {ohms:.9g}\n" for label, ohms in points))
        arguments.append(f"+points={listing}")
    if trace:
        arguments.append(f"+trace={trace}")
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        raise ModelError(f"the model run {name} failed; see {folder / (name + '.log')}")
    found = figures(done.stdout)
    for key in ("code", "ref_count", "cal_range", "t_cal_us"):
        if key not in found:
            raise ModelError(f"the model run {name} printed no {key}")
    return found


class Search:
    """The code that the model's search finds at this corner, with the transient that scales it."""

    def __init__(self, code, count, parameters, unscaled_code, reference_hz, figures, neighbour=None):
        self.neighbour = neighbour or {}
        self.code = code
        self.count = count
        self.parameters = parameters
        self.unscaled_code = unscaled_code
        self.reference_hz = reference_hz
        self.figures = figures

    def report(self):
        print(f"model_code = {self.code}")
        print(f"model_ref_count = {self.count:.0f}")
        print(f"model_scale_pct = {100 * (self.parameters['scale'] - 1):.4f}")


def search(ctx, nominal=False, reference=None, neighbour=False):
    """Block simulations, the model's search without scale, one transistor transient at the reference at
    that code, then the search of the scaled model.

    reference: (code, frequency) of a transistor run that the bench has already made, in place of the
    transient. nominal: simulate the blocks without mismatch, for a mismatch sample. neighbour: count
    the next code as well in the transient, to hold the model to it.
    """
    header = nominal_header(ctx.header, ctx.folder) if nominal else ctx.header
    parameters = block_parameters(ctx.folder, header, ctx.netlist, ctx.vdd)
    parameters["scale"] = 1.0
    first = wake(ctx.folder, parameters, name="model_unscaled")
    unscaled = int(first["code"])
    print(f"model without scale: code {unscaled}, count {first['ref_count']:.0f}", flush=True)
    if reference is None:
        # size the transient on the model's frequency, so that a slow circuit still gets its periods
        if hasattr(ctx, "expect"):
            ctx.expect(unscaled, first[f"ref_hz_{unscaled}"])
        runner = ctx
        if nominal:
            runner = copy.copy(ctx)
            runner.header = header
        codes = [unscaled, unscaled + 1 if unscaled < 31 else unscaled - 1] if neighbour else [unscaled]
        found = runner.frequencies("reference_" + "_".join(f"{code:02d}" for code in codes), 25,
                                   [(True, code) for code in codes])
        ctx.runs = runner.runs
        reference = (unscaled, found[0])
        others = dict(zip(codes[1:], found[1:]))
    else:
        others = {}
    code, frequency = reference
    parameters["scale"] = frequency / first[f"ref_hz_{code}"]
    print(f"transistors at the reference, code {code}: {frequency / 1e6:.5f} MHz; model {first[f'ref_hz_{code}'] / 1e6:.5f} MHz",
          flush=True)
    found = wake(ctx.folder, parameters, name="model_scaled")
    result = Search(int(found["code"]), found["ref_count"], parameters, unscaled, reference, found, others)
    print(f"model's search: code {result.code}, count {result.count:.0f}", flush=True)
    return result


def saved_parameters(log):
    """The model's parameters from the plusargs line of a model run's log."""
    first = pathlib.Path(log).read_text().splitlines()[0]
    found = re.findall(r"\+([a-z0-9_]+)=(\S+)", first)
    if not found:
        raise ModelError(f"{log} holds no model parameters")
    return {name: float(value) for name, value in found if name not in ("points", "trace")}


def main(argv):
    """Write a corner's parameter file for the logic's testbench from a caltime run folder."""
    if len(argv) != 3 or argv[0] != "params":
        raise SystemExit("usage: python3 -m tvfc.model params RUN_FOLDER OUT_FILE")
    folder, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    parameters = saved_parameters(folder / "model_scaled.log")
    lines = [f"# generated by tvfc/model.py (make model-params) from the caltime run in {folder.name}",
             *plusargs(parameters)]
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {len(parameters)} parameters to {target}")


if __name__ == "__main__":
    import sys
    main(sys.argv[1:])
