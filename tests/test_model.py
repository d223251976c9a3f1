import math

import numpy as np
import pytest

from model import spice
from model.blocks import crossing
from model.chain import (amplitude_for_level, level_record, model_level, rectifier_output,
                         steady_level)
from model.predict import predict, trim_residual
from model.trim import code_bits, sar_search

STEP = 0.5e-3


def parameters(**changes):
    """A corner's parameters, close to the schematic at tt."""
    params = {
        "gain_100k": 10.0, "gain_corner_hz": 7.2e3, "gain_pole_hz": 2.9e6,
        "a1_offset_mv": 0.0, "rect_offset_mv": 0.0, "rect_gain_neg": 1.0,
        "rect_code": 32, "rect_step_mv": 0.5,
        "pair_resistance_ohm": 1e5, "filter_resistance_ohm": 1e6, "filter_tau_us": 40.0,
        "dead_amplitudes_mv": [30.0, 100.0, 200.0], "dead_areas_nvs": [0.0, 0.0, 0.0],
        "dead_area_100k_nvs": 0.0, "dead_area_500k_nvs": 0.0,
        "ladder_deassert_mv": 38.12, "ladder_assert_mv": 27.0,
        "comp_offset_mv": 0.0, "comp_step_mv": 0.5,
        "level_noise_uv": 60.0, "comp_noise_uv": 40.0,
    }
    params.update(changes)
    return params


def sine(amplitude, samples=4000):
    return amplitude * np.sin(np.arange(samples) * 2 * math.pi / samples)


# trim search

def offset_block(native):
    """A block whose sign is 1 when the code, half cell on, pushes it above zero."""
    return lambda code: native + (code - 32) * STEP - STEP / 2 > 0


@pytest.mark.parametrize("native", [-7.3e-3, -0.26e-3, 0.0, 0.1e-3, 4.9e-3, 11.2e-3])
def test_search_leaves_half_a_step(native):
    code = sar_search(offset_block(native))
    residual = native + (code - 32) * STEP
    assert abs(residual) <= STEP / 2 + 1e-12


def test_search_runs_out_of_range_at_either_end():
    assert sar_search(offset_block(-30e-3)) == 63
    assert sar_search(offset_block(30e-3)) == 0


def test_search_order_of_codes():
    # a larger offset needs a lower code, in both orders of the pair
    low, high = sar_search(offset_block(2e-3)), sar_search(offset_block(-2e-3))
    assert low < high
    assert sar_search(offset_block(-2e-3)) > sar_search(offset_block(2e-3))


def test_vectorised_residual_matches_the_search():
    natives = np.array([-12e-3, -3.3e-3, -0.24e-3, 0.0, 0.26e-3, 5.1e-3, 14e-3])
    residuals, codes = trim_residual(natives * 1e3, STEP * 1e3)
    for native, code in zip(natives, codes):
        assert code == sar_search(offset_block(native))


def test_code_bits():
    assert code_bits(37, half=True, cal=False) == {
        "b0": 1, "b1": 0, "b2": 1, "b3": 0, "b4": 0, "b5": 1, "half": 1, "cal": 0}
    with pytest.raises(ValueError):
        code_bits(64, half=False, cal=False)


# rectifier and filter equations

def test_ideal_rectifier_gives_two_over_pi():
    params = parameters(filter_resistance_ohm=1e15)
    out = rectifier_output(sine(0.1), 0.0, params, 0.0)
    assert out.mean() == pytest.approx(2 / math.pi * 0.1, rel=1e-4)
    assert np.all(out >= -1e-15)


def test_offset_raises_the_level_and_its_sign_matters():
    params_up = parameters(filter_resistance_ohm=1e15, rect_offset_mv=0.5)
    params_down = parameters(filter_resistance_ohm=1e15, rect_offset_mv=-0.5)
    up = rectifier_output(sine(0.1), 0.0, params_up, 0.0).mean()
    down = rectifier_output(sine(0.1), 0.0, params_down, 0.0).mean()
    ideal = 2 / math.pi * 0.1
    # the active half carries (1 + g) Vos for half the period
    assert up - ideal == pytest.approx(0.5e-3, rel=0.05)
    assert down - ideal == pytest.approx(-0.5e-3, rel=0.05)


