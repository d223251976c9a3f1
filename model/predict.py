#!/usr/bin/env python3
"""Spread of the Noosig level and LOS thresholds from one corner's model parameters.

Usage: python3 model/predict.py build/signoff/model_tt/spec/model/tt/model_params.json
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.chain import IDEAL_GAIN, amplitude_for_level, steady_level  # noqa: E402

DRAWS = 1000
SEED = 130

# Mismatch sigmas recorded by the project's own runs, all schematic at tt:
# A1's output offset over 100 seeds (design review table, R2), A2's native input offset over
# 20 samples (README results, rect_native_sigma), and the decision error of a trim trial from
# the level budget of the architecture (Budgets).
A1_OFFSET_SIGMA_MV = 1.8
A2_NATIVE_SIGMA_MV = 2.7037
DECISION_SIGMA_MV = 0.10

# res_high_po body mismatch, 0.0206 / sqrt(W L in um2) per resistor (sky130 models_global,
# sw_mm_sky130_fd_pr__res_high_po). The rectifier pair is two pieces of 1.41 x 107.2 um each
# side, A1's R1 one piece of 0.35 x 219.9 um and R2 ten such pieces.
RES_MISMATCH = 0.0206
PAIR_RATIO_SIGMA = RES_MISMATCH / math.sqrt(2 * 1.41 * 107.2) * math.sqrt(2)
A1_RATIO_SIGMA = RES_MISMATCH / math.sqrt(0.35 * 219.9) * math.sqrt(1 + 1 / 10)

AMPLITUDES_MV = (2, 3, 4, 6, 8, 10, 14, 20)
FREQUENCIES_KHZ = (50, 70, 100, 150, 200, 300, 500)
SPREAD_AMPLITUDES_MV = (3, 6, 10)
DEASSERT_MV = 6.0
WINDOW_DB = 1.0
ASSERT_BY_MV = 2.0


def trim_residual(native, step, bits=6):
    """Residual after the calibration's search on a linear DAC (vectorised).

    native is the offset at code 32 in the orientation where a higher code adds step > 0.
    Each trial is taken with the half cell on, which here subtracts half a step, so the final
    code leaves the residual within half a step unless the range runs out.
    """
    code = np.zeros(np.shape(native), dtype=int)
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        sign = native + (trial - 32) * step - step / 2 > 0
        code = np.where(sign, code, trial)
    return native + (code - 32) * step, code


def draw(params, generator, draws=DRAWS):
    """Per-draw parameters: offsets, gains and residuals, with the corner's values as the mean."""
    rect_step = params["rect_step_mv"]
    rect_orient = math.copysign(1.0, rect_step)
    rect_at_32 = params["rect_offset_mv"] + (32 - params["rect_code"]) * rect_step
    native = rect_orient * rect_at_32 + generator.normal(0, A2_NATIVE_SIGMA_MV, draws)
    rect_residual, rect_codes = trim_residual(native, abs(rect_step))
    rect_residual = rect_orient * rect_residual + generator.normal(0, DECISION_SIGMA_MV, draws)

    # No run records the comparator's native sigma, so its residual is the search's half-step
    # spread round the corner's own residual, without range limits.
    comp_step = abs(params["comp_step_mv"])
    comp_residual = generator.uniform(-comp_step / 2, comp_step / 2, draws)
    comp_residual += generator.normal(0, DECISION_SIGMA_MV, draws)

    drawn = dict(params)
    drawn["rect_offset_mv"] = rect_residual
    drawn["a1_offset_mv"] = params["a1_offset_mv"] + generator.normal(0, A1_OFFSET_SIGMA_MV, draws)
    drawn["rect_gain_neg"] = params["rect_gain_neg"] * (1 + generator.normal(0, PAIR_RATIO_SIGMA, draws))
    drawn["gain_error"] = generator.normal(0, A1_RATIO_SIGMA, draws)
    drawn["comp_residual_mv"] = comp_residual
    drawn["rect_codes"] = rect_codes
    drawn["level_noise_draw_mv"] = generator.normal(0, params["level_noise_uv"] * 1e-3, draws)
    return drawn


def error_db(level, amplitude):
    return 20 * np.log10(level / (2 / math.pi * IDEAL_GAIN * amplitude))


def summary(values):
    return {
        "mean": float(np.mean(values)), "sigma": float(np.std(values)),
        "min": float(np.min(values)), "max": float(np.max(values)),
    }


