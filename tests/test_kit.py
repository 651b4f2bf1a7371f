import os

import pytest

from cellcornerpower import kit, ngspice
from cellcornerpower.kit import KitError
from cellcornerpower.ngspice import SpiceError


def test_unknown_kit_name_raises():
    with pytest.raises(KitError, match="nokit"):
        kit.open_kit("nokit")


def test_kit_root_without_corner_library_raises(tmp_path):
    stub = kit.Kit(kit.KIT_NAME, tmp_path)
    for path in [stub.spiceinit, stub.cell_netlist, stub.liberty(), *stub.osdi]:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    with pytest.raises(KitError, match="cornerMOSlv.lib"):
        kit.open_kit(root=tmp_path)


def test_open_kit_sets_pdk_over_shell_value(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    opened = kit.open_kit()
    assert os.environ["PDK"] == "ihp-sg13g2"
    assert opened.name == "ihp-sg13g2"
    assert opened.corner_lib.is_file()
    message = capsys.readouterr().err
    assert message.count("\n") == 1
    assert "PDK=nokit" in message and "ignored" in message and "fixed to ihp-sg13g2" in message


@pytest.mark.parametrize("shell", ["ihp-sg13g2", None])
def test_open_kit_is_quiet_without_another_shell_kit(monkeypatch, capsys, shell):
    if shell is None:
        monkeypatch.delenv("PDK", raising=False)
    else:
        monkeypatch.setenv("PDK", shell)
    kit.open_kit()
    assert os.environ["PDK"] == "ihp-sg13g2"
    assert capsys.readouterr().err == ""


def test_dfrbp_port_order_from_kit_netlist(cell_netlist):
    found = kit.read_subcircuits(cell_netlist, ["sg13g2_dfrbp_1"])
    ports, text = found["sg13g2_dfrbp_1"]
    assert ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert text.lower().rstrip().endswith(".ends")


def test_missing_subcircuit_raises(cell_netlist):
    with pytest.raises(KitError, match="sg13g2_nosuchcell"):
        kit.read_subcircuits(cell_netlist, ["sg13g2_dfrbp_1", "sg13g2_nosuchcell"])


# NGSPICE SESSION GUARDS

@pytest.fixture
def no_library(monkeypatch):
    def refuse():
        raise AssertionError("libngspice was loaded")
    monkeypatch.setattr(ngspice, "_find_library", refuse)


def test_session_refuses_other_pdk(tmp_path, monkeypatch, no_library):
    (tmp_path / ".spiceinit").write_text("* run folder init\n")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SpiceError, match="not ihp-sg13g2"):
        ngspice.Session(tmp_path)


def test_session_refuses_unset_pdk(tmp_path, monkeypatch, no_library):
    (tmp_path / ".spiceinit").write_text("* run folder init\n")
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(SpiceError, match="not ihp-sg13g2"):
        ngspice.Session(tmp_path)


def test_session_refuses_run_folder_without_spiceinit(tmp_path, monkeypatch, no_library):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    with pytest.raises(SpiceError, match="no .spiceinit"):
        ngspice.Session(tmp_path)
