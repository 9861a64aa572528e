"""The trim, startup and psr benches, and the trim search that every bench runs first, on stand-ins
of known current, each figure against its hand calculation."""
import math
import re
import shutil
import subprocess

import pytest

import kit

SLICE = kit.ROOT / "tests/cases/slice_standin.spice"
STARTUP = kit.ROOT / "tests/cases/startup_standin.spice"
SEARCHING = ["trim.sp", "startup.sp", "psr.sp", "sp.sp", "pwr.sp"]
# The line after which each bench runs at the code that its search found
CODE_SET = "alter Vcode dc = $&trim_code\n"
MOVED = "Error: the operating point at the trim code moved from the search's"
NEVER_SETTLES = "Error: the tail current never stays within 2% of its op value after the fast ramp"
NEVER_SETTLES_SLOW = "Error: the tail current never stays within 2% of its op value after the slow ramp"
# The code as the stand-ins read it from the trim pins, each at vss or vdd
CODE = "(v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / v(vdd)"
# The stand-ins' drains move 0.2%/K from 27 C with this factor
WARMS = " * (1 + 2m * (temper - 27))"
# The 1 us ramp of the startup bench: VDD is at 90% at 0.9 us
RAMP_US = 1.0


def standin(base, folder, drain=None, factor="", replace=()):
    """A copy of the stand-in BASE in FOLDER whose drains each draw DRAIN (or BASE's own current)
    times FACTOR, with each (old, new) line of REPLACE replaced."""
    text = base.read_text()
    lines = re.findall(r"(?m)^Bd[pn] out[pn] vss i = (.*)$", text)
    assert len(lines) == 2 and lines[0] == lines[1], base
    current = (drain or lines[0]) + factor
    text = re.sub(r"(?m)^(Bd[pn] out[pn] vss i = ).*$", lambda match: match.group(1) + current, text)
    for old, new in replace:
        assert text.count(old + "\n") == 1, old
        text = text.replace(old + "\n", new + "\n")
    path = folder / "standin.spice"
    path.write_text(text)
    return path


def bench_text(bench, cells, corner="tt", after_set=None, broken=()):
    """BENCH as signoff builds it on CELLS, a copy with the line AFTER_SET right after the code is
    set, and each (old, new) line of BROKEN replaced. The pwr bench runs one level."""
    extra = [".param levels=1"] if bench == "pwr.sp" else []
    text = kit.bench_deck(bench, corner, cells=cells, extra=extra)
    if after_set:
        assert text.count(CODE_SET) == 1
        text = text.replace(CODE_SET, CODE_SET + after_set + "\n")
    for old, new in broken:
        assert text.count(old + "\n") == 1, old
        text = text.replace(old + "\n", new + "\n")
    return text


def run_bench(bench, folder, cells, **options):
    """The figures of BENCH on CELLS; the run must end clean, with every vector it names."""
    code, log = kit.run_ngspice(bench_text(bench, cells, **options), folder)
    assert code == 0 and "rror" not in log and "not available" not in log, log[-3000:]
    return kit.values(log)


def run_failing(bench, folder, cells, says, **options):
    """The figures that BENCH printed on CELLS before it stopped with the error line SAYS."""
    code, log = kit.run_ngspice(bench_text(bench, cells, **options), folder)
    assert code != 0 and says in log, log[-3000:]
    return kit.values(log)


# The trim code's decode

def pin_levels(decode, folder):
    """{code: the four pins' levels in V} of the decode text DECODE from one dc sweep of Vcode over
    0 to 15 at vdd = 3.3 V; a run that fails or a sweep short of 16 codes fails."""
    deck = "\n".join(["Trim code decode", "Vdd vdd 0 3.3", decode, ".control", "set num_threads=1",
                      "dc Vcode 0 15 1", "set wr_singlescale", "set wr_vecnames",
                      "wrdata pins.txt v(trim0) v(trim1) v(trim2) v(trim3)", ".endc", ".end", ""])
    code, log = kit.run_ngspice(deck, folder)
    assert code == 0 and "rror" not in log, log[-2000:]
    rows = [line.split() for line in (folder / "pins.txt").read_text().split("\n")[1:] if line.strip()]
    assert [float(row[0]) for row in rows] == list(range(16)), rows
    return {int(float(row[0])): [float(value) for value in row[1:5]] for row in rows}


