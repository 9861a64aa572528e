"""Runs a deck in ngspice with the kit's models, as signoff's header gives them, for the tests."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
# The run of `signoff run signoff/driver.toml` that make test has just made
SIGNOFF_RUN = ROOT / "build/signoff/driver"
CORNERS = {  # process, res, cap, temp, vdd: the specification's three corners
    "tt": ("tt", "typ", "typ", 27, 3.3),
    "ss_hot": ("ss", "wcs", "wcs", 125, 3.135),
    "ff_cold": ("ff", "bcs", "bcs", -40, 3.465),
}


def model_lines(corner):
    process, res, cap, temp, vdd = CORNERS[corner]
    return [f".lib {MODELS}/cornerMOShv.lib mos_{process}", f".lib {MODELS}/cornerRES.lib res_{res}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}", f".temp {temp}"]


def prepare_run(deck_text, folder):
    """FOLDER with DECK_TEXT as deck.sp and the kit's ngspice start-up file beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck_text)
    return folder


def ngspice_env():
    return dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")


def run_ngspice(deck_text, folder):
    """Run DECK_TEXT in ngspice in FOLDER; (exit status, log)."""
    folder = prepare_run(deck_text, folder)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=ngspice_env(), capture_output=True,
                          text=True)
    return done.returncode, done.stdout + done.stderr


def bench_deck(bench, corner, root=ROOT, cells=ROOT / "cells/driver_slice.spice", extra=()):
    """A bench deck as signoff builds it: title, models, cells, the bench's body, the corner's vdd, .end."""
    process, res, cap, temp, vdd = CORNERS[corner]
    lines = (root / "benches" / bench).read_text().replace("$ROOT", str(root)).split("\n")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], *model_lines(corner), f".include {cells}", *body, f".param vdd={vdd}",
                      *extra, ".end", ""])


def values(log):
    """The 'name = number' lines of a log, as a dict of floats."""
    found = {}
    for line in log.split("\n"):
        words = line.split("=")
        if len(words) == 2 and words[0].strip().isidentifier():
            try:
                found[words[0].strip().lower()] = float(words[1].split()[0].split(",")[0])
            except (ValueError, IndexError):
                pass
    return found


def signoff_run(bench, corner, files=(), top=SIGNOFF_RUN):
    """The folder of signoff's run of BENCH at CORNER, holding its log and FILES; fails naming what
    is missing."""
    folder = top / "spec" / bench / corner
    for name in ("run.log", *files):
        if not (folder / name).is_file():
            raise AssertionError(f"signoff's {bench} run at {corner} has no {name} in {folder}: run signoff first")
    return folder
