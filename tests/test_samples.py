import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "samples.py"
spec = importlib.util.spec_from_file_location("samples", SCRIPT)
samples = importlib.util.module_from_spec(spec)
spec.loader.exec_module(samples)


def run_folder(root, name, post=None):
    folder = root / name
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def figures(error, settle):
    return f"offset_mv = 0.1\nerror_pct = {error}\nsettle_us = {settle}\n"


def test_table_lists_every_sample_in_order(tmp_path, capsys):
    run_folder(tmp_path, "slow", figures(0.135, 511))
    run_folder(tmp_path, "slow_sample_10", figures(0.5, 400))
    run_folder(tmp_path, "slow_sample_2", figures(0.3, 600))
    assert samples.main(["samples.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| slow, no mismatch | 0.135 | 511 |"
    assert lines[3] == "| slow, sample 2 | 0.300 | 600 |"
    assert lines[4] == "| slow, sample 10 | 0.500 | 400 |"
    assert "2 samples measured, 0 failed." in lines
    assert "error_pct: mean 0.4, sigma 0.1414, least 0.3, most 0.5" in lines


def test_failed_sample_is_listed_and_fails(tmp_path, capsys):
    run_folder(tmp_path, "slow_sample_1", figures(0.3, 600))
    run_folder(tmp_path, "slow_sample_2")
    run_folder(tmp_path, "slow_sample_3", "error_pct = 0.2\n")
    run_folder(tmp_path, "slow_sample_4", "error_pct = garbled\nsettle_us = 400\n")
    assert samples.main(["samples.py", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "| slow, sample 2 | failed: no post.log | |" in out
    assert "| slow, sample 3 | failed: no settle_us | |" in out
    assert "| slow, sample 4 | failed: unread line" in out
    assert "1 samples measured, 3 failed." in out


def test_missing_folder_fails(tmp_path, capsys):
    assert samples.main(["samples.py", str(tmp_path / "function")]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_folder_without_samples_fails(tmp_path, capsys):
    run_folder(tmp_path, "slow", figures(0.135, 511))
    assert samples.main(["samples.py", str(tmp_path)]) == 2
    assert "no sample runs" in capsys.readouterr().err
