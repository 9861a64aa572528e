"""Post script of the power sweep bench (benches/pwr.sp)."""
import argparse
import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

MEASURED_CYCLES = 4
SMALL_SIGNAL_BELOW_DB = 20.0
# Device stress and spectral lines count up to this far past the OP1dB drive
STRESS_PAST_DB = 3.0
# Spectral lines are searched up to this harmonic of f0.
SPUR_HARMONICS = 5

# RF-path transistors: drain, gate and source vectors; None is vss, the bench's ground.
STACK = (
    ("M1", "v(xdut.x1)", "v(inp)", None),
    ("M2", "v(xdut.x2)", "v(inn)", None),
    ("M3", "v(outp)", "v(xdut.c1)", "v(xdut.x1)"),
    ("M4", "v(outn)", "v(xdut.c2)", "v(xdut.x2)"),
)
# Drains of the top devices of the stacks, against the substrate (vss)
TOP_DRAINS = ("v(outp)", "v(outn)")
# Each gate, and the currents into it from the input network: through the source pin (Cs and the
# pin's DC path) and from the gate tank
INPUTS = (("inp", "v(inp)", ("i(vsrcp)", "i(vtankp)")), ("inn", "v(inn)", ("i(vsrcn)", "i(vtankn)")))
VECTORS = ("time", "v(src)", "v(rfinp)", "v(rfinn)", "v(inp)", "v(inn)", "i(vsrcp)", "i(vsrcn)", "i(vtankp)",
           "i(vtankn)", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "v(vdd)", "i(vdd)", "i(lop)", "i(lon)")


class Fault(Exception):
    """A run that cannot give a figure; the message says which part and why."""


# Raw data