def decode_errors(levels):
    """(code, pin) wherever a pin's level is not vdd times the code's binary digit, within 1 mV."""
    return [(code, pin) for code in range(16) for pin in range(4)
            if abs(levels[code][pin] - 3.3 * ((code >> pin) & 1)) > 1e-3]


def test_trim_code_decodes_every_code(tmp_path):
    """By hand: pin k sits at vdd where the code's binary digit k is 1 and at 0 V where it is 0, so
    code 5 puts trim0 and trim2 at 3.3 V and trim1 and trim3 at 0 V."""
    levels = pin_levels((kit.ROOT / "benches/trim_code.spice").read_text(), tmp_path)
    assert levels[5] == pytest.approx([3.3, 0, 3.3, 0], abs=1e-3)
    assert decode_errors(levels) == []


def test_swapped_bits_are_caught(tmp_path):
    """A copy with trim1 and trim2 swapped: the two digits differ at codes 2 to 5 and 10 to 13,
    where both pins are wrong."""
    text = (kit.ROOT / "benches/trim_code.spice").read_text()
    swaps = (("Btrim1 trim1 ", "Btrim1 swap "), ("Btrim2 trim2 ", "Btrim2 trim1 "), ("Btrim1 swap ", "Btrim1 trim2 "))
    for old, new in swaps:
        assert text.count(old) == 1
        text = text.replace(old, new)
    errors = decode_errors(pin_levels(text, tmp_path))
    assert errors == [(code, pin) for code in (2, 3, 4, 5, 10, 11, 12, 13) for pin in (1, 2)]


def test_garbled_decode_fails(tmp_path):
    """A decode that ngspice cannot parse is no result at all."""
    text = (kit.ROOT / "benches/trim_code.spice").read_text()
    assert text.count("Btrim2 trim2 0 v = v(vdd) * (floor(") == 1
    text = text.replace("Btrim2 trim2 0 v = v(vdd) * (floor(", "Btrim2 trim2 0 v = v(vdd) * (floor((")
    with pytest.raises(AssertionError):
        pin_levels(text, tmp_path)


# The trim search of benches/trim.sp

@pytest.mark.parametrize("slope, offset, nearest", [(0.03, 8, 8), (0.03, -0.3, 0), (0.03, 15.3, 15),
                                                    (-0.03, -0.3, 0), (-0.03, 15.3, 15)])
def test_search_finds_the_nearest_code(tmp_path, slope, offset, nearest):
    """Each drain draws 4 mA (1 + slope (n - offset)) at code n, so the tail current is
    8 mA (1 + slope (n - offset)). The first case is tests/cases/slice_standin.spice, exact at
    code 8. In the others the nearest code misses itarget by 0.9%, its neighbour by 2.1% and each
    code beyond by 3% more: at code 0 the misses rise along the codes (the least first), at code 15
    they fall (the least last). A rising slope puts code 0 above itarget and code 15 below, a
    falling one the other way. itail_ma is the current at the nearest code, itail_untrimmed_ma the
    current at code 8, 8 mA (1 + slope (8 - offset)): 9.992 mA for a rising slope from -0.3."""
    cells = SLICE if offset == 8 else standin(SLICE, tmp_path, f"4m * (1 + {slope} * ({CODE} - {offset}))")
    got = run_bench("trim.sp", tmp_path, cells)
    assert got["trim_code"] == nearest
    assert got["itail_ma"] == pytest.approx(8 * (1 + slope * (nearest - offset)), rel=1e-6)
    assert got["itail_untrimmed_ma"] == pytest.approx(8 * (1 + slope * (8 - offset)), rel=1e-6)


