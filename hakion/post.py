"""Post-processing of the transfer and wake benches.

Each bench writes a table with ngspice's wrdata (one scale column, vector
names on the first line) into $SIGNOFF_DIR; this module reads it and prints
the figures as "name = number".  A missing or garbled table is an error.
"""

import argparse
import bisect
import os
import sys
from pathlib import Path

from . import fit, wake

CODE_BITS = [f"code{k}" for k in range(7, -1, -1)]
PH_VALUES = [2 + 1.25 * k for k in range(9)]
LSB_AT_HOLD = 0.9e-6 / 32
SOLUTION_V_PER_PH = 0.0167
RESET_PH = 7.0
# The hold tracks the reference again in the cycle of VALID, so the held current is read in
# the first half of the last SAR cycle, while C is reset.
HOLD_READ_BEFORE_VALID = 62.5e-9
SETTLED_CODES = 3


class BenchDataError(RuntimeError):
    pass


class UnsettledError(BenchDataError):
    """The run is read, but its codes cannot give a wake-up time."""

    def __init__(self, message, count):
        super().__init__(message)
        self.count = count


def read_table(path):
    """Read a wrdata table with a header line into a dict of columns."""
    path = Path(path)
    if not path.exists():
        raise BenchDataError(f"no bench output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchDataError(f"{path} holds no data")
    names = [_short(name) for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BenchDataError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(x) for x in fields]
        except ValueError as error:
            raise BenchDataError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def _short(name):
    """v(code7) -> code7, i(vhold) -> vhold, time stays time."""
    name = name.lower()
    if "(" in name and name.endswith(")"):
        name = name[name.index("(") + 1:-1]
    return name.split("#")[0]


def need(columns, names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise BenchDataError(f"bench output lacks {', '.join(missing)}")


def strobes(columns, threshold):
    """(rising-edge time, middle row) of each VALID pulse; CODE is steady over the pulse."""
    need(columns, ["time", "valid"])
    times, valid = columns["time"], columns["valid"]
    found, start = [], None
    for index, value in enumerate(valid):
        if value > threshold and start is None:
            start = index
        elif value <= threshold and start is not None:
            found.append((times[start], (start + index - 1) // 2))
            start = None
    if start is not None:
        found.append((times[start], (start + len(valid) - 1) // 2))
    return found


def row_at(columns, time):
    """Last row at or before the given time."""
    row = bisect.bisect_right(columns["time"], time) - 1
    if row < 0:
        raise BenchDataError(f"no row at or before {time:.4g} s")
    return row


def code_at(columns, index, threshold):
    value = 0
    for name in CODE_BITS:
        value = 2 * value + (1 if columns[name][index] > threshold else 0)
    return value


def solution_ph(columns, indices):
    """pH of the solution at the given rows, from its level against the pH-7 reset."""
    need(columns, ["sol"])
    return [RESET_PH - columns["sol"][index] / SOLUTION_V_PER_PH for index in indices]


def transfer_points(columns, skip, inputs=None, count=len(PH_VALUES)):
    """(inputs, codes, held currents) of the conversions after the first `skip`; without
    inputs, the pH applied at each strobe is read from the solution's level."""
    need(columns, ["time", "valid", "vdd", "ihold"] + CODE_BITS)
    threshold = 0.5 * max(columns["vdd"])
    found = strobes(columns, threshold)
    if inputs is not None:
        count = len(inputs)
    if len(found) < skip + count:
        raise BenchDataError(f"{len(found)} VALID strobes, expected {skip + count}")
    found = found[skip:skip + count]
    if inputs is None:
        inputs = solution_ph(columns, [index for _, index in found])
        if len(set(round(value, 3) for value in inputs)) < count:
            raise BenchDataError(f"applied pH {inputs} repeat, so the solution did not step once a conversion")
    codes = [code_at(columns, index, threshold) for _, index in found]
    holds = [columns["ihold"][row_at(columns, time - HOLD_READ_BEFORE_VALID)] for time, _ in found]
    return inputs, codes, holds


def transfer(columns, skip, inputs=None, count=len(PH_VALUES)):
    inputs, codes, holds = transfer_points(columns, skip, inputs, count)
    unclipped = [code for code in codes if code not in (0, 255)]
    if len(set(unclipped)) < 3:
        raise BenchDataError(f"codes {codes} hold fewer than 3 distinct unclipped values, so no transfer was measured")
    figures = {
        "fit_error_lsb": fit.worst_error(inputs, codes),
        "hold_fit_error_pct": fit.share_of_span(inputs, holds),
        "clipped_codes": sum(1 for code in codes if code in (0, 255)),
        "code_slope_per_ph": fit.best_fit(inputs, codes)[0],
        "hold_span_ua": fit.span(holds) * 1e6,
    }
    for number, (code, ph) in enumerate(zip(codes, inputs), start=1):
        figures[f"code_{number}"] = code
        figures[f"ph_{number}"] = ph
    return figures


def wake_figures(columns, release):
    """Wake-up time from the codes strobed after release.

    The settled code is the mean of the last three codes, which must agree within one code and
    lie inside the range. A run that ends before that, or whose codes sit at a clipped end, cannot
    give the wake-up time and is refused.
    """
    need(columns, ["time", "valid", "vdd"] + CODE_BITS)
    threshold = 0.5 * max(columns["vdd"])
    found = [(t, code_at(columns, i, threshold)) for t, i in strobes(columns, threshold)]
    found = [(t, c) for t, c in found if t > release]
    if len(found) < SETTLED_CODES:
        raise UnsettledError(f"{len(found)} codes after release, at least {SETTLED_CODES} are needed", len(found))
    codes = [c for _, c in found]
    try:
        settled = wake.settled_code(codes, SETTLED_CODES)
    except ValueError as error:
        raise UnsettledError(f"codes {codes} after release: {error}; the run must go on longer", len(codes)) from None
    if settled <= 0.5 or settled >= 254.5:
        raise UnsettledError(f"codes {codes} settle at a clipped end, which cannot show settling", len(codes))
    return {"codes_after_release": len(found), "settled_code": settled, "last_code": codes[-1],
            "wake_us": wake.wake_time(release, found, count=SETTLED_CODES) * 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["transfer", "wake"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--skip", type=int, default=1, help="conversions before the first input")
    parser.add_argument("--release", type=float, default=None, help="PD release time in s")
    args = parser.parse_args(argv)
    try:
        columns = read_table(Path(args.dir) / f"{args.bench}.txt")
        if args.bench == "transfer":
            figures = transfer(columns, args.skip)
        else:
            if args.release is None:
                raise BenchDataError("wake needs --release")
            figures = wake_figures(columns, args.release)
    except UnsettledError as error:
        # The deck's own power and power-down figures stand; wake_us is left out, so the
        # wake-up row has no value and fails.
        print(f"hakion.post {args.bench}: {error}; no wake_us", file=sys.stderr)
        print("wake_settled = 0")
        print(f"codes_after_release = {error.count}")
        return 0
    except (BenchDataError, ValueError) as error:
        print(f"hakion.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
