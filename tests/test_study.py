"""The large-signal study: its make target's refusals, and its candidates' pins."""
import re
import subprocess

import pytest

import kit

CANDIDATES = sorted(path.parent.name for path in (kit.ROOT / "study/large_signal").glob("*/driver_slice.spice"))


def ports(path):
    """The port list of the subcircuit driver_slice in the netlist at PATH."""
    found = re.findall(r"(?im)^\.subckt\s+driver_slice\s+(.*)$", path.read_text())
    assert len(found) == 1, path
    return found[0].split()


def make_study(candidate, corner):
    done = subprocess.run(["make", "--no-print-directory", "study", f"CANDIDATE={candidate}", f"CORNER={corner}"],
                          cwd=kit.ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_there_are_three_candidates_or_more():
    assert len(CANDIDATES) >= 3, CANDIDATES


SLICE_PINS = ports(kit.ROOT / "cells/driver_slice.spice")
FIRST_PINS = "vdd vss inp inn outp outn rfp rfn ibias".split()
IBIAS_PINS = "vdd vss rfinp rfinn inp inn inc outp outn rfp rfn ibias".split()
EARLIER = [name for name in CANDIDATES
           if ports(kit.ROOT / "study/large_signal" / name / "driver_slice.spice") == FIRST_PINS]


def test_no_candidate_has_the_slice_pins():
    """The benches drive the trim pins, which came after every candidate: six have the first
    slice's pins and the chosen one, captap, has the ibias port."""
    assert "trim0" in SLICE_PINS and "ibias" not in SLICE_PINS
    assert len(EARLIER) == 6 and sorted(EARLIER + ["captap"]) == CANDIDATES


def test_the_chosen_candidate_is_refused_with_its_commit():
    """captap has the slice's pins from before the trim pins; the benches of commit c1b708a were the
    last to drive its ibias port."""
    assert ports(kit.ROOT / "study/large_signal/captap/driver_slice.spice") == IBIAS_PINS
    code, out, err = make_study("captap", "tt")
    assert code != 0 and out == ""
    assert len(err.strip().split("\n")) == 1
    assert "candidate 'captap' has the ibias port of the slice before the trim pins" in err
    assert "commit c1b708a" in err and "81539cc" not in err


@pytest.mark.parametrize("candidate", EARLIER)
def test_earlier_candidates_are_refused_with_their_commit(candidate):
    """The earlier candidates have the first slice's pins, which the benches no longer drive; their
    recorded figures came from the benches of commit 81539cc."""
    code, out, err = make_study(candidate, "tt")
    assert code != 0 and out == ""
    assert len(err.strip().split("\n")) == 1
    assert f"candidate '{candidate}' has the first slice's pins" in err and "commit 81539cc" in err


def study_copy(folder, pins):
    """FOLDER holding the Makefile, the slice's top netlist and one candidate, odd, whose top has
    PINS, for make's checks, which read nothing else."""
    for name in ("Makefile", "requirements.txt", "cells/driver_slice.spice"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text((kit.ROOT / name).read_text())
    candidate = folder / "study/large_signal/odd/driver_slice.spice"
    candidate.parent.mkdir(parents=True)
    candidate.write_text(f".subckt driver_slice {' '.join(pins)}\n.ends driver_slice\n")
    return folder


@pytest.mark.parametrize("pins, runs", [(SLICE_PINS, True), (SLICE_PINS[:-1], False),
                                        (SLICE_PINS[:-1] + ["trim4"], False)])
def test_only_the_slice_pins_pass(tmp_path, pins, runs):
    """A candidate with the slice's pins passes make's checks (make -n then only prints the run); one
    pin short, or one pin renamed, is refused with one line that names no commit."""
    folder = study_copy(tmp_path, pins)
    done = subprocess.run(["make", "-n", "--no-print-directory", "study", "CANDIDATE=odd", "CORNER=tt"],
                          cwd=folder, capture_output=True, text=True)
    if runs:
        assert done.returncode == 0, done.stderr
        assert "study/large_signal/run.py odd tt" in done.stdout
    else:
        assert done.returncode != 0 and done.stdout == ""
        assert len(done.stderr.strip().split("\n")) == 1
        says = "candidate 'odd' has pins that neither the slice nor the benches of any earlier commit drive"
        assert says in done.stderr


def test_unknown_candidate_fails_with_one_line():
    code, out, err = make_study("nosuch", "tt")
    assert code != 0 and out == ""
    assert len(err.strip().split("\n")) == 1 and "unknown candidate 'nosuch'" in err


def test_unknown_corner_fails_with_one_line():
    code, out, err = make_study(CANDIDATES[0], "warm")
    assert code != 0 and out == ""
    assert len(err.strip().split("\n")) == 1 and "unknown corner 'warm'" in err
