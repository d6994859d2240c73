"""Prepare Magic's LVS netlist of the core for netgen against cells/core.spice."""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet\S*\s")


def main(source, target):
    kept, dropped = [], 0
    for line in open(source):
        match = MOS.match(line)
        if match and len(set(match.group(2, 3, 4, 5))) == 1:
            # a dummy with every terminal on one rail is no device of the schematic
            dropped += 1
            continue
        # Magic names the fixed-width resistor by its width, the schematic uses the general one.
        line = re.sub(r"sky130_fd_pr__res_high_po_0p35 ", "sky130_fd_pr__res_high_po w=0.35 ", line)
        kept.append(line)
    with open(target, "w") as out:
        out.writelines(kept)
    print(f"{dropped} dummies dropped")


if __name__ == "__main__":
    main(*sys.argv[1:])
