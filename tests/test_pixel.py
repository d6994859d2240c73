from pathlib import Path

import pytest

PIXEL = Path(__file__).resolve().parents[1] / "cells" / "pixel.spice"
DEVICE_LETTERS = set("CDJKLMQRX")


class NetlistError(RuntimeError):
    pass


def devices(path, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    found, inside = None, False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{path}: .subckt {fields[1]} opens inside another subcircuit")
            inside = len(fields) > 1 and fields[1] == name
            if inside:
                if found is not None:
                    raise NetlistError(f"{path}: two subcircuits named {name}")
                found = []
        elif keyword == ".ends":
            inside = False
        elif inside:
            if fields[0][0].upper() not in DEVICE_LETTERS:
                raise NetlistError(f"{path}: {line!r} in {name} is not a device")
            found.append(fields)
    if inside:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return found


def transistors(found):
    return [fields[0] for fields in found if any(field.startswith("sky130_fd_pr__") and "fet" in field for field in fields)]


def test_pixel_has_three_transistors_and_nothing_else():
    found = devices(PIXEL, "pixel")
    assert len(found) == 3, [fields[0] for fields in found]
    assert len(transistors(found)) == 3


def test_a_compensated_reset_counts_four(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        ".subckt pixel VDD VSS BUS FG VRST RST RST_B SEL_B\n"
        "XSENSE DRAIN FG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n"
        "XSELECT BUS SEL_B DRAIN VDD sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2\n"
        "XRESETN FG RST VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "XRESETP FG RST_B VRST VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15\n.ends\n")
    assert transistors(devices(netlist, "pixel")) == ["XSENSE", "XSELECT", "XRESETN", "XRESETP"]


def test_counts_devices_and_joins_continuations(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        "* title\n.subckt other A B\nR1 A B 1k\n.ends\n"
        ".subckt pixel A B\n* a comment\nXONE A B\n+ C sky130_fd_pr__nfet_01v8 w=1\nC1 A B 1f\n.ends\n")
    found = devices(netlist, "pixel")
    assert [fields[0] for fields in found] == ["XONE", "C1"]
    assert found[0][-2:] == ["sky130_fd_pr__nfet_01v8", "w=1"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        devices(tmp_path / "none.spice", "pixel")


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(NetlistError):
        devices(netlist, "pixel")


def test_unterminated_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pixel A B\nR1 A B 1k\n")
    with pytest.raises(NetlistError):
        devices(netlist, "pixel")


def test_garbled_line_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pixel A B\nR1 A B 1k\n%% not spice\n.ends\n")
    with pytest.raises(NetlistError):
        devices(netlist, "pixel")
