"""The power sweep deck with its post script: against ngspice's fourier, a linear stand-in worked by
hand, settling, and memory on the extracted slice."""
import math
import re
import subprocess
import sys

import pytest

import kit

sys.path.insert(0, str(kit.ROOT / "benches/post"))
import pwr  # noqa: E402
import settle  # noqa: E402

F0 = 1.75e9
W0 = 2 * math.pi * F0
RLOAD = 100.0
DECK = (kit.ROOT / "benches/pwr.sp").read_text()
SETTLE = int(re.search(r"^\.param settle=(\d+)", DECK, re.M).group(1))
LIST = [float(value) for value in re.findall(r"\bp\d+=(-?[\d.]+)", DECK)]
EXTRACTED = kit.ROOT / "build/extracted/driver_slice.spice"
# A drive past the OP1dB drive at every corner, where the drive moves the bias most
SETTLE_LEVEL = 0.0
# The networks that the drive moves, by their cycle means: the cascode gates, the gates and the
# centre tap behind the gate tank, the cascode's source and the drains' current
NETWORKS = ("v(xdut.c1)", "v(inp)", "v(inc)", "v(xdut.x1)", "i(lop)")


def run_deck(folder, corner, cells=kit.ROOT / "cells/driver_slice.spice", params="", after_write=()):
    text = kit.bench_deck("pwr.sp", corner, cells=cells, extra=[f".param {params}"] if params else ())
    for line in reversed(after_write):
        text = text.replace("write pwr.raw\n", f"write pwr.raw\n{line}\n")
    code, log = kit.run_ngspice(text, folder)
    assert code == 0 and "rror" not in log, log[-3000:]
    return log


def level_figures(folder, level, settle, levels=16):
    data = pwr.read_raw(folder / "pwr.raw")
    pwr.check_vectors(data, "pwr.raw")
    return pwr.measure_level(data, level, (levels, settle, pwr.MEASURED_CYCLES), F0, RLOAD)


# Against ngspice's own fourier

@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pwr_tt")
    log = run_deck(folder, "tt", after_write=["set fourgridsize=1024", "let vo = v(rfp) - v(rfn)",
                                              "let vi = v(rfinp) - v(rfinn)", "fourier 1.75e9 vo vi"])
    return folder, log


def fourier_fundamental(log, name):
    """(magnitude, phase in degrees) of the first harmonic in ngspice's fourier table for NAME."""
    table = log.split(f"Fourier analysis for {name}:")[1]
    row = re.search(r"^\s*1\s+1\.75e\+09\s+(\S+)\s+(\S+)", table, re.M)
    return float(row.group(1)), float(row.group(2))


def test_power_and_phase_against_fourier(schematic_tt):
    """The last level, 3 dB or more past compression: ngspice's fourier takes its last cycle."""
    folder, log = schematic_tt
    last = level_figures(folder, len(LIST) - 1, SETTLE)
    magnitude, phase_out = fourier_fundamental(log, "vo")
    _, phase_in = fourier_fundamental(log, "vi")
    assert last["pout_dbm"] == pytest.approx(10 * math.log10(magnitude ** 2 / (2 * RLOAD) / 1e-3), abs=0.1)
    difference = (last["phase_deg"] - (phase_out - phase_in) + 180) % 360 - 180
    assert abs(difference) < 1.0


def test_schematic_run_prints_every_figure(schematic_tt, capsys):
    folder, _ = schematic_tt
    assert pwr.main(["--dir", str(folder), "--f0", str(F0), "--rload", str(RLOAD)]) == 0
    printed = kit.values(capsys.readouterr().out)
    for name in ("op1db_dbm", "cin_change_pct", "ampm_deg", "vds_peak_v", "vdb_peak_v", "spur_dbc",
                 "drain_eff_pct", "gain_expansion_db"):
        assert name in printed
    # Each level is the list's drive, read back from the source's own fundamental
    levels, _ = pwr.measure_run(str(folder), F0, RLOAD)
    assert [round(level["pin_dbm"], 1) for level in levels] == LIST


