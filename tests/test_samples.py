import pytest

from ibazo import samples


def write_samples(root, values, name="threshold_on"):
    for index, value in enumerate(values, start=1):
        folder = root / "spec" / "ramps" / f"tt_iph_1e-10_sample_{index}"
        folder.mkdir(parents=True)
        text = "" if value is None else f"{name} = {value}\nevents_on = 3\n"
        (folder / "post.log").write_text(text)


def test_mean_and_sigma(tmp_path, capsys):
    write_samples(tmp_path, [12.0, 14.0, 16.0, 18.0])
    assert samples.main([str(tmp_path), "ramps", "threshold_on"]) == 0
    assert "4 samples, mean 15.00, sigma 2.58" in capsys.readouterr().out


def test_sample_order_follows_the_number(tmp_path):
    write_samples(tmp_path, [float(value) for value in range(1, 12)])
    values = samples.collect(str(tmp_path), "ramps", ["threshold_on"])["threshold_on"]
    assert values == [float(value) for value in range(1, 12)]


def test_missing_value_fails(tmp_path, capsys):
    write_samples(tmp_path, [12.0, None, 16.0])
    assert samples.main([str(tmp_path), "ramps", "threshold_on"]) == 1
    assert "sample_2 has no single threshold_on" in capsys.readouterr().err


def test_no_samples_fails(tmp_path):
    with pytest.raises(samples.SampleError, match="no sample"):
        samples.collect(str(tmp_path), "ramps", ["threshold_on"])
