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
                          cwd=kit.ROOT, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def test_there_are_three_candidates_or_more():
    assert len(CANDIDATES) >= 3, CANDIDATES


SLICE_PINS = ports(kit.ROOT / "cells/driver_slice.spice")
FIRST_PINS = "vdd vss inp inn outp outn rfp rfn ibias".split()
CURRENT = [name for name in CANDIDATES if ports(kit.ROOT / "study/large_signal" / name / "driver_slice.spice") == SLICE_PINS]
EARLIER = [name for name in CANDIDATES if name not in CURRENT]


def test_the_chosen_candidate_has_the_slice_pins():
    assert "captap" in CURRENT


@pytest.mark.parametrize("candidate", EARLIER)
def test_earlier_candidates_are_refused_with_their_commit(candidate):
    """The earlier candidates have the first slice's pins, which the benches no longer drive; their
    recorded figures came from the benches of commit 81539cc."""
    assert ports(kit.ROOT / "study/large_signal" / candidate / "driver_slice.spice") == FIRST_PINS
    code, out, err = make_study(candidate, "tt")
    assert code != 0 and out == ""
    assert len(err.strip().split("\n")) == 1
    assert f"candidate '{candidate}' has the first slice's pins" in err and "commit 81539cc" in err


def test_unknown_candidate_fails_with_one_line():
    code, out, err = make_study("nosuch", "tt")
    assert code != 0 and out == ""
    assert len(err.strip().split("\n")) == 1 and "unknown candidate 'nosuch'" in err


def test_unknown_corner_fails_with_one_line():
    code, out, err = make_study(CANDIDATES[0], "warm")
    assert code != 0 and out == ""
    assert len(err.strip().split("\n")) == 1 and "unknown corner 'warm'" in err
