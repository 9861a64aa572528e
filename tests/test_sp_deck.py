"""The S-parameter deck, run on the schematic at tt and on a linear stand-in: the files it writes,
the gate tank's loss only in the gain run, the tank file as a hard dependency."""
import math
import re
import shutil

import numpy as np
import pytest

import kit

TOUCHSTONES = ["sp_gain.s2p", "sp_dm.s2p", "sp_dm_f0.s2p", "sp_cm.s2p", "sp_cm_f0.s2p"]
F0 = 1.75e9


def read_s2p(path):
    """(frequencies, S as n x 2 x 2, reference impedance) of an ngspice wrs2p file."""
    z0, rows = None, []
    for line in path.read_text().split("\n"):
        if line.startswith("#"):
            z0 = float(line.split()[-1])
        elif line.strip() and not line.startswith("!"):
            rows.append([float(word) for word in line.split()])
    data = np.array(rows)
    s = np.empty((len(data), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0] = data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
    s[:, 0, 1], s[:, 1, 1] = data[:, 5] + 1j * data[:, 6], data[:, 7] + 1j * data[:, 8]
    return data[:, 0], s, z0


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp_tt")
    code, log = kit.run_ngspice(kit.bench_deck("sp.sp", "tt"), folder)
    assert code == 0 and "rror" not in log, log[-2000:]
    return folder, log


def test_deck_writes_every_touchstone(tt_run):
    folder, _ = tt_run
    for name in TOUCHSTONES:
        f, s, _ = read_s2p(folder / name)
        assert len(f) >= 1 and np.all(np.isfinite(s)), name
    f, _, _ = read_s2p(folder / "sp_dm.s2p")
    assert f[0] == pytest.approx(1e8) and f[-1] == pytest.approx(1e10) and len(f) == 101


def test_port_impedances(tt_run):
    folder, _ = tt_run
    assert read_s2p(folder / "sp_dm.s2p")[2] == 100
    assert read_s2p(folder / "sp_cm.s2p")[2] == 25


def input_admittance(s, z0):
    """Y11 of a two-port from its S at one frequency, in siemens."""
    y = np.linalg.inv(np.eye(2) + s) @ (np.eye(2) - s) / z0
    return y[0, 0]


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sp_standin")
    code, log = kit.run_ngspice(kit.bench_deck("sp.sp", "tt", cells=kit.ROOT / "tests/cases/slice_standin.spice"), folder)
    assert code == 0 and "rror" not in log, log[-2000:]
    return folder


def parallel(*z):
    return 1 / sum(1 / x for x in z)


@pytest.mark.parametrize("name, lossy", [("sp_gain.s2p", True), ("sp_dm_f0.s2p", False)])
def test_gate_tank_loss_only_in_the_gain_run(standin_run, name, lossy):
    """Review of the input network, I-3, on tests/cases/slice_standin.spice: each source pin has
    10 kohm to vss and 600 fF to its gate, a gate 600 fF || 500 ohm, and the gate tank returns to
    the centre tap, an AC ground in differential drive. The stand-in feeds nothing back, so Y11
    is the input's alone: per side, halved for the differential port. The two runs differ by 19%
    in conductance and 36% in susceptance, so a loss left in or taken out of the wrong run fails."""
    l_in = float(re.search(r"\.param l_in=(\S+)n", (kit.ROOT / "benches/tanks.spice").read_text()).group(1)) * 1e-9
    w0 = 2 * math.pi * F0
    z_tank = 1j * w0 * l_in + (w0 * l_in / 10 if lossy else 1e-3)
    z_gate = parallel(1 / (1j * w0 * 600e-15), 500.0, z_tank)
    y_side = 1 / 10e3 + 1 / (1 / (1j * w0 * 600e-15) + z_gate)
    _, s, z0 = read_s2p(standin_run / name)
    got = input_admittance(s[0], z0)
    assert got.real == pytest.approx(y_side.real / 2, rel=0.01, abs=0)
    assert got.imag == pytest.approx(y_side.imag / 2, rel=0.01, abs=0)


def test_quiescent_current(tt_run):
    _, log = tt_run
    assert kit.values(log)["iq_ma"] == pytest.approx(8.0, abs=0.2)


def test_missing_tank_file_is_an_error(tmp_path):
    """The tanks follow the sizing: without benches/tanks.spice the deck must not run on defaults."""
    (tmp_path / "root/benches").mkdir(parents=True)
    for name in ("sp.sp", "trim_code.spice"):
        shutil.copy(kit.ROOT / "benches" / name, tmp_path / "root/benches" / name)
    code, log = kit.run_ngspice(kit.bench_deck("sp.sp", "tt", root=tmp_path / "root"), tmp_path / "run")
    assert code != 0
    assert "Could not find include file" in log and "tanks.spice" in log


@pytest.mark.parametrize("after, says", [
    ("alter Rgn = 1e-3", "after the gate tank's loss was taken out"),
    ("alter V2 z0 = $&rcm", "after the ports turned to common mode"),
])
def test_moved_operating_point_stops_the_run(tmp_path, after, says):
    """The deck's guard: where the bias moves between the gain run and a stability sweep (here a
    copy of the deck sets trim code 3 there, 11% below the tail current of the code that the search
    picks at tt), ngspice stops with an error line."""
    deck = kit.bench_deck("sp.sp", "tt")
    assert deck.count(after + "\n") == 1
    deck = deck.replace(after + "\n", after + "\nalter Vcode dc = 3\n")
    code, log = kit.run_ngspice(deck, tmp_path)
    assert code != 0
    assert f"Error: the operating point moved {says}" in log