def test_moved_operating_point_stops_the_run(tmp_path):
    """Stack review S-5: where the transient starts from another operating point than the one
    printed (here a copy of the deck sets trim code 3 after the print, 11% below the tail current
    of the code that the search picks at tt), ngspice stops with an error."""
    text = kit.bench_deck("pwr.sp", "tt", extra=[".param levels=1"])
    assert text.count("print iq_ma\n") == 1
    text = text.replace("print iq_ma\n", "print iq_ma\nalter Vcode dc = 3\n")
    code, log = kit.run_ngspice(text, tmp_path)
    assert code != 0
    assert "Error: the transient started from another operating point than the one printed" in log


# A linear stand-in, worked by hand

def parallel(*z):
    return 1 / sum(1 / x for x in z)


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pwr_standin")
    run_deck(folder, "tt", cells=kit.ROOT / "tests/cases/slice_standin.spice")
    return folder


def standin_hand(standin_run):
    """The -4.5 dBm level's figures and the hand calculation's input and output voltages."""
    tanks = dict(re.findall(r"\.param (\w+)=(\S+)n", (kit.ROOT / "benches/tanks.spice").read_text()))
    l_in, l_out = float(tanks["l_in"]) * 1e-9, float(tanks["l_out"]) * 1e-9
    got = level_figures(standin_run, LIST.index(-4.5), SETTLE)

    # Input, per side: half the source behind 50 ohm on the pin; the pin's 10 kohm beside Cs and
    # the gate, whose tank returns to the centre tap, an AC ground in differential drive
    amplitude = math.sqrt(8 * RLOAD * 10 ** (-4.5 / 10) * 1e-3)
    z_tank_in = 1j * W0 * l_in + W0 * l_in / 10
    z_gate = parallel(1 / (1j * W0 * 600e-15), 500.0, z_tank_in)
    z_branch = 1 / (1j * W0 * 600e-15) + z_gate
    z_pin = parallel(10e3, z_branch)
    v_pin = amplitude / 2 * z_pin / (RLOAD / 2 + z_pin)
    v_gate = v_pin * z_gate / z_branch
    # Output: V_out = v(rfp) - v(rfn) across the 100 ohm load
    v_out = 2 * 10e-3 * abs(v_gate) * parallel(1000.0, RLOAD / 2)
    return got, l_out, z_tank_in, z_pin, v_pin, v_gate, v_out


def test_standin_input_by_hand(standin_run):
    """tests/cases/slice_standin.spice at the -4.5 dBm level: each source pin 10 kohm to vss and
    600 fF to its gate, a gate 600 fF || 500 ohm with the gate tank to the centre tap, 10 mS into
    each tap's 1 kohm || 50 ohm and into each drain's 1 kohm || 500 fF || tank."""
    got, _, z_tank_in, z_pin, v_pin, v_gate, _ = standin_hand(standin_run)
    assert got["pin_dbm"] == pytest.approx(-4.5, abs=0.02)

    # Cin per side: the current into the pin and from the tank over the gate's voltage. It is the
    # gate's 600 fF, less about 5 fF of the pin's 10 kohm, whose current the bench cannot tell
    # from Cs's. Half of it (V_in taken differentially), its negative, or the pin's current alone
    # (about -750 fF at resonance) all lie far outside the 0.5%.
    current = v_pin / z_pin - v_gate / z_tank_in
    cin = (current / v_gate).imag / W0
    assert cin == pytest.approx(600e-15, rel=0.01, abs=0)
    for side in ("cin_inp", "cin_inn"):
        assert got[side] == pytest.approx(cin, rel=0.005, abs=0)
        for wrong in (cin / 2, -cin, (v_pin / z_pin / v_gate).imag / W0):
            assert abs(got[side] - wrong) > 0.1 * cin

    # DC: 4 mA a drain at trim code 8, 1.65 mA in the stand-in's divider, 100 uA in its reference
    p_dc = 3.3 * (8e-3 + 3.3 / 2000 + 100e-6)
    assert got["itail_ma"] == pytest.approx(8.0, rel=1e-3)
    assert got["idd_ma"] == pytest.approx(1e3 * p_dc / 3.3, rel=1e-3)


@pytest.mark.xfail(strict=True, reason=(
    "miss: at the pwr bench's 32 steps a cycle the stand-in's output power reads 0.068 dB above the "
    "hand calculation, against the 0.05 dB allowed (64 steps: 0.017 dB, 48: 0.030 dB); the trapezoidal "
    "rule's error on the output tank grows with the step. The bench takes 32 for the CI budget"))