def test_negative_half_gain_error():
    params = parameters(filter_resistance_ohm=1e15, rect_gain_neg=1.02)
    out = rectifier_output(sine(0.1), 0.0, params, 0.0)
    assert out.mean() == pytest.approx(2 / math.pi * 0.1 * 1.01, rel=1e-3)


def test_dead_area_costs_its_area_each_period():
    area = 1e-9
    params = parameters(dead_areas_nvs=[1.0, 1.0, 1.0], dead_area_100k_nvs=1.0,
                        dead_area_500k_nvs=1.0)
    clean = steady_level(parameters(), 10e-3, 1e5)
    late = steady_level(params, 10e-3, 1e5)
    assert clean - late == pytest.approx(area * 1e5, rel=0.05)


def test_passive_half_loading_nearly_cancels_in_the_mean():
    # MF takes over a little below VREF, where the passive line still lies higher
    loaded = steady_level(parameters(), 10e-3, 1e5)
    unloaded = steady_level(parameters(filter_resistance_ohm=1e15), 10e-3, 1e5)
    assert loaded == pytest.approx(unloaded, rel=1e-3)
    assert loaded >= unloaded


def test_record_settles_on_the_steady_level():
    params = parameters(rect_offset_mv=0.2, a1_offset_mv=1.0,
                        dead_areas_nvs=[0.6, 0.9, 1.1], dead_area_100k_nvs=0.9,
                        dead_area_500k_nvs=1.2)
    steady = steady_level(params, 10e-3, 1e5)
    assert model_level(params, 10e-3, 1e5) == pytest.approx(float(steady), rel=2e-4)
    times, level, out = level_record(params, 10e-3, 1e5, periods=3)
    ripple = level[-2000:].max() - level[-2000:].min()
    assert 0.5e-3 < ripple < 3e-3


def test_amplitude_for_level_inverts_the_level():
    params = parameters()
    target = np.array([20e-3, 38.12e-3, 60e-3])
    amplitude = amplitude_for_level(params, target)
    assert steady_level(params, amplitude, 1e5, samples=500) == pytest.approx(target, rel=1e-6)


# prediction

def test_prediction_is_repeatable_and_sane():
    first = predict(parameters(), draws=200, seed=5)
    second = predict(parameters(), draws=200, seed=5)
    assert first == second
    assert 1.5 < first["hysteresis_db"]["mean"] < 4.5
    assert abs(first["deassert_db"]["mean"]) < 0.5
    assert first["level_3mv_db"]["sigma"] > first["level_10mv_db"]["sigma"]


# ngspice output

def test_printed_values_are_parsed():
    text = "Doing analysis\nsign_v = 1.799e+00\nv(out) = -4.0e-01\nnot = a number\n"
    assert spice.parse_printed(text) == {"sign_v": 1.799, "v(out)": -0.4}


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text(" time v(out)\n 0 1\n 1e-9 x\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(table, ["time", "v(out)"])
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_table(tmp_path / "absent.txt", ["time"])


def test_missing_column_fails(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text(" time v(out)\n 0 1\n 1e-9 2\n")
    with pytest.raises(spice.SimulationError, match="no column"):
        spice.read_table(table, ["time", "v(level)"])


def test_failed_run_is_caught(tmp_path):
    deck = "broken deck\nR1 a 0 1k\n.control\nop\nprint v(nonexistent)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "broken", tmp_path)


def test_crossing_in_both_directions():
    x = np.linspace(0, 1, 11)
    assert crossing(x, x, 0.55) == pytest.approx(0.55)
    assert crossing(x, 1 - x, 0.55) == pytest.approx(0.45)
    with pytest.raises(spice.SimulationError):
        crossing(x, x, 2.0)
