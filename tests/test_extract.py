import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ibazo import extract

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def figures(mode, name):
    out, _ = extract.figures(mode, extract.load(CASES / name, mode))
    return dict(out)


def run(mode, name):
    return subprocess.run(
        [sys.executable, "-m", "ibazo.extract", mode, str(CASES / name)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 2.0, 0.0])
    assert np.allclose(extract.crossings(time, signal, 0.5, rising=True), [0.5, 2.25])
    assert np.allclose(extract.crossings(time, signal, 0.5, rising=False), [1.5, 3.75])


def test_ramp_thresholds_known():
    result = figures("ramps", "ramps_known.raw")
    assert result["threshold_on"] == pytest.approx(14.0, abs=0.05)
    assert result["threshold_off"] == pytest.approx(12.0, abs=0.05)
    assert result["events_on"] == 3 and result["events_off"] == 3
    assert result["residue_mv"] == pytest.approx(1.5, abs=0.01)


def test_event_just_after_the_turn_counts():
    result = figures("ramps", "ramps_late_event.raw")
    assert result["events_on"] == 3
    assert result["threshold_on_min"] == pytest.approx(14.0, abs=0.05)
    assert result["threshold_on_max"] == pytest.approx(15.0, abs=0.05)


def test_swapped_polarity_fails():
    with pytest.raises(extract.ExtractError, match="swapped"):
        figures("ramps", "ramps_swapped.raw")


def test_event_without_reset_fails():
    with pytest.raises(extract.ExtractError, match="no measured reset"):
        figures("ramps", "ramps_no_reset.raw")


@pytest.mark.parametrize(
    "name, message",
    [
        ("ramps_no_rst.raw", "node rst"),
        ("ramps_truncated.raw", "ends after"),
        ("ramps_garbled.raw", "garbled"),
        ("no_such_file.raw", "cannot read"),
    ],
)
def test_bad_input_fails_with_one_line(name, message):
    result = run("ramps", name)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0] and lines[0].startswith("extract: error:")


def test_steps_known():
    result = figures("steps", "steps_known.raw")
    assert result["step_count"] == 12
    assert result["wrong_events"] == 0
    assert result["latency_on_2x_us"] == pytest.approx(30.0, abs=0.1)
    assert result["latency_off_2x_us"] == pytest.approx(20.0, abs=0.1)
    assert result["latency_on_20_us"] == pytest.approx(10.4, abs=0.2)


def test_steps_worst_latency_in_both_orders():
    forward = figures("steps", "steps_known.raw")
    reverse = figures("steps", "steps_known_reversed.raw")
    for name in ("latency_on_2x_us", "latency_off_2x_us"):
        assert forward[name] == pytest.approx(reverse[name], abs=0.01)


def test_steps_swapped_polarity_counts_every_large_step():
    result = figures("steps", "steps_swapped.raw")
    assert result["wrong_events"] == 16
    assert "latency_on_2x_us" not in result


def test_event_after_five_percent_step_is_wrong():
    assert figures("steps", "steps_five_percent_event.raw")["wrong_events"] == 1


@pytest.mark.parametrize(
    "points, responses, wrong",
    [
        (4.9, [], 0),
        (-4.9, [(1.0, -1)], 1),
        (18.2, [(1.0, 1)], 0),
        (18.2, [], 1),
        (18.2, [(1.0, -1)], 2),
        (18.2, [(1.0, 1), (2.0, 1)], 1),
        (-69.3, [(1.0, -1)] * 6, 0),
        (-69.3, [(1.0, -1)] * 7, 1),
        (69.3, [(1.0, 1), (2.0, -1)], 1),
    ],
)
def test_judge_step(points, responses, wrong):
    assert extract.judge_step(points, responses) == wrong


def test_idle_counts_only_the_window_and_fits_no_drift_over_events():
    out, notes = extract.idle_figures(extract.load(CASES / "ramps_known.raw", "ramps"))
    assert out == [("events", 6)]
    assert notes == ["no drift of vdiff: 6 events in the window"]


@pytest.mark.parametrize(
    "name, drift, distance, polarity",
    [("idle_rising.raw", 2.0, 54.0, -1), ("idle_falling.raw", -3.0, 55.0, 1)],
)
def test_idle_drift_known(name, drift, distance, polarity):
    result = figures("idle", name)
    assert result["events"] == 0
    assert result["vdiff_drift_mv_per_s"] == pytest.approx(drift, rel=1e-3)
    assert result["leak_distance_mv"] == pytest.approx(distance, rel=1e-3)
    assert result["leak_rate_per_s"] == pytest.approx(abs(drift) / distance, rel=1e-3)
    assert result["leak_polarity"] == polarity