# Codes 8 and 9 draw the same 8 mA; every other code lies 3% a code further off
PLATEAU = f"4m * (1 + 0.03 * (floor({CODE} + 0.5) - 8 - u(floor({CODE} + 0.5) - 8.5)))"


def test_tie_picks_the_lower_code(tmp_path):
    """Codes 8 and 9 each draw 8 mA, a tie at 0% from itarget, and the search keeps code 8. A tie
    across itarget would not do: with currents exact to the bit, 2^-7 A +- 2^-12 A against an
    itarget of 2^-7 A, both rules below kept the lower code in a run on this machine, since the
    1 Tohm shunt on every node adds a current that moves with the drain's voltage."""
    got = run_bench("trim.sp", tmp_path, standin(SLICE, tmp_path, PLATEAU))
    assert got["trim_code"] == 8
    assert got["itail_ma"] == pytest.approx(8.0, rel=1e-6)


def test_tie_is_exact(tmp_path):
    """The same stand-in under a copy of the deck that keeps the later of two as near picks code 9,
    so the two misses are equal to the bit and the test above can tell the two rules apart."""
    got = run_bench("trim.sp", tmp_path, standin(SLICE, tmp_path, PLATEAU),
                    broken=[("  if miss[k] lt miss[trim_code]", "  if miss[k] le miss[trim_code]")])
    assert got["trim_code"] == 9


@pytest.mark.parametrize("corner, code, trimmed, untrimmed, held", [
    ("tt", 8, 8.0, 8.0, (6.928, 8.0, 9.568)), ("ss_hot", 3, 8.1328, 9.568, (5.8888, 6.8, 8.1328))])
def test_drift_holds_the_start_up_code(tmp_path, corner, code, trimmed, untrimmed, held):
    """Review finding DR-5. The drains move 0.2%/K from 27 C, so the tail current at code n and
    temperature T is 8 mA (1 + 0.03 (n - 8)) (1 + 0.002 (T - 27)). At tt the search runs at 27 C and
    finds code 8; held at -40, 27 and 125 C it draws 8 mA times 0.866, 1 and 1.196. At ss_hot it
    runs at 125 C, where code 3 draws 8 mA x 0.85 x 1.196 = 8.133 mA (1.7% off) and code 2
    7.846 mA (1.9% off); code 3 held draws 6.8 mA times 0.866, 1 and 1.196. itail_untrimmed_ma is
    code 8 at the search's temperature: 8 mA at tt, 9.568 mA at ss_hot."""
    text = bench_text("trim.sp", standin(SLICE, tmp_path, factor=WARMS), corner)
    code_run, log = kit.run_ngspice(text, tmp_path)
    assert code_run == 0 and "rror" not in log, log[-3000:]
    got = kit.values(log)
    assert got["trim_code"] == code
    assert got["itail_ma"] == pytest.approx(trimmed, rel=1e-6)
    assert got["itail_untrimmed_ma"] == pytest.approx(untrimmed, rel=1e-6)
    drift = [float(value) for value in re.findall(r"(?m)^itail_drift_ma = (\S+)", log)]
    assert drift == pytest.approx(list(held), rel=1e-6)


# The guard against an operating point that moved after the search

def base_standin(bench):
    return STARTUP if bench == "startup.sp" else SLICE


# A figure or a file that each bench writes only after the guard
AFTER_GUARD = {"trim.sp": "itail_drift_ma", "startup.sp": "t_settle_us", "psr.sp": "itail_sens_pct_per_v",
               "sp.sp": "sp_gain.s2p", "pwr.sp": "pwr.raw"}


@pytest.mark.parametrize("bench", SEARCHING)
def test_code_changed_after_the_search_stops_the_run(tmp_path, bench):
    """Review finding S-5: a copy of the deck sets code 3 right after the search's code 8, so the
    op draws 8 mA (1 - 5 x 0.03) = 6.8 mA, 15% below the search's 8 mA."""
    got = run_failing(bench, tmp_path, base_standin(bench), MOVED, after_set="alter Vcode dc = 3")
    assert got["iq_ma" if bench != "trim.sp" else "itail_ma"] == pytest.approx(6.8, rel=1e-6)
    assert AFTER_GUARD[bench] not in got and not (tmp_path / AFTER_GUARD[bench]).exists()


