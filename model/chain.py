"""Behavioural model of the Noosig chain, from IN to LEVEL and the LOS thresholds."""

import math

import numpy as np

from model.level import mean_over_periods

SAMPLES_PER_PERIOD = 2000
VTH_DEASSERT_V = 6.3662 * 6e-3
IDEAL_GAIN = 10.0


def column(value):
    """A per-draw value (or a scalar) shaped to broadcast against records of samples."""
    return np.asarray(value, dtype=float)[..., None]


def passive_share(params):
    """Share of GOUT that reaches OUT in the passive half, where Rf pulls OUT to LEVEL."""
    resistance = params["filter_resistance_ohm"]
    return resistance / (resistance + params["pair_resistance_ohm"])


def gain_magnitude(params, frequency):
    """A1's gain from IN to GOUT at a frequency, pinned to the AC figure at 100 kHz."""
    corner = params["gain_corner_hz"]
    pole = params["gain_pole_hz"]

    def shape(f):
        ratio = f / corner
        return ratio / np.sqrt(1 + ratio**2) / np.sqrt(1 + (f / pole) ** 2)

    return params["gain_100k"] * shape(frequency) / shape(1e5)


def dead_area(params, gout_amplitude, frequency):
    """Area lost at each negative crossing (V s), from the rectifier runs at 100 and 500 kHz.

    Between the measured amplitudes it is interpolated in log amplitude, and over frequency
    it scales linearly between 100 and 500 kHz. Outside either range it is held flat. A
    negative area (an output that gains at the crossing) is taken as none.
    """
    amplitudes = np.array(params["dead_amplitudes_mv"]) * 1e-3
    areas = np.array(params["dead_areas_nvs"]) * 1e-9
    order = np.argsort(amplitudes)
    area = np.interp(
        np.log(np.maximum(gout_amplitude, 1e-6)), np.log(amplitudes[order]), areas[order]
    )
    reference = params["dead_area_100k_nvs"]
    scale_500k = params["dead_area_500k_nvs"] / reference if reference > 0 else 1.0
    weight = np.clip((frequency - 1e5) / 4e5, 0.0, 1.0)
    return np.maximum(area * (1 + weight * (scale_500k - 1)), 0.0)


def rectifier_output(gout, level, params, dead_time):
    """OUT - VREF for a record of GOUT - VREF sampled evenly over whole periods.

    OUT is the larger of two lines. In the active half MF conducts and A2 holds its inverting
    input, so OUT = -g GOUT + (1 + g) Vos. In the passive half OUT follows GOUT through the
    resistor pair while Rf pulls it towards LEVEL. MF turns on late at every entry into the
    active half, and OUT stays on the passive line for the dead time.

    gout has the samples on its last axis. level is LEVEL - VREF, held over the record.
    dead_time is in samples (fractional), broadcast against the leading axes.
    """
    negative_gain = column(params["rect_gain_neg"])
    offset = column(params["rect_offset_mv"]) * 1e-3
    share = passive_share(params)
    level = column(level)

    active = -negative_gain * gout + (1 + negative_gain) * offset
    passive = share * gout + (1 - share) * level
    out = np.maximum(active, passive)

    # dead time after each entry into the active half
    conducting = active > passive
    entering = conducting & ~np.roll(conducting, 1, axis=-1)
    samples = gout.shape[-1]
    index = np.arange(samples)
    since = np.where(entering, index, -samples)
    since = np.maximum.accumulate(since, axis=-1)
    # wrap the last entry of the period round to its start
    last_entry = since[..., -1:]
    since = np.where(since < 0, last_entry - samples, since)
    late = (index - since) < column(dead_time)
    return np.where(conducting & late, passive, out)


def tone(params, amplitude, frequency, samples=SAMPLES_PER_PERIOD):
    """GOUT - VREF over one period for an IN amplitude; returns (record, GOUT amplitude).

    A1's gain error and output offset may be per-draw arrays (gain_error, a1_offset_mv).
    """
    phase = np.arange(samples) * (2 * math.pi / samples)
    gain = gain_magnitude(params, frequency) * (1 + np.asarray(params.get("gain_error", 0.0)))
    gout_amplitude = np.asarray(gain * amplitude, dtype=float)
    offset = np.asarray(params["a1_offset_mv"], dtype=float) * 1e-3
    record = column(gout_amplitude) * np.sin(phase) + column(offset)
    return record, gout_amplitude


