"""henbit gmid: its tables against independent probes, their signs, and its refusals."""
import csv
import os
import subprocess

import pytest

import kit

HENBIT = kit.ROOT / "bin/henbit"
WIDTH_M = 10e-6


def henbit(args, env=None, timeout=600):
    done = subprocess.run([str(HENBIT), *args], capture_output=True, text=True, timeout=timeout,
                          env=dict(os.environ, **(env or {})))
    return done.returncode, done.stdout, done.stderr


def read_table(path):
    """(comment lines, rows keyed by (vgs, vds, vsb) as dicts of floats)."""
    lines = path.read_text().split("\n")
    comments = [line for line in lines if line.startswith("#")]
    rows = {}
    for row in csv.DictReader(line for line in lines if line and not line.startswith("#")):
        values = {key: float(value) for key, value in row.items()}
        rows[(round(values["vgs"], 3), values["vds"], values["vsb"])] = values
    return comments, rows


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """One nmos and one pmos table at tt, at one VDS and two VSB, on two workers."""
    folder = tmp_path_factory.mktemp("gmid")
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        code, out, err = henbit(["gmid", device, "-L", "{0.45}", "-corners", "{tt ss}", "-vds", "{1.0}",
                                 "-vsb", "{0 2}", "-jobs", "2", "-o", str(folder)])
        assert code == 0, err
        assert len(err.strip().split("\n")) == 2 and out == ""
    return folder


def probe(tmp_path, **params):
    """tests/cases/gmid_point.sp at the given .params: its printed values."""
    text = (kit.ROOT / "tests/cases/gmid_point.sp").read_text()
    lines = text.split("\n")
    extra = [f".param {name}={value}" for name, value in params.items()]
    body = [line for line in lines[1:] if line.strip() != ".end"]
    code, log = kit.run_ngspice("\n".join([lines[0], *body, *extra, ".end", ""]), tmp_path)
    assert code == 0 and "rror" not in log, log[-2000:]
    return kit.values(log)


def test_header_names_the_run(tables):
    comments, rows = read_table(tables / "sg13_hv_nmos_L0.45_ss.csv")
    text = "\n".join(comments)
    assert "# device: sg13_hv_nmos" in text and "l 0.45 um" in text and "w 10.0 um" in text
    assert "# corner: ss at 125 C" in text
    assert "ihp-sg13g2" in text and "cornerMOShv.lib section mos_ss" in text
    assert "id_w A/m" in text and "cgg_w F/m" in text
    # 331 gate voltages at 1 VDS and 2 VSB
    assert len(rows) == 331 * 2


def test_capacitances_against_an_independent_probe(tables, tmp_path):
    """Design review DR-1: the whole cgg and cgd, overlap included, within 5% of an .ac probe."""
    _, rows = read_table(tables / "sg13_hv_nmos_L0.45_tt.csv")
    row = rows[(0.9, 1.0, 0.0)]
    got = probe(tmp_path, w="10u", l="0.45u", vgs=0.9, vds=1.0, vsb=0)
    assert row["cgg_w"] * WIDTH_M == pytest.approx(got["cgg_f"], rel=0.05, abs=0)
    assert row["cgd_w"] * WIDTH_M == pytest.approx(got["cgd_f"], rel=0.05, abs=0)
    assert row["id_w"] * WIDTH_M == pytest.approx(got["id_a"], rel=1e-3, abs=0)
    # PSP's own intrinsic cgd there is negative (DR-1): the table's is the whole one
    assert row["cgd_w"] > 0


def test_gm_against_a_finite_difference(tables):
    _, rows = read_table(tables / "sg13_hv_nmos_L0.45_tt.csv")
    below, here, above = (rows[(vgs, 1.0, 0.0)] for vgs in (0.89, 0.9, 0.91))
    gm = (above["id_w"] - below["id_w"]) / 0.02
    assert here["gm_id"] == pytest.approx(gm / here["id_w"], rel=0.02)
    assert here["ft"] == pytest.approx(here["gm_id"] * here["id_w"] / (2 * 3.141592653589793 * here["cgg_w"]),
                                       rel=1e-4)


def test_gate_voltage_above_the_substrate(tables, tmp_path):
    """Stack review S-4: at VSB = 2 V the gate voltage that gives the table's current, from an
    independent dc sweep, within 10 mV of the table's."""
    _, rows = read_table(tables / "sg13_hv_nmos_L0.45_tt.csv")
    row = rows[(1.5, 1.0, 2.0)]
    got = probe(tmp_path, w="10u", l="0.45u", vgs=1.5, vds=1.0, vsb=2, id_target=row["id_w"] * WIDTH_M)
    assert got["vgs_for_id"] == pytest.approx(1.5, abs=0.010)
    # Without the source-to-body axis the same current would need a gate 0.2 V or more lower
    assert rows[(1.5, 1.0, 0.0)]["id_w"] > 1.5 * row["id_w"]


