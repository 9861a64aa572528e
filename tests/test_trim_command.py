"""henbit trim: the trim bench's search at one corner and temperature, its report, and its refusals."""
import json
import os
import subprocess

import pytest

import kit

HENBIT = kit.ROOT / "bin/henbit"
STANDIN = kit.ROOT / "tests/cases/slice_standin.spice"


def henbit(args, env=None):
    done = subprocess.run([str(HENBIT), *args], capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))
    return done.returncode, done.stdout, done.stderr


def report_path(corner, temp):
    return kit.ROOT / f"build/runs/trim_{corner}_{temp}/report.json"


def test_search_on_the_standin():
    """The stand-in's drains draw 4 mA each at code 8 and 3% more a code: code 8, 8 mA, with the
    same current at every temperature."""
    path = report_path("ff", -40)
    path.unlink(missing_ok=True)
    code, out, err = henbit(["trim", "-corner", "ff", "-temp", "-40", "-netlist", str(STANDIN)])
    assert code == 0, err
    report = json.loads(path.read_text())
    assert report["trim_code"] == 8
    assert report["itail_ma"] == pytest.approx(8.0, rel=1e-6)
    assert report["itail_untrimmed_ma"] == pytest.approx(8.0, rel=1e-6)
    assert report["itail_drift_ma"] == pytest.approx([8.0] * 3, rel=1e-6)
    assert (report["corner"], report["temp"], report["vdd"]) == ("ff", -40, pytest.approx(3.465))
    assert "code 8, 8.000 mA" in out and str(path) in out


def test_search_finds_another_code(tmp_path):
    """A stand-in copy whose currents sit 9% low at code 8 (3% a code): code 11 gives 8.0 mA by
    hand, 4 mA x 0.91 x (1 + 0.09) = 3.968 mA a drain."""
    standin = tmp_path / "slice.spice"
    standin.write_text(STANDIN.read_text().replace("i = 4m *", "i = 3.64m *"))
    code, out, err = henbit(["trim", "-corner", "tt", "-temp", "27", "-netlist", str(standin)])
    assert code == 0, err
    report = json.loads(report_path("tt", 27).read_text())
    assert report["trim_code"] == 11
    assert report["itail_ma"] == pytest.approx(2 * 3.64 * 1.09, rel=1e-6)


@pytest.mark.parametrize("args, env, says", [
    (["trim", "-corner", "nokit", "-temp", "27"], None, "unknown corner 'nokit'"),
    (["trim", "-corner", "tt", "-temp", "warm"], None, "-temp: 'warm' is not a number"),
    (["trim", "-corner", "tt", "-temp", "300"], None, "outside -55 to 175 C"),
    (["trim", "-corner", "tt"], None, "usage: henbit trim"),
    (["trim", "-corner", "tt", "-temp", "27", "-netlist", "/nonexistent/nokit.spice"], None, "no file"),
    (["trim", "-corner", "tt", "-temp", "27", "-spec", "/nonexistent/nokit.tcl"], None, "no file"),
    (["trim", "-corner", "tt", "-temp", "27"], {"PDK_ROOT": "/nonexistent/nokit"}, "no ihp-sg13g2 kit"),
])
def test_bad_input(args, env, says):
    path = report_path("tt", 27)
    path.unlink(missing_ok=True)
    code, out, err = henbit(args, env=env)
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err, err
    assert not path.exists()


@pytest.mark.parametrize("body, says", [
    ("exit 1", "ngspice failed"),
    ("echo 'Error: planted'; exit 0", "Error: planted"),
    # An error early in a long log, which reaches henbit in many pieces
    ("echo 'Error: planted early'; head -c 300000 /dev/zero | tr '\\0' x; echo; exit 0", "Error: planted early"),
    ("echo 'trim_code = 8.0'; exit 0", "printed no itail_ma"),
    ("echo 'trim_code = eight'; exit 0", "printed 'trim_code = eight'"),
])
def test_failing_bench_writes_no_report(tmp_path, body, says):
    """A stand-in ngspice on PATH that fails, says an error, or prints too little or garbage."""
    (tmp_path / "bin").mkdir()
    script = tmp_path / "bin/ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    path = report_path("ss", 125)
    path.unlink(missing_ok=True)
    code, out, err = henbit(["trim", "-corner", "ss", "-temp", "125", "-netlist", str(STANDIN)],
                            env={"PATH": f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}"})
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err, err
    assert not path.exists()
