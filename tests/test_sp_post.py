"""The S-parameter bench's post script (benches/post/sp.py), run as signoff runs it."""
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benches/post/sp.py"
F0 = 1.75e9
SWEEP = np.array([1e8, 1e9, F0, 5e9, 1e10])
NAMES = ["gain_db", "k_min", "mu_min", "kcm_min", "mucm_min"]


def write_s2p(path, f, s, z0=100.0):
    """A touchstone file as ngspice's wrs2p writes it: Hz, RI, columns S11 S21 S12 S22."""
    lines = ["!2-port S-parameter file", f"# Hz S RI R {z0:g}",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for fi, m in zip(f, s):
        cells = [m[0, 0], m[1, 0], m[0, 1], m[1, 1]]
        lines.append(" ".join([f"{fi:.9e}"] + [f"{c.real:.12e} {c.imag:.12e}" for c in cells]))
    Path(path).write_text("\n".join(lines) + "\n")


def s_from_abcd(a, b, c, d, z0):
    """S of a two-port from its ABCD matrix (Pozar, table 4.2)."""
    den = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / den, 2 * (a * d - b * c) / den],
                     [2 / den, (-a + b / z0 - c * z0 + d) / den]])


def lpad(theta=0.0):
    """Series 100 ohm from port 1, then 50 ohm to ground at port 2, between 100 ohm ports;
    THETA: a lossless line of that electrical length ahead of port 1 (moves its reference plane)."""
    s = s_from_abcd(1 + 100 / 50, 100.0, 1 / 50, 1.0, 100.0)
    rot = np.diag([cmath.exp(-1j * theta), 1.0])
    return rot @ s @ rot


def swap_ports(s):
    return s[::-1, ::-1]


def attenuator(a):
    """Matched attenuator: S11 = S22 = 0, S21 = S12 = A. K = (1 + A^4) / (2 A^2), mu = 1 / A^2."""
    return np.array([[0, a], [a, 0]], dtype=complex)


def write_case(folder, dm, cm=None, dm_f0=None, cm_f0=None, gain=None, f=SWEEP):
    """The five files of one run; each argument is one S matrix or a list of them along F."""
    def along(s, n):
        return list(s) if isinstance(s, list) else [s] * n
    cm = dm if cm is None else cm
    write_s2p(folder / "sp_dm.s2p", f, along(dm, len(f)))
    write_s2p(folder / "sp_cm.s2p", f, along(cm, len(f)), z0=25.0)
    write_s2p(folder / "sp_dm_f0.s2p", [F0], [dm_f0 if dm_f0 is not None else along(dm, len(f))[2]])
    write_s2p(folder / "sp_cm_f0.s2p", [F0], [cm_f0 if cm_f0 is not None else along(cm, len(f))[2]], z0=25.0)
    write_s2p(folder / "sp_gain.s2p", [F0], [gain if gain is not None else attenuator(0.5)])


def run_post(folder, f0=F0, args=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_F0=repr(f0))
    command = [sys.executable, SCRIPT] + (args or [])
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def read_figures(done):
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [p[0] for p in pairs] == NAMES, done.stdout
    return {name: float(value) for name, value in pairs}


def test_lpad_s_parameters_by_hand():
    s = lpad()
    assert np.allclose(s, [[1 / 7, 2 / 7], [2 / 7, -3 / 7]], atol=1e-15)


@pytest.mark.parametrize("theta", [0.0, math.pi / 4])
def test_k_and_mu_of_lpad_match_closed_form(tmp_path, theta):
    # S11 = 1/7, S22 = -3/7, S21 = S12 = 2/7, Delta = -1/7 (each times a phase where theta != 0):
    #   K            = (1 - 1/49 - 9/49 + 1/49) / (2 * 4/49)    = 5
    #   mu           = (1 - 1/49) / (|-3/7 + 1/49| + 4/49)       = 48/24 = 2
    #   mu, swapped  = (1 - 9/49) / (|1/7 - 3/49| + 4/49)         = 40/8 = 5
    # The line at port 1 turns S11 by -90 degrees: K and mu stay, a lost conj(S11) would give 48/26.
    # The common-mode files hold the same pad with its ports swapped.
    write_case(tmp_path, lpad(theta), cm=swap_ports(lpad(theta)))
    got = read_figures(run_post(tmp_path))
    assert got["k_min"] == pytest.approx(5.0, rel=1e-5)
    assert got["mu_min"] == pytest.approx(2.0, rel=1e-5)
    assert got["kcm_min"] == pytest.approx(5.0, rel=1e-5)
    assert got["mucm_min"] == pytest.approx(5.0, rel=1e-5)


@pytest.mark.parametrize("where", ["first", "last", "f0 file"])
def test_least_k_and_mu_over_frequency(tmp_path, where):
    # a = 0.25 gives K = 8.03, mu = 16; a = 0.5 gives K = (1 + 1/16) / (2/4) = 2.125, mu = 4.
    sweep = [attenuator(0.25)] * len(SWEEP)
    if where == "first":
        sweep[0] = attenuator(0.5)
    if where == "last":
        sweep[-1] = attenuator(0.5)
    f0_point = attenuator(0.5) if where == "f0 file" else attenuator(0.25)
    write_case(tmp_path, sweep, cm=[attenuator(0.2)] * len(SWEEP), dm_f0=f0_point)
    got = read_figures(run_post(tmp_path))
    assert got["k_min"] == pytest.approx(2.125, rel=1e-5)
    assert got["mu_min"] == pytest.approx(4.0, rel=1e-5)
    assert got["kcm_min"] == pytest.approx((1 + 0.2 ** 4) / (2 * 0.2 ** 2), rel=1e-5)
    assert got["mucm_min"] == pytest.approx(1 / 0.2 ** 2, rel=1e-5)


