import shutil
import sys
from pathlib import Path

import pytest

from ibazo import card

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "card"
ROOT = CASES.parent.parent


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case" / "ibazo"


def call(run, capsys, *arguments):
    status = card.main(["--run", str(run), *arguments])
    out, error = capsys.readouterr()
    return status, out.splitlines(), error


def fails(run, capsys, message, *arguments, status=1):
    code, out, error = call(run, capsys, "--corner", "tt", *arguments)
    assert code == status and out == []
    assert error.count("\n") == 1 and error.startswith("card: error: ")
    assert message in error, error


def test_known_case_at_100pA(run, capsys):
    status, lines, _ = call(run, capsys, "--corner", "tt")
    assert status == 0
    # thresholds in ln units, the larger sigma (OFF), and capture_us (276.4, not refractory_us 345.7) in
    # seconds for v2e and ns for ESIM
    assert lines[0] == (
        "v2e:  --pos_thres 0.142 --neg_thres 0.164 --sigma_thres 0.013 --cutoff_hz 9350 --leak_rate_hz 0.021"
        " --shot_noise_rate_hz 0.012 --refractory_period 0.000276"
    )
    assert lines[1] == "ESIM: --contrast_threshold_pos=0.142 --contrast_threshold_neg=0.164 --refractory_period_ns=276000"
    assert lines[3].startswith(f"Corner tt, photocurrent 100 pA, sign-off run {run} (verdict PASS")
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines if line.startswith("| --")}
    assert "threshold_sigma_off = 1.26 points, the larger of ON and OFF (ON 0.91)" in rows["--sigma_thres"]
    assert rows["--cutoff_hz"].endswith("| tt | schematic |")
    assert rows["--shot_noise_rate_hz"].endswith("| tt | model |")
    assert rows["--pos_thres, --contrast_threshold_pos"].endswith("| tt | extracted core |")
    assert "towards von, ON events" in rows["--leak_rate_hz"]
    refractory = rows["--refractory_period, --refractory_period_ns"]
    assert "| 0.000276, 276000 | capture_us = 276.4, from each event until the switch stops conducting" in refractory
    assert "beside refractory_us = 345.7 to rst below 0.3 V" in refractory
    assert "spec/refractory/tt/post.log" in refractory


def test_other_current_and_corner(run, capsys):
    status, lines, _ = call(run, capsys, "--corner", "ss_1v62_0c", "--iph", "1e-11")
    assert status == 0
    # the larger sigma is ON here, and the leak drifts up towards OFF events
    assert lines[0] == (
        "v2e:  --pos_thres 0.143 --neg_thres 0.153 --sigma_thres 0.014 --cutoff_hz 850 --leak_rate_hz 0.010"
        " --shot_noise_rate_hz 0.0045 --refractory_period 0.000322"
    )
    assert "towards voff, OFF events" in "\n".join(lines)


@pytest.mark.parametrize(
    "value, digits, text",
    [(0.1394, 3, "0.139"), (9352.14, 3, "9350"), (0.00912, 2, "0.0091"), (84436.6, 3, "84400"), (1.23e-5, 2, "1.2e-05"), (0.0, 2, "0")],
)
def test_significant(value, digits, text):
    assert card.significant(value, digits) == text


def test_unknown_corner_lists_the_known(run, capsys):
    status, out, error = call(run, capsys, "--corner", "nominal")
    assert status == 2 and out == []
    assert error.strip() == "card: error: unknown corner nominal; known: tt, ss_1v62_0c, ff_1v98_70c, fs_1v62_0c, ff_1v62_70c"


def test_known_corner_without_runs_fails(run, capsys):
    code, _, error = call(run, capsys, "--corner", "ff_1v98_70c")
    assert code == 1 and "no model bench log at " in error and "ff_1v98_70c/command.log" in error


def test_unknown_current_names_the_currents(run, capsys):
    fails(run, capsys, "the model bench ran its ramps at 10 pA, 100 pA, 1 nA, not at 3e-10 A", "--iph", "3e-10")


def test_folder_without_report_is_refused(run, capsys):
    (run / "report.json").unlink()
    fails(run, capsys, "no report.json, so it is no sign-off run")


def test_missing_idle_log_fails(run, capsys):
    (run / "spec" / "idle" / "tt_iph_1e-11" / "post.log").unlink()
    fails(run, capsys, "no idle run log at ")


def drop(log, name):
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith(name)))


def test_missing_cutoff_fails(run, capsys):
    drop(run / "spec" / "model" / "tt" / "command.log", "cutoff_100pA_hz")
    fails(run, capsys, "command.log has no finite cutoff_100pA_hz")


def test_missing_sigma_row_fails(run, capsys):
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith('threshold_sigma_off,"tt ')))
    fails(run, capsys, "has no threshold_sigma_off at tt iph=1e-10")


def test_idle_run_without_leak_rate_fails(run, capsys):
    log = run / "spec" / "idle" / "tt_iph_1e-11" / "post.log"
    log.write_text("no drift of vdiff: 2 events in the window\nevents = 2\n")
    fails(run, capsys, "post.log has no finite leak_rate_per_s, leak_polarity, vdiff_drift_mv_per_s")


def test_every_missing_figure_is_named_in_one_line(run, capsys):
    drop(run / "spec" / "model" / "tt" / "command.log", "cutoff_100pA_hz")
    (run / "spec" / "refractory" / "tt" / "post.log").unlink()
    fails(run, capsys, "command.log has no finite cutoff_100pA_hz; no refractory run log at ")


def test_refractory_run_without_capture_time_fails(run, capsys):
    drop(run / "spec" / "refractory" / "tt" / "post.log", "capture_us")
    fails(run, capsys, "post.log has no finite capture_us")


def test_retriggered_refractory_run_fails(run, capsys):
    log = run / "spec" / "refractory" / "tt" / "post.log"
    log.write_text(log.read_text().replace("refractory_retriggered = 0", "refractory_retriggered = 2"))
    fails(run, capsys, "2 events fired again before the switch reopened")


def test_case_is_the_generators_output(tmp_path):
    sys.path.insert(0, str(CASES))
    try:
        import make_card_case
    finally:
        sys.path.remove(str(CASES))
    make_card_case.main(tmp_path)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    kept = sorted(path.relative_to(CASE) for path in CASE.rglob("*") if path.is_file())
    assert made == kept
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASE / name).read_bytes(), name
