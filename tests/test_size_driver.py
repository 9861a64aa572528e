"""henbit size driver: its hand models against worked cases, its refusals, and its predictions
against the simulated slice."""
import csv
import math
import os
import re
import subprocess
import sys

import pytest

import kit

sys.path.insert(0, str(kit.ROOT / "benches/post"))
import pwr  # noqa: E402
import sp  # noqa: E402

HENBIT = kit.ROOT / "bin/henbit"
SPEC = kit.ROOT / "spec/driver.tcl"
F0 = 1.75e9
POINTS = ("tt", "ss_hot", "ff_cold")
OUTPUTS = ("sizes.tcl", "drv_core.spice", "drv_io.spice", "replica.spice", "tanks.spice")


def henbit(args, env=None):
    done = subprocess.run([str(HENBIT), *args], capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))
    return done.returncode, done.stdout, done.stderr


def tcl(script):
    """The output of SCRIPT in tclsh with the henbit package loaded."""
    head = f"lappend auto_path {kit.ROOT / 'lib'}\npackage require henbit\nset henbit::root {kit.ROOT}\n"
    done = subprocess.run(["tclsh"], input=head + script, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def predictions(out):
    """{netlist: {point: {column: value}}} of the tables that the command prints."""
    found, netlist, columns = {}, None, None
    for line in out.split("\n"):
        if line.startswith("predicted, "):
            netlist = line.split(",")[1].split(":")[0].strip()
            found[netlist] = {}
        elif line.startswith("point "):
            columns = line.split()[1:]
        elif netlist and line.split() and line.split()[0] in POINTS:
            words = line.split()
            found[netlist][words[0]] = {name: (float(word) if word != "none" else None)
                                        for name, word in zip(columns, words[1:])}
    return found


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """One run of the command on the specification's targets and the tables that make netlists
    writes."""
    folder = tmp_path_factory.mktemp("driver")
    code, out, err = henbit(["size", "driver", "-spec", str(SPEC), "-o", str(folder)])
    assert code == 0, err
    return folder, predictions(out)


# The neutralisation loop's phase margin

def test_phase_margin_of_the_dissertations_example():
    """"Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", section 5.4: A_vM = 3,
    Q0 = 5 and C_N/C_T = 0.1 give 71.7 degrees."""
    assert float(tcl("puts [henbit::size_driver::phase_margin 3 5 0.1]")) == pytest.approx(71.7, abs=0.05)


def test_phase_margin_by_hand_at_a_second_point():
    """M = 2 * 4 * 0.25 = 2, N = 0.25: phi = acos(1 / 2.0156) + acos(2 / 2.0156) = 60.25 + 7.13
    degrees, so PM = 180 - 2 * 67.38 = 45.2 degrees; a loop gain that never reaches 1 has none."""
    assert float(tcl("puts [henbit::size_driver::phase_margin 2 4 0.25]")) == pytest.approx(45.24, abs=0.05)
    assert tcl("puts \"<[henbit::size_driver::phase_margin 1 2 0.4]>\"").strip() == "<>"


# The small-signal solver

def test_solver_by_hand():
    """1 A into node a, 1 S from a to ground, 2 S from a to b, a VCCS of 3 S from b to ground
    driven by v(a), and 1 S from b to ground. By hand: at b, 2 (vb - va) + 3 va + vb = 0, so
    vb = -va / 3; at a, va + 2 (va - vb) = 1, so va = 3 / 11."""
    out = tcl("""
set n [henbit::network::new]
henbit::network::element n inject a {1.0 0.0}
henbit::network::element n y a 0 {1.0 0.0}
henbit::network::element n y a b {2.0 0.0}
henbit::network::element n vccs b 0 a 0 {3.0 0.0}
henbit::network::element n y b 0 {1.0 0.0}
set v [henbit::network::solve $n]
puts "[dict get $v a] [dict get $v b]"
""").split()
    va, _, vb, _ = (float(word) for word in out)
    assert va == pytest.approx(3 / 11, rel=1e-12)
    assert vb == pytest.approx(-1 / 11, rel=1e-12)


def test_cross_element_is_a_capacitor_to_the_mirror():
    """A differential pair of nodes a and -a, 1 A into a, j1 S from a to the mirror of a: the
    capacitor sees twice the voltage, so Y = j2 S and v(a) = -j / 2."""
    out = tcl("""
set n [henbit::network::new]
henbit::network::element n inject a {1.0 0.0}
henbit::network::element n cross a a {0.0 1.0}
puts [dict get [henbit::network::solve $n] a]
""").split()
    assert float(out[0]) == pytest.approx(0.0, abs=1e-15)
    assert float(out[1]) == pytest.approx(-0.5, rel=1e-12)


def test_singular_network_fails():
    out = tcl("""
set n [henbit::network::new]
henbit::network::element n inject a {1.0 0.0}
henbit::network::element n y a b {1.0 0.0}
puts [catch {henbit::network::solve $n} message]
puts $message
""")
    assert out.startswith("1\n") and "singular" in out


# The kit's passives by hand against ngspice

PASSIVES = """Passives of the sizing against the kit's models
.param temp_c=27
Vr a 0 dc 1
XR a 0 0 rppd w=1u l=3u b=0
Vw b 0 dc 1
XW b 0 0 rppd w=2u l=0.75u b=0
Vc c 0 dc 0 ac 1
XC c 0 cap_cmim w=20u l=20u
.control
set num_threads=1
op
let r_ohm = -1 / i(Vr)
let rw_ohm = -1 / i(Vw)
print r_ohm rw_ohm
ac lin 1 1.75e9 1.75e9
let c_f = imag(-i(Vc)) / (2 * pi * 1.75e9)
print c_f
.endc
.end
"""


@pytest.mark.parametrize("corner, temp", [("tt", 27), ("ss_hot", 125), ("ff_cold", -40)])
def test_passives_against_ngspice(tmp_path, corner, temp):
    """Rb's 3 squares, Rcm's 2 um by 0.75 um and Cs's 20 um plate: the sizing's formulas against an
    op and an .ac of the kit's own models, within 1% (a head left out is 8%, a wrong corner 10%)."""
    code, log = kit.run_ngspice(PASSIVES.replace("\n.control", "\n" + "\n".join(kit.model_lines(corner)) + "\n.control"),
                                tmp_path)
    assert code == 0 and "rror" not in log, log[-2000:]
    got = kit.values(log)
    process = kit.CORNERS[corner][0]
    by_hand = tcl(f"""
puts [henbit::kit::rppd {process} 3 1 {temp}]
puts [henbit::kit::rppd {process} 0.75 2 {temp}]
puts [henbit::kit::cmim {process} 20 20]
""").split()
    assert float(by_hand[0]) == pytest.approx(got["r_ohm"], rel=0.01)
    assert float(by_hand[1]) == pytest.approx(got["rw_ohm"], rel=0.01)
    assert float(by_hand[2]) == pytest.approx(got["c_f"], rel=0.01)


def test_junction_of_a_drawn_finger_is_smaller():
    """The slice's fingers share their drains: 0.19 um of diffusion against the schematic's 0.34 um,
    so less junction capacitance, and less again at a higher reverse bias."""
    out = tcl("""
foreach how {drawn schematic} {
    puts [henbit::kit::junction {*}[henbit::kit::finger_junction 10 $how] 1.0]
}
puts [henbit::kit::junction {*}[henbit::kit::finger_junction 10 drawn] 3.0]
""").split()
    drawn, schematic, deeper = (float(word) for word in out)
    assert 0.4 * schematic < drawn < 0.7 * schematic
    assert deeper < drawn


# Refusals: one line on stderr, exit status 2, nothing written

GOOD = SPEC.read_text()


@pytest.mark.parametrize("text, says", [
    (None, "no file"),
    ("set f0 1.75e9\nset flo [\n", "does not run as Tcl"),
    (GOOD + "set gain_typ 15\n", "sets 'gain_typ', which is no key"),
    (GOOD.replace("set q_tank 10\n", ""), "does not set q_tank"),
    (GOOD.replace("set rload 100\n", "set rload one_hundred\n"), "rload is 'one_hundred', not a number"),
    (GOOD.replace("set stress_max 3.6\n", "set stress_max 12\n"), "stress_max is 12, outside 1 to 10"),
    (GOOD.replace("set f0 1.75e9\n", "set f0 1.8e9\n"), "must lie inside the band"),
    (GOOD.replace("set gain_min 12\n", "set gain_min 21\n"), "gain_min (21.0) must lie below gain_max"),
    (GOOD + "array set extra {a 1}\n", "sets 'extra', which is no key"),
    (GOOD + "exec true\n", "does not run as Tcl"),
])
def test_bad_spec(tmp_path, text, says):
    spec = tmp_path / "driver.tcl"
    if text is not None:
        spec.write_text(text)
    out_folder = tmp_path / "out"
    code, out, err = henbit(["size", "driver", "-spec", str(spec), "-o", str(out_folder)])
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err, err
    assert not out_folder.exists()


def test_just_inside_the_ranges_is_read(tmp_path):
    """The spec reader alone, at the ends of two ranges."""
    spec = tmp_path / "driver.tcl"
    spec.write_text(GOOD.replace("set stress_max 3.6\n", "set stress_max 10\n").replace(
        "set vdd_tolerance 0.05\n", "set vdd_tolerance 0\n"))
    out = tcl(f"puts [dict get [henbit::spec::read {spec} $henbit::size_driver::keys] stress_max]")
    assert float(out) == 10.0


@pytest.mark.parametrize("args, env, says", [
    (["size", "driver", "-spec", str(SPEC), "-o", "OUT", "-tables", "TMP/none"], None, "no folder"),
    (["size", "driver", "-spec", str(SPEC), "-o", "OUT", "-tables", "TMP"], None,
     "no table of sg13_hv_nmos at tt"),
    (["size", "driver", "-spec", str(SPEC), "-o", "OUT"], {"PDK_ROOT": "/nonexistent/nokit"},
     "no ihp-sg13g2 kit under PDK_ROOT"),
    (["size", "driver", "-o", "OUT"], None, "usage: henbit size driver"),
    (["size", "driver", "-spec", str(SPEC), "-o", "OUT", "-frobnicate", "1"], None, "-frobnicate"),
    (["size", "nokit"], None, "usage: henbit size driver"),
])
def test_bad_input(tmp_path, args, env, says):
    out_folder = tmp_path / "out"
    args = [word.replace("OUT", str(out_folder)).replace("TMP", str(tmp_path)) for word in args]
    code, out, err = henbit(args, env=env)
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err, err
    assert not out_folder.exists()


def test_folder_that_cannot_be_written(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    code, out, err = henbit(["size", "driver", "-spec", str(SPEC), "-o", str(blocker / "out")])
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and "cannot be written" in err
    assert blocker.read_text() == "" and list(tmp_path.iterdir()) == [blocker]


def test_help():
    code, out, err = henbit(["size", "driver", "--help"])
    assert code == 0 and "-spec" in out and "-o" in out and err == ""


# The run on the specification's targets

def test_every_file_names_its_generator(sized):
    folder, _ = sized
    for name in OUTPUTS:
        first = (folder / name).read_text().split("\n")[0]
        assert "written by bin/henbit size driver from" in first, name
    assert sorted(path.name for path in folder.iterdir()) == sorted(OUTPUTS)


def test_transistors_written_as_drawn(sized):
    folder, _ = sized
    lines = [line for name in ("drv_core.spice", "replica.spice") for line in (folder / name).read_text().split("\n")
             if "sg13_hv_nmos" in line]
    assert len(lines) == 7
    for line in lines:
        assert " ng=1 " in line and re.search(r" m=\d+$", line), line


def test_sizes_follow_the_spec(sized):
    """M1 whole fingers of the kit's widest finger at its least length; M3 one finger per M1
    finger at 0.6 um; the tanks in nH."""
    folder, _ = sized
    sizes = dict(re.findall(r"(?m)^set (\w+) (\S+)$", (folder / "sizes.tcl").read_text()))
    assert (float(sizes["m1_wf"]), float(sizes["m1_l"])) == (10.0, 0.45)
    assert sizes["m3_nf"] == sizes["m1_nf"] and float(sizes["m3_l"]) == 0.6
    tanks = dict(re.findall(r"\.param (\w+)=(\S+)n", (folder / "tanks.spice").read_text()))
    assert 5 < float(tanks["l_out"]) < 20 and 3 < float(tanks["l_in"]) < 12


def test_predictions_at_every_point_for_both_netlists(sized):
    _, found = sized
    assert set(found) == {"extracted", "schematic"}
    for netlist in found.values():
        assert set(netlist) == set(POINTS)
        for row in netlist.values():
            assert {"gain_db", "cin_ff", "itail_ma", "op1db_dbm", "m1_v", "m3_v", "avm_gm", "avm_knee", "pm_deg"} <= set(row)
            assert row["itail_ma"] == pytest.approx(8.0, rel=1e-6)


# The proof: predictions against the extracted slice of the signoff run just made

GAIN_DB = 2.0
CIN_REL = 0.20


def signoff_gain():
    """{point: gain_db} from the run's values table."""
    path = kit.SIGNOFF_RUN / "spec/values.csv"
    assert path.is_file(), f"signoff's values table is missing: {path}"
    found = {row["where"]: float(row["value"]) for row in csv.DictReader(path.open()) if row["row"] == "gain"}
    assert set(found) == set(POINTS), found
    return found


def first_level_cin(text, path):
    """Cin per side at the first drive level, from the pwr post script's table of levels."""
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 7 and words[:2] == ["#", "1"]:
            return 1e-15 * (float(words[6]) + float(words[7])) / 2
    raise AssertionError(f"{path} has no table of levels")


@pytest.mark.signoff_run
def test_gain_and_cin_against_the_extracted_slice(sized):
    """The specification's proof: gain within 2 dB and Cin within 20% at the three corners."""
    _, found = sized
    gains = signoff_gain()
    table = ["point predicted_gain_db extracted_gain_db predicted_cin_ff extracted_cin_ff"]
    for point in POINTS:
        folder = kit.signoff_run("pwr", point, files=("post.log",))
        cin = first_level_cin((folder / "post.log").read_text(), folder / "post.log")
        predicted = found["extracted"][point]
        table.append(f"{point} {predicted['gain_db']:.2f} {gains[point]:.2f} {predicted['cin_ff']:.0f} {1e15 * cin:.0f}")
        assert abs(predicted["gain_db"] - gains[point]) <= GAIN_DB, table
        assert abs(1e-15 * predicted["cin_ff"] - cin) <= CIN_REL * cin, table
    print("\n".join(table))


@pytest.mark.signoff_run
def test_stress_and_op1db_against_the_extracted_slice(sized):
    """The drain's peak model against device_stress at ff_cold, where it binds, within 0.15 V; and
    OP1dB at the trough's edge below the simulated OP1dB by no more than 2.5 dB at every corner
    (a factor of 2 in power is 3 dB)."""
    _, found = sized
    path = kit.SIGNOFF_RUN / "spec/values.csv"
    assert path.is_file(), f"signoff's values table is missing: {path}"
    rows = list(csv.DictReader(path.open()))
    stress = {row["where"]: float(row["value"]) for row in rows if row["row"] == "device_stress"}
    op1db = {row["where"]: float(row["value"]) for row in rows if row["row"] == "op1db"}
    assert set(stress) == set(op1db) == set(POINTS)
    predicted = found["extracted"]
    assert max(predicted["ff_cold"]["m1_v"], predicted["ff_cold"]["m3_v"]) == pytest.approx(stress["ff_cold"], abs=0.15)
    for point in POINTS:
        assert 0 <= op1db[point] - predicted[point]["op1db_dbm"] <= 2.5, (point, op1db[point])


# The same predictions against the schematic, devices as drawn

@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    """{point: (gain_db, Cin per side)} of the sp bench and one small level of the pwr bench on the
    schematic."""
    found = {}
    for point in POINTS:
        folder = tmp_path_factory.mktemp(f"sp_{point}")
        code, log = kit.run_ngspice(kit.bench_deck("sp.sp", point), folder)
        assert code == 0 and "rror" not in log, log[-2000:]
        gain = sp.measure_gain(str(folder), F0)
        folder = tmp_path_factory.mktemp(f"pwr_{point}")
        code, log = kit.run_ngspice(kit.bench_deck("pwr.sp", point, extra=[".param levels=1 p1=-35"]), folder)
        assert code == 0 and "rror" not in log, log[-2000:]
        settle = int(re.search(r"^\.param settle=(\d+)", (kit.ROOT / "benches/pwr.sp").read_text(), re.M).group(1))
        data = pwr.read_raw(folder / "pwr.raw")
        level = pwr.measure_level(data, 0, (1, settle, pwr.MEASURED_CYCLES), F0, 100.0)
        found[point] = (gain, (level["cin_inp"] + level["cin_inn"]) / 2)
    return found


def test_gain_and_cin_against_the_schematic(sized, schematic_runs):
    _, found = sized
    table = ["point predicted_gain_db schematic_gain_db predicted_cin_ff schematic_cin_ff"]
    for point in POINTS:
        gain, cin = schematic_runs[point]
        predicted = found["schematic"][point]
        table.append(f"{point} {predicted['gain_db']:.2f} {gain:.2f} {predicted['cin_ff']:.0f} {1e15 * cin:.0f}")
    print("\n".join(table))
    for point in POINTS:
        gain, cin = schematic_runs[point]
        predicted = found["schematic"][point]
        assert abs(predicted["gain_db"] - gain) <= GAIN_DB, table
        assert abs(1e-15 * predicted["cin_ff"] - cin) <= CIN_REL * cin, table


# The wiring that the extracted model adds, against the extraction just made

NETS = {"g": ("inp", "inn"), "x": ("x1", "x2"), "c": ("c1", "c2"), "d": ("outp", "outn"), "t": ("rfp", "rfn"),
        "s": ("rfinp", "rfinn")}
GROUND = {"vss", "vb"}


def extracted_wiring(path):
    """{(net, net): farad} of the wiring capacitors of an extracted netlist, by the nets' names."""
    found = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if line[:1] == "C" and len(words) >= 4:
            a, b = sorted(word.split("__")[0] for word in words[1:3])
            found[(a, b)] = found.get((a, b), 0.0) + float(words[3])
    return found


def pair_sum(found, a_nets, b_nets):
    return sum(value for (a, b), value in found.items() if (a in a_nets and b in b_nets) or (a in b_nets and b in a_nets))


@pytest.mark.signoff_run
def test_wiring_against_the_extraction():
    """Each wiring capacitance of the sizing's extracted model within 5% or 0.5 fF of the netlist
    that signoff extracted, per side; the drawing follows the sizes, so a layout change that moves
    its wiring shows here before it moves the predictions."""
    path = kit.SIGNOFF_RUN / "netlists/driver_slice.spice"
    assert path.is_file(), f"signoff's extracted netlist is missing: {path}"
    found = extracted_wiring(path)
    words = tcl("puts $henbit::size_driver::wiring").split()
    assert len(words) % 4 == 0 and words
    for kind, a, b, value in zip(words[0::4], words[1::4], words[2::4], words[3::4]):
        if kind == "y":
            other = GROUND if b == "0" else {NETS[b][0]}
            drawn = pair_sum(found, {NETS[a][0]}, other)
        else:
            drawn = (pair_sum(found, {NETS[a][0]}, {NETS[b][1]}) + pair_sum(found, {NETS[a][1]}, {NETS[b][0]})) / 2
            if a == b:
                drawn = pair_sum(found, {NETS[a][0]}, {NETS[a][1]})
        assert float(value) == pytest.approx(drawn, rel=0.05, abs=0.5e-15), (kind, a, b, drawn)


@pytest.mark.parametrize("change, says", [
    (("set stress_max 3.6\n", "set stress_max 1.5\n"), "no share of the drain's swing keeps M3 within 1.30 V"),
    (("set stress_max 3.6\n", "set stress_max 2.5\n"), "no cascode gate level fits: at the least share for M3"),
    (("set op1db_min 8\n", "set op1db_min 14\n"), "the ss_hot trough leaves a swing of"),
])
def test_no_share_and_level_fit(tmp_path, change, says):
    """Review finding S-2: where no share of the swing and gate level hold both ends of the swing,
    one line says which end, and nothing is written."""
    spec = tmp_path / "driver.tcl"
    spec.write_text(GOOD.replace(*change))
    out_folder = tmp_path / "out"
    code, out, err = henbit(["size", "driver", "-spec", str(spec), "-o", str(out_folder)])
    assert code == 2 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err, err
    assert not out_folder.exists()
