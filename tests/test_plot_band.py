import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_band  # noqa: E402


def test_gains_in_frequency_order(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gain_8g7_db = -0.4\ngain_3g1_db = 0.8\ngain_4g5_db = 0.4\ngain_6g0_db = 0.1\ngain_7g5_db = 0.0\n")
    assert plot_band.band_gains(log) == [(3.1, 0.8), (4.5, 0.4), (6.0, 0.1), (7.5, 0.0), (8.7, -0.4)]


def test_missing_or_garbled_gain_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gain_3g1_db = 0.8\n")
    with pytest.raises(ValueError):
        plot_band.band_gains(log)
    log.write_text("gain_3g1_db = x\ngain_4g5_db = 1\ngain_6g0_db = 1\ngain_7g5_db = 1\ngain_8g7_db = 1\n")
    with pytest.raises(ValueError):
        plot_band.band_gains(log)
