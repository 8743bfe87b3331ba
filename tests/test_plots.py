from pathlib import Path

import pytest

from ibazo import curves, plots

CURVES = Path(__file__).resolve().parent / "cases" / "datasheet" / "curves"
CORNERS = ["tt", "ss_1v62_0c", "ff_1v98_70c", "fs_1v62_0c", "ff_1v62_70c"]


def test_refractory_plot_of_the_case(tmp_path):
    plots.refractory(str(CURVES), CORNERS, tmp_path / "refractory.png")
    assert (tmp_path / "refractory.png").read_bytes().startswith(b"\x89PNG")


def test_refractory_plot_needs_the_capture_time(tmp_path):
    text = (CURVES / "refractory.csv").read_text().replace(",capture_us,", ",other_us,", 1)
    (tmp_path / "refractory.csv").write_text(text)
    with pytest.raises(curves.CurvesError, match="has no column capture_us"):
        plots.refractory(str(tmp_path), CORNERS, tmp_path / "refractory.png")
