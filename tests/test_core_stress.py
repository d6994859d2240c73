import json
import sys
from pathlib import Path

import gdstk
import pytest

from hakion import core_stress
from hakion.post import BenchDataError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import stress  # noqa: E402

CELL = """* pair
.subckt pair A B T VSS
XONE A IN T VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=2 m=1
XTWO B IN T VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=2 mult=2
.ends
"""


def test_split_gives_each_finger_its_own_stress():
    text = core_stress.split_cell(CELL, "pair", {"pair.XONE": [(1.5, 3.25), (3.25, 1.5)]}, ("X",))
    lines = text.splitlines()
    assert ".subckt pair A B T VSS X" in lines
    fingers = [line for line in lines if line.startswith("XONE_F")]
    assert len(fingers) == 2
    assert "w=4 l=1" in fingers[0] and "sa=1.5 sb=3.25" in fingers[0]
    assert "sa=3.25 sb=1.5" in fingers[1]
    assert "ad=1.16 " in fingers[0] and "nf=1 m=1" in fingers[0]
    assert any(line.startswith("XTWO ") for line in lines)


def test_split_counts_copies_and_leaves_stress_off_on_request():
    text = core_stress.split_cell(CELL, "pair", {"pair.XTWO": [None, None]})
    fingers = [line for line in text.splitlines() if line.startswith("XTWO_F")]
    assert len(fingers) == 2 and all("sa=" not in line and "w=2 l=2" in line for line in fingers)


def test_split_fails_on_a_finger_count_or_device_that_differs():
    with pytest.raises(core_stress.StressBenchError):
        core_stress.split_cell(CELL, "pair", {"pair.XONE": [(1, 1)]})
    with pytest.raises(core_stress.StressBenchError):
        core_stress.split_cell(CELL, "pair", {"pair.XTHREE": [(1, 1)]})


def test_bus_error_is_the_largest_difference_either_way():
    assert core_stress.bus_error_mv([1.5, 1.503, 1.498], [1.5, 1.5, 1.5]) == pytest.approx(3)
    assert core_stress.bus_error_mv([1.5, 1.497, 1.502], [1.5, 1.5, 1.5]) == pytest.approx(3)
    with pytest.raises(BenchDataError):
        core_stress.bus_error_mv([1.5], [1.5, 1.5])
    with pytest.raises(BenchDataError):
        core_stress.bus_error_mv([], [])


def test_zero_crossing_of_a_rising_and_a_falling_line():
    x = [0.89, 0.895, 0.9, 0.905, 0.91]
    rising = [2e-9 * (value - 0.9012) / 0.001 for value in x]
    assert core_stress.zero_crossing(x, rising) == pytest.approx(0.9012)
    falling = [-value for value in rising]
    assert core_stress.zero_crossing(x, falling) == pytest.approx(0.9012)


def test_zero_crossing_fails_without_exactly_one():
    with pytest.raises(BenchDataError):
        core_stress.zero_crossing([0, 1, 2], [1, 2, 3])
    with pytest.raises(BenchDataError):
        core_stress.zero_crossing([0, 1, 2, 3], [1, -1, 1, 2])
    with pytest.raises(BenchDataError):
        core_stress.zero_crossing([0], [0])


def strip_gds(path):
    """One diffusion 0..10 um with gates at 2..3 and 6..8 um."""
    cell = gdstk.Cell("core")
    cell.add(gdstk.rectangle((0, 0), (10, 2), layer=65, datatype=20))
    cell.add(gdstk.rectangle((2, -0.5), (3, 2.2), layer=66, datatype=20))
    cell.add(gdstk.rectangle((6, -0.5), (8, 2.2), layer=66, datatype=20))
    library = gdstk.Library("test")
    library.add(cell)
    library.write_gds(str(path))


def test_stress_reads_each_fingers_distance_to_the_diffusion_ends(tmp_path):
    strip_gds(tmp_path / "core.gds")
    fingers = [{"device": "cell.XB", "x": 7.0, "y": 1.0}, {"device": "cell.XA", "x": 2.5, "y": 1.0}]
    table = stress.measure(tmp_path / "core.gds", fingers)
    assert table == {"cell.XA": [(2.0, 7.0)], "cell.XB": [(6.0, 2.0)]}


def test_stress_fails_on_a_finger_off_the_diffusion_or_a_garbled_file(tmp_path):
    strip_gds(tmp_path / "core.gds")
    with pytest.raises(stress.StressError):
        stress.measure(tmp_path / "core.gds", [{"device": "cell.XA", "x": 4.5, "y": 1.0}])
    with pytest.raises(stress.StressError):
        stress.measure(tmp_path / "core.gds", [{"device": "cell.XA", "x": "left"}])
    (tmp_path / "bad.gds").write_bytes(b"not a gds file")
    with pytest.raises(stress.StressError):
        stress.measure(tmp_path / "bad.gds", [{"device": "cell.XA", "x": 2.5, "y": 1.0}])
    with pytest.raises(stress.StressError):
        stress.measure(tmp_path / "missing.gds", [{"device": "cell.XA", "x": 2.5, "y": 1.0}])
