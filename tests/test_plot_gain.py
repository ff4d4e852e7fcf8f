import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_gain  # noqa: E402

GAINS = "gain_3g1_db = 1.0\ngain_4g5_db = 0.8\ngain_6g0_db = 0.4\ngain_7g5_db = 0.1\ngain_8g7_db = -0.4\n"


def band_run(folder, corners, bench="band"):
    for corner in corners:
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "post.log").write_text(GAINS)
    return folder


def test_corners_in_their_usual_order_and_samples_left_out(tmp_path):
    run = band_run(tmp_path / "run", ["ss_hot", "tt", "ff_cold", "tt_sample_1"])
    assert list(plot_gain.corner_logs([run], "band")) == ["tt", "ss_hot", "ff_cold"]


def test_two_folders_add_up_and_a_missing_bench_fails(tmp_path):
    first = band_run(tmp_path / "a", ["tt"])
    second = band_run(tmp_path / "b", ["ss_cold"])
    other = band_run(tmp_path / "c", ["ff_cold"], bench="band_operation")
    assert list(plot_gain.corner_logs([second, first], "band")) == ["tt", "ss_cold"]
    assert list(plot_gain.corner_logs([other], "band_operation")) == ["ff_cold"]
    with pytest.raises(ValueError, match="no band run"):
        plot_gain.corner_logs([first, other], "band")


def test_model_curve_by_corner_in_frequency_order(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("corner,rf_ghz,gain_db\ntt,8.7,-0.5\ntt,3.1,1.1\nss_hot,3.1,0.2\n")
    assert plot_gain.model_curves(path) == {"tt": [(3.1, 1.1), (8.7, -0.5)], "ss_hot": [(3.1, 0.2)]}
    path.write_text("rf_ghz,gain_db\n5.0,0.6\n")
    assert plot_gain.model_curves(path) == {"": [(5.0, 0.6)]}


@pytest.mark.parametrize("text", ["rf_ghz,gain\n5,1\n", "rf_ghz,gain_db\n5,x\n", "rf_ghz,gain_db\n", ""])
def test_garbled_model_fails(tmp_path, text):
    path = tmp_path / "model.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_gain.model_curves(path)


def test_plot_is_written_and_a_garbled_run_fails(tmp_path):
    run = band_run(tmp_path / "run", ["tt", "ss_hot"])
    assert plot_gain.main([str(run), "--out", str(tmp_path / "gain.png")]) == 0
    assert (tmp_path / "gain.png").stat().st_size > 0
    (run / "spec/band/ss_hot/post.log").write_text("gain_3g1_db = 1.0\n")
    assert plot_gain.main([str(run), "--out", str(tmp_path / "gain.png")]) == 1


def test_model_grid_read_from_model_runs(tmp_path):
    folder = tmp_path / "run"
    for corner, text in (("tt", "model_gain_db = 0.8\nmodel_gain_8g7_db = -0.6\nmodel_gain_3g1_db = 1.5\n"),
                         ("ss_hot", "model_gain_5g0_db = 0.3\n")):
        (folder / "spec" / "model" / corner).mkdir(parents=True)
        (folder / "spec" / "model" / corner / "command.log").write_text(text)
    assert plot_gain.model_run_curves([folder]) == {"tt": [(3.1, 1.5), (8.7, -0.6)], "ss_hot": [(5.0, 0.3)]}
    (folder / "spec" / "model" / "ss_hot" / "command.log").write_text("gm_ms = 51\n")
    with pytest.raises(ValueError, match="no model_gain"):
        plot_gain.model_run_curves([folder])
