import copy
import math
import sys
from pathlib import Path

import pytest

from ibazo import blocks, budget, model

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

VREF = 0.9
WINDOW = 0.05
SLOPE = 0.025
GAIN = 14.0
RATE = 1000.0
DELAY = 20e-6
VOLTS_PER_POINT = SLOPE * GAIN / 100


def corner(reset_level=0.0, trip_on=VREF, trip_off=VREF, residue=0.0, injection=0.0):
    return model.Corner(
        comparators=model.Comparators(VREF, WINDOW, WINDOW, reset_level, trip_on, trip_off),
        reset=model.Reset(residue, injection),
        gain=GAIN,
        slope={1e-10: SLOPE},
        rate={1e-10: RATE},
        delay_on={1e-10: DELAY},
        delay_off={1e-10: DELAY},
    )


def test_threshold_is_window_over_slope_and_gain_plus_the_ramp_lag():
    expected = WINDOW / VOLTS_PER_POINT + RATE * DELAY
    assert corner().threshold_on(1e-10) == pytest.approx(expected, rel=1e-9)
    assert corner().threshold_off(1e-10) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(14.3057, abs=1e-3)


def test_amplifier_offset_raises_on_and_lowers_off():
    # ideal comparators trip where their sources are, whatever the reset level
    offset = corner(reset_level=0.002, trip_on=VREF + 0.002, trip_off=VREF + 0.002)
    assert offset.comparators.offset_on == pytest.approx(0.0, abs=1e-12)
    change = 0.002 / VOLTS_PER_POINT
    assert offset.threshold_on(1e-10) - corner().threshold_on(1e-10) == pytest.approx(change, rel=1e-6)
    assert offset.threshold_off(1e-10) - corner().threshold_off(1e-10) == pytest.approx(-change, rel=1e-6)
    injected = corner(injection=0.002)
    assert injected.threshold_on(1e-10) - corner().threshold_on(1e-10) == pytest.approx(change, rel=1e-9)
    assert injected.threshold_off(1e-10) - corner().threshold_off(1e-10) == pytest.approx(-change, rel=1e-9)


def test_comparator_offset_signs():
    # an ON trip 1 mV below the reset level fires 1 mV early
    low = corner(trip_on=VREF - 0.001)
    assert low.comparators.offset_on == pytest.approx(0.001)
    assert low.threshold_on(1e-10) - corner().threshold_on(1e-10) == pytest.approx(-0.001 / VOLTS_PER_POINT, rel=1e-9)
    high = corner(trip_off=VREF - 0.001)
    assert high.threshold_off(1e-10) - corner().threshold_off(1e-10) == pytest.approx(0.001 / VOLTS_PER_POINT, rel=1e-9)


def test_closed_loop_gain_and_ota_gain_invert():
    capacitors = model.Capacitors(c1=15 * 34e-15, c2=34e-15, cp=60e-15)
    gain = model.closed_loop_gain(capacitors, 160.0)
    assert gain == pytest.approx(15 / (1 + (16 * 34 + 60) / (34 * 160)), rel=1e-9)
    assert model.ota_gain(capacitors, gain) == pytest.approx(160.0, rel=1e-9)


def samples(step_mv=1.0, count=20):
    signs = [1 if index % 2 else -1 for index in range(count)]
    return model.Samples(
        current=1e-10,
        reset_level=[1e-3 * step_mv * sign for sign in signs],
        trip_on=[VREF for _ in signs],
        trip_off=[VREF for _ in signs],
        slope=[SLOPE for _ in signs],
    )


SCALE = math.sqrt(20 / 19)
NO_KIT = model.Kit(capacitor_ratio=0.0, injection=0.0)


def test_comparator_that_follows_the_amplifier_cancels_it():
    # trips fixed at vref: each comparator's offset equals the reset level, so no threshold moves
    result = model.spread(corner(), samples(), model.Kit(capacitor_ratio=0.0, injection=1e-3))
    assert result.terms[0].on_mv == pytest.approx(SCALE, rel=1e-9)
    assert result.terms[1].on_mv == pytest.approx(SCALE, rel=1e-9)
    assert result.sampled_on_mv == pytest.approx(0.0, abs=1e-9)
    assert result.covariance_on == pytest.approx(-2 * SCALE**2, rel=1e-9)
    assert result.total_on_mv == pytest.approx(1.0, rel=1e-9)
    assert result.sigma_on == pytest.approx(result.total_on_mv * 1e-3 / VOLTS_PER_POINT, rel=1e-9)


