import os
from pathlib import Path

import pytest

from cellcornerpower import engine, header
from cellcornerpower.cells import load_cell
from cellcornerpower.corners import load_corners
from cellcornerpower.kit import DEFAULT_ROOT, KIT_NAME, Kit, open_kit

CASES = Path(__file__).resolve().parent / "cases"
KIT = Kit(KIT_NAME, Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT))
TYP_LIBERTY = KIT.liberty()
CELL_NETLIST = KIT.cell_netlist
REPOSITORY = Path(__file__).resolve().parents[1]
CORNERS = REPOSITORY / "config" / "corners.toml"


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def typ_header():
    return header.read_header(TYP_LIBERTY)


@pytest.fixture(scope="session")
def cell_netlist():
    return CELL_NETLIST


# SIMULATION SESSION

@pytest.fixture(scope="session")
def worker(tmp_path_factory):
    """The one libngspice of the test process, started in a run folder under a temporary root."""
    return engine.start_worker(tmp_path_factory.mktemp("run_root"), 0)


@pytest.fixture(scope="session")
def corners():
    return load_corners(CORNERS)


@pytest.fixture(scope="session")
def kit_header():
    return header.read_header(open_kit().liberty())


@pytest.fixture(scope="session")
def case_cell():
    """Loader of the test cells in tests/cases.

    The engine joins a cell's netlist key to the worker root, which the tests keep in a temporary folder,
    so the key is made absolute against the repository here.
    """
    def load(name):
        cell = load_cell(name, CASES)
        if "netlist" in cell.raw:
            cell.raw["netlist"] = str(REPOSITORY / cell.raw["netlist"])
        return cell

    return load
