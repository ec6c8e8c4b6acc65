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


def points(folder, count):
    """Point files stamped with the run's first file, so that the run's span stays."""
    start = min(os.lstat(entry).st_mtime for entry in folder.iterdir())
    for index in range(count):
        path = folder / f"point_{index}.wrdata"
        path.touch()
        os.utime(path, (start, start))


def test_reference_point_from_typical_coverage_runs(tmp_path):
    run(tmp_path / "coverage" / "tt_temp_-40_vdd_1.14", 0, 48)
    run(tmp_path / "coverage" / "tt_temp_110_vdd_1.26", 100, 196)
    run(tmp_path / "coverage" / "ss_cold_temp_-40_vdd_1.14", 0, 400)
    for corner in ("tt_temp_-40_vdd_1.14", "tt_temp_110_vdd_1.26", "ss_cold_temp_-40_vdd_1.14"):
        points(tmp_path / "coverage" / corner, 4)
    # 144 s over 8 typical points; the slow corner's run is left out
    assert runtime.reference_point(str(tmp_path)) == pytest.approx((18.0, 2))


def test_reference_points_are_printed(tmp_path, capsys):
    run(tmp_path / "coverage" / "tt", 0, 40)
    points(tmp_path / "coverage" / "tt", 4)
    run(tmp_path / "count" / "tt", 0, 600)
    assert runtime.main(["runtime", str(tmp_path), "--whole", "20"]) == 0
    printed = capsys.readouterr().out
    assert "reference point: 10.0 CPU-s" in printed
    assert "| count | 1 | 10.0 | 60 | 10.0 |" in printed
    assert "| whole run | | 20.0 | 120 | |" in printed


def test_no_typical_coverage_run_fails(tmp_path):
    run(tmp_path / "coverage" / "ss_cold", 0, 40)
    points(tmp_path / "coverage" / "ss_cold", 4)
    with pytest.raises(runtime.TimingError):
        runtime.reference_point(str(tmp_path))


def test_coverage_run_without_points_fails(tmp_path):
    run(tmp_path / "coverage" / "tt", 0, 40)
    with pytest.raises(runtime.TimingError):
        runtime.reference_point(str(tmp_path))


def test_garbled_whole_time_is_refused(tmp_path):
    run(tmp_path / "coverage" / "tt", 0, 40)
    points(tmp_path / "coverage" / "tt", 4)
    assert runtime.main(["runtime", str(tmp_path), "--whole", "fast"]) == 2
