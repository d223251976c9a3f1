import math
from pathlib import Path

import numpy as np
import pytest

from model.level import RecordError, level_error_db, mean_over_periods, read_record

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 100e3
PERIOD = 1 / FREQUENCY
TOLERANCE = 2e-4


def record(name):
    return read_record(CASES / name)


@pytest.mark.parametrize("start", [0.0, 0.37 * PERIOD, 1.5 * PERIOD])
def test_full_wave_mean_is_two_over_pi_of_the_peak(start):
    times, values = record("full_wave_10mv.csv")
    level = mean_over_periods(times, values, FREQUENCY, start, 10, reference=np.full_like(values, 0.4))
    assert level == pytest.approx(2 / math.pi * 10e-3, rel=TOLERANCE)


def test_factor_of_two_is_caught():
    times, values = record("full_wave_10mv.csv")
    level = mean_over_periods(times, values - 0.4, FREQUENCY, 0.0, 10)
    assert abs(level / (2 / math.pi * 5e-3) - 1) > 0.5
    assert abs(level / (2 / math.pi * 20e-3) - 1) > 0.4


@pytest.mark.parametrize("start", [0.0, 0.25 * PERIOD, 0.5 * PERIOD])
def test_half_wave_window_holds_whole_periods(start):
    # a window half a period long or short moves the mean of a half-wave record by over 4 %
    times, values = record("half_wave_3mv.csv")
    level = mean_over_periods(times, values, FREQUENCY, start, 11)
    assert level == pytest.approx(3e-3 / math.pi, rel=TOLERANCE)


def test_staircase_takes_exactly_the_periods_asked_for():
    # period k has a peak of k + 1 mV, so periods 3 to 6 average 5.5 mV
    times, values = record("staircase.csv")
    level = mean_over_periods(times, values, FREQUENCY, 3 * PERIOD, 4)
    assert level == pytest.approx(2 / math.pi * 5.5e-3, rel=TOLERANCE)
    one_early = 2 / math.pi * 4.5e-3
    one_more = 2 / math.pi * 6e-3
    assert abs(level - one_early) > 0.1 * level
    assert abs(level - one_more) > 0.05 * level


def test_swapped_sign_gives_a_negative_level():
    times, values = record("inverted_10mv.csv")
    level = mean_over_periods(times, values, FREQUENCY, 0.0, 10)
    assert level == pytest.approx(-2 / math.pi * 10e-3, rel=TOLERANCE)
    with pytest.raises(RecordError):
        level_error_db(level, 10e-3)


def test_level_error_in_db():
    assert level_error_db(2 / math.pi * 10 * 3e-3, 3e-3) == pytest.approx(0.0, abs=1e-12)
    assert level_error_db(2 * (2 / math.pi * 10 * 3e-3), 3e-3) == pytest.approx(6.0206, abs=1e-4)


def test_window_beyond_the_record_fails():
    times, values = record("full_wave_10mv.csv")
    with pytest.raises(RecordError, match="outside the record"):
        mean_over_periods(times, values, FREQUENCY, 3 * PERIOD, 10)


@pytest.mark.parametrize("periods", [0, 2.5, -1])
def test_periods_must_be_whole(periods):
    times, values = record("full_wave_10mv.csv")
    with pytest.raises(RecordError, match="whole number"):
        mean_over_periods(times, values, FREQUENCY, 0.0, periods)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        read_record(tmp_path / "absent.csv")


def test_garbled_record_fails_with_its_line(tmp_path):
    lines = (CASES / "full_wave_10mv.csv").read_text().splitlines()
    lines[40] = "1.0e-6,0.4x"
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="line 41"):
        read_record(garbled)


def test_short_row_fails(tmp_path):
    broken = tmp_path / "short.csv"
    broken.write_text("0,0.4\n1e-6\n2e-6,0.4\n")
    with pytest.raises(RecordError, match="line 2"):
        read_record(broken)


def test_time_must_rise(tmp_path):
    broken = tmp_path / "backwards.csv"
    broken.write_text("0,0.4\n2e-6,0.4\n1e-6,0.4\n3e-6,0.4\n")
    with pytest.raises(RecordError, match="does not rise"):
        read_record(broken)


def test_empty_record_fails(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing\n")
    with pytest.raises(RecordError, match="too few"):
        read_record(empty)


def test_nan_sample_fails():
    times = np.linspace(0, 2 * PERIOD, 50)
    values = np.ones(50)
    values[10] = np.nan
    with pytest.raises(RecordError, match="finite"):
        mean_over_periods(times, values, FREQUENCY, 0.0, 1)