@pytest.mark.parametrize("name, message", [("idle_no_vdiff.raw", "node vdiff"), ("idle_garbled.raw", "garbled")])
def test_idle_bad_input_fails_with_one_line(name, message):
    result = run("idle", name)
    assert result.returncode == 1 and result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0] and lines[0].startswith("extract: error:")


def test_refractory_times_known():
    times, retriggered = extract.refractory_times(extract.load(CASES / "refractory_known.raw", "refractory"))
    # rst holds for 100 us and falls from 1.8 V to 0 in 60 us, so it passes 0.3 V after 150 us
    assert retriggered == 0
    assert times == pytest.approx([150e-6] * 4, abs=0.1e-6)
    assert figures("refractory", "refractory_known.raw")["refractory_us"] == pytest.approx(150.0, abs=0.1)


def test_capture_times_known():
    record = extract.load(CASES / "refractory_known.raw", "refractory")
    # vdiff leaves va at 0.1 mV/us from 130 us after each event, 1 mV away at 140 us and 2 mV at 150 us;
    # va sits 0.5 mV below vref, so a capture taken against vref would read 135 us, one taken before the
    # release 0, and the 1 mV crossing alone 140 us
    assert extract.capture_times(record) == pytest.approx([130e-6] * 4, abs=0.1e-6)
    result = figures("refractory", "refractory_known.raw")
    assert result["capture_us"] == pytest.approx(130.0, abs=0.1)
    assert result["capture_min_us"] == pytest.approx(130.0, abs=0.1)
    assert result["capture_max_us"] == pytest.approx(130.0, abs=0.1)
    assert result["refractory_us"] == pytest.approx(150.0, abs=0.1)


def test_vdiff_that_never_leaves_va_fails():
    record = extract.load(CASES / "refractory_known.raw", "refractory")
    record.vdiff = record.va.copy()
    with pytest.raises(extract.ExtractError, match="vdiff never left va after the release of the event at 1.500 ms"):
        extract.capture_times(record)


def test_refractory_without_va_fails():
    result = run("refractory", "refractory_no_va.raw")
    assert result.returncode == 1 and result.stdout == ""
    assert "va" in result.stderr and result.stderr.startswith("extract: error:")


def test_event_before_the_switch_reopened_is_retriggered():
    times, retriggered = extract.refractory_times(extract.load(CASES / "refractory_retriggered.raw", "refractory"))
    assert retriggered == 1
    assert times == pytest.approx([150e-6] * 4, abs=0.1e-6)
    with pytest.raises(extract.ExtractError, match="1 events fired again before the switch reopened"):
        figures("refractory", "refractory_retriggered.raw")


def test_ramps_print_the_first_threshold_of_each_polarity():
    on, off = extract.ramp_thresholds(extract.load(CASES / "ramps_late_event.raw", "ramps"))
    result = figures("ramps", "ramps_late_event.raw")
    assert result["threshold_on_first"] == on[0] and result["threshold_off_first"] == off[0]
    # the third ON event comes after the turn and reads a point low, so the first reads above the mean
    assert result["threshold_on_first"] == pytest.approx(15.0, abs=0.05)
    assert result["threshold_on"] == pytest.approx(14.67, abs=0.05)


def test_ramps_print_the_refractory_period():
    result = figures("ramps", "ramps_known.raw")
    assert result["refractory_retriggered"] == 0
    assert result["refractory_us"] == pytest.approx(100.0, abs=0.1)


def test_no_raw_path_without_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert extract.main(["ramps"]) == 1


def test_unknown_mode_is_refused():
    assert extract.main(["noise"]) == 2


def test_one_event_against_the_ramp_fails():
    with pytest.raises(extract.ExtractError, match="1 of 7 events"):
        figures("ramps", "ramps_glitch.raw")


def test_cases_are_the_generators_output(tmp_path):
    sys.path.insert(0, str(CASES))
    try:
        import make_cases
    finally:
        sys.path.remove(str(CASES))
    make_cases.main(tmp_path)
    for written in sorted(tmp_path.glob("*.raw")):
        assert written.read_bytes() == (CASES / written.name).read_bytes(), written.name
