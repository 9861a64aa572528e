"""The power sweep's post script on synthetic sweeps, records and files."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import kit

sys.path.insert(0, str(kit.ROOT / "benches/post"))
import pwr  # noqa: E402

F0 = 1.75e9
PIN = [-35.0, -25.0, -18.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0, 3.0]


def sweep(gain, pin=PIN, **columns):
    """Per-level figures as measure_level gives them: 17 dB of gain, no change, 2 V of stress."""
    levels = []
    for k, (p, g) in enumerate(zip(pin, gain)):
        level = {"pin_dbm": p, "pout_dbm": p + g, "phase_deg": 10.0, "cin_inp": 1e-12, "cin_inn": 1e-12,
                 "eff_pct": 10.0, "itail_ma": 8.0, "idd_ma": 9.0, "stress_v": 2.0, "stress_at": "M1 drain-source",
                 "vdb_v": 5.0, "spur_dbc": -90.0}
        for name, values in columns.items():
            level[name] = values[k]
        levels.append(level)
    return levels


# The 1 dB point

@pytest.mark.parametrize("past_db", [0.05, -0.05])
def test_op1db_beside_a_level(past_db):
    """Compression 0.05 dB past and short of the level at -8 dBm, between straight levels."""
    k = PIN.index(-8.0)
    gain = [17.0] * len(PIN)
    if past_db > 0:
        # From 17 dB at -8 dBm to 16 - 1.95/0.05... : 1 dB down at -7.95 dBm
        gain[k + 1] = 17.0 - 2.0 / past_db
    else:
        # From 17 dB at -10 dBm to 16 dB at -8.05 dBm, so 15.9744 dB at -8 dBm
        gain[k] = 17.0 - 2.0 / (2.0 + past_db)
        gain[k + 1] = gain[k] - 1.0
    for j in range(k + 2, len(PIN)):
        gain[j] = gain[j - 1] - 1.0
    figures = pwr.sweep_figures(sweep(gain))
    assert figures["pin_op1db_dbm"] == pytest.approx(-8.0 + past_db, abs=1e-9)
    assert figures["op1db_dbm"] == pytest.approx(-8.0 + past_db + 16.0, abs=1e-9)
    assert figures["gain_small_db"] == pytest.approx(17.0)


def test_never_compressing_sweep_fails():
    gain = [17.0 - 0.05 * k for k in range(len(PIN))]
    with pytest.raises(pwr.Fault, match="no 1 dB point within the list"):
        pwr.sweep_figures(sweep(gain))


def test_first_compression_counts_and_expansion_is_reported():
    """Gain that rises 0.4 dB, falls 1 dB below small signal at -6 dBm, and recovers past it."""
    gain = [17.0, 17.0, 17.1, 17.2, 17.3, 17.4, 17.0, 16.0, 16.5, 16.8, 15.0, 13.0]
    figures = pwr.sweep_figures(sweep(gain))
    assert figures["pin_op1db_dbm"] == pytest.approx(-6.0)
    assert figures["gain_expansion_db"] == pytest.approx(0.4)


def test_small_signal_level_20_db_below():
    """The first level must lie 20 dB below the OP1dB drive (-6 dBm here): 20.0 dB passes, 19.9 dB fails."""
    pin = [-26.0, -25.0, -18.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0, -2.0, 0.0, 3.0]
    gain = [17.0] * 7 + [16.0, 15.0, 14.0, 13.0, 12.0]
    assert pwr.sweep_figures(sweep(gain, pin=pin))["pin_op1db_dbm"] == pytest.approx(-6.0)
    pin[0] = -25.9
    with pytest.raises(pwr.Fault, match="no small-signal gain"):
        pwr.sweep_figures(sweep(gain, pin=pin))


# Device stress up to 3 dB past the OP1dB drive

STRESS_PIN = [-35.0, -25.0, -18.0, -14.0, -12.0, -10.0, -8.0, -6.0, -5.0, -4.0, -3.0, 3.0]
STRESS_GAIN = [17.0] * 7 + [16.0, 15.5, 15.0, 14.5, 10.0]


def stress_sweep(stress, last_pin=3.0):
    """1 dB down at -6 dBm exactly, so the stress counts up to -3 dBm; the last level at LAST_PIN."""
    return sweep(STRESS_GAIN, pin=STRESS_PIN[:-1] + [last_pin], stress_v=stress)


@pytest.mark.parametrize("stress, worst", [
    ([3.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9, 9.0], 3.9),
    ([2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9, 3.7, 9.0], 3.7),
])
def test_stress_maximum_in_both_orders(stress, worst):
    """The worst level first, then the worst level last within the 3 dB; the level beyond is out."""
    assert pwr.sweep_figures(stress_sweep(stress))["vds_peak_v"] == pytest.approx(worst)


def test_stress_is_interpolated_at_3_db_past():
    """With no level at -3 dBm the peak there lies on the straight line from -4 to -2 dBm."""
    pin = STRESS_PIN[:10] + [-2.0, 3.0]
    stress = [2.0] * 9 + [3.0, 3.2, 9.0]
    figures = pwr.sweep_figures(sweep(STRESS_GAIN, pin=pin, stress_v=stress))
    assert figures["vds_peak_v"] == pytest.approx(3.1)


def test_sweep_ending_short_of_3_db_fails():
    """Review case R2-3: a sweep that ends 2.9 dB past the OP1dB drive fails, 3.0 dB passes."""
    stress = [2.0] * 12
    pin = STRESS_PIN[:10] + [-3.5]
    gain = STRESS_GAIN[:11] + [14.0]
    assert pwr.sweep_figures(sweep(gain, pin=pin + [-3.0], stress_v=stress))["vds_peak_v"] == 2.0
    with pytest.raises(pwr.Fault, match="R2-3"):
        pwr.sweep_figures(sweep(gain, pin=pin + [-3.1], stress_v=stress))


def record(peaks, cycles=4, points=256):
    """Vectors of a measured window where each named net has a sine of the given peak on DC."""
    t = np.linspace(0, cycles / F0, points * cycles + 1)
    wave = np.sin(2 * math.pi * F0 * t)
    data = {"time": t}
    dc = {"v(xdut.x1)": 1.0, "v(xdut.x2)": 1.0, "v(inp)": 0.9, "v(inn)": 0.9, "v(outp)": 3.3, "v(outn)": 3.3,
          "v(xdut.c1)": 2.4, "v(xdut.c2)": 2.4}
    for name, level in dc.items():
        data[name] = level + peaks.get(name, 0.0) * wave
    return data


@pytest.mark.parametrize("peaks, device, kind, value", [
    # M1 alone: x1 and everything above it swing 2.9 V together, so only M1 sees it
    ({"v(xdut.x1)": 2.9, "v(xdut.c1)": 2.9, "v(outp)": 2.9}, "M1", "drain-source", 3.9),
    # M4, the top device of the second stack and the last in the list, alone
    ({"v(outn)": 3.0}, "M4", "drain-source", 5.3),
    # M3, the other top device, alone, its gate swinging against its drain
    ({"v(xdut.c1)": -1.5, "v(outp)": 1.5}, "M3", "drain-gate", 3.9),
])
def test_stress_on_one_device(peaks, device, kind, value):
    selection = np.ones(1025, bool)
    peak, found, found_kind = pwr.peak_stress(record(peaks), selection)
    assert (found, found_kind) == (device, kind)
    assert peak == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("phase", [0.5, 0.25])
def test_peak_between_samples(phase):
    """A 3 V sine at 32 samples a cycle, its crest PHASE of a step past a sample: the largest
    sample reads 3 cos(pi phase / 16), 0.48% low at half a step; the parabola's vertex is within
    0.01%, in both signs."""
    t = (np.arange(129) + 8) / (32 * F0)
    wave = 3.0 * np.cos(2 * math.pi * F0 * t - 2 * math.pi * phase / 32)
    assert np.max(wave) == pytest.approx(3.0 * math.cos(math.pi * phase / 16), rel=1e-9)
    assert pwr.sampled_peak(t, wave) == pytest.approx(3.0, rel=1e-4)
    assert pwr.sampled_peak(t, -wave) == pytest.approx(3.0, rel=1e-4)


def test_peak_at_the_window_edge_is_the_sample():
    t = np.arange(5) / (32 * F0)
    assert pwr.sampled_peak(t, np.array([4.0, 3.0, 2.0, 1.0, 0.5])) == 4.0


# Spectral lines between the harmonics

def test_spur_at_half_f0():
    t = np.linspace(0, 4 / F0, 4 * 64 + 1)
    wave = np.cos(2 * math.pi * F0 * t + 0.3) + 10 ** (-30 / 20) * np.cos(math.pi * F0 * t + 1.0)
    assert pwr.spur_dbc(t, wave, F0, 0, 4 / F0) == pytest.approx(-30.0, abs=1.0)


def test_clean_record_has_no_spur():
    t = np.linspace(0, 4 / F0, 4 * 64 + 1)
    wave = 3.3 + np.cos(2 * math.pi * F0 * t) + 0.2 * np.cos(4 * math.pi * F0 * t + 0.5)
    assert pwr.spur_dbc(t, wave, F0, 0, 4 / F0) < -60.0


@pytest.mark.parametrize("points", [32, 64])
def test_fourier_of_a_sampled_sine(points):
    """A 0.5 V sine at POINTS samples a cycle: straight segments through the samples alone would
    read sinc^2(pi / POINTS) of it, 0.32% low at 32."""
    t = np.arange(4 * points + 1) / (points * F0)
    wave = 0.5 * np.cos(2 * math.pi * F0 * t - math.radians(40))
    phasor = pwr.fourier(t, wave, F0, 0, 4 / F0)
    assert abs(phasor) == pytest.approx(0.5, rel=2e-5)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-40.0, abs=0.01)


def test_fourier_of_uneven_points():
    """Uneven steps give the phasor of the curve."""
    t = np.sort(np.concatenate([np.linspace(0, 4 / F0, 513), np.random.default_rng(7).uniform(0, 4 / F0, 300)]))
    wave = 0.5 * np.cos(2 * math.pi * F0 * t - math.radians(40))
    phasor = pwr.fourier(t, wave, F0, 0, 4 / F0)
    assert abs(phasor) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-40.0, abs=0.1)


# Files

def write_plan(folder, text="levels 16 settle 30 measure 4"):
    (folder / "pwr_plan.txt").write_text(text)


def raw_bytes(names, rows, flags="real"):
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


# Every vector of a run but M1's drain
WITHOUT_X1 = [name for name in (*pwr.VECTORS, *pwr.stack_vectors(pwr.STACK)) if name != "v(xdut.x1)"]


def run_main(capsys, folder):
    code = pwr.main(["--dir", str(folder), "--f0", "1.75e9", "--rload", "100"])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("content, says", [
    (None, "pwr.raw: missing"),
    (b"", "pwr.raw: empty"),
    (b"Title: x\nthis is no raw file\n", "garbled (no binary data section)"),
    (raw_bytes(["time", "v(src)"], [[0, 0], [1, 1]])[:-5], "bytes of data"),
    (raw_bytes(["time", "v(src)"], [[0, 0], [1, 1]]), "vector v(rfinp) missing"),
    (raw_bytes(WITHOUT_X1, [[0.0] * len(WITHOUT_X1), [1.0] * len(WITHOUT_X1)]), "vector v(xdut.x1) missing"),
    (raw_bytes(list(pwr.VECTORS), [[0.0] * len(pwr.VECTORS), [1.0] + [float("nan")] * (len(pwr.VECTORS) - 1)]),
     "holds NaN"),
    (raw_bytes(["time", "v(src)"], [[0, 0], [1, 1]], flags="complex"), "not one real plot"),
])
def test_bad_raw_file_fails_with_one_line(tmp_path, capsys, content, says):
    write_plan(tmp_path)
    if content is not None:
        (tmp_path / "pwr.raw").write_bytes(content)
    code, out, err = run_main(capsys, tmp_path)
    assert code == 1 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err


@pytest.mark.parametrize("plan, says", [
    (None, "pwr_plan.txt: missing"),
    ("levels 16 settle thirty measure 4", "garbled"),
    ("levels 16 settle 30", "garbled"),
    ("levels 16 settle 30 measure 2", "4 measured cycles"),
])
def test_bad_plan_fails_with_one_line(tmp_path, capsys, plan, says):
    if plan is not None:
        write_plan(tmp_path, plan)
    code, out, err = run_main(capsys, tmp_path)
    assert code == 1 and out == ""
    assert len(err.strip().split("\n")) == 1 and says in err


def test_run_shorter_than_its_plan_fails(tmp_path, capsys):
    write_plan(tmp_path, "levels 2 settle 30 measure 4")
    t = np.linspace(0, 40 / F0, 40 * 64 + 1)
    names = [*pwr.VECTORS, *pwr.stack_vectors(pwr.STACK)]
    rows = np.zeros((len(t), len(names)))
    rows[:, 0] = t
    (tmp_path / "pwr.raw").write_bytes(raw_bytes(names, rows))
    code, out, err = run_main(capsys, tmp_path)
    assert code == 1 and out == ""
    assert "level 2: the run ends" in err


@pytest.mark.parametrize("args, says", [
    (["--f0", "1.75e9", "--rload", "100"], "no run folder"),
    (["--dir", ".", "--f0", "fast", "--rload", "100"], "f0 = 'fast' is not a number"),
    (["--dir", ".", "--f0", "1.75e9", "--rload", "-100"], "rload = -100 is not positive"),
])
def test_bad_arguments(monkeypatch, capsys, args, says):
    for name in ("SIGNOFF_DIR", "SIGNOFF_F0", "SIGNOFF_RLOAD"):
        monkeypatch.delenv(name, raising=False)
    assert pwr.main(args) == 1
    assert says in capsys.readouterr().err


def test_script_as_signoff_runs_it(tmp_path):
    """From the project's root with the corner's variables, on a folder with no run in it."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_F0="1.75e9", SIGNOFF_RLOAD="100")
    done = subprocess.run([sys.executable, "benches/post/pwr.py"], cwd=kit.ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip() == f"pwr post: {tmp_path}/pwr_plan.txt: missing"


# The worst of several, in both orders

def test_cin_change_worst_side_in_both_orders():
    """Cin moves 2% on one side and 5% on the other, up to the OP1dB drive at -6 dBm; then both swap."""
    gain = STRESS_GAIN
    one = [1e-12] * 6 + [1.02e-12] + [1.0e-12] * 5
    other = [1e-12] * 7 + [1.05e-12] + [1.0e-12] * 4
    for inp, inn in ((one, other), (other, one)):
        figures = pwr.sweep_figures(sweep(gain, pin=STRESS_PIN, cin_inp=inp, cin_inn=inn))
        assert figures["cin_change_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("phase, worst", [
    ([10.0, 16.0, 11.0, 12.0, 12.0, 12.0, 12.0, 12.0, 40.0, 40.0, 40.0, 40.0], 6.0),
    ([10.0, 11.0, 11.0, 12.0, 12.0, 12.0, 12.0, 17.0, 40.0, 40.0, 40.0, 40.0], 7.0),
    ([10.0, 11.0, 11.0, 12.0, 12.0, 12.0, 12.0, 2.0, 40.0, 40.0, 40.0, 40.0], 8.0),
])
def test_ampm_worst_level_in_both_orders(phase, worst):
    """The largest change up to the OP1dB drive (-6 dBm, the eighth level), first or last, either
    sign; the levels past it do not count."""
    figures = pwr.sweep_figures(sweep(STRESS_GAIN, pin=STRESS_PIN, phase_deg=phase))
    assert figures["ampm_deg"] == pytest.approx(worst)


