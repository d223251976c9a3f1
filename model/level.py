"""Level extraction: the mean of a record over whole periods of the tone."""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_record(path):
    """Time and value columns of a text record (whitespace or commas, '#' comments)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")

    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.replace(",", " ").split()
        if len(fields) != 2:
            raise RecordError(f"{path.name} line {number}: expected time and value, got {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path.name} line {number}: not a number in {line!r}") from None
        times.append(time)
        values.append(value)
    return check_record(np.array(times), np.array(values), path.name)


def check_record(times, values, name="record"):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise RecordError(f"{name}: time and value columns differ in shape")
    if times.size < 3:
        raise RecordError(f"{name}: {times.size} samples are too few")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise RecordError(f"{name}: a sample is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise RecordError(f"{name}: time does not rise at every sample")
    return times, values


def mean_over_periods(times, values, frequency, start, periods, reference=None):
    """Mean of values - reference over exactly `periods` periods from `start`.

    The record may be unevenly sampled (ngspice). The integral is trapezoidal, with both
    window edges interpolated, so the window holds whole periods however the samples fall.
    """
    times, values = check_record(times, values)
    if reference is not None:
        reference = np.asarray(reference, dtype=float)
        if reference.shape != values.shape or not np.all(np.isfinite(reference)):
            raise RecordError("reference column does not match the record")
        values = values - reference
    if not (frequency > 0 and math.isfinite(frequency)):
        raise RecordError(f"frequency {frequency} is not a positive number")
    if periods < 1 or int(periods) != periods:
        raise RecordError(f"periods must be a whole number of at least 1, not {periods}")

    stop = start + periods / frequency
    if start < times[0] or stop > times[-1] * (1 + 1e-12):
        raise RecordError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record "
            f"({times[0]:.6g} to {times[-1]:.6g} s)"
        )
    stop = min(stop, times[-1])

    inside = (times > start) & (times < stop)
    window_times = np.concatenate(([start], times[inside], [stop]))
    window_values = np.interp(window_times, times, values)
    steps = np.diff(window_times)
    area = np.sum(steps * (window_values[1:] + window_values[:-1]) / 2)
    return area / (stop - start)


def level_error_db(level, amplitude, gain=10.0):
    """Level against the ideal (2/pi) x gain x peak amplitude, in dB."""
    ideal = 2 / math.pi * gain * amplitude
    if level <= 0:
        raise RecordError(f"level {level:.4g} V is not above VREF, so it has no error in dB")
    return 20 * math.log10(level / ideal)
