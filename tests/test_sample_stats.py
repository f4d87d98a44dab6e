import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sample_stats  # noqa: E402


def write_run(root, bench, folder, text):
    path = root / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def test_mean_and_sigma_of_samples(tmp_path):
    # offsets 1, 2, 6 mV: mean 3, sample sigma sqrt(7) = 2.646
    for seed, value in ((1, 1.0), (2, 2.0), (3, 6.0)):
        write_run(tmp_path, "offset", f"tt_vdd_0.9_sample_{seed}", f"noise\noffset_mv = {value}\nlast_latch_mv = 80\n")
    lines = sample_stats.summarise(sample_stats.collect(tmp_path, "offset", ["offset_mv"]), ["offset_mv"])
    assert lines == ["tt_vdd_0.9 (3 samples): offset_mv mean = 3.000, sigma = 2.646"]


def test_points_kept_apart_and_single_runs_printed(tmp_path):
    write_run(tmp_path, "order", "ss_cold_speed_0.0", "vs_lead_ps = 128.77\nbitline_kick_mv = 65.9\n")
    write_run(tmp_path, "order", "tt_speed_0.0", "vs_lead_ps = -12.5\nbitline_kick_mv = 79.2\n")
    names = ["vs_lead_ps", "bitline_kick_mv"]
    lines = sample_stats.summarise(sample_stats.collect(tmp_path, "order", names), names)
    assert lines == ["ss_cold_speed_0.0 (1 run): vs_lead_ps = 128.8; bitline_kick_mv = 65.9",
                     "tt_speed_0.0 (1 run): vs_lead_ps = -12.5; bitline_kick_mv = 79.2"]


def test_sign_of_mean_kept(tmp_path):
    for seed, value in ((1, -4.0), (2, -2.0)):
        write_run(tmp_path, "offset", f"tt_sample_{seed}", f"offset_mv = {value}\n")
    lines = sample_stats.summarise(sample_stats.collect(tmp_path, "offset", ["offset_mv"]), ["offset_mv"])
    assert lines == ["tt (2 samples): offset_mv mean = -3.000, sigma = 1.414"]


def test_failed_run_without_figure_fails(tmp_path):
    write_run(tmp_path, "offset", "tt_sample_1", "offset_mv = 1.0\n")
    write_run(tmp_path, "offset", "tt_sample_2", "Error: timestep too small\n")
    with pytest.raises(sample_stats.RunError, match="missing offset_mv"):
        sample_stats.collect(tmp_path, "offset", ["offset_mv"])


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, "offset", "tt_sample_1", "offset_mv = 1.0.2\n")
    with pytest.raises(sample_stats.RunError, match="offset_mv reads '1.0.2'"):
        sample_stats.collect(tmp_path, "offset", ["offset_mv"])


def test_nan_fails(tmp_path):
    write_run(tmp_path, "order", "tt", "vs_lead_ps = nan\n")
    with pytest.raises(sample_stats.RunError, match="vs_lead_ps reads nan"):
        sample_stats.collect(tmp_path, "order", ["vs_lead_ps"])


def test_figure_printed_twice_fails(tmp_path):
    write_run(tmp_path, "offset", "tt_sample_1", "offset_mv = 1.0\nt_sae = 2e-9\nt_sae = 2e-9\noffset_mv = 2.0\n")
    with pytest.raises(sample_stats.RunError, match="offset_mv printed twice"):
        sample_stats.collect(tmp_path, "offset", ["offset_mv"])


def test_missing_bench_fails(tmp_path):
    assert sample_stats.main([str(tmp_path), "--bench", "offset", "--figure", "offset_mv"]) == 1


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "offset" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(sample_stats.RunError, match="no run.log"):
        sample_stats.collect(tmp_path, "offset", ["offset_mv"])