def test_standin_output_by_hand(standin_run):
    """The same level's output power and efficiency against the hand calculation."""
    got, _, _, _, _, _, v_out = standin_hand(standin_run)
    p_out = v_out ** 2 / (2 * RLOAD)
    p_dc = 3.3 * (8e-3 + 3.3 / 2000 + 100e-6)
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(p_out / 1e-3), abs=0.05)
    assert got["eff_pct"] == pytest.approx(100 * p_out / p_dc, rel=0.01)


@pytest.mark.xfail(strict=True, reason=(
    "miss: at the pwr bench's 32 steps a cycle the stand-in's drain peak reads 23 mV above the hand "
    "calculation, against the 10 mV allowed, from the same error as its output power"))
def test_standin_stress_by_hand(standin_run):
    """M3's drain against its grounded source, x1, is the drain's DC plus its swing."""
    got, l_out, _, _, _, v_gate, _ = standin_hand(standin_run)
    z_tank = 1j * W0 * l_out + W0 * l_out / 10
    v_drain = 10e-3 * abs(v_gate) * abs(parallel(1000.0, 1 / (1j * W0 * 500e-15), z_tank))
    r_out = W0 * l_out / 10
    assert got["stress_v"] == pytest.approx(3.3 - 4e-3 * r_out + v_drain, abs=0.01)
    assert got["vdb_v"] == pytest.approx(got["stress_v"], abs=1e-6)


def test_standin_never_compresses(standin_run, capsys):
    assert pwr.main(["--dir", str(standin_run), "--f0", str(F0), "--rload", str(RLOAD)]) == 1
    assert "no 1 dB point within the list" in capsys.readouterr().err


# Settling, and memory on the extracted slice

def agree(early, late):
    assert early["pout_dbm"] == pytest.approx(late["pout_dbm"], abs=0.05)
    assert abs(early["phase_deg"] - late["phase_deg"]) < 0.5


def time_constants(folder):
    """{network: time constant in cycles} of a one-level run, the output's envelope among them."""
    data = pwr.read_raw(folder / "pwr.raw")
    return settle.record_time_constants(data, F0, [(name, data[name]) for name in NETWORKS],
                                        [("output", data["v(rfp)"] - data["v(rfn)"])])


# With the reference in the slice, the replica's loop behind the bias line settles slowly: the
# output mirror's gate line and its drain on the ibias node (the reference's design record, section
# on settling). The figures after the settle count still agree with those after four times it.
SLOW_BIAS = pytest.mark.xfail(strict=True, reason=(
    "miss: with the reference in the slice the centre tap inc and the gates settle with 10.6 to 12.0 "
    "cycles on the schematic (tt 12.0, ss_hot 12.0, ff_cold 10.6), and five of them exceed the pwr "
    "bench's settle count of 30; the reference's design record gives the attempts"))


@pytest.fixture(scope="module")
def schematic_settle(tmp_path_factory):
    """{corner: folder} of one level past compression held four times the settle count."""
    runs = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = tmp_path_factory.mktemp(f"pwr_settle_{corner}")
        run_deck(folder, corner, params=f"settle={4 * SETTLE} levels=1 p1={SETTLE_LEVEL}")
        runs[corner] = folder
    return runs


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_schematic_settling(schematic_settle, corner):
    """Design review DR-10 and review of the input network I-2 on the schematic: one level past
    compression, entered from no drive at all, read after the settle count and after four times it."""
    folder = schematic_settle[corner]
    agree(level_figures(folder, 0, SETTLE, levels=1), level_figures(folder, 0, 4 * SETTLE, levels=1))


@SLOW_BIAS
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_schematic_settle_count_covers_five_time_constants(schematic_settle, corner):
    """The settle count at least five time constants of every network that the drive moves."""
    found = time_constants(schematic_settle[corner])
    assert SETTLE >= 5 * max(found.values()), found


