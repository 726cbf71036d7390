"""Sample table of a records run on made-up run folders."""

import importlib.util
import shutil
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"

SPEC = importlib.util.spec_from_file_location(
    "samples_summary", Path(__file__).resolve().parents[1] / "doc" / "samples_summary.py")
samples_summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(samples_summary)

FIGURES = "reading_one_mv,zero_v,null_ratio"


def place(runs, corner, sample, case):
    folder = runs / "selftest" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "run.log")


def run(runs, output, corners="slow_hot,typical", samples=2):
    return samples_summary.main([str(runs), "--bench", "selftest", "--corners", corners,
                                 "--samples", str(samples), "--figures", FIGURES,
                                 "--passing", "pass", "--output", str(output)])


def test_counts_each_corner(tmp_path):
    runs = tmp_path / "spec"
    place(runs, "slow_hot", 1, "samples_fail.log")
    place(runs, "slow_hot", 2, "samples_pass.log")
    place(runs, "typical", 1, "samples_pass.log")
    place(runs, "typical", 2, "samples_pass.log")
    output = tmp_path / "table.md"
    assert run(runs, output) == 0
    text = output.read_text()
    assert "- slow_hot: 1 of 2 samples pass" in text
    assert "- typical: 2 of 2 samples pass" in text
    assert "| slow_hot | 1 | 0 | -1.3 | 0.962 | -0.5 |" in text
    assert "| slow_hot | 2 | 1 | 12.5 | 0.648 | 0.02 |" in text


def test_order_of_samples_is_kept(tmp_path):
    runs = tmp_path / "spec"
    place(runs, "typical", 1, "samples_pass.log")
    place(runs, "typical", 2, "samples_fail.log")
    output = tmp_path / "table.md"
    assert run(runs, output, corners="typical") == 0
    rows = [line for line in output.read_text().splitlines() if line.startswith("| typical")]
    assert rows[0].startswith("| typical | 1 | 1 |")
    assert rows[1].startswith("| typical | 2 | 0 |")
    assert "- typical: 1 of 2 samples pass" in output.read_text()


def test_missing_run_fails_and_is_listed(tmp_path, capsys):
    runs = tmp_path / "spec"
    place(runs, "typical", 1, "samples_pass.log")
    output = tmp_path / "table.md"
    assert run(runs, output, corners="typical") == 1
    assert "| typical | 2 | no value |" in output.read_text()
    assert "- typical: 1 of 2 samples pass" in output.read_text()
    assert "typical sample 2: pass" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    runs = tmp_path / "spec"
    place(runs, "typical", 1, "samples_garbled.log")
    output = tmp_path / "table.md"
    assert run(runs, output, corners="typical", samples=1) == 1
    assert "| typical | 1 | 1 | 12.5 | no value | 0.02 |" in output.read_text()
    assert "typical sample 1: zero_v" in capsys.readouterr().err
