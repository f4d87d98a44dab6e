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


def write_model(root, text):
    folder = root / "spec" / "model" / "tt_speed_0_temp_-40_vdd_0.9"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_model_prediction(tmp_path, capsys):
    runs = tmp_path / "runs"
    model = tmp_path / "model"
    for index in range(1, 5):
        write_sample(runs, index, sample(0, 800))
    write_model(model, "offset_sigma_mv = 5.2\np_wrong = 2.5e-03\nwrong_expected = 2\n")
    assert main([str(runs), "--model", str(model)]) == 0
    assert "model predicts 0.08 wrong" in capsys.readouterr().out


def test_model_without_p_wrong_fails(tmp_path):
    runs = tmp_path / "runs"
    model = tmp_path / "model"
    write_sample(runs, 1, sample(0, 800))
    write_model(model, "offset_sigma_mv = 5.2\np_wrong = n/a\n")
    assert main([str(runs), "--model", str(model)]) == 1


def test_model_count_must_match(tmp_path):
    write_sample(tmp_path, 1, sample(0, 800))
    assert main([str(tmp_path), str(tmp_path), "--model", str(tmp_path)]) == 1
