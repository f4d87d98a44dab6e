import pytest

from scripts.long_decisions import RunError, main, summarise


def write_sample(root, index, text):
    folder = root / "spec" / "decisions" / f"tt_temp_-40.0_vdd_0.9_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def sample(wrong, least):
    return f"latch_now = 8.6e-01\nwrong = {wrong}\nleast_differential_mv = {least}\ninput_min_mv = 24.8\n"


def test_counts_and_least(tmp_path):
    write_sample(tmp_path, 1, sample(0, 833.6))
    write_sample(tmp_path, 2, sample(2, 120.5))
    write_sample(tmp_path, 3, sample(1, 640.0))
    result = summarise(tmp_path)
    assert result == {"samples": 3, "decisions": 24, "wrong": 3, "least_differential_mv": 120.5}


def test_least_in_either_order(tmp_path):
    write_sample(tmp_path, 1, sample(0, 120.5))
    write_sample(tmp_path, 2, sample(0, 833.6))
    assert summarise(tmp_path)["least_differential_mv"] == 120.5


def test_missing_line_fails(tmp_path):
    write_sample(tmp_path, 1, sample(0, 833.6))
    write_sample(tmp_path, 2, "least_differential_mv = 800\n")
    with pytest.raises(RunError):
        summarise(tmp_path)


def test_garbled_count_fails(tmp_path):
    write_sample(tmp_path, 1, sample("nan", 833.6))
    with pytest.raises(RunError):
        summarise(tmp_path)


def test_count_above_eight_fails(tmp_path):
    write_sample(tmp_path, 1, sample(9, 833.6))
    with pytest.raises(RunError):
        summarise(tmp_path)


def test_empty_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
