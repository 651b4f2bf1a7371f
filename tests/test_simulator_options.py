import tomllib
from pathlib import Path

import pytest

from cellcornerpower import engine

CONFIGS = sorted((Path(__file__).resolve().parent.parent / "signoff").glob("*.toml"))
RUNS = [path for path in CONFIGS if "[spice]" in path.read_text() or "[[corner]]" in path.read_text()]


def test_signoff_configurations_are_found():
    assert RUNS


@pytest.mark.parametrize("path", [path for path in RUNS if not path.name.endswith(".limits.toml")],
                         ids=lambda path: path.stem)
def test_signoff_simulates_with_our_options(path):
    assert tomllib.loads(path.read_text())["spice"]["options"] == engine.SPICE_OPTIONS


def test_decks_carry_the_options(worker, corners):
    from cellcornerpower.cells import Sequence, load_cell
    cell = load_cell("sg13g2_dfrbp_1")
    sequence = Sequence({"CLK": 0, "D": 0, "RESET_B": 0}, [], [{"RESET_B": 1}])
    deck = engine.render_sequence(cell, corners["typ"], sequence, {}, {"Q": 1e-15, "Q_N": 1e-15}, 1e-9, "options")
    assert f".option {engine.SPICE_OPTIONS}" in deck.splitlines()
