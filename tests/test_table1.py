import pytest

from checks import table1

VDD = 1.2
CN, CP = 30e-15, 20e-15
UNIT = VDD * VDD * (CN + CP)


def test_paper_table_by_hand():
    found = table1.expected(VDD, CN, CP)
    assert found["supply"] == pytest.approx((1.44 * 30e-15, 1.44 * 20e-15), rel=1e-9, abs=0)
    assert found["driver"] == pytest.approx((UNIT, 0.0), rel=1e-9, abs=0)
    assert found["input"] == pytest.approx((UNIT, -UNIT), rel=1e-9, abs=0)
    assert found["absolute"] == pytest.approx((UNIT, UNIT), rel=1e-9, abs=0)


def measured(scale):
    """Monitor energies scaled from the paper's, with a bare run of 1 fJ on every monitor added back."""
    paper = table1.expected(VDD, CN, CP)
    return {name: (rise * scale + 1e-15, fall * scale + 1e-15) for name, (rise, fall) in paper.items()}


BARE = {name: (1e-15, 1e-15) for name in table1.MONITORS}


@pytest.mark.parametrize("scale, passing", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_two_percent_limit_either_side(scale, passing):
    rows = table1.compare(measured(scale), BARE, VDD, CN, CP)
    assert all(row["passes"] for row in rows if row["share"] is not None) is passing
    # the signed input monitor sums to zero and has no share
    assert [row["share"] for row in rows if row["monitor"] == "input"] == [None]


def test_bare_run_is_subtracted():
    rows = table1.compare(measured(1.0), BARE, VDD, CN, CP)
    assert {row["monitor"]: row["total"] for row in rows}["absolute"] == pytest.approx(2 * UNIT, rel=1e-9, abs=0)


def test_missing_monitor_fails():
    found = measured(1.0)
    del found["driver"]
    with pytest.raises(KeyError):
        table1.compare(found, BARE, VDD, CN, CP)


def pending_list(tmp_path, reason):
    path = tmp_path / "pending"
    path.write_text(f"# rows\n{table1.ROW}  {reason}\n")
    return path


@pytest.mark.parametrize("worst, code", [(0.0289, 1), (0.02894, 1), (0.02896, table1.BEYOND_ROW),
                                         (0.0290, table1.BEYOND_ROW)])
def test_miss_held_to_the_row_figure(tmp_path, worst, code):
    path = pending_list(tmp_path, "not met: worst 2.89 % (the absolute input monitor above 2x)")
    assert table1.listed_miss(worst, path) == code


@pytest.mark.parametrize("reason", ["not met: the absolute monitor is 2.89 % above 2x", "not met: worst two %"])
def test_row_without_its_figure_is_an_error(tmp_path, reason):
    with pytest.raises(table1.CheckError):
        table1.listed_miss(0.0289, pending_list(tmp_path, reason))


def test_missing_row_or_list_is_an_error(tmp_path):
    other = tmp_path / "other"
    other.write_text("mission:figure:ci_time  not met: 72 minutes\n")
    with pytest.raises(table1.CheckError):
        table1.listed_miss(0.0289, other)
    with pytest.raises(table1.CheckError):
        table1.listed_miss(0.0289, tmp_path / "absent")


def test_run_that_cannot_be_made_exits_2(tmp_path, capsys):
    # an unknown corner fails before any simulation
    assert table1.main(["--corner", "nocorner", "--root", str(tmp_path), "--pending", str(tmp_path / "absent")]) == 2
    assert capsys.readouterr().out.startswith("table1: ERROR: ")


def test_relative_pending_path_survives_the_worker_folder(tmp_path, monkeypatch):
    # the worker moves into its run folder, as the simulator's session does; the miss is held to the row
    list_folder = tmp_path / "project"
    (list_folder / "signoff").mkdir(parents=True)
    (list_folder / "signoff" / "pending").write_text(f"{table1.ROW}  not met: worst 2.89 % (a run)\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    monkeypatch.chdir(list_folder)
    monkeypatch.setattr(table1.engine, "start_worker", lambda root, name: monkeypatch.chdir(run_folder))
    monkeypatch.setattr(table1, "run", lambda corner, cn, cp: measured(1.0289) if cn == CN else BARE)
    code = table1.main(["--root", str(tmp_path), "--pending", "signoff/pending"])
    assert code == 1