@pytest.mark.parametrize("temperature, moved_pct", [(31.5, 0.9), (32.5, 1.1), (22.5, -0.9), (21.5, -1.1)])
@pytest.mark.parametrize("bench", SEARCHING)
def test_guard_limit_is_one_percent(tmp_path, bench, temperature, moved_pct):
    """The stand-in's drains move 0.2%/K from 27 C. A copy of the deck warms or cools the die right
    after the search's code is set, by 4.5 K for a move of 0.9% or by 5.5 K for 1.1%, from the
    search's 8 mA: 0.9% runs on, 1.1% stops the run."""
    cells = standin(base_standin(bench), tmp_path, factor=WARMS)
    printed = "iq_ma" if bench != "trim.sp" else "itail_ma"
    if abs(moved_pct) < 1:
        got = run_bench(bench, tmp_path, cells, after_set=f"option temp = {temperature}")
        assert AFTER_GUARD[bench] in got or (tmp_path / AFTER_GUARD[bench]).exists()
    else:
        got = run_failing(bench, tmp_path, cells, MOVED, after_set=f"option temp = {temperature}")
    assert got[printed] == pytest.approx(8 * (1 + moved_pct / 100), rel=1e-6)


# The startup bench

def tau_settle_us(tau_us, within=0.02, level=1.0):
    """By hand, the time from VDD at 90% of the 1 us ramp until a current that follows an RC of
    TAU_US from the ramp, times LEVEL, stays within WITHIN of the op's: after the ramp the RC lags
    vdd by (tau / T) (1 - exp(-T / tau)) exp(-(t - T) / tau) of it."""
    lag = tau_us / RAMP_US * (1 - math.exp(-RAMP_US / tau_us))
    return RAMP_US + tau_us * math.log(lag / (1 - (1 - within) / level)) - 0.9 * RAMP_US


def test_startup_settles_by_hand(tmp_path):
    """tests/cases/startup_standin.spice, a reference that starts with a 5 us time constant: within
    2% from t = T + tau ln(tau (1 - exp(-T / tau)) / (0.02 T)) = 20.07 us for T = 1 us, which is
    19.17 us after VDD at 90%. During the 10 ms ramp it lags vdd by tau / t, within 2% from about
    250 us, long before VDD settles, so t_settle_slow_us is 0."""
    assert tau_settle_us(5.0) == pytest.approx(19.17, abs=0.005)
    got = run_bench("startup.sp", tmp_path, STARTUP)
    assert got["trim_code"] == 8 and got["iq_ma"] == pytest.approx(8.0, rel=1e-6)
    assert got["t_settle_us"] == pytest.approx(19.17, abs=0.05)
    assert got["t_settle_slow_us"] == 0


def test_reference_that_never_starts_fails(tmp_path):
    """Review finding DR-6: with 200 uF on the stand-in's run node its time constant is 1 s, so it
    carries about 0.01% of its current 100 us after the ramp, while its op carries all of it."""
    cells = standin(STARTUP, tmp_path, replace=[("Crun run vss 1n", "Crun run vss 200u")])
    code, log = kit.run_ngspice(bench_text("startup.sp", cells), tmp_path)
    got = kit.values(log)
    assert code != 0 and NEVER_SETTLES in log and NEVER_SETTLES_SLOW in log, log[-3000:]
    assert got["iq_ma"] == pytest.approx(8.0, rel=1e-6)
    assert "t_settle_us" not in got and "t_settle_slow_us" not in got


