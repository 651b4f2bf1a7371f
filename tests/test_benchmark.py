import pytest

from cellcornerpower.benchmark import BenchmarkError, Run, report_text, standalone_deck, write_decks

DECK = """* testcell A_to_Y rise, corner typ
.lib cornerMOSlv.lib mos_tt
.include stage-0123456789abcdef.spice
.temp 25.0
.option method=gear
.param vdd=1.2 sp=1.000000e-09 lead=5.000000e-10 tr=2.000000e-11
.param cs_a=0.000000e+00
.param cl_y=1.000000e-15

Vdd vdd 0 {vdd}
Cl_Y y 0 {cl_y}
Xdut a y vdd_cell 0 testcell

.save time v(y)

.end
"""
PARAMS = {"cs_a": 3.7e-14, "cl_y": 6.48e-14, "sp": 1.6174832001e-09}
ANALYSIS = "tran 6.333e-12 1.182238e-08"


def test_overrides_follow_the_deck_params():
    lines = standalone_deck(DECK, PARAMS, ANALYSIS).splitlines()
    own = lines.index(".param cl_y=1.000000e-15")
    assert lines[own + 1:own + 4] == [".param cs_a=3.7e-14", ".param cl_y=6.48e-14", ".param sp=1.6174832e-09"]
    assert lines[own + 4:own + 6] == ["", "Vdd vdd 0 {vdd}"]


def test_control_block_runs_the_same_transient_on_one_thread():
    lines = standalone_deck(DECK, PARAMS, ANALYSIS).splitlines()
    assert lines[-7:] == [".control", "set num_threads=1", ANALYSIS, "print length(time)", "quit", ".endc", ".end"]
    assert [line for line in lines if line.lower() == ".end"] == [".end"]
    assert lines.index(".save time v(y)") < lines.index(".control")


def test_deck_without_params_is_refused():
    with pytest.raises(BenchmarkError, match="no .param"):
        standalone_deck("* empty\nR1 a 0 1k\n.end\n", PARAMS, ANALYSIS)


def test_written_decks_carry_their_includes(tmp_path):
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    (run_folder / "stage-0123456789abcdef.spice").write_text(".subckt testcell a y vdd vss\n.ends\n")
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("osdi 'psp103.osdi'\n")
    runs = [Run(DECK, ANALYSIS, PARAMS, 100), Run(DECK, ANALYSIS, dict(PARAMS, cl_y=1e-15), 90)]
    names = write_decks(runs, tmp_path / "decks", run_folder, spiceinit)
    assert names == ["run-000.sp", "run-001.sp"]
    assert (tmp_path / "decks" / ".spiceinit").read_text() == "osdi 'psp103.osdi'\n"
    assert (tmp_path / "decks" / "stage-0123456789abcdef.spice").is_file()
    assert ".param cl_y=1e-15" in (tmp_path / "decks" / "run-001.sp").read_text().splitlines()


def test_report_ratios():
    figures = {"row": 3, "core": 0, "date": "2026-01-01 00:00 UTC", "nproc": "2", "nproc_all": "8", "runs": 14,
               "ours": 50.0, "transient": 40.0, "batch": 62.5, "library": "ngspice-45", "program": "ngspice-45",
               "matched": 14, "folder": "build/benchmark/x"}
    row = next(line for line in report_text(figures).splitlines() if line.startswith("| 14 |"))
    assert row == "| 14 | 50.0 | 40.0 | 62.5 | 1.25 | 0.80 |"
