import numpy as np
import pytest

from cellcornerpower import decks
from cellcornerpower.cells import CellError, Sequence, cell_from_dict, load_cell, predicted_outputs
from cellcornerpower.experiments.switching import measure_windows, stored_state_ok
from cellcornerpower.experiments.transition import slowest, trimmed_driver
from cellcornerpower.measure import MeasureError
from cellcornerpower.report import worst_deviations

BUFFER = {"name": "buffer", "group": "statetable",
          "pins": {"A": {"direction": "input"}, "Y": {"direction": "output", "state_function": "IQ"}},
          "statetable": {"inputs": "A", "internal": "IQ", "table": ["L : - : L", "H : - : H"]}}
SEQUENCE = Sequence({"A": 0}, [], [{"A": 1}, {"A": 0}])
SPACING = 1e-9
NO_LEAKAGE = [{"when": "!A", "supply_power": 0.0}, {"when": "A", "supply_power": 0.0}]


# LOGIC MODEL

def test_flip_flop_follows_clock_and_reset():
    cell = load_cell("sg13g2_dfrbp_1")
    sequence = Sequence({"CLK": 0, "D": 1, "RESET_B": 0}, [{"RESET_B": 1}],
                        [{"CLK": 1}, {"CLK": 0}, {"D": 0}, {"CLK": 1}, {"RESET_B": 0}])
    found = [entry["Q"] for entry in predicted_outputs(cell, sequence)]
    assert found == [0, 1, 1, 1, 0, 0]
    assert [entry["Q_N"] for entry in predicted_outputs(cell, sequence)] == [1, 0, 0, 0, 1, 1]


def test_flip_flop_state_unknown_before_reset_or_clock():
    cell = load_cell("sg13g2_dfrbp_1")
    sequence = Sequence({"CLK": 0, "D": 1, "RESET_B": 1}, [], [{"D": 0}, {"CLK": 1}])
    assert [entry["Q"] for entry in predicted_outputs(cell, sequence)] == [None, 0]


def test_clock_gate_statetable():
    cell = load_cell("sg13g2_lgcp_1")
    sequence = Sequence({"CLK": 0, "GATE": 1}, [], [{"CLK": 1}, {"GATE": 0}, {"CLK": 0}, {"CLK": 1}])
    assert [entry["GCLK"] for entry in predicted_outputs(cell, sequence)] == [1, 1, 0, 0]


def test_latch_is_transparent_while_enabled():
    cell = cell_from_dict({"name": "latch", "group": "latch",
                           "pins": {"GATE": {"direction": "input"}, "D": {"direction": "input"},
                                    "Q": {"direction": "output", "function": "IQ"}},
                           "latch": {"state": ["IQ", "IQN"], "enable": "GATE", "data_in": "D"}})
    sequence = Sequence({"GATE": 0, "D": 1}, [], [{"GATE": 1}, {"D": 0}, {"GATE": 0}, {"D": 1}])
    assert [entry["Q"] for entry in predicted_outputs(cell, sequence)] == [1, 0, 0, 0]


def test_garbled_statetable_row_raises():
    data = dict(BUFFER, statetable={"inputs": "A", "internal": "IQ", "table": ["L : L"]})
    with pytest.raises(CellError):
        predicted_outputs(cell_from_dict(data), SEQUENCE)


# WINDOWS AGAINST THE FUNCTION

def buffer_vectors(vdd, follows=True, stop=None):
    """A buffer whose output follows its input 50 ps late, or stays low."""
    times = decks.step_times(SEQUENCE, SPACING)
    time = np.arange(0.0, (stop or times[-1]) + 0.5e-12, 1e-12)

    def pulse(delay):
        up = np.clip((time - times[0] - delay) / 20e-12, 0.0, 1.0)
        down = np.clip((time - times[1] - delay) / 20e-12, 0.0, 1.0)
        return vdd * (up - down)

    zero = np.zeros_like(time)
    return {"time": time, "a": pulse(0.0), "y": pulse(50e-12) if follows else zero, "qt_vdd": zero,
            "vp#branch": zero, "qt_a": zero}