# A latch that only a fast ramp sets: Ckick carries ctl up with VDD against 10 Mohm when the ramp
# takes 1 us (100 us of time constant) and by 33 mV when it takes 10 ms; Bhold then holds it at
# VDD. With ctl low, the switch shorts run once VDD passes 2 V. In the dc and op analyses Vmode
# takes its dc value and Sset ties ctl to VDD; the transients take its 0 V.
FAST_ONLY = """Rrun vdd run 5k
Sstuck run vss vdd ctl stuck
.model stuck sw vt=1.5 vh=0.5 ron=1 roff=1e12
Ckick vdd ctl 10p
Rleak ctl vss 10meg
Bhold vss ctl i = v(ctl) > 1.5 ? 1e-5 * (v(vdd) - v(ctl)) : 0
Vmode mode vss dc 1 pwl(0 0 1 0)
Sset vdd ctl mode vss set
.model set sw vt=0.5 vh=0.1 ron=1 roff=1e12"""


def test_reference_that_starts_only_on_the_fast_ramp_fails(tmp_path):
    """Review finding R2-4: a stand-in that starts after the 1 us ramp and stays at zero after the
    10 ms ramp prints its fast time, then fails after the slow ramp."""
    cells = standin(STARTUP, tmp_path, replace=[("Rrun vdd run 5k", FAST_ONLY)])
    code, log = kit.run_ngspice(bench_text("startup.sp", cells), tmp_path)
    got = kit.values(log)
    assert code != 0 and NEVER_SETTLES_SLOW in log and NEVER_SETTLES not in log, log[-3000:]
    assert got["t_settle_us"] == pytest.approx(tau_settle_us(5.0), abs=0.05)
    assert "t_settle_slow_us" not in got


@pytest.mark.parametrize("drain_ma, fails", [(0, True), (1.96, True), (2.04, False)])
def test_op_must_carry_half_of_itarget(tmp_path, drain_ma, fails):
    """Review finding DR-6: a reference stuck at zero in the op would make zero its own settled
    value. Drains that draw nothing, or 1.96 mA each whatever the code (49% of itarget), stop the
    run; 2.04 mA each (51%) runs on and settles 19.17 us after VDD at 90%, as the band is relative."""
    cells = standin(STARTUP, tmp_path, f"{drain_ma}m * v(run) / max(v(vdd), 1m)")
    if fails:
        got = run_failing("startup.sp", tmp_path, cells,
                          "Error: the op at the trim code carries less than half of itarget")
        assert "t_settle_us" not in got
    else:
        got = run_bench("startup.sp", tmp_path, cells)
        assert got["t_settle_us"] == pytest.approx(19.17, abs=0.05)
    assert got["iq_ma"] == pytest.approx(2 * drain_ma, abs=1e-6)


