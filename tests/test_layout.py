import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import core  # noqa: E402

CELL = """* cell
.subckt cell A B VSS
* a comment line with w=9
XONE A B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 m=1
XTWO A B VSS VSS sky130_fd_pr__nfet_01v8 w=2
+ l=2 m=4 mult=4
XCAP A B sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=1
.ends
"""


def test_sizes_read_from_the_cell(tmp_path):
    (tmp_path / "cell.spice").write_text(CELL)
    devices = core.read_cell(tmp_path / "cell.spice", "cell")
    assert (devices["XONE"].w, devices["XONE"].l, devices["XONE"].nf, devices["XONE"].m) == (8, 1, 2, 1)
    assert (devices["XTWO"].w, devices["XTWO"].l, devices["XTWO"].nf, devices["XTWO"].m) == (2, 2, 1, 4)
    assert devices["XCAP"].kind == "cap_mim_m3_1"


@pytest.mark.parametrize("line", [
    "XBAD A B VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=1",
    "XBAD A B VSS VSS sky130_fd_pr__nfet_01v8 l=1",
    "XBAD A B VSS VSS sky130_fd_pr__nfet_01v8 w=wide l=1",
    "XBAD A B VSS sky130_fd_pr__nfet_01v8 w=1 l=1",
    "XBAD A B VSS VSS inverter",
])
def test_a_device_that_is_not_drawn_or_has_no_size_fails(tmp_path, line):
    (tmp_path / "cell.spice").write_text(CELL.replace(".ends", line + "\n.ends"))
    with pytest.raises(ValueError, match="XBAD"):
        core.read_cell(tmp_path / "cell.spice", "cell")


def test_orders():
    assert core.matched_order(1) == [0, 1]
    assert core.matched_order(2) == [0, 1, 1, 0]
    assert core.matched_order(4) == [0, 1, 1, 0, 0, 1, 1, 0]
    with pytest.raises(ValueError):
        core.matched_order(3)
    assert core.ratio_order(2, 4) == [1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 1, 1]


def test_the_core_draws_from_the_cells():
    layout = core.draw()
    names = {finger["device"] for finger in layout.fingers}
    assert {"conveyor.XPAIRBUS", "conveyor.XPAIRVD", "memory.XSENSEC", "memory.XSTORE"} <= names


PAIR = """* pair
.subckt pair A B T IN VSS
XONE A IN T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 m=1
XTWO B IN T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 m=1
{dummies}.ends
"""


def pair_table(tmp_path, monkeypatch, dummies):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "pair.spice").write_text(PAIR.format(dummies=dummies))
    monkeypatch.setattr(core, "PORTS", ["A", "B", "T", "IN", "VSS"])
    monkeypatch.setattr(core, "ROOT", tmp_path)
    table = core.Table("pair")
    return table, core.pair_strip(table, "XONE", "XTWO", "VSS")


def test_the_pair_is_abba_with_its_dummies_listed(tmp_path, monkeypatch):
    table, strip = pair_table(tmp_path, monkeypatch, "XENDONE A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2\n")
    assert [finger.device for finger in strip.fingers] == [None, None, "pair.XONE", "pair.XTWO", "pair.XTWO",
                                                           "pair.XONE", None, None]
    assert strip.regions == ["VSS", "VSS", "A", "T", "B", "T", "A", "VSS", "VSS"]
    table.check_dummies([strip])


def test_an_unlisted_or_wrong_dummy_fails(tmp_path, monkeypatch):
    table, strip = pair_table(tmp_path, monkeypatch, "")
    with pytest.raises(ValueError, match="XEND... A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1"):
        table.check_dummies([strip])


def test_a_wrongly_sized_dummy_fails(tmp_path, monkeypatch):
    table, strip = pair_table(tmp_path, monkeypatch, "XENDONE A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2\n")
    with pytest.raises(ValueError, match="dummies differ"):
        table.check_dummies([strip])