def test_windows_that_follow_the_function_pass(corners, typ_header):
    corner = corners["typ"]
    windows, unsettled = measure_windows(cell_from_dict(BUFFER), corner, typ_header, SEQUENCE,
                                         buffer_vectors(corner.vdd), SPACING, {"Y": 1e-15}, NO_LEAKAGE)
    assert unsettled == []
    assert [window["outputs"]["Y"]["sense"] for window in windows] == ["rise", "fall"]


def test_output_that_misses_its_function_fails(corners, typ_header):
    corner = corners["typ"]
    with pytest.raises(MeasureError, match="function"):
        measure_windows(cell_from_dict(BUFFER), corner, typ_header, SEQUENCE,
                        buffer_vectors(corner.vdd, follows=False), SPACING, {"Y": 1e-15}, NO_LEAKAGE)


def test_windows_without_leakage_figure_fail(corners, typ_header):
    corner = corners["typ"]
    with pytest.raises(MeasureError, match="leakage"):
        measure_windows(cell_from_dict(BUFFER), corner, typ_header, SEQUENCE, buffer_vectors(corner.vdd),
                        SPACING, {"Y": 1e-15}, None)


def test_data_that_end_before_the_last_stop_fail(corners, typ_header):
    corner = corners["typ"]
    short = decks.step_times(SEQUENCE, SPACING)[-1] - 0.2e-9
    with pytest.raises(MeasureError, match="data end"):
        measure_windows(cell_from_dict(BUFFER), corner, typ_header, SEQUENCE,
                        buffer_vectors(corner.vdd, stop=short), SPACING, {"Y": 1e-15}, NO_LEAKAGE)


# STATE AFTER A HOLD

def held(vdd, y_share, storage_share=0.0):
    time = np.linspace(0.0, 1e-9, 11)
    return {"time": time, "y": np.full(11, y_share * vdd), "xdut.node": np.full(11, storage_share * vdd)}


@pytest.mark.parametrize("share, bad", [(0.0099, False), (0.0101, True), (0.9901, False), (0.9899, True)])
def test_storage_node_just_inside_and_past_one_percent(share, bad):
    cell = cell_from_dict(dict(BUFFER, storage=["node"]))
    found = stored_state_ok(cell, held(1.2, 1.0, share), 1.2, 0.0, 1e-9, "A & Y", {"A": 1})
    assert bool(found) is bad


@pytest.mark.parametrize("y_share, when, bad", [(1.0, "A & Y", False), (0.0, "A & Y", True),
                                                (0.0, "A & !Y", False), (1.0, "A & !Y", True)])
def test_output_level_compared_with_its_when_state(y_share, when, bad):
    cell = cell_from_dict(BUFFER)
    assert bool(stored_state_ok(cell, held(1.2, y_share), 1.2, 0.0, 1e-9, when, {"A": 1})) is bad


# SLOWEST SIDE STATE PER TABLE

def test_slowest_variant_is_picked_per_table():
    # A at 100/80 ps and B at 95/90 ps: the rise table takes A and the fall table takes B
    assert slowest({"Q/cell_rise": [100, 95], "Q/cell_fall": [80, 90]}) == {"Q/cell_rise": 0, "Q/cell_fall": 1}
    assert slowest({"Q/cell_rise": [95, 100], "Q/cell_fall": [90, 80]}) == {"Q/cell_rise": 1, "Q/cell_fall": 0}


def test_slowest_skips_unmeasured_variants_and_fails_on_none():
    assert slowest({"Q/cell_rise": [None, 90, 95]}) == {"Q/cell_rise": 2}
    with pytest.raises(MeasureError):
        slowest({"Q/cell_rise": [None, None]})


# DRIVER TRIM IN THE ARC RUN

ENTRY = {"pin": "CLK", "sense": "rise", "bare": {"0": 50e-12},
         "points": [{"target": 150e-12, "rung": 0, "cs": 50e-15, "slew": 150e-12, "reached": True}]}


def linear_pin(offset):
    """Pin slew 50 ps plus 2 ps per fF of shaping, plus an offset that the switching cell adds."""
    calls = []

    def run(cs):
        calls.append(cs)
        return [50e-12 + 2e-12 * cs / 1e-15 + offset], {"cs": cs}

    return run, calls