def dead_time_samples(params, gout_amplitude, frequency, samples=SAMPLES_PER_PERIOD):
    """Dead time, in samples, that loses the dead area on the record's own slopes."""
    share = passive_share(params)
    slope = 2 * math.pi * frequency * gout_amplitude * (params["rect_gain_neg"] + share)
    area = dead_area(params, gout_amplitude, frequency)
    seconds = np.sqrt(2 * area / np.maximum(slope, 1e-30))
    return seconds * frequency * samples


def steady_level(params, amplitude, frequency, samples=SAMPLES_PER_PERIOD, iterations=6):
    """LEVEL - VREF in steady state, LEVEL held constant over a period (vectorised).

    Rf's pull on OUT in the passive half makes LEVEL depend on itself, but only by about
    Rpair / 2 Rf, so a plain fixed-point iteration converges in a few steps.
    """
    gout, gout_amplitude = tone(params, amplitude, frequency, samples)
    dead = dead_time_samples(params, gout_amplitude, frequency, samples)
    level = 2 / math.pi * gout_amplitude
    for _ in range(iterations):
        level = rectifier_output(gout, level, params, dead).mean(axis=-1)
    return level


def level_record(params, amplitude, frequency, periods=20):
    """A LEVEL - VREF record through the RC filter, started at the steady level.

    Returns (times, level, out) for a single draw. OUT is worked out sample by sample, because
    the passive half follows LEVEL as the filter moves it.
    """
    start = float(steady_level(params, amplitude, frequency))
    gout, gout_amplitude = tone(params, amplitude, frequency)
    dead = dead_time_samples(params, gout_amplitude, frequency)
    share = passive_share(params)
    negative_gain = params["rect_gain_neg"]
    active = -negative_gain * gout + (1 + negative_gain) * params["rect_offset_mv"] * 1e-3

    # samples where MF is still off although the active half has begun
    at_start = rectifier_output(gout, start, params, dead)
    held_off = (active > share * gout + (1 - share) * start) & (at_start < active)

    step = 1 / (frequency * SAMPLES_PER_PERIOD)
    decay = 1 - math.exp(-step / (params["filter_tau_us"] * 1e-6))
    samples = SAMPLES_PER_PERIOD * periods
    level = np.empty(samples)
    out = np.empty(samples)
    value = start
    for index in range(samples):
        phase = index % SAMPLES_PER_PERIOD
        passive = share * gout[phase] + (1 - share) * value
        out[index] = passive if held_off[phase] else max(active[phase], passive)
        value += (out[index] - value) * decay
        level[index] = value
    times = np.arange(1, samples + 1) * step
    return times, level, out


def model_level(params, amplitude=10e-3, frequency=1e5, periods=10):
    """LEVEL - VREF as the transistor bench reads it: the mean over whole periods."""
    times, level, _ = level_record(params, amplitude, frequency, periods=periods + 5)
    start = times[-1] - periods / frequency
    return mean_over_periods(
        np.concatenate(([0.0], times)), np.concatenate(([level[0]], level)),
        frequency, start, periods,
    )


def ripple(params, amplitude=10e-3, frequency=1e5):
    times, level, _ = level_record(params, amplitude, frequency, periods=5)
    last = level[-SAMPLES_PER_PERIOD:]
    return float(last.max() - last.min())


def amplitude_for_level(params, target, frequency=1e5, samples=500):
    """IN amplitude whose steady level is target (vectorised over draws), by the secant rule.

    The level is nearly proportional to the amplitude, so a few steps from two guesses
    at the ideal ratio are enough.
    """
    target = np.asarray(target, dtype=float)
    first = target / (2 / math.pi * IDEAL_GAIN)
    second = first * 1.05
    level_first = steady_level(params, first, frequency, samples) - target
    for _ in range(8):
        level_second = steady_level(params, second, frequency, samples) - target
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = (level_second - level_first) / (second - first)
        slope = np.where(slope > 0, slope, 2 / math.pi * IDEAL_GAIN)
        first, level_first = second, level_second
        second = second - level_second / slope
        if np.all(np.abs(second - first) < 1e-9):
            break
    return second
