"""Post script of the S-parameter bench (benches/sp.sp).

Reads the touchstone files that the deck writes into its run folder and prints, one a line:
gain_db (20*log10|S21| at f0), k_min and mu_min (differential two-port), kcm_min and mucm_min
(common-mode two-port), each the least over 0.1 to 10 GHz inclusive.

    venv/bin/python benches/post/sp.py                 folder and f0 from SIGNOFF_DIR, SIGNOFF_F0
    venv/bin/python benches/post/sp.py --dir D --f0 1.75e9

Every file is read and checked before anything is printed: a missing, empty or garbled file
prints one line on stderr, no figure, and exits 1. The frequency of each minimum goes to stderr
as a line that is not 'name = number', so that signoff reads it as no figure.
"""
import argparse
import math
import os
import sys
import warnings

import numpy as np
import skrf

F_LO_HZ = 1e8
F_HI_HZ = 1e10
# ngspice writes frequencies with 7 significant digits: the band edges may differ by one unit there.
BAND_TOL = 1e-6
F0_TOL_HZ = 1.0


class Fault(Exception):
    """A file that cannot give a figure; the message names the file and the fault."""


def read_network(path):
    """The two-port in PATH, or Fault."""
    if not os.path.isfile(path):
        raise Fault(f"{path}: missing")
    if os.path.getsize(path) == 0:
        raise Fault(f"{path}: empty")
    with warnings.catch_warnings(record=True) as seen:
        warnings.simplefilter("always")
        try:
            net = skrf.Network(path)
        except Exception as error:  # skrf raises many kinds on a garbled file; each is a fault here
            raise Fault(f"{path}: unparsable ({summarise_error(error)})") from None
    # A warning while reading means skrf guessed: that is not a figure to sign off on.
    for warning in seen:
        if not issubclass(warning.category, (DeprecationWarning, PendingDeprecationWarning, FutureWarning)):
            raise Fault(f"{path}: unparsable ({summarise_error(warning.message)})")
    if net.nports != 2:
        raise Fault(f"{path}: {net.nports} ports, not 2")
    if len(net.f) == 0:
        raise Fault(f"{path}: no data points")
    if not (np.all(np.isfinite(net.f)) and np.all(np.isfinite(net.s))):
        raise Fault(f"{path}: NaN or infinite value")
    return net


def summarise_error(message):
    lines = str(message).strip().splitlines()
    return lines[0] if lines else type(message).__name__


def find_f0_point(net, path, f0):
    """Index of the point of NET nearest F0; Fault if none lies within F0_TOL_HZ."""
    i = int(np.argmin(np.abs(net.f - f0)))
    if abs(net.f[i] - f0) > F0_TOL_HZ:
        raise Fault(f"{path}: no point within {F0_TOL_HZ:g} Hz of f0 = {f0:g} Hz")
    return i


def compute_mu(s):
    """Edwards-Sinsky mu of an array of 2x2 S matrices (scikit-rf 2.3 has none)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def find_minimum(f, values, name, paths):
    """(least value, its frequency); Fault if it is not a finite number."""
    i = int(np.argmin(values))
    if not np.isfinite(values[i]) or np.any(np.isnan(values)):
        raise Fault(f"{paths}: {name} is not a finite number at {f[i]:g} Hz")
    return float(values[i]), float(f[i])


def measure_stability(folder, stem, f0):
    """Least K and mu, with their frequencies, over the union of STEM.s2p and STEM_f0.s2p."""
    sweep_path = os.path.join(folder, f"{stem}.s2p")
    point_path = os.path.join(folder, f"{stem}_f0.s2p")
    sweep = read_network(sweep_path)
    point = read_network(point_path)
    find_f0_point(point, point_path, f0)
    if sweep.f.min() > F_LO_HZ * (1 + BAND_TOL) or sweep.f.max() < F_HI_HZ * (1 - BAND_TOL):
        raise Fault(f"{sweep_path}: sweep {sweep.f.min():g} to {sweep.f.max():g} Hz does not span 0.1 to 10 GHz")
    f = np.concatenate([sweep.f, point.f])
    s = np.concatenate([sweep.s, point.s])
    k = np.concatenate([sweep.stability, point.stability])  # Rollett K in scikit-rf 2.3
    # The span check above leaves at least one point inside.
    inside = (f >= F_LO_HZ * (1 - BAND_TOL)) & (f <= F_HI_HZ * (1 + BAND_TOL))
    f, s, k = f[inside], s[inside], k[inside]
    both = f"{sweep_path} and {point_path}"
    return find_minimum(f, k, "K", both), find_minimum(f, compute_mu(s), "mu", both)


def measure_gain(folder, f0):
    path = os.path.join(folder, "sp_gain.s2p")
    net = read_network(path)
    s21 = abs(net.s[find_f0_point(net, path, f0), 1, 0])
    if s21 == 0:
        raise Fault(f"{path}: S21 is 0 at f0")
    return 20 * math.log10(s21)


def parse_args(argv):
    parser = argparse.ArgumentParser(description="Figures of the S-parameter bench from its touchstone files.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--f0", default=os.environ.get("SIGNOFF_F0"), help="carrier in Hz (default: $SIGNOFF_F0)")
    args = parser.parse_args(argv)
    if not args.dir:
        raise Fault("no run folder: give --dir or set SIGNOFF_DIR")
    if args.f0 is None:
        raise Fault("no carrier: give --f0 or set SIGNOFF_F0")
    try:
        args.f0 = float(args.f0)
    except ValueError:
        raise Fault(f"f0 = {args.f0!r} is not a number in Hz") from None
    if not (math.isfinite(args.f0) and args.f0 > 0):
        raise Fault(f"f0 = {args.f0:g} is not a positive frequency in Hz")
    return args


def main(argv=None):
    try:
        args = parse_args(argv)
        gain_db = measure_gain(args.dir, args.f0)
        (k_min, k_at), (mu_min, mu_at) = measure_stability(args.dir, "sp_dm", args.f0)
        (kcm_min, kcm_at), (mucm_min, mucm_at) = measure_stability(args.dir, "sp_cm", args.f0)
    except Fault as fault:
        print(f"sp post: {fault}", file=sys.stderr)
        return 1
    for name, value in (("gain_db", gain_db), ("k_min", k_min), ("mu_min", mu_min),
                        ("kcm_min", kcm_min), ("mucm_min", mucm_min)):
        print(f"{name} = {value:.6g}")
    for name, at in (("k_min", k_at), ("mu_min", mu_at), ("kcm_min", kcm_at), ("mucm_min", mucm_at)):
        print(f"# {name} at {at / 1e9:.4g} GHz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