def independent_samples(amplifier_mv, comparator_mv):
    # orthogonal sign patterns over 20 samples: no covariance between the two offsets
    first = [1 if index % 2 else -1 for index in range(20)]
    second = [1 if index % 4 < 2 else -1 for index in range(20)]
    levels = [1e-3 * amplifier_mv * sign for sign in first]
    return model.Samples(
        current=1e-10,
        reset_level=levels,
        trip_on=[VREF + level - 1e-3 * comparator_mv * sign for level, sign in zip(levels, second)],
        trip_off=[VREF + level for level in levels],
        slope=[SLOPE for _ in first],
    )


def test_spread_of_independent_samples_adds_in_power():
    result = model.spread(corner(), independent_samples(1.0, 2.0), NO_KIT)
    assert result.terms[0].on_mv == pytest.approx(SCALE, rel=1e-9)
    assert result.terms[1].on_mv == pytest.approx(2 * SCALE, rel=1e-9)
    assert result.covariance_on == pytest.approx(0.0, abs=1e-9)
    assert result.total_on_mv == pytest.approx(math.sqrt(5) * SCALE, rel=1e-9)
    # OFF trips follow the reset level: the amplifier alone
    assert result.total_off_mv == pytest.approx(SCALE, rel=1e-9)


def test_kit_injection_adds_in_power():
    result = model.spread(corner(), independent_samples(1.0, 2.0), model.Kit(capacitor_ratio=0.0, injection=2e-3))
    term = next(term for term in result.terms if term.name == "injection step")
    assert not term.sampled and term.on_mv == pytest.approx(2.0, rel=1e-9)
    assert result.total_on_mv == pytest.approx(math.sqrt(5 * SCALE**2 + 4.0), rel=1e-9)
    assert result.total_off_mv == pytest.approx(math.sqrt(SCALE**2 + 4.0), rel=1e-9)


def test_capacitor_ratio_scales_with_the_threshold():
    result = model.spread(corner(), independent_samples(0.0, 0.0), model.Kit(capacitor_ratio=0.01, injection=0.0))
    assert result.total_on_mv == pytest.approx(10 * corner().threshold_on(1e-10) * VOLTS_PER_POINT, rel=1e-9)


def test_sample_slope_scales_its_threshold():
    steep = model.Samples(current=1e-10, reset_level=[0.0] * 10, trip_on=[VREF] * 10, trip_off=[VREF] * 10, slope=[1.25 * SLOPE] * 10)
    on, off = model.sample_thresholds(corner(), steep)
    lag = RATE * DELAY
    assert on[0] - lag == pytest.approx((corner().threshold_on(1e-10) - lag) / 1.25, rel=1e-9)
    assert off[-1] - lag == pytest.approx((corner().threshold_off(1e-10) - lag) / 1.25, rel=1e-9)


def test_array_share_of_a_high_mean():
    high = corner(trip_on=VREF + 0.0065)
    mean = high.threshold_on(1e-10)
    missing, firing = model.array_share(high, lambda current: (1.0, 1.0), [1e-10])
    assert missing == pytest.approx(1 - model.normal_below(model.STEP_20_ON - mean), rel=1e-9)
    assert 0.01 < missing < 0.5
    assert firing < 1e-15


@pytest.mark.parametrize("differences", [[-0.3, 0.2, 0.1], [0.2, 0.1, -0.3], [0.1, -0.3, 0.2]])
def test_model_error_is_the_largest_size_in_any_order(differences):
    assert blocks.largest(differences) == pytest.approx(0.3)


