import re

import pytest

from cellcornerpower.cells import Sequence, load_cell
from checks import sequence_power as check
from checks.power_unseen import CheckError

FEMTO = 1e-15
NANO = 1e-9


def sequences_file(tmp_path, text):
    path = tmp_path / "sequences.toml"
    path.write_text('[drive.edges]\nrung = 1\ncs = 12e-15\nload = 12e-15\nstep = 2e-9\n\n' + text)
    return path


CLOSED = '''[[sequence]]
name = "case"
cell = "sg13g2_dfrbp_1"
initial = "CLK=0 D=1 RESET_B=0"
lead = ["RESET_B=1", "CLK=1"]
steps = STEPS
'''


def test_project_sequences_are_closed_and_read():
    drives, sequences = check.read_sequences()
    assert set(drives) == {"edges", "slow"}
    assert [entry["name"] for entry in sequences][:2] == ["reset_clk_high_d_high", "reset_clk_high_after_d_fall"]


@pytest.mark.parametrize("steps, message", [
    ('["RESET_B=0", "RESET_B=1", "CLK=0"]', "is not closed"),
    ('["RESET_B=0", "RESET_B=1", "CLK=0", "CLK=1", "D=0"]', "is not closed"),
    ('["RESET_B=0", "RESET_B=1 CLK=0", "CLK=1"]', "step 1 moves 2 inputs, not one"),
    ('["RESET_B=0", "RESET_B=0"]', "step 1 moves 0 inputs, not one"),
    ('["RESET_B=0", "RESET=1"]', "'RESET' is not an input pin"),
])
def test_sequence_that_is_not_closed_or_moves_other_than_one_input_fails(tmp_path, steps, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        check.read_sequences(sequences_file(tmp_path, CLOSED.replace("STEPS", steps)))


@pytest.mark.parametrize("text, message", [
    ("[[sequence]\n", "sequences.toml"),
    ('[[sequence]]\nname = "case"\ncell = "sg13g2_dfrbp_1"\n', "a sequence needs exactly"),
    ("", "no sequence"),
])
def test_garbled_or_empty_sequence_file_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        check.read_sequences(sequences_file(tmp_path, text))


def test_missing_sequence_file_and_drive_fail(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        check.read_sequences(tmp_path / "none.toml")
    path = tmp_path / "no_drive.toml"
    path.write_text(CLOSED.replace("STEPS", '["RESET_B=0", "RESET_B=1", "CLK=0", "CLK=1"]'))
    with pytest.raises(CheckError, match=re.escape("no [drive.NAME] table")):
        check.read_sequences(path)
    path.write_text('[drive.edges]\nrung = 9\ncs = 12e-15\nload = 12e-15\nstep = 2e-9\n')
    with pytest.raises(CheckError, match="a rung off the ladder"):
        check.read_sequences(path)


# THE BOUND: 5 % OF THE NGSPICE ENERGY OR 0.5 FJ AN EDGE

def steps_of(energies):
    return [{"energy": energy * FEMTO} for energy in energies]


@pytest.mark.parametrize("off, inside", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_closed_sequence_just_past_five_percent_either_way_misses(off, inside):
    steps = steps_of([60.0, 40.0])         # 100 fJ: 5 fJ against 1 fJ for two edges
    _, _, share = check.compare(steps, [(60.0 + 5.0 * off) * FEMTO, 40.0 * FEMTO])
    assert share == pytest.approx(abs(off), rel=1e-9) and (share <= 1.0) == inside


@pytest.mark.parametrize("off, inside", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_closed_sequence_just_past_half_a_femtojoule_an_edge_either_way_misses(off, inside):
    steps = steps_of([3.0, -1.0, 2.0, 1.0])        # 5 fJ: 0.25 fJ against 2 fJ for four edges
    _, _, share = check.compare(steps, [(3.0 + 2.0 * off) * FEMTO, -1.0 * FEMTO, 2.0 * FEMTO, 1.0 * FEMTO])
    assert share == pytest.approx(abs(off), rel=1e-9) and (share <= 1.0) == inside


def test_steps_without_their_booking_fail():
    with pytest.raises(CheckError, match="2 steps run against 1 booked"):
        check.compare(steps_of([1.0, 2.0]), [3.0 * FEMTO])
    with pytest.raises(CheckError, match="0 steps run against 0 booked"):
        check.compare([], [])


# THE LIBRARY'S BOOKING OF ONE STEP BY HAND

def flip_flop_tables():
    index = [0.1 * NANO, 0.4 * NANO]
    tables = {("RESET_B", "", "Q", "fall"): {"index_1": index, "values": [1.0 * FEMTO, 4.0 * FEMTO]},
              ("RESET_B", "", "!Q & CLK", "fall"): {"index_1": index, "values": [9.0 * FEMTO, 9.0 * FEMTO]},
              ("RESET_B", "", "!Q & !CLK", "fall"): {"index_1": index, "values": [9.0 * FEMTO, 9.0 * FEMTO]}}
    for when, value in (("CLK & !RESET_B", 20.0), ("!CLK & !RESET_B", 30.0)):
        tables[("Q", "RESET_B", when, "fall")] = {"index_1": index, "index_2": [1 * FEMTO, 101 * FEMTO],
                                                  "values": [[value * FEMTO, (value + 10) * FEMTO],
                                                             [(value + 3) * FEMTO, (value + 13) * FEMTO]]}
        tables[("Q_N", "RESET_B", when, "rise")] = {"index_1": index, "index_2": [1 * FEMTO, 101 * FEMTO],
                                                    "values": [[1.0 * FEMTO, 2.0 * FEMTO], [1.0 * FEMTO, 2.0 * FEMTO]]}
    return tables


def reset_step(clk):
    return {"pin": "RESET_B", "sense": "fall", "slew": 0.2 * NANO, "outputs": {"Q": "fall", "Q_N": "rise"},
            "before": {"CLK": clk, "D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0},
            "after": {"CLK": clk, "D": 1, "RESET_B": 0, "Q": 0, "Q_N": 1}}


@pytest.mark.parametrize("clk, group", [(1, 20.0), (0, 30.0)])
def test_step_is_its_input_group_before_the_edge_and_output_groups_after_it(clk, group):
    # by hand at 0.2 ns (a third into the slew interval) and 26 fF (a quarter into the load interval): RESET_B in
    # 'Q' 1 + 1, Q fall group + 1 + 2.5, Q_N rise 1 + 0.25, and half of 26 fF at 1.2 V squared for each output
    energy, parts = check.booked(flip_flop_tables(), reset_step(clk), 26 * FEMTO, 1.2)
    hand = (2.0 + group + 1.0 + 2.5 + 1.25) * FEMTO + 2 * 0.5 * 26 * FEMTO * 1.44
    assert energy == pytest.approx(hand, rel=1e-12)
    assert parts[0] == "RESET_B fall 'Q'"


def test_step_whose_input_groups_overlap_or_lack_fails():
    tables = flip_flop_tables()
    tables[("RESET_B", "", "Q & CLK", "fall")] = tables[("RESET_B", "", "Q", "fall")]
    with pytest.raises(CheckError, match="2 input groups select"):
        check.booked(tables, reset_step(1), 26 * FEMTO, 1.2)
    tables = flip_flop_tables()
    del tables[("Q", "RESET_B", "CLK & !RESET_B", "fall")]
    with pytest.raises(CheckError, match="0 output groups select"):
        check.booked(tables, reset_step(1), 26 * FEMTO, 1.2)
    step = dict(reset_step(1), slew=0.5 * NANO)
    with pytest.raises(CheckError, match="outside the table"):
        check.booked(flip_flop_tables(), step, 26 * FEMTO, 1.2)


def test_step_edges_name_each_moved_input():
    sequence = Sequence({"CLK": 0, "D": 1, "RESET_B": 0}, [{"RESET_B": 1}], [{"CLK": 1}, {"D": 0}, {"CLK": 0}])
    assert check.step_edges(sequence) == [("CLK", "rise"), ("D", "fall"), ("CLK", "fall")]
    assert load_cell("sg13g2_dfrbp_1").outputs == ["Q", "Q_N"]


def row_of(name, share):
    return {"name": name, "cell": "sg13g2_dfrbp_1", "corner": "typ", "drive": "edges", "share": share,
            "library": 1e-13, "measured": 1e-13}


@pytest.mark.parametrize("shares", [(0.4, 1.2), (1.2, 0.4)])
def test_verdict_names_the_worst_sequence_in_either_order(shares):
    rows = [row_of("first", shares[0]), row_of("second", shares[1])]
    lines, failed = check.verdict(rows)
    worst = "first" if shares[0] > shares[1] else "second"
    assert failed and len(lines) == 2
    assert lines[0].startswith(f"sequence_power: FAIL: {worst} ")
    assert f"worst 1.20 of its bound ({worst} at typ, drive edges); 1 beyond" in lines[1]


def test_verdict_without_rows_fails():
    with pytest.raises(CheckError, match="no sequence ran"):
        check.verdict([])
