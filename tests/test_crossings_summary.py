# ------------------------------------------------------------------------------
# test_crossings_summary.py  Crossing summary on recorded and typed-in logs
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
CONFIG = ROOT / "crossings" / "ztcbias.toml"

sys.path.insert(0, str(ROOT / "crossings"))
import summary  # noqa: E402


def folder_with(tmp_path, logs):
    """A run folder holding each (case, test input) as CASE.log."""
    for case, name in logs:
        shutil.copy(CASES / name, tmp_path / f"{case}.log")
    return tmp_path


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_cases_are_the_files_own_corners():
    cases = summary.own_cases(CONFIG)
    assert "ss_cold_1v6" in cases and "ff_rhigh_cold" in cases
    assert "tt" not in cases and "ss_cold" not in cases
    assert len(cases) == len(set(cases))


def test_stretch_rows_come_from_the_included_limits():
    stretch = summary.stretch_rows(CONFIG, ROOT)
    assert "drift_stretch" in stretch
    assert "drift" not in stretch and "iout_low" not in stretch


def test_config_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('kind = "models"\n')
    with pytest.raises(summary.SummaryError):
        summary.own_cases(config)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_log_figures_and_rows():
    figures, rows = summary.read_log(CASES / "crossings_missed.log", "ff_rhigh_hot")
    assert ("drift", "iout_min_ua", 6.9) in figures
    assert ("powerdown", "idd_na", 1.6092) in figures
    status = {row["row"]: row["met"] for row in rows}
    assert status == {"drift": True, "drift_stretch": False, "iout_low": False,
                      "iout_high": True, "powerdown": True}
    low = next(row for row in rows if row["row"] == "iout_low")
    assert low["value"] == 6.9 and low["unit"] == "uA" and low["limit"] == "at least 7"


def test_summary_counts_binding_misses_only(tmp_path):
    folder = folder_with(tmp_path, [("ff_rhigh_hot", "crossings_missed.log")])
    text, misses = summary.summarize(["ff_rhigh_hot"], folder, ["drift", "powerdown"],
                                     {"drift_stretch"})
    assert misses == 1
    assert "ff_rhigh_hot iout_low 6.9 uA (at least 7)" in text
    lines = text.splitlines()
    stretch = next(line for line in lines if " drift_stretch " in line)
    assert stretch.endswith("MISSED (stretch)")
    drift = next(line for line in lines if line.split()[:2] == ["ff_rhigh_hot", "drift"])
    assert drift.endswith("met")


def test_stretch_miss_alone_passes(tmp_path):
    folder = folder_with(tmp_path, [("ff_rhigh_hot", "crossings_missed.log")])
    _, misses = summary.summarize(["ff_rhigh_hot"], folder, ["drift"],
                                  {"drift_stretch", "iout_low"})
    assert misses == 0


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["crossings_garbled.log", "crossings_truncated.log",
                                  "crossings_empty.log", "crossings_not_measured.log"])
def test_broken_log_fails(name):
    case = "ff_rhigh_hot" if name == "crossings_truncated.log" else "ss_cold_1v6"
    with pytest.raises(summary.SummaryError):
        summary.read_log(CASES / name, case)


def test_missing_log_fails(tmp_path):
    with pytest.raises(summary.SummaryError):
        summary.summarize(["ss_cold_1v6"], tmp_path, ["drift"], set())


def test_log_of_another_case_fails():
    with pytest.raises(summary.SummaryError):
        summary.read_log(CASES / "crossings_missed.log", "ss_rlow_hot")


def test_bench_without_figures_fails(tmp_path):
    folder = folder_with(tmp_path, [("ff_rhigh_hot", "crossings_missed.log")])
    with pytest.raises(summary.SummaryError):
        summary.summarize(["ff_rhigh_hot"], folder, ["drift", "wakeup"], set())


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert summary.main(["table", str(CONFIG), str(tmp_path), "drift"]) == 2
    assert summary.main(["table"]) == 2
    assert summary.main(["cases", str(CONFIG)]) == 0
    assert "ss_cold_1v6" in capsys.readouterr().out
