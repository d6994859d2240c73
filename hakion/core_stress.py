"""Core with the drawn stress: conveyor bus error and transconductor input offset.

Each drawn finger of the conveyor and the memory becomes its own device with the sa and sb
read from build/layout/core.gds, under the kit's models at the run's corner. The same
netlist without sa and sb (the kit's stress model off) is run as the reference.
"""

import json
import os
import re
import sys
from pathlib import Path

from . import spice
from .post import BenchDataError, read_table

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("conveyor", "memory")
REGION_UM = 0.29
BUS_SWEEP = (4e-6, 11e-6, 0.1e-6)
SENSE_SWEEP = (0.885, 0.915, 0.1e-3)
# C and VREST as benches/core_stimulus.inc holds them
VREST = 0.9


class StressBenchError(RuntimeError):
    pass


# netlist

def split_cell(text, cell, stress, ports=()):
    """The cell's subcircuit with each listed device split into its drawn fingers.

    stress maps "cell.DEVICE" to a list of (sa, sb) in um, one a finger, or None a finger
    to leave the kit's stress model off. ports are added to the subcircuit's own.
    """
    out, inside, done = [], False, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            if inside:
                line = " ".join(words + list(ports))
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].upper().startswith("X") and f"{cell}.{words[0].upper()}" in stress:
            name = words[0].upper()
            fingers = stress[f"{cell}.{name}"]
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
            try:
                w, nf = float(params["w"]), int(params.get("nf", 1))
                count = nf * int(params.get("m", 1))
            except (KeyError, ValueError):
                raise StressBenchError(f"{cell}: {name} has no readable w, nf or m") from None
            if len(fingers) != count:
                raise StressBenchError(f"{cell}: {name} has {count} fingers in the schematic, {len(fingers)} drawn")
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            head = " ".join(words[1:model + 1])
            width = w / nf
            area, perimeter = width * REGION_UM, 2 * (width + REGION_UM)
            for index, finger in enumerate(fingers):
                sizes = f"w={width:g} l={params['l']} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
                stressed = "" if finger is None else f" sa={finger[0]:g} sb={finger[1]:g}"
                out.append(f"{name}_F{index} {head} {sizes} nf=1 m=1{stressed}")
            done.add(f"{cell}.{name}")
            continue
        out.append(line)
    missing = {name for name in stress if name.startswith(cell + ".")} - done
    if missing:
        raise StressBenchError(f"{cell}: drawn fingers of {', '.join(sorted(missing))} match no device")
    return "\n".join(out) + "\n"


def netlist(stress, stressed=True):
    used = stress if stressed else {name: [None] * len(values) for name, values in stress.items()}
    texts = []
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.exists():
            raise StressBenchError(f"no {path}")
        texts.append(split_cell(path.read_text(), cell, used, ("OUT", "LEFT") if cell == "memory" else ()))
    return "".join(texts)


# measurements

def bus_error_mv(bus, vd):
    """Largest |BUS - VD| over the sweep, in mV."""
    if not bus or len(bus) != len(vd):
        raise BenchDataError(f"{len(bus)} bus and {len(vd)} VD points")
    return 1000 * max(abs(b - v) for b, v in zip(bus, vd))


def zero_crossing(x, y):
    """x where y crosses zero once, by linear interpolation between the points either side."""
    if len(x) != len(y) or len(x) < 2:
        raise BenchDataError(f"{len(x)} and {len(y)} points")
    crossings = []
    for index in range(len(x) - 1):
        y0, y1 = y[index], y[index + 1]
        if y0 == 0:
            crossings.append(x[index])
        elif y0 * y1 < 0:
            crossings.append(x[index] + (x[index + 1] - x[index]) * y0 / (y0 - y1))
    if y[-1] == 0:
        crossings.append(x[-1])
    if len(crossings) != 1:
        raise BenchDataError(f"{len(crossings)} zero crossings in the sweep, expected one")
    return crossings[0]


# deck

def deck(header, cells, stimulus=ROOT / "benches" / "core_stimulus.inc"):
    start, stop, step = BUS_SWEEP
    low, high, sense_step = SENSE_SWEEP
    return f"""* core with the drawn stress: bus error and transconductor offset
.include {header}
.include {cells}
.option reltol=1e-4

.include {stimulus}

XCONVEYOR VDD VSS BUS VD M NB PB PD PD_B conveyor
XMEMORY VDD VSS M C VREST AZ AZ_B NB NC PD PD_B VSS OUT LEFT memory

* The transconductor's output is held at its diode's level, so the probe reads the output
* current that the input difference must null.
EOUT HELD 0 LEFT 0 1
VPROBE HELD OUT 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IPIX {start:g} {stop:g} {step:g}
wrdata bus.txt v(bus) v(vd)
alter VAZB dc = 0
dc VC {low:g} {high:g} {sense_step:g}
wrdata sense.txt i(vprobe)
.endc
.end
"""


def run(folder, header, stress, stressed):
    name = "stress" if stressed else "plain"
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "cells.spice").write_text(netlist(stress, stressed))
    try:
        spice.run(deck(header, "cells.spice"), work, "core_stress")
    except spice.SpiceError as error:
        raise StressBenchError(str(error)) from None
    bus = read_table(work / "bus.txt")
    sense = read_table(work / "sense.txt")
    for table, names in ((bus, ("bus", "vd")), (sense, ("vprobe",))):
        for column in names:
            if column not in table:
                raise BenchDataError(f"no {column} in the run's tables ({', '.join(table)})")
    scale = next(iter(sense))
    offset = zero_crossing(sense[scale], sense["vprobe"]) - VREST
    return bus_error_mv(bus["bus"], bus["vd"]), 1000 * offset


def main():
    folder, header = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_HEADER")
    if not folder or not header:
        sys.exit("core_stress: run through signoff (signoff sim signoff/hakion.toml core_stress), "
                 "which sets $SIGNOFF_DIR and $SIGNOFF_HEADER")
    table = ROOT / "build" / "layout" / "core.gds"
    sys.path.insert(0, str(ROOT / "layout"))
    import stress as drawn
    try:
        fingers = json.loads(table.with_name("core_fingers.json").read_text())
        values = drawn.measure(table, fingers)
        figures = {}
        for stressed, suffix in ((True, ""), (False, "_plain")):
            bus, offset = run(Path(folder), header, values, stressed)
            figures[f"bus_error{suffix}_mv"] = bus
            figures[f"sense_offset{suffix}_mv"] = abs(offset)
            figures[f"sense_offset_signed{suffix}_mv"] = offset
    except (OSError, ValueError, drawn.StressError, StressBenchError, BenchDataError) as error:
        sys.exit(f"core_stress: {error} (make layout draws build/layout/core.gds)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
