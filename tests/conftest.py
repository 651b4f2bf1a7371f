from pathlib import Path

import pytest

from cellcornerpower import header

CASES = Path(__file__).resolve().parent / "cases"
KIT_BASE = Path("/opt/pdk/ihp-sg13g2")
TYP_LIBERTY = KIT_BASE / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_NETLIST = KIT_BASE / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def typ_header():
    return header.read_header(TYP_LIBERTY)


@pytest.fixture(scope="session")
def cell_netlist():
    return CELL_NETLIST
