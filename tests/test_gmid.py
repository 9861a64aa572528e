"""henbit gmid: its tables against independent probes, their signs, and its refusals."""
import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import kit

HENBIT = kit.ROOT / "bin/henbit"
RUNS = kit.ROOT / "build/runs"
WIDTH_M = 10e-6


def henbit(args, env=None):
    """(exit status, stdout, stderr, pid) of bin/henbit, whose pid names its run folders."""
    process = subprocess.Popen([str(HENBIT), *args], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env=dict(os.environ, **(env or {})))
    out, err = process.communicate()
    return process.returncode, out, err, process.pid


def read_table(path):
    """(comment lines, rows keyed by (vgs, vds, vsb) as dicts of floats, the corner kept as text)."""
    lines = path.read_text().split("\n")
    comments = [line for line in lines if line.startswith("#")]
    rows = {}
    for row in csv.DictReader(line for line in lines if line and not line.startswith("#")):
        values = {key: value if key == "corner" else float(value) for key, value in row.items()}
        rows[(round(values["vgs"], 3), values["vds"], values["vsb"])] = values
    return comments, rows


def run_folders(pid):
    return sorted(RUNS.glob(f"*_{pid}")) if RUNS.is_dir() else []


def kept_run_folder(err):
    """The run folder that a failure names, which must exist; removed once read."""
    found = re.search(r"(/\S*/build/runs/[^\s:)]+)", err)
    assert found, err
    folder = Path(found.group(1))
    assert folder.is_dir(), err
    shutil.rmtree(folder)
    return folder


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """One nmos and one pmos table at tt, at one VDS and two VSB, on two workers."""
    folder = tmp_path_factory.mktemp("gmid")
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        code, out, err, _ = henbit(["gmid", device, "-L", "{0.45}", "-corners", "{tt ss}", "-vds", "{1.0}",
                                    "-vsb", "{0 2}", "-jobs", "2", "-o", str(folder)])
        assert code == 0, err
        assert len(err.strip().split("\n")) == 2 and out == ""
    return folder


@pytest.fixture(scope="module")
def pre_layout_0(tables):
    """The nmos at tt at pre_layout 0, in the same folder as the tables: (folder, henbit's pid)."""
    code, out, err, pid = henbit(["gmid", "sg13_hv_nmos", "-L", "0.45", "-corners", "tt", "-vds", "1.0",
                                  "-vsb", "0", "-pre_layout", "0", "-jobs", "1", "-o", str(tables)])
    assert code == 0, err
    return tables, pid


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
    assert "# corner: ss at 125 C" in text and "# pre_layout: 1" in text
    assert "ihp-sg13g2" in text and "cornerMOShv.lib section mos_ss" in text
    units = [line for line in comments if line.startswith("# units: ")]
    assert units == ["# units: corner name, l um, vgs V, vds V, vsb V, id_w A/m, gm_id 1/V, gmb_id 1/V, "
                     "gds_id 1/V, ft Hz, cgg_w F/m, cgs_w F/m, cgd_w F/m, cdd_w F/m, vth V, vdsat V"]
    # 331 gate voltages at 1 VDS and 2 VSB, each row naming its corner and length
    assert len(rows) == 331 * 2
    assert {(row["corner"], row["l"]) for row in rows.values()} == {("ss", 0.45)}


def test_capacitances_against_an_independent_probe(tables, tmp_path):
    """Design review DR-1: the whole cgg and cgd, overlap included, within 5% of an .ac probe."""
    _, rows = read_table(tables / "sg13_hv_nmos_L0.45_tt.csv")
    row = rows[(0.9, 1.0, 0.0)]
    got = probe(tmp_path, w="10u", l="0.45u", vgs=0.9, vds=1.0, vsb=0)
    assert row["cgg_w"] * WIDTH_M == pytest.approx(got["cgg_f"], rel=0.05, abs=0)
    assert row["cgd_w"] * WIDTH_M == pytest.approx(got["cgd_f"], rel=0.05, abs=0)
    assert row["cgs_w"] * WIDTH_M == pytest.approx(got["cgs_f"], rel=0.05, abs=0)
    assert row["id_w"] * WIDTH_M == pytest.approx(got["id_a"], rel=1e-3, abs=0)
    # PSP's own intrinsic cgd there is negative (DR-1): the table's is the whole one
    assert row["cgd_w"] > 0


