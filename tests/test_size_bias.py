"""henbit size bias, the reference part: its trim table, its refusals, and its predictions against
the trim bench."""
import os
import re
import subprocess

import pytest

import kit

HENBIT = kit.ROOT / "bin/henbit"
SPEC = kit.ROOT / "spec/bias.tcl"
GOOD = SPEC.read_text()
DRIVER = kit.ROOT / "build/driver/sizes.tcl"
POINTS = [f"{corner}/{temp}" for corner in ("tt", "ss_hot", "ff_cold") for temp in (-40, 27, 125)]


def henbit(args, env=None):
    done = subprocess.run([str(HENBIT), *args], capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))
    return done.returncode, done.stdout, done.stderr


def table(out):
    """{point: [tail current in mA at codes 0 to 15]} of the printed table."""
    lines = out.split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith("code "))
    points = lines[start].split()[1:]
    found = {point: [] for point in points}
    for line in lines[start + 1:start + 17]:
        words = line.split()
        # Code 0 gives each point's current; the others its current and its step in %
        values = [float(word) for word in (words[1:] if words[0] == "0" else words[1::2])]
        for point, value in zip(points, values):
            found[point].append(value)
    return found


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    code, out, err = henbit(["size", "bias", "-spec", str(SPEC), "-o", str(folder)])
    assert code == 0, err
    return folder, out


def test_table_at_every_code_and_point(sized):
    """Sixteen codes at nine points, every step positive and at most 9% (review finding DR-4)."""
    _, out = sized
    found = table(out)
    assert list(found) == POINTS
    for point, values in found.items():
        assert len(values) == 16
        steps = [b / a - 1 for a, b in zip(values, values[1:])]
        assert all(0 < step <= 0.09 for step in steps), point


def test_steps_are_linear_in_the_code(sized):
    """A linear trim of 28 base units and 1, 2, 4, 8 switched: the current at code c is the current
    at code 0 times (28 + c) / 28, so the step falls from 1/28 to 1/42 (3.57% to 2.38%); a reversed
    bit order would give steps of 8, -7, 4, ... units. At ff_cold the top codes run about 1% short
    of the line, as the units' drains move with the master's current."""
    _, out = sized
    for point, values in table(out).items():
        for code, value in enumerate(values):
            assert value == pytest.approx(values[0] * (28 + code) / 28, rel=0.02), (point, code)


def test_files_name_their_generator(sized):
    folder, _ = sized
    for name in ("bias_sizes.tcl", "bias_ref.spice"):
        assert "written by bin/henbit size bias from" in (folder / name).read_text().split("\n")[0]
    netlist = (folder / "bias_ref.spice").read_text()
    for line in netlist.split("\n"):
        if "sg13_hv_" in line:
            assert " ng=1 " in line and re.search(r" m=\d+$", line), line


GAP = 0.05


@pytest.mark.signoff_run
def test_prediction_against_the_trim_bench(sized):
    """At tt, 27 C, the tool's table against signoff's trim bench on the extracted slice: the
    untrimmed current (code 8) and the current at the code the bench found, each within 5%. A
    factor of 2 or a reversed bit order (code 8 read as code 1, 19% less) lies far outside."""
    _, out = sized
    folder = kit.signoff_run("trim", "tt_temp_27")
    figures = kit.values((folder / "run.log").read_text())
    for name in ("trim_code", "itail_ma", "itail_untrimmed_ma"):
        assert name in figures, f"signoff's trim run at tt, 27 C printed no {name}"
    predicted = table(out)["tt/27"]
    assert predicted[8] == pytest.approx(figures["itail_untrimmed_ma"], rel=GAP)
    assert predicted[int(figures["trim_code"])] == pytest.approx(figures["itail_ma"], rel=GAP)


@pytest.mark.parametrize("change, says", [
    (("set trim_step_max 9\n", "set trim_step_max 3\n"), "more than 3%"),
    (("set itail_tolerance 5\n", "set itail_tolerance 0.5\n"), "no trim code reaches 8 mA within 0.5%"),
    (("set spread_max 2\n", "set spread_max 1.1\n"), "the untrimmed spread is 1.17 times, more than 1.1"),
])
def test_trim_that_misses_fails(tmp_path, change, says):
    """A step past the limit, a point that no code reaches, a spread past its limit: the table is
    printed, one line on stderr says why, exit status 2, and nothing is written."""
    spec = tmp_path / "bias.tcl"
    spec.write_text(GOOD.replace(*change))
    out_folder = tmp_path / "out"
    code, out, err = henbit(["size", "bias", "-spec", str(spec), "-o", str(out_folder)])
    assert code == 2 and "predicted tail current" in out
    assert len(err.strip().split("\n")) == 1 and says in err, err
    assert not out_folder.exists()


@pytest.mark.parametrize("spec_text, driver, env, says", [
    (None, None, None, "no file"),
    (GOOD + "set trim_bits 5\n", None, None, "sets 'trim_bits', which is no key"),
    (GOOD.replace("set itarget 8e-3\n", ""), None, None, "does not set itarget"),
    (GOOD.replace("set temp_mid 27\n", "set temp_mid 130\n"), None, None, "must rise"),
    (GOOD.replace("set trim_step_max 9\n", "set trim_step_max nine\n"), None, None, "not a number"),
    (GOOD, "MISSING", None, "run henbit size driver first"),
    (GOOD, "set m1_nf 40\n", None, "gives no m1_nf and rep_nf"),
    (GOOD, "set m1_nf 40\nset rep_nf 0\n", None, "gives m1_nf '40' and rep_nf '0'"),
    (GOOD, None, {"PDK_ROOT": "/nonexistent/nokit"}, "no ihp-sg13g2 kit under PDK_ROOT"),
])
def test_bad_input(tmp_path, spec_text, driver, env, says):
    spec = tmp_path / "bias.tcl"
    if spec_text is not None:
        spec.write_text(spec_text)
    args = ["size", "bias", "-spec", str(spec), "-o", str(tmp_path / "out")]
    if driver == "MISSING":
        args += ["-driver", str(tmp_path / "none.tcl")]
    elif driver is not None:
        (tmp_path / "sizes.tcl").write_text(driver)
        args += ["-driver", str(tmp_path / "sizes.tcl")]
    code, out, err = henbit(args, env=env)
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err, err
    assert not (tmp_path / "out").exists()
