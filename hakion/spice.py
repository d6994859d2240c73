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


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into a list of rows of the named columns.

    wrdata writes a scale column before every vector, so a file of n vectors
    has 2n numbers a line.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no data file {path}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(columns):
            raise SpiceError(f"{path}: expected {2 * len(columns)} numbers, got {len(fields)}")
        values = [float(x) for x in fields]
        rows.append({"scale": values[0], **{c: values[2 * i + 1] for i, c in enumerate(columns)}})
    if not rows:
        raise SpiceError(f"{path} holds no data")
    return rows
