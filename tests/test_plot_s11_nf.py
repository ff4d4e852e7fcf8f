import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_nf  # noqa: E402
import plot_s11  # noqa: E402

FREQUENCY = np.linspace(3.1e9, 8.7e9, 5)


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([FREQUENCY, *columns.values()])
    path.write_text(" ".join(["frequency", *columns]) + "\n" + "\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")
    return path


def test_lo_off_takes_the_worse_code_at_each_frequency(tmp_path):
    run = tmp_path / "spec/s11/tt"
    write_table(run / "s11_code0.txt", {"s11_db": np.array([-20, -18, -16, -17, -19.0])})
    write_table(run / "s11_code31.txt", {"s11_db": np.array([-19, -19, -17, -15, -20.0])})
    frequency, worst = plot_s11.lo_off(run)
    assert list(frequency) == pytest.approx([3.1, 4.5, 5.9, 7.3, 8.7])
    assert list(worst) == [-19, -18, -16, -15, -19]


def test_garbled_or_foreign_s11_table_fails(tmp_path):
    path = write_table(tmp_path / "s11_code0.txt", {"nf": np.zeros(5)})
    with pytest.raises(ValueError, match="not a frequency"):
        plot_s11.curve(path)
    path.write_text("frequency s11_db\n3.1e9 -20\n4e9 x\n5e9 -19\n")
    with pytest.raises(ValueError, match="not numbers"):
        plot_s11.curve(path)


def test_operating_points_in_frequency_order_and_a_missing_one_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gain_3g1_db = 1\ns11_8g7_db = -12.5\ns11_3g1_db = -20\ns11_4g5_db = -18\ns11_6g0_db = -15\ns11_7g5_db = -14\n")
    assert plot_s11.operating(log) == [(3.1, -20), (4.5, -18), (6.0, -15), (7.5, -14), (8.7, -12.5)]
    log.write_text("s11_3g1_db = -20\n")
    with pytest.raises(ValueError, match="s11_4g5_db"):
        plot_s11.operating(log)


def test_s11_plot_is_written(tmp_path):
    run = tmp_path / "run"
    write_table(run / "spec/s11/tt/s11_code0.txt", {"s11_db": -20 + np.zeros(5)})
    write_table(run / "spec/s11/tt/s11_code31.txt", {"s11_db": -18 + np.zeros(5)})
    band = tmp_path / "band"
    (band / "spec/band/tt").mkdir(parents=True)
    (band / "spec/band/tt/post.log").write_text("".join(f"s11_{tag}_db = -15\n" for tag, _ in plot_s11.POINTS))
    assert plot_s11.main(["--lo-off", str(run), "--operating", str(band), "--out", str(tmp_path / "s11.png")]) == 0
    assert plot_s11.main(["--lo-off", str(band), "--out", str(tmp_path / "s11.png")]) == 1


def test_nf_table_columns_by_name(tmp_path):
    path = write_table(tmp_path / "nf_bracket.txt", {"nf_on": np.arange(5.0), "nf_cross": 10 + np.arange(5.0)})
    frequency, (cross, on) = plot_nf.table(path, ["nf_cross", "nf_on"])
    assert frequency[0] == pytest.approx(3.1)
    assert list(cross) == [10, 11, 12, 13, 14]
    assert list(on) == [0, 1, 2, 3, 4]


@pytest.mark.parametrize("text", ["frequency nf_on\n3e9 1\n4e9 2\n", "frequency nf\n3e9 1\n4e9 nan\n", "frequency nf\n3e9 1\n4e9\n", "nf\n1\n2\n"])
def test_garbled_nf_table_fails(tmp_path, text):
    path = tmp_path / "nf.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_nf.table(path, ["nf"])


def test_nf_plot_is_written(tmp_path):
    run = tmp_path / "run"
    write_table(run / "spec/nf/tt/nf.txt", {"nf": 8 + np.zeros(5)})
    write_table(run / "spec/nf_bracket/tt/nf_bracket.txt", {"nf_on": 8 + np.zeros(5), "nf_cross": 11 + np.zeros(5)})
    assert plot_nf.main(["--estimate", str(run), "--bracket", str(run), "--out", str(tmp_path / "nf.png")]) == 0
    assert (tmp_path / "nf.png").stat().st_size > 0
