import pytest

from cellcornerpower.cells import cell_from_dict
from cellcornerpower.liberty import parts
from checks import left_out

LIST = "left_out_list.toml"
PENDING = "left_out_pending"


def run(cases, tmp_path, capsys, list_text=None, pending_text=None):
    """The check on the case lists, with either list's text replaced where given."""
    paths = []
    for name, text in ((LIST, list_text), (PENDING, pending_text)):
        path = cases / name
        if text is not None:
            path = tmp_path / name
            path.write_text(text)
        paths.append(path)
    code = left_out.main(["--left-out", str(paths[0]), "--pending", str(paths[1])])
    return code, capsys.readouterr().out


def edit(cases, name, old, new):
    text = (cases / name).read_text()
    assert old in text
    return text.replace(old, new)


def test_each_entry_with_its_row_passes(cases, tmp_path, capsys):
    code, out = run(cases, tmp_path, capsys)
    assert code == 0, out
    assert "left_out: 3 entries, 0 misses" in out


@pytest.mark.parametrize("old, new, miss", [
    ("mission:arc:sg13g2_lgcp_1/cold/timing/GCLK/CLK", "mission:arc:sg13g2_lgcp_1/cold/timing/GCLK-CLK",
     "sg13g2_lgcp_1 at cold, timing:GCLK/CLK: no row mission:arc:sg13g2_lgcp_1/cold/timing/GCLK/CLK"),
    ("median 36.9 % over", "median 38.4 % over",
     "the row mission:arc:sg13g2_dlhq_1/typ/hidden_power does not state the entry's error 36.9 %"),
    ("median 36.9 % over", "median 136.9 % over", "does not state the entry's error 36.9 %"),
    ("median 36.9 % over", "median 36.95 % over", "does not state the entry's error 36.9 %"),
    ("2.53 ps against", "2.5 ps against", "does not state the entry's error 2.53 ps"),
    ("# The rows", "mission:arc:sg13g2_dlhq_1/typ/output_power  left out: 35.5 %\n# The rows",
     "mission:arc:sg13g2_dlhq_1/typ/output_power: a left-out row without its entry"),
])
def test_a_row_missing_or_off_its_entry_fails(cases, tmp_path, capsys, old, new, miss):
    code, out = run(cases, tmp_path, capsys, pending_text=edit(cases, PENDING, old, new))
    assert code == 1
    assert "left_out: FAIL: " in out and miss in out


def test_figure_stated_with_more_words_passes(cases, tmp_path, capsys):
    text = edit(cases, PENDING, "median 36.9 % over", "median of (36.9 %) over")
    assert run(cases, tmp_path, capsys, pending_text=text)[0] == 0


@pytest.mark.parametrize("old, new, miss", [
    ('arc = "timing:GCLK/CLK"', 'arc = "timing:GCLK/GATE"', "timing:GCLK/GATE: the cell description makes no such part"),
    ('arc = "constraint:hold_falling-D-fall"', 'arc = "constraint:hold_rising-D-fall"',
     "constraint:hold_rising-D-fall: the cell description makes no such part"),
    ('corner = "cold"', 'corner = "frozen"', "sg13g2_lgcp_1 at frozen, timing:GCLK/CLK: no corner frozen"),
    ('cell = "sg13g2_lgcp_1"', 'cell = "nokit_lgcp_1"', "no cell description nokit_lgcp_1"),
])
def test_an_entry_that_names_no_group_fails(cases, tmp_path, capsys, old, new, miss):
    code, out = run(cases, tmp_path, capsys, list_text=edit(cases, LIST, old, new))
    assert code == 1
    assert miss in out


def test_an_entry_given_twice_fails(cases, tmp_path, capsys):
    text = (cases / LIST).read_text()
    code, out = run(cases, tmp_path, capsys, list_text=text + text[text.rindex("[[left_out]]"):])
    assert code == 1
    assert "sg13g2_lgcp_1 at cold, timing:GCLK/CLK: given twice" in out


@pytest.mark.parametrize("field", ["error", "corner", "arc", "gate"])
def test_an_entry_without_a_field_cannot_be_checked(cases, tmp_path, capsys, field):
    text = "\n".join(line for line in (cases / LIST).read_text().splitlines()
                     if not line.startswith(f"{field} = ") or "sg13g2_lgcp_1" in line)
    code, out = run(cases, tmp_path, capsys, list_text=text)
    assert code == 2
    assert "left_out: ERROR: " in out


@pytest.mark.parametrize("text", ['error = "36.9"', 'error = "36.9 fJ"', 'error = 36.9'])
def test_an_error_without_its_unit_cannot_be_checked(cases, tmp_path, capsys, text):
    code, out = run(cases, tmp_path, capsys, list_text=edit(cases, LIST, 'error = "36.9 %"', text))
    assert code == 2
    assert "left_out: ERROR: cannot read the left-out list" in out


@pytest.mark.parametrize("text", [None, "mission:arc:sg13g2_dlhq_1/typ/hidden_power\n"])
def test_a_missing_or_garbled_pending_list_cannot_be_checked(cases, tmp_path, capsys, text):
    if text is None:
        code = left_out.main(["--left-out", str(cases / LIST), "--pending", str(tmp_path / "none")])
        out = capsys.readouterr().out
    else:
        code, out = run(cases, tmp_path, capsys, pending_text=text)
    assert code == 2
    assert "left_out: ERROR: " in out


def test_a_garbled_list_cannot_be_checked(cases, tmp_path, capsys):
    code, out = run(cases, tmp_path, capsys, list_text="[[left_out]\ncell = ")
    assert code == 2
    assert "left_out: ERROR: cannot read the left-out list" in out


def test_parts_follow_the_cell_description():
    cell = cell_from_dict({"name": "plain", "group": "statetable",
                           "pins": {"A": {"direction": "input"}, "Y": {"direction": "output", "state_function": "IQ"}},
                           "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]}})
    # no hidden events and no constraint cases: output power only
    assert parts(cell) == {"output_power"}
