# ---------------------------------------------------------------------------
# test_runtime.py : bench times from run folders
# ---------------------------------------------------------------------------
import os

import pytest

from meas import runtime


def run(folder, start, end, names=("run.sp", "run.log")):
    os.makedirs(folder)
    for name, stamp in zip(names, (start, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


def test_cpu_and_span_of_two_benches(tmp_path):
    run(tmp_path / "coverage" / "tt", 1000, 1120)
    run(tmp_path / "coverage" / "ss_cold", 1060, 1240)
    run(tmp_path / "count" / "tt", 2000, 2600)
    table = runtime.bench_times(str(tmp_path))
    assert table["coverage"] == pytest.approx((2, 5.0, 4.0))
    assert table["count"] == pytest.approx((1, 10.0, 10.0))


def test_nested_sample_folders_are_runs(tmp_path):
    run(tmp_path / "overlap" / "tt" / "sample_1", 0, 60)
    run(tmp_path / "overlap" / "tt" / "sample_2", 30, 150)
    assert runtime.bench_times(str(tmp_path))["overlap"] == pytest.approx((2, 3.0, 2.5))


def test_link_to_an_older_file_is_not_the_start(tmp_path):
    run(tmp_path / "count" / "tt", 5000, 5300)
    built = tmp_path / "count.vvp"
    built.touch()
    os.utime(built, (100, 100))
    link = tmp_path / "count" / "tt" / "cosim"
    link.symlink_to(built)
    os.utime(link, (5000, 5000), follow_symlinks=False)
    assert runtime.bench_times(str(tmp_path))["count"] == pytest.approx((1, 5.0, 5.0))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(runtime.TimingError):
        runtime.bench_times(str(tmp_path / "absent"))


def test_bench_without_runs_fails(tmp_path):
    os.makedirs(tmp_path / "coverage" / "tt")
    with pytest.raises(runtime.TimingError):
        runtime.bench_times(str(tmp_path))
