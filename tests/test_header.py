import pytest

from cellcornerpower import header
from cellcornerpower.header import HeaderError


def test_kit_header_units(typ_header):
    assert typ_header.units["time_unit"] == "1ns"
    assert typ_header.capacitive_load_unit == (1.0, "pf")
    assert typ_header.time_scale == 1e-9
    assert typ_header.cap_scale == 1e-12
    assert typ_header.leakage_scale == 1e-12


def test_kit_header_thresholds(typ_header):
    for sense in ("rise", "fall"):
        assert typ_header.thresholds[f"input_threshold_pct_{sense}"] == 50.0
        assert typ_header.thresholds[f"output_threshold_pct_{sense}"] == 50.0
        assert typ_header.thresholds[f"slew_lower_threshold_pct_{sense}"] == 20.0
        assert typ_header.thresholds[f"slew_upper_threshold_pct_{sense}"] == 80.0
    assert typ_header.thresholds["slew_derate_from_library"] == 1.0


def test_kit_header_delay_grid_is_7x7(typ_header):
    assert typ_header.grid("delay") == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert typ_header.grid("delay", 2) == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert typ_header.templates["delay"]["variable_1"] == "input_net_transition"
    assert typ_header.templates["delay"]["variable_2"] == "total_output_net_capacitance"


def test_kit_header_constraint_grid_is_4x4(typ_header):
    assert typ_header.grid("constraint") == [0.0186, 0.51636, 1.263, 2.5074]
    assert typ_header.grid("constraint", 2) == [0.0186, 0.51636, 1.263, 2.5074]
    assert len(typ_header.grid("pulse")) == 4
    assert "index_2" not in typ_header.templates["hidden"]


def test_cut_down_header_reads_like_kit_header(cases, typ_header):
    cut = header.read_header(cases / "header_typ.lib")
    assert cut.units == typ_header.units
    assert cut.thresholds == typ_header.thresholds
    assert cut.defaults == typ_header.defaults
    assert cut.templates == typ_header.templates


def test_header_without_slew_lower_rise_names_the_fact(cases):
    with pytest.raises(HeaderError, match="slew_lower_threshold_pct_rise"):
        header.read_header(cases / "header_no_slew_lower_rise.lib")


def test_header_without_slew_lower_rise_says_it_is_missing(cases):
    with pytest.raises(HeaderError, match="lacks 'slew_lower_threshold_pct_rise'"):
        header.read_header(cases / "header_no_slew_lower_rise.lib")


def test_header_without_delay_template_names_the_template(cases):
    with pytest.raises(HeaderError, match="lacks template 'TIMING_DELAY_7x7ds1'"):
        header.read_header(cases / "header_no_delay_template.lib")


def test_garbled_header_raises(cases):
    with pytest.raises(HeaderError, match="does not parse"):
        header.read_header(cases / "header_garbled.lib")


def test_missing_header_file_raises(cases):
    with pytest.raises(HeaderError, match="cannot read"):
        header.read_header(cases / "nosuchheader.lib")