def test_trim_not_needed_within_tolerance():
    run, calls = linear_pin(1.4e-12)
    cs, index, _, trims = trimmed_driver(ENTRY, ENTRY["points"][0], run)
    assert (cs, index, trims, len(calls)) == (50e-15, 150e-12, 0, 1)


def test_trim_brings_the_pin_back_to_the_index():
    run, calls = linear_pin(3.1e-12)
    cs, index, _, trims = trimmed_driver(ENTRY, ENTRY["points"][0], run)
    assert trims == 1
    assert 50e-12 + 2e-12 * cs / 1e-15 + 3.1e-12 == pytest.approx(150e-12, abs=0.01e-12)


def test_trim_that_never_reaches_fails():
    def run(cs):
        return [160e-12], {}

    with pytest.raises(MeasureError, match="not within"):
        trimmed_driver(ENTRY, ENTRY["points"][0], run)


def test_trim_until_every_edge_is_within():
    # two edges 3 ps apart around a mean 1 ps off: the first run has one edge outside 1.5 ps
    calls = []

    def run(cs):
        calls.append(cs)
        mean = 50e-12 + 2e-12 * cs / 1e-15 + 1e-12
        return [mean - 1.5e-12, mean + 1.5e-12], {}

    cs, index, _, trims = trimmed_driver(ENTRY, ENTRY["points"][0], run)
    assert trims == 1 and len(calls) == 2
    assert 50e-12 + 2e-12 * cs / 1e-15 + 1e-12 == pytest.approx(150e-12, abs=0.01e-12)


def test_unreached_point_is_indexed_by_the_slew_at_the_pin():
    point = dict(ENTRY["points"][0], reached=False, cs=0.0)
    run, calls = linear_pin(-2e-12)
    assert trimmed_driver(ENTRY, point, run)[:2] == (0.0, 48e-12)


def test_worst_deviation_in_both_orders():
    # 0.4 ps at 18.6 ps is 0.8 of the 0.5 ps tolerance; 2 ps at 329.4 ps is 0.61 of 3.29 ps
    rows = [{"slew_deviation": {"Q/cell_rise": [18.6e-12, 0.4e-12]}},
            {"slew_deviation": {"Q/cell_rise": [329.4e-12, -2e-12]}}]
    assert worst_deviations(rows) == {"Q/cell_rise": (18.6e-12, 0.4e-12)}
    assert worst_deviations(rows[::-1]) == {"Q/cell_rise": (18.6e-12, 0.4e-12)}


def test_trim_from_a_bare_rung_takes_the_calibration_first_guess():
    entry = {"pin": "RESET_B", "sense": "fall", "bare": {"6": 18.3e-12},
             "points": [{"target": 18.6e-12, "rung": 6, "cs": 0.0, "slew": 18.3e-12, "reached": True}]}
    calls = []

    def run(cs):
        calls.append(cs)
        return [17.5e-12 + 0.2e-12 * cs / 1e-15], {}

    cs, index, _, trims = trimmed_driver(entry, entry["points"][0], run)
    assert index == 18.6e-12 and trims >= 1 and cs > 0.0


# PIN SLEW AT EVERY LOAD OF A TABLE ROW

def fake_row(monkeypatch, slows_per_ff):
    """table_row on a one-output arc whose pin slew is 50 ps plus 2 ps per fF of shaping, plus slows_per_ff ps per fF
    of output load (the Miller pull of a switching cell); the output follows 10 ps after the pin's edge."""
    from types import SimpleNamespace
    from cellcornerpower.experiments import transition
    calls = []

    def run_windows(cell, corner, header, sequence, drivers, loads, slew, leakage, title="", loaded=None, **rest):
        cs = drivers["CLK"].cs
        load = loads["Q"]
        calls.append((cs, load))
        pin = 50e-12 + 2e-12 * cs / 1e-15 + slows_per_ff * 1e-12 * load / 1e-15
        window = {"lead": False, "step": 0, "changed": {"CLK": "rise"}, "energy": 1e-14,
                  "pins": {"CLK": {"t": 1e-9, "slew": pin}},
                  "outputs": {"Q": {"sense": "rise", "t": 1.01e-9, "slew": 20e-12}}}
        return [window], 1e-9, {}

    monkeypatch.setattr(transition, "run_windows", run_windows)
    arc = SimpleNamespace(name="CLK_Q", related_pin="CLK", outputs=["Q"], book="Q", sense="rise", variants=[None],
                          steady=0)
    cell = SimpleNamespace(name="fake")
    row = transition.table_row(cell, None, None, arc, {("CLK", "rise"): ENTRY}, [], [150e-12],
                               [1e-15, 5e-15, 10e-15], 0)
    return row, calls


