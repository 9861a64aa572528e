"""The Cgd probe (benches/cgd.sp): its method on a linear network with a known answer, and the
drawn C_N against its figure at tt."""
import re

import pytest

import kit

DEVICE_LINE = re.compile(r"(?m)^XM1 d g 0 0 sg13_hv_nmos .*$")
CMIM_FF_PER_UM2 = 1.5  # cap_carea of the kit's typical cap corner
CMIM_FF_PER_UM_EDGE = 0.04  # and its edge term


def probe_deck(replace=None):
    text = (kit.ROOT / "benches/cgd.sp").read_text()
    lines = text.split("\n")
    models = [line for line in lines if line.startswith(".lib ")]
    body = [line for line in lines[1:] if line not in models and line.strip().lower() != ".end"]
    deck = "\n".join([lines[0], *kit.model_lines("tt"), *body, ".end", ""])
    return DEVICE_LINE.sub(replace, deck) if replace else deck


def run_probe(tmp_path, replace=None):
    code, log = kit.run_ngspice(probe_deck(replace), tmp_path)
    assert code == 0 and "rror" not in log, log[-2000:]
    return kit.values(log)


def test_linear_network_gives_its_gate_drain_capacitor(tmp_path):
    """100 fF from gate to drain, 300 fF from gate to source, 5 mS from gate to drain current:
    the probe must give 100 fF, not 400 fF (all of the gate) and not -100 fF (the wrong sense)."""
    # The device stays, idle, so that the deck's print of PSP's own value still finds it.
    stand_in = "Cgd_x d g 100f\nCgs_x g 0 300f\nGm_x d 0 g 0 5m\nXM1 0 0 0 0 sg13_hv_nmos w=1u l=0.45u ng=1"
    figures = run_probe(tmp_path, stand_in)
    assert figures["vgs_q"] == pytest.approx(0.8, rel=0.01)  # 4 mA / 5 mS
    assert figures["cgd_ff"] == pytest.approx(100.0, rel=0.01)


def test_device_figure_and_drawn_c_n(tmp_path):
    """C_N is M1's whole Cgd as the extraction has it: the forty fingers at pre_layout 0 from this
    .ac probe, a second computation of the sizing tool's figure from its tables, plus the drawn
    gate-drain wiring that the tool adds. The drawn plate holds that sum within 2%; the
    schematic's pre_layout 1 alone reads about 45% more."""
    figures = run_probe(tmp_path)
    assert figures["vgs_q"] == pytest.approx(0.861, abs=0.01)
    wiring = float(re.search(r"(?m)^\s*y g x (\S+)$", (kit.ROOT / "lib/henbit/size_driver.tcl").read_text())[1])
    side = float(re.search(r"(?m)^set cn_side (\S+)", (kit.ROOT / "cells/sizes.tcl").read_text())[1])
    drawn_ff = side * side * CMIM_FF_PER_UM2 + 4 * side * CMIM_FF_PER_UM_EDGE
    assert drawn_ff == pytest.approx(figures["cgd_ff"] + 1e15 * wiring, rel=0.02)
    schematic = run_probe(tmp_path / "schematic", lambda match: match.group(0) + "\n.param pre=1")
    assert schematic["cgd_ff"] > 1.3 * figures["cgd_ff"]