def test_pmos_signs(tables):
    _, rows = read_table(tables / "sg13_hv_pmos_L0.45_tt.csv")
    assert len(rows) == 331 * 2
    for row in rows.values():
        assert row["id_w"] > 0
        assert row["vgs"] <= 0 and row["vds"] < 0 and row["vsb"] <= 0
    assert {key[0] for key in rows} >= {0.0, -3.3}
    assert rows[(-1.5, -1.0, 0.0)]["vth"] < 0


@pytest.mark.xfail(strict=True, reason="miss: with VSB = 2 V the drain current deep below threshold is the "
                   "drain's leakage, whose gate-induced part falls as |VGS| rises, so gm_id is negative at 69 of "
                   "this table's 662 rows (VGS 0 to -0.68 V); the default tables show it at both devices, "
                   "at every corner, mostly at VSB of 1 V or more")
def test_pmos_gm_id_positive_everywhere(tables):
    _, rows = read_table(tables / "sg13_hv_pmos_L0.45_tt.csv")
    assert all(row["gm_id"] > 0 for row in rows.values())


def test_pmos_gm_id_positive_where_the_channel_conducts(tables):
    """Rows whose current is a hundred times that at VGS = 0 at the same VDS and VSB."""
    _, rows = read_table(tables / "sg13_hv_pmos_L0.45_tt.csv")
    conducting = [row for row in rows.values() if row["id_w"] > 100 * rows[(0.0, row["vds"], row["vsb"])]["id_w"]]
    assert len(conducting) > 400
    assert all(row["gm_id"] > 0 for row in conducting)


def test_plot(tables, tmp_path):
    code, _, err = henbit(["gmid", "sg13_hv_nmos", "-L", "0.45", "-corners", "tt", "-vds", "1.0", "-vsb", "0",
                           "-o", str(tmp_path), "-plot"])
    assert code == 0, err
    assert (tmp_path / "sg13_hv_nmos_tt.png").stat().st_size > 10000


def stand_in(folder, body):
    """A folder with an executable named ngspice in it, which does BODY."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


@pytest.mark.parametrize("args, env, says", [
    (["gmid", "nokit", "-o", "OUT"], None, "unknown device 'nokit'"),
    (["gmid", "sg13_hv_nmos", "-corners", "{tt xx}", "-o", "OUT"], None, "unknown corner 'xx'"),
    (["gmid", "sg13_hv_nmos", "-L", "0.1", "-o", "OUT"], None,
     "below the kit's least length for sg13_hv_nmos, 0.45 um"),
    (["gmid", "sg13_hv_nmos", "-o", "OUT", "-L", "{0.45", "0.6"], None, "unbalanced braces"),
    (["gmid", "sg13_hv_nmos", "-L", "{0.45 six}", "-o", "OUT"], None, "-L: '0.45 six' is not a list of numbers"),
    (["gmid", "sg13_hv_nmos", "-vsb", "{0 -2}", "-o", "OUT"], None, "the signs follow the device"),
    (["gmid", "sg13_hv_nmos", "-size", "3", "-o", "OUT"], None, "-size"),
    (["gmid", "sg13_hv_nmos", "-o", "OUT"], {"PDK_ROOT": "/nonexistent"}, "no ihp-sg13g2 kit under PDK_ROOT"),
    (["size", "driver"], None, "'henbit size' is not built yet"),
    (["frobnicate"], None, "usage: henbit COMMAND"),
])
def test_bad_input(tmp_path, args, env, says):
    """One line on stderr, exit status 2, and nothing written."""
    code, out, err = henbit([str(tmp_path / "tables") if word == "OUT" else word for word in args], env=env)
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("body, says", [
    ("exit 1", "ngspice failed"),
    ("exit 0", "ngspice wrote no op_0.raw"),
])
def test_failing_ngspice_leaves_no_table(tmp_path, body, says):
    """A stand-in ngspice on PATH that fails, or says nothing and writes nothing."""
    path = stand_in(tmp_path / "bin", body)
    out_folder = tmp_path / "tables"
    code, out, err = henbit(["gmid", "sg13_hv_nmos", "-L", "0.45", "-corners", "{tt ff}", "-vds", "1.0", "-vsb", "0",
                             "-o", str(out_folder)], env={"PATH": path})
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err
    assert list(out_folder.iterdir()) == []


def test_temperature_override(tmp_path):
    code, _, err = henbit(["gmid", "sg13_hv_nmos", "-L", "0.6", "-corners", "ff", "-temp", "60", "-vds", "1.0",
                           "-vsb", "0", "-o", str(tmp_path)])
    assert code == 0, err
    comments, rows = read_table(tmp_path / "sg13_hv_nmos_L0.60_ff.csv")
    assert "# corner: ff at 60.0 C" in comments and len(rows) == 331
