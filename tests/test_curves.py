import tomllib
from pathlib import Path

import pytest

from ibazo import blocks, curves, extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CURVES = CASES / "datasheet" / "curves"
CORNERS = ["tt", "ss_1v62_0c", "ff_1v98_70c", "fs_1v62_0c", "ff_1v62_70c"]


def test_run_folder_names_follow_signoff():
    assert curves.run_folder("tt", iph=1e-9) == "tt_iph_1e-09"
    assert curves.run_folder("ss_1v62_0c", iph=1e-9, ib_refr=5e-10) == "ss_1v62_0c_ib_refr_5e-10_iph_1e-09"


def test_plan_runs_each_corner_once_per_kind_and_amplifier_bias():
    runs = curves.plan(["tt", "ff_1v62_70c"], 4, "build/curves")
    kinds = ["sweep", "refractory_ib_amp_2e-09", "refractory_ib_amp_4e-09", "noise"]
    assert [run["name"] for run in runs] == [f"{corner}_{kind}" for corner in ("tt", "ff_1v62_70c") for kind in kinds]
    refractory = runs[1]["command"]
    assert refractory[:5] == ["signoff", "sim", "signoff/ibazo.toml", "refractory", "--corner"]
    assert "--samples" in refractory and refractory[refractory.index("--samples") + 1] == "0"
    assert refractory[refractory.index("-j") + 1] == "4"
    at = [value for flag, value in zip(refractory, refractory[1:]) if flag == "--at"]
    assert at == ["ib_amp=2e-09", "ib_refr=2e-11,5e-11,1e-10,2e-10,5e-10,1e-09"]
    assert refractory[-2:] == ["--out", "build/curves/runs/tt_refractory_ib_amp_2e-09"]
    shortest = runs[2]["command"]
    assert [value for flag, value in zip(shortest, shortest[1:]) if flag == "--at"] == ["ib_amp=4e-09", "ib_refr=2e-09,4e-09"]
    assert (runs[1]["ib_amp"], runs[2]["ib_amp"]) == (2e-9, 4e-9)


def test_refractory_table_holds_the_default_and_the_rows_ends():
    limits = tomllib.load(open(ROOT / "signoff" / "ibazo.toml", "rb"))
    rows = {row["name"]: row for row in limits["spec"]}
    table = [setting.ib_refr for setting in curves.REFRACTORY_SETTINGS]
    assert table == sorted(table) and curves.DEFAULT_REFRACTORY_CURRENT in table
    assert rows["refractory_short"]["at"]["ib_refr"] == table[-1]
    assert rows["refractory_long"]["at"]["ib_refr"] == table[0]
    largest = curves.REFRACTORY_SETTINGS[-1]
    for name in ("refractory_short", "function_short_refractory", "threshold_on_short", "threshold_off_short"):
        assert (rows[name]["at"]["ib_refr"], rows[name]["at"]["ib_amp"]) == largest


def test_defaults_are_the_bench_values():
    values = blocks.deck_params("benches/biases.spice", ROOT, names=("ib_amp", "ib_refr"))
    assert values["ib_amp"] == pytest.approx(curves.DEFAULT_AMPLIFIER_CURRENT, rel=1e-9)
    assert values["ib_refr"] == pytest.approx(curves.DEFAULT_REFRACTORY_CURRENT, rel=1e-9)


def test_only_the_two_largest_ib_refr_take_a_larger_ib_amp():
    *others, second, largest = curves.REFRACTORY_SETTINGS
    assert {setting.ib_amp for setting in others} == {curves.DEFAULT_AMPLIFIER_CURRENT} == {2e-9}
    assert (second, largest) == ((2e-9, 4e-9), (4e-9, 4e-9))


def test_shortest_interval_of_a_known_record():
    # OFF events 12 points apart on a 5 points/ms ramp, each after a 100 us hold
    interval = curves.shortest_interval(extract.load(CASES / "ramps_known.raw", "ramps"))
    assert interval == pytest.approx(2.5e-3, rel=1e-3)


def test_event_window_of_a_known_record():
    rows, event = curves.event_window(extract.load(CASES / "steps_known.raw", "steps"))
    assert event["latency_us"] == pytest.approx(12.0, abs=0.01)
    assert event["reset_end_us"] == pytest.approx(112.0, abs=0.01)
    assert rows[0]["time_us"] >= -curves.WAVEFORM_BEFORE * 1e6 - 1e-6
    assert max(row["on_v"] for row in rows) == pytest.approx(1.8)


