"""Common centroids of the drawn core"""

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
sys.path.insert(0, str(ROOT / "layout"))

import centroids  # noqa: E402


def drawn(path, cell):
    print(f"reading {path.relative_to(ROOT)}, cell {cell}", flush=True)
    assert path.is_file(), f"missing {path}; make unit builds it with make layout"
    return centroids.device_centroids(path, cell)


@pytest.mark.parametrize("source", ["fennel_dda", "fennel_core"])
def test_matched_groups_share_one_centroid(source):
    devices = drawn(GDS / f"{source}.gds", "fennel_dda")
    assert set(centroids.MATCHED) >= {"input pair", "sense pair", "both pairs", "Rdeg", "Cz",
                                      "tails", "sinks", "mirror"}
    for group, members in centroids.MATCHED.items():
        points, largest = centroids.spread(devices, members)
        print(f"  {group}: {largest * 1000:.1f} nm apart", flush=True)
        assert largest <= centroids.TOLERANCE, f"{group}: centroids {points} lie {largest:.3f} um apart"


def test_every_schematic_device_of_a_group_is_drawn_once_named():
    devices = drawn(GDS / "fennel_dda.gds", "fennel_dda")
    schematic = (ROOT / "cells" / "fennel_dda.spice").read_text()
    for members in centroids.MATCHED.values():
        for names in members:
            for name in names:
                assert f"\n{name} " in schematic, f"{name} is not a device of fennel_dda"
                assert name in devices


# Known-answer cells
def unit_cells():
    mos = gdstk.Cell("unit_mos")
    mos.add(gdstk.rectangle((0, 0), (2, 4), layer=1, datatype=0))
    mos.add(gdstk.rectangle((0.5, -0.2), (1.5, 4.2), layer=5, datatype=0))
    resistor = gdstk.Cell("unit_res")
    resistor.add(gdstk.rectangle((0, 0), (1, 6), layer=128, datatype=0))
    resistor.add(gdstk.rectangle((0, -0.4), (1, 6.4), layer=5, datatype=0))
    cap = gdstk.Cell("unit_cap")
    cap.add(gdstk.rectangle((0, 0), (3, 3), layer=36, datatype=0))
    return mos, resistor, cap


def write_case(path, placements):
    """A top cell of named units: (cell, device, x, y, mirrored)."""
    mos, resistor, cap = unit_cells()
    kinds = {"mos": mos, "res": resistor, "cap": cap}
    top = gdstk.Cell("case")
    for kind, device, x, y, mirrored in placements:
        reference = gdstk.Reference(kinds[kind], (x, y), x_reflection=mirrored)
        if device:
            reference.set_gds_property(centroids.DEVICE_PROPERTY, device)
        top.add(reference)
    library = gdstk.Library("case")
    library.add(top, mos, resistor, cap)
    library.write_gds(str(path))
    return path


def abba(shift=0.0):
    return [("mos", "XA", 0, 0, False), ("mos", "XB", 10, 0, False), ("mos", "XB", 20 + shift, 0, False),
            ("mos", "XA", 30, 0, False), ("mos", None, 40, 0, False),
            ("res", "XR", 0, 10, False), ("cap", "XC", 5, -10, True)]


def test_known_centroids(tmp_path):
    devices = centroids.device_centroids(write_case(tmp_path / "case.gds", abba()), "case")

    # gate 1 by 4 um at x 1 of each unit, resistor body 1 by 6, MIM 3 by 3 mirrored below y 0
    assert set(devices) == {"XA", "XB", "XR", "XC"}
    assert devices["XA"] == pytest.approx((8.0, 16.0, 2.0))
    assert devices["XB"] == pytest.approx((8.0, 16.0, 2.0))
    assert devices["XR"] == pytest.approx((6.0, 0.5, 13.0))
    assert devices["XC"] == pytest.approx((9.0, 6.5, -11.5))
    points, largest = centroids.spread(devices, [["XA"], ["XB"]])
    assert largest == pytest.approx(0.0)


def test_one_unit_moved_is_caught_and_a_small_move_is_not(tmp_path):
    devices = centroids.device_centroids(write_case(tmp_path / "moved.gds", abba(0.4)), "case")
    points, largest = centroids.spread(devices, [["XA"], ["XB"]])
    assert largest == pytest.approx(0.2)
    assert largest > centroids.TOLERANCE

    # the same group in the other order gives the same distance
    assert centroids.spread(devices, [["XB"], ["XA"]])[1] == pytest.approx(0.2)

    devices = centroids.device_centroids(write_case(tmp_path / "near.gds", abba(0.1)), "case")
    assert centroids.spread(devices, [["XA"], ["XB"]])[1] == pytest.approx(0.05)


def test_missing_garbled_or_unnamed_input_fails(tmp_path):
    with pytest.raises(centroids.CentroidError, match="missing"):
        centroids.device_centroids(tmp_path / "none.gds", "case")

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(centroids.CentroidError):
        centroids.device_centroids(garbled, "case")

    path = write_case(tmp_path / "case.gds", abba())
    with pytest.raises(centroids.CentroidError, match="no cell"):
        centroids.device_centroids(path, "other")
    devices = centroids.device_centroids(path, "case")
    with pytest.raises(centroids.CentroidError, match="XZ"):
        centroids.spread(devices, [["XA"], ["XZ"]])