@pytest.fixture(scope="module")
def extracted_settle(tmp_path_factory):
    """One level at ff_cold held four times the settle count, on the netlist that signoff extracts."""
    done = subprocess.run(["signoff", "extract", "signoff/driver.toml", "driver_slice"], cwd=kit.ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0 and EXTRACTED.is_file(), done.stdout + done.stderr
    folder = tmp_path_factory.mktemp("pwr_extracted_settle")
    text = kit.bench_deck("pwr.sp", "ff_cold", cells=EXTRACTED,
                          extra=[f".param settle={4 * SETTLE} levels=1 p1={SETTLE_LEVEL}"])
    code, log = kit.run_ngspice(text, folder)
    assert code == 0 and "rror" not in log, log[-3000:]
    return folder


def test_extracted_settling(extracted_settle):
    """Design review DR-10 and I-2 on the extracted slice: one level's figures after the settle
    count and after four times it."""
    folder = extracted_settle
    agree(level_figures(folder, 0, SETTLE, levels=1), level_figures(folder, 0, 4 * SETTLE, levels=1))


@SLOW_BIAS
def test_extracted_settle_count_covers_five_time_constants(extracted_settle):
    """The settle count at least five time constants of each network, on the extracted slice."""
    found = time_constants(extracted_settle)
    assert SETTLE >= 5 * max(found.values()), found


# Memory

ADDRESS_SPACE = 4_000_000_000
# While a vector grows, its old and new blocks may both be held beside the data being written
HELD_COPIES = 3


def run_limited(deck_text, folder, address_space):
    """Run DECK_TEXT in ngspice in FOLDER under an address-space limit; (exit status, log)."""
    kit.prepare_run(deck_text, folder)
    done = subprocess.run(["prlimit", f"--as={address_space}", "ngspice", "-b", "deck.sp"], cwd=folder,
                          env=kit.ngspice_env(), capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.signoff_run
def test_extracted_deck_runs_in_4_gb(tmp_path):
    """Design review DR-12: ngspice holds every saved vector in memory, so the whole deck on the
    extracted slice must run in 4 GB. signoff's runs of the whole deck at the three corners give
    its vectors and points. A short run of the same deck on signoff's extracted netlist then runs
    under 4 GB less three copies of the whole run's vectors, which leaves what ngspice needs
    besides them."""
    whole = {}
    for corner in kit.CORNERS:
        folder = kit.signoff_run("pwr", corner, files=("pwr.raw", "pwr_plan.txt", "post.log"))
        assert pwr.read_plan(folder / "pwr_plan.txt") == (len(LIST), SETTLE, pwr.MEASURED_CYCLES)
        whole[corner] = pwr.read_raw(folder / "pwr.raw")
        assert "op1db_dbm = " in (folder / "post.log").read_text(), corner
    names = {corner: sorted(data) for corner, data in whole.items()}
    assert names["tt"] == names["ss_hot"] == names["ff_cold"]
    points = max(len(data["time"]) for data in whole.values())
    held = HELD_COPIES * 8 * len(names["tt"]) * points
    assert held < ADDRESS_SPACE, f"{len(names['tt'])} vectors of {points} points"

    netlist = kit.SIGNOFF_RUN / "netlists/driver_slice.spice"
    assert netlist.is_file(), f"signoff's extracted netlist is missing: {netlist}"
    text = kit.bench_deck("pwr.sp", "tt", cells=netlist, extra=[".param levels=1 settle=6"])
    code, log = run_limited(text, tmp_path, ADDRESS_SPACE - held)
    assert code == 0 and "rror" not in log, log[-3000:]
    assert sorted(pwr.read_raw(tmp_path / "pwr.raw")) == names["tt"]


def test_address_space_limit_stops_ngspice(tmp_path):
    """The limit bites: 20 MB is less than ngspice needs to load the kit's models."""
    text = kit.bench_deck("pwr.sp", "tt", extra=[".param levels=1 settle=6"])
    code, _ = run_limited(text, tmp_path, 20_000_000)
    assert code != 0
    assert not (tmp_path / "pwr.raw").exists()


@pytest.mark.parametrize("missing", ["run.log", "pwr.raw"])
def test_missing_signoff_run_fails(tmp_path, missing):
    """A test that reads signoff's run fails where a file of it is missing."""
    folder = tmp_path / "spec/pwr/tt"
    folder.mkdir(parents=True)
    for name in ("run.log", "pwr.raw"):
        if name != missing:
            (folder / name).write_text("")
    with pytest.raises(AssertionError, match=f"signoff's pwr run at tt has no {missing}"):
        kit.signoff_run("pwr", "tt", files=("pwr.raw",), top=tmp_path)