def test_points_outside_the_band_are_left_out(tmp_path):
    f = np.array([5e7, 1e8, F0, 1e10, 2e10])
    sweep = [attenuator(0.9), attenuator(0.5), attenuator(0.25), attenuator(0.5), attenuator(0.9)]
    write_case(tmp_path, sweep, f=f)
    got = read_figures(run_post(tmp_path))
    assert got["k_min"] == pytest.approx(2.125, rel=1e-5)
    assert got["mu_min"] == pytest.approx(4.0, rel=1e-5)


def test_gain_at_f0_by_hand(tmp_path):
    write_case(tmp_path, lpad(), gain=attenuator(0.5))
    done = run_post(tmp_path, args=["--dir", str(tmp_path), "--f0", "1.75e9"])
    assert read_figures(done)["gain_db"] == pytest.approx(-6.0206, abs=1e-4)
    # Only lines that are no figure on stderr: the frequency of each minimum.
    assert done.stderr and all(line.startswith("# ") and " = " not in line for line in done.stderr.splitlines())


def damage(folder, name, how):
    path = folder / name
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "garbled":
        path.write_text("!2-port S-parameter file\n# Hz S RI R 100\nthis is not a number\n")
    elif how == "one port":
        path.write_text("# Hz S RI R 100\n1.75e9 0.1 0\n1e10 0.1 0\n")
    elif how == "NaN":
        path.write_text(path.read_text().replace("2.857142857143e-01", "nan", 1))
    elif how == "off f0":
        write_s2p(path, [F0 + 2.0], [lpad()])
    elif how == "out of band":
        write_s2p(path, [2e10, 3e10], [lpad(), lpad()])


@pytest.mark.parametrize("name, how, says", [
    ("sp_dm.s2p", "missing", "missing"),
    ("sp_cm_f0.s2p", "empty", "empty"),
    ("sp_gain.s2p", "garbled", "unparsable"),
    ("sp_cm.s2p", "one port", "unparsable"),
    ("sp_dm_f0.s2p", "NaN", "NaN"),
    ("sp_dm.s2p", "out of band", "does not span 0.1 to 10 GHz"),
    ("sp_gain.s2p", "off f0", "no point within 1 Hz of f0"),
    ("sp_cm_f0.s2p", "off f0", "no point within 1 Hz of f0"),
])
def test_bad_file_fails_with_one_line_and_no_figure(tmp_path, name, how, says):
    write_case(tmp_path, lpad())
    damage(tmp_path, name, how)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith(f"sp post: {tmp_path / name}") and says in lines[0], lines[0]


def test_missing_carrier_fails(tmp_path):
    write_case(tmp_path, lpad())
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_F0"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and "f0" in done.stderr


def test_files_written_by_ngspice(tmp_path):
    # The same pad through ngspice's own wrs2p, which prints 7 significant digits.
    deck = tmp_path / "sp_lpad.sp"
    deck.write_text((ROOT / "tests/cases/sp_lpad.sp").read_text())
    sim = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert sim.returncode == 0 and "error" not in (sim.stdout + sim.stderr).lower(), sim.stdout + sim.stderr
    got = read_figures(run_post(tmp_path))
    assert got["gain_db"] == pytest.approx(20 * math.log10(2 / 7), abs=1e-4)
    assert got["k_min"] == pytest.approx(5.0, rel=1e-5)
    assert got["mu_min"] == pytest.approx(2.0, rel=1e-5)
    assert got["kcm_min"] == pytest.approx(5.0, rel=1e-5)
    assert got["mucm_min"] == pytest.approx(5.0, rel=1e-5)


@pytest.mark.parametrize("offset_hz, passes", [(0.5, True), (1.5, False)])
def test_f0_point_just_inside_and_just_past_1_hz(tmp_path, offset_hz, passes):
    write_case(tmp_path, lpad())
    write_s2p(tmp_path / "sp_gain.s2p", [F0 + offset_hz], [attenuator(0.5)])
    done = run_post(tmp_path)
    if passes:
        assert read_figures(done)["gain_db"] == pytest.approx(-6.0206, abs=1e-4)
    else:
        assert done.returncode == 1 and done.stdout == "" and "no point within 1 Hz of f0" in done.stderr


def test_point_just_past_the_band_edge_is_left_out(tmp_path):
    """A point 1e-5 above 10 GHz lies outside the band; its low K must not count."""
    f = np.array([1e8, F0, 1e10, 1e10 * (1 + 1e-5)])
    write_case(tmp_path, [attenuator(0.25), attenuator(0.25), attenuator(0.25), attenuator(0.5)], f=f)
    got = read_figures(run_post(tmp_path))
    assert got["k_min"] == pytest.approx((1 + 0.25 ** 4) / (2 * 0.25 ** 2), rel=1e-5)