def sweep(tmp_path, post):
    run = {"name": "tt_sweep", "corner": "tt", "kind": "sweep", "folder": str(tmp_path)}
    for current in curves.CURRENTS:
        for bench in ("ramps", "steps"):
            folder = tmp_path / "spec" / bench / curves.run_folder("tt", iph=current)
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(post(bench, current))
    return [run]


def test_figures_come_from_each_run_folder(tmp_path):
    def post(bench, current):
        if bench == "ramps":
            return f"threshold_on = {13 + 0.1 * curves.CURRENTS.index(current):.1f}\nthreshold_off = 14\nevents_on = 3\nevents_off = 3\nresidue_mv = -0.8\n"
        return "step_count = 12\nwrong_events = 0\nlatency_off_2x_us = 17.5\nlatency_on_2x_us = 17\nlatency_on_20_us = 40\nlatency_off_20_us = 41\n"

    failures = []
    thresholds, latency = curves.thresholds_and_latency(sweep(tmp_path, post), failures)
    assert failures == []
    assert len(thresholds) == len(curves.CURRENTS) == len(latency)
    assert thresholds[-1]["threshold_on"] == pytest.approx(13.8)
    assert latency[0]["latency_on_2x_us"] == 17.0


def test_a_failed_run_is_recorded(tmp_path):
    def post(bench, current):
        if bench == "steps" and current == 1e-12:
            return "extract: error: no contrast step in the judged window\n"
        return "threshold_on = 13\nthreshold_off = 14\nevents_on = 3\nevents_off = 3\nresidue_mv = -0.8\n" + (
            "wrong_events = 0\nlatency_off_2x_us = 17.5\nlatency_on_2x_us = 17\nlatency_on_20_us = 40\nlatency_off_20_us = 41\n"
        )

    failures = []
    _, latency = curves.thresholds_and_latency(sweep(tmp_path, post), failures)
    assert len(failures) == 1 and failures[0].endswith("tt_iph_1e-12 printed no latency_on_2x_us, latency_off_2x_us, latency_on_20_us, latency_off_20_us, wrong_events")
    assert latency[0]["latency_on_2x_us"] == ""


def test_a_missed_step_has_no_latency(tmp_path):
    def post(bench, current):
        if bench == "ramps":
            return "threshold_on = 13\nthreshold_off = 14\nevents_on = 3\nevents_off = 3\nresidue_mv = -0.8\n"
        wrong = 1 if current == 1e-12 else 0
        latency_20 = "" if wrong else "latency_on_20_us = 40\n"
        return f"wrong_events = {wrong}\nlatency_off_2x_us = 17.5\nlatency_on_2x_us = 17\n{latency_20}latency_off_20_us = 41\n"

    failures = []
    _, latency = curves.thresholds_and_latency(sweep(tmp_path, post), failures)
    assert failures == []
    assert latency[0]["latency_on_20_us"] == "" and latency[0]["wrong_events"] == 1
    assert latency[1]["latency_on_20_us"] == 40


def test_a_step_latency_missing_without_a_miss_is_a_failure(tmp_path):
    def post(bench, current):
        if bench == "ramps":
            return "threshold_on = 13\nthreshold_off = 14\nevents_on = 3\nevents_off = 3\nresidue_mv = -0.8\n"
        return "wrong_events = 0\nlatency_off_2x_us = 17.5\nlatency_on_2x_us = 17\nlatency_off_20_us = 41\n"

    failures = []
    curves.thresholds_and_latency(sweep(tmp_path, post), failures)
    assert len(failures) == len(curves.CURRENTS) and failures[0].endswith("printed no latency_on_20_us")


def test_load_reads_numbers():
    rows = curves.load(str(CURVES), "refractory.csv", ["ib_refr_a", "ib_amp_a", "refractory_us", "capture_us"], CORNERS)
    assert (rows[3]["ib_refr_a"], rows[3]["ib_amp_a"], rows[3]["refractory_us"], rows[3]["capture_us"]) == (2e-10, 2e-9, 300.0, 240.0)


def test_datasheet_case_has_the_columns_of_refractory_csv():
    header = (CURVES / "refractory.csv").read_text().splitlines()[0]
    assert header.split(",") == list(curves.REFRACTORY_COLUMNS)


