from pathlib import Path

import pytest

from cellcornerpower import build, cli, corners, jobs
from cellcornerpower.corners import Corner, CornerError

CONFIG = Path(__file__).resolve().parent.parent / "config" / "corners.toml"
MISSION = [
    Corner("typ", "mos_tt", "tt", 1.2, 25.0, "sg13g2_seq_typ_1p20V_25C"),
    Corner("mission_low", "mos_tt", "tt", 1.0, 25.0, "sg13g2_seq_typ_1p00V_25C"),
    Corner("cold", "mos_tt", "tt", 1.2, -55.0, "sg13g2_seq_typ_1p20V_m55C"),
    Corner("hot", "mos_tt", "tt", 1.2, 125.0, "sg13g2_seq_typ_1p20V_125C"),
]
FIFTH = Corner("nocorner_hot", "mos_ss", "ss", 1.08, 125.0, "sg13g2_seq_ss_1p08V_125C")


def corner_at(temp):
    return Corner("probe", "mos_tt", "tt", 1.2, temp, "sg13g2_seq_probe")


@pytest.mark.parametrize("expected", MISSION, ids=lambda corner: corner.name)
def test_project_file_holds_the_mission_corner(expected):
    assert corners.load_corners(CONFIG)[expected.name] == expected


def test_corner_file_with_a_fifth_corner_loads(cases):
    found = corners.load_corners(cases / "corners_fifth.toml")
    assert found["nocorner_hot"] == FIFTH
    assert [found[corner.name] for corner in MISSION] == MISSION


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


# CORNER OF A JOB SPEC

def test_spec_without_values_takes_the_project_corner():
    assert jobs.spec_corner({"kind": "leakage", "cell": "sg13g2_dfrbp_1", "corner": "typ"}) == MISSION[0]


def test_spec_values_give_its_corner():
    spec = {"kind": "leakage", "cell": "sg13g2_dfrbp_1", "corner": FIFTH.name,
            "corner_values": jobs.corner_values(FIFTH)}
    assert jobs.spec_corner(spec) == FIFTH


@pytest.mark.parametrize("values, message", [
    ({"section": "mos_ss", "process": "ss", "temp": 125.0, "library": "x"}, "vdd"),
    ({"section": "mos_ss", "process": "ss", "vdd": "high", "temp": 125.0, "library": "x"}, "high"),
    ({"section": "mos_ss", "process": "ss", "vdd": 0.0, "temp": 125.0, "library": "x"}, "vdd must be positive"),
], ids=["no vdd", "garbled vdd", "zero vdd"])
def test_spec_with_bad_values_fails(values, message):
    spec = {"kind": "leakage", "cell": "sg13g2_dfrbp_1", "corner": "nocorner_hot", "corner_values": values}
    with pytest.raises(CornerError, match=message):
        jobs.spec_corner(spec)


def test_just_positive_vdd_is_a_corner():
    values = dict(jobs.corner_values(FIFTH), vdd=1e-3)
    assert jobs.spec_corner({"corner": FIFTH.name, "corner_values": values}).vdd == 1e-3


# --corners FROM THE COMMAND LINE TO THE SPEC

class Stop(Exception):
    pass


@pytest.fixture
def recorded_specs(monkeypatch):
    """Specs of the first stage that reaches run_jobs; the run stops there, so no worker starts."""
    found = []

    def record(root, specs, workers, progress, cache, failures=None):
        found.extend(specs)
        raise Stop

    monkeypatch.setattr(build, "run_jobs", record)
    monkeypatch.setattr(build, "Cache", lambda *args, **kwargs: None)
    return found


def test_build_corner_file_reaches_the_spec(cases, tmp_path, recorded_specs):
    with pytest.raises(Stop):
        cli.main(["build", "--plan", str(cases / "plan_fifth_corner.toml"), "--corners",
                  str(cases / "corners_fifth.toml"), "--root", str(tmp_path), "--jobs", "1"])
    assert recorded_specs
    for spec in recorded_specs:
        assert spec["corner"] == "nocorner_hot"
        assert jobs.spec_corner(spec) == FIFTH


def test_remake_corner_file_reaches_the_spec(cases, tmp_path, recorded_specs, monkeypatch):
    monkeypatch.setattr(build, "load_results", lambda root, cell, corner: {"leakage": {"states": []}})
    with pytest.raises(Stop):
        cli.main(["remake", "sg13g2_dfrbp_1", "nocorner_hot", "capacitance", "--plan",
                  str(cases / "plan_fifth_corner.toml"), "--corners", str(cases / "corners_fifth.toml"),
                  "--root", str(tmp_path), "--jobs", "1"])
    assert [spec["kind"] for spec in recorded_specs] == ["capacitance"]
    assert jobs.spec_corner(recorded_specs[0]) == FIFTH


def test_default_corner_file_does_not_know_the_fifth_corner(cases, tmp_path, recorded_specs):
    with pytest.raises(SystemExit, match="corner 'nocorner_hot' is not in .*corners.toml"):
        cli.main(["build", "--plan", str(cases / "plan_fifth_corner.toml"), "--root", str(tmp_path)])
    assert recorded_specs == []