@pytest.mark.parametrize("spur, worst", [
    ([-50.0] + [-90.0] * 10 + [-30.0], -50.0),
    ([-90.0] * 10 + [-45.0, -30.0], -45.0),
])
def test_spur_worst_level_in_both_orders(spur, worst):
    """The worst level first, then the worst level last within the 3 dB (-3 dBm); the larger line
    at 3 dBm is out."""
    figures = pwr.sweep_figures(sweep(STRESS_GAIN, pin=STRESS_PIN, spur_dbc=spur))
    assert figures["spur_dbc"] == pytest.approx(worst)


def test_spur_is_interpolated_at_3_db_past():
    """With no level at -3 dBm the line there lies on the straight line from -4 to -2 dBm, as the
    stress does."""
    pin = STRESS_PIN[:10] + [-2.0, 3.0]
    spur = [-90.0] * 9 + [-70.0, -50.0, -20.0]
    figures = pwr.sweep_figures(sweep(STRESS_GAIN, pin=pin, spur_dbc=spur, stress_v=[2.0] * 9 + [3.0, 3.2, 9.0]))
    assert figures["spur_dbc"] == pytest.approx(-60.0)
    assert figures["vds_peak_v"] == pytest.approx(3.1)


def level_record(outp_peak, outn_peak, lines=None, cin=1.4e-12, cycles=5, points=128):
    """Every vector of one level of 1 settle and 4 measured cycles: source pins at 0.4 V, 0.3 rad
    behind the gates at 0.3 V, each drain and tap swinging in antiphase, 1.0 V across the load, the
    input current of CIN per side split 30% through the pin and 70% from the tank, and LINES, the
    amplitude of a line at f0/2 on each named vector."""
    t = np.linspace(0, cycles / F0, cycles * points + 1)
    w = 2 * math.pi * F0

    def wave(amplitude, phase=0.0):
        return amplitude * np.cos(w * t + phase)
    gate_current = 0.3 * w * cin
    data = {"time": t, "v(src)": wave(0.9), "v(rfinp)": wave(0.4, -0.3), "v(rfinn)": wave(0.4, math.pi - 0.3),
            "v(inp)": 0.8 + wave(0.3), "v(inn)": 0.8 + wave(0.3, math.pi),
            "i(vsrcp)": wave(0.3 * gate_current, math.pi / 2), "i(vtankp)": wave(0.7 * gate_current, math.pi / 2),
            "i(vsrcn)": wave(0.3 * gate_current, -math.pi / 2), "i(vtankn)": wave(0.7 * gate_current, -math.pi / 2),
            "v(outp)": 3.3 + wave(outp_peak, math.pi), "v(outn)": 3.3 + wave(outn_peak),
            "v(rfp)": wave(0.5, math.pi), "v(rfn)": wave(0.5), "v(vdd)": 3.3 + 0 * t,
            "i(vdd)": -0.01 + 0 * t, "i(lop)": -0.004 + 0 * t, "i(lon)": -0.004 + 0 * t,
            "v(xdut.x1)": 1.2 + wave(0.8, math.pi), "v(xdut.x2)": 1.2 + wave(0.8), "v(xdut.c1)": 2.4 + 0 * t,
            "v(xdut.c2)": 2.4 + 0 * t}
    for name, amplitude in (lines or {}).items():
        data[name] = data.get(name, 0.0) + amplitude * np.cos(w / 2 * t)
    return data


