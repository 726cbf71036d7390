"""Datasheet plot readers on made-up runs."""

import importlib.util
from pathlib import Path

import pytest

from measure.spice_data import DataError

CASES = Path(__file__).resolve().parent / "cases"

SPEC = importlib.util.spec_from_file_location(
    "plots", Path(__file__).resolve().parents[1] / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_good_selftest_log():
    reading_one, results = plots.read_selftest(CASES / "plots_selftest_good.log")
    assert reading_one == pytest.approx(145.014)
    assert sorted(results) == list(range(3, 13))
    assert results[3] == (pytest.approx(0.70), 0)
    assert results[12] == (pytest.approx(263.7), 1)
    assert [decision for _, decision in results.values()] == [0] * 5 + [1] * 5


@pytest.mark.parametrize("name, message", [
    ("plots_selftest_missing_step.log", "missing reading_mv_9"),
    ("plots_selftest_garbled.log", "not a number"),
    ("plots_selftest_absent.log", "no such file"),
])
def test_unreadable_selftest_log_raises(name, message):
    with pytest.raises(DataError, match=message):
        plots.read_selftest(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    ("decision_4 = 0", "decision_4 = 0.5", "not 0 or 1"),
    ("reading_one_mv = 145.014", "reading_one_mv = 0", "positive reading"),
    ("pass = 1", "reading_mv_12 = 1", "reading_mv_12 twice"),
    ("pass = 1", "decision_13 = 1", "not a compare step"),
])
def test_bad_selftest_value_raises(tmp_path, old, new, message):
    log = tmp_path / "run.log"
    log.write_text((CASES / "plots_selftest_good.log").read_text().replace(old, new))
    with pytest.raises(DataError, match=message):
        plots.read_selftest(log)


def test_missing_corner_folder_fails(tmp_path, capsys):
    code = plots.main([str(tmp_path), "--run", "CI run of test", "--output", str(tmp_path / "plots")])
    assert code == 1
    assert "no such run folder" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()
