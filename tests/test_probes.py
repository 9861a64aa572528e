"""The sizing's probe decks (benches/probe_*.sp) on a stand-in slice of known linear parts:
each figure against its hand calculation."""
import cmath
import math
import re

import pytest

import kit

F0 = 1.75e9
W0 = 2 * math.pi * F0
STANDIN = kit.ROOT / "tests/cases/slice_standin.spice"


def tanks():
    text = (kit.ROOT / "benches/tanks.spice").read_text()
    return {name: float(value.rstrip("n")) * 1e-9 for name, value in re.findall(r"\.param (\w+)=(\S+)", text)}


def run_probe(name, tmp_path, extra=()):
    text = (kit.ROOT / "benches" / name).read_text()
    text = text.replace(".include cells/driver_slice.spice", f".include {STANDIN}")
    text = text.replace(".include benches/tanks.spice", f".include {kit.ROOT / 'benches/tanks.spice'}")
    text = text.replace(".include benches/trim_code.spice", f".include {kit.ROOT / 'benches/trim_code.spice'}")
    for line in extra:
        text = text.replace("\n.end", f"\n{line}\n.end")
    code, log = kit.run_ngspice(text, tmp_path)
    assert code == 0 and "rror" not in log, log[-2000:]
    return kit.values(log)


def parallel(*z):
    return 1 / sum(1 / x for x in z)


def test_drain_probe(tmp_path):
    got = run_probe("probe_drain.sp", tmp_path)
    assert got["trim_code"] == 8
    assert got["iq_ma"] == pytest.approx(8.0, rel=1e-3)
    assert got["drain_c_ff"] == pytest.approx(500.0, rel=1e-3)
    assert got["drain_r_ohm"] == pytest.approx(1000.0, rel=1e-3)
    assert got["l_out_nh"] == pytest.approx(1e9 / (W0 ** 2 * 500e-15), rel=1e-3)
    assert got["vx_v"] == pytest.approx(0.0, abs=1e-6)


def test_gate_probe(tmp_path):
    """Each gate: 600 fF || 500 ohm, and 600 fF to its source pin, which holds the source's 50 ohm
    beside the stand-in's 10 kohm."""
    l_out = tanks()["l_out"]
    got = run_probe("probe_gate.sp", tmp_path)
    assert got["trim_code"] == 8 and got["iq_ma"] == pytest.approx(8.0, rel=1e-3)
    y_side = 1j * W0 * 600e-15 + 1 / 500.0 + 1 / (1 / (1j * W0 * 600e-15) + parallel(50.0, 10e3))
    assert got["gate_c_ff"] == pytest.approx(1e15 * y_side.imag / W0, rel=1e-3)
    assert got["gate_r_ohm"] == pytest.approx(1 / y_side.real, rel=1e-3)
    assert got["l_in_nh"] == pytest.approx(1e9 / (W0 * y_side.imag), rel=1e-3)
    # Each drain: 10 mS into 1 kohm || 500 fF || the tank (l_out with its series loss).
    tank = 1j * W0 * l_out + W0 * l_out / 10
    z_drain = parallel(1000.0, 1 / (1j * W0 * 500e-15), tank)
    assert got["drain_per_gate"] == pytest.approx(10e-3 * abs(z_drain), rel=1e-3)


def test_swing_probe_output_power(tmp_path):
    """A linear stand-in at vs = 0.1 V: the tap's voltage and so the power follow by hand."""
    l_in = tanks()["l_in"]
    got = run_probe("probe_swing.sp", tmp_path, extra=[".param vs=0.1"])
    assert got["trim_code"] == 8
    z_tank = 1j * W0 * l_in + W0 * l_in / 10
    z_gate = parallel(1 / (1j * W0 * 600e-15), 500.0, z_tank)
    z_branch = 1 / (1j * W0 * 600e-15) + z_gate
    z_pin = parallel(10e3, z_branch)
    v_gate = 0.1 * z_pin / (50 + z_pin) * z_gate / z_branch
    v_tap = 10e-3 * abs(v_gate) * parallel(1000.0, 50.0)
    p_out = (2 * v_tap) ** 2 / 2 / 100
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(p_out / 1e-3), abs=0.05)
