"""henbit::lookup: gm/ID lookups in henbit gmid's tables, against ngspice ops and hand-made tables."""
import subprocess

import pytest

import kit

HENBIT = kit.ROOT / "bin/henbit"
WIDTH_M = 10e-6
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def tcl(script):
    """SCRIPT in tclsh with the henbit package, a failure of henbit::fail reported as henbit's main does:
    (exit status, stdout, stderr)."""
    text = "\n".join([
        f"lappend auto_path {kit.ROOT / 'lib'}",
        "package require henbit",
        f"set henbit::root {kit.ROOT}",
        "if {[catch {",
        script,
        "} message options]} {",
        "    if {[dict get $options -errorcode] eq {HENBIT FAIL}} {",
        "        puts stderr \"henbit lookup: $message\"",
        "        exit 2",
        "    }",
        "    puts stderr [dict get $options -errorinfo]",
        "    exit 1",
        "}",
        "",
    ])
    done = subprocess.run(["tclsh8.6"], input=text, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def lookups(folder, calls, device=NMOS, corner="tt", load_options=""):
    """Each call (a henbit::lookup command after the handle, e.g. "value gm_id -l 0.5 ...") on the
    tables of DEVICE at CORNER in FOLDER: its numbers."""
    lines = [f"set handle [henbit::lookup::load {device} {corner} -dir {folder} {load_options}]"]
    for call in calls:
        command, rest = call.split(" ", 1)
        lines.append(f"puts [henbit::lookup::{command} $handle {rest}]")
    code, out, err = tcl("\n".join(lines))
    assert code == 0 and err == "", err
    return [float(word) for word in out.split()]


def refused(script):
    """The one line on stderr of a SCRIPT that must fail through henbit::fail."""
    code, out, err = tcl(script)
    assert code == 2 and out == "", err
    lines = err.strip().split("\n")
    assert len(lines) == 1, err
    return lines[0]


def refused_call(folder, call, device=NMOS, corner="tt"):
    command, rest = call.split(" ", 1)
    return refused(f"set handle [henbit::lookup::load {device} {corner} -dir {folder}]\n"
                   f"puts [henbit::lookup::{command} $handle {rest}]")


# Real tables

@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The nmos at tt, L 0.45 and 0.6 um, VDS 1.0 and 1.5 V, VSB 0, on two workers."""
    folder = tmp_path_factory.mktemp("gmid")
    done = subprocess.run([str(HENBIT), "gmid", NMOS, "-L", "{0.45 0.6}", "-corners", "tt", "-vds", "{1.0 1.5}",
                           "-vsb", "{0}", "-jobs", "2", "-o", str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


def probe(folder, **params):
    """tests/cases/lookup_point.sp at the given .params: its printed values."""
    lines = (kit.ROOT / "tests/cases/lookup_point.sp").read_text().split("\n")
    body = [line for line in lines[1:] if line.strip() != ".end"]
    extra = [f".param {name}={value}" for name, value in params.items()]
    code, log = kit.run_ngspice("\n".join([lines[0], *body, *extra, ".end", ""]), folder)
    assert code == 0 and "rror" not in log, log[-2000:]
    return kit.values(log)


@pytest.fixture(scope="module")
def ops_at_half(tmp_path_factory):
    """ID/W and gm/ID of a 10 um finger at L 0.5 um, VGS 0.9 V, VSB 0, for each VDS."""
    found = {}
    for vds in (1.0, 1.5):
        got = probe(tmp_path_factory.mktemp("op"), l="0.5u", vgs=0.9, vds=vds, vsb=0)
        found[vds] = {"id_w": got["id_a"] / WIDTH_M, "gm_id": got["gm_a"] / got["id_a"]}
    return found


ID_W_MISS = pytest.mark.xfail(strict=True, reason="miss: the kit's threshold at VDS 1 V is 0.632 V at 0.5 um against "
                              "0.619 V at 0.45 um and 0.634 V at 0.6 um (an op at each length), and no blend of the two "
                              "tables in L, ln L or 1/L follows that; ln(id_w) in 1/L reads 3.7 to 3.8% high")


@pytest.mark.parametrize("vds, column", [
    pytest.param(1.0, "id_w", marks=ID_W_MISS),
    (1.0, "gm_id"),
    pytest.param(1.5, "id_w", marks=ID_W_MISS),
    (1.5, "gm_id"),
])
def test_length_between_tables_against_an_op(tables, ops_at_half, vds, column):
    """L = 0.5 um, between the 0.45 and 0.6 um tables, within 2% of an op at that length."""
    got, = lookups(tables, [f"value {column} -l 0.5 -vgs 0.9 -vds {vds} -vsb 0"])
    assert got == pytest.approx(ops_at_half[vds][column], rel=0.02, abs=0)


@pytest.mark.parametrize("length", [0.45, 0.5])
@pytest.mark.parametrize("target", [5.0, 10.0, 20.0])
def test_ratio_against_ratio_round_trip(tables, length, target):
    """at gives the VGS where gm_id is the target; value there gives the target back, and ID/W agrees."""
    where = f"-l {length} -vds 1.0 -vsb 0"
    vgs, id_w = lookups(tables, [f"at vgs gm_id {target} {where}", f"at id_w gm_id {target} {where}"])
    gm_id, id_w_there = lookups(tables, [f"value gm_id -l {length} -vgs {vgs!r} -vds 1.0 -vsb 0",
                                         f"value id_w -l {length} -vgs {vgs!r} -vds 1.0 -vsb 0"])
    assert gm_id == pytest.approx(target, rel=1e-9)
    assert id_w == pytest.approx(id_w_there, rel=1e-9)


def test_gm_id_falls_and_id_w_rises_along_the_branch(tables):
    """Two targets in both orders: more gm/ID sits at a lower VGS and a lower current density."""
    low, high = lookups(tables, ["at vgs gm_id 8 -l 0.5 -vds 1.0 -vsb 0", "at vgs gm_id 16 -l 0.5 -vds 1.0 -vsb 0"])
    assert high < low
    low, high = lookups(tables, ["at vgs id_w 1 -l 0.5 -vds 1.0 -vsb 0", "at vgs id_w 50 -l 0.5 -vds 1.0 -vsb 0"])
    assert low < high


@pytest.mark.parametrize("length, micron", [(0.45, "0.45u"), (0.5, "0.5u")])
def test_gate_voltage_for_a_current_against_a_sweep(tables, tmp_path, length, micron):
    """at vgs id_w 12.5 against the probe's dc sweep for the gate voltage that gives 12.5 A/m, within 10 mV."""
    vgs, = lookups(tables, [f"at vgs id_w 12.5 -l {length} -vds 1.0 -vsb 0"])
    got = probe(tmp_path, l=micron, vgs=0.9, vds=1.0, vsb=0, id_target=12.5 * WIDTH_M)
    assert vgs == pytest.approx(got["vgs_for_id"], abs=0.010)


@pytest.mark.parametrize("call, says", [
    ("at vgs gm_id 60 -l 0.5 -vds 1.0 -vsb 0", "gm_id 60 is outside the range"),
    ("at vgs id_w 1e4 -l 0.5 -vds 1.0 -vsb 0", "id_w 10000 is outside the range"),
    ("value gm_id -l 0.5 -vgs 0.05 -vds 1.0 -vsb 0", "where the channel does not conduct"),
])
def test_real_tables_refuse(tables, call, says):
    assert says in refused_call(tables, call)


# Hand-made tables

COLUMNS = ["vgs", "vds", "vsb", "id_w", "gm_id", "corner"]
GRID = {"vgs": (0.0, 1.0, 1.1), "vds": (1.0, 2.0), "vsb": (0.0, 1.0), "l": (0.45, 0.6)}
LEAK = (1e-6, 20.0)
# The two bracketing rows of one axis: id_w and gm_id at the first and at the second
RISING = ((2.0, 6.0), (8.0, 10.0))
FALLING = ((8.0, 10.0), (2.0, 6.0))


def write_table(folder, l, rows, device=NMOS, corner="tt", suffix="", columns=COLUMNS):
    lines = ["# hand-made for tests/test_lookup.py", f"# device: {device}", ",".join(columns)]
    lines += [",".join(str(value) for value in row) for row in rows]
    path = folder / f"{device}_L{l:.2f}_{corner}{suffix}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def hand_rows(l, axis=None, pair=RISING, grid=GRID, sign=1, constant=(2.0, 10.0)):
    """Rows of the grid: the leakage at VGS = 0, elsewhere CONSTANT, or along AXIS the PAIR."""
    rows = []
    for vsb in grid["vsb"]:
        for vds in grid["vds"]:
            for vgs in grid["vgs"]:
                point = {"vgs": vgs, "vds": vds, "vsb": vsb, "l": l}
                if vgs == 0:
                    values = LEAK
                elif axis is None:
                    values = constant
                else:
                    values = pair[grid[axis].index(point[axis]) - (1 if axis == "vgs" else 0)]
                rows.append((sign * vgs, sign * vds, sign * vsb, *values, "tt"))
    return rows


def hand_tables(folder, axis=None, pair=RISING, device=NMOS, sign=1, suffix="", constant=(2.0, 10.0)):
    folder.mkdir(exist_ok=True)
    for l in GRID["l"]:
        write_table(folder, l, hand_rows(l, axis, pair, sign=sign, constant=constant), device=device, suffix=suffix)
    return folder


# A quarter of the way along each axis between its two rows. 1/L at 0.48 um lies a quarter of the
# way from 1/0.45 to 1/0.6.
QUARTER = {
    "vgs": "-l 0.45 -vgs 1.025 -vds 1.0 -vsb 0",
    "vds": "-l 0.45 -vgs 1.0 -vds 1.25 -vsb 0",
    "vsb": "-l 0.45 -vgs 1.0 -vds 1.0 -vsb 0.25",
    "l": "-l 0.48 -vgs 1.0 -vds 1.0 -vsb 0",
}


@pytest.mark.parametrize("axis", ["vgs", "vds", "vsb", "l"])
@pytest.mark.parametrize("pair, id_w, gm_id", [
    # id_w from 2 to 8 gives 2^1.5 a quarter of the way in ln(id_w), and gm_id from 6 to 10 gives 7
    (RISING, 2 ** 1.5, 7.0),
    # id_w from 8 to 2 gives 2^2.5, and gm_id from 10 to 6 gives 9
    (FALLING, 2 ** 2.5, 9.0),
])
def test_unequal_neighbours(tmp_path, axis, pair, id_w, gm_id):
    folder = hand_tables(tmp_path / "tables", axis, pair)
    got = lookups(folder, [f"value id_w {QUARTER[axis]}", f"value gm_id {QUARTER[axis]}"])
    assert got == pytest.approx([id_w, gm_id], rel=1e-12)


@pytest.mark.parametrize("pair, target, vgs, id_w", [
    # gm_id runs from 6 to 10 between VGS 1.0 and 1.1 V and reaches 7 a quarter of the way
    (RISING, 7.0, 1.025, 2 ** 1.5),
    (FALLING, 7.0, 1.075, 2 ** 1.5),
])
def test_hand_ratio_against_ratio(tmp_path, pair, target, vgs, id_w):
    folder = hand_tables(tmp_path / "tables", "vgs", pair)
    where = "-l 0.45 -vds 1.0 -vsb 0"
    got = lookups(folder, [f"at vgs gm_id {target} {where}", f"at id_w gm_id {target} {where}"])
    assert got == pytest.approx([vgs, id_w], rel=1e-12)


EDGES = {"-l": ("L", "um", "0.45 to 0.6"), "-vgs": ("VGS", "V", "0 to 1.1"), "-vds": ("VDS", "V", "1 to 2"),
         "-vsb": ("VSB", "V", "0 to 1")}


@pytest.mark.parametrize("option, value, inside", [
    ("-l", "0.449", False), ("-l", "0.451", True), ("-l", "0.601", False), ("-l", "0.599", True),
    ("-vgs", "-0.001", False), ("-vgs", "1.101", False), ("-vgs", "1.099", True),
    ("-vds", "0.999", False), ("-vds", "1.001", True), ("-vds", "2.001", False), ("-vds", "1.999", True),
    ("-vsb", "-0.001", False), ("-vsb", "0.001", True), ("-vsb", "1.001", False), ("-vsb", "0.999", True),
])
def test_edges_of_the_grid(tmp_path, option, value, inside):
    """Just past each end of each axis refused, just inside accepted. VGS just above 0 is the leakage's
    row, which test_non_conducting_rows_refused covers."""
    folder = hand_tables(tmp_path / "tables")
    point = {"-l": "0.5", "-vgs": "1.0", "-vds": "1.0", "-vsb": "0"}
    point[option] = value
    call = "value gm_id " + " ".join(f"{name} {number}" for name, number in point.items())
    if inside:
        assert lookups(folder, [call]) == pytest.approx([10.0], rel=1e-12)
        return
    label, unit, span = EDGES[option]
    line = refused_call(folder, call)
    assert f"{label} {float(value):g} {unit} is outside the range {span} {unit}" in line, line


@pytest.mark.parametrize("target, inside", [(10.001, False), (9.999, True), (5.999, False), (6.001, True)])
def test_ratio_beyond_the_branch(tmp_path, target, inside):
    folder = hand_tables(tmp_path / "tables", "vgs", RISING)
    call = f"at vgs gm_id {target} -l 0.45 -vds 1.0 -vsb 0"
    if inside:
        assert lookups(folder, [call]) == pytest.approx([1.0 + (target - 6.0) / 40.0], rel=1e-12)
    else:
        assert f"gm_id {target:g} is outside the range 6 to 10" in refused_call(folder, call)


@pytest.mark.parametrize("gm_ids, vgs", [
    # A short rise and a long fall. 13 lies on the fall, between 14 at 1.1 V and 12 at 1.2 V
    ((10.0, 14.0, 12.0, 10.0, 8.0, 6.0), 1.15),
    # A long rise and a short fall. 13 lies on the rise, between 12 at 1.3 V and 14 at 1.4 V
    ((6.0, 8.0, 10.0, 12.0, 14.0, 10.0), 1.35),
    # Two runs as long, then a flat step. The run nearer VGS = 0 is taken
    ((10.0, 12.0, 14.0, 12.0, 10.0, 10.0), 1.15),
])
def test_branch_is_the_longest_run(tmp_path, gm_ids, vgs):
    rows = [(0.0, 1.0, 0.0, *LEAK, "tt")]
    rows += [(round(1.0 + k / 10, 3), 1.0, 0.0, 2.0, gm_id, "tt") for k, gm_id in enumerate(gm_ids)]
    write_table(tmp_path, 0.45, rows)
    assert lookups(tmp_path, ["at vgs gm_id 13 -l 0.45 -vds 1.0 -vsb 0"]) == pytest.approx([vgs], rel=1e-12)


# The leaky table, at one VDS and VSB, with 1e-6 A/m at VGS = 0
LEAKY = [
    (0.0, 1e-6, 20.0),
    (0.1, 5e-7, -5.0),     # negative gm_id, the drain's leakage outweighing the channel
    (0.2, 0.99e-3, 25.0),  # 990 times the leakage, not well above it
    (0.3, 1.01e-3, 24.0),  # 1010 times the leakage, conducting
    (1.0, 2.0, 10.0),
    (1.1, 8.0, 6.0),
]


@pytest.fixture
def leaky(tmp_path):
    write_table(tmp_path, 0.45, [(vgs, 1.0, 0.0, id_w, gm_id, "tt") for vgs, id_w, gm_id in LEAKY])
    return tmp_path


@pytest.mark.parametrize("vgs, says", [
    (0.1, "VGS 0.1 V, VDS 1 V, VSB 0 V"),
    (0.15, "gm_id -5"),
    (0.2, "id_w 0.00099 A/m against 1e-06 A/m"),
    (0.25, "VGS 0.2 V"),
])
def test_non_conducting_rows_refused(leaky, vgs, says):
    line = refused_call(leaky, f"value gm_id -l 0.45 -vgs {vgs} -vds 1.0 -vsb 0")
    assert "where the channel does not conduct" in line and says in line, line


def test_negative_gm_id_refused_above_the_leakage(tmp_path):
    """A row far above the leakage whose gm_id is negative does not conduct either."""
    write_table(tmp_path, 0.45, [(0.0, 1.0, 0.0, *LEAK, "tt"), (1.0, 1.0, 0.0, 2.0, -1.0, "tt"),
                                 (1.1, 1.0, 0.0, 8.0, 6.0, "tt")])
    line = refused_call(tmp_path, "value gm_id -l 0.45 -vgs 1.05 -vds 1.0 -vsb 0")
    assert "where the channel does not conduct: gm_id -1, id_w 2 A/m" in line, line


def test_conducting_rows_used(leaky):
    got = lookups(leaky, ["value gm_id -l 0.45 -vgs 0.3 -vds 1.0 -vsb 0",
                          "value gm_id -l 0.45 -vgs 0.65 -vds 1.0 -vsb 0",
                          "at vgs gm_id 24 -l 0.45 -vds 1.0 -vsb 0",
                          "at vgs gm_id 20 -l 0.45 -vds 1.0 -vsb 0"])
    assert got == pytest.approx([24.0, 17.0, 0.3, 0.5], rel=1e-12)


def test_branch_skips_non_conducting_rows(leaky):
    """gm_id 25 sits only on the row at 990 times the leakage."""
    line = refused_call(leaky, "at vgs gm_id 24.5 -l 0.45 -vds 1.0 -vsb 0")
    assert "gm_id 24.5 is outside the range 6 to 24" in line, line


def test_pmos_takes_its_own_signs(tmp_path):
    folder = hand_tables(tmp_path / "tables", "vgs", RISING, device=PMOS, sign=-1)
    got = lookups(folder, ["value gm_id -l 0.45 -vgs -1.025 -vds -1.0 -vsb 0",
                           "at vgs gm_id 7 -l 0.45 -vds -1.0 -vsb 0"], device=PMOS)
    assert got == pytest.approx([7.0, -1.025], rel=1e-12)
    line = refused_call(folder, "value gm_id -l 0.45 -vgs 1.025 -vds -1.0 -vsb 0", device=PMOS)
    assert "VGS 1.025 V is outside the range -1.1 to 0 V" in line


def test_pre_layout_tables(tmp_path):
    folder = hand_tables(tmp_path / "tables")
    hand_tables(folder, suffix="_pre0", constant=(2.0, 12.0))
    call = "value gm_id -l 0.5 -vgs 1.0 -vds 1.0 -vsb 0"
    assert lookups(folder, [call]) == [10.0]
    assert lookups(folder, [call], load_options="-pre_layout 1") == [10.0]
    assert lookups(folder, [call], load_options="-pre_layout 0") == [12.0]


def test_extra_columns_kept(tmp_path):
    """A numeric column beyond the five is looked up; a text column is refused as such."""
    folder = tmp_path / "tables"
    folder.mkdir()
    for l in GRID["l"]:
        rows = [(*row[:5], l, "tt") for row in hand_rows(l)]
        write_table(folder, l, rows, columns=["vgs", "vds", "vsb", "id_w", "gm_id", "l", "corner"])
    assert lookups(folder, ["value l -l 0.48 -vgs 1.0 -vds 1.0 -vsb 0"]) == \
        pytest.approx([0.45 * 0.75 + 0.6 * 0.25], rel=1e-12)
    line = refused_call(folder, "value corner -l 0.5 -vgs 1.0 -vds 1.0 -vsb 0")
    assert "column corner" in line and "is text" in line


# Missing and garbled input

def edit_line(path, number, text):
    lines = path.read_text().split("\n")
    lines[number - 1] = text
    path.write_text("\n".join(lines))


def garble(folder, how):
    """The hand-made tables with the one at 0.6 um garbled HOW: its path."""
    hand_tables(folder)
    path = folder / f"{NMOS}_L0.60_tt.csv"
    lines = path.read_text().split("\n")
    # Line 3 is the header and line 5 the row at VGS 1.0 V, VDS 1.0 V, VSB 0
    if how == "unparsed number":
        edit_line(path, 5, "1.0,1.0,0.0,2.0,1.0x,tt")
    elif how == "short row":
        edit_line(path, 5, "1.0,1.0,0.0,2.0")
    elif how == "missing column":
        path.write_text("\n".join([*lines[:2], "vgs,vds,vsb,id_w,gain,corner", *lines[3:]]))
    elif how == "grid not whole":
        path.write_text("\n".join(lines[:4] + lines[5:]))
    elif how == "repeated point":
        edit_line(path, 5, lines[5])
    elif how == "nan":
        edit_line(path, 5, "1.0,1.0,0.0,nan,10.0,tt")
    elif how == "mixed column":
        path.write_text(path.read_text().replace(",tt", ",1"))
        edit_line(path, 5, "1.0,1.0,0.0,2.0,10.0,x")
    elif how == "no rows":
        path.write_text("\n".join(lines[:3]) + "\n")
    elif how == "no VGS = 0":
        path.write_text("\n".join(lines[:3] + [line for line in lines[3:] if line and not line.startswith("0.0,")]))
    elif how == "other device":
        path.write_text(path.read_text().replace(f"# device: {NMOS}", f"# device: {PMOS}"))
    elif how == "negative id_w":
        edit_line(path, 5, "1.0,1.0,0.0,-2.0,10.0,tt")
    return path


@pytest.mark.parametrize("how, says", [
    ("unparsed number", "line 5: gm_id '1.0x' is not a number"),
    ("short row", "line 5 does not parse: 4 fields for 6 columns"),
    ("missing column", "has no column gm_id"),
    ("grid not whole", "the grid is not whole, 11 rows for 3 VGS x 2 VDS x 2 VSB points"),
    ("repeated point", "line 6 repeats the point VGS 1.1 V, VDS 1 V, VSB 0 V"),
    ("nan", "line 5: id_w 'nan' is not a number"),
    ("mixed column", "line 5: corner 'x' is not a number"),
    ("no rows", "has no rows"),
    ("no VGS = 0", "has no row at VGS = 0"),
    ("other device", f"is a table of {PMOS}, not of {NMOS}"),
    ("negative id_w", "line 5: id_w -2.0 is not positive"),
])
def test_garbled_table(tmp_path, how, says):
    path = garble(tmp_path / "tables", how)
    line = refused(f"henbit::lookup::load {NMOS} tt -dir {path.parent}")
    assert says in line and path.name in line, line


@pytest.mark.parametrize("script, says", [
    ("henbit::lookup::load sg13_hv_nmos tt -dir FOLDER/none", "no folder"),
    ("henbit::lookup::load nokit tt -dir FOLDER", "unknown device 'nokit'"),
    ("henbit::lookup::load sg13_hv_nmos nokit -dir FOLDER", "unknown corner 'nokit'"),
    ("henbit::lookup::load sg13_hv_nmos ff -dir FOLDER", "no table of sg13_hv_nmos at ff (pre_layout 1)"),
    ("henbit::lookup::load sg13_hv_nmos tt -dir FOLDER -pre_layout 0", "no table of sg13_hv_nmos at tt (pre_layout 0)"),
    ("henbit::lookup::load sg13_hv_nmos tt -dir FOLDER -pre_layout 2", "-pre_layout: '2' is not 0 or 1"),
    ("henbit::lookup::load sg13_hv_nmos tt -dir FOLDER -temp 27", "unknown option '-temp'"),
    ("henbit::lookup::value {} gm_id -l 0.5 -vgs 1 -vds 1 -vsb 0", "not a handle"),
])
def test_missing_input(tmp_path, script, says):
    folder = hand_tables(tmp_path / "tables")
    line = refused(script.replace("FOLDER", str(folder)))
    assert says in line, line


@pytest.mark.parametrize("call, says", [
    ("value gm_id -l 0.5 -vgs 1.0 -vds 1.0", "-vsb is missing"),
    ("value gm_id -l 0.5 -vgs 1.0 -vds 1.0 -vsb 0 -vbs 0", "unknown option '-vbs'"),
    ("value gm_id -l 0.5 -vgs one -vds 1.0 -vsb 0", "-vgs: 'one' is not a number"),
    ("value gain -l 0.5 -vgs 1.0 -vds 1.0 -vsb 0", "has no column gain"),
    ("at vgs gm_id 7 -l 0.5 -vgs 1.0 -vds 1.0 -vsb 0", "unknown option '-vgs'"),
    ("at vgs id_w -1 -l 0.5 -vds 1.0 -vsb 0", "id_w -1 is not positive"),
    ("at vgs gm_id 7 -l 0.5 -vds 1.0 -vsb 0", "no two neighbouring conducting rows along VGS differ in gm_id"),
])
def test_bad_call(tmp_path, call, says):
    folder = hand_tables(tmp_path / "tables")
    line = refused_call(folder, call)
    assert says in line, line
