"""One large-signal candidate through the sp and pwr benches on its schematic, at one corner."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STUDY = Path(__file__).resolve().parent
CORNERS = {"tt": 27, "ss_hot": 125, "ff_cold": -40}
SP_FIGURES = ("gain_db", "k_min", "mu_min", "kcm_min", "mucm_min", "trim_code")
PWR_FIGURES = ("op1db_dbm", "cin_change_pct", "ampm_deg", "vds_peak_v", "vdb_peak_v", "spur_dbc", "drain_eff_pct",
               "gain_expansion_db", "iq_ma", "itail_op1db_ma", "idd_small_ma", "idd_op1db_ma")

CONFIG = """# Written by study/large_signal/run.py for the candidate {name}; the study's own, not the sign-off.
include = "signoff/driver.limits.toml"
name = "study_{name}"

[[cell]]
name = "driver_slice"
layout = ""
schematic = "study/large_signal/{name}/driver_slice.spice"
ports = "{ports}"

[[bench]]
name = "sp"
deck = "build/study/{name}/sp.sp"
post = "venv/bin/python benches/post/sp.py"

[[bench]]
name = "pwr"
deck = "build/study/{name}/pwr.sp"
post = "venv/bin/python benches/post/pwr.py{stack}"
"""


def fail(message):
    print(f"make study: {message}", file=sys.stderr)
    sys.exit(1)


def ports(path):
    """The port list of the subcircuit driver_slice in the netlist at PATH."""
    return re.search(r"(?im)^\.subckt\s+driver_slice\s+(.*)$", path.read_text()).group(1).split()


def write_benches(name, out):
    """The project's sp and pwr decks with the candidate's tanks, and the config that runs them."""
    candidate = STUDY / name
    tanks = f"$ROOT/study/large_signal/{name}/tanks.spice"
    stack = candidate / "stack.txt"
    saves = ""
    if stack.is_file():
        nets = sorted({net for line in stack.read_text().split("\n") for net in line.split("#")[0].split()[1:]
                       if net != "vss"})
        saves = ".save " + " ".join(f"v({net})" for net in nets) + "\n"
    # A candidate whose gain lies below the specification's window compresses past the bench's
    # last drive level; its drive.spice extends the list, so that its stress can be measured.
    drive = candidate / "drive.spice"
    extension = drive.read_text() if drive.is_file() else ""
    for bench in ("sp", "pwr"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        if "$ROOT/benches/tanks.spice" not in text:
            fail(f"benches/{bench}.sp no longer includes $ROOT/benches/tanks.spice")
        text = text.replace("$ROOT/benches/tanks.spice", tanks)
        if bench == "pwr":
            text = text.replace("\n.control\n", f"\n{saves}{extension}.control\n", 1)
        (out / f"{bench}.sp").write_text(text)
    option = f" --stack study/large_signal/{name}/stack.txt" if stack.is_file() else ""
    (out / "driver.toml").write_text(CONFIG.format(name=name, stack=option,
                                                   ports=" ".join(ports(ROOT / "cells/driver_slice.spice"))))


def simulate(config, bench, corner, at=()):
    """What signoff sim prints; it exits 1 where a row is missed, which the figures then show."""
    command = ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner, *at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        fail(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return done.stdout + done.stderr


def figures_of(output, bench, corner):
    """{temperature: {name: value}} from the lines 'BENCH CORNER[ temp=T]: name=value, ...'."""
    found = {}
    for line in output.split("\n"):
        match = re.match(rf"^{bench} {corner}(?: temp=(-?[\d.]+))?: (.*)$", line.strip())
        if match:
            temp = float(match.group(1)) if match.group(1) else CORNERS[corner]
            found[temp] = {key: float(value) for key, value in re.findall(r"(\w+)=([-+\d.eE]+)", match.group(2))}
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidate")
    parser.add_argument("corner")
    args = parser.parse_args()
    if not (STUDY / args.candidate / "driver_slice.spice").is_file():
        fail(f"unknown candidate '{args.candidate}'")
    if args.corner not in CORNERS:
        fail(f"unknown corner '{args.corner}'")
    out = ROOT / "build/study" / args.candidate
    out.mkdir(parents=True, exist_ok=True)
    write_benches(args.candidate, out)
    config = out / "driver.toml"

    # K and mu at the three temperatures, gain at the corner's own
    sp = figures_of(simulate(config, "sp", args.corner, ["--at", "temp=-40,27,125"]), "sp", args.corner)
    pwr = figures_of(simulate(config, "pwr", args.corner), "pwr", args.corner)
    own = float(CORNERS[args.corner])
    if set(sp) != {-40.0, 27.0, 125.0} or own not in pwr:
        fail(f"the runs printed figures only for {sorted(sp)} and {sorted(pwr)}; see build/signoff/study_{args.candidate}.sim.*")
    for temp, run in sp.items():
        missing = [name for name in SP_FIGURES if name not in run]
        if missing:
            fail(f"the sp run at {temp:g} C printed no {', '.join(missing)}; see build/signoff/study_{args.candidate}.sim.sp")
    values = {"gain_db": sp[own]["gain_db"], "trim_code": sp[own]["trim_code"]}
    for name in ("k_min", "mu_min", "kcm_min", "mucm_min"):
        values[name] = min(run[name] for run in sp.values())
    for name in PWR_FIGURES:
        if name not in pwr[own]:
            fail(f"the pwr run printed no {name}; see build/signoff/study_{args.candidate}.sim.pwr")
        values[name] = pwr[own][name]
    lines = [f"{name} = {value:.6g}" for name, value in values.items()]
    # The post script's table of levels and its peak of each device, beside the figures
    post = ROOT / f"build/signoff/study_{args.candidate}.sim.pwr/spec/pwr/{args.corner}/post.log"
    table = [line for line in post.read_text().split("\n") if line.startswith("#")] if post.is_file() else []
    if not table:
        fail(f"{post} holds no table of levels")
    (out / f"{args.corner}.txt").write_text("\n".join(lines + table) + "\n")
    print(f"{args.candidate} at {args.corner} (K and mu: least over -40, 27 and 125 C)")
    print("\n".join(lines + table[:1]))


if __name__ == "__main__":
    main()