def test_array_share_takes_the_worst_current_in_either_order():
    high = corner(trip_on=VREF + 0.0065)
    high.slope[1e-9] = SLOPE
    high.rate[1e-9] = RATE
    high.delay_on[1e-9] = DELAY
    high.delay_off[1e-9] = DELAY
    wide = {1e-10: (1.0, 1.0), 1e-9: (2.0, 2.0)}
    first, _ = model.array_share(high, wide.get, [1e-10, 1e-9])
    second, _ = model.array_share(high, wide.get, [1e-9, 1e-10])
    alone, _ = model.array_share(high, wide.get, [1e-9])
    assert first == second == alone
    assert alone > model.array_share(high, wide.get, [1e-10])[0]


def test_crossing_rate_of_white_noise():
    bandwidth = 1e4
    frequency = [bandwidth * index / 1000 for index in range(1001)]
    psd = [1e-12 for _ in frequency]
    rate, rms = model.crossing_rate(frequency, psd, 0.0)
    assert rms == pytest.approx(math.sqrt(1e-12 * bandwidth), rel=1e-6)
    assert rate == pytest.approx(bandwidth / math.sqrt(3), rel=1e-3)
    far, _ = model.crossing_rate(frequency, psd, 4 * rms)
    assert far == pytest.approx(rate * math.exp(-8), rel=1e-3)


def figures():
    """Block figures as blocks.json holds them, with round values."""
    point = {"reset_level_v": 0.0, "vpr_v": 0.8, "vsf_v": 0.4, "slope_pr_v": 0.03, "slope_v": SLOPE, "trip_on_v": VREF, "trip_off_v": VREF}
    reset = {"gain": GAIN, "residue_v": 0.0, "injection_v": 0.0, "delay_on_s": DELAY, "delay_off_s": DELAY, "resets": 4, "rate": RATE}
    signs = [1 if index % 2 else -1 for index in range(20)]
    return {
        "references": {"vref": VREF, "window_on": WINDOW, "window_off": WINDOW},
        "points": {str(current): dict(point) for current in blocks.CURRENTS},
        "resets": {str(current): dict(reset) for current in blocks.CURRENTS},
        "samples": [dict(point, reset_level_v=1e-3 * sign, trip_on_v=VREF + 1e-3 * sign, trip_off_v=VREF + 1e-3 * sign) for sign in signs],
        "capacitors": {"c1": 15 * 34e-15, "c2": 34e-15, "cp": 60e-15},
        "capacitor_ratio_spread": 0.001,
        "injection_spread_v": 0.0,
        "noise": {"vpr_rms_mv": 0.5, "follower_gain": 0.8, "frequency": [1.0, 10.0, 100.0], "psd": [1e-10, 1e-11, 1e-12]},
    }


def test_predictions_from_known_figures():
    out, spread = blocks.predictions(figures())
    assert out["model_on_100pA_points"] == pytest.approx(14.3057, abs=1e-3)
    assert out["model_off_1nA_points"] == pytest.approx(14.3057, abs=1e-3)
    # samples move the reset level and both trips together: no comparator offset, 1 mV amplifier offset
    assert spread.terms[0].on_mv == pytest.approx(1e3 * math.sqrt(20 / 19) * 1e-3, rel=1e-9)
    assert spread.terms[1].on_mv == pytest.approx(0.0, abs=1e-12)
    assert out["sigma_on_points"] == pytest.approx(spread.total_on_mv * 1e-3 / VOLTS_PER_POINT, rel=1e-9)
    assert out["mv_per_point"] == pytest.approx(1e3 * VOLTS_PER_POINT)


def test_generator_window_scales_the_model_thresholds():
    printed = {"generator_vref_v": VREF, "generator_window_on_mv": 2e3 * WINDOW, "generator_window_off_mv": 1e3 * WINDOW}
    references = blocks.generator_references(printed, "ramps_generator_10pA")
    on, off = blocks.on_generator(figures(), references, 1e-11)
    bench, _ = blocks.predictions(figures())
    assert on - bench["model_on_10pA_points"] == pytest.approx(WINDOW / VOLTS_PER_POINT, rel=1e-9)
    assert off == pytest.approx(bench["model_off_10pA_points"], rel=1e-9)


