import shutil
from pathlib import Path

import pytest

from ibazo import signoff_run
from ibazo.signoff_run import RunError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet" / "signoff"
CORNERS = ["tt", "ss_1v62_0c", "ff_1v98_70c", "fs_1v62_0c", "ff_1v62_70c"]


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "signoff")
    return tmp_path / "signoff" / "ibazo"


def test_report_of_a_known_run():
    report = signoff_run.signoff_run(str(CASE / "ibazo"), "ibazo")
    assert report["verdict"] == "PASS"
    assert signoff_run.item_status(report, "threshold_on") == "met"


def test_sim_folder_is_refused(run):
    (run / "report.json").unlink()
    with pytest.raises(RunError, match="no report.json, so it is no sign-off run"):
        signoff_run.signoff_run(str(run), "ibazo")


def test_report_of_another_configuration_is_refused():
    with pytest.raises(RunError, match="is the report of 'core', not of ibazo"):
        signoff_run.signoff_run(str(CASE / "core"), "ibazo")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RunError, match="no sign-off folder at .*core"):
        signoff_run.signoff_run(str(tmp_path / "core"), "core")


def test_item_status_of_pending_missed_and_unknown_rows():
    report = {"checks": {"spec": {"items": [{"name": "a", "status": "fail", "pending": True}, {"name": "b", "status": "fail"}]}}}
    assert signoff_run.item_status(report, "a") == "pending"
    assert signoff_run.item_status(report, "b") == "missed"
    with pytest.raises(RunError, match="the sign-off report has no row c"):
        signoff_run.item_status(report, "c")


def test_corner_values_pick_the_parameter():
    path = CASE / "ibazo" / "spec" / "values.csv"
    values = signoff_run.read_values(path)
    found = signoff_run.corner_values(values, "threshold_on", CORNERS, "iph=1e-09", path)
    assert found == pytest.approx(dict(zip(CORNERS, (12.0, 12.1, 12.2, 12.3, 12.4))))
    # without a parameter, the worst (largest) of the corner's values
    assert signoff_run.corner_values(values, "threshold_on", ["tt"], None, path)["tt"] == 13.0


def test_missing_corner_fails(run):
    values = run / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines(True) if not line.startswith("threshold_on,fs_1v62_0c iph=1e-11")]
    values.write_text("".join(kept))
    with pytest.raises(RunError, match="has no threshold_on at fs_1v62_0c iph=1e-11"):
        signoff_run.corner_values(signoff_run.read_values(values), "threshold_on", CORNERS, "iph=1e-11", values)


def test_value_that_is_no_number_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt iph=1e-11,13.0,", "tt iph=1e-11,nothing,", 1))
    with pytest.raises(RunError, match=r"values.csv line \d+: threshold_on has no number \('nothing'\)"):
        signoff_run.read_values(values)


def test_model_runs_of_a_known_run():
    runs = signoff_run.model_runs(str(CASE / "ibazo"), CORNERS)
    assert runs["fs_1v62_0c"]["sigma_on_points"] == pytest.approx(0.98)


def test_missing_model_figure_fails(run):
    log = run / "spec" / "model" / "ss_1v62_0c" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("sigma_on_points")))
    with pytest.raises(RunError, match="ss_1v62_0c/command.log has no finite sigma_on_points"):
        signoff_run.model_runs(str(run), CORNERS)


def test_model_figure_that_is_no_number_fails(run):
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("share_firing_5_percent = 0", "share_firing_5_percent = nan"))
    with pytest.raises(RunError, match="tt/command.log has no finite share_firing_5_percent"):
        signoff_run.model_runs(str(run), CORNERS)


def test_missing_model_run_fails(run):
    shutil.rmtree(run / "spec" / "model" / "fs_1v62_0c")
    with pytest.raises(RunError, match="no model run at .*fs_1v62_0c"):
        signoff_run.model_runs(str(run), CORNERS)


def test_table_of_a_known_run():
    table = signoff_run.read_table(CASE / "ibazo" / "spec" / "table.md")
    assert all(row["status"].startswith("met") for row in table.values())


@pytest.mark.parametrize("amperes, text", [(2e-10, "200 pA"), (4e-9, "4 nA"), (1e-11, "10 pA"), (5e-13, "5e-13 A")])
def test_format_current(amperes, text):
    assert signoff_run.format_current(amperes) == text


def test_table_lines():
    assert signoff_run.table_lines(["A", "B"], [["1", "2"]]) == ["| A | B |", "|---|---|", "| 1 | 2 |", ""]
