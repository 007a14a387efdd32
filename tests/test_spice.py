"""Command-bench runner: a measure that finds nothing must fail."""

import pytest

from holsa_meas import MeasurementError
from holsa_meas.spice import run_deck

DECK = """measure test
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
.control
set num_threads=1
tran 0.1n 30n
meas tran rise when v(a)={level} rise=1
echo "rise_s = $&rise"
.endc
.end
"""


def test_found_event_is_returned(tmp_path):
    figures = run_deck(DECK.format(level=0.5), tmp_path, "found", ["rise_s"])
    assert figures["rise_s"] == pytest.approx(1.5e-9, rel=1e-3, abs=0)


def test_event_not_found_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run_deck(DECK.format(level=2.0), tmp_path, "missing", ["rise_s"])


def test_figure_not_printed_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no value for fall_s"):
        run_deck(DECK.format(level=0.5), tmp_path, "absent", ["fall_s"])