def test_cgg_is_cgs_cgd_and_cgb(tables, tmp_path):
    """The gate's current with all four terminals driven together is zero, so cgg = cgs + cgd + cgb:
    in the probe itself, and in the table with the probe's cgb, at VSB 0 and 2 V."""
    _, rows = read_table(tables / "sg13_hv_nmos_L0.45_tt.csv")
    for vgs, vsb in ((0.9, 0), (1.5, 2)):
        row = rows[(vgs, 1.0, float(vsb))]
        got = probe(tmp_path / f"vsb{vsb}", w="10u", l="0.45u", vgs=vgs, vds=1.0, vsb=vsb)
        assert got["cgg_f"] == pytest.approx(got["cgs_f"] + got["cgd_f"] + got["cgb_f"], rel=1e-4)
        cgb = (row["cgg_w"] - row["cgs_w"] - row["cgd_w"]) * WIDTH_M
        # cgb is a tenth of cgg or less, so it is held to 5% of cgg
        assert cgb > 0 and cgb == pytest.approx(got["cgb_f"], abs=0.05 * got["cgg_f"])


def test_gmb_against_a_finite_difference(tables, tmp_path):
    """gmb_id against the probe's current with the bulk 10 mV either side, at VSB 0 and 2 V."""
    _, rows = read_table(tables / "sg13_hv_nmos_L0.45_tt.csv")
    for vgs, vsb in ((0.9, 0), (1.5, 2)):
        row = rows[(vgs, 1.0, float(vsb))]
        got = probe(tmp_path / f"vsb{vsb}", w="10u", l="0.45u", vgs=vgs, vds=1.0, vsb=vsb)
        gmb = (got["id_up_a"] - got["id_down_a"]) / 0.02
        assert row["gmb_id"] * row["id_w"] * WIDTH_M == pytest.approx(gmb, rel=0.02)
        assert 0 < row["gmb_id"] < row["gm_id"]


def test_vdsat_signs(tables, tmp_path):
    """PSP's vdss, positive for the nmos and negative for the pmos at every row."""
    _, nmos = read_table(tables / "sg13_hv_nmos_L0.45_tt.csv")
    _, pmos = read_table(tables / "sg13_hv_pmos_L0.45_tt.csv")
    assert all(row["vdsat"] > 0 for row in nmos.values())
    assert all(row["vdsat"] < 0 for row in pmos.values())
    got = probe(tmp_path, w="10u", l="0.45u", vgs=0.9, vds=1.0, vsb=0)
    assert nmos[(0.9, 1.0, 0.0)]["vdsat"] == pytest.approx(got["vdsat_v"], rel=1e-4)
    # It grows with the gate's overdrive
    assert nmos[(1.5, 1.0, 0.0)]["vdsat"] > nmos[(0.9, 1.0, 0.0)]["vdsat"] + 0.1
    assert pmos[(-1.5, -1.0, 0.0)]["vdsat"] < pmos[(-0.9, -1.0, 0.0)]["vdsat"] - 0.1


def test_pre_layout_0(pre_layout_0, tmp_path):
    """A table at pre_layout 0 beside the table at 1: its own name, and the smaller Cgd of the
    model without its schematic overlap estimate, as the probe at pre_layout 0 has it."""
    folder, _ = pre_layout_0
    comments, rows = read_table(folder / "sg13_hv_nmos_L0.45_tt_pre0.csv")
    _, schematic = read_table(folder / "sg13_hv_nmos_L0.45_tt.csv")
    assert "# pre_layout: 0" in comments and len(rows) == 331
    row = rows[(0.9, 1.0, 0.0)]
    assert row["cgd_w"] < 0.8 * schematic[(0.9, 1.0, 0.0)]["cgd_w"]
    got = probe(tmp_path, w="10u", l="0.45u", vgs=0.9, vds=1.0, vsb=0, pre_layout=0)
    assert row["cgd_w"] * WIDTH_M == pytest.approx(got["cgd_f"], rel=0.05, abs=0)