def test_row_trims_again_at_a_load_that_slows_the_pin_past_the_tolerance(monkeypatch):
    # 0.28 ps per fF: 10 fF adds 2.8 ps, past the 1.5 ps tolerance of 150 ps; 5 fF adds 1.4 ps, just inside
    row, calls = fake_row(monkeypatch, 0.28)
    driven = row["drivers"]["rise"][0]
    assert list(driven["loads"]) == ["2"]
    assert driven["loads"]["2"]["trims"] == 1
    pin_at_last = 50e-12 + 2e-12 * driven["loads"]["2"]["cs"] / 1e-15 + 2.8e-12
    assert pin_at_last == pytest.approx(150e-12, abs=0.05e-12)
    assert all(abs(slew - 150e-12) <= 1.5e-12 for slew in row["pin_slews"]["rise"])
    assert row["runs"] == len(calls)


def test_row_within_tolerance_at_every_load_trims_once(monkeypatch):
    row, calls = fake_row(monkeypatch, 0.1)
    assert "loads" not in row["drivers"]["rise"][0]
    assert len(calls) == 3


def test_row_whose_load_trim_never_reaches_fails(monkeypatch):
    # 20 ps per fF at 10 fF: 200 ps of Miller pull, more than any shaping capacitor can take back
    with pytest.raises(MeasureError, match="not within"):
        fake_row(monkeypatch, 20.0)


def test_bare_rung_too_slow_in_the_arc_run_is_indexed_by_the_pin():
    # 18.6 ps reached by a bare rung in the calibration (19.08 ps), 19.12 ps with the switching cell: no shaping
    # capacitor makes it faster, so the row is indexed by the pin's own slew
    entry = {"pin": "GATE", "sense": "fall", "bare": {"4": 19.08e-12},
             "points": [{"target": 18.6e-12, "rung": 4, "cs": 0.0, "slew": 19.08e-12, "reached": True}]}
    calls = []

    def run(cs):
        calls.append(cs)
        return [19.12e-12 + 0.2e-12 * cs / 1e-15], {}

    cs, index, _, trims = trimmed_driver(entry, entry["points"][0], run)
    assert (cs, trims, calls) == (0.0, 0, [0.0])
    assert index == pytest.approx(19.12e-12, abs=1e-18)


def test_bare_rung_too_slow_with_edges_apart_fails():
    entry = {"pin": "GATE", "sense": "fall", "bare": {"4": 19.08e-12},
             "points": [{"target": 18.6e-12, "rung": 4, "cs": 0.0, "slew": 19.08e-12, "reached": True}]}

    def run(cs):
        return [19.12e-12, 20.4e-12], {}

    with pytest.raises(MeasureError, match="not within"):
        trimmed_driver(entry, entry["points"][0], run)


# SLOWEST SIDE STATE AT EVERY ENTRY