def test_generator_vref_alone_moves_no_threshold():
    printed = {"generator_vref_v": VREF + 0.036, "generator_window_on_mv": 1e3 * WINDOW, "generator_window_off_mv": 1e3 * WINDOW}
    on, off = blocks.on_generator(figures(), blocks.generator_references(printed, "generator"), 1e-9)
    bench, _ = blocks.predictions(figures())
    assert on == pytest.approx(bench["model_on_1nA_points"], rel=1e-9)
    assert off == pytest.approx(bench["model_off_1nA_points"], rel=1e-9)


def test_generator_run_without_its_window_fails_clearly():
    with pytest.raises(blocks.RunError, match="ramps_generator_1nA printed no generator_window_off_mv"):
        blocks.generator_references({"generator_vref_v": VREF, "generator_window_on_mv": 50.0}, "ramps_generator_1nA")


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda data: data.pop("samples"), "block figure samples is missing"),
        (lambda data: data["points"]["1e-10"].pop("trip_on_v"), "block figure trip_on_v is missing"),
        (lambda data: data["resets"]["1e-10"].update(gain="abc"), "gain is not a number"),
        (lambda data: data["resets"]["1e-10"].update(gain=float("nan")), "not finite"),
        (lambda data: data["points"]["1e-11"].update(slope_v=-0.02), "must be positive"),
        (lambda data: data.update(samples=data["samples"][:5]), "fewer than 10 mismatch samples"),
    ],
)
def test_missing_or_garbled_figure_fails_clearly(damage, message):
    data = copy.deepcopy(figures())
    damage(data)
    with pytest.raises(model.ModelError, match=message):
        blocks.predictions(data)


def test_budget_refuses_an_unknown_corner(capsys):
    assert budget.main(["--corner", "nokit"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1
    assert "unknown corner 'nokit'" in error[0] and "tt" in error[0] and "ff_1v98_70c" in error[0]


def test_budget_table_from_a_run_folder(tmp_path, capsys):
    import json

    (tmp_path / "blocks.json").write_text(json.dumps(figures()))
    assert budget.main(["--corner", "tt", "--run", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "| amplifier offset | 20 operating points | 1.026 |" in text
    assert "| covariance of the sampled terms | 20 operating points |" in text and "| total | | 1.027 |" in text
    assert "| total |" in text and "at most 2.5 points" in text


def test_budget_fails_on_a_folder_without_figures(tmp_path, capsys):
    assert budget.main(["--corner", "tt", "--run", str(tmp_path)]) == 1
    assert "blocks.json does not exist" in capsys.readouterr().err


def reset_comparators():
    import make_cases

    return make_cases.Reset, model.Comparators(VREF, 0.05, 0.05, -0.8e-3, VREF - 0.8e-3, VREF - 0.8e-3)


def test_reset_run_figures_from_a_known_record():
    known, comparators = reset_comparators()
    figures = blocks.reset_figures(str(CASES / "reset_known.raw"), comparators)
    assert figures["gain"] == pytest.approx(known.GAIN, rel=1e-6)
    assert figures["residue_v"] == pytest.approx(known.RESIDUE, abs=1e-9)
    assert figures["injection_v"] == pytest.approx(known.INJECTION, abs=1e-9)
    assert figures["delay_on_s"] == pytest.approx(known.DELAY_ON, abs=0.2e-6)
    assert figures["delay_off_s"] == pytest.approx(known.DELAY_OFF, abs=0.2e-6)


@pytest.mark.parametrize("name", ["ramps_known.raw", "ramps_truncated.raw", "ramps_garbled.raw"])
def test_reset_run_fails_on_a_record_it_cannot_read(name):
    _, comparators = reset_comparators()
    with pytest.raises(blocks.RunError):
        blocks.reset_figures(str(CASES / name), comparators)


def test_sample_seeds_follow_signoff():
    assert blocks.sample_seeds(0)[:3] == [1, 2, 3]
    assert blocks.sample_seeds(101)[0] == 1010001 and blocks.sample_seeds(101)[-1] == 1010100
    assert len(blocks.sample_seeds(0)) == blocks.SAMPLES == 100