def test_a_run_that_succeeds_leaves_no_run_folder(pre_layout_0):
    _, pid = pre_layout_0
    assert run_folders(pid) == []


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
    code, _, err, _ = henbit(["gmid", "sg13_hv_nmos", "-L", "0.45", "-corners", "tt", "-vds", "1.0", "-vsb", "0",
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
    (["gmid", "sg13_hv_nmos", "-corners", "{tt nokit}", "-o", "OUT"], None, "unknown corner 'nokit'"),
    (["gmid", "sg13_hv_nmos", "-corners", "{ss tt ss}", "-o", "OUT"], None, "-corners: ss is given twice"),
    (["gmid", "sg13_hv_nmos", "-L", "0.1", "-o", "OUT"], None,
     "below the kit's least length for sg13_hv_nmos, 0.45 um"),
    (["gmid", "sg13_hv_nmos", "-L", "0.449", "-o", "OUT"], None,
     "below the kit's least length for sg13_hv_nmos, 0.45 um"),
    (["gmid", "sg13_hv_nmos", "-L", "{1e9}", "-o", "OUT"], None,
     "-L: 1000000000.0 um is above the kit's longest length for sg13_hv_nmos, 10 um"),
    (["gmid", "sg13_hv_nmos", "-L", "{0.45 10.01}", "-o", "OUT"], None,
     "-L: 10.01 um is above the kit's longest length for sg13_hv_nmos, 10 um"),
    (["gmid", "sg13_hv_pmos", "-L", "10.01", "-o", "OUT"], None,
     "-L: 10.01 um is above the kit's longest length for sg13_hv_pmos, 10 um"),
    (["gmid", "sg13_hv_nmos", "-w", "10.01", "-o", "OUT"], None,
     "-w: 10.01 um is above the kit's greatest width for sg13_hv_nmos, 10 um"),
    (["gmid", "sg13_hv_pmos", "-w", "0.29", "-o", "OUT"], None,
     "-w: 0.29 um is below the kit's least width for sg13_hv_pmos, 0.30 um"),
    (["gmid", "sg13_hv_nmos", "-L", "{0.45 0.454}", "-o", "OUT"], None,
     "-L: 0.45 and 0.454 um would both be written as sg13_hv_nmos_L0.45_tt.csv"),
    (["gmid", "sg13_hv_nmos", "-L", "{0.454 0.45}", "-o", "OUT"], None,
     "-L: 0.454 and 0.45 um would both be written as sg13_hv_nmos_L0.45_tt.csv"),
    (["gmid", "sg13_hv_nmos", "-L", "{0.6 0.6}", "-pre_layout", "0", "-o", "OUT"], None,
     "-L: 0.6 and 0.6 um would both be written as sg13_hv_nmos_L0.60_tt_pre0.csv"),
    (["gmid", "sg13_hv_nmos", "-pre_layout", "2", "-o", "OUT"], None, "-pre_layout: '2' is not 0 or 1"),
    (["gmid", "sg13_hv_nmos", "-pre_layout", "yes", "-o", "OUT"], None, "-pre_layout: 'yes' is not 0 or 1"),
    (["gmid", "sg13_hv_nmos", "-o", "OUT", "-pre_layout"], None, "requires an argument"),
    (["gmid", "sg13_hv_nmos", "-o", "OUT", "-L", "{0.45", "0.6"], None, "unbalanced braces"),
    (["gmid", "sg13_hv_nmos", "-L", "{0.45 six}", "-o", "OUT"], None, "-L: '0.45 six' is not a list of numbers"),
    (["gmid", "sg13_hv_nmos", "-vsb", "{0 -2}", "-o", "OUT"], None, "the signs follow the device"),
    (["gmid", "sg13_hv_nmos", "-size", "3", "-o", "OUT"], None, "-size"),
    (["gmid", "sg13_hv_nmos", "-o", "OUT"], {"PDK_ROOT": "/nonexistent"}, "no ihp-sg13g2 kit under PDK_ROOT"),
    (["gmid"], None, "usage: henbit gmid DEVICE"),
    (["bench", "driver"], None, "'henbit bench' is not built yet"),
    (["frobnicate"], None, "usage: henbit COMMAND"),
])
def test_bad_input(tmp_path, args, env, says):
    """One line on stderr, exit status 2, and nothing written."""
    code, out, err, _ = henbit([str(tmp_path / "tables") if word == "OUT" else word for word in args], env=env)
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("output, says", [
    ("FILE/tables", "-o: FILE is a file, not a folder"),
    ("FILE", "-o: FILE is a file, not a folder"),
    # /proc takes no new file or folder, even from root
    ("/proc", "-o: cannot write in /proc"),
    ("/proc/henbit_tables", "-o: cannot make the folder /proc/henbit_tables"),
])
def test_output_folder_that_cannot_be_written(tmp_path, output, says):
    """Refused before any run with one line, where Tcl's traceback and exit status 1 came."""
    plain = tmp_path / "plain"
    plain.write_text("a regular file\n")
    code, out, err, _ = henbit(["gmid", "sg13_hv_nmos", "-L", "0.45", "-corners", "tt", "-vds", "1.0", "-vsb", "0",
                                "-o", output.replace("FILE", str(plain))])
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says.replace("FILE", str(plain)) in err, err
    assert list(tmp_path.iterdir()) == [plain]


