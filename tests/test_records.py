"""Model records: reading back the files of a run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from holsa_meas import MeasurementError  # noqa: E402


def test_reads_numbers_and_one_commit(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text("if_hz,gain_db,commit\n3.125e+06,28.49,abc1234\n1.25e+07,22.70,abc1234\n")
    rows, commit = model_records.read_csv(path, ("if_hz", "gain_db"))
    assert rows == [(3.125e6, 28.49), (12.5e6, 22.70)]
    assert commit == "abc1234"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        model_records.read_csv(tmp_path / "none.csv", ("if_hz",))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text("if_hz,gain_db,commit\n3.125e+06,lots,abc1234\n")
    with pytest.raises(MeasurementError, match="garbled"):
        model_records.read_csv(path, ("if_hz", "gain_db"))
    path.write_text("if_hz,commit\n3.125e+06,abc1234\n")
    with pytest.raises(MeasurementError, match="garbled"):
        model_records.read_csv(path, ("if_hz", "gain_db"))


def test_rows_of_two_commits_fail(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text("if_hz,gain_db,commit\n3.125e+06,28.49,abc1234\n1.25e+07,22.70,def5678\n")
    with pytest.raises(MeasurementError, match="one commit"):
        model_records.read_csv(path, ("if_hz", "gain_db"))
