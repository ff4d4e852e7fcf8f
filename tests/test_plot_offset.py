import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_offset  # noqa: E402

CASE = ROOT / "tests/cases/offset_run"


def test_values_of_the_hand_written_run():
    values = plot_offset.samples(CASE)
    assert values["offset_mv"] == [-1.0, 0.0, 1.0, 0.0]
    assert values["raw_offset_mv"] == [2.0, -2.0, 4.0, -4.0]
    assert plot_offset.sigma(values["offset_mv"]) == pytest.approx(math.sqrt(2 / 3))
    assert plot_offset.sigma(values["raw_offset_mv"]) == pytest.approx(math.sqrt(40 / 3))


def test_samples_in_number_order(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "spec/offset/tt_sample_3").rename(run / "spec/offset/tt_sample_12")
    assert plot_offset.samples(run)["offset_mv"] == [-1.0, 0.0, 0.0, 1.0]


def test_plot_is_written(tmp_path, capsys):
    assert plot_offset.main([str(CASE), "--out", str(tmp_path / "offset.png")]) == 0
    assert (tmp_path / "offset.png").stat().st_size > 0
    assert "samples = 4" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["code = 11\noffset_mv = 0.1\n", "offset_mv = x\nraw_offset_mv = 1\n", ""])
def test_missing_or_garbled_sample_fails(tmp_path, text):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "spec/offset/tt_sample_2/command.log").write_text(text)
    with pytest.raises(ValueError):
        plot_offset.samples(run)
    assert plot_offset.main([str(run), "--out", str(tmp_path / "offset.png")]) == 1


def test_sample_without_a_log_or_no_samples_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "spec/offset/tt_sample_4/command.log").unlink()
    with pytest.raises(ValueError, match="tt_sample_4"):
        plot_offset.samples(run)
    with pytest.raises(ValueError, match="no offset samples"):
        plot_offset.samples(tmp_path / "empty")