@pytest.mark.parametrize("blocker, says", [
    ("folder", "a folder of that name is in the way"),
    ("part folder", "illegal operation on a directory"),
    ("full disk", "no space left on device"),
])
def test_a_table_that_cannot_be_written(tmp_path, blocker, says):
    """Something in the way of the table or its temporary file, or a full disk (the temporary file a
    link to /dev/full): one line naming the table, its run folder kept, and no table written."""
    table = tmp_path / "sg13_hv_nmos_L0.45_tt.csv"
    part = tmp_path / "sg13_hv_nmos_L0.45_tt.csv.part"
    if blocker == "folder":
        table.mkdir()
    elif blocker == "part folder":
        part.mkdir()
    else:
        part.symlink_to("/dev/full")
    before = sorted(path.name for path in tmp_path.iterdir())
    code, out, err, _ = henbit(["gmid", "sg13_hv_nmos", "-L", "0.45", "-corners", "tt", "-vds", "1.0", "-vsb", "0",
                                "-jobs", "1", "-o", str(tmp_path)])
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and f"cannot write {table.name} in {tmp_path}: {says}" in err, err
    assert "gmid_sg13_hv_nmos_L0.45_tt_" in kept_run_folder(err).name
    assert not table.is_file()
    after = sorted(path.name for path in tmp_path.iterdir())
    assert after == ([] if blocker == "full disk" else before)


@pytest.mark.parametrize("device, length, width", [
    ("sg13_hv_nmos", "10", "10"),
    ("sg13_hv_nmos", "0.45", "0.3"),
    ("sg13_hv_pmos", "10", "10"),
    ("sg13_hv_pmos", "0.4", "0.3"),
])
def test_longest_and_least_pass_the_check(tmp_path, device, length, width):
    """The kit's longest and least L and W pass the check and reach ngspice, here a stand-in that fails."""
    path = stand_in(tmp_path / "bin", "exit 1")
    code, out, err, _ = henbit(["gmid", device, "-L", length, "-w", width, "-corners", "tt", "-vds", "1.0",
                                "-vsb", "0", "-o", str(tmp_path / "tables")], env={"PATH": path})
    assert code == 2 and "ngspice failed in" in err, err
    kept_run_folder(err)


