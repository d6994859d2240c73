"""Small helpers to run ngspice in batch mode and read its printed tables."""

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


class SpiceError(RuntimeError):
    pass


def run(deck_text, folder, name):
    """Write a deck into folder, run ngspice on it and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log and "simulation(s) aborted" in log:
        raise SpiceError(f"ngspice failed on {deck}: see {folder / (name + '.log')}")
    return log

