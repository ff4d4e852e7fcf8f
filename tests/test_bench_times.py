import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def touch(path, moment):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (moment, moment))


def test_times_from_file_stamps(tmp_path):
    touch(tmp_path / "spec/band/tt/run.sp", 1000)
    touch(tmp_path / "spec/band/tt/run.log", 1130)
    touch(tmp_path / "spec/trim/ss_cold/header.spice", 2000)
    touch(tmp_path / "spec/trim/ss_cold/command.log", 2045)
    rows = sorted(bench_times.run_times(tmp_path))
    assert rows == [("band", "tt", 130.0), ("trim", "ss_cold", 45.0)]


def test_no_runs_fail(tmp_path, capsys):
    assert bench_times.main(["bench_times.py", str(tmp_path)]) == 1