@pytest.mark.parametrize("body, says", [
    ("exit 1", "ngspice failed"),
    ("exit 0", "ngspice wrote no op_0.raw"),
    # An error line early in a long log, which reaches henbit in many pieces
    ("echo 'Error: planted early'; head -c 300000 /dev/zero | tr '\\0' x; echo; exit 0", "Error: planted early"),
])
def test_failing_ngspice_leaves_no_table(tmp_path, body, says):
    """A stand-in ngspice on PATH that fails, says nothing and writes nothing, or prints an error
    line before much other output: the failed run's folder is kept and named, and the other
    corner's, stopped, is not kept."""
    path = stand_in(tmp_path / "bin", body)
    out_folder = tmp_path / "tables"
    code, out, err, pid = henbit(["gmid", "sg13_hv_nmos", "-L", "0.45", "-corners", "{tt ff}", "-vds", "1.0",
                                  "-vsb", "0", "-o", str(out_folder)], env={"PATH": path})
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err
    assert list(out_folder.iterdir()) == []
    folder = kept_run_folder(err)
    assert folder.name.endswith(f"_{pid}")
    assert run_folders(pid) == []


def test_temperature_override(tmp_path):
    code, _, err, _ = henbit(["gmid", "sg13_hv_nmos", "-L", "0.6", "-corners", "ff", "-temp", "60", "-vds", "1.0",
                              "-vsb", "0", "-o", str(tmp_path)])
    assert code == 0, err
    comments, rows = read_table(tmp_path / "sg13_hv_nmos_L0.60_ff.csv")
    assert "# corner: ff at 60.0 C" in comments and len(rows) == 331


OPTIONS = {"L": "{0.45 0.6 1.0}", "corners": "{tt ss ff}", "temp": "each corner's own", "w": "10", "nf": "1",
           "vds": "{0.3 0.6 1.0 1.5 2.0 2.5 3.0}", "vsb": "{0 1 2 3 4}", "pre_layout": "1", "jobs": "the cores",
           "o": "build/gmid", "plot": "off", "help": "off"}


@pytest.mark.parametrize("args", [["gmid", "--help"], ["gmid", "-help"], ["gmid", "sg13_hv_nmos", "-help"]])
def test_gmid_help(args):
    """The usage line, then each option with its default and meaning, on stdout."""
    code, out, err, _ = henbit(args)
    assert code == 0 and err == ""
    lines = out.strip().split("\n")
    assert lines[0].startswith("usage: henbit gmid DEVICE")
    assert "sg13_hv_nmos, sg13_hv_pmos" in lines[1]
    options = {line.split()[0][1:]: line for line in lines if line.startswith("-")}
    assert set(options) == set(OPTIONS)
    for name, default in OPTIONS.items():
        rest = options[name][len(name) + 1:].strip()
        assert rest.startswith(default) and len(rest) > len(default) + 3, options[name]


def test_henbit_help():
    code, out, err, _ = henbit(["--help"])
    assert code == 0 and err == ""
    lines = out.strip().split("\n")
    assert lines[0].startswith("usage: henbit COMMAND")
    commands = {line.split()[0]: line for line in lines[1:]}
    assert {"gmid", "size", "signoff"} <= set(commands)
    assert "henbit gmid --help" in commands["gmid"] and "not built yet" in commands["signoff"]


def test_make_gmid_takes_jobs():
    """make gmid JOBS=2 gives every henbit run two workers; without JOBS they get the cores."""
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    for jobs, expected in (("2", "2"), (None, cores)):
        done = subprocess.run(["make", "-n", "gmid", *([f"JOBS={jobs}"] if jobs else [])], cwd=kit.ROOT,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        runs = [line for line in done.stdout.split("\n") if "bin/henbit gmid" in line]
        assert len(runs) == 2 and all(f"-jobs {expected} " in line for line in runs), done.stdout
        assert "-pre_layout 0" in runs[1]
