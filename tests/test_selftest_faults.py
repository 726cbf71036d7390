"""Self-test fault records read from run logs."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "selftest_faults", Path(__file__).resolve().parents[1] / "benches" / "selftest_faults.py")
faults = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(faults)


def log(tmp_path, decisions, passed, drop=None):
    lines = ["reading_one_mv = 115.8"]
    for step, bit in zip(range(3, 13), decisions):
        if f"decision_{step}" != drop:
            lines.append("decision            =  1.2e+00")
            lines.append(f"decision_{step} = {bit}")
    if drop != "pass":
        lines.append(f"pass = {passed}")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_nominal_run_in_step_order(tmp_path):
    assert faults.read_result(log(tmp_path, "0000011111", 1)) == (1, "0000011111")


def test_caught_fault_keeps_its_order(tmp_path):
    assert faults.read_result(log(tmp_path, "1000001111", 0)) == (0, "1000001111")


@pytest.mark.parametrize("drop", ["pass", "decision_7"])
def test_missing_figure_fails(tmp_path, drop):
    with pytest.raises(faults.RunError):
        faults.read_result(log(tmp_path, "0000011111", 1, drop=drop))


def test_garbled_value_fails(tmp_path):
    path = log(tmp_path, "0000011111", 1)
    path.write_text(path.read_text().replace("pass = 1", "pass = 0.5"))
    with pytest.raises(faults.RunError):
        faults.read_result(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(faults.RunError):
        faults.read_result(tmp_path / "none.log")