def predict(params, draws=DRAWS, seed=SEED):
    """Monte Carlo of the level and thresholds, and the corner's error over amplitude and frequency.

    Noise enters as one reading of LEVEL's noise in each draw and as three sigma of LEVEL's and
    the comparator's noise at the thresholds. It is an estimate from .noise, because ngspice's
    devices are silent in transient.
    """
    generator = np.random.default_rng(seed)
    drawn = draw(params, generator, draws)
    result = {"draws": draws, "seed": seed, "corner": params.get("corner", "")}

    # level spread, with one reading of LEVEL's noise in each draw
    for amplitude in SPREAD_AMPLITUDES_MV:
        level = steady_level(drawn, amplitude * 1e-3, 1e5, samples=500)
        level = level + drawn["level_noise_draw_mv"] * 1e-3
        result[f"level_{amplitude}mv_db"] = summary(error_db(level, amplitude * 1e-3))

    # thresholds on LEVEL: the ladder's tap plus the comparator's residual
    deassert_level = (params["ladder_deassert_mv"] + drawn["comp_residual_mv"]) * 1e-3
    assert_level = (params["ladder_assert_mv"] + drawn["comp_residual_mv"]) * 1e-3
    deassert = amplitude_for_level(drawn, deassert_level)
    asserted = amplitude_for_level(drawn, assert_level)
    deassert_db = 20 * np.log10(deassert / (DEASSERT_MV * 1e-3))
    hysteresis_db = 20 * np.log10(deassert / asserted)
    result["deassert_db"] = summary(deassert_db)
    result["assert_mv"] = summary(asserted * 1e3)
    result["hysteresis_db"] = summary(hysteresis_db)

    # noise at the thresholds, LEVEL's and the comparator's input noise together
    noise = math.hypot(params["level_noise_uv"], params["comp_noise_uv"]) * 1e-6
    noise_deassert_db = 20 * math.log10(1 + 3 * noise / params["ladder_deassert_mv"] * 1e3)
    noise_assert_db = 20 * math.log10(1 + 3 * noise / params["ladder_assert_mv"] * 1e3)
    result["noise_3sigma_deassert_db"] = noise_deassert_db
    result["noise_3sigma_assert_db"] = noise_assert_db

    # margins: worst draw, less three sigma of noise
    result["false_los_margin_db"] = float(np.min(WINDOW_DB - deassert_db)) - noise_deassert_db
    result["early_deassert_margin_db"] = float(np.min(deassert_db + WINDOW_DB)) - noise_deassert_db
    result["missed_los_margin_db"] = (
        float(np.min(20 * np.log10(asserted / (ASSERT_BY_MV * 1e-3)))) - noise_assert_db)

    # error of the corner itself over amplitude and frequency
    nominal = dict(params)
    result["error_vs_amplitude_db"] = {
        amplitude: float(error_db(steady_level(nominal, amplitude * 1e-3, 1e5), amplitude * 1e-3))
        for amplitude in AMPLITUDES_MV
    }
    result["error_vs_frequency_db"] = {
        frequency: float(error_db(steady_level(nominal, 10e-3, frequency * 1e3), 10e-3))
        for frequency in FREQUENCIES_KHZ
    }
    result["rect_code_range"] = [int(drawn["rect_codes"].min()), int(drawn["rect_codes"].max())]
    return result


def print_table(result):
    print(f"Model prediction, corner {result['corner']}, {result['draws']} draws, seed {result['seed']}")
    print()
    print(f"{'figure':<28}{'mean':>10}{'sigma':>10}{'min':>10}{'max':>10}")
    for name in [f"level_{a}mv_db" for a in SPREAD_AMPLITUDES_MV] + [
            "deassert_db", "assert_mv", "hysteresis_db"]:
        row = result[name]
        print(f"{name:<28}{row['mean']:>10.4f}{row['sigma']:>10.4f}{row['min']:>10.4f}{row['max']:>10.4f}")
    print()
    for name in ("noise_3sigma_deassert_db", "noise_3sigma_assert_db", "false_los_margin_db",
                 "early_deassert_margin_db", "missed_los_margin_db"):
        print(f"{name:<28}{result[name]:>10.4f}")
    print(f"{'rect_code_range':<28}{result['rect_code_range'][0]:>10}{result['rect_code_range'][1]:>10}")
    print()
    print("level error at 100 kHz, no mismatch (dB)")
    print("  ".join(f"{a} mV {e:+.3f}" for a, e in result["error_vs_amplitude_db"].items()))
    print("level error at 10 mV, no mismatch (dB)")
    print("  ".join(f"{f} kHz {e:+.3f}" for f, e in result["error_vs_frequency_db"].items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="model_params.json written by the model bench")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--json", help="also write the result here")
    arguments = parser.parse_args()

    path = Path(arguments.params)
    if not path.is_file():
        sys.exit(f"no parameter file at {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as fault:
        sys.exit(f"{path}: not JSON ({fault})")

    result = predict(params, arguments.draws, arguments.seed)
    print_table(result)
    if arguments.json:
        Path(arguments.json).write_text(json.dumps(result, indent=2) + "\n")


if __name__ == "__main__":
    main()
