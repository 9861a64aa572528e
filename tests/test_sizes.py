"""cells/sizes.tcl and the netlists in cells/ carry the same sizes, and transistors are written as drawn."""
import re

import pytest

import kit


def read_sizes():
    text = (kit.ROOT / "cells/sizes.tcl").read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^set (\w+) (\S+)\s*$", text)}


def read_instances(names=("drv_core", "drv_io", "replica")):
    """{instance name: {parameter: value in um or a count}} of the cell netlists NAMES."""
    found = {}
    for path in (kit.ROOT / "cells" / f"{name}.spice" for name in names):
        for line in path.read_text().split("\n"):
            if line[:1].upper() == "X":
                params = dict(re.findall(r"(\w+)=(\S+)", line))
                found[line.split()[0].upper()] = {key: float(value.rstrip("u")) for key, value in params.items()}
    return found


SIZES = read_sizes()
INSTANCES = read_instances()

MOS = [("XM1", "m1"), ("XM2", "m1"), ("XM3", "m3"), ("XM4", "m3")]
SQUARES = [("XCN1", "cn"), ("XCN2", "cn"), ("XCS1", "cs"), ("XCS2", "cs"), ("XC11", "c1"), ("XC12", "c1"),
           ("XCB1", "cb"), ("XCB2", "cb")]
RESISTORS = [("XRS1", "rs"), ("XRS2", "rs"), ("XRB1", "rb"), ("XRB2", "rb"), ("XRCM", "rcm"), ("XRT1", "rt"),
             ("XRT2", "rt"), ("XRDT", "rdt"), ("XRDB", "rdb"), ("XRC1", "rc"), ("XRC2", "rc"), ("XRF", "rf")]


@pytest.mark.parametrize("name, key", MOS)
def test_transistors(name, key):
    """N fingers are N instances of one finger (ng=1 m=N): the kit's model adds its gate contact
    resistance once per instance, so one instance of N fingers would carry it N times too much."""
    device = INSTANCES[name]
    assert device["ng"] == 1
    assert device["m"] == SIZES[f"{key}_nf"]
    assert device["w"] == pytest.approx(SIZES[f"{key}_wf"])
    assert device["l"] == pytest.approx(SIZES[f"{key}_l"])


def test_cascodes_at_rated_length():
    assert SIZES["m3_l"] >= 0.6


def test_replica_is_one_finger_of_m1_under_one_of_m3():
    for name, key in (("XMR", "m1"), ("XMRC", "m3")):
        replica = INSTANCES[name]
        assert replica["w"] == pytest.approx(SIZES[f"{key}_wf"])
        assert replica["l"] == pytest.approx(SIZES[f"{key}_l"])
        assert replica["ng"] == 1
        assert replica["m"] == SIZES["rep_nf"]


def test_follower():
    follower = INSTANCES["XMF"]
    assert (follower["w"], follower["l"], follower["ng"], follower["m"]) == pytest.approx((SIZES["mf_w"], SIZES["mf_l"], 1, 1))


def test_decoupling_capacitor():
    assert INSTANCES["XCD"]["w"] == pytest.approx(SIZES["cd_w"])
    assert INSTANCES["XCD"]["l"] == pytest.approx(SIZES["cd_l"])


@pytest.mark.parametrize("name, key", SQUARES)
def test_capacitors(name, key):
    assert INSTANCES[name]["w"] == pytest.approx(SIZES[f"{key}_side"])
    assert INSTANCES[name]["l"] == pytest.approx(SIZES[f"{key}_side"])


@pytest.mark.parametrize("name, key", RESISTORS)
def test_resistors(name, key):
    assert INSTANCES[name]["w"] == pytest.approx(SIZES[f"{key}_w"])
    assert INSTANCES[name]["l"] == pytest.approx(SIZES[f"{key}_l"])


def test_every_instance_is_sized_here():
    named = {name for name, _ in MOS + SQUARES + RESISTORS} | {"XMR", "XMRC", "XMF", "XCD"}
    devices = {name for name, params in INSTANCES.items() if params}
    assert devices == named


BIAS_SIZES = {name: float(value) for name, value in
              re.findall(r"(?m)^set (\w+) (\S+)\s*$", (kit.ROOT / "cells/bias_sizes.tcl").read_text())}
BIAS = read_instances(("bias_ref",))


@pytest.mark.parametrize("name, width, count, length", [
    ("XMM", "out_wf", "master_nf", "out_l"), ("XMO", "out_wf", "out_nf", "out_l"),
    ("XMN1", "ref_wf", "mn1_nf", "mn1_l"), ("XMP1", "ref_wf", "mp_nf", "mp_l"),
    ("XLN", "leak_w", "leak_nf", "leak_l"), ("XLP", "leak_w", "leak_nf", "leak_l"),
])
def test_reference_follows_its_sizes(name, width, count, length):
    """The reference's netlist and cells/bias_sizes.tcl, which its layout reads, carry one sizing."""
    device = BIAS[name]
    assert (device["w"], device["ng"], device["m"], device["l"]) == pytest.approx(
        (BIAS_SIZES[width], 1, BIAS_SIZES[count], BIAS_SIZES[length]))


def test_reference_core_and_trim_groups():
    """Each bit's group is one device, its width its count of units, and its switch alike; MS and the
    base group are trim_segments devices that add up to their counts, each 32 um wide at most."""
    assert BIAS["XMN2"]["m"] == BIAS_SIZES["ref_k"] * BIAS_SIZES["mn1_nf"]
    unit, switch, length = BIAS_SIZES["unit_w"], BIAS_SIZES["switch_w"], BIAS_SIZES["unit_l"]
    for bit in range(4):
        assert (BIAS[f"XMT{bit}"]["w"], BIAS[f"XMT{bit}"]["l"], BIAS[f"XMT{bit}"]["m"]) == pytest.approx(
            (2 ** bit * unit, length, 1))
        assert (BIAS[f"XWT{bit}"]["w"], BIAS[f"XWT{bit}"]["l"], BIAS[f"XWT{bit}"]["m"]) == pytest.approx(
            (2 ** bit * switch, BIAS_SIZES["switch_l"], 1))

    segments = int(BIAS_SIZES["trim_segments"])
    assert segments >= 1
    assert (BIAS["XMS"]["w"] * BIAS["XMS"]["m"], BIAS["XMS"]["l"], BIAS["XMS"]["m"]) == pytest.approx(
        (BIAS_SIZES["sum_units"] * unit, length, segments))
    base = [name for name in BIAS if re.fullmatch(r"XMT_\d+", name)]
    switches = [name for name in BIAS if re.fullmatch(r"XWT_\d+", name)]
    assert len(base) == len(switches) == segments
    assert sum(BIAS[name]["w"] * BIAS[name]["m"] for name in base) == pytest.approx(BIAS_SIZES["trim_base"] * unit)
    assert sum(BIAS[name]["w"] * BIAS[name]["m"] for name in switches) == pytest.approx(
        BIAS_SIZES["trim_base"] * switch)
    assert all(BIAS[name]["l"] == length for name in base)
    assert max(BIAS[name]["w"] for name in [*base, *switches, "XMS"]) <= 32.0

    assert sum(1 for name in BIAS if name.startswith("XR2_")) == BIAS_SIZES["r2_units"]
    assert sum(1 for name in BIAS if name.startswith("XRS_")) == BIAS_SIZES["rs_units"]