def read_raw(path):
    """The vectors of an ngspice binary raw file of one real plot, by lower-case name."""
    if not os.path.isfile(path):
        raise Fault(f"{path}: missing")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise Fault(f"{path}: empty")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise Fault(f"{path}: garbled (no binary data section)")
    head = data[:marker].decode("ascii", errors="replace").split("\n")
    try:
        fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in head if ":" in line}
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"]
        start = head.index("Variables:") + 1
        names = [head[start + k].split()[1].lower() for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise Fault(f"{path}: garbled header") from None
    if flags != "real":
        raise Fault(f"{path}: flags '{flags}', not one real plot")
    body = data[marker + len(b"Binary:\n"):]
    if points < 2 or len(body) != 8 * count * points:
        raise Fault(f"{path}: {len(body)} bytes of data, not {count} vectors of {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}


def read_plan(path):
    """(levels, settle, measure) cycles from the deck's plan file."""
    if not os.path.isfile(path):
        raise Fault(f"{path}: missing")
    words = open(path).read().split()
    try:
        if len(words) != 6 or words[0::2] != ["levels", "settle", "measure"]:
            raise ValueError
        levels, settle, measure = (int(float(word)) for word in words[1::2])
    except ValueError:
        raise Fault(f"{path}: garbled, not 'levels N settle N measure N'") from None
    if levels < 2 or settle < 1 or measure != MEASURED_CYCLES:
        raise Fault(f"{path}: {levels} levels, {settle} settle and {measure} measured cycles "
                    f"(at least 2 levels and 1 settle cycle, and {MEASURED_CYCLES} measured cycles)")
    return levels, settle, measure


def read_stack(path):
    """The RF-path transistors of a stack file: a line 'NAME DRAIN GATE SOURCE' each, in the
    bench's nets, vss for its ground."""
    if not os.path.isfile(path):
        raise Fault(f"{path}: missing")
    stack = []
    for number, line in enumerate(open(path).read().split("\n"), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 4:
            raise Fault(f"{path}, line {number}: not 'NAME DRAIN GATE SOURCE'")
        name, *nets = words
        stack.append((name, *(None if net == "vss" else f"v({net.lower()})" for net in nets)))
    if not stack:
        raise Fault(f"{path}: no transistor")
    return tuple(stack)


def stack_vectors(stack):
    return sorted({net for _, *nets in stack for net in nets if net is not None})


def check_vectors(data, path, stack=STACK):
    for name in (*VECTORS, *stack_vectors(stack)):
        if name not in data:
            raise Fault(f"{path}: vector {name} missing")
        if not np.all(np.isfinite(data[name])):
            raise Fault(f"{path}: vector {name} holds NaN or infinite values")
    if np.any(np.diff(data["time"]) < 0):
        raise Fault(f"{path}: time runs backwards")


# Fourier over whole cycles

def clip(t, y, t0, t1):
    """The curve through (T, Y) cut to [T0, T1], its ends interpolated."""
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    keep = np.concatenate([[True], np.diff(tt) > 0])
    return tt[keep], yy[keep]


def fourier(t, y, f, t0, t1):
    """Complex amplitude at F of the curve through (T, Y) over [T0, T1].

    A cubic spline through the simulator's own time points is taken at 16 points a step, and
    the straight segments between those are integrated exactly. Straight segments through the
    time points alone would read a sine at 32 points a cycle 0.32% low.
    """
    points, values = clip(t, y, t0, t1)
    tt = np.linspace(t0, t1, 16 * (len(points) - 1) + 1)
    yy = CubicSpline(points, values)(tt)
    w = 2 * math.pi * f
    ea, eb = np.exp(-1j * w * tt[:-1]), np.exp(-1j * w * tt[1:])
    slope = np.diff(yy) / np.diff(tt)
    integral = (yy[1:] * eb - yy[:-1] * ea) / (-1j * w) + slope * (eb - ea) / w ** 2
    return 2 * integral.sum() / (t1 - t0)


def mean(t, y, t0, t1):
    """Mean of the piecewise-linear curve through (T, Y) over [T0, T1]."""
    tt, yy = clip(t, y, t0, t1)
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2) / (t1 - t0))


def spur_line(t, y, f0, t0, t1, reference=None):
    """(dBc, frequency over f0) of the largest line between the harmonics of F0 over [T0, T1],
    against the amplitude REFERENCE at F0 (by default Y's own)."""
    cycles = int(round((t1 - t0) * f0))
    if reference is None:
        reference = abs(fourier(t, y, f0, t0, t1))
    if reference == 0:
        raise Fault("no fundamental to refer the spectral lines to")
    lines = [(abs(fourier(t, y, k * f0 / cycles, t0, t1)), k / cycles)
             for k in range(1, SPUR_HARMONICS * cycles) if k % cycles]
    amplitude, ratio = max(lines)
    return 20 * math.log10(max(amplitude, 1e-30 * reference) / reference), ratio


def spur_dbc(t, y, f0, t0, t1, reference=None):
    """Largest line between the harmonics of F0 over [T0, T1], in dB against the amplitude
    REFERENCE at F0 (by default Y's own)."""
    return spur_line(t, y, f0, t0, t1, reference)[0]


def spur_nodes(data, stack=STACK):
    """{name: wave} of the nodes searched for spectral lines: the differential output, its two
    taps and the drain of every RF-path transistor, each once, in the stack's order."""
    nodes = {"out": data["v(rfp)"] - data["v(rfn)"]}
    for vector in ("v(rfp)", "v(rfn)", *(drain for _, drain, _, _ in stack if drain is not None)):
        nodes.setdefault(vector[2:-1], data[vector])
    return nodes


# One drive level

def window(level, plan, f0):
    """Start and end of the measured cycles of LEVEL (from 0)."""
    _, settle, measure = plan
    end = (level + 1) * (settle + measure) / f0
    return end - measure / f0, end


def check_covers(t, level, t1, f0):
    if t[-1] < t1 - 1e-3 / f0:
        raise Fault(f"level {level + 1}: the run ends at {t[-1]:.4g} s, before its measured cycles end at {t1:.4g} s")


def sampled_peak(t, y):
    """Largest value of Y, between samples too: the vertex of the parabola through the largest
    sample and its two neighbours. At 32 samples a cycle the largest sample of a sine alone reads
    up to 0.48% low."""
    k = int(np.argmax(y))
    if k == 0 or k == len(y) - 1:
        return float(y[k])
    span = t[k + 1] - t[k - 1]
    a, b, c = np.polyfit((t[k - 1:k + 2] - t[k]) / span, y[k - 1:k + 2], 2)
    if a >= 0:
        return float(y[k])
    return max(float(y[k]), float(c - b * b / (4 * a)))


def device_peaks(data, selection, stack=STACK):
    """{device: (largest |V| of drain-source, drain-gate or gate-source, kind)} over SELECTION."""
    t = data["time"][selection]

    def volts(name):
        return np.zeros(len(t)) if name is None else data[name][selection]
    peaks = {}
    for device, drain, gate, source in stack:
        peaks[device] = max((max(sampled_peak(t, value), sampled_peak(t, -value)), kind)
                            for kind, value in (("drain-source", volts(drain) - volts(source)),
                                                ("drain-gate", volts(drain) - volts(gate)),
                                                ("gate-source", volts(gate) - volts(source))))
    return peaks


def peak_stress(data, selection, stack=STACK):
    """(largest |V| of drain-source, drain-gate or gate-source, device, kind) over SELECTION."""
    peaks = device_peaks(data, selection, stack)
    device = max(peaks, key=lambda name: peaks[name][0])
    return peaks[device][0], device, peaks[device][1]


def measure_level(data, level, plan, f0, rload, stack=STACK):
    """Figures of one drive level over its measured cycles."""
    t = data["time"]
    t0, t1 = window(level, plan, f0)
    check_covers(t, level, t1, f0)
    selection = (t >= t0) & (t <= t1)
    if np.count_nonzero(selection) < 16 * MEASURED_CYCLES:
        raise Fault(f"level {level + 1}: too few time points in its measured cycles")

    def phasor(name):
        return fourier(t, data[name], f0, t0, t1)

    v_src = phasor("v(src)")
    v_in = phasor("v(rfinp)") - phasor("v(rfinn)")
    v_out = phasor("v(rfp)") - phasor("v(rfn)")
    if abs(v_src) == 0 or abs(v_in) == 0 or abs(v_out) == 0:
        raise Fault(f"level {level + 1}: no drive or no output at f0")
    p_in = abs(v_src) ** 2 / (8 * rload)
    p_out = abs(v_out) ** 2 / (2 * rload)
    cin = {}
    for side, v_name, i_names in INPUTS:
        admittance = sum(phasor(name) for name in i_names) / phasor(v_name)
        cin[side] = admittance.imag / (2 * math.pi * f0)
    p_dc = -mean(t, data["v(vdd)"] * data["i(vdd)"], t0, t1)
    idd = -mean(t, data["i(vdd)"], t0, t1)
    itail = -mean(t, data["i(lop)"] + data["i(lon)"], t0, t1)
    peaks = device_peaks(data, selection, stack)
    device = max(peaks, key=lambda name: peaks[name][0])
    stress, kind = peaks[device]
    vdb = max(sampled_peak(t[selection], data[name][selection]) for name in TOP_DRAINS)

    # Spectral lines on every node, against the output's fundamental
    spur, spur_ratio, spur_on = max((*spur_line(t, wave, f0, t0, t1, abs(v_out)), name)
                                    for name, wave in spur_nodes(data, stack).items())
    return {
        "pin_dbm": 10 * math.log10(p_in / 1e-3),
        "pout_dbm": 10 * math.log10(p_out / 1e-3),
        "phase_deg": math.degrees(np.angle(v_out / v_in)),
        "cin_inp": cin["inp"],
        "cin_inn": cin["inn"],
        "eff_pct": 100 * p_out / p_dc if p_dc > 0 else float("nan"),
        "itail_ma": 1e3 * itail,
        "idd_ma": 1e3 * idd,
        "stress_v": stress,
        "stress_at": f"{device} {kind}",
        "device_peaks": {name: peak for name, (peak, _) in peaks.items()},
        "vdb_v": vdb,
        "spur_dbc": spur,
        "spur_at": f"{spur_on} {spur_ratio:g} f0",
    }


# The sweep

def interpolate(pin, values, at):
    """VALUES at drive AT, straight between the two levels around it."""
    return float(np.interp(at, pin, values))


def find_op1db(pin, gain):
    """(drive, output power) where the gain first falls 1 dB below the first level's."""
    target = gain[0] - 1.0
    for k in range(1, len(gain)):
        if gain[k] <= target:
            share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
            drive = pin[k - 1] + share * (pin[k] - pin[k - 1])
            return drive, drive + target
    raise Fault(f"no 1 dB point within the list: the gain at the last level, {pin[-1]:.2f} dBm, is "
                f"{gain[0] - gain[-1]:.2f} dB below small signal")


def largest_up_to(pin, values, limit):
    """Largest of VALUES over the levels up to drive LIMIT, with the value at LIMIT itself."""
    inside = [value for p, value in zip(pin, values) if p <= limit]
    return max(inside + [interpolate(pin, values, limit)])


def sweep_figures(levels):
    """The bench's figures from the per-level figures, in drive order."""
    pin = np.array([level["pin_dbm"] for level in levels])
    if np.any(np.diff(pin) <= 0):
        raise Fault("the drive levels do not rise")
    pout = np.array([level["pout_dbm"] for level in levels])
    gain = pout - pin
    drive_1db, op1db = find_op1db(pin, gain)
    if pin[0] > drive_1db - SMALL_SIGNAL_BELOW_DB:
        raise Fault(f"the first level, {pin[0]:.2f} dBm, is not {SMALL_SIGNAL_BELOW_DB:g} dB below the "
                    f"OP1dB drive {drive_1db:.2f} dBm, so its gain is no small-signal gain")
    stress_limit = drive_1db + STRESS_PAST_DB
    if pin[-1] < stress_limit:
        raise Fault(f"device stress and spectral lines need drives up to {stress_limit:.2f} dBm, "
                    f"{STRESS_PAST_DB:g} dB past the OP1dB drive of this run, but the last level is "
                    f"{pin[-1]:.2f} dBm (review case R2-3)")

    phase = np.degrees(np.unwrap(np.radians([level["phase_deg"] for level in levels])))
    ampm = largest_up_to(pin, np.abs(phase - phase[0]), drive_1db)
    changes = []
    for side in ("cin_inp", "cin_inn"):
        cin = np.array([level[side] for level in levels])
        if cin[0] <= 0:
            raise Fault(f"{side[4:]}: the small-signal input is not capacitive ({cin[0]:.4g} F)")
        changes.append(largest_up_to(pin, 100 * np.abs(cin - cin[0]) / cin[0], drive_1db))
    efficiency = np.array([level["eff_pct"] for level in levels])
    if not np.all(np.isfinite(efficiency)):
        raise Fault("no DC power drawn from vdd at some level")
    return {
        "op1db_dbm": op1db,
        "cin_change_pct": max(changes),
        "ampm_deg": ampm,
        "vds_peak_v": largest_up_to(pin, [level["stress_v"] for level in levels], stress_limit),
        "device_peaks": {device: largest_up_to(pin, [level["device_peaks"][device] for level in levels], stress_limit)
                         for device in levels[0].get("device_peaks", {})},
        "vdb_peak_v": largest_up_to(pin, [level["vdb_v"] for level in levels], stress_limit),
        "spur_dbc": largest_up_to(pin, [level["spur_dbc"] for level in levels], stress_limit),
        "drain_eff_pct": interpolate(pin, efficiency, drive_1db),
        "gain_expansion_db": max(0.0, float(np.max(gain - gain[0]))),
        "gain_small_db": gain[0],
        "pin_op1db_dbm": drive_1db,
        "itail_op1db_ma": interpolate(pin, [level["itail_ma"] for level in levels], drive_1db),
        "idd_small_ma": levels[0]["idd_ma"],
        "idd_op1db_ma": interpolate(pin, [level["idd_ma"] for level in levels], drive_1db),
    }


def measure_run(folder, f0, rload, stack=STACK):
    """(per-level figures, sweep figures) of the run in FOLDER."""
    plan = read_plan(os.path.join(folder, "pwr_plan.txt"))
    path = os.path.join(folder, "pwr.raw")
    data = read_raw(path)
    check_vectors(data, path, stack)
    last = plan[0] - 1
    check_covers(data["time"], last, window(last, plan, f0)[1], f0)
    levels = [measure_level(data, level, plan, f0, rload, stack) for level in range(plan[0])]
    return levels, sweep_figures(levels)


def positive_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Fault(f"{what} = {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise Fault(f"{what} = {value:g} is not positive")
    return value


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Figures of the power sweep bench from its raw file.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--f0", default=os.environ.get("SIGNOFF_F0"), help="carrier in Hz (default: $SIGNOFF_F0)")
    parser.add_argument("--rload", default=os.environ.get("SIGNOFF_RLOAD"),
                        help="differential load and source impedance in ohm (default: $SIGNOFF_RLOAD)")
    parser.add_argument("--stack", help="file of the RF-path transistors (default: M1 to M4 of driver_slice)")
    args = parser.parse_args(argv)
    if not args.dir:
        raise Fault("no run folder: give --dir or set SIGNOFF_DIR")
    args.f0 = positive_number(args.f0, "f0")
    args.rload = positive_number(args.rload, "rload")
    args.stack = read_stack(args.stack) if args.stack else STACK
    return args


def main(argv=None):
    try:
        args = parse_args(argv)
        levels, figures = measure_run(args.dir, args.f0, args.rload, args.stack)
    except Fault as fault:
        print(f"pwr post: {fault}", file=sys.stderr)
        return 1
    for name in ("op1db_dbm", "cin_change_pct", "ampm_deg", "vds_peak_v", "vdb_peak_v", "spur_dbc",
                 "drain_eff_pct", "gain_expansion_db", "gain_small_db", "pin_op1db_dbm", "itail_op1db_ma",
                 "idd_small_ma", "idd_op1db_ma"):
        print(f"{name} = {figures[name]:.6g}")
    print("# level pin_dbm pout_dbm gain_db phase_deg cin_inp_ff cin_inn_ff itail_ma stress_v spur_dbc",
          file=sys.stderr)
    peaks = ", ".join(f"{device} {peak:.3f} V" for device, peak in figures["device_peaks"].items())
    print(f"# peak by device up to {figures['pin_op1db_dbm'] + STRESS_PAST_DB:.2f} dBm: {peaks}", file=sys.stderr)
    for k, level in enumerate(levels):
        print(f"# {k + 1} {level['pin_dbm']:.2f} {level['pout_dbm']:.2f} "
              f"{level['pout_dbm'] - level['pin_dbm']:.3f} {level['phase_deg']:.2f} {1e15 * level['cin_inp']:.1f} "
              f"{1e15 * level['cin_inn']:.1f} {level['itail_ma']:.3f} {level['stress_v']:.3f} ({level['stress_at']}) "
              f"{level['spur_dbc']:.1f} ({level['spur_at']})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
