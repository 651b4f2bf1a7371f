from pathlib import Path

import pytest

from cellcornerpower import corners
from cellcornerpower.corners import Corner, CornerError

CONFIG = Path(__file__).resolve().parent.parent / "config" / "corners.toml"


def corner_at(temp):
    return Corner("probe", "mos_tt", "tt", 1.2, temp, "sg13g2_seq_probe")


def test_project_corners_load():
    found = corners.load_corners(CONFIG)
    assert sorted(found) == ["cold", "hot", "mission_low", "typ"]
    assert found["typ"].vdd == 1.2 and found["typ"].temp == 25.0
    assert found["mission_low"].vdd == 1.0


def test_cold_is_extrapolated_and_typ_is_not():
    found = corners.load_corners(CONFIG)
    assert found["cold"].extrapolated
    assert "model extrapolation" in corners.extrapolation_note(found["cold"])
    assert not found["typ"].extrapolated
    assert corners.extrapolation_note(found["typ"]) == ""


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_model_range_ends_are_not_extrapolated(temp):
    assert not corner_at(temp).extrapolated


@pytest.mark.parametrize("temp", [-40.1, 125.1])
def test_just_past_model_range_is_extrapolated(temp):
    assert corner_at(temp).extrapolated


def test_garbled_corners_file_raises(cases):
    with pytest.raises(CornerError, match="corners_garbled.toml"):
        corners.load_corners(cases / "corners_garbled.toml")


def test_corner_without_vdd_raises(cases):
    with pytest.raises(CornerError, match="novdd.*vdd"):
        corners.load_corners(cases / "corners_no_vdd.toml")


def test_missing_corners_file_raises(cases):
    with pytest.raises(CornerError):
        corners.load_corners(cases / "nosuchcorners.toml")
