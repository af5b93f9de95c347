import numpy as np
import pytest

from ctank import datasheet_plots
from tests.signals import uneven_time
from tests.test_post import outputs, write_wrdata

NS = 1e-9
CONFIG = """
[[bench]]
name = "pushing"
deck = "bench/pushing.sp"
post = "python3 -m ctank.post pushing --windows-ns 10:20,30:40 --vdds 1.08,1.32 --vtunes 0.2,0.6,1.0"

[[bench]]
name = "eamp"
deck = "bench/eamp.sp"
"""


def pushing_folder(folder, frequencies):
    """Three runs of two windows, each window at its own frequency."""
    folder.mkdir(parents=True)
    for run in range(3):
        time = uneven_time(41 * NS, seed=run + 3)
        f = np.where(time < 25 * NS, frequencies[2 * run], frequencies[2 * run + 1])
        write_wrdata(folder / f"pushing_{run}.txt", time, outputs(time, f, 0.8))


def test_post_arguments_of_the_sign_off():
    arguments = datasheet_plots.post_arguments("tuning")
    assert arguments[0] == "tuning" and "--codes" in arguments
    arguments = datasheet_plots.post_arguments("pushing")
    assert arguments[0] == "pushing" and "--vdds" in arguments and "--run" not in arguments


def test_post_arguments_failures(tmp_path):
    config = tmp_path / "vco.toml"
    config.write_text(CONFIG)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.post_arguments("tuning", config)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.post_arguments("eamp", config)


def test_pushing_figures_and_plot(tmp_path):
    config = tmp_path / "vco.toml"
    config.write_text(CONFIG)
    known = [2.40e9, 2.41e9, 2.30e9, 2.32e9, 2.60e9, 2.59e9]
    for corner in datasheet_plots.CORNERS:
        pushing_folder(tmp_path / "spec" / "pushing" / corner, known)
    values = datasheet_plots.figures("pushing", tmp_path / "spec" / "pushing" / "tt", config)
    for index, f in enumerate(known):
        assert values[f"f_{index}"] == pytest.approx(f / 1e9, rel=2e-4)

    target = tmp_path / "pushing.png"
    datasheet_plots.pushing(tmp_path / "spec", target, config)
    assert 1000 < target.stat().st_size < datasheet_plots.SIZE_LIMIT


def test_missing_run_fails(tmp_path):
    config = tmp_path / "vco.toml"
    config.write_text(CONFIG)
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figures("pushing", tmp_path / "nowhere", config)
