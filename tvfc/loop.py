"""Loop gain of a feedback amplifier inside a cell, by Middlebrook's double injection

The loop is never opened. A series voltage source sits between the node that the amplifier drives
and the one device gate that closes the loop, so that gate's capacitance stays on the node. One AC run
injects a voltage through that source, a second injects a current into the driven node:

    Tv = -v(driven) / v(gate)              voltage injection
    Ti = i(into the driver) / i(into the gate)   current injection
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J. Electronics 38 (1975).
"""

import pathlib
import re
import string
import subprocess
import sys

import numpy as np

from . import bench, measure, network, thermistor

ROOT = pathlib.Path(__file__).resolve().parents[1]

MOS_MODELS = re.compile(r"^sg13_(hv|lv)_(n|p)mos$", re.I)


def _lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe_gate(text, cell, net, port, suffix="_probed"):
    """A copy of a cell's subcircuit with the one MOS gate on net moved to a new port.

    The copy is named cell + suffix and takes port after the cell's own ports. A cell with no such
    gate, or with more than one, is an error: the probe must close exactly one loop.
    """
    lines = _lines(text)
    start = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"the netlist defines {cell} {len(start)} times, not once")
    end = next((k for k in range(start[0], len(lines)) if re.match(r"^\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise ValueError(f"{cell} has no .ends")
    body = lines[start[0]:end + 1]
    found = []
    for k, line in enumerate(body[1:], 1):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and MOS_MODELS.match(words[5]) and words[2].lower() == net.lower():
            found.append(k)
    if len(found) != 1:
        raise ValueError(f"{len(found)} gates of {cell} sit on {net}, not one")
    words = body[found[0]].split()
    words[2] = port
    body[found[0]] = " ".join(words)
    head = body[0].split()
    head[1] += suffix
    body[0] = " ".join(head + [port])
    return "\n".join(body) + "\n"


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def loop_gain(voltage_run, current_run, driven, gate, probe):
    """Loop gain over frequency from the two runs' vectors.

    voltage_run: v(driven) and v(gate) with the probe source, + at the gate, injecting 1 V.
    current_run: i(probe) with 1 A injected into the driven node; ngspice's i(probe) flows from the
    gate side through the source to the driven side, so the gate takes -i(probe).
    """
    if not np.array_equal(voltage_run["frequency"], current_run["frequency"]):
        raise ValueError("the two injection runs have different frequencies")
    tv = -voltage_run[driven] / voltage_run[gate]
    into_gate = -current_run[probe]
    ti = (1.0 - into_gate) / into_gate
    return voltage_run["frequency"], middlebrook(tv, ti)


def margins(frequency, gain):
    """Phase margin (deg), unity-gain frequency (Hz) and gain margin (dB) of a loop gain.

    The loop gain is taken positive at low frequency (the feedback's sign already removed). Its
    first fall through 0 dB gives the unity-gain frequency, read on a log scale between points, and
    the phase there, unwrapped from the lowest frequency, gives the margin. The gain margin is read
    where the phase first reaches -180 degrees; infinite where it never does.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must rise")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain {magnitude[0]:.1f} dB at the lowest frequency: no loop to judge")
    if abs(phase[0]) > 90:
        raise ValueError(f"loop phase {phase[0]:.0f} deg at the lowest frequency: the loop's sign is wrong")
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls to 0 dB in the run")
    k = below[0]
    logf = np.log10(frequency[k - 1:k + 1])
    share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
    ugf = 10 ** (logf[0] + share * (logf[1] - logf[0]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    turned = np.nonzero(phase <= -180)[0]
    if turned.size == 0:
        gain_margin = np.inf
    else:
        j = turned[0]
        part = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
        gain_margin = -(magnitude[j - 1] + part * (magnitude[j] - magnitude[j - 1]))
    return 180.0 + phase_at, ugf, gain_margin


# The dummy-node buffer of tvfc_mirror, judged by pm_dummy

# the ramp held in the middle of its swing, VL to VH, and a trim code near the middle of the range
RAMP = 0.536
CODE = 12
BITS = 5
# the thermistor at both ends of its range, where Ix is least and largest
ENDS = (-5.0, 40.0)
# steering held at the rails: charging sends the discharge sink into the dummy node, which the buffer
# then sources; discharging sends the charge source there, which it sinks
STATES = {"charging": (True, False), "discharging": (False, True)}


def trim_sources(code, vdd):
    return "\n".join(f"vt{bit} trim{bit}_h 0 {vdd if code >> bit & 1 else 0}" for bit in range(BITS))


def pm_dummy(ctx):
    """Phase margin of the dummy buffer at both thermistor ends, charging and discharging."""
    header, netlist, folder, vdd = ctx.header, ctx.netlist, ctx.folder, ctx.vdd
    probed = probe_gate(pathlib.Path(netlist).read_text(), "tvfc_mirror", "dummy", "dummy_g")
    template = string.Template((ROOT / "benches/pm_dummy.cir").read_text())
    worst = None
    for celsius in ENDS:
        vout = network.VIN * float(network.gain(thermistor.resistance(celsius)))
        for state, (s1, s2) in STATES.items():
            case = f"{state}_{celsius:+.0f}c".replace("+", "").replace("-", "m")
            deck = template.substitute(case=f"{state}, thermistor at {celsius:g} C", header=header, netlist=netlist,
                                       probed=probed, vout=f"{vout:.6g}", s1=vdd if s1 else 0, s2=vdd if s2 else 0,
                                       ramp=RAMP, trim=trim_sources(CODE, vdd),
                                       voltage_out=f"{case}_v.txt", current_out=f"{case}_i.txt")
            path = folder / f"{case}.sp"
            path.write_text(deck)
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
            (folder / f"{case}.log").write_text(done.stdout + done.stderr)
            found = bench.ERRORS.search(done.stdout + done.stderr)
            if done.returncode or found:
                raise ValueError(f"ngspice failed in {case}: {found.group(0) if found else done.returncode}")
            frequency, gain = loop_gain(measure.read_ac(folder / f"{case}_v.txt", ["v(xmirror.dummy)", "v(dummy_g)"]),
                                        measure.read_ac(folder / f"{case}_i.txt", ["i(vprobe)"]),
                                        "v(xmirror.dummy)", "v(dummy_g)", "i(vprobe)")
            pm, ugf, gm = margins(frequency, gain)
            turn = f"gain margin {gm:.1f} dB" if np.isfinite(gm) else "its phase never reaches -180 deg"
            print(f"{case}: vout {vout:.3f} V, phase margin {pm:.2f} deg at {ugf / 1e6:.2f} MHz, {turn}")
            print(f"pm_{case}_deg = {pm:.3f}")
            print(f"ugf_{case}_mhz = {ugf / 1e6:.3f}")
            if np.isfinite(gm):
                print(f"gm_{case}_db = {gm:.2f}")
            worst = pm if worst is None else min(worst, pm)
    print(f"pm_deg = {worst:.3f}")


def main():
    try:
        pm_dummy(bench.Context())
    except (bench.SimulationError, ValueError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