@pytest.mark.parametrize("extra_pct", [1.9, 2.1])
def test_settled_band_is_two_percent(tmp_path, extra_pct):
    """The drains draw extra_pct more from 1 ns into each transient than in the op, so the current
    settles that far from its op value. At 1.9% it enters the band where 1.019 (1 - lag) = 0.98,
    lag = 0.0383, at 16.82 us, which is 15.92 us after VDD at 90%, and stays. At 2.1% it settles
    outside the band and the run fails. The extra follows a source at 0 V in the op and 1 V in the
    transient: a B-source's time would not do, as a dc sweep sets it to the sweep's last value."""
    cells = standin(STARTUP, tmp_path, factor=f" * (1 + {extra_pct / 100} * v(extra))",
                    replace=[("Crun run vss 1n", "Crun run vss 1n\nVextra extra vss dc 0 pwl(0 0 1n 1)")])
    if extra_pct < 2:
        assert tau_settle_us(5.0, level=1.019) == pytest.approx(15.92, abs=0.005)
        got = run_bench("startup.sp", tmp_path, cells)
        assert got["t_settle_us"] == pytest.approx(15.92, abs=0.05)
        assert got["t_settle_slow_us"] == 0
    else:
        got = run_failing("startup.sp", tmp_path, cells, NEVER_SETTLES)
        assert "t_settle_us" not in got
    assert got["iq_ma"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("capacitor, settle_us", [("3.8p", 0.05), ("3.4p", 0.0)])
def test_settled_before_ninety_percent_counts_as_zero(tmp_path, capacitor, settle_us):
    """A reference of 19 ns (5 kohm, 3.8 pF) lags the ramp by tau / t and enters the band at
    t = 50 tau = 0.95 us, 0.05 us after VDD at 90%. One of 17 ns enters at 0.85 us, before VDD
    reaches 90%, which counts as settled at once, 0 us, as the slow ramp counts it: signoff fails
    a figure that meets its lone max only by being negative."""
    cells = standin(STARTUP, tmp_path, replace=[("Crun run vss 1n", f"Crun run vss {capacitor}")])
    got = run_bench("startup.sp", tmp_path, cells)
    assert got["t_settle_us"] == pytest.approx(settle_us, abs=0.01)


# The psr bench

@pytest.mark.parametrize("corner, slope", [("tt", 0.05), ("tt", -0.05), ("ss_hot", 0.05)])
def test_supply_sensitivity_by_hand(tmp_path, corner, slope):
    """The drains draw 4 mA (1 + 0.03 (n - 8)) (1 + slope (v(vdd) - 3.3 V)), so the bench's central
    difference over vdd +- 0.1 V is 100 slope / (1 + slope (vdd - 3.3 V)) %/V: +5 and -5 %/V at tt,
    where a falling current gives a negative figure, and 5 / 0.99175 = 5.042 %/V at ss_hot's
    3.135 V, where code 8 draws 7.934 mA. iq_high is the current at vdd + 0.1 V: 8.04 mA, 7.96 mA
    and 8 mA x (1 - 0.05 x 0.065) = 7.974 mA."""
    vdd = kit.CORNERS[corner][4]
    cells = standin(SLICE, tmp_path, factor=f" * (1 + {slope} * (v(vdd) - 3.3))")
    got = run_bench("psr.sp", tmp_path, cells, corner=corner)
    assert got["trim_code"] == 8
    assert got["itail_sens_pct_per_v"] == pytest.approx(100 * slope / (1 + slope * (vdd - 3.3)), rel=1e-4)
    assert got["iq_high"] == pytest.approx(8 * (1 + slope * (vdd + 0.1 - 3.3)), rel=1e-6)


# Include files

@pytest.mark.parametrize("missing", ["trim_code.spice", "tanks.spice"])
@pytest.mark.parametrize("bench", SEARCHING)
def test_missing_include_file_is_an_error(tmp_path, bench, missing):
    """The code's decode and the tanks are the benches' own: without either the deck must not run."""
    (tmp_path / "root/benches").mkdir(parents=True)
    for name in (bench, "trim_code.spice", "tanks.spice"):
        if name != missing:
            shutil.copy(kit.ROOT / "benches" / name, tmp_path / "root/benches" / name)
    text = kit.bench_deck(bench, "tt", root=tmp_path / "root", cells=SLICE)
    code, log = kit.run_ngspice(text, tmp_path / "run")
    assert code != 0
    assert "Could not find include file" in log and missing in log


# The fault startup_removed on the schematic

def test_startup_removed_never_starts(tmp_path):
    """The own check behind signoff/pending's 'tool:' row of the fault: signoff counts the fault's
    runs, which print no time, as no catch. Here the fault's patch takes ST out of a copy of the
    cells, and the startup bench at tt on the schematic stops with both ramps' error lines."""
    shutil.copytree(kit.ROOT / "cells", tmp_path / "cells")
    done = subprocess.run(["git", "apply", "--include=cells/bias_ref.spice",
                           str(kit.ROOT / "tests/faults/startup_removed.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "\nXST " not in (tmp_path / "cells/bias_ref.spice").read_text()
    code, log = kit.run_ngspice(bench_text("startup.sp", tmp_path / "cells/driver_slice.spice"), tmp_path / "run")
    got = kit.values(log)
    assert code != 0 and NEVER_SETTLES in log and NEVER_SETTLES_SLOW in log, log[-3000:]
    assert "t_settle_us" not in got and "t_settle_slow_us" not in got