def test_m1_gate_is_the_gate_pin():
    """M1's gate is the gate inp, not the source pin behind Cs (review of the input network). The
    drain, 1.2 V with 0.8 V of swing, peaks at 2.0 V against vss and at 1.5 V against the gate,
    0.8 V with 0.3 V in antiphase; against the source pin, 0.4 V at 0.3 rad from the gate, the
    drain would read 2.39 V."""
    data = level_record(2.0, 2.0)
    selection = data["time"] >= 1 / F0
    peaks = pwr.device_peaks(data, selection)
    assert peaks["M1"] == (pytest.approx(2.0, abs=2e-3), "drain-source")


@pytest.mark.parametrize("outp_peak, outn_peak", [(2.0, 3.0), (3.0, 2.0)])
def test_top_drain_peak_in_both_orders(outp_peak, outn_peak):
    got = pwr.measure_level(level_record(outp_peak, outn_peak), 0, (1, 1, 4), F0, 100.0)
    assert got["vdb_v"] == pytest.approx(6.3, abs=1e-3)


@pytest.mark.parametrize("lines, node", [
    ({"v(rfp)": 0.005, "v(rfn)": -0.005}, "out"),
    # A line on one tap shows on the output too, so half of it rides on the other tap
    ({"v(rfp)": 0.01, "v(rfn)": 0.005}, "rfp"),
    ({"v(rfp)": 0.005, "v(rfn)": 0.01}, "rfn"),
    ({"v(xdut.x1)": 0.01}, "xdut.x1"),
    ({"v(xdut.x2)": 0.01}, "xdut.x2"),
    ({"v(outp)": 0.01}, "outp"),
    ({"v(outn)": 0.01}, "outn"),
])
def test_spur_on_each_node_against_the_output(lines, node):
    """0.01 V at f0/2 reads -40 dBc against the 1.0 V output on every node, whatever the node's
    own swing (2.0 V on the top drains, 0.8 V on x1 and x2, 0.5 V on the taps)."""
    got = pwr.measure_level(level_record(2.0, 2.0, lines=lines), 0, (1, 1, 4), F0, 100.0)
    assert got["spur_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert got["spur_at"] == f"{node} 0.5 f0"


def test_spur_needs_a_reference():
    t = np.linspace(0, 4 / F0, 4 * 64 + 1)
    with pytest.raises(pwr.Fault, match="no fundamental"):
        pwr.spur_dbc(t, np.cos(math.pi * F0 * t), F0, 0, 4 / F0, 0.0)


def test_level_by_hand():
    """The synthetic level: 0.9 V from the source, 1.0 V across the load in antiphase with the
    gates and so 162.8 degrees behind the source pins, Cin 1.4 pF a side, 33 mW from vdd and 8 mA
    in the drains."""
    got = pwr.measure_level(level_record(2.0, 2.0), 0, (1, 1, 4), F0, 100.0)
    # Straight segments through 128 points a cycle read a sine 0.002 dB low
    assert got["pin_dbm"] == pytest.approx(10 * math.log10(0.9 ** 2 / 800 / 1e-3), abs=0.005)
    assert got["pout_dbm"] == pytest.approx(10 * math.log10(1.0 / 200 / 1e-3), abs=0.005)
    assert got["phase_deg"] == pytest.approx(math.degrees(0.3) - 180.0, abs=0.01)
    # pytest's default absolute tolerance of 1e-12 would pass any Cin below 2.4 pF
    assert got["cin_inp"] == pytest.approx(1.4e-12, rel=1e-3, abs=0)
    assert got["cin_inn"] == pytest.approx(1.4e-12, rel=1e-3, abs=0)
    assert got["eff_pct"] == pytest.approx(100 * 5e-3 / 33e-3, rel=1e-3)
    assert got["itail_ma"] == pytest.approx(8.0)
    assert got["idd_ma"] == pytest.approx(10.0)


# A stack of three devices a side

THREE = """# device drain gate source
M1 xdut.x1 inp vss
M3 xdut.y1 xdut.c1 xdut.x1
M5 outp xdut.e1 xdut.y1
"""


def test_stack_file(tmp_path):
    (tmp_path / "stack.txt").write_text(THREE)
    stack = pwr.read_stack(tmp_path / "stack.txt")
    assert stack[0] == ("M1", "v(xdut.x1)", "v(inp)", None)
    assert stack[2] == ("M5", "v(outp)", "v(xdut.e1)", "v(xdut.y1)")
    assert pwr.stack_vectors(stack) == ["v(inp)", "v(outp)", "v(xdut.c1)", "v(xdut.e1)", "v(xdut.x1)",
                                        "v(xdut.y1)"]


@pytest.mark.parametrize("text, says", [("M1 xdut.x1 inp\n", "line 1: not 'NAME DRAIN GATE SOURCE'"),
                                        ("# nothing\n", "no transistor")])
def test_bad_stack_file(tmp_path, text, says):
    (tmp_path / "stack.txt").write_text(text)
    with pytest.raises(pwr.Fault, match=says):
        pwr.read_stack(tmp_path / "stack.txt")


def test_missing_stack_file_fails_with_one_line(tmp_path, capsys):
    assert pwr.main(["--dir", str(tmp_path), "--f0", "1.75e9", "--rload", "100", "--stack",
                     str(tmp_path / "none.txt")]) == 1
    err = capsys.readouterr().err
    assert len(err.strip().split("\n")) == 1 and "none.txt: missing" in err


@pytest.mark.parametrize("peaks, device, kind, value", [
    # The top device alone: its drain swings 2.0 V about 4.5 V, its source stays at 2.2 V
    ({"v(outp)": 2.0}, "M5", "drain-source", 4.3),
    # The middle one alone, its gate against its source
    ({"v(xdut.c1)": 1.9, "v(xdut.e1)": 1.9, "v(xdut.y1)": 1.9, "v(outp)": 1.9}, "M3", "gate-source", 3.3),
])
def test_stress_in_a_three_device_stack(tmp_path, peaks, device, kind, value):
    """Stack review S-1: the worst peak on one device of three; DC x1 1.0, c1 2.4, y1 2.2, e1 3.2, outp 4.5 V."""
    (tmp_path / "stack.txt").write_text(THREE)
    stack = pwr.read_stack(tmp_path / "stack.txt")
    t = np.linspace(0, 4 / F0, 1025)
    wave = np.sin(2 * math.pi * F0 * t)
    dc = {"v(xdut.x1)": 1.0, "v(inp)": 0.9, "v(xdut.c1)": 2.4, "v(xdut.y1)": 2.2, "v(xdut.e1)": 3.2, "v(outp)": 4.5}
    data = {"time": t, **{name: level + peaks.get(name, 0.0) * wave for name, level in dc.items()}}
    peak, found, found_kind = pwr.peak_stress(data, np.ones(len(t), bool), stack)
    assert (found, found_kind) == (device, kind)
    assert peak == pytest.approx(value, abs=1e-3)


def test_spur_on_the_drains_of_a_stack_file(tmp_path):
    """The stack file's drains replace the default ones: a line on y1 shows, a larger one on x2
    (M2's drain in the default stack, none here) does not."""
    (tmp_path / "stack.txt").write_text(THREE)
    stack = pwr.read_stack(tmp_path / "stack.txt")
    data = level_record(2.0, 2.0, lines={"v(xdut.y1)": 0.01, "v(xdut.x2)": 0.1})
    data["v(xdut.y1)"] = data["v(xdut.y1)"] + 2.2
    data["v(xdut.e1)"] = 3.2 + 0 * data["time"]
    got = pwr.measure_level(data, 0, (1, 1, 4), F0, 100.0, stack)
    assert got["spur_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert got["spur_at"] == "xdut.y1 0.5 f0"


def test_peak_of_each_device():
    """M1's worst at the first level, M3's at the last within the 3 dB; the level beyond is out."""
    m3 = [2.0] * 10 + [3.5, 7.0]
    peaks = [{"M1": 3.0 if k == 0 else 1.0, "M3": m3[k]} for k in range(12)]
    figures = pwr.sweep_figures(sweep(STRESS_GAIN, pin=STRESS_PIN, device_peaks=peaks))
    assert figures["device_peaks"] == pytest.approx({"M1": 3.0, "M3": 3.5})