def side_state_row(monkeypatch, delays, slews):
    """table_row on a clear arc with two side states, "a" (steady) and "b", whose delay and output slew at each
    of three loads are delays[state][load] and slews[state][load] in ps; the pin slew is on the index."""
    from types import SimpleNamespace
    from cellcornerpower.experiments import transition

    def run_windows(cell, corner, header, sequence, drivers, loads, slew, leakage, title="", loaded=None, **rest):
        column = [1e-15, 5e-15, 10e-15].index(loads["Q"])
        energy = {"a": 1e-14, "b": 3e-14}[sequence]
        window = {"lead": False, "step": 0, "changed": {"RESET_B": "fall"}, "energy": energy,
                  "pins": {"RESET_B": {"t": 1e-9, "slew": 150e-12}},
                  "outputs": {"Q": {"sense": "fall", "t": 1e-9 + delays[sequence][column] * 1e-12,
                                    "slew": slews[sequence][column] * 1e-12}}}
        return [window], 1e-9, {}

    monkeypatch.setattr(transition, "run_windows", run_windows)
    arc = SimpleNamespace(name="RESET_B_Q", related_pin="RESET_B", outputs=["Q"], book="Q", sense="fall",
                          variants=["a", "b"], steady=0)
    cell = SimpleNamespace(name="fake")
    entry = dict(ENTRY, pin="RESET_B", sense="fall")
    return transition.table_row(cell, None, None, arc, {("RESET_B", "fall"): entry}, [], [150e-12],
                                [1e-15, 5e-15, 10e-15], 0)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_each_entry_takes_the_slowest_side_state(monkeypatch, first, second):
    # first is slower at the first load, second at the other two; the slew the other way round
    delays = {first: [40.0, 50.0, 60.0], second: [30.0, 55.0, 61.0]}
    slews = {first: [20.0, 30.0, 45.0], second: [21.0, 29.0, 40.0]}
    row = side_state_row(monkeypatch, delays, slews)
    q = row["outputs"]["Q"]
    assert [round(v * 1e12, 6) for v in q["cell_fall"]] == [40.0, 55.0, 61.0]
    assert [round(v * 1e12, 6) for v in q["fall_transition"]] == [21.0, 30.0, 45.0]
    index = {"a": 0, "b": 1}
    assert row["slowest"]["Q/cell_fall"] == [index[first], index[second], index[second]]
    assert row["slowest"]["Q/fall_transition"] == [index[second], index[first], index[first]]
    # the energy stays the steady side state's, whichever is slower
    assert q["fall_energy"] == [pytest.approx(1e-14)] * 3


def test_equal_side_states_keep_the_first():
    from cellcornerpower.experiments.transition import larger
    assert larger(5.0, None, None, 0)
    assert not larger(5.0, 5.0, 0, 1)
    assert larger(5.0 + 1e-9, 5.0, 0, 1)
    assert not larger(6.0, 5.0, 1, 1)       # a later window of the same side state


def test_energy_is_kept_at_the_power_loads_alone(monkeypatch):
    from types import SimpleNamespace
    from cellcornerpower.experiments import transition
    from cellcornerpower.measure import MeasureError

    def run_windows(cell, corner, header, sequence, drivers, loads, slew, leakage, title="", loaded=None, **rest):
        load = loads["Q"]
        window = {"lead": False, "step": 0, "changed": {"CLK": "rise"}, "energy": 1e-14 + load * 1.0,
                  "pins": {"CLK": {"t": 1e-9, "slew": 150e-12}},
                  "outputs": {"Q": {"sense": "rise", "t": 1e-9 + 10e-12 + load * 1e3, "slew": 20e-12}}}
        return [window], 1e-9, {}

    monkeypatch.setattr(transition, "run_windows", run_windows)
    arc = SimpleNamespace(name="CLK_Q", related_pin="CLK", outputs=["Q"], book="Q", sense="rise", variants=[None],
                          steady=0)
    cell = SimpleNamespace(name="fake")
    entry = {("CLK", "rise"): ENTRY}
    row = transition.table_row(cell, None, None, arc, entry, [], [150e-12], [1e-15, 5e-15, 10e-15], 0,
                               power_loads=[1e-15, 10e-15])
    q = row["outputs"]["Q"]
    assert len(q["cell_rise"]) == 3 and len(q["rise_energy"]) == 2
    assert q["rise_energy"][1] == pytest.approx(1e-14 + 10e-15)
    assert row["loads"] == [1e-15, 5e-15, 10e-15]
    with pytest.raises(MeasureError, match="not on the row's loads"):
        transition.table_row(cell, None, None, arc, entry, [], [150e-12], [1e-15, 5e-15], 0,
                             power_loads=[1e-15, 10e-15])