def test_load_fails_on_a_missing_corner(tmp_path):
    text = (CURVES / "thresholds.csv").read_text().splitlines(True)
    (tmp_path / "thresholds.csv").write_text("".join(line for line in text if not line.startswith("fs_1v62_0c")))
    with pytest.raises(curves.CurvesError, match="has no corner fs_1v62_0c"):
        curves.load(str(tmp_path), "thresholds.csv", ["threshold_on"], CORNERS)


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(curves.CurvesError, match="no curve at .*noise.csv"):
        curves.load(str(tmp_path), "noise.csv", ["frequency_hz"], CORNERS)


def refractory_runs(tmp_path, monkeypatch, figures):
    """Refractory runs of both ib_amp groups at tt, whose extractor gives figures(ib_refr) for each folder."""
    runs = [run for run in curves.plan(["tt"], 1, str(tmp_path)) if run["kind"] == "refractory"]
    settings = {}
    for setting in curves.REFRACTORY_SETTINGS:
        run = next(run for run in runs if run["ib_amp"] == setting.ib_amp)
        folder = curves.bench_folder(run, "refractory", ib_amp=setting.ib_amp, ib_refr=setting.ib_refr)
        settings[str(Path(folder) / "refractory.raw")] = setting.ib_refr
    monkeypatch.setattr(curves.extract, "load", lambda path, mode: settings[str(path)])
    monkeypatch.setattr(curves.extract, "figures", lambda mode, current: (figures(current), []))
    monkeypatch.setattr(curves, "shortest_interval", lambda current: 1e-4 * 2e-10 / current)
    return runs


def known_figures(current):
    refractory = 300.0 * 2e-10 / current
    capture = 0.8 * refractory
    return [
        ("refractory_retriggered", 0),
        ("refractory_us", refractory),
        ("refractory_min_us", refractory - 1),
        ("refractory_max_us", refractory + 1),
        ("refractory_events", 6),
        ("capture_us", capture),
        ("capture_min_us", capture - 1),
        ("capture_max_us", capture + 1),
        ("residue_mv", -0.8),
    ]


def test_refractory_rows_hold_both_times_and_ib_amp(tmp_path, monkeypatch):
    failures = []
    rows = curves.refractory_periods(refractory_runs(tmp_path, monkeypatch, known_figures), failures)
    assert failures == []
    assert [float(row["ib_refr_a"]) for row in rows] == [setting.ib_refr for setting in curves.REFRACTORY_SETTINGS]
    default = rows[3]
    assert (default["ib_refr_a"], default["ib_amp_a"]) == ("2e-10", "2e-09")
    assert default["refractory_us"] == pytest.approx(300.0) and default["capture_us"] == pytest.approx(240.0)
    assert default["max_rate_per_s"] == pytest.approx(1e4)
    assert (rows[-1]["ib_amp_a"], rows[-1]["capture_us"]) == ("4e-09", pytest.approx(12.0))
    assert rows[-1]["run"].endswith("tt_refractory_ib_amp_4e-09/spec/refractory/tt_ib_amp_4e-09_ib_refr_4e-09")


def test_refractory_csv_has_both_times_and_ib_amp(tmp_path, monkeypatch):
    failures = []
    rows = curves.refractory_periods(refractory_runs(tmp_path, monkeypatch, known_figures), failures)
    curves.write_csv(tmp_path / "refractory.csv", rows, curves.REFRACTORY_COLUMNS)
    loaded = curves.load(str(tmp_path), "refractory.csv", ["ib_refr_a", "ib_amp_a", "refractory_us", "capture_us"], ["tt"])
    assert (loaded[3]["refractory_us"], loaded[3]["capture_us"], loaded[3]["ib_amp_a"]) == (300.0, 240.0, 2e-9)


def test_refractory_run_without_capture_time_fails(tmp_path, monkeypatch):
    def figures(current):
        return [(name, value) for name, value in known_figures(current) if not name.startswith("capture")]

    failures = []
    rows = curves.refractory_periods(refractory_runs(tmp_path, monkeypatch, figures), failures)
    assert len(failures) == len(curves.REFRACTORY_SETTINGS)
    assert failures[0].endswith("printed no capture_us, capture_min_us, capture_max_us")
    assert rows[0]["capture_us"] == "" and rows[0]["refractory_us"] == ""


def test_capture_time_that_does_not_fall_fails(tmp_path, monkeypatch):
    def figures(current):
        found = dict(known_figures(current))
        if current == 4e-9:
            found["capture_us"] = 30.0
        return list(found.items())

    failures = []
    curves.refractory_periods(refractory_runs(tmp_path, monkeypatch, figures), failures)
    assert failures == ["tt: capture_us does not fall with every step of ib_refr"]
